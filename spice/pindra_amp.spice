* pindra_amp: LVT pair, PMOS loads, resistor tail, LVT followers in isolated p-wells
.subckt pindra_amp sump sumn xp xn outp outn vcmfb vbn vdd vss

* input pair
* gm/ID 18 at L 0.25, 1.43 mA: gm 25.8 mS, gm/gds 61 (table: 55 at gm/ID 14)
* 0.46 pF of Cgg on each summing node; L 0.15 would give gm/gds 15
xm1 xp sump tail vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xm2 xn sumn tail vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* tail, 35 ohm: 0.10 V and 2.9 mA at typical, 0.07 V and 1.7 mA at slow
xrt tail vss vss sky130_fd_pr__res_high_po w=40 l=3

* loads
* LVT PMOS at L 1 for gds 0.19 mS at 1.5 mA; the gates then sit near 0.93 V,
* inside the error amplifier's output range
xm3 xp vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=49.3 pd=332.6 ps=353.4
xm4 xn vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=49.3 pd=332.6 ps=353.4

* compensation to ground, 1.8 pF a side: open-loop pole near 45 MHz, 60 deg at 0 dB
xcp xp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn xn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* followers, body on source in their own p-wells over deep n-well
* gm/ID 16 at 4.4 mA: gm 71 mS. The width keeps Vgs at 0.62 V, so the load
* keeps 0.36 V of Vsd (Vdsat 0.24 V) at ss, -40 C and 1.62 V.
xm5 vdd xp outp outp sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xm6 vdd xn outn outn sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* follower sinks, 4.5 mA from vbn: Vdsat 0.20 V against 0.40 V at the bottom of the swing
xm7 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2
xm8 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2
.ends pindra_amp
