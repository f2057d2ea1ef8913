Pindra bandpass section supply power and output common modes after a 200 ns supply ramp, tune code 32
.include $ROOT/spice/pindra_bpf.spice

* 200 ns supply ramp; the bias current is drawn from vdd and comes up with it
vdd vdd 0 pwl(0 0 10n 0 210n {vdd})
ibias vdd ibias pwl(0 0 10n 0 210n 100u)

* source impedance only, 50 ohm a side at 0.9 V
vcm cm 0 0.9
rsp cm inp 50
rsn cm inn 50

* tune code 32 through 100 ohm, the MSB from the supply so it follows the ramp
rt5 vdd tune5 100
rt4 0 tune4 100
rt3 0 tune3 100
rt2 0 tune2 100
rt1 0 tune1 100
rt0 0 tune0 100

xdut inp inn loadp loadn ibias tune0 tune1 tune2 tune3 tune4 tune5 vdd 0 pindra_bpf

* matched load
rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.csparam vsupply={vdd}

.control
set num_threads=1
save vdd#branch xdut.outap xdut.outan xdut.outbp xdut.outbn

* The step is capped at 1 ns because without a cap the typical run stopped 80 ns into the
* ramp with a timestep too small.
tran 200p 1.21u 0 1n
let stop_at = time[length(time) - 1]
if stop_at lt 1.2u
  echo "the transient stopped before the power window"
  quit 1
end

* power and common modes over the last 200 ns
meas tran supply avg i(vdd) from=1.01u to=1.21u
let vocma = (v(xdut.outap) + v(xdut.outan)) / 2
let vocmb = (v(xdut.outbp) + v(xdut.outbn)) / 2
meas tran cma avg vocma from=1.01u to=1.21u
meas tran cmb avg vocmb from=1.01u to=1.21u

* Each common mode must stay within 5 mV over the window, or the section has not settled
* and no row figure is printed.
meas tran cma_low min vocma from=1.01u to=1.21u
meas tran cma_high max vocma from=1.01u to=1.21u
meas tran cmb_low min vocmb from=1.01u to=1.21u
meas tran cmb_high max vocmb from=1.01u to=1.21u
let swing_a_mv = (cma_high - cma_low) * 1000
let swing_b_mv = (cmb_high - cmb_low) * 1000
echo "bpf_vocm_swing_mv = $&swing_a_mv"
echo "bpf_vocm_b_swing_mv = $&swing_b_mv"
if swing_a_mv gt 5
  echo "amp A's output common mode has not settled"
  quit 1
end
if swing_b_mv gt 5
  echo "amp B's output common mode has not settled"
  quit 1
end

let power_mw = -supply * vsupply * 1000
let vocm_mv = cma * 1000
let vocm_b_mv = cmb * 1000
echo "bpf_power_mw = $&power_mw"
echo "bpf_vocm_mv = $&vocm_mv"
echo "bpf_vocm_b_mv = $&vocm_b_mv"
.endc
.end
