* the stand-ins of sense_known.spice with the zq and npd gates exchanged: the zq gate 2 kohm and
* the npd gate 1 kohm, so the larger of the two now comes from the zq gate

.subckt rawl_sense ovdd vss zq npd sense_pu sense_pd vsen vref vrefs
bzq zq vsen i = v(zq, vsen)*u(v(sense_pu) - v(ovdd)/2)/2k
bnpd npd vsen i = v(npd, vsen)*u(v(sense_pd) - v(ovdd)/2)/1k
bref vref vrefs i = v(vref, vrefs)/3k
.ends rawl_sense
