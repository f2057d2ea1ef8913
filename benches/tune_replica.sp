Pindra tune replica, one trial in each swap state at one bank code

.param code = 32
.csparam vdd = {vdd}
.csparam code = {code}

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* bias block with its input pins at the 0.9 V common mode through 50 ohm, powered up
vcm cm 0 0.9
rcp cm inp 50
rcn cm inn 50
vpd pdh 0 0
rpd pdh pd 100
xbias inp inn ibias pd vbn vcmref vdd 0 pindra_bias

* clock, rising edges from 5 ns every 20 ns
vck ck 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rck ck clk 50

* The logic's outputs change 0.3 ns after each rising clock edge. Trial 0 (tune_swap low) runs
* tune_reset over edges 2 to 4, tune_charge over 4 to 6 and tcmp_en over 6 to 8, and is decided
* at edge 8. tune_swap rises at edge 8 and trial 1 runs the same steps from edge 9 to edge 15.
.param tq = 5.3n
vrst rsth 0 pwl(0 0 {tq+40n} 0 {tq+40.2n} {vdd} {tq+80n} {vdd} {tq+80.2n} 0
+ {tq+180n} 0 {tq+180.2n} {vdd} {tq+220n} {vdd} {tq+220.2n} 0)
vchg chgh 0 pwl(0 0 {tq+80n} 0 {tq+80.2n} {vdd} {tq+120n} {vdd} {tq+120.2n} 0
+ {tq+220n} 0 {tq+220.2n} {vdd} {tq+260n} {vdd} {tq+260.2n} 0)
ven enh 0 pwl(0 0 {tq+120n} 0 {tq+120.2n} {vdd} {tq+160n} {vdd} {tq+160.2n} 0
+ {tq+260n} 0 {tq+260.2n} {vdd} {tq+300n} {vdd} {tq+300.2n} 0)
vswp swph 0 pwl(0 0 {tq+160n} 0 {tq+160.2n} {vdd})
rrst rsth tune_reset 100
rchg chgh tune_charge 100
ren enh tcmp_en 100
rswp swph tune_swap 100

* bank code, one bit a pin through 100 ohm
vt0 h0 0 {vdd*(code - 2*floor(code/2))}
vt1 h1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 h2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 h3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 h4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 h5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rt0 h0 tune0 100
rt1 h1 tune1 100
rt2 h2 tune2 100
rt3 h3 tune3 100
rt4 h4 tune4 100
rt5 h5 tune5 100

xdut vbn tune0 tune1 tune2 tune3 tune4 tune5 tune_reset tune_charge tune_swap clk tcmp_en tcmp vdd 0
+ pindra_tune

* the logic's input
ctcmp tcmp 0 5f

.control
set num_threads=1
save tcmp clk xdut.vc xdut.vref i(vdd)
tran 10p 320n

* decisions at edges 8 and 15, capacitor and reference 1 ns before each evaluation
* The capacitor still shares charge with the comparator's input capacitor for some
* nanoseconds after the window closes, so it is read late.
meas tran decision0_v find v(tcmp) at=165n
meas tran decision1_v find v(tcmp) at=305n
meas tran vcap0 find v(xdut.vc) at=154n
meas tran vref0 find v(xdut.vref) at=154n
meas tran vcap1 find v(xdut.vc) at=294n
meas tran vref1 find v(xdut.vref) at=294n
meas tran idd avg i(vdd) from=45n to=165n
let ratio0 = vcap0/vref0
let ratio1 = vcap1/vref1
let idd_ua = -idd*1e6
let vdd_half = vdd/2
let decision0 = decision0_v gt vdd_half
let decision1 = decision1_v gt vdd_half
echo "trial_code = $&code"
echo "trial_decision0 = $&decision0"
echo "trial_decision1 = $&decision1"
echo "trial_tcmp0_v = $&decision0_v"
echo "trial_tcmp1_v = $&decision1_v"
echo "trial_vcap0_v = $&vcap0"
echo "trial_vref0_v = $&vref0"
echo "trial_vcap1_v = $&vcap1"
echo "trial_vref1_v = $&vref1"
echo "trial_ratio0 = $&ratio0"
echo "trial_ratio1 = $&ratio1"
echo "trial_idd_ua = $&idd_ua"
.endc
.end
