* a stand-in whose zq gate is a short, so the bench's zq and vsen sources form a loop and no
* operating point exists

.subckt rawl_sense ovdd vss zq npd sense_pu sense_pd vsen vref vrefs
vshort zq vsen 0
bnpd npd vsen i = v(npd, vsen)*u(v(sense_pd) - v(ovdd)/2)/2k
bref vref vrefs i = v(vref, vrefs)/3k
.ends rawl_sense
