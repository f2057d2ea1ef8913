* Test scaffolding only: a behavioural stand-in for pindra_analog, never part of the design
.subckt pindra_analog inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3
+ q rst_n pd bias_mask tune0 tune1 tune2 tune3 tune4 tune5 tune_reset tune_charge tune_swap tcmp_en tcmp supply_ok vdd vss

* power-on reset, supply good from the start
rpor vdd rst_n 100k
cpor rst_n vss 2p
rok vdd supply_ok 100

* pin loads
rinp inp vss 10k
rinn inn vss 10k
rloadp loadp vss 10k
rloadn loadn vss 10k
rbias ibias vss 10k
cclk clk vss 20f
ct0 t0 vss 20f
ct1 t1 vss 20f
ct2 t2 vss 20f
ct3 t3 vss 20f
ct4 t4 vss 20f
ct5 t5 vss 20f
ccal cal vss 20f
ccmp_en cmp_en vss 20f
csel0 sel0 vss 20f
csel1 sel1 vss 20f
csel2 sel2 vss 20f
csel3 sel3 vss 20f

* Open-loop output in LSB: the offset less the code, plus the half unit while cal is
* asserted. The half unit pushes the other way from the bits, so the search rounds.
bres target vss v = {offset_lsb} + 0.5*v(cal)/max(v(vdd), 0.1)
+ - (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5))/max(v(vdd), 0.1)
* open-loop settling, 6 ns
rsettle target residual 1k
csettle residual vss 6p

* comparator, off unless enabled
bcmp qraw vss v = v(vdd)*u(v(residual))*u(v(cmp_en) - 0.5*v(vdd))
rq qraw q 1k
cq q vss 50f

.ends pindra_analog
