* pindra_pd: power-down clamps on the gain nodes and the load gates
.subckt pindra_pd pd xp xn vcmfb vdd vss

* pd inverted
xin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gain nodes to vss
* With the loads off these only hold the nodes against leakage, so they are small and at
* L 0.5 to keep their own leakage low while active (xp and xn sit near 1.1 V). About 3 kohm
* at 1.8 V discharges the 2.2 pF of each node in some 10 ns. Each adds about 1 fF of
* junction and overlap, under 0.1% of the 1.8 pF compensation.
xdp xp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn xn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load gates to vdd
* The error amplifier has no tail current in power-down, so this only fights leakage too.
* Some 5 kohm against the 0.8 pF and the loads' gates (about 10 pF) settles in under 100 ns.
* It adds about 2 fF to vcmfb, well under 1% of the 0.8 pF.
xuc vcmfb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pindra_pd
