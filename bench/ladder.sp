rawl_ladder reference against OVDD/2, loaded by the reference gate and the comparator

.include "$ROOT/spice/rawl_sense.spice"

vovdd ovdd 0 {vdd}

* enable and clock through 50 ohm, as from the logic
ven enable_source 0 pwl(0 0 20n 0 21n {vdd})
ren enable_source en 50
vclk clock_source 0 pulse({vdd} 0 49.5n 1n 1n 49n 100n)
rclk clock_source clk 50

* zq at balance through the pad, pull-up search selected
vzq zq_source 0 {vdd/2}
rzq zq_source zq 120
czq zq 0 3p
vselect select_source 0 {vdd}
rselect select_source sense_pu 50

xladder ovdd 0 en vref rawl_ladder
xsense ovdd 0 zq npd sense_pu 0 vsen vref vrefs rawl_sense
xcomparator ovdd 0 vsen vrefs clk en out rawl_comparator

* wires between the blocks and the flip-flop input
cwref vref 0 20f
cwrefs vrefs 0 15f
cwsen vsen 0 15f
cnpd npd 0 40f
cout out 0 6f

.control
save v(vref) v(clk) v(ovdd)
tran 0.1n 500n

* vref at the fifth strobe, four cycles after the enable, when the search takes its first decision
let half = v(ovdd)[0]/2
let vref_strobe = -1
meas tran vref_strobe find v(vref) when v(clk)=$&half fall=5
if vref_strobe gt 0
  let vref_error_pct = 100*(vref_strobe - half)/half
  print vref_error_pct
else
  echo vref_error_pct = failed
end
.endc
.end
