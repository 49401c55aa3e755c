// One input vector and one output vector around the sequencer, for ngspice's d_cosim.
module wake_seq_cosim (
    input  logic [7:0] pins_in,   // {bias_ok, wake_count[3:0], en, rst_n, seqclk}
    output logic [1:0] pins_out   // {ready, pd}
);

  wake_seq sequencer (
      .seqclk    (pins_in[0]),
      .rst_n     (pins_in[1]),
      .en        (pins_in[2]),
      .wake_count(pins_in[6:3]),
      .bias_ok   (pins_in[7]),
      .pd        (pins_out[0]),
      .ready     (pins_out[1])
  );

endmodule
