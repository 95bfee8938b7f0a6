* stand-in macro and driver units for the calibrate deck, with the clock shorted inside the macro
* 1 ohm from CLK to VSS against the deck's 50 ohm leaves the clock at 35 mV, so reset is never
* released and DONE never rises. The macro draws 1 uA through 1.8 Mohm, and the driver units are
* 252 ohm (pull-up) and 230.4 ohm (pull-down).

.subckt rawl_analog ovdd vss zq clk cmp_en sense_pu sense_pd
+ pua_on6 pua_on5 pua_on4 pua_on3 pua_on2 pua_on1 pua_on0
+ pub_on6 pub_on5 pub_on4 pub_on3 pub_on2 pub_on1 pub_on0
+ pdn_on6 pdn_on5 pdn_on4 pdn_on3 pdn_on2 pdn_on1 pdn_on0
+ cmp
rleak ovdd vss 1.8meg
rshort clk vss 1
rcmp cmp vss 1k
.ends rawl_analog

.subckt rawl_preplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
rdrive ovdd out 252
.ends rawl_preplica

.subckt rawl_nreplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
rdrive out vss 230.4
.ends rawl_nreplica
