* pindra_por: supply and bias good detector

.subckt pindra_por vbn bias_mask rst_n supply_ok vdd vss

* divider, tap at 10/16.2 of the supply, 10/16 once tripped, tok at 8.5/16
* Units of 450 kohm, 7.3 Mohm in all: 0.25 uA at 1.8 V. The 1.2% step makes the trip snap.
* Most of the hysteresis seen on a ramp is the comparator's lag at some 0.2 uA.
xrh vdd top vss sky130_fd_pr__res_high_po w=0.35 l=90 $ shorted once tripped for hysteresis
xrt0 top t1 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrt1 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrt2 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrt3 t3 t4 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrt4 t4 t5 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrt5 t5 tap vss sky130_fd_pr__res_high_po w=0.35 l=450
xrb0 tap b1 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrb1a b1 tok vss sky130_fd_pr__res_high_po w=0.35 l=225
xrb1b tok b2 vss sky130_fd_pr__res_high_po w=0.35 l=225
xrb2 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrb3 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrb4 b4 b5 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrb5 b5 b6 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrb6 b6 b7 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrb7 b7 b8 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrb8 b8 b9 vss sky130_fd_pr__res_high_po w=0.35 l=450
xrb9 b9 vss vss sky130_fd_pr__res_high_po w=0.35 l=450
xhys top dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The resistors' own capacitance lets the tap lag a ramp. These capacitors, in the ratio of
* the resistors, hold the tap at its share of the supply at speed.
xctt vdd tap sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xctb tap vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* own reference
* A long NMOS diode fed from the supply through 3.3 Mohm runs near its zero-temperature
* point (about 8 uA per square at the trip), so vr moves little with process and
* temperature. vbn cannot serve, since it is 0 V in power-down.
xrr0 vdd r1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrr1 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrr2 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrr3 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrr4 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrr5 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrr6 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrr7 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrr8 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrr9 r9 r10 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrr10 r10 vr vss sky130_fd_pr__res_high_po w=0.35 l=300
xmr vr vr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* On a fast ramp vr would lag the tap through its 3.3 Mohm. The capacitor lifts vr with the
* supply until the diode takes over, which delays the trip there. On a 10 us ramp it adds
* about 60 nA to the diode.
xcr vdd vr sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* tap against vr
* xma carries the reference device's current at vr, and xpo mirrors it into supb against
* xmb at the tap, so supb falls once the tap passes vr. The tap side can then draw no more
* than the mirror gives, whatever the supply.
xma pa vr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb supb tap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo supb pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn sup supb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp sup supb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* supply good
* tok against the Vgs of xmc at a current from the bias line, so the level follows the NMOS
* process and not the resistor corner, which moved a level made from vr by 5%. xbi copies
* 0.15 uA from the 100 uA bias diode (W/L 1/667 of it). The level is 1.55 to 1.57 V at ss and
* -40 C with either passive corner, 1.43 to 1.44 V at ff and 85 C, over 8 samples on a
* 10 mV/us ramp (supply_good bench). The calibration holds from about 1.50 V at ss and -40 C,
* where the driver's loads leave saturation below it (held-supply runs, 4 samples), and the
* level must stay under 1.62 V. With vbn at 0 V in power-down or before the bias is there,
* okb is pulled low and supply_ok reads high, so the level only counts once reset has seen
* the bias.
xbi0 ib vbn bis vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi1 bis vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpq okb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc okb tok vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xokn supply_ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokp supply_ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias present
* The pull-up is about a tenth of the reference current, which vbn overrides by far and
* which leaves bias high with vbn at 0 V.
xpb bias pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn bias vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up states
* Below about 0.9 V the comparator runs on picoamps and the junctions steer its nodes.
* These capacitors start bias and dn high, and rst_n low. supb is held up there by the
* leakage of the LVT mirror, which is why the mirror is LVT.
xcb vdd bias sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcd vdd dn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xco rst_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* bias good or masked
xim maskb bias_mask vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip maskb bias_mask vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkn0 biasok bias kx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn1 kx maskb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp0 biasok bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp1 biasok maskb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* both good
xan0 dn sup dx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan1 dx biasok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xap0 dn sup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap1 dn biasok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
xon rst_n dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop rst_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pindra_por
