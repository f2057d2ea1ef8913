* pindra_amp: LVT pair, PMOS loads, resistor tail, LVT followers in isolated p-wells
.subckt pindra_amp sump sumn xp xn outp outn vcmfb vbn vdd vss

* input pair
xm1 xp sump tail vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xm2 xn sumn tail vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* tail
xrt tail vss vss sky130_fd_pr__res_high_po w=40 l=3

* loads
xm3 xp vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=49.3 pd=332.6 ps=353.4
xm4 xn vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=49.3 pd=332.6 ps=353.4

* compensation
xcp xp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn xn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* followers, body on source
xm5 vdd xp outp outp sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xm6 vdd xn outn outn sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* follower sinks
xm7 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2
xm8 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2
.ends pindra_amp
