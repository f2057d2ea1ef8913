// Packs pindra_ctrl into one input and one output vector for d_cosim, because vlnggen reorders ports.
module pindra_ctrl_cosim (
  input  logic [4:0]  pins_in,   // {gain[1:0], cmp, rst_n, clk}
  output logic [12:0] pins_out   // {ready, sel[3:0], cmp_en, cal, trim[5:0]}
);

  pindra_ctrl ctrl (
    .clk    (pins_in[0]),
    .rst_n  (pins_in[1]),
    .cmp    (pins_in[2]),
    .gain   (pins_in[4:3]),
    .trim   (pins_out[5:0]),
    .cal    (pins_out[6]),
    .cmp_en (pins_out[7]),
    .sel    (pins_out[11:8]),
    .ready  (pins_out[12])
  );

endmodule
