* stand-in straps of 0.5 ohm (rza), 0.2 ohm (rnb) and 0.3 ohm (rnc)

.subckt rawl_analog ovdd vss zq clk cmp_en sense_pu sense_pd
+ pua_on6 pua_on5 pua_on4 pua_on3 pua_on2 pua_on1 pua_on0
+ pub_on6 pub_on5 pub_on4 pub_on3 pub_on2 pub_on1 pub_on0
+ pdn_on6 pdn_on5 pdn_on4 pdn_on3 pdn_on2 pdn_on1 pdn_on0
+ cmp
rza zqa zq 0.5
rnb npdb npd 0.2
rnc npd npdc 0.3
* replicas off, as leakage
rleak_a ovdd zqa 1g
rleak_b ovdd npdb 1g
rleak_c npdc vss 1g
rcmp cmp vss 1meg
.ends rawl_analog
