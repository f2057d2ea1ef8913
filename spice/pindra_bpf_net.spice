* pindra_bpf_net: resistors, capacitor banks, common-mode return and feed of the bandpass section
.subckt pindra_bpf_net inp inn sumap suman outap outan sumbp sumbn outbp outbn
+ tune0 tune1 tune2 tune3 tune4 tune5 vdd vss

* impedance level R = 1 kohm, C = 7.3 pF at code 26
* Halving every impedance would lower the noise figure by about 2 dB (hand estimate), but it
* doubles the 20000 um2 of MIM and adds about 0.4 mA peak a side to the followers at full
* swing (hand estimates). R1, RQ and C are set against the amplifier's finite gain and the
* summing nodes' load: with pindra_amp extracted, RQ/R = 2.79 gives Q = 2.03 at typical. Every
* strip is 10.5 um wide, so the ratios see one head shape, and R2 and R3 keep 326 um2 of body.
* R1 puts the gain 0.3 dB above 0 dB at typical, because the gain falls with Q at the hot
* corners. The tune bench reads -0.46 dB at fast (code 54) and +0.44 dB at slow (code 6).

* input resistors R1
xr1p inp sumap vss sky130_fd_pr__res_high_po w=10.5 l=60.75
xr1n inn suman vss sky130_fd_pr__res_high_po w=10.5 l=60.75

* damping RQ across amp A
xrqp outap sumap vss sky130_fd_pr__res_high_po w=10.5 l=88.83
xrqn outan suman vss sky130_fd_pr__res_high_po w=10.5 l=88.83

* R2 from amp A's output into amp B
xr2p outap sumbp vss sky130_fd_pr__res_high_po w=10.5 l=31.06
xr2n outan sumbn vss sky130_fd_pr__res_high_po w=10.5 l=31.06

* R3 back from amp B, sides crossed for the loop's inversion
xr3p outbn sumap vss sky130_fd_pr__res_high_po w=10.5 l=31.06
xr3n outbp suman vss sky130_fd_pr__res_high_po w=10.5 l=31.06

* common-mode return pairs, 1.5 mS a summing node
* Both amplifiers invert their common mode (resistor tails), so the path through R2 and R3
* closes a positive common-mode loop, which oscillated at about 9 MHz with a feed from the
* input pins alone. Each summing node returns to both outputs of its own amplifier through
* two equal resistors: the differential currents cancel, the common mode gets a local
* negative loop. At 1.0 mS the common-mode loop gain still fell to 3.4 dB near 8 MHz at fast
* (code 0); at 1.5 mS it stays 6.7 dB or more below 100 MHz at four corners and both ends of
* the bank, with 90 deg or more at its crossover (common-mode loop draft runs, schematic
* network). Each summing node sees the pair as 667 ohm of differential load to ground, which
* only adds noise gain.
xcap1 sumap outap vss sky130_fd_pr__res_high_po w=10.5 l=41.84
xcap2 sumap outan vss sky130_fd_pr__res_high_po w=10.5 l=41.84
xcan1 suman outap vss sky130_fd_pr__res_high_po w=10.5 l=41.84
xcan2 suman outan vss sky130_fd_pr__res_high_po w=10.5 l=41.84
xcbp1 sumbp outbp vss sky130_fd_pr__res_high_po w=10.5 l=41.84
xcbp2 sumbp outbn vss sky130_fd_pr__res_high_po w=10.5 l=41.84
xcbn1 sumbn outbp vss sky130_fd_pr__res_high_po w=10.5 l=41.84
xcbn2 sumbn outbn vss sky130_fd_pr__res_high_po w=10.5 l=41.84

