* three fingers of one device, the last drawn the other way round, as Magic writes them
.subckt pair xp xn sump tail vss
X0 xp sump tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=10 l=0.25
X1 xp sump tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=10 l=0.25
X2 tail sump xp vss sky130_fd_pr__nfet_01v8_lvt ad=5 pd=7 as=6 ps=8 w=10 l=0.25
X3 xn sump tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=10 l=0.25
X4 tail vss vss sky130_fd_pr__res_high_po w=20 l=2.14
X5 xp vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 xp vss 1.5e-14
Cw1 xn
+ vss 2.5e-14
.ends pair
