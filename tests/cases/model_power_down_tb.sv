// Power-down case of frameflash_model: a steady input in code 9 while PD falls, pulses and falls again.
module model_power_down_tb;

  timeunit 1ps;
  timeprecision 1fs;

  real vinp, vinn;
  logic clk, pd, bias_ok;
  logic [3:0] d;
  string out_path;
  int out;

  frameflash_model model (.vinp, .vinn, .clk, .pd, .d, .bias_ok);

  // PD falls at 41 ns, rises at 131 ns, falls at 135 ns, rises again at 145 ns before the bias
  // has released, and falls for good at 150 ns.
  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_power_down_tb: +out is missing");
    out = $fopen(out_path, "w");
    vinp = 1.2 + 0.05;
    vinn = 1.2 - 0.05;
    pd = 1'b1;
    #41000 pd = 1'b0;
    #90000 pd = 1'b1;
    #4000 pd = 1'b0;
    #10000 pd = 1'b1;
    #5000 pd = 1'b0;
  end

  initial begin
    clk = 1'b0;
    #25;
    forever begin
      clk = 1'b1;
      #1000;
      clk = 1'b0;
      #1000;
    end
  end

  // One row a falling edge, read 100 ps before it: time in ns, PD, the code and BIAS_OK.
  initial begin
    #925;
    repeat (110) begin
      $fdisplay(out, "%.3f %b %b %b", $realtime / 1000.0, pd, d, bias_ok);
      #2000;
    end
    $fclose(out);
    $finish;
  end

endmodule
