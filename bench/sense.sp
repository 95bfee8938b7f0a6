rawl_sense on-resistance of the selected and the reference gates at OVDD/2

* Settling budget for r_sense_kohm. vsen must come within 0.1 mV in the 150 ns from the edge that
* sets a trial to the deciding strobe, after a step of the full supply, so
*   R <= 150 ns / (C_vsen ln(OVDD / 0.1 mV))
* C_vsen is the small-signal capacitance at 1 MHz (bench/sense_load.sp, make sense-load) on the
* extracted cells: the sense cell with the zq gate selected, the comparator's inp with the
* preamplifier enabled, and the 15 fF route estimate of rawl_analog. It is largest at ff_cold,
* 93.1 + 192.5 + 15 = 300.6 fF, where ln(1.98 V / 0.1 mV) = 9.89 gives R <= 50 kohm
* (55 kohm at tt with 281 fF, 66 kohm at ss_cold with 234 fF).

vovdd ovdd 0 {vdd}

* selects from the logic through 50 ohm
vselect_pu select_pu 0 {vdd}
rselect_pu select_pu sense_pu 50
vselect_pd select_pd 0 0
rselect_pd select_pd sense_pd 50

* gate inputs at OVDD/2, outputs held 1 mV below
* npd sits at ovdd during the pull-up search, and zq at vss during the pull-down search
vzq zq 0 {vdd/2}
vnpd npd 0 {vdd}
vref vref 0 {vdd/2}
vsen vsen 0 {vdd/2-1m}
vrefs vrefs 0 {vdd/2-1m}

xsense ovdd 0 zq npd sense_pu sense_pd vsen vref vrefs rawl_sense

.control
* results live in the constants plot, and every operating point is destroyed once read
* A failed operating point leaves its plot empty, so a value taken from it keeps its -1 and is not printed.
let supply = @vovdd[dc]
let half = supply/2
let r_zq = -1
let r_npd = -1
let r_reference = -1

* zq gate selected
op
let r_zq = (v(zq) - v(vsen))/(-i(vzq))
let r_reference = (v(vref) - v(vrefs))/(-i(vref))
destroy all

* npd gate selected
alter vselect_pu dc = 0
alter vselect_pd dc = $&supply
alter vzq dc = 0
alter vnpd dc = $&half
op
let r_npd = (v(npd) - v(vsen))/(-i(vnpd))
destroy all

if r_zq gt 0
  echo r_zq_ohm = $&r_zq
end
if r_npd gt 0
  echo r_npd_ohm = $&r_npd
end
if r_zq gt 0 and r_npd gt 0
  let r_sense = r_zq
  if r_npd gt r_zq
    let r_sense = r_npd
  end
  let r_sense_kohm = r_sense/1000
  print r_sense_kohm
else
  echo r_sense_kohm = failed
end
if r_reference gt 0
  let r_reference_kohm = r_reference/1000
  print r_reference_kohm
else
  echo r_reference_kohm = failed
end
.endc
.end
