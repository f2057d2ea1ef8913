Pindra pindra_trim code steps with the gain nodes held at 1.1 V

.csparam vdd={vdd}

vdd vdd 0 {vdd}

* bias diode of the kit's nfet, fed with the 100 uA bench current
ibias 0 vbn 100u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* gain nodes, low source resistance
vxp sxp 0 dc 1.1 ac 1
vxn sxn 0 dc 1.1 ac 0
rxp sxp xp 100
rxn sxn xn 100

* code and cal pins, each from vdd or ground through 1k
vt0 s0 0 0
vt1 s1 0 0
vt2 s2 0 0
vt3 s3 0 0
vt4 s4 0 0
vt5 s5 0 0
vcal scal 0 0
rt0 s0 t0 1k
rt1 s1 t1 1k
rt2 s2 t2 1k
rt3 s3 t3 1k
rt4 s4 t4 1k
rt5 s5 t5 1k
rcal scal cal 1k

xdut xp xn t0 t1 t2 t3 t4 t5 cal vbn vdd 0 pindra_trim

.control
set num_threads=1
let ixp = vector(64)*0
let idiff = vector(64)*0
let ixn_idle = vector(2)*0

* every code, cal low
let code = 0
while code < 64
  let b0 = vdd*(floor(code/1) - 2*floor(code/2))
  let b1 = vdd*(floor(code/2) - 2*floor(code/4))
  let b2 = vdd*(floor(code/4) - 2*floor(code/8))
  let b3 = vdd*(floor(code/8) - 2*floor(code/16))
  let b4 = vdd*(floor(code/16) - 2*floor(code/32))
  let b5 = vdd*(floor(code/32) - 2*floor(code/64))
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  op
  let ixp[code] = -i(vxp)
  let idiff[code] = i(vxn) - i(vxp)
  let code = code + 1
end

* steps against the mean step over the whole range
let lsb = (idiff[63] - idiff[0])/63
let most = (idiff[1] - idiff[0])/lsb
let least = most
let k = 1
while k < 63
  let s = (idiff[k+1] - idiff[k])/lsb
  if s > most
    let most = s
  end
  if s < least
    let least = s
  end
  let k = k + 1
end
let unit = (ixp[63] - ixp[0])/63*1e6
let full = (ixp[63] - ixp[0])*1e6
echo "step_max_lsb = $&most"
echo "step_min_lsb = $&least"
echo "unit_ua = $&unit"
echo "full_scale_ua = $&full"

* capacitance on xp with every unit on xp (code 63 is still set)
ac lin 1 1meg 1meg
let cxp = abs(imag(i(vxp)))/(2*pi*1meg)*1e15
echo "cxp_ff = $&cxp"

* both at code 32, where the offset search ends
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
ac lin 1 1meg 1meg
let cxp_mid = abs(imag(i(vxp)))/(2*pi*1meg)*1e15
echo "cxp_mid_ff = $&cxp_mid"
alter @vxp[acmag] = 0
alter @vxn[acmag] = 1
ac lin 1 1meg 1meg
let cxn_mid = abs(imag(i(vxn)))/(2*pi*1meg)*1e15
echo "cxn_mid_ff = $&cxn_mid"

* xn with every unit on xn
alter vt5 dc = 0
ac lin 1 1meg 1meg
let cxn = abs(imag(i(vxn)))/(2*pi*1meg)*1e15
echo "cxn_ff = $&cxn"

* half unit: the change in the current into xn when cal rises
op
let ixn_idle[0] = i(vxn)
alter vcal dc = $&vdd
op
let half = (ixn_idle[0] - i(vxn))*1e6
echo "half_ua = $&half"
.endc
.end