* common-mode feed from vdd
* One resistor a summing node lifts it from the 0.55 V outputs to 0.72 V, the driver's 0 dB
* level, for which the tails were sized. From 1.8 V it needs a sixth of the conductance that
* the 0.9 V input pins would, and draws no current through the source. The level moves by
* about 13% of vdd's moves (hand estimate). Amp A's nodes also get current from the inputs
* through R1.
xfap sumap vdd vss sky130_fd_pr__res_high_po w=10.5 l=86.22
xfan suman vdd vss sky130_fd_pr__res_high_po w=10.5 l=86.22
xfbp sumbp vdd vss sky130_fd_pr__res_high_po w=10.5 l=80.91
xfbn sumbn vdd vss sky130_fd_pr__res_high_po w=10.5 l=80.91

* C1 fixed part, 0.695 C
* With 0.695 C fixed and steps of 0.0112 C, codes 3 to 62 cover the locked corners and every
* crossing of the specification's ranges (bpf_tune): ff at -40 C with low passives needs 62,
* slow_hot needs 3. Steps of 0.01 C ran out at 63 there, 4% off 20 MHz.
xc1p sumap outap sky130_fd_pr__cap_mim_m3_1 w=50.56 l=50.56
xc1n suman outan sky130_fd_pr__cap_mim_m3_1 w=50.56 l=50.56

* C1 bank, bit k of 2^k units switched at the output end
* Every unit is its own device: with one MIM a bit, the perimeter term would make code 32
* smaller than code 31 (hand estimate at typical). The switches have 4.5 um fingers, 2^k of
* them. The MSB reads 20.6 ohm at slow_hot with its source at 0.55 V (model bench, from a probe of the
* network alone). A switch of two 3 um fingers falls in an nfet_01v8 bin that ngspice rejects
* at fast (negative u0).
xc1p0_0 sumap b1p0 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs1p0 b1p0 tune0 outap vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xc1p1_0 sumap b1p1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p1_1 sumap b1p1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs1p1 b1p1 tune1 outap vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xc1p2_0 sumap b1p2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p2_1 sumap b1p2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p2_2 sumap b1p2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p2_3 sumap b1p2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs1p2 b1p2 tune2 outap vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xc1p3_0 sumap b1p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p3_1 sumap b1p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p3_2 sumap b1p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p3_3 sumap b1p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p3_4 sumap b1p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p3_5 sumap b1p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p3_6 sumap b1p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p3_7 sumap b1p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs1p3 b1p3 tune3 outap vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
xc1p4_0 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_1 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_2 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_3 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_4 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_5 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_6 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_7 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_8 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_9 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_10 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_11 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_12 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_13 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_14 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p4_15 sumap b1p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs1p4 b1p4 tune4 outap vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=16 ad=10.44 as=11.74 pd=76.64 ps=86.22
xc1p5_0 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_1 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_2 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_3 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_4 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_5 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_6 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_7 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_8 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_9 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_10 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_11 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_12 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_13 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_14 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_15 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_16 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_17 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_18 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_19 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_20 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_21 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_22 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_23 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_24 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_25 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_26 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_27 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_28 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_29 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_30 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1p5_31 sumap b1p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs1p5 b1p5 tune5 outap vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=32 ad=20.88 as=22.18 pd=153.3 ps=162.9
xc1n0_0 suman b1n0 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs1n0 b1n0 tune0 outan vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xc1n1_0 suman b1n1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n1_1 suman b1n1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs1n1 b1n1 tune1 outan vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xc1n2_0 suman b1n2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n2_1 suman b1n2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n2_2 suman b1n2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n2_3 suman b1n2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs1n2 b1n2 tune2 outan vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xc1n3_0 suman b1n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n3_1 suman b1n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n3_2 suman b1n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n3_3 suman b1n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n3_4 suman b1n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n3_5 suman b1n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n3_6 suman b1n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n3_7 suman b1n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs1n3 b1n3 tune3 outan vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
xc1n4_0 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_1 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_2 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_3 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_4 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_5 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_6 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_7 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_8 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_9 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_10 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_11 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_12 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_13 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_14 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n4_15 suman b1n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs1n4 b1n4 tune4 outan vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=16 ad=10.44 as=11.74 pd=76.64 ps=86.22
xc1n5_0 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_1 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_2 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_3 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_4 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_5 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_6 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_7 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_8 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_9 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_10 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_11 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_12 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_13 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_14 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_15 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_16 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_17 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_18 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_19 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_20 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_21 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_22 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_23 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_24 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_25 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_26 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_27 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_28 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_29 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_30 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1n5_31 suman b1n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs1n5 b1n5 tune5 outan vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=32 ad=20.88 as=22.18 pd=153.3 ps=162.9

