* Test scaffolding only: a pindra_analog whose outputs limit softly at +-vsat, never part of the design
.subckt pindra_analog inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3
+ q rst_n pd bias_mask tune0 tune1 tune2 tune3 tune4 tune5 tune_reset tune_charge tune_swap tcmp_en tcmp supply_ok vdd vss
rinp inp vss 1k
rinn inn vss 1k
rbias ibias vss 10k

* gain 2 from the pins to the outputs, tanh limiting, 50 ohm a side to the pins
bp outp vss v = 0.55 + vsat / 2 * tanh(2 * (v(inp) - v(inn)) / vsat)
bn outn vss v = 0.55 - vsat / 2 * tanh(2 * (v(inp) - v(inn)) / vsat)
rsp outp loadp 50
rsn outn loadn 50
.ends pindra_analog
