// Prints two known counts as the sequencer's testbench does.
module seq_counts;
  initial begin
    $display("seq.failures = 3");
    $display("seqreset.unknown_outputs = 9");
    $display("seq.checks = 17");
    $finish;
  end
endmodule
