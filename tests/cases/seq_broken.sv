// Does not compile: the module is never closed.
module seq_broken;
  initial $display("seq.failures = 0");
