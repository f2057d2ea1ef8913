* Common-mode Middlebrook loop of one amplifier of the bandpass section, at the code and
* select_a of the deck
.include $ROOT/spice/pindra_bpf.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* source impedance only, 50 ohm a side at 0.9 V
vcm cm 0 0.9
rsp cm inp 50
rsn cm inn 50

* tune code, one bit a pin through 100 ohm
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

* the section opened between each pair of followers and everything they drive
* The summing nodes stay joined. The load-gate loop, the return pairs, RQ and C1 or C2, and
* the path through the other amplifier are all inside the opened loop.
xdut inp inn loadp loadn ibias tune0 tune1 tune2 tune3 tune4 tune5
+ suap suan suap suan subp subn subp subn
+ foutap foutan outap outan foutbp foutbn outbp outbn vdd 0 pindra_bpf_assembly

* Both openings carry the same sources, so the circuit is the same whichever loop is
* measured. The other amplifier's sources stay at zero and keep its outputs joined.
vinjap jap outap dc 0 ac 0
vinjan jan outan dc 0 ac 0
vyap foutap jap dc 0
vyan foutan jan dc 0
iinjap 0 jap dc 0 ac 0
iinjan 0 jan dc 0 ac 0
vinjbp jbp outbp dc 0 ac 0
vinjbn jbn outbn dc 0 ac 0
vybp foutbp jbp dc 0
vybn foutbn jbn dc 0
iinjbp 0 jbp dc 0 ac 0
iinjbn 0 jbn dc 0 ac 0

* matched load
rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outap outan foutap foutan outbp outbn foutbp foutbn
+ vinjap#branch vinjan#branch vyap#branch vyan#branch
+ vinjbp#branch vinjbn#branch vybp#branch vybn#branch

* voltage injection in phase
if select_a = 1
  alter vinjap ac = 1
  alter vinjan ac = 1
else
  alter vinjbp ac = 1
  alter vinjbn ac = 1
end
ac dec 40 1e5 1e10
if select_a = 1
  let vx = v(outap) + v(outan)
  let vy = v(foutap) + v(foutan)
else
  let vx = v(outbp) + v(outbn)
  let vy = v(foutbp) + v(foutbn)
end
let tv = -vy/vx
let tv_re = real(tv)
let tv_im = imag(tv)

* current injection in phase
* ix flows from the joint into the network, iy from the follower into the joint
alter vinjap ac = 0
alter vinjan ac = 0
alter vinjbp ac = 0
alter vinjbn ac = 0
if select_a = 1
  alter iinjap ac = 1
  alter iinjan ac = 1
else
  alter iinjbp ac = 1
  alter iinjbn ac = 1
end
ac dec 40 1e5 1e10
if select_a = 1
  let ix = i(vinjap) + i(vinjan)
  let iy = i(vyap) + i(vyan)
else
  let ix = i(vinjbp) + i(vinjbn)
  let iy = i(vybp) + i(vybn)
end
let ti = -iy/ix
let ti_re = real(ti)
let ti_im = imag(ti)
let tv_re = ac1.tv_re
let tv_im = ac1.tv_im
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc
