rawl short calibrations tracking a reference step from 240 to 246 ohm

.include "$ROOT/spice/rawl_analog.spice"

.param rzq=240 rstep=6

* schedule, each logic input changing 30 ns ahead of a rising clock edge
* requests follow each other while ask is high, one every 19 cycles while no code steps up, so ask
* covers four short calibrations and the final START comes just after the fourth window
.param t_step=4.2u t_track=4.22u t_ask=4.52u t_ask_end=11.12u t_final=12.12u

* supplies, driver units on their own
vovdd ovdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock and controls through 50 ohm, 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 150n 0 151n {vdd})
rrst rst_source rst_n 50
vstart start_source 0 pwl(0 0 520n 0 521n {vdd} 1.02u {vdd} 1.021u 0 {t_final} 0 {t_final+1e-9} {vdd})
rstart start_source start 50
vtrack track_source 0 pwl(0 0 {t_track} 0 {t_track+1e-9} {vdd})
rtrack track_source track 50
vask ask 0 pwl(0 0 {t_ask} 0 {t_ask+1e-9} {vdd} {t_ask_end} {vdd} {t_ask_end+1e-9} 0)
rshort short_start_source short_start 50
rack upd_ack_source upd_ack 50

* input load of the logic's pins
cclk clk 0 5f
crst rst_n 0 3f
cstart start 0 3f
ctrack track 0 3f
cshort short_start 0 3f
cack upd_ack 0 3f

* reference, pad and board
* the board switch shorts rstep until t_step, and the sense source reads the reference's own current
rzq zq reference_low {rzq}
rstep reference_low reference_sense {rstep}
sstep reference_low reference_sense step_control 0 board_switch
vstep step_control 0 pwl(0 {vdd} {t_step} {vdd} {t_step+1e-9} 0)
.model board_switch sw(vt={vdd/2} vh=0 ron=1m roff=1g)
vreference reference_sense 0 0
cpad zq 0 2p
cboard zq 0 1p

* macro
xrawl ovdd 0 zq clk cmp_en sense_pu sense_pd
+ pua_on6 pua_on5 pua_on4 pua_on3 pua_on2 pua_on1 pua_on0
+ pub_on6 pub_on5 pub_on4 pub_on3 pub_on2 pub_on1 pub_on0
+ pdn_on6 pdn_on5 pdn_on4 pdn_on3 pdn_on2 pdn_on1 pdn_on0
+ cmp rawl_analog

* state machine
* d_cosim lists each vector MSB first, so clk and pua_on0 come last
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rawl_cosim.vvp"]
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)

* the interval is held at its shortest, 1024 cycles, which is longer than the run
alogic [cmp start rst_n clk track short_start upd_ack]
+ [cmp_d start_d rst_n_d clk_d track_d short_start_d upd_ack_d] to_logic
atie [0 0 0 0] [interval3_d interval2_d interval1_d interval0_d] to_logic
afsm [interval3_d interval2_d interval1_d interval0_d upd_ack_d short_start_d track_d
+  cmp_d start_d rst_n_d clk_d]
+ [sat_d busy_d upd_req_d alarm_d done_d
+  code_pd5_d code_pd4_d code_pd3_d code_pd2_d code_pd1_d code_pd0_d
+  code_pu5_d code_pu4_d code_pu3_d code_pu2_d code_pu1_d code_pu0_d
+  cmp_en_d sense_pd_d sense_pu_d
+  pdn_on6_d pdn_on5_d pdn_on4_d pdn_on3_d pdn_on2_d pdn_on1_d pdn_on0_d
+  pub_on6_d pub_on5_d pub_on4_d pub_on3_d pub_on2_d pub_on1_d pub_on0_d
+  pua_on6_d pua_on5_d pua_on4_d pua_on3_d pua_on2_d pua_on1_d pua_on0_d] fsm
aanalog
+ [sat_d busy_d upd_req_d alarm_d done_d
+  code_pd5_d code_pd4_d code_pd3_d code_pd2_d code_pd1_d code_pd0_d
+  code_pu5_d code_pu4_d code_pu3_d code_pu2_d code_pu1_d code_pu0_d
+  cmp_en_d sense_pd_d sense_pu_d
+  pdn_on6_d pdn_on5_d pdn_on4_d pdn_on3_d pdn_on2_d pdn_on1_d pdn_on0_d
+  pub_on6_d pub_on5_d pub_on4_d pub_on3_d pub_on2_d pub_on1_d pub_on0_d
+  pua_on6_d pua_on5_d pua_on4_d pua_on3_d pua_on2_d pua_on1_d pua_on0_d]
+ [sat busy upd_req alarm done
+  code_pd5 code_pd4 code_pd3 code_pd2 code_pd1 code_pd0
+  code_pu5 code_pu4 code_pu3 code_pu2 code_pu1 code_pu0
+  cmp_en sense_pd sense_pu
+  pdn_on6 pdn_on5 pdn_on4 pdn_on3 pdn_on2 pdn_on1 pdn_on0
+  pub_on6 pub_on5 pub_on4 pub_on3 pub_on2 pub_on1 pub_on0
+  pua_on6 pua_on5 pua_on4 pua_on3 pua_on2 pua_on1 pua_on0] to_analog

