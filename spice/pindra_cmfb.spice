* pindra_cmfb: resistor averaging and PMOS-input error amplifier on the load gates
.subckt pindra_cmfb outp outn vcmref vcmfb vbn vdd vss

* output common-mode sense, 20k each
xrap outp sense vss sky130_fd_pr__res_high_po w=1 l=60
xran outn sense vss sky130_fd_pr__res_high_po w=1 l=60

* tail from vbn, 2/1 um against the 10/1 um reference
* At 4/1 um, with a 4/1 um pair, the tail left saturation at slow and slow_hot (op bench) and
* gave 12.5 uA of the 18.6 uA asked. The 16/1 um mirror and the 8/1 um pair keep it 47 mV in
* saturation at slow, with 16.0 uA (op bench, schematic).
xmtn pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* error pair, LVT PMOS: the inputs sit at 0.55 V
* gm/ID 9.6 at 9.7 uA at typical (op bench, schematic); the loop crosses at 126 to 186 MHz
xmea da sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeb db vcmref tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmda da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdb db db vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* symmetrical output stage: sense side sinks, reference side sources
xmsa vcmfb da vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb pm db vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo vcmfb pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dominant pole of the common-mode loop, 0.8 pF to vdd like the load sources
xcc vdd vcmfb sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends pindra_cmfb
