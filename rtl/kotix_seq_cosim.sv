// Sequencer for ngspice's d_cosim: vlnggen reorders scalar ports, so we pass one vector each way.
// d_cosim lists each vector from its top bit: inputs [ten tck], outputs [main_off drv_off sel5 .. sel0].
module kotix_seq_cosim (
  input  logic [1:0] pins_in,
  output logic [7:0] pins_out
);

  kotix_seq sequencer (
    .tck      (pins_in[0]),
    .ten      (pins_in[1]),
    .sel      (pins_out[5:0]),
    .drv_off  (pins_out[6]),
    .main_off (pins_out[7])
  );

endmodule