* host pins
calarm alarm 0 5f
cdone done 0 5f
cupd_req upd_req 0 5f
cbusy busy 0 5f
csat sat 0 5f

* host controller
* UPD_ACK follows UPD_REQ on the falling clock edge, half a cycle later, and the next request
* is raised on SHORT_START once both are low again, for as long as ask is high
.model host_inverter d_inverter(rise_delay=100p fall_delay=100p input_load=1f)
.model host_flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=100p
+ fall_delay=100p data_load=1f clk_load=1f set_load=1f reset_load=1f)
.model host_nor d_nor(rise_delay=100p fall_delay=100p input_load=1f)
.model host_and d_and(rise_delay=100p fall_delay=100p input_load=1f)
aask [ask] [ask_d] to_logic
ahost_clock clk_d host_clock_d host_inverter
ahost_grant upd_req_d host_clock_d NULL NULL host_ack_d NULL host_flop
ahost_quiet [upd_req_d host_ack_d] host_quiet_d host_nor
ahost_request [host_quiet_d ask_d] host_short_d host_and
ahost_pins [host_ack_d host_short_d] [upd_ack_source short_start_source] to_analog

* driver units, half finger on, outputs held at OVDD/2
xdrvpu vdrv 0 drvpu vdrv vdrv code_pu5 code_pu4 code_pu3 code_pu2 code_pu1 code_pu0 rawl_preplica
xdrvpd vdrv 0 drvpd vdrv vdrv code_pd5 code_pd4 code_pd3 code_pd2 code_pd1 code_pd0 rawl_nreplica
vholdpu drvpu 0 {vdd/2}
vholdpd drvpd 0 {vdd/2}

* gear integration, as in the calibrate bench
.options method=gear

.control
save v(ovdd) i(vovdd) v(clk) v(start) v(track) v(short_start) v(upd_req) v(upd_ack)
+ v(busy) v(done) v(alarm) v(cmp_en) v(sense_pu) v(sense_pd)
+ v(zq) v(xrawl.npd) v(xrawl.vsen) v(xrawl.vrefs) i(vreference) i(vholdpu) i(vholdpd)
+ v(code_pu0) v(code_pu1) v(code_pu2) v(code_pu3) v(code_pu4) v(code_pu5)
+ v(code_pd0) v(code_pd1) v(code_pd2) v(code_pd3) v(code_pd4) v(code_pd5)
* the clock edges hold the step short anyway, so a 20 ns limit only spares idle cycles
tran 1n 15.82u 0 20n
let half = v(ovdd)[0]/2

* reference before and after the step, read 300 ns into each full calibration's pull-up search
meas tran t_search_240 when v(sense_pu)=$&half rise=1
meas tran t_final_start when v(start)=$&half rise=2
meas tran t_search_final when v(sense_pu)=$&half rise=1 td=$&t_final_start
let t_read_240 = t_search_240 + 300n
let t_read_final = t_search_final + 300n
meas tran zq_240 find v(zq) at=$&t_read_240
meas tran i_reference_240 find i(vreference) at=$&t_read_240
meas tran zq_final find v(zq) at=$&t_read_final
meas tran i_reference_final find i(vreference) at=$&t_read_final
let r_reference_240_ohm = zq_240/i_reference_240
let r_reference_step_ohm = zq_final/i_reference_final
echo "r_reference_240_ohm = $&r_reference_240_ohm"
echo "r_reference_step_ohm = $&r_reference_step_ohm"

* tracked drivers against the stepped reference, over the 100 ns before the final START
let t_tracked = t_final_start - 100n
meas tran i_pu_tracked avg i(vholdpu) from=$&t_tracked to=$&t_final_start
meas tran i_pd_tracked avg i(vholdpd) from=$&t_tracked to=$&t_final_start
let pu_tracked_error_pct = 100*(half/i_pu_tracked - r_reference_step_ohm)/r_reference_step_ohm
let pd_tracked_error_pct = 100*(-half/i_pd_tracked - r_reference_step_ohm)/r_reference_step_ohm
echo "pu_tracked_error_pct = $&pu_tracked_error_pct"
echo "pd_tracked_error_pct = $&pd_tracked_error_pct"

* windows, codes, energy and residue come from track_post.py
set wr_singlescale
set wr_vecnames
let vsen = v(xrawl.vsen)
let npd = v(xrawl.npd)
let vrefs = v(xrawl.vrefs)
let idd = -i(vovdd)
wrdata track_waves.txt v(clk) v(start) v(track) v(short_start) v(upd_req) v(upd_ack)
+ v(busy) v(done) v(alarm) v(cmp_en) v(sense_pu) v(sense_pd) vsen v(zq) npd vrefs v(ovdd) idd
+ v(code_pu0) v(code_pu1) v(code_pu2) v(code_pu3) v(code_pu4) v(code_pu5)
+ v(code_pd0) v(code_pd1) v(code_pd2) v(code_pd3) v(code_pd4) v(code_pd5)
.endc
.end
