// Packs pindra_ctrl into one input and one output vector for d_cosim, because vlnggen reorders ports.
module pindra_ctrl_cosim (
  input  logic [8:0]  pins_in,   // {supply_ok, tcmp, cal_req, pd, gain[1:0], cmp, rst_n, clk}
  output logic [24:0] pins_out   // {tcmp_en, tune_swap, tune_charge, tune_reset, bias_mask, pd_bias,
                                 //  tune[5:0], ready, sel[3:0], cmp_en, cal, trim[5:0]}
);

  pindra_ctrl ctrl (
    .clk         (pins_in[0]),
    .rst_n       (pins_in[1]),
    .cmp         (pins_in[2]),
    .gain        (pins_in[4:3]),
    .pd          (pins_in[5]),
    .cal_req     (pins_in[6]),
    .tcmp        (pins_in[7]),
    .supply_ok   (pins_in[8]),
    .trim        (pins_out[5:0]),
    .cal         (pins_out[6]),
    .cmp_en      (pins_out[7]),
    .sel         (pins_out[11:8]),
    .ready       (pins_out[12]),
    .tune        (pins_out[18:13]),
    .pd_bias     (pins_out[19]),
    .bias_mask   (pins_out[20]),
    .tune_reset  (pins_out[21]),
    .tune_charge (pins_out[22]),
    .tune_swap   (pins_out[23]),
    .tcmp_en     (pins_out[24])
  );

endmodule
