.subckt rawl_nreplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0

* gate buffers, a 1 at onX turns its leg on
* The pfets are drawn at l=0.5. At l=0.15 each leaks about 37 nA at ff, 85 C and 1.98 V while
* its output is low, and the gates have a whole clock cycle to settle before a strobe.
xbufh1_n onh_b onh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xbufh1_p onh_b onh ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbufh2_n gateh onh_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one series pair
xbufh2_p gateh onh_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf61_n on6_b on6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xbuf61_p on6_b on6 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf62_n gate6 on6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 37 fingers reach 99% in 11.6 ns at ss_cold
xbuf62_p gate6 on6_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf51_n on5_b on5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xbuf51_p on5_b on5 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf52_n gate5 on5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 32 fingers reach 99% in 10.0 ns at ss_cold
xbuf52_p gate5 on5_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf41_n on4_b on4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xbuf41_p on4_b on4 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf42_n gate4 on4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 16 fingers
xbuf42_p gate4 on4_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf31_n on3_b on3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xbuf31_p on3_b on3 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf32_n gate3 on3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 8 fingers
xbuf32_p gate3 on3_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf21_n on2_b on2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xbuf21_p on2_b on2 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf22_n gate2 on2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 4 fingers
xbuf22_p gate2 on2_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf11_n on1_b on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xbuf11_p on1_b on1 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf12_n gate1 on1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fingers
xbuf12_p gate1 on1_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf01_n on0_b on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xbuf01_p on0_b on0 ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage
xbuf02_n gate0 on0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 finger
xbuf02_p gate0 on0_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage

* main device of 37 unit legs
* 37 puts the main device alone 9% above 264 ohm at ff_cold, the strongest corner, and code 63
* 9% below 216 ohm at ss_hot, the weakest.
xmain32 out gate6 vss rawl_nreplica_leg32
xmain4 out gate6 vss rawl_nreplica_leg4
xmain1 out gate6 vss rawl_nreplica_leg1

* binary legs
xleg5 out gate5 vss rawl_nreplica_leg32
xleg4 out gate4 vss rawl_nreplica_leg16
xleg3 out gate3 vss rawl_nreplica_leg8
xleg2 out gate2 vss rawl_nreplica_leg4
xleg1 out gate1 vss rawl_nreplica_leg2
xleg0 out gate0 vss rawl_nreplica_leg1
xlegh out gateh vss rawl_nreplica_half

* row-end dummy legs, their polys with both heads on vss; the shorted fingers need no line
xdummy_0_left vss vss vss sky130_fd_pr__res_high_po_0p35 l=6.5 $ a unit leg's poly, so that the ends of each row etch alike
xdummy_0_right vss vss vss sky130_fd_pr__res_high_po_0p35 l=6.5 $ as above
xdummy_1_left vss vss vss sky130_fd_pr__res_high_po_0p35 l=6.5 $ as above
xdummy_1_right vss vss vss sky130_fd_pr__res_high_po_0p35 l=6.5 $ as above
xdummy_2_left vss vss vss sky130_fd_pr__res_high_po_0p35 l=6.5 $ as above
xdummy_2_right vss vss vss sky130_fd_pr__res_high_po_0p35 l=6.5 $ as above
.ends

* unit leg, a finger and its own poly segment on the drain side
* Every finger is its own nf=1 instance. Without the wnflag option ngspice picks
* the kit's bin from the total width, so one device of n fingers would not weigh n units.
* The nfet leaves saturation late at 0.8 OVDD, so its leg needs more poly than the pfet's: at 53% of
* the leg at OVDD/2 at tt its resistance at 0.8 OVDD stays within 1.24 times its OVDD/2 value.
.subckt rawl_nreplica_leg1 out gate vss
xfinger drain gate vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.7 nf=1 ad=0.198 as=0.099 pd=1.86 ps=0.93 $ wider than the 0.5 um of the bare finger, so that the leg with its poly is 10.7 kohm at ff_cold and sets a 2.2% step; as and ps are half of the source strip that a mirrored pair of legs shares
xpoly out drain vss sky130_fd_pr__res_high_po_0p35 l=6.5 $ 7.4 kohm at tt; with it the leg spreads 1.84x over the corners (2.33x without)
.ends

* series pair of unit legs, near half a unit
.subckt rawl_nreplica_half out gate vss
xupper_finger upper gate middle vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.7 nf=1 ad=0.198 as=0.198 pd=1.86 ps=1.86 $ the upper leg written out, its body on the substrate and not on middle
xupper_poly out upper vss sky130_fd_pr__res_high_po_0p35 l=6.5 $ the unit leg's poly, as in rawl_nreplica_leg1
xlower middle gate vss rawl_nreplica_leg1
.ends

.subckt rawl_nreplica_leg2 out gate vss
x1 out gate vss rawl_nreplica_leg1
x2 out gate vss rawl_nreplica_leg1
.ends

.subckt rawl_nreplica_leg4 out gate vss
x1 out gate vss rawl_nreplica_leg2
x2 out gate vss rawl_nreplica_leg2
.ends

.subckt rawl_nreplica_leg8 out gate vss
x1 out gate vss rawl_nreplica_leg4
x2 out gate vss rawl_nreplica_leg4
.ends

.subckt rawl_nreplica_leg16 out gate vss
x1 out gate vss rawl_nreplica_leg8
x2 out gate vss rawl_nreplica_leg8
.ends

.subckt rawl_nreplica_leg32 out gate vss
x1 out gate vss rawl_nreplica_leg16
x2 out gate vss rawl_nreplica_leg16
.ends
