// Sequencer for ngspice's d_cosim: vlnggen reorders scalar ports, so we pass one vector each way.
// d_cosim lists each vector from its top bit: inputs [ten tck], outputs [sel5 .. sel0].
module kotix_seq_cosim (
  input  logic [1:0] pins_in,
  output logic [5:0] pins_out
);

  kotix_seq sequencer (
    .tck (pins_in[0]),
    .ten (pins_in[1]),
    .sel (pins_out)
  );

endmodule
