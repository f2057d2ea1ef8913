Calibration logic through d_cosim, bridges and buffers, on a stand-in analog part
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param offset_lsb=37.3

* ngspice leaves $ROOT in pindra.spice as it is, so we name the library from the
* project root here. ngspice keeps the first definition of a model or a subcircuit,
* so this model and the stand-in take the place of those that pindra.spice brings.
.model pindra_ctrl_logic d_cosim simulation="build/pindra_ctrl_cosim.so" delay=100p
.include pindra_analog_standin.spice
.include ../../spice/pindra.spice

* supply, clock and pins
vdd vdd 0 pwl(0 0 100n {vdd})
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk clk_src clk 50
rgain0 vdd gain0 1k
rgain1 vdd gain1 1k
vcm cm 0 {vdd/2}
rinp cm inp 50
rinn cm inn 50
rload loadp loadn 100

xdut inp inn loadp loadn ibias clk gain0 gain1 pd cal_req ready tune0 tune1 tune2 tune3 tune4 tune5
+ vdd 0 pindra

* no power-down, no request
rpd 0 pd 100
rreq 0 cal_req 100

.option noinit

.control
set num_threads=1
save v(ready) v(xdut.cal) v(xdut.cmp_en) v(xdut.sel0) v(xdut.sel3) v(xdut.rst_n)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
tran 1n 6.4u

let half = 0.9
meas tran t_cal when v(xdut.cal)=half rise=1
meas tran t_ready when v(ready)=half rise=1
let before = t_cal - 100n
let during = (t_cal + t_ready)/2
let after = 6.35u

meas tran t5_before find v(xdut.t5) at=$&before
meas tran t4_before find v(xdut.t4) at=$&before
meas tran cal_mid find v(xdut.cal) at=$&during
meas tran cmp_en_mid find v(xdut.cmp_en) at=$&during
meas tran sel0_mid find v(xdut.sel0) at=$&during
meas tran sel0_end find v(xdut.sel0) at=$&after
meas tran sel3_end find v(xdut.sel3) at=$&after
meas tran cal_end find v(xdut.cal) at=$&after
meas tran ready_end find v(ready) at=$&after
meas tran b0 find v(xdut.t0) at=$&after
meas tran b1 find v(xdut.t1) at=$&after
meas tran b2 find v(xdut.t2) at=$&after
meas tran b3 find v(xdut.t3) at=$&after
meas tran b4 find v(xdut.t4) at=$&after
meas tran b5 find v(xdut.t5) at=$&after

let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half)
let cal_start_us = t_cal*1e6
let ready_us = t_ready*1e6
let mid_code_before_search = (t5_before gt half) and (t4_before lt half)
let cal_during_search = cal_mid gt half
let cmp_en_during_search = cmp_en_mid gt half
let sel0_during_search = sel0_mid gt half
let sel0_after = sel0_end gt half
let sel3_after = sel3_end gt half
let cal_after = cal_end gt half
let ready = ready_end gt half
print code cal_start_us ready_us mid_code_before_search cal_during_search cmp_en_during_search
print sel0_during_search sel0_after sel3_after cal_after ready
rusage time
.endc

.end
