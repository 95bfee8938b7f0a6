.subckt rawl_preplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0

* gate inverters, a 1 at onX turns its leg on
* The pfets are drawn at l=0.5. At l=0.15 each leaks about 37 nA at ff, 85 C and 1.98 V while
* its output is low, and the gates have a whole clock cycle to settle before a strobe.
xinvh_n gateh onh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one series pair
xinvh_p gateh onh ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xinv6_n gate6 on6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 28 fingers settle to 1% in 0.7 ns
xinv6_p gate6 on6 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xinv5_n gate5 on5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 32 fingers settle to 1% in 0.7 ns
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

* main device of 28 unit fingers
* The pfet is strongest at ff, 85 C and 1.98 V, where 28 fingers alone are 282 ohm (limit 264)
* and 264 ohm gives code 1, so a short calibration has a step left at both range ends.
xmain16 ovdd out gate6 rawl_preplica_leg16
xmain8 ovdd out gate6 rawl_preplica_leg8
xmain4 ovdd out gate6 rawl_preplica_leg4

* binary legs
xleg5 ovdd out gate5 rawl_preplica_leg32
xleg4 ovdd out gate4 rawl_preplica_leg16
xleg3 ovdd out gate3 rawl_preplica_leg8
xleg2 ovdd out gate2 rawl_preplica_leg4
xleg1 ovdd out gate1 rawl_preplica_leg2
xleg0 ovdd out gate0 rawl_preplica_leg1
xlegh ovdd out gateh rawl_preplica_half
.ends

* Every finger is its own nf=1 instance. Without the wnflag option ngspice picks
* the kit's bin from the total width, so one device of n fingers would not weigh n units.
.subckt rawl_preplica_leg1 ovdd out gate
xfinger out gate ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.16 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit, 7.9 kohm at ff, 85 C, 1.98 V, the strongest, and 18.9 kohm at ss_cold, the weakest
.ends

* series pair, near half a unit
.subckt rawl_preplica_half ovdd out gate
xupper middle gate ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.16 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit finger, upper of the pair
xlower out gate middle ovdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.16 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit finger, lower of the pair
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
