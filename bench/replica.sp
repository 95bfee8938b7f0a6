replica cells as drivers, every code at VOUT = OVDD/2

* the model bench moves VOUT to the comparator's threshold, OVDD/2 + Vos
.param vout_offset=0
.csparam vout_offset={vout_offset}

vsupply ovdd 0 {vdd}
vout_p out_p 0 {vdd/2 + vout_offset}
vout_n out_n 0 {vdd/2 + vout_offset}

* code inputs, shared by both cells
vonh onh 0 {vdd}
von6 on6 0 {vdd}
von5 on5 0 0
von4 on4 0 0
von3 on3 0 0
von2 on2 0 0
von1 on1 0 0
von0 on0 0 0

xpull_up ovdd 0 out_p onh on6 on5 on4 on3 on2 on1 on0 rawl_preplica
xpull_down ovdd 0 out_n onh on6 on5 on4 on3 on2 on1 on0 rawl_nreplica

.control
* Results are kept in the constants plot, and every operating point is destroyed once read.
let supply = @vsupply[dc]
let output = supply/2 + vout_offset
let across_p = supply - output
let across_n = output
let r_p = vector(64)
let r_n = vector(64)
let r_full_p = 0
let r_full_n = 0
let r_main_p = 0
let r_main_n = 0

* every code with onh on
let code = 0
while code < 64
  let rest = code
  let bit5 = floor(rest/32)
  let rest = rest - 32*bit5
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  let level5 = bit5*supply
  let level4 = bit4*supply
  let level3 = bit3*supply
  let level2 = bit2*supply
  let level1 = bit1*supply
  let level0 = bit0*supply
  alter von5 dc = $&level5
  alter von4 dc = $&level4
  alter von3 dc = $&level3
  alter von2 dc = $&level2
  alter von1 dc = $&level1
  alter von0 dc = $&level0
  op
  let r_p[code] = across_p/i(vout_p)
  let r_n[code] = -across_n/i(vout_n)
  destroy all
  let code = code + 1
end

* every code's resistance, kept in the run folder
echo code r_p_ohm r_n_ohm > replica_codes.txt
let code = 0
while code < 64
  let value_p = r_p[code]
  let value_n = r_n[code]
  echo $&code $&value_p $&value_n >> replica_codes.txt
  let code = code + 1
end

* codes 63 and 0 with onh off
alter vonh dc = 0
op
let r_full_p = across_p/i(vout_p)
let r_full_n = -across_n/i(vout_n)
destroy all
alter von5 dc = 0
alter von4 dc = 0
alter von3 dc = 0
alter von2 dc = 0
alter von1 dc = 0
alter von0 dc = 0
op
let r_main_p = across_p/i(vout_p)
let r_main_n = -across_n/i(vout_n)
destroy all

* monotonicity, each cell and both
let nonmonotonic_p = 0
let nonmonotonic_n = 0
let code = 0
while code < 63
  if r_p[code + 1] >= r_p[code]
    let nonmonotonic_p = nonmonotonic_p + 1
  end
  if r_n[code + 1] >= r_n[code]
    let nonmonotonic_n = nonmonotonic_n + 1
  end
  let code = code + 1
end
let nonmonotonic = nonmonotonic_p + nonmonotonic_n
echo nonmonotonic_steps = $&nonmonotonic
echo nonmonotonic_p_steps = $&nonmonotonic_p
echo nonmonotonic_n_steps = $&nonmonotonic_n

* step between the codes that bracket 240 ohm, the largest if more than one pair does
let step_p = -1
let step_n = -1
let code = 0
while code < 63
  if r_p[code] >= 240 & r_p[code + 1] < 240
    let step = 100*(r_p[code] - r_p[code + 1])/240
    if step > step_p
      let step_p = step
      let bracket_p = code
    end
  end
  if r_n[code] >= 240 & r_n[code + 1] < 240
    let step = 100*(r_n[code] - r_n[code + 1])/240
    if step > step_n
      let step_n = step
      let bracket_n = code
    end
  end
  let code = code + 1
end
let low_p = r_p[0]
let high_p = r_p[63]
let low_n = r_n[0]
let high_n = r_n[63]
if step_p < 0
  echo rawl_preplica does not bracket 240 ohm: $&low_p ohm at code 0 and $&high_p ohm at code 63
else
  echo step_p_pct = $&step_p
  echo bracket_p_code = $&bracket_p
end
if step_n < 0
  echo rawl_nreplica does not bracket 240 ohm: $&low_n ohm at code 0 and $&high_n ohm at code 63
else
  echo step_n_pct = $&step_n
  echo bracket_n_code = $&bracket_n
end
if step_p >= 0 & step_n >= 0
  let step_max = step_p
  if step_n > step_p
    let step_max = step_n
  end
  echo step_max_pct = $&step_max
else
  echo step_max_pct is left out because a cell does not bracket 240 ohm
end

* extremes with onh off
let r_main = r_main_p
if r_main_n < r_main_p
  let r_main = r_main_n
end
let r_full = r_full_p
if r_full_n > r_full_p
  let r_full = r_full_n
end
echo r_main_ohm = $&r_main
echo r_full_ohm = $&r_full
echo r_main_p_ohm = $&r_main_p
echo r_main_n_ohm = $&r_main_n
echo r_full_p_ohm = $&r_full_p
echo r_full_n_ohm = $&r_full_n

* half finger against the mean unit, from code 0
let unit_p = (1/r_full_p - 1/r_main_p)/63
let unit_n = (1/r_full_n - 1/r_main_n)/63
let half_p = (1/r_p[0] - 1/r_main_p)/unit_p
let half_n = (1/r_n[0] - 1/r_main_n)/unit_n
echo half_unit_p_ratio = $&half_p
echo half_unit_n_ratio = $&half_n
.endc

.end
