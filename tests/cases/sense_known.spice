* stand-in sense gates of known resistance: the zq gate 1 kohm while sense_pu is high, the npd gate
* 2 kohm while sense_pd is high, and the reference gate 3 kohm always

.subckt rawl_sense ovdd vss zq npd sense_pu sense_pd vsen vref vrefs
bzq zq vsen i = v(zq, vsen)*u(v(sense_pu) - v(ovdd)/2)/1k
bnpd npd vsen i = v(npd, vsen)*u(v(sense_pd) - v(ovdd)/2)/2k
bref vref vrefs i = v(vref, vrefs)/3k
.ends rawl_sense
