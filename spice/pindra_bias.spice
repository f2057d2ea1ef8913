* pindra_bias: bench current to vbn, output common-mode reference from the input common mode
.subckt pindra_bias inp inn ibias vbn vcmref vdd vss

* 100 uA reference, 10 uA/um at L 1
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* bias line filter, 3.6k with 1 pF
xrvbn ibias vbn vss sky130_fd_pr__res_high_po w=1 l=10
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* vcmref = 0.611 of the input common mode, 0.55 V from 0.9 V
* 28.4k from each pin in parallel against 22.3k, so 14.2k/22.3k sets the ratio.
xrcp inp vcmref vss sky130_fd_pr__res_high_po w=1 l=86
xrcn inn vcmref vss sky130_fd_pr__res_high_po w=1 l=86
xrcb vcmref vss vss sky130_fd_pr__res_high_po w=1 l=67.5

* differential ripple and coupling filter, 8.6k with 2 pF: 9 MHz
xcf vcmref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends pindra_bias
