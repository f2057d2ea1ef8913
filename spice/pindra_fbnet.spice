* pindra_fbnet: input resistors, tapped feedback strings, gain switches and calibration short
.subckt pindra_fbnet inp inn sump sumn outp outn sel0 sel1 sel2 sel3 cal vdd vss

* input resistors, 863 ohm at tt and 27 C (ngspice operating point)
* Their noise sets the noise figure (about 70% of the output noise), so the whole network
* sits at 0.85 of its first values: 1017 ohm gave 16.15 dB at slow_hot against 16 dB.
xrinp inp sump vss sky130_fd_pr__res_high_po w=13.56 l=34.77
xrinn inn sumn vss sky130_fd_pr__res_high_po w=13.56 l=34.77

* feedback strings from the summing node out to tap 3
* Rin and every Rf segment share one width and one head, so that their ratios track. At
* 13.56 um the shortest segment (xrf2) keeps 313 um2 of body, above the 300 um2 that the
* res_high_po mismatch needs.
* With the switch, the taps sit at 1.103, 1.780, 2.918 and 4.919 Rin at typical (model
* bench), which puts the steps near 4 dB with about 26 dB of open-loop gain left at 20 MHz.
xrf1p sump tap0p vss sky130_fd_pr__res_high_po w=13.56 l=37.05
xrf2p tap0p tap1p vss sky130_fd_pr__res_high_po w=13.56 l=23.13
xrf3p tap1p tap2p vss sky130_fd_pr__res_high_po w=13.56 l=39.68
xrf4p tap2p tap3p vss sky130_fd_pr__res_high_po w=13.56 l=70.85
xrf1n sumn tap0n vss sky130_fd_pr__res_high_po w=13.56 l=37.05
xrf2n tap0n tap1n vss sky130_fd_pr__res_high_po w=13.56 l=23.13
xrf3n tap1n tap2n vss sky130_fd_pr__res_high_po w=13.56 l=39.68
xrf4n tap2n tap3n vss sky130_fd_pr__res_high_po w=13.56 l=70.85

* tap switches at the output end, where the common mode is 0.55 V
* The model bench reads 35 ohm at typical and 71 ohm at slow_hot, 4 to 8% of the 0 dB Rf.
* The taps were set with it in place, so the steps hold at every corner.
xs0p tap0p sel0 outp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xs1p tap1p sel1 outp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xs2p tap2p sel2 outp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xs3p tap3p sel3 outp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xs0n tap0n sel0 outn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xs1n tap1n sel1 outn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xs2n tap2n sel2 outn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xs3n tap3n sel3 outn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* calibration short, LVT for gate drive at 0.73 V; about 50 ohm at the slow corner
* Its gate is slowed to 20 ns through 50k and 0.3 pF. With the buffer's edge, the channel
* charge kicked both summing nodes and put 40 mV of common mode on the load.
* The gate RC matches nothing, so it keeps its own narrow resistor.
xrg cal calg vss sky130_fd_pr__res_high_po w=0.35 l=53
xcg calg vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xsh sump calg sumn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
.ends pindra_fbnet
