* Test scaffolding only: pins of known output impedance in place of pindra_analog
* Zdiff = 110 ohm + j w 20 nH, with the sides unequal and the inputs and controls left to the deck.
.subckt pindra_analog inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3
+ q rst_n pd bias_mask tune0 tune1 tune2 tune3 tune4 tune5 tune_reset tune_charge tune_swap tcmp_en tcmp supply_ok vdd vss

vocm ocm vss 0.55
rop ocm xp 60
lop xp loadp 10n
ron ocm xn 50
lon xn loadn 10n

rinp inp vss 10k
rinn inn vss 10k
rbias ibias vss 10k
.ends pindra_analog
