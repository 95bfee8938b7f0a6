rawl_analog wiring between the replicas and their sense points

.include "$ROOT/spice/rawl_analog.spice"

vovdd ovdd 0 {vdd}
rzq zq 0 240

* every control low, so no replica conducts
xrawl ovdd 0 zq 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cmp rawl_analog

.control
op
let r_wire_a_ohm = @r.xrawl.rza[resistance]
let r_wire_b_ohm = @r.xrawl.rnb[resistance]
let r_wire_c_ohm = @r.xrawl.rnc[resistance]
print r_wire_a_ohm r_wire_b_ohm r_wire_c_ohm
.endc

.end
