* stand-in ladder whose vref is -0.1% from OVDD/2 (upper 1001 ohm, lower 999 ohm), with
* plain stand-ins for the reference gate and the comparator, for the ladder deck's tests

.subckt rawl_ladder ovdd vss en vref
rupper ovdd vref 1001
rlower vref vss 999
.ends rawl_ladder

.subckt rawl_sense ovdd vss zq npd sense_pu sense_pd vsen vref vrefs
rselected zq vsen 1k
rreference vref vrefs 1k
.ends rawl_sense

.subckt rawl_comparator ovdd vss inp inn clk en out
cinp inp vss 0.3p
cinn inn vss 0.3p
rout out vss 1k
.ends rawl_comparator
