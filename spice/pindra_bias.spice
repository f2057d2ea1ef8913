* pindra_bias: bench current to vbn, output common-mode reference from the input common mode
.subckt pindra_bias inp inn ibias pd vbn vcmref vdd vss

* pd inverted
xin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference pin
* In power-down the pin is tied to vdd, so the outside source, which returns to vdd, has no
* voltage left and stops. A source left with no path would not converge either. The diode
* is opened at its source, where the switch has the full supply on its gate; in series at
* the pin a switch stayed off at ss, -40 C and 1.62 V with the diode's 0.8 V on its source.
xpu ibias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* 100 uA reference, 10 uA/um at L 1
* xsb drops about 1.5 mV at 100 uA, which raises every mirror by about 1%.
xmref ibias ibias dsrc vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsb dsrc pdb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.525 pd=43.32 ps=49.91

* bias line filter, 3.6k with 1 pF
* A transmission gate parts vbn from the pin at vdd in power-down. The LVT PMOS alone passed
* some 30 uA at ss and -40 C with vbn low, so vbn climbed at 1 V/us after a wake and the
* detector reset the logic (modes at slow). The NMOS carries the wake while vbn is low. L 1
* on the PMOS keeps its leakage from the pin to xoff at some 60 nA at fast.
xrvbn ibias vf vss sky130_fd_pr__res_high_po w=1 l=10
xpass vf pd vbn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpassn vf pdb vbn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* vbn to vss in power-down
* About 300 ohm, so vbn and the mirrors' gates (some 4 pF) fall within a few ns.
xoff vbn pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcmref = 0.611 of the input common mode, 0.55 V from 0.9 V
* 28.4k from each pin in parallel against 22.3k, so 14.2k/22.3k sets the ratio.
xrcp inp vcmref vss sky130_fd_pr__res_high_po w=1 l=86
xrcn inn vcmref vss sky130_fd_pr__res_high_po w=1 l=86
xrcb vcmref vss vss sky130_fd_pr__res_high_po w=1 l=67.5

* differential ripple and coupling filter, 8.6k with 2 pF: 9 MHz
xcf vcmref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends pindra_bias
