rawl calibration against the 240 ohm reference

.include "$ROOT/spice/rawl_analog.spice"

.param rzq=240 zq_route=0 ground_offset=0

* supplies, driver units on their own
vovdd ovdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock and controls through 50 ohm, 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 150n 0 151n {vdd})
rrst rst_source rst_n 50
vstart start_source 0 pwl(0 0 520n 0 521n {vdd})
rstart start_source start 50

* input load of the logic's pins
cclk clk 0 5f
crst rst_n 0 3f
cstart start 0 3f

* reference, pad and board
* The route from the macro's ZQ pin to the pad is folded into rzq, and the board's ground, which
* sits ground_offset below the macro's VSS, enters as its Norton current drawn from the pad. At 0
* both leave the circuit exactly as without them, where a route resistor would be raised to 1e-12 ohm
* by ngspice. The pad's 3 pF then sits ahead of the route, which is 6 ps at 2 ohm.
rzq pad 0 {rzq + zq_route}
iboard pad 0 {ground_offset/(rzq + zq_route)}
cpad pad 0 2p
cboard pad 0 1p

* replica A's current out of the ZQ pin, ahead of the route and the ground offset
vzq zq pad 0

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

* the tracking inputs are held low, so only the full calibration runs
alogic [cmp start rst_n clk] [cmp_d start_d rst_n_d clk_d] to_logic
atie [0 0 0 0 0 0 0] [interval3_d interval2_d interval1_d interval0_d upd_ack_d short_start_d track_d] to_logic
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

* driver units, half finger on, outputs held at OVDD/2 until 6 us
* After it the outputs step through 0.2, 0.5 and 0.8 OVDD, then the pull-up unit's half finger turns
* off and its output sits 25 mV below, at and 25 mV above OVDD/2, 150 ns a step with 1 ns edges.
xdrvpu vdrv 0 drvpu onhpu vdrv code_pu5 code_pu4 code_pu3 code_pu2 code_pu1 code_pu0 rawl_preplica
xdrvpd vdrv 0 drvpd vdrv vdrv code_pd5 code_pd4 code_pd3 code_pd2 code_pd1 code_pd0 rawl_nreplica
vholdpu drvpu 0 pwl(0 {vdd/2} 6u {vdd/2} 6.001u {0.2*vdd} 6.15u {0.2*vdd} 6.151u {0.5*vdd}
+ 6.3u {0.5*vdd} 6.301u {0.8*vdd} 6.45u {0.8*vdd} 6.451u {vdd/2 - 25m} 6.6u {vdd/2 - 25m}
+ 6.601u {vdd/2} 6.75u {vdd/2} 6.751u {vdd/2 + 25m})
vholdpd drvpd 0 pwl(0 {vdd/2} 6u {vdd/2} 6.001u {0.2*vdd} 6.15u {0.2*vdd} 6.151u {0.5*vdd}
+ 6.3u {0.5*vdd} 6.301u {0.8*vdd} 6.45u {0.8*vdd} 6.451u {vdd/2})
vonhpu onhpu 0 pwl(0 {vdd} 6.45u {vdd} 6.451u 0)

* gear integration, because trapezoidal ringing in the supply current after each clock edge
* reached tens of nA, far above the leakage that the pre-start figure reads
.options method=gear

.control
save v(ovdd) v(clk) v(rst_n) v(start) v(done) v(alarm) i(vovdd) i(vholdpu) i(vholdpd)
+ v(vdrv) v(drvpu) v(drvpd) i(vzq) v(sense_pu) v(sense_pd) v(zq) v(xrawl.npd) v(xrawl.vsen)
+ v(code_pu0) v(code_pu1) v(code_pu2) v(code_pu3) v(code_pu4) v(code_pu5)
+ v(code_pd0) v(code_pd1) v(code_pd2) v(code_pd3) v(code_pd4) v(code_pd5)
tran 1n 6.9u 0 2n

* run window
let half = v(ovdd)[0]/2
meas tran t_start when v(start)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let t_idle = t_done + 500n

* supply current
* before START the current is sampled in the middle of six clock phases, 25 ns from each edge,
* so that the clock's feedthrough into OVDD stays out of a figure of a few nA
meas tran t_released when v(rst_n)=$&half rise=1
meas tran t_first_fall when v(clk)=$&half fall=1 td=$&t_released
let t_quiet = t_first_fall - 25n
let t_quiet_end = t_quiet + 250n
if t_quiet > t_released & t_quiet_end < t_start
  let idd_sum = 0
  let phase = 0
  while phase < 6
    let t_sample = t_quiet + phase*50n
    let idd_point = -1
    meas tran idd_point find i(vovdd) at=$&t_sample
    let idd_sum = idd_sum + idd_point
    let phase = phase + 1
  end
  let idd_prestart_ua = -1e6*idd_sum/6
  echo "idd_prestart_ua = $&idd_prestart_ua"
