* pindra_wells: the follower well junctions of one pindra_amp, from its drawn wells
.subckt pindra_wells foutp foutn vdd vss

* Magic gives each isolated p-well and deep n-well a linear area capacitance but no diode, so
* the junctions stand here: p-well 451.34 um2 and 89.98 um, deep n-well 565.08 um2 and 99.58 um.
* The kit's pw2dn and ps2dn cards carry a series resistance of 900e-12 ohm m2, about 2e-12 ohm at
* these areas: its inner node made the matrix so ill-conditioned that the calibration transients
* stalled (see doc/failures.rst). These cards are the kit's junction values and its corner
* capacitance parameters with that resistance left out, as in the kit's own noresistor variant
* of pw2dn; the capacitance at 20 MHz is the same to ten digits at tt (0.1438 pF and 0.0818 pF).
.model pindra_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 eg=1.17 xti=3.0 tref=30
.model pindra_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 eg=1.17 xti=1.0 tref=30
dpwp foutp vdd pindra_pw2dn area=451.34 pj=89.98
dpwn foutn vdd pindra_pw2dn area=451.34 pj=89.98
ddnp vss vdd pindra_ps2dn area=565.08 pj=99.58
ddnn vss vdd pindra_ps2dn area=565.08 pj=99.58
.ends pindra_wells
