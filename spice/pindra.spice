* pindra: analog assembly with the calibration and tuning logic in d_cosim

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include pindra_analog.spice

* The library path is written for signoff, which puts the project root in place of $ROOT.
* ngspice itself keeps it as written, so a deck run by hand defines pindra_ctrl_logic
* before it includes this file, because ngspice takes the first definition of a model.
.model pindra_ctrl_logic d_cosim simulation="$ROOT/build/pindra_ctrl_cosim.so" delay=100p

* Bridge delays and edges are 100 ps, against the 1 ns XSPICE default, so the logic adds
* no more than a gate delay of its own. The buffers after the bridges give the real edges.
* Bridges sense and drive against node 0, so vss must be ground in every deck.
.model pindra_logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p
.model pindra_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

.subckt pindra inp inn loadp loadn ibias clk gain0 gain1 pd cal_req ready
+ tune0 tune1 tune2 tune3 tune4 tune5 vdd vss

xanalog inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n
+ pd_bias bias_mask tune0 tune1 tune2 tune3 tune4 tune5 tune_reset tune_charge tune_swap tcmp_en tcmp
+ supply_ok vdd vss pindra_analog

* logic inputs
ain [clk q rst_n gain0 gain1 pd cal_req tcmp supply_ok]
+ [d_clk d_q d_rst_n d_gain0 d_gain1 d_pd d_cal_req d_tcmp d_supply_ok] pindra_logic_in

* calibration logic, pins in the order of the wrapper's vectors, MSB first
alogic [d_supply_ok d_tcmp d_cal_req d_pd d_gain1 d_gain0 d_q d_rst_n d_clk]
+ [d_tcmp_en d_tune_swap d_tune_charge d_tune_reset d_bias_mask d_pd_bias
+ d_u5 d_u4 d_u3 d_u2 d_u1 d_u0
+ d_ready d_sel3 d_sel2 d_sel1 d_sel0 d_cmp_en d_cal d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ pindra_ctrl_logic

* logic outputs
aout [d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_cal d_cmp_en d_sel0 d_sel1 d_sel2 d_sel3 d_ready
+ d_u0 d_u1 d_u2 d_u3 d_u4 d_u5 d_pd_bias d_bias_mask d_tune_reset d_tune_charge d_tune_swap d_tcmp_en]
+ [a_t0 a_t1 a_t2 a_t3 a_t4 a_t5 a_cal a_cmp_en a_sel0 a_sel1 a_sel2 a_sel3 a_ready
+ a_u0 a_u1 a_u2 a_u3 a_u4 a_u5 a_pd_bias a_bias_mask a_tune_reset a_tune_charge a_tune_swap a_tcmp_en]
+ pindra_logic_out

* output buffers
xbuf_t0 a_t0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xbuf_t1 a_t1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuf_t2 a_t2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xbuf_t3 a_t3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xbuf_t4 a_t4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xbuf_t5 a_t5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbuf_cal a_cal vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xbuf_cmp_en a_cmp_en vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbuf_sel0 a_sel0 vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
xbuf_sel1 a_sel1 vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
xbuf_sel2 a_sel2 vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_2
xbuf_sel3 a_sel3 vss vss vdd vdd sel3 sky130_fd_sc_hd__buf_2
xbuf_ready a_ready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xbuf_tune0 a_u0 vss vss vdd vdd tune0 sky130_fd_sc_hd__buf_2
xbuf_tune1 a_u1 vss vss vdd vdd tune1 sky130_fd_sc_hd__buf_2
xbuf_tune2 a_u2 vss vss vdd vdd tune2 sky130_fd_sc_hd__buf_2
xbuf_tune3 a_u3 vss vss vdd vdd tune3 sky130_fd_sc_hd__buf_2
xbuf_tune4 a_u4 vss vss vdd vdd tune4 sky130_fd_sc_hd__buf_2
xbuf_tune5 a_u5 vss vss vdd vdd tune5 sky130_fd_sc_hd__buf_2
xbuf_pd_bias a_pd_bias vss vss vdd vdd pd_bias sky130_fd_sc_hd__buf_2
xbuf_bias_mask a_bias_mask vss vss vdd vdd bias_mask sky130_fd_sc_hd__buf_2
xbuf_tune_reset a_tune_reset vss vss vdd vdd tune_reset sky130_fd_sc_hd__buf_2
xbuf_tune_charge a_tune_charge vss vss vdd vdd tune_charge sky130_fd_sc_hd__buf_2
xbuf_tune_swap a_tune_swap vss vss vdd vdd tune_swap sky130_fd_sc_hd__buf_2
xbuf_tcmp_en a_tcmp_en vss vss vdd vdd tcmp_en sky130_fd_sc_hd__buf_2

.ends pindra
