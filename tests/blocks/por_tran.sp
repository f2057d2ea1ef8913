pindra_por supply ramps with and without the bias current

.csparam vdd={vdd}
.option method=gear

* 200 ns ramp to vdd
vfast vf 0 pwl(0 0 200n {vdd})
ibf 0 vbf 100u
xbf vbf vbf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xfast vbf 0 rf okf vf 0 pindra_por

* 10 us ramp to 1.1 vdd, then down to 0.8 V for the falling trip
vslow vs 0 pwl(0 0 10u {1.1*vdd} 12u {1.1*vdd} 24u 0.8)
ibs 0 vbs 100u
xbs vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xslow vbs 0 rs oks vs 0 pindra_por

* 10 us ramp with the bench current missing
vnone vn 0 pwl(0 0 10u {1.1*vdd})
ibn 0 vbz 0
xbn vbz vbz 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnone vbz 0 rn okn vn 0 pindra_por

* 10 us ramp, no bench current, bias leg masked as in power-down
vmask vm 0 pwl(0 0 10u {1.1*vdd})
xmask 0 vm rm okm vm 0 pindra_por

.control
set num_threads=1
save vf rf vs rs vn rn vbz vm rm i(vslow)
tran 2n 24u
let hf = v(rf) - 0.5*v(vf)
let hs = v(rs) - 0.5*v(vs)

* Trip crossings are searched from 0.2 V of supply on, because at 0 V the
* difference starts at exactly zero.
meas tran tf_start when v(vf)=0.2 rise=1
meas tran ts_start when v(vs)=0.2 rise=1

* fast ramp
meas tran tf_trip when hf=0 rise=1 from=tf_start
meas tran vtrip_fast find v(vf) at=tf_trip
meas tran tf_rise when v(rf)=0.2 rise=1
meas tran vrise_fast find v(vf) at=tf_rise
meas tran tf_low when v(vf)=1.25 rise=1
meas tran peak_fast max v(rf) from=0 to=tf_low

* slow ramp, up and down
meas tran ts_trip when hs=0 rise=1 from=ts_start
meas tran vtrip find v(vs) at=ts_trip
meas tran ts_fall when hs=0 fall=1 from=ts_trip
meas tran vfall find v(vs) at=ts_fall
meas tran ts_rise when v(rs)=0.2 rise=1
meas tran vrise find v(vs) at=ts_rise
meas tran ts_low when v(vs)=1.25 rise=1
meas tran peak max v(rs) from=0 to=ts_low
meas tran idd avg i(vslow) from=11u to=12u

* no bias current
meas tran peak_none max v(rn)

* masked, no bias current
let hm = v(rm) - 0.5*v(vm)
meas tran tm_start when v(vm)=0.2 rise=1
meas tran tm_trip when hm=0 rise=1 from=tm_start
meas tran vtrip_masked find v(vm) at=tm_trip

let hyst_mv = (vtrip - vfall)*1e3
let idd_ua = -idd*1e6
echo "trip_v = $&vtrip"
echo "trip_fall_v = $&vfall"
echo "hyst_mv = $&hyst_mv"
echo "rise_v = $&vrise"
echo "rst_peak_v = $&peak"
echo "trip_fast_v = $&vtrip_fast"
echo "rise_fast_v = $&vrise_fast"
echo "rst_peak_fast_v = $&peak_fast"
echo "rst_peak_nobias_v = $&peak_none"
echo "idd_ua = $&idd_ua"
echo "trip_masked_v = $&vtrip_masked"
.endc
.end
