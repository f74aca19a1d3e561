// Wake sequencer for ngspice d_cosim

// Bits run from the left of the d_cosim vectors: [CNT3 CNT2 CNT1 CNT0 EN RST_N CLK] and
// [READY CLAMP BIAS_EN]. One vector each way, because vlnggen reorders separate ports.
module jw_seq_cosim (
  input  logic [6:0] pins_in,
  output logic [2:0] pins_out
);

  jw_seq sequencer (
    .clk     (pins_in[0]),
    .rst_n   (pins_in[1]),
    .en      (pins_in[2]),
    .cnt     (pins_in[6:3]),
    .bias_en (pins_out[0]),
    .clamp   (pins_out[1]),
    .ready   (pins_out[2])
  );

endmodule
