* stand-in macro and driver units for the track deck at 1.8 V
* Replica A conducts 2.5 mS + c x 0.1 mS into zq, so the search ends at pull-up code 16 (4.1 mS)
* against 240 ohm and 15 (4.0 mS) against 246 ohm. Replica B conducts 2.5 mS + (c + 1/2) 0.1 mS at
* the pull-up code and C 2.0 mS + c x 0.045 mS into npd, so the pull-down ends at 47 after pull-up
* 16 and at 45 after pull-up 15, two short calibrations later. cmp is high while the selected node
* is above OVDD/2. The driver units conduct as B and as C with the half finger on:
* 1/(4.05 mS) = 246.91 ohm at 15 and 1/(4.0475 mS) = 247.07 ohm at 45.

.subckt rawl_analog ovdd vss zq clk cmp_en sense_pu sense_pd
+ pua_on6 pua_on5 pua_on4 pua_on3 pua_on2 pua_on1 pua_on0
+ pub_on6 pub_on5 pub_on4 pub_on3 pub_on2 pub_on1 pub_on0
+ pdn_on6 pdn_on5 pdn_on4 pdn_on3 pdn_on2 pdn_on1 pdn_on0
+ cmp

* trial codes in units, each bit as a fraction of OVDD
bcode_a code_a vss v = (v(pua_on0) + 2*v(pua_on1) + 4*v(pua_on2) + 8*v(pua_on3) + 16*v(pua_on4)
+ + 32*v(pua_on5))/v(ovdd)
bcode_b code_b vss v = (v(pub_on0) + 2*v(pub_on1) + 4*v(pub_on2) + 8*v(pub_on3) + 16*v(pub_on4)
+ + 32*v(pub_on5) + 0.5*v(pub_on6))/v(ovdd)
bcode_c code_c vss v = (v(pdn_on0) + 2*v(pdn_on1) + 4*v(pdn_on2) + 8*v(pdn_on3) + 16*v(pdn_on4)
+ + 32*v(pdn_on5))/v(ovdd)

ba ovdd zq i = v(pua_on6)/v(ovdd) * (2.5m + 0.1m*v(code_a)) * (v(ovdd) - v(zq))
bb ovdd npd i = v(pub_on6)/v(ovdd) * (2.5m + 0.1m*v(code_b)) * (v(ovdd) - v(npd))
bc npd vss i = v(pdn_on6)/v(ovdd) * (2.0m + 0.045m*v(code_c)) * v(npd)
rnpd npd vss 1meg
cnpd npd vss 50f

bvsen vsen vss v = (v(sense_pu)*v(zq) + v(sense_pd)*v(npd))/v(ovdd)

* vrefs lies 100 uV above OVDD/2 while sense_pu is high, so it differs by 100 uV between a window's
* first deciding strobe (pull-up) and its last (pull-down). The comparator never reads it.
bvrefs vrefs vss v = v(ovdd)/2 + 100u*v(sense_pu)/v(ovdd)

bcmp cmp vss v = v(ovdd)/2 * (1 + tanh(1e3*(v(vsen) - v(ovdd)/2)))
rbias ovdd vss 1meg
.ends rawl_analog

.subckt rawl_preplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
bdrive ovdd out i = (2.5m + 0.1m*(v(on0) + 2*v(on1) + 4*v(on2) + 8*v(on3) + 16*v(on4) + 32*v(on5)
+ + 0.5*v(onh))/v(ovdd)) * (v(ovdd) - v(out))
.ends rawl_preplica

.subckt rawl_nreplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
bdrive out vss i = (2.0m + 0.045m*(v(on0) + 2*v(on1) + 4*v(on2) + 8*v(on3) + 16*v(on4) + 32*v(on5)
+ + 0.5*v(onh))/v(ovdd)) * v(out)
.ends rawl_nreplica
