pindra_trim code sweep with the gain nodes held at 1.1 V

.param vx=1.1
.csparam vdd={vdd}

vsup vdd 0 {vdd}

* bias diode fed from the bench current
ibias 0 vbn 100u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* gain nodes
vxp xp 0 dc {vx} ac 1
vxn xn 0 dc {vx}

* code and cal
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vcal cal 0 0

xdut xp xn t0 t1 t2 t3 t4 t5 cal vbn vdd 0 pindra_trim

* half unit at mid code, cal low and high
vhp hp 0 {vx}
vhn0 hn0 0 {vx}
vhn1 hn1 0 {vx}
xhalf0 hp hn0 0 0 0 0 0 vdd 0 vbn vdd 0 pindra_trim
xhalf1 hp hn1 0 0 0 0 0 vdd vdd vbn vdd 0 pindra_trim

* every unit on xp at both ends of the gain-node range
vlow low 0 0.9
vhigh high 0 1.3
xlow low hp vdd vdd vdd vdd vdd vdd 0 vbn vdd 0 pindra_trim
xhigh high hp vdd vdd vdd vdd vdd vdd 0 vbn vdd 0 pindra_trim

.control
set num_threads=1
let idiff = vector(64)*0
let isum = vector(64)*0

* code sweep, cal low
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
  let idiff[code] = i(vxn) - i(vxp)
  let isum[code] = -i(vxp) - i(vxn)
  let code = code + 1
end

* step and DNL against the mean step
let iunit_ua = mean(isum)/63*1e6
let step = (idiff[63] - idiff[0])/63
let step_ua = step*1e6
let dnl = 0
let inl = 0
let least = (idiff[1] - idiff[0])/step
let k = 0
while k < 63
  let d = abs((idiff[k+1] - idiff[k])/step - 1)
  if d > dnl
    let dnl = d
  end
  let s = (idiff[k+1] - idiff[k])/step
  if s < least
    let least = s
  end
  let e = abs((idiff[k+1] - idiff[0])/step - (k+1))
  if e > inl
    let inl = e
  end
  let k = k + 1
end
let ihalf_ua = (i(vhn0) - i(vhn1))*1e6
let compliance = 100*(i(vlow) - i(vhigh))/i(vhigh)
echo "iunit_ua = $&iunit_ua"
echo "step_ua = $&step_ua"
echo "dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"
echo "min_step_lsb = $&least"
echo "ihalf_ua = $&ihalf_ua"
echo "compliance_pct = $&compliance"

* capacitance at xp, every switch to xp on (code 63 is the last one set)
ac lin 1 1meg 1meg
let cxp_ff = abs(imag(i(vxp)))/(2*pi*1meg)*1e15
echo "cxp_ff = $&cxp_ff"

* again at mid code, where the search ends
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
ac lin 1 1meg 1meg
let cxp_mid_ff = abs(imag(i(vxp)))/(2*pi*1meg)*1e15
echo "cxp_mid_ff = $&cxp_mid_ff"
.endc
.end
