* stand-in macro and driver units for the calibrate deck's errors and supply currents at 1.8 V
* cmp is tied low, so the pull-up search runs to code 63, raises ALARM and skips the pull-down
* search. OVDD draws 1 uA through 1.8 Mohm at all times, 3 uA more through 600 kohm once cmp_en
* has first risen, 0.9 mA while cmp_en is high and 3.6 mA while sense_pu is high (1.8 mA while
* sense_pd is high, which never happens here). The pull-up unit is 252 ohm (+5%) and the
* pull-down unit 230.4 ohm (-4%).

.subckt rawl_analog ovdd vss zq clk cmp_en sense_pu sense_pd
+ pua_on6 pua_on5 pua_on4 pua_on3 pua_on2 pua_on1 pua_on0
+ pub_on6 pub_on5 pub_on4 pub_on3 pub_on2 pub_on1 pub_on0
+ pdn_on6 pdn_on5 pdn_on4 pdn_on3 pdn_on2 pdn_on1 pdn_on0
+ cmp
rleak ovdd vss 1.8meg

* the switch turns on above 1.1 V and off only below -0.1 V, so it stays on after cmp_en falls
sidle ovdd idle cmp_en vss latched
ridle idle vss 600k
.model latched sw vt=0.5 vh=0.6 ron=1m roff=1e15

gbias ovdd vss cmp_en vss 0.5m
gpullup ovdd vss sense_pu vss 2m
gpulldown ovdd vss sense_pd vss 1m
rcmp cmp vss 1k
.ends rawl_analog

.subckt rawl_preplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
rdrive ovdd out 252
.ends rawl_preplica

.subckt rawl_nreplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
rdrive out vss 230.4
.ends rawl_nreplica
