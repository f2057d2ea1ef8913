* pindra_amp as the finger merge writes it: devices renumbered, drain and source in either order, dummies tied off
.subckt pindra_amp sump sumn xp xn outp outn vcmfb vbn sel0 sel1 sel2 vdd vss
XM0 xp vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=92.8 as=92.8 pd=658.56 ps=658.56
XM1 vdd xp outp outp sky130_fd_pr__nfet_01v8_lvt w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
XM2 vdd xn outn outn sky130_fd_pr__nfet_01v8_lvt w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
XM3 tail sump xp vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=58 as=58 pd=411.6 ps=411.6
XM4 tail sumn xn vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=58 as=58 pd=411.6 ps=411.6
XM5 vss vbn outn vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=40 ad=43.5 as=43.5 pd=311.6 ps=311.6
XM6 t2 sel1 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
XM7 vss vbn outp vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=40 ad=43.5 as=43.5 pd=311.6 ps=311.6
XM8 t3 sel2 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=15.95 pd=102.9 ps=113.19
XM9 xn vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=92.8 as=92.8 pd=658.56 ps=658.56
XM10 vss vss vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=6.525 as=146.45 pd=46.74 ps=1045.96
XM11 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=17.4 as=220.4 pd=123.48 ps=1564.08
XM12 vss sel0 t1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=15.95 as=14.5 pd=113.19 ps=102.9
XM13 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=4.35 as=124.7 pd=30.87 ps=884.94
X0 t1 t2 vss sky130_fd_pr__res_high_po w=20 l=2.14
X259 xp vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends pindra_amp
