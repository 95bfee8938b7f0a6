rawl driver resistance against output voltage at the calibrated codes

.include "$ROOT/spice/rawl_preplica.spice"
.include "$ROOT/spice/rawl_nreplica.spice"

* codes to hold, set per corner from that corner's calibration
.param code_pu=32 code_pd=32

* one bit of a code as a gate level
.param codebit(code, weight) = {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}

vdd ovdd 0 {vdd}

* driver units with the half finger on, as the interface drivers
xdrvpu ovdd 0 outpu ovdd ovdd pu5 pu4 pu3 pu2 pu1 pu0 rawl_preplica
xdrvpd ovdd 0 outpd ovdd ovdd pd5 pd4 pd3 pd2 pd1 pd0 rawl_nreplica

vpu5 pu5 0 {codebit(code_pu, 32)}
vpu4 pu4 0 {codebit(code_pu, 16)}
vpu3 pu3 0 {codebit(code_pu, 8)}
vpu2 pu2 0 {codebit(code_pu, 4)}
vpu1 pu1 0 {codebit(code_pu, 2)}
vpu0 pu0 0 {codebit(code_pu, 1)}
vpd5 pd5 0 {codebit(code_pd, 32)}
vpd4 pd4 0 {codebit(code_pd, 16)}
vpd3 pd3 0 {codebit(code_pd, 8)}
vpd2 pd2 0 {codebit(code_pd, 4)}
vpd1 pd1 0 {codebit(code_pd, 2)}
vpd0 pd0 0 {codebit(code_pd, 1)}

* outputs forced to a share of OVDD
voutpu outpu 0 0
voutpd outpd 0 0

.control
op

* the codes as applied, read back from the gate levels
let code_pu = 0
let code_pd = 0
foreach bit 0 1 2 3 4 5
  let code_pu = code_pu + 2^$bit*(v(pu$bit) gt v(ovdd)/2)
  let code_pd = code_pd + 2^$bit*(v(pd$bit) gt v(ovdd)/2)
end
echo "code_pu = $&code_pu"
echo "code_pd = $&code_pd"

* ron_pu = (OVDD - VOUT)/I and ron_pd = VOUT/I, as shares of 240 ohm
foreach percent 20 50 80
  let volts = $percent*v(ovdd)/100
  alter voutpu dc = $&volts
  alter voutpd dc = $&volts
  op
  * a unit that does not conduct gives no figure
  if i(voutpu) gt 1u
    let ron_pu_norm = (v(ovdd) - v(outpu))/i(voutpu)/240
    echo "ron_pu_$percent = $&ron_pu_norm"
  else
    echo "the pull-up unit does not conduct at $percent% of OVDD"
  end
  if i(voutpd) lt -1u
    let ron_pd_norm = -v(outpd)/i(voutpd)/240
    echo "ron_pd_$percent = $&ron_pd_norm"
  else
    echo "the pull-down unit does not conduct at $percent% of OVDD"
  end
end
.endc
.end
