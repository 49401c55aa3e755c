// Wake-up sequencer: releases the converter's bias and raises READY after a set count and BIAS_OK.
module wake_seq (
    input  logic       seqclk,
    input  logic       rst_n,       // asynchronous assert
    input  logic       en,          // asynchronous burst enable
    input  logic       bias_ok,     // asynchronous, from the bias block
    input  logic [3:0] wake_count,  // static while enabled
    output logic       pd,          // high in power-down
    output logic       ready
);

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

  // READY
  // READY is loaded from the next state of both synchronisers and of the count, so it is high
  // exactly while PD is low, the count has reached wake_count and bias_ok has passed two flops
  // high. Its own register is bias_ok's second flop, so READY has no gate after a flop to glitch.
  always_ff @(posedge seqclk or negedge rst_n) begin
    if (!rst_n) begin
      elapsed <= 4'd0;
      ready   <= 1'b0;
    end else begin
      elapsed <= elapsed_next;
      ready   <= en_meta & bias_meta & (elapsed_next >= wake_count);
    end
  end

endmodule
