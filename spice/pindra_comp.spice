* pindra_comp: PMOS-input StrongARM comparator with SR latch

.subckt pindra_comp inp inn clk en q vdd vss

* clock gate, reset while en is low
xei0 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xei1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn0 ckn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn1 ckn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp0 gate enb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgp1 ckn clk gate vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgc0 ck ckn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgc1 ck ckn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input isolation
* 4.9k in each input spreads the pair's kickback over 1.5 ns, against 3 clocks of
* settling. Without them the start-up run at ff, 1.98 V and 85 C saw the output common
* mode leave its 10 mV band during calibration, 3 us after the ramp.
xrip inp inpf vss sky130_fd_pr__res_high_po w=1 l=14
xrin inn innf vss sky130_fd_pr__res_high_po w=1 l=14

* tail and input pair
* The tail is kept narrow so the pair runs at a higher gm/ID at ff. That
* refers 0.24 of a cross-coupled PMOS threshold error to the input at ff,
* against 0.4 with a w=32 tail.
xtail tail ck vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The pair is LVT because a standard PMOS has too little source-gate voltage with
* 0.55 V in at ss, -40 C and the lowest supply the chip may run the calibration at
* (1.39 V). Its length is 0.5 for matching, and the kit's LVT bins start at 0.35.
xin1 di1 inpf tail vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 $ 120 um2
xin2 di2 innf tail vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06

* regeneration
* The cross-coupled PMOS are LVT as well. Both outputs stall near the supply less
* the PMOS threshold until the NMOS pair takes over, and at 1.40 V, ss and -40 C a
* standard PMOS leaves them below the NMOS threshold, so the extracted cell made no
* decision within the 10 ns low phase. They raise the offset sigma at tt from
* 1.5 to 1.7 mV.
xlp1 o1 o2 di1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xlp2 o2 o1 di2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xln1 o1 o2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ not lvt, whose mismatch is 1.6 times larger
xln2 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset
xrd1 di1 ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears the pair's drains early in the reset phase
xrd2 di2 ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xro1 o1 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xro2 o2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Both outputs rise together before the latch resolves, the losing one to
* 0.56 V at ss and 0.88 V at ff, so these inverters are skewed to switch
* well above that.
xsn1 rb o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1 rb o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5:1 against the NMOS
xsn2 sb o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 sb o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SR latch
xla0 qi sb la vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xla1 la qbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xla2 qi sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xla3 qi qbi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb0 qbi rb lb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb1 lb qi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb2 qbi rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb3 qbi qi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
xqn q qbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp q qbi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full swing into the logic's bridge

.ends pindra_comp
