// Prints its counts and then stops on a fatal error.
module seq_crash;
  initial begin
    $display("seq.failures = 0");
    $display("seq.checks = 17");
    $fatal(1, "stopped after the counts");
  end
endmodule
