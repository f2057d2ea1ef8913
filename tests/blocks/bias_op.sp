pindra_bias operating point from the bench current and a 0.9 V input common mode

vsup vdd 0 {vdd}
ibias vdd ibias 100u

* source: 50 ohm a side at 0.9 V common mode
vcm cm 0 0.9
rsp cm inp 50
rsn cm inn 50

xdut inp inn ibias 0 vbn vcmref vdd 0 pindra_bias

.control
set num_threads=1
op
let vbn_v = v(vbn)
let vcmref_mv = v(vcmref)*1e3
let vcm_ratio = v(vcmref)/0.9
let idiv_ua = -i(vcm)*1e6
echo "vbn_v = $&vbn_v"
echo "vcmref_mv = $&vcmref_mv"
echo "vcm_ratio = $&vcm_ratio"
echo "idiv_ua = $&idiv_ua"
.endc
.end
