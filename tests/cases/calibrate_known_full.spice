* stand-in macro and driver units for the calibrate deck's errors and supply currents at 1.8 V
* cmp follows the trial code's MSB in both searches (high at 32 and above in the pull-up search,
* low there in the pull-down search), so both searches end at code 31 and DONE rises without
* ALARM. OVDD draws 0.5 uA through 3.6 Mohm at all times, 2 uA more through 900 kohm until cmp_en
* first rises, 0.45 mA while cmp_en is high, 2.7 mA while sense_pu is high and 5.4 mA while
* sense_pd is high. The pull-up unit is 228 ohm (-5%) and the pull-down unit 249.6 ohm (+4%).

.subckt rawl_analog ovdd vss zq clk cmp_en sense_pu sense_pd
+ pua_on6 pua_on5 pua_on4 pua_on3 pua_on2 pua_on1 pua_on0
+ pub_on6 pub_on5 pub_on4 pub_on3 pub_on2 pub_on1 pub_on0
+ pdn_on6 pdn_on5 pdn_on4 pdn_on3 pdn_on2 pdn_on1 pdn_on0
+ cmp
rleak ovdd vss 3.6meg

* controlled by OVDD - cmp_en, the switch turns off below 0.1 V and on only above 1.9 V, so it
* stays off after cmp_en falls
sprestart ovdd prestart ovdd cmp_en cleared on
rprestart prestart vss 900k
.model cleared sw vt=1 vh=0.9 ron=1m roff=1e15

gbias ovdd vss cmp_en vss 0.25m
gpullup ovdd vss sense_pu vss 1.5m
gpulldown ovdd vss sense_pd vss 3m
bcmp cmp vss v = v(pua_on5) + v(pdn_on6) - v(pdn_on5)
.ends rawl_analog

.subckt rawl_preplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
rdrive ovdd out 228
.ends rawl_preplica

.subckt rawl_nreplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
rdrive out vss 249.6
.ends rawl_nreplica
