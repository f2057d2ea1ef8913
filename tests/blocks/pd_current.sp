pindra_por and pindra_bias supply current, active and in power-down, and the clamps' load

.csparam vdd={vdd}
.option method=gear

* one supply per block, each ramped over 10 us
vsa va 0 pwl(0 0 10u {vdd})
vsp vp 0 pwl(0 0 10u {vdd})
vsb vb 0 pwl(0 0 10u {vdd})
vsr vr 0 pwl(0 0 10u {vdd})

* source: 50 ohm a side at 0.9 V common mode
vcm cm 0 0.9
rsp cm inp 50
rsn cm inn 50

* active: the bench current into its own bias block, detector unmasked
ibr vr iref 100u
xbr inp inn iref 0 vbnr vcmr vr 0 pindra_bias
xpa vbnr 0 rsta oka va 0 pindra_por

* power-down: bias_mask at 12 us, then pd at 12.5 us, through 1 kohm with 200 ps edges
vmask maskd 0 pwl(0 0 12u 0 12.0002u {vdd})
rmask maskd mask 1k
vpd pdd 0 pwl(0 0 12.5u 0 12.5002u {vdd})
rpd pdd pd 1k
ibb vb ibias 100u
xbb inp inn ibias pd vbn vcmref vb 0 pindra_bias
xpp vbn mask rstp okp vp 0 pindra_por

* clamps with pd low, nodes at their operating points, for the load they add
vdc vc 0 {vdd}
vxp xpc 0 dc 1.1 ac 1
vxn xnc 0 dc 1.1
vcf vcf 0 dc 0.9 ac 1
xclamp 0 xpc xnc vcf vc 0 pindra_pd

* the logic's input on each rst_n
cla rsta 0 5f
clp rstp 0 5f

.control
set num_threads=1
save va vp vb vr rsta rstp vbn vbnr ibias pd i(vsa) i(vsp) i(vsb) i(vsr) i(vxp) i(vcf)
tran 2n 20u

* active
meas tran ipa avg i(vsa) from=16u to=20u
meas tran rst_active min v(rsta) from=16u to=20u

* power-down
meas tran ipp avg i(vsp) from=16u to=20u
meas tran ipb avg i(vsb) from=16u to=20u
meas tran ibr_active avg i(vsr) from=16u to=20u
meas tran vbn_pd max v(vbn) from=16u to=20u
meas tran vpin_pd min v(ibias) from=16u to=20u
meas tran rst_pd min v(rstp) from=11u to=20u
meas tran vbn_on avg v(vbn) from=11u to=11.9u

let idd_por_active_ua = -ipa*1e6
let idd_por_pd_ua = -ipp*1e6
let idd_bias_pd_na = -ipb*1e9
let idd_bias_active_ua = -ibr_active*1e6
let vbn_pd_mv = vbn_pd*1e3
let vbn_active_v = vbn_on
let rst_pd_min_v = rst_pd
let rst_active_min_v = rst_active
let ibias_pin_pd_v = vpin_pd
echo "idd_por_active_ua = $&idd_por_active_ua"
echo "idd_por_pd_ua = $&idd_por_pd_ua"
echo "idd_bias_pd_na = $&idd_bias_pd_na"
echo "idd_bias_active_ua = $&idd_bias_active_ua"
echo "vbn_pd_mv = $&vbn_pd_mv"
echo "vbn_active_v = $&vbn_active_v"
echo "ibias_pin_pd_v = $&ibias_pin_pd_v"
echo "rst_pd_min_v = $&rst_pd_min_v"
echo "rst_active_min_v = $&rst_active_min_v"
* clamp load at 1 MHz
ac lin 1 1meg 1meg
let cxp = imag(-i(vxp))/(2*pi*1e6)
let cvcmfb = imag(-i(vcf))/(2*pi*1e6)
let cxp_pd_ff = cxp*1e15
let cvcmfb_pd_ff = cvcmfb*1e15

echo "cxp_pd_ff = $&cxp_pd_ff"
echo "cvcmfb_pd_ff = $&cvcmfb_pd_ff"
.endc
.end
