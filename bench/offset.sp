rawl_comparator offset and decision delay

.param vdiff=0 vfirst=0

vovdd ovdd 0 {vdd}

* zq and ladder sources
* vfirst holds until 80 ns, so the strobe at 50 ns can leave the opposite decision behind
vinp inp_source 0 pwl(0 {vdd/2+vfirst/2} 80n {vdd/2+vfirst/2} 81n {vdd/2+vdiff/2})
vinn inn_source 0 pwl(0 {vdd/2-vfirst/2} 80n {vdd/2-vfirst/2} 81n {vdd/2-vdiff/2})
rinp inp_source inp 120
cinp inp 0 3p
rinn inn_source inn 7k $ the ladder's two halves of 14 kohm in parallel

* clock and enable
vclk clock_source 0 pulse({vdd} 0 49.5n 1n 1n 49n 100n)
rclk clock_source clk 50
ven enable_source 0 {vdd}
ren enable_source en 50

xcomparator ovdd 0 inp inn clk en out rawl_comparator

* flip-flop input and wire
cout out 0 6f

.control
save v(out) v(clk) v(ovdd)

* vectors made before the first run stay in the constant plot, where later runs still see them
* comparisons are written gt and lt, because > and < redirect output in a control block
let low = -40m
let high = 40m
let middle = 0
let trip = 0
let below = 0
let above = 0
let half = 0
let last = 0
let rise_seen = 0
let fall_seen = 0
let rise_delay = 0
let fall_delay = 0

* trip point, 11 halvings of 80 mV
repeat 11
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  alterparam vfirst = $&middle
  reset
  tran 0.1n 199n
  let half = v(ovdd)[0] / 2
  let last = length(time) - 1
  if v(out)[last] gt half
    let high = middle
  else
    let low = middle
  end
end

let trip = (low + high) / 2

* rising decision, 1 mV above the trip point after one 1 mV below
let below = trip - 1m
let above = trip + 1m
alterparam vfirst = $&below
alterparam vdiff = $&above
reset
tran 0.1n 199n
meas tran out_before_rise find v(out) at=149n
meas tran out_after_rise find v(out) at=199n
let rise_seen = (out_before_rise lt half) and (out_after_rise gt half)
if rise_seen
  meas tran delay_rise trig v(clk) val=$&half fall=2 targ v(out) val=$&half rise=last
  let rise_delay = delay_rise
end

* falling decision
alterparam vfirst = $&above
alterparam vdiff = $&below
reset
tran 0.1n 199n
meas tran out_before_fall find v(out) at=149n
meas tran out_after_fall find v(out) at=199n
let fall_seen = (out_before_fall gt half) and (out_after_fall lt half)
if fall_seen
  meas tran delay_fall trig v(clk) val=$&half fall=2 targ v(out) val=$&half fall=last
  let fall_delay = delay_fall
end

* the trip point stands only inside the search range and once both runs above confirmed it
if rise_seen and fall_seen and abs(trip) lt 39.9m
  let offset_mv = trip * 1000
  print offset_mv
else
  echo offset_mv = failed
end

if rise_seen and fall_seen
  if rise_delay gt fall_delay
    let delay_ns = rise_delay * 1e9
  else
    let delay_ns = fall_delay * 1e9
  end
  print delay_ns
else
  echo delay_ns = failed
end
.endc
