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

* estimated wiring: replica output pins to their sense points, routes between the cells
* the sense gates tap the pad and the middle of npd, so these drops stay in the measured error
rza zqa zq sky130_fd_pr__res_generic_m4 w=6 l=30 $ 30 um of 6 um metal4 to the pad, 0.23 ohm
rnb npdb npd sky130_fd_pr__res_generic_m4 w=6 l=15 $ half the span between b and c, 0.12 ohm
rnc npd npdc sky130_fd_pr__res_generic_m4 w=6 l=15 $ as above

* estimated wire capacitance of the routes between the blocks
* Every cell is drawn and carries its own extracted wiring up to its pins, the replicas' output
* straps among it, so none of these is counted twice. Each stays because its route lies between
* the cells, which no top cell draws yet.
cwzq zq vss 60f $ about 300 um of route at 0.2 fF/um, pad to replica and sense gate
cwnpd npd vss 40f $ npd route to the sense gate
cwsen vsen vss 15f $ sense gates to the comparator's inp pin
cwrefs vrefs vss 15f $ reference gate to the comparator's inn pin, matches vsen
cwref vref vss 20f $ ladder's vref pin to the reference gate
cwcmp cmp vss 10f $ comparator's out pin to its flip-flop
cwclk clk vss 25f $ clock from the logic to the comparator's pin
cwen cmp_en vss 25f $ enable from the logic to the ladder's and comparator's pins
cwspu sense_pu vss 8f $ every control line, about 40 um from the logic to the sense gates and replicas
cwspd sense_pd vss 8f
cwa6 pua_on6 vss 8f
cwa5 pua_on5 vss 8f
cwa4 pua_on4 vss 8f
cwa3 pua_on3 vss 8f
cwa2 pua_on2 vss 8f
cwa1 pua_on1 vss 8f
cwa0 pua_on0 vss 8f
cwb6 pub_on6 vss 8f
cwb5 pub_on5 vss 8f
cwb4 pub_on4 vss 8f
cwb3 pub_on3 vss 8f
cwb2 pub_on2 vss 8f
cwb1 pub_on1 vss 8f
cwb0 pub_on0 vss 8f
cwc6 pdn_on6 vss 8f
cwc5 pdn_on5 vss 8f
cwc4 pdn_on4 vss 8f
cwc3 pdn_on3 vss 8f
cwc2 pdn_on2 vss 8f
cwc1 pdn_on1 vss 8f
cwc0 pdn_on0 vss 8f

.ends rawl_analog