* C2 fixed part, as C1
xc2p sumbp outbp sky130_fd_pr__cap_mim_m3_1 w=50.56 l=50.56
xc2n sumbn outbn sky130_fd_pr__cap_mim_m3_1 w=50.56 l=50.56

* C2 bank
xc2p0_0 sumbp b2p0 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs2p0 b2p0 tune0 outbp vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xc2p1_0 sumbp b2p1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p1_1 sumbp b2p1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs2p1 b2p1 tune1 outbp vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xc2p2_0 sumbp b2p2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p2_1 sumbp b2p2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p2_2 sumbp b2p2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p2_3 sumbp b2p2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs2p2 b2p2 tune2 outbp vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xc2p3_0 sumbp b2p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p3_1 sumbp b2p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p3_2 sumbp b2p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p3_3 sumbp b2p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p3_4 sumbp b2p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p3_5 sumbp b2p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p3_6 sumbp b2p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p3_7 sumbp b2p3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs2p3 b2p3 tune3 outbp vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
xc2p4_0 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_1 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_2 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_3 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_4 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_5 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_6 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_7 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_8 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_9 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_10 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_11 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_12 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_13 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_14 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p4_15 sumbp b2p4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs2p4 b2p4 tune4 outbp vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=16 ad=10.44 as=11.74 pd=76.64 ps=86.22
xc2p5_0 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_1 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_2 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_3 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_4 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_5 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_6 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_7 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_8 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_9 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_10 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_11 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_12 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_13 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_14 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_15 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_16 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_17 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_18 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_19 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_20 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_21 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_22 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_23 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_24 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_25 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_26 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_27 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_28 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_29 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_30 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2p5_31 sumbp b2p5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs2p5 b2p5 tune5 outbp vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=32 ad=20.88 as=22.18 pd=153.3 ps=162.9
xc2n0_0 sumbn b2n0 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs2n0 b2n0 tune0 outbn vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xc2n1_0 sumbn b2n1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n1_1 sumbn b2n1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs2n1 b2n1 tune1 outbn vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xc2n2_0 sumbn b2n2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n2_1 sumbn b2n2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n2_2 sumbn b2n2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n2_3 sumbn b2n2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs2n2 b2n2 tune2 outbn vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xc2n3_0 sumbn b2n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n3_1 sumbn b2n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n3_2 sumbn b2n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n3_3 sumbn b2n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n3_4 sumbn b2n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n3_5 sumbn b2n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n3_6 sumbn b2n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n3_7 sumbn b2n3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs2n3 b2n3 tune3 outbn vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
xc2n4_0 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_1 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_2 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_3 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_4 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_5 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_6 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_7 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_8 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_9 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_10 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_11 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_12 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_13 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_14 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n4_15 sumbn b2n4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs2n4 b2n4 tune4 outbn vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=16 ad=10.44 as=11.74 pd=76.64 ps=86.22
xc2n5_0 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_1 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_2 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_3 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_4 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_5 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_6 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_7 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_8 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_9 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_10 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_11 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_12 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_13 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_14 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_15 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_16 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_17 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_18 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_19 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_20 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_21 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_22 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_23 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_24 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_25 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_26 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_27 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_28 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_29 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_30 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc2n5_31 sumbn b2n5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xs2n5 b2n5 tune5 outbn vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=32 ad=20.88 as=22.18 pd=153.3 ps=162.9
.ends pindra_bpf_net