else
  echo "no six clock phases between reset release and START"
end
meas tran idd_run avg i(vovdd) from=$&t_start to=$&t_done
meas tran idd_rest avg i(vovdd) from=$&t_idle to=6u
let idd_avg_ma = -1e3*idd_run
let idd_idle_ua = -1e6*idd_rest
echo "idd_avg_ma = $&idd_avg_ma"
echo "idd_idle_ua = $&idd_idle_ua"

* driver resistance after done, R = (OVDD/2)/I
* read only once DONE is high, because before it the drivers hold the reset codes
* calibrate_drive.txt carries the pull-up error and the pull-up unit's points to calibrate_post.py
let vdrv_level = v(vdrv)[0]
echo "vdrv $&vdrv_level" > calibrate_drive.txt
meas tran done_level find v(done) at=5.8u
if done_level > half
  meas tran i_pu avg i(vholdpu) from=5.8u to=6u
  meas tran i_pd avg i(vholdpd) from=5.8u to=6u
  let r_pu_ohm = half/i_pu
  let r_pd_ohm = -half/i_pd
  let pu_error_pct = 100*(r_pu_ohm - 240)/240
  let pd_error_pct = 100*(r_pd_ohm - 240)/240
  echo "r_pu_ohm = $&r_pu_ohm"
  echo "r_pd_ohm = $&r_pd_ohm"
  echo "pu_error_pct = $&pu_error_pct"
  echo "pd_error_pct = $&pd_error_pct"
  if i_pu gt 1u
    echo "pu_error_pct $&pu_error_pct" >> calibrate_drive.txt
  end

  * resistance at 0.2, 0.5 and 0.8 OVDD, as a share of 240 ohm, read over the last 100 ns of each step
  * Each current starts at 0 before its measure, so a failed measure reads as a unit that does not conduct.
  let step_start = 6u
  let ron_pu_50 = 0
  let ron_pd_50 = 0
  foreach percent 20 50 80
    let t_from = step_start + 50n
    let t_to = step_start + 150n
    let i_hold_pu = 0
    let i_hold_pd = 0
    meas tran i_hold_pu avg i(vholdpu) from=$&t_from to=$&t_to
    meas tran v_hold_pu avg v(drvpu) from=$&t_from to=$&t_to
    meas tran i_hold_pd avg i(vholdpd) from=$&t_from to=$&t_to
    meas tran v_hold_pd avg v(drvpd) from=$&t_from to=$&t_to
    if i_hold_pu gt 1u
      let ron_pu = (vdrv_level - v_hold_pu)/i_hold_pu/240
      let ron_pu_$percent = ron_pu
      echo "ron_pu_$percent = $&ron_pu"
    else
      echo "the pull-up unit does not conduct at $percent% of OVDD"
    end
    if i_hold_pd lt -1u
      let ron_pd = -v_hold_pd/i_hold_pd/240
      let ron_pd_$percent = ron_pd
      echo "ron_pd_$percent = $&ron_pd"
    else
      echo "the pull-down unit does not conduct at $percent% of OVDD"
    end
    let step_start = step_start + 150n
  end
  if ron_pu_50 gt 0 & ron_pd_50 gt 0
    let mm_pupd_pct = 100*(ron_pu_50 - ron_pd_50)
    echo "mm_pupd_pct = $&mm_pupd_pct"
  else
    echo "no pull-up and pull-down pair at OVDD/2 for mm_pupd_pct"
  end

  * pull-up unit with its half finger off, 25 mV below, at and 25 mV above OVDD/2
  foreach point 1 2 3
    let t_from = step_start + 50n
    let t_to = step_start + 150n
    let i_hold_pu = 0
    meas tran i_hold_pu avg i(vholdpu) from=$&t_from to=$&t_to
    meas tran v_hold_pu avg v(drvpu) from=$&t_from to=$&t_to
    if i_hold_pu gt 1u
      echo "pu_half_off $&v_hold_pu $&i_hold_pu" >> calibrate_drive.txt
    else
      echo "the pull-up unit does not conduct with its half finger off at point $point"
    end
    let step_start = step_start + 150n
  end
else
  echo "DONE is low when the driver units are read"
end

* codes, cycles, the calibrated flag and the sense residue come from calibrate_post.py
set wr_singlescale
set wr_vecnames
wrdata calibrate_digital.txt v(clk) v(start) v(done) v(alarm)
+ v(code_pu0) v(code_pu1) v(code_pu2) v(code_pu3) v(code_pu4) v(code_pu5)
+ v(code_pd0) v(code_pd1) v(code_pd2) v(code_pd3) v(code_pd4) v(code_pd5)
let vsen = v(xrawl.vsen)
let npd = v(xrawl.npd)
let i_zq = i(vzq)
wrdata calibrate_sense.txt v(clk) v(sense_pu) v(sense_pd) vsen v(zq) npd i_zq
.endc
.end
