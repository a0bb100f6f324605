// ----------------------------------------------------------------------------
// lna_sequencer_cosim.sv    vector ports of the sequencer for d_cosim
// ----------------------------------------------------------------------------

// vlnggen sorts scalar ports, so the sequencer is seen through one input
// and one output vector. d_cosim node lists run from the MSB down.
module lna_sequencer_cosim (
  input  logic [3:0] in,
  output logic [4:0] out
);

  lna_sequencer sequencer (
    .clk        (in[3]),
    .test_en    (in[2]),
    .test_start (in[1]),
    .cmp        (in[0]),
    .tone_on    (out[4]),
    .shunt_on   (out[3]),
    .bias_on    (out[2]),
    .pass       (out[1]),
    .done       (out[0])
  );

endmodule
