* pindra_analog: every analog block, the 50 ohm series resistors and estimated wire loads

* The assembly with both loops brought out: sumf is the feedback network's end of each
* summing node and suma the pair's, fout the follower's end of each output and out the rest.
* pindra_analog joins them. The loop benches open one pair and keep the other joined.
.subckt pindra_assembly inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n
+ sumfp sumfn sumap suman foutp foutn outp outn vdd vss

xbias inp inn ibias vbn vcmref vdd vss pindra_bias
xfbnet inp inn sumfp sumfn outp outn sel0 sel1 sel2 sel3 cal vdd vss pindra_fbnet
xamp sumap suman xp xn foutp foutn vcmfb vbn sel0 sel1 sel2 vdd vss pindra_amp
xcmfb outp outn vcmref vcmfb vbn vdd vss pindra_cmfb
xtrim xp xn t0 t1 t2 t3 t4 t5 cal vbn vdd vss pindra_trim
xcomp outp outn clk cmp_en q vdd vss pindra_comp
xpor vbn rst_n vdd vss pindra_por

* series resistors, 50.4 ohm
xrsp outp loadp vss sky130_fd_pr__res_high_po w=40 l=4.9
xrsn outn loadn vss sky130_fd_pr__res_high_po w=40 l=4.9

* estimated wire loads between the blocks
cwsp sumap vss 20f
cwsn suman vss 20f
cwxp xp vss 20f
cwxn xn vss 20f
cwop outp vss 60f
cwon outn vss 60f
cwlp loadp vss 50f
cwln loadn vss 50f
cwcm vcmfb vss 30f
.ends pindra_assembly

.subckt pindra_analog inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n vdd vss
xasm inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n
+ sump sumn sump sumn outp outn outp outn vdd vss pindra_assembly
.ends pindra_analog
