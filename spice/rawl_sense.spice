.subckt rawl_sense ovdd vss zq npd sense_pu sense_pd vsen vref vrefs

* select inverters
xpui sense_pu_b sense_pu ovdd ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives one 24/0.75 pfet gate, about 0.15 pF
xnui sense_pu_b sense_pu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half the pfet for a mid-rail trip
xpdi sense_pd_b sense_pd ovdd ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as above
xndi sense_pd_b sense_pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ as above

* zq to vsen
* lvt on both sides, because at 1.62 V and -20 C a standard-vt gate has almost no overdrive at mid-rail
* (2/0.15 with 4/0.15 measured 68 kohm at 0.81 V and 180 kohm at 0.9 V, too slow for the 150 ns to the deciding strobe)
* the pfet is drawn at l=0.75, not the kit's lvt minimum of 0.35, because during the pull-up search npd sits at ovdd
* and a 0.35 um off gate leaks 16 nA into vsen at ss_hot (1.2 uA at ff, 85 C); at 0.75 um it is 0.8 nA (42 nA)
xnzq zq sense_pu vsen vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ with xpzq 2.9 kohm at 0.81 V and 4.2 kohm at most over 0.2 V to 1.4 V, ss_cold; 0.57 kohm at tt
xpzq zq sense_pu_b vsen ovdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.75 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ six times the nfet width makes up for the longer channel and the lower hole mobility

* npd to vsen
xnnp npd sense_pd vsen vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as the zq gate so both searches see one source impedance
xpnp npd sense_pd_b vsen ovdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.75 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ same as the zq gate

* vref to vrefs, always on
* it copies the series resistance and junction load of the selected gate onto the reference input
xnrf vref ovdd vrefs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches xnzq
xprf vref vss vrefs ovdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.75 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matches xpzq
xndm vrefs vss vrefs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ off gate, balances the second select's drain load on vsen
xpdm vrefs ovdd vrefs ovdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.75 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ as above

.ends rawl_sense
