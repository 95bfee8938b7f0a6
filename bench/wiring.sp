rawl_analog wiring between the replicas and their sense points

.include "$ROOT/spice/rawl_analog.spice"

vovdd ovdd 0 {vdd}
rzq zq 0 240

* every control low, so no replica conducts
xrawl ovdd 0 zq 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cmp rawl_analog

* a test current through each strap, zqa to zq, npdb to npd and npd to npdc
* The sources reach the macro's inner nets by their flattened names, so no strap is read by its
* device name, which the extracted top does not keep.
ia zq xrawl.zqa 0
ib xrawl.npd xrawl.npdb 0
ic xrawl.npdc xrawl.npd 0

* 1 Gohm anchors, so that a net missing from the macro reads as an open strap instead of a floating node
ranchor_zqa xrawl.zqa 0 1g
ranchor_npdb xrawl.npdb 0 1g
ranchor_npd xrawl.npd 0 1g
ranchor_npdc xrawl.npdc 0 1g

.control
* Results are kept in the constants plot, and every operating point is destroyed once read.
let test = 1m
let ahead = vector(3)
let back = vector(3)

* each strap alone, 1 mA one way and then the other
alter ia dc = 1m
op
let ahead[0] = (v(xrawl.zqa) - v(zq))/test
destroy all
alter ia dc = -1m
op
let back[0] = (v(zq) - v(xrawl.zqa))/test
destroy all
alter ia dc = 0

alter ib dc = 1m
op
let ahead[1] = (v(xrawl.npdb) - v(xrawl.npd))/test
destroy all
alter ib dc = -1m
op
let back[1] = (v(xrawl.npd) - v(xrawl.npdb))/test
destroy all
alter ib dc = 0

alter ic dc = 1m
op
let ahead[2] = (v(xrawl.npd) - v(xrawl.npdc))/test
destroy all
alter ic dc = -1m
op
let back[2] = (v(xrawl.npdc) - v(xrawl.npd))/test
destroy all

* A metal strap reads the same both ways and far below the reference. A reading that differs by
* more than 1% with the direction, or exceeds 24 ohm, has found a junction or an open instead.
let strap = 0
foreach name r_wire_a_ohm r_wire_b_ohm r_wire_c_ohm
  let forward = ahead[strap]
  let reverse = back[strap]
  if forward > 0 & forward < 24 & abs(forward - reverse) < 0.01*forward
    let $name = (forward + reverse)/2
    print $name
  else
    echo "$name = failed"
    echo "$name reads $&forward ohm forward and $&reverse ohm reversed"
  end
  let strap = strap + 1
end
.endc

.end
