* pindra_por: supply and bias good detector

.subckt pindra_por vbn rst_n vdd vss

* divider, tap at 0.62 of the supply, 0.70 once tripped
xrh vdd top vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 55 kohm, shorted once tripped for hysteresis
xr0 top d1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ ten equal 41 kohm segments: 3.9 uA at 1.8 V
xr1 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr2 d2 tap vss sky130_fd_pr__res_high_po w=0.35 l=40
xr3 tap d3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr4 d3 d4 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr5 d4 d5 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr6 d5 d6 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr7 d6 d7 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr8 d7 d8 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr9 d8 vss vss sky130_fd_pr__res_high_po w=0.35 l=40
xct top tap sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF, so the tap lags a 200 ns ramp by about 0.15 V of supply
xhys top dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap against vbn
* xma and xmr are the same device, so the supply is good once the tap
* passes vbn, which holds within 0.83 to 0.90 V over process and
* temperature. The trip is then about 1.63 vbn rising, 1.37 to 1.47 V on a
* 10 us ramp over the corners and their crossings, with 76 to 121 mV of
* hysteresis. At 16 um2 a device the trip spreads by about 13 mV (one sigma
* at ss, -40 C); at 4 um2 it spread by 40 mV and could pass 1.62 V.
xma pa tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmr
xmr sup vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2, so the mirror adds little to the spread
xpo sup pa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias present
xrc0 vdd c1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 1 Mohm in five segments
xrc1 c1 c2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc2 c2 c3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc3 c3 c4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc4 c4 bias vss sky130_fd_pr__res_high_po w=0.35 l=200
xmb bias vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the 1.8 uA of pull-up once vbn passes about 0.6 V
xbn biasok bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp biasok bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* both good
xan0 dn sup dx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan1 dx biasok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xap0 dn sup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap1 dn biasok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
xon rst_n dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop rst_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Below about 0.7 V every transistor here is off and the nodes divide the
* supply by their junction capacitance, which took rst_n to half the supply
* at -40 C. The resistor holds rst_n low whatever the supply.
xrl0 rst_n r1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 1 Mohm, 2 uA while rst_n is high
xrl1 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrl2 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrl3 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrl4 r4 vss vss sky130_fd_pr__res_high_po w=0.35 l=200

.ends pindra_por
