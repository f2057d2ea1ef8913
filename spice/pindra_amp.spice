* pindra_amp: LVT pair, PMOS loads, resistor tail, LVT followers in isolated p-wells
.subckt pindra_amp sump sumn xp xn outp outn vcmfb vbn sel0 sel1 sel2 vdd vss

* input pair
* gm/ID 18.3 at L 0.25 and 1.33 mA at typical, 16.4 at slow_hot (op bench, extracted):
* gm 24.3 mS, gm/gds 61 (table: 55 at gm/ID 14)
* 0.46 pF of Cgg on each summing node; L 0.15 would give gm/gds 15
xm1 xp sump tail vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xm2 xn sumn tail vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* tail, switched with the gain setting
* The summing nodes sit at 0.72 V at 0 dB and 0.84 V at 12 dB, so a fixed resistor let the
* pair current grow by 65% at 12 dB and pushed the loads out of saturation at ss, 85 C and
* 1.62 V. Each step up in gain opens one switch and adds a segment, which holds the pair
* near its 0 dB current at every setting: 2.66 mA at typical and 2.40 mA at slow_hot (op
* bench, extracted).
xrt0 tail t1 vss sky130_fd_pr__res_high_po w=80 l=6.9
xrt1 t1 t2 vss sky130_fd_pr__res_high_po w=80 l=2.14
xrt2 t2 t3 vss sky130_fd_pr__res_high_po w=80 l=1.96
xrt3 t3 vss vss sky130_fd_pr__res_high_po w=80 l=1.44
xst0 t1 sel0 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=15.95 pd=105.8 ps=116.4
xst1 t2 sel1 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=15.95 pd=105.8 ps=116.4
xst2 t3 sel2 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=15.95 pd=105.8 ps=116.4

* loads
* LVT PMOS at L 1 for gds 0.17 mS at 1.42 mA, gm/ID 7.1 at typical. The width keeps Vsd
* 156 mV above Vdsat at slow_hot, where the loads run hottest and lowest (op bench,
* extracted).
* The load gates carry the common-mode loop's slow pole, at pindra_cmfb's output. That path
* crosses over at 6.0 MHz at slow_hot and 12 dB (13 MHz at typical), and a gain change
* settles with it at slow_hot (gain_step bench).
xm3 xp vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=92.8 as=95.7 pd=665.2 ps=685.8
xm4 xn vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=92.8 as=95.7 pd=665.2 ps=685.8

* compensation to ground, 1.8 pF a side: open-loop pole near 45 MHz, 60 deg at 0 dB
xcp xp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn xn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* followers, body on source in their own p-wells over deep n-well
* 4.63 mA each and gm/ID 17.6 at typical (op bench, extracted). The width keeps Vgs at
* 0.65 V at ss, 85 C and 1.62 V (0.70 V at -40 C), which sets the loads' Vsd.
xm5 vdd xp outp outp sky130_fd_pr__nfet_01v8_lvt w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=638
xm6 vdd xn outn outn sky130_fd_pr__nfet_01v8_lvt w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* follower sinks, 4.82 mA from vbn at typical with Vds 340 mV above Vdsat at rest, 299 mV
* at slow_hot (op bench, extracted); Vdsat 0.20 V against 0.40 V at the bottom of the swing
xm7 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2
xm8 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2
.ends pindra_amp
