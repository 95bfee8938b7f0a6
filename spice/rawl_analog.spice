.subckt rawl_analog ovdd vss zq clk cmp_en sense_pu sense_pd
+ pua_on6 pua_on5 pua_on4 pua_on3 pua_on2 pua_on1 pua_on0
+ pub_on6 pub_on5 pub_on4 pub_on3 pub_on2 pub_on1 pub_on0
+ pdn_on6 pdn_on5 pdn_on4 pdn_on3 pdn_on2 pdn_on1 pdn_on0
+ cmp

* search replica a on zq, half finger off
xa ovdd vss zqa vss pua_on6 pua_on5 pua_on4 pua_on3 pua_on2 pua_on1 pua_on0 rawl_preplica

* copy b, half finger on, against c
xb ovdd vss npdb ovdd pub_on6 pub_on5 pub_on4 pub_on3 pub_on2 pub_on1 pub_on0 rawl_preplica
xc ovdd vss npdc vss pdn_on6 pdn_on5 pdn_on4 pdn_on3 pdn_on2 pdn_on1 pdn_on0 rawl_nreplica

* sense, reference, comparator
xs ovdd vss zq npd sense_pu sense_pd vsen vref vrefs rawl_sense
xl ovdd vss cmp_en vref rawl_ladder
xk ovdd vss vsen vrefs clk cmp_en cmp rawl_comparator

* search-current straps, metal4 under its resistor marker as drawn
* the sense gates tap the pad and the middle of npd, so these drops stay in the measured error
rza zqa zq sky130_fd_pr__res_generic_m4 w=35.71 l=1 $ over A's gate trunks to the pad edge, full height of A's output spine
rnb npdb npd sky130_fd_pr__res_generic_m4 w=34.96 l=1.5 $ facing spines of B and C where both run, 1.5 um each side of the tap
rnc npd npdc sky130_fd_pr__res_generic_m4 w=34.96 l=1.5 $ drawn as rnb, so the two cancel in the pull-down balance

.ends rawl_analog
