.subckt rawl_preplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0

* gate inverters, a 1 at onX turns its leg on
* The pfets are drawn at l=0.5. At l=0.15 each leaks about 37 nA at ff, 85 C and 1.98 V while
* its output is low, and the gates have a whole clock cycle to settle before a strobe.
xinvh_n gateh onh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one series pair
xinvh_p gateh onh ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xinv6_n gate6 on6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 41 fingers settle to 1% in 0.8 ns at ss_hot
xinv6_p gate6 on6 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xinv5_n gate5 on5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 32 fingers settle to 1% in 0.7 ns at ss_hot
xinv5_p gate5 on5 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xinv4_n gate4 on4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 16 fingers
xinv4_p gate4 on4 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xinv3_n gate3 on3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 8 fingers
xinv3_p gate3 on3 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xinv2_n gate2 on2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 4 fingers
xinv2_p gate2 on2 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xinv1_n gate1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fingers
xinv1_p gate1 on1 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xinv0_n gate0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 finger
xinv0_p gate0 on0 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage

* main device of 41 unit legs
* 41 puts the main device alone 9% above 264 ohm at the strongest corner and code 63 5% below
* 216 ohm at ss_cold, the weakest, the balance between the two range ends.
xmain32 ovdd out gate6 rawl_preplica_leg32
xmain8 ovdd out gate6 rawl_preplica_leg8
xmain1 ovdd out gate6 rawl_preplica_leg1

* binary legs
xleg5 ovdd out gate5 rawl_preplica_leg32
xleg4 ovdd out gate4 rawl_preplica_leg16
xleg3 ovdd out gate3 rawl_preplica_leg8
xleg2 ovdd out gate2 rawl_preplica_leg4
xleg1 ovdd out gate1 rawl_preplica_leg2
xleg0 ovdd out gate0 rawl_preplica_leg1
xlegh ovdd out gateh rawl_preplica_half

* row-end dummy legs, their polys with both heads on ovdd; the shorted fingers need no line
xdummy_0_left ovdd ovdd ovdd sky130_fd_pr__res_high_po_0p35 l=5 $ a unit leg's poly, so that the ends of each row etch alike
xdummy_0_right ovdd ovdd ovdd sky130_fd_pr__res_high_po_0p35 l=5 $ as above
xdummy_1_left ovdd ovdd ovdd sky130_fd_pr__res_high_po_0p35 l=5 $ as above
xdummy_1_right ovdd ovdd ovdd sky130_fd_pr__res_high_po_0p35 l=5 $ as above
xdummy_2_left ovdd ovdd ovdd sky130_fd_pr__res_high_po_0p35 l=5 $ as above
xdummy_2_right ovdd ovdd ovdd sky130_fd_pr__res_high_po_0p35 l=5 $ as above
.ends

* unit leg, a finger and its own poly segment on the drain side
* Every finger is its own nf=1 instance. Without the wnflag option ngspice picks
* the kit's bin from the total width, so one device of n fingers would not weigh n units.
* The poly takes 40% of the leg at OVDD/2 at tt, which holds the leg's resistance at 0.2 OVDD
* to 1.34 times its OVDD/2 value at ss_cold (1.41 without it) and its corner spread to 1.80x.
.subckt rawl_preplica_leg1 ovdd out gate
xfinger drain gate ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.16 nf=1 ad=0.198 as=0.099 pd=1.86 ps=0.93 $ unit finger, 8.8 kohm alone at tt; as and ps are half of the source strip that a mirrored pair of legs shares
xpoly drain out ovdd sky130_fd_pr__res_high_po_0p35 l=5 $ 5.9 kohm at tt; the leg is 11.9 kohm at ff_cold and at ff, 85 C, 1.98 V, the strongest, for a 2.1% step
.ends

* series pair of unit legs, near half a unit
.subckt rawl_preplica_half ovdd out gate
xupper ovdd middle gate rawl_preplica_leg1
xlower_finger lower gate middle ovdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.16 nf=1 ad=0.198 as=0.198 pd=1.86 ps=1.86 $ the lower leg written out, its body on the well and not on middle
xlower_poly lower out ovdd sky130_fd_pr__res_high_po_0p35 l=5 $ the unit leg's poly, as in rawl_preplica_leg1
.ends

.subckt rawl_preplica_leg2 ovdd out gate
x1 ovdd out gate rawl_preplica_leg1
x2 ovdd out gate rawl_preplica_leg1
.ends

.subckt rawl_preplica_leg4 ovdd out gate
x1 ovdd out gate rawl_preplica_leg2
x2 ovdd out gate rawl_preplica_leg2
.ends

.subckt rawl_preplica_leg8 ovdd out gate
x1 ovdd out gate rawl_preplica_leg4
x2 ovdd out gate rawl_preplica_leg4
.ends

.subckt rawl_preplica_leg16 ovdd out gate
x1 ovdd out gate rawl_preplica_leg8
x2 ovdd out gate rawl_preplica_leg8
.ends

.subckt rawl_preplica_leg32 ovdd out gate
x1 ovdd out gate rawl_preplica_leg16
x2 ovdd out gate rawl_preplica_leg16
.ends
