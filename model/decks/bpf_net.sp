Pindra model parameters: bandpass network alone, admittances at one frequency and seven tune codes
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}

* every port held at the section's operating levels
vinp inp 0 dc 0.9 ac 0
vinn inn 0 dc 0.9 ac 0 180
vsap sumap 0 dc 0.72 ac 0
vsan suman 0 dc 0.72 ac 0 180
vsbp sumbp 0 dc 0.72 ac 0
vsbn sumbn 0 dc 0.72 ac 0 180
voap outap 0 dc 0.55 ac 0
voan outan 0 dc 0.55 ac 0 180
vobp outbp 0 dc 0.55 ac 0
vobn outbn 0 dc 0.55 ac 0 180
vt0 tune0 0 0
vt1 tune1 0 0
vt2 tune2 0 0
vt3 tune3 0 0
vt4 tune4 0 0
vt5 tune5 0 0

xnet inp inn sumap suman outap outan sumbp sumbn outbp outbn tune0 tune1 tune2 tune3 tune4 tune5 vdd 0
+ pindra_bpf_net

.csparam supply={vdd}

.control
set num_threads=1
set numdgt=12

* code 0, then each bit alone
let j = 0
while j < 7
  set jj = "$&j"
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  alter vt4 dc = 0
  alter vt5 dc = 0
  if j > 0
    let bit = j - 1
    set bb = "$&bit"
    alter vt$bb dc = $&supply
  end

  * amp A's summing nodes driven in antiphase, each half-circuit current half the two sides' difference
  alter vsap acmag = 1
  alter vsan acmag = 1
  ac lin 1 @PROBE@ @PROBE@
  let y = (i(vinp) - i(vinn)) / 2
  let suma_in_re$jj = real(y)
  let suma_in_im$jj = imag(y)
  print suma_in_re$jj suma_in_im$jj
  let y = (i(voap) - i(voan)) / 2
  let suma_outa_re$jj = real(y)
  let suma_outa_im$jj = imag(y)
  print suma_outa_re$jj suma_outa_im$jj
  let y = (i(vobp) - i(vobn)) / 2
  let suma_outb_re$jj = real(y)
  let suma_outb_im$jj = imag(y)
  print suma_outb_re$jj suma_outb_im$jj
  let y = -(i(vsap) - i(vsan)) / 2
  let suma_self_re$jj = real(y)
  let suma_self_im$jj = imag(y)
  print suma_self_re$jj suma_self_im$jj
  alter vsap acmag = 0
  alter vsan acmag = 0

  * amp B's summing nodes driven in antiphase
  alter vsbp acmag = 1
  alter vsbn acmag = 1
  ac lin 1 @PROBE@ @PROBE@
  let y = (i(voap) - i(voan)) / 2
  let sumb_outa_re$jj = real(y)
  let sumb_outa_im$jj = imag(y)
  print sumb_outa_re$jj sumb_outa_im$jj
  let y = (i(vobp) - i(vobn)) / 2
  let sumb_outb_re$jj = real(y)
  let sumb_outb_im$jj = imag(y)
  print sumb_outb_re$jj sumb_outb_im$jj
  let y = -(i(vsbp) - i(vsbn)) / 2
  let sumb_self_re$jj = real(y)
  let sumb_self_im$jj = imag(y)
  print sumb_self_re$jj sumb_self_im$jj
  alter vsbp acmag = 0
  alter vsbn acmag = 0
  let j = j + 1
end
.endc
.end
