* stand-ins of known capacitance: the sense cell puts 90 fF on vsen while sense_pu is high and
* 40 fF while both selects are low, and 120 fF on vrefs; the comparator's inp carries 175 fF
* with clk high and 150 fF with clk low

.subckt rawl_sense ovdd vss zq npd sense_pu sense_pd vsen vref vrefs
csen vsen vss 40f
csel vsen vss c = 'v(sense_pu) > v(ovdd)/2 ? 50f : 1e-21'
crefs vrefs vss 120f
.ends rawl_sense

.subckt rawl_comparator ovdd vss inp inn clk en out
cin inp vss 150f
cclk inp vss c = 'v(clk) > v(ovdd)/2 ? 25f : 1e-21'
rout out vss 1meg
.ends rawl_comparator
