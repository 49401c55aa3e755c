// Ends without printing its failure count.
module seq_unfinished;
  initial $display("seq.checks = 17");
endmodule
