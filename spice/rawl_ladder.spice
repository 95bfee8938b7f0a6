.subckt rawl_ladder ovdd vss en vref

* enable inverter
xenable_p en_b en ovdd ovdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 128 um top switch in about 1 ns
xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet

* power-down switches
* both are about 25 ohm, so their difference over corners stays under 10 ohm, or 0.03% of vref
xtop top en_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ 25 ohm at tt, matched to xbottom
xbottom bottom en vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 24 ohm at tt, matched to xtop

* units in one row: dummy, upper_1, lower_1, upper_2, lower_2 and so on, dummy
xupper_1 top upper_12 vss sky130_fd_pr__res_high_po w=5.73 l=60 $ 3.5 kohm units, four a half give 1375 um2 and a 0.13% ratio at 3 sigma, heads included
xupper_2 upper_12 upper_23 vss sky130_fd_pr__res_high_po w=5.73 l=60 $ as above
xupper_3 upper_23 upper_34 vss sky130_fd_pr__res_high_po w=5.73 l=60 $ as above
xupper_4 upper_34 vref vss sky130_fd_pr__res_high_po w=5.73 l=60 $ as above
xlower_1 vref lower_12 vss sky130_fd_pr__res_high_po w=5.73 l=60 $ as above
xlower_2 lower_12 lower_23 vss sky130_fd_pr__res_high_po w=5.73 l=60 $ as above
xlower_3 lower_23 lower_34 vss sky130_fd_pr__res_high_po w=5.73 l=60 $ as above
xlower_4 lower_34 bottom vss sky130_fd_pr__res_high_po w=5.73 l=60 $ as above
xdummy_left vss vss vss sky130_fd_pr__res_high_po w=5.73 l=60 $ same unit, so the row ends etch alike
xdummy_right vss vss vss sky130_fd_pr__res_high_po w=5.73 l=60 $ as above

.ends rawl_ladder
