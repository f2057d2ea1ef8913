* Ideal stand-in for pindra_assembly with loops of known gain, for the loop benches' injection
* Differential path: gm into R1 C1, a buffer into R2 C2, ideal outputs of gain -1 a side.
* Common-mode path: the outputs' mean against 0.55 V, gmc into Rc Cc, a buffer into Rc2 Cc2.
* Each output has 200 ohm of source resistance, so that an injected current divides.
.subckt pindra_assembly inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n pd bias_mask
+ tune0 tune1 tune2 tune3 tune4 tune5 tune_reset tune_charge tune_swap tcmp_en tcmp supply_ok
+ sumfp sumfn sumap suman foutp foutn outp outn vdd vss

* feedback network
rinp inp sumfp 1k
rinn inn sumfn 1k
rfp outp sumfp 1k
rfn outn sumfn 1k

* gate load
cgp sumap vss 0.2p
cgn suman vss 0.2p
rgp sumap vss 1Meg
rgn suman vss 1Meg

* differential forward path: A0 100, poles at 10 MHz and 1 GHz
gd vss xd sumap suman 10m
r1 xd vss 10k
c1 xd vss 1.5915p
ed yi vss xd vss 1
r2 yi yd 1k
c2 yd vss 0.15915p

* common-mode forward path: A0 50, poles at 5 MHz and 800 MHz
ec sense vss value={(v(outp) + v(outn)) / 2 - 0.55}
gc vss xc sense vss 10m
rc xc vss 5k
cc xc vss 6.3662p
eb zi vss xc vss 1
rc2 zi yc 1k
cc2 yc vss 0.19894p

bfp fip vss v={0.55 - v(yd) / 2 - v(yc)}
bfn fin vss v={0.55 + v(yd) / 2 - v(yc)}
rop fip foutp 200
ron fin foutn 200

* the pins' DC paths
rlp loadp vss 1G
rln loadn vss 1G
.ends pindra_assembly
