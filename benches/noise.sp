Pindra output noise at the 12 dB setting against a 100 ohm differential source
* Every device, the source resistors included, runs at the corner's temperature as signoff sets it.
* nf_db comes from .noise. scripts/noise_table.py takes the source's share from the parts that
* ngspice reports for rsp and rsn and refers it to 290 K. The kit's devices are silent in
* transient, so no transient bench gives noise.
.include $ROOT/spice/pindra_analog.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* source: 50 ohm a side at 0.9 V common mode, noisy like any resistor of the deck
vcm cm 0 0.9
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

* controls: trim at mid code, comparator idle, 12 dB tap
vhi hi 0 {vdd}
rt5 hi t5 100
rt4 0 t4 100
rt3 0 t3 100
rt2 0 t2 100
rt1 0 t1 100
rt0 0 t0 100
rcal 0 cal 100
ren 0 cmp_en 100
rclk hi clk 100
rs0 0 sel0 100
rs1 0 sel1 100
rs2 0 sel2 100
rs3 hi sel3 100

xdut inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n pd bias_mask
+ toff toff toff toff toff toff toff toff toff toff tcmp sok vdd 0 pindra_analog

* powered up, the detector's bias leg watched, the tuning replica idle
rpd 0 pd 100
rmask 0 bias_mask 100
rtoff 0 toff 100

* matched load, whose own noise counts in the total
rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* density sweep, with each device's part at every point (plots noise1 and noise2)
noise v(loadp,loadn) vsp dec 20 1e6 1e9 1
setplot noise1
wrdata noise_sweep.dat onoise_spectrum onoise_rsp onoise_rsn

* every device's part at 50 MHz alone (plots noise3 and noise4)
noise v(loadp,loadn) vsp lin 1 50e6 50e6 1
setplot noise3
print all > noise_50mhz.txt
.endc
.end
