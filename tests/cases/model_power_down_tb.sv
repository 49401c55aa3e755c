// Power-down case of frameflash_model: PD falls at 41 ns with a steady input in code 9.
module model_power_down_tb;

  timeunit 1ps;
  timeprecision 1fs;

  real vinp, vinn;
  logic clk, pd;
  logic [3:0] d;
  string out_path;
  int out;

  frameflash_model model (.vinp, .vinn, .clk, .pd, .d);

  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_power_down_tb: +out is missing");
    out = $fopen(out_path, "w");
    vinp = 1.2 + 0.05;
    vinn = 1.2 - 0.05;
    pd = 1'b1;
    #41000;
    pd = 1'b0;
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

  // One row a falling edge, read 100 ps before it: time in ns, PD and the code.
  initial begin
    #925;
    repeat (80) begin
      $fdisplay(out, "%.3f %b %b", $realtime / 1000.0, pd, d);
      #2000;
    end
    $fclose(out);
    $finish;
  end

endmodule
