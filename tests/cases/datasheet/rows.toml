[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 300
unit = "MHz"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "gain_step"
figure = "ac.step_db"
min = 3.5
max = 4.5
unit = "dB"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"

[[spec]]
name = "offset_untrimmed"
figure = "cal.offset_untrimmed_mv"
unit = "mV"
stretch = true
