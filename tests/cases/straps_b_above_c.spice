* stand-in straps: rza 0.24 ohm, rnb 1.2 ohm, rnc 0.48 ohm
* Each replica is a conductance of main plus code times unit while its main enable is high:
* A and B 2.5 mS + code 0.1 mS from OVDD, C 2.0 mS + code 0.1 mS to VSS, each leaking 1 Gohm.

.subckt rawl_analog ovdd vss zq clk cmp_en sense_pu sense_pd
+ pua_on6 pua_on5 pua_on4 pua_on3 pua_on2 pua_on1 pua_on0
+ pub_on6 pub_on5 pub_on4 pub_on3 pub_on2 pub_on1 pub_on0
+ pdn_on6 pdn_on5 pdn_on4 pdn_on3 pdn_on2 pdn_on1 pdn_on0
+ cmp
ba ovdd zqa i = v(ovdd, zqa)*u(v(pua_on6) - v(ovdd)/2)*(2.5m + 0.1m*
+ (32*u(v(pua_on5) - v(ovdd)/2) + 16*u(v(pua_on4) - v(ovdd)/2) + 8*u(v(pua_on3) - v(ovdd)/2) + 4*u(v(pua_on2) - v(ovdd)/2) + 2*u(v(pua_on1) - v(ovdd)/2) + 1*u(v(pua_on0) - v(ovdd)/2)))
bb ovdd npdb i = v(ovdd, npdb)*u(v(pub_on6) - v(ovdd)/2)*(2.5m + 0.1m*
+ (32*u(v(pub_on5) - v(ovdd)/2) + 16*u(v(pub_on4) - v(ovdd)/2) + 8*u(v(pub_on3) - v(ovdd)/2) + 4*u(v(pub_on2) - v(ovdd)/2) + 2*u(v(pub_on1) - v(ovdd)/2) + 1*u(v(pub_on0) - v(ovdd)/2)))
bc npdc vss i = v(npdc, vss)*u(v(pdn_on6) - v(ovdd)/2)*(2.0m + 0.1m*
+ (32*u(v(pdn_on5) - v(ovdd)/2) + 16*u(v(pdn_on4) - v(ovdd)/2) + 8*u(v(pdn_on3) - v(ovdd)/2) + 4*u(v(pdn_on2) - v(ovdd)/2) + 2*u(v(pdn_on1) - v(ovdd)/2) + 1*u(v(pdn_on0) - v(ovdd)/2)))
rleak_a ovdd zqa 1g
rleak_b ovdd npdb 1g
rleak_c npdc vss 1g
rza zqa zq 0.24
rnb npdb npd 1.2
rnc npd npdc 0.48
rcmp cmp vss 1meg
.ends rawl_analog
