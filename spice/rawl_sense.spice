.subckt rawl_sense ovdd vss zq npd sense_pu sense_pd vsen vref vrefs

* select inverters
xpui sense_pu_b sense_pu ovdd ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives two 2 um gates only
xnui sense_pu_b sense_pu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half the pfet for a mid-rail trip
xpdi sense_pd_b sense_pd ovdd ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as above
xndi sense_pd_b sense_pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ as above

* zq to vsen
xnzq zq sense_pu vsen vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ about 2 kohm at mid-rail, ss_cold; settles 0.3 pF of comparator input in ns
xpzq zq sense_pu_b vsen ovdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ twice the nfet for equal share at mid-rail

* npd to vsen
xnnp npd sense_pd vsen vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as the zq gate so both searches see one source impedance
xpnp npd sense_pd_b vsen ovdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as the zq gate

* vref to vrefs, always on
* it copies the series resistance and junction load of the selected gate onto the reference input
xnrf vref ovdd vrefs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches xnzq
xprf vref vss vrefs ovdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches xpzq
xndm vrefs vss vrefs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ off gate, balances the second select's drain load on vsen
xpdm vrefs ovdd vrefs ovdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as above

.ends rawl_sense
