Pindra bandpass section output noise at 20 MHz against a 100 ohm differential source, tune code 32
* Every device, the source resistors included, runs at the corner's temperature as signoff sets it.
* scripts/bpf_noise.py refers the source's share to 290 K for bpf_nf_db.
.include $ROOT/spice/pindra_bpf.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* source: 50 ohm a side at 0.9 V common mode
vcm cm 0 0.9
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

* tune code 32 through 100 ohm
rt5 vdd tune5 100
rt4 0 tune4 100
rt3 0 tune3 100
rt2 0 tune2 100
rt1 0 tune1 100
rt0 0 tune0 100

xdut inp inn loadp loadn ibias tune0 tune1 tune2 tune3 tune4 tune5 vdd 0 pindra_bpf

* matched load, whose own noise counts in the total
rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* density sweep around f0 (plots noise1 and noise2)
noise v(loadp,loadn) vsp dec 50 1e6 1e9 1
setplot noise1
wrdata noise_sweep.dat onoise_spectrum onoise_rsp onoise_rsn

* every device's part at 20 MHz alone (plots noise3 and noise4)
noise v(loadp,loadn) vsp lin 1 20e6 20e6 1
setplot noise3
print all > noise_20mhz.txt
.endc
.end
