* pindra_analog: every analog block, the follower well junctions and estimated wire loads

.include pindra_wells.spice

* The assembly with both loops brought out: sumf is the feedback network's end of each
* summing node and suma the pair's, fout the follower's end of each output and out the rest.
* pindra_analog joins them. The loop benches open one pair and keep the other joined.
.subckt pindra_assembly inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n
+ pd bias_mask tune0 tune1 tune2 tune3 tune4 tune5 tune_reset tune_charge tune_swap tcmp_en tcmp
+ supply_ok sumfp sumfn sumap suman foutp foutn outp outn vdd vss

xbias inp inn ibias pd vbn vcmref vdd vss pindra_bias
xfbnet inp inn sumfp sumfn outp outn sel0 sel1 sel2 sel3 cal vdd vss pindra_fbnet
xamp sumap suman xp xn foutp foutn vcmfb vbn sel0 sel1 sel2 vdd vss pindra_amp
xcmfb outp outn vcmref vcmfb vbn vdd vss pindra_cmfb
xtrim xp xn t0 t1 t2 t3 t4 t5 cal vbn vdd vss pindra_trim
xcomp outp outn clk cmp_en q vdd vss pindra_comp
xpor vbn bias_mask rst_n supply_ok vdd vss pindra_por

* power-down clamps on the gain nodes and the load gates
xpd pd xp xn vcmfb vdd vss pindra_pd

* replica of the bandpass section's R and C, tuned against the clock
xtune vbn tune0 tune1 tune2 tune3 tune4 tune5 tune_reset tune_charge tune_swap clk tcmp_en tcmp vdd vss
+ pindra_tune

xrser outp outn loadp loadn vss pindra_rser

* follower well junctions, from the drawn wells of pindra_amp
xwells foutp foutn vdd vss pindra_wells

* estimated wire loads from the series resistors to the pins
* The nets of pindra_amp carry their extracted capacitance, which is larger on each of them
* than the estimates it replaced (xp 384 fF against 20 fF).
cwlp loadp vss 50f
cwln loadn vss 50f
.ends pindra_assembly

.subckt pindra_analog inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n
+ pd bias_mask tune0 tune1 tune2 tune3 tune4 tune5 tune_reset tune_charge tune_swap tcmp_en tcmp supply_ok vdd vss
xasm inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n pd bias_mask
+ tune0 tune1 tune2 tune3 tune4 tune5 tune_reset tune_charge tune_swap tcmp_en tcmp
+ supply_ok sump sumn sump sumn outp outn outp outn vdd vss pindra_assembly
.ends pindra_analog
