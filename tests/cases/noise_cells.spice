* cells of a noise run: a cut-down pindra_amp in the extracted style, and another cell
.subckt pindra_cmfb outp outn vcmref vcmfb vbn vdd vss
xmea da sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends pindra_cmfb
.subckt pindra_amp sump sumn xp xn outp outn vcmfb vbn sel0 sel1 sel2 vdd vss
XM0 xp vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64
XM1 vdd xp outp outp sky130_fd_pr__nfet_01v8_lvt w=600 l=0.15 nf=60
XM3 tail sump xp vss sky130_fd_pr__nfet_01v8_lvt
+ w=400 l=0.25 nf=40
XM4 tail sumn xn vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40
XM7 vss vbn outp vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=40
XM12 vss sel0 t1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10
XM10 vss vss vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4
X37 tail t1 vss sky130_fd_pr__res_high_po w=20 l=6.9
X259 xp vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 outn vbn 1.36575e-14
.ends pindra_amp
.subckt pindra_fbnet inp inn sump sumn outp outn sel0 sel1 sel2 sel3 cal vdd vss
xrinp inp sump vss sky130_fd_pr__res_high_po w=13.56 l=34.5
xrf4n a_tap2n tap3n vss sky130_fd_pr__res_high_po w=13.56 l=70.5
xs3p tap3p sel3 outp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
xsh sump calg sumn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12
X7 sumn a_tap0n vss sky130_fd_pr__res_high_po w=13.56 l=37.4
X8 vss vss vss sky130_fd_pr__res_high_po w=13.56 l=37.4
X9 cal calg vss sky130_fd_pr__res_high_po w=0.35 l=53
X10 inn sumn vss sky130_fd_pr__res_high_po w=13.56 l=34.5
Cw1 sump vss 1.2e-14
.ends pindra_fbnet
