pindra_por supply-good and reset levels on a slow supply ramp, up and down

.csparam vdd={vdd}

* 0 to 1.2 V in 2 us, then 10 mV/us to 1.7 V and back down to 1.2 V
* At 10 mV/us the comparators' lag is a few mV, so the levels are those of a board ramp.
vsup vs 0 pwl(0 0 2u 1.2 52u 1.7 102u 1.2)
ib 0 vb 100u
xbn vb vb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdut vb 0 rst supply_ok vs 0 pindra_por

.control
set num_threads=1
save vs rst supply_ok i(vsup)
tran 5n 102u 0 20n
let half = v(vs)/2
let reset_diff = v(rst) - half
let ok_diff = v(supply_ok) - half

* Crossings are searched from 1.2 V, where both outputs are settled low.
meas tran t_low when v(vs)=1.2 rise=1
meas tran t_reset when reset_diff=0 rise=1 from=t_low
meas tran reset_level_v find v(vs) at=t_reset
meas tran t_ok when ok_diff=0 rise=1 from=t_low
meas tran start_level_v find v(vs) at=t_ok
meas tran t_ok_fall when ok_diff=0 fall=1 from=t_ok
meas tran start_fall_v find v(vs) at=t_ok_fall
meas tran idd avg i(vsup) from=51u to=53u

* supply_ok must rise after rst_n and fall once on the way down, before 1.2 V
if t_ok le t_reset
  echo "supply_ok rose before rst_n"
  quit 1
end
let start_above_reset_mv = (start_level_v - reset_level_v)*1e3
let start_hysteresis_mv = (start_level_v - start_fall_v)*1e3
let idd_ua = -idd*1e6
echo "start_level_v = $&start_level_v"
echo "reset_level_v = $&reset_level_v"
echo "start_fall_v = $&start_fall_v"
echo "start_above_reset_mv = $&start_above_reset_mv"
echo "start_hysteresis_mv = $&start_hysteresis_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
