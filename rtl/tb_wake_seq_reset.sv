// Reset test of the wake-up sequencer, with every input unknown before and during reset.
`timescale 1ns / 1ps

module tb_wake_seq_reset;

  localparam real SEQ_PERIOD = 10.0;  // 100 MHz SEQCLK

  logic       seqclk;
  logic       rst_n;
  logic       en;
  logic       bias_ok;
  logic [3:0] wake_count;
  logic       pd, ready;

  wake_seq sequencer (
      .seqclk    (seqclk),
      .rst_n     (rst_n),
      .en        (en),
      .bias_ok   (bias_ok),
      .wake_count(wake_count),
      .pd        (pd),
      .ready     (ready)
  );

  // OBSERVATION
  // Both outputs are looked at on every SEQCLK edge and every change of either output while
  // watching is set, which is from 1 ns after RST_N falls to the end. Each output found
  // unknown (x or z) at one look counts once.
  int  unknown_outputs = 0;
  int  looks = 0;
  bit  watching = 0;

  task automatic look();
    looks++;
    if ($isunknown(pd)) begin
      unknown_outputs++;
      $display("%t: PD is %b", $realtime, pd);
    end
    if ($isunknown(ready)) begin
      unknown_outputs++;
      $display("%t: READY is %b", $realtime, ready);
    end
  endtask

  always @(seqclk or pd or ready) if (watching) #0 look();

  // SEQCLK
  // run_clock selects a clean 100 MHz clock; otherwise SEQCLK is driven unknown, with edges
  // into and out of x, so the flops see clock events carrying no level.
  bit run_clock = 0;

  initial begin
    seqclk = 1'bx;
    forever begin
      #(SEQ_PERIOD / 2);
      if (run_clock) seqclk = (seqclk === 1'b1) ? 1'b0 : 1'b1;
      else seqclk = (seqclk === 1'bx) ? 1'b0 : 1'bx;
    end
  end

  task automatic unknown_inputs();
    en         = 1'bx;
    bias_ok    = 1'bx;
    wake_count = 4'bxxxx;
    run_clock  = 0;
  endtask

  // A bias of x stays unknown until RST_N is released.
  task automatic known_inputs(input logic enable, input logic bias, input logic [3:0] count);
    en         = enable;
    bias_ok    = bias;
    wake_count = count;
    run_clock  = 1;
  endtask

  task automatic cycles(input int count);
    repeat (count) #(SEQ_PERIOD);
  endtask

  // SEQUENCE
  // Power-up: every input unknown, RST_N among them, then reset asserted with the rest still
  // unknown and released with known inputs. The later resets come in the middle of a wake,
  // while READY is high and while bias_ok is low in a burst, again with every other input
  // unknown. bias_ok is held low, high or unknown through the end of reset.
  int resets = 0;

  task automatic reset_with_unknown_inputs(input logic enable, input logic bias,
                                           input logic [3:0] count);
    #0.7;
    rst_n = 1'b0;
    unknown_inputs();
    #1.0;
    watching = 1;
    cycles(4);
    known_inputs(enable, bias, count);
    cycles(2);
    #2.4;
    rst_n = 1'b1;
    if (bias === 1'bx) bias_ok = 1'b1;
    resets++;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'bx;
    unknown_inputs();
    cycles(3);

    reset_with_unknown_inputs(1'b0, 1'b0, 4'd13);
    cycles(5);
    en = 1'b1;
    cycles(4);
    bias_ok = 1'b1;
    cycles(6);

    reset_with_unknown_inputs(1'b1, 1'b1, 4'd13);
    cycles(20);

    reset_with_unknown_inputs(1'b1, 1'bx, 4'd0);
    cycles(5);
    bias_ok = 1'b0;
    cycles(3);
    bias_ok = 1'b1;
    cycles(3);
    en = 1'b0;
    cycles(3);
    wake_count = 4'd15;
    cycles(2);
    en = 1'b1;
    cycles(20);
    bias_ok = 1'b0;
    cycles(3);

    reset_with_unknown_inputs(1'b1, 1'b0, 4'd1);
    cycles(4);
    bias_ok = 1'b1;
    cycles(6);

    // SEQCLK changes twice a cycle through the 109 cycles watched, so fewer than 218 looks
    // means the observation did not run.
    if (resets != 4 || looks < 218) begin
      $display("seqreset: incomplete run, %0d resets and %0d looks", resets, looks);
      $fatal(1);
    end
    $display("seqreset.looks = %0d", looks);
    $display("seqreset.unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
