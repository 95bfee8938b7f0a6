* stand-in macro and driver units for the calibrate deck's driver resistance and pull-up split
* Replica A and copy B are 3.95 mS + code 6 uS from OVDD, A behind a 1.5 ohm strap, C is 3.90 mS
* + code 6 uS to VSS, none with a half finger, and rnb and rnc are shorts. The comparator's output
* is high while vsen, zq in the pull-up search and npd in the pull-down search, is above
* OVDD/2 + 12 mV, so ZQ settles about 12 mV above OVDD/2 at the pull-up search's final code.
* The pull-up unit is (3.95 mS + code 6 uS + onh 60 uS)(1 + 0.7 (VOUT - OVDD/2)/V), and the
* pull-down unit (3.90 mS + code 6 uS + onh 30 uS)(1 - 0.5 (VOUT - OVDD/2)/V).

.subckt rawl_analog ovdd vss zq clk cmp_en sense_pu sense_pd
+ pua_on6 pua_on5 pua_on4 pua_on3 pua_on2 pua_on1 pua_on0
+ pub_on6 pub_on5 pub_on4 pub_on3 pub_on2 pub_on1 pub_on0
+ pdn_on6 pdn_on5 pdn_on4 pdn_on3 pdn_on2 pdn_on1 pdn_on0
+ cmp
ba ovdd zqa i = v(ovdd, zqa)*u(v(pua_on6) - v(ovdd)/2)*(3.95m + 6u*
+ (32*u(v(pua_on5) - v(ovdd)/2) + 16*u(v(pua_on4) - v(ovdd)/2) + 8*u(v(pua_on3) - v(ovdd)/2) + 4*u(v(pua_on2) - v(ovdd)/2) + 2*u(v(pua_on1) - v(ovdd)/2) + 1*u(v(pua_on0) - v(ovdd)/2)))
bb ovdd npd i = v(ovdd, npd)*u(v(pub_on6) - v(ovdd)/2)*(3.95m + 6u*
+ (32*u(v(pub_on5) - v(ovdd)/2) + 16*u(v(pub_on4) - v(ovdd)/2) + 8*u(v(pub_on3) - v(ovdd)/2) + 4*u(v(pub_on2) - v(ovdd)/2) + 2*u(v(pub_on1) - v(ovdd)/2) + 1*u(v(pub_on0) - v(ovdd)/2)))
bc npd vss i = v(npd, vss)*u(v(pdn_on6) - v(ovdd)/2)*(3.90m + 6u*
+ (32*u(v(pdn_on5) - v(ovdd)/2) + 16*u(v(pdn_on4) - v(ovdd)/2) + 8*u(v(pdn_on3) - v(ovdd)/2) + 4*u(v(pdn_on2) - v(ovdd)/2) + 2*u(v(pdn_on1) - v(ovdd)/2) + 1*u(v(pdn_on0) - v(ovdd)/2)))
rza zqa zq 1.5
rleak_a ovdd zqa 1g
rleak_npd npd vss 1g
bsen vsen vss v = u(v(sense_pu) - v(ovdd)/2)*v(zq) + u(v(sense_pd) - v(ovdd)/2)*v(npd)
bcmp cmp vss v = v(ovdd)*u(v(vsen) - v(ovdd)/2 - 12m)
.ends rawl_analog

.subckt rawl_preplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
bdrive ovdd out i = v(ovdd, out)*(1 + 0.7*(v(out) - v(ovdd)/2))*(3.95m + 60u*u(v(onh) - v(ovdd)/2) + 6u*
+ (32*u(v(on5) - v(ovdd)/2) + 16*u(v(on4) - v(ovdd)/2) + 8*u(v(on3) - v(ovdd)/2) + 4*u(v(on2) - v(ovdd)/2) + 2*u(v(on1) - v(ovdd)/2) + 1*u(v(on0) - v(ovdd)/2)))
.ends rawl_preplica

.subckt rawl_nreplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
bdrive out vss i = v(out, vss)*(1 - 0.5*(v(out) - v(ovdd)/2))*(3.90m + 30u*u(v(onh) - v(ovdd)/2) + 6u*
+ (32*u(v(on5) - v(ovdd)/2) + 16*u(v(on4) - v(ovdd)/2) + 8*u(v(on3) - v(ovdd)/2) + 4*u(v(on2) - v(ovdd)/2) + 2*u(v(on1) - v(ovdd)/2) + 1*u(v(on0) - v(ovdd)/2)))
.ends rawl_nreplica
