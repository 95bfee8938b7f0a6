rawl_analog strap drops at the pull-up and pull-down balances

.include "$ROOT/spice/rawl_analog.spice"

.param code_pu=20 code_pd=21
.csparam code_pu={code_pu}
.csparam code_pd={code_pd}

vovdd ovdd 0 {vdd}

* reference through a current probe
vzq zq reference 0
rzq reference 0 240

* selects and code lines, all low until a balance sets them
vsense_pu sense_pu 0 0
vsense_pd sense_pd 0 0
vpua6 pua_on6 0 0
vpua5 pua_on5 0 0
vpua4 pua_on4 0 0
vpua3 pua_on3 0 0
vpua2 pua_on2 0 0
vpua1 pua_on1 0 0
vpua0 pua_on0 0 0
vpub6 pub_on6 0 0
vpub5 pub_on5 0 0
vpub4 pub_on4 0 0
vpub3 pub_on3 0 0
vpub2 pub_on2 0 0
vpub1 pub_on1 0 0
vpub0 pub_on0 0 0
vpdn6 pdn_on6 0 0
vpdn5 pdn_on5 0 0
vpdn4 pdn_on4 0 0
vpdn3 pdn_on3 0 0
vpdn2 pdn_on2 0 0
vpdn1 pdn_on1 0 0
vpdn0 pdn_on0 0 0

* clock and comparator enable low, so the ladder draws nothing from OVDD
xrawl ovdd 0 zq 0 0 sense_pu sense_pd
+ pua_on6 pua_on5 pua_on4 pua_on3 pua_on2 pua_on1 pua_on0
+ pub_on6 pub_on5 pub_on4 pub_on3 pub_on2 pub_on1 pub_on0
+ pdn_on6 pdn_on5 pdn_on4 pdn_on3 pdn_on2 pdn_on1 pdn_on0
+ cmp rawl_analog

.control
* Results are kept in the constants plot, and every operating point is destroyed once read.
* A strap stays at -1e30 where its nets cannot be read.
let supply = @vovdd[dc]
let strap = vector(3) - 1e30
let current = vector(2)

* pull-up balance: replica A at code_pu, half finger off, against the reference
alter vsense_pu dc = $&supply
alter vpua6 dc = $&supply
foreach place 0 1 2 3 4 5
  let level = supply*(floor(code_pu/2^$place) - 2*floor(code_pu/2^($place + 1)))
  alter vpua$place dc = $&level
end
op
let current[0] = i(vzq)
let strap[0] = (v(xrawl.zqa) - v(zq))/i(vzq)
destroy all

* pull-down balance: A off, copy B at code_pu against C at code_pd
alter vsense_pu dc = 0
foreach place 0 1 2 3 4 5 6
  alter vpua$place dc = 0
end
alter vsense_pd dc = $&supply
alter vpub6 dc = $&supply
alter vpdn6 dc = $&supply
foreach place 0 1 2 3 4 5
  let level = supply*(floor(code_pu/2^$place) - 2*floor(code_pu/2^($place + 1)))
  alter vpub$place dc = $&level
  let level = supply*(floor(code_pd/2^$place) - 2*floor(code_pd/2^($place + 1)))
  alter vpdn$place dc = $&level
end
op
* B's current is read at OVDD, where the cells add only leakage with the clock and enable low
let current[1] = -i(vovdd)
let strap[1] = (v(xrawl.npdb) - v(xrawl.npd))/(-i(vovdd))
let strap[2] = (v(xrawl.npd) - v(xrawl.npdc))/(-i(vovdd))
destroy all

* Both balances carry 2 mA to 6 mA over the corners, so less than 1 mA means an open replica or
* strap. A strap outside 0 to 24 ohm, a tenth of the reference, is no metal strap.
let r_strap_a_ohm = strap[0]
let r_strap_b_ohm = strap[1]
let r_strap_c_ohm = strap[2]
let i_a_ma = 1e3*current[0]
let i_b_ma = 1e3*current[1]
let usable = 1
if current[0] < 1m
  echo "replica A carries $&i_a_ma mA at the pull-up balance"
  let usable = 0
end
if current[1] < 1m
  echo "copy B carries $&i_b_ma mA at the pull-down balance"
  let usable = 0
end
foreach name r_strap_a_ohm r_strap_b_ohm r_strap_c_ohm
  let reading = $name
  if reading < -1u | reading > 24
    echo "$name is $&reading ohm, which no strap gives"
    let usable = 0
  end
end
* A's search sets A plus its strap to 240 ohm, so the driver, which has no strap, ends that much
* lower. C settles where C plus its strap equals B plus its strap, with B at A's code.
if usable
  let strap_shift_pu_pct = -100*r_strap_a_ohm/240
  let strap_shift_pd_pct = 100*(r_strap_b_ohm - r_strap_c_ohm - r_strap_a_ohm)/240
  print i_a_ma i_b_ma r_strap_a_ohm r_strap_b_ohm r_strap_c_ohm strap_shift_pu_pct strap_shift_pd_pct
end
.endc

.end
