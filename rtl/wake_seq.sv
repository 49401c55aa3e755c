// Wake-up sequencer: releases the bias and raises READY after a set count and a qualified BIAS_OK.
module wake_seq (
    input  logic       seqclk,
    input  logic       rst_n,       // asynchronous assert
    input  logic       en,          // asynchronous burst enable
    input  logic       bias_ok,     // asynchronous, from the bias block
    input  logic [3:0] wake_count,  // static while enabled
    output logic       pd,          // high in power-down
    output logic       ready
);

  // bias_ok must be seen high after its synchroniser on this many consecutive SEQCLK edges.
  // Four rejects every pulse shorter than three periods (30 ns) that the bias block's
  // comparators make on a supply ramp or dip. With BIAS_OK at most 100 ns after PD falls it
  // costs READY at most two edges beyond the count of 13, and none at the measured 81 ns.
  localparam int QUALIFY_EDGES = 4;
  localparam int RUN_WIDTH = $clog2(QUALIFY_EDGES);

  // SYNCHRONISERS
  logic en_meta, en_sync, bias_meta;

  always_ff @(posedge seqclk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta   <= 1'b0;
      en_sync   <= 1'b0;
      bias_meta <= 1'b0;
    end else begin
      en_meta   <= en;
      en_sync   <= en_meta;
      bias_meta <= bias_ok;
    end
  end

  // The bias is released straight from the second flop, so the count overlaps its settling.
  assign pd = ~en_sync;

  // WAKE COUNT
  // The count holds at 15, so once reached it stays reached until PD rises.
  logic [3:0] elapsed, elapsed_next;

  assign elapsed_next = !en_sync ? 4'd0 : (elapsed == 4'd15) ? elapsed : elapsed + 4'd1;

  // BIAS_OK QUALIFICATION
  // The run counts the edges on which bias_ok's first flop was high, holds at one short of
  // QUALIFY_EDGES and clears on the first edge that finds it low. The edge that finds it high
  // once more completes the qualification.
  logic [RUN_WIDTH-1:0] bias_run, bias_run_next;
  logic                 qualified_next;

  assign bias_run_next  = !bias_meta ? '0
                        : (bias_run == RUN_WIDTH'(QUALIFY_EDGES - 1)) ? bias_run
                        : bias_run + 1'b1;
  assign qualified_next = bias_meta & (bias_run == RUN_WIDTH'(QUALIFY_EDGES - 1));

  // READY
  // READY is bias_ok's second flop, loaded from the next state of the EN synchroniser, the
  // count and the qualification. It rises on the edge that completes both the count and the
  // qualification, and falls on the edge at which PD rises or that finds bias_ok's first flop
  // low. READY has no gate after its flop to glitch.
  always_ff @(posedge seqclk or negedge rst_n) begin
    if (!rst_n) begin
      elapsed  <= 4'd0;
      bias_run <= '0;
      ready    <= 1'b0;
    end else begin
      elapsed  <= elapsed_next;
      bias_run <= bias_run_next;
      ready    <= en_meta & qualified_next & (elapsed_next >= wake_count);
    end
  end

endmodule
