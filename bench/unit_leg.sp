unit legs of both replicas, resistance against output voltage

.include "$ROOT/spice/rawl_preplica.spice"
.include "$ROOT/spice/rawl_nreplica.spice"

vsupply ovdd 0 {vdd}
vgate_p gate_p 0 0
vgate_n gate_n 0 {vdd}

* one leg of each cell, as the arrays hold them
xleg_p ovdd out_p gate_p rawl_preplica_leg1
xleg_n out_n gate_n 0 rawl_nreplica_leg1
vout_p out_p 0 {vdd/2}
vout_n out_n 0 {vdd/2}

.control
let supply = @vsupply[dc]
foreach percent 20 50 80
  let volts = $percent*supply/100
  alter vout_p dc = $&volts
  alter vout_n dc = $&volts
  op

  * resistance, and the poly's share of the voltage across the leg
  if i(vout_p) gt 1n
    let r_p = (supply - volts)/i(vout_p)
    let share_p = (v(xleg_p.drain) - volts)/(supply - volts)
    echo "r_leg_p_$percent = $&r_p"
    echo "poly_share_p_$percent = $&share_p"
  else
    echo "the pull-up leg does not conduct at $percent% of OVDD"
  end
  if i(vout_n) lt -1n
    let r_n = -volts/i(vout_n)
    let share_n = (volts - v(xleg_n.drain))/volts
    echo "r_leg_n_$percent = $&r_n"
    echo "poly_share_n_$percent = $&share_n"
  else
    echo "the pull-down leg does not conduct at $percent% of OVDD"
  end
  destroy all
end
.endc
.end
