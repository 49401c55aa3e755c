// Wake-up sequencer: releases the converter's bias and raises READY after a set count.
module wake_seq (
    input  logic       seqclk,
    input  logic       rst_n,       // asynchronous assert
    input  logic       en,          // asynchronous burst enable
    input  logic [3:0] wake_count,  // static while enabled
    output logic       pd,          // high in power-down
    output logic       ready
);

  // EN SYNCHRONISER
  logic en_meta, en_sync;

  always_ff @(posedge seqclk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // The bias is released straight from the second flop, so the count overlaps its settling.
  assign pd = ~en_sync;

  // WAKE COUNT
  // READY is registered from the next count, so it rises exactly wake_count cycles after PD
  // falls and together with it for a count of 0.
  logic [3:0] elapsed, elapsed_next;

  assign elapsed_next = !en_sync ? 4'd0 : (elapsed == 4'd15) ? elapsed : elapsed + 4'd1;

  always_ff @(posedge seqclk or negedge rst_n) begin
    if (!rst_n) begin
      elapsed <= 4'd0;
      ready   <= 1'b0;
    end else begin
      elapsed <= elapsed_next;
      ready   <= en_meta & (ready | (elapsed_next == wake_count));
    end
  end

endmodule
