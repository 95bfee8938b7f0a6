.subckt rawl_comparator ovdd vss inp inn clk en out

* enable inverter
xenable_p en_b en ovdd ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives six small gates
xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet for a mid-rail trip

* strobe, high while en is high and clk is low
xnor_p1 evaluate_mid clk ovdd ovdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, so twice the inverter pfet
xnor_p2 evaluate en_b evaluate_mid ovdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
xnor_n1 evaluate clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one buffer gate load
xnor_n2 evaluate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xbuffer_p1 strobe_b evaluate ovdd ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage, drives the 3x stage
xbuffer_n1 strobe_b evaluate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet
xbuffer_p2 strobe strobe_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the latch tail and four reset gates in 0.1 ns
xbuffer_n2 strobe strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet

* bias
xbias_switch bias_top en_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 kohm, small against 64 kohm of resistor
xbias_r1 bias_top bias_1 vss sky130_fd_pr__res_high_po w=0.35 l=15 $ four of 15.9 kohm set 18 uA at tt
xbias_r2 bias_1 bias_2 vss sky130_fd_pr__res_high_po w=0.35 l=15 $ as above
xbias_r3 bias_2 bias_3 vss sky130_fd_pr__res_high_po w=0.35 l=15 $ as above
xbias_r4 bias_3 bias vss sky130_fd_pr__res_high_po w=0.35 l=15 $ as above
xbias_diode bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ half the tail, lvt for a low gate voltage at ss_cold
xbias_clamp bias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, holds the mirror off when disabled
xtail tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice the diode, 34 uA at tt, vdsat near 0.1 V leaves 0.14 V to spare at ss_cold

* input pair
* each side is four instances so that every device draws its own mismatch (drawn as one row A A B B B B A A)
xpair_p1 pre_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.75 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 7.5 um2, four a side give 30 um2 and 1.5 mV pair sigma
xpair_p2 pre_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.75 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as above
xpair_p3 pre_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.75 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as above
xpair_p4 pre_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.75 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as above
xpair_n1 pre_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.75 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as above
xpair_n2 pre_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.75 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as above
xpair_n3 pre_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.75 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as above
xpair_n4 pre_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.75 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as above

* pair loads
xload_n1 ovdd load_n vss sky130_fd_pr__res_high_po w=0.69 l=38.75 $ two of 18.8 kohm a side, gain 10 to 14 over corners; 0.69 um is a characterised width
xload_n2 load_n pre_n vss sky130_fd_pr__res_high_po w=0.69 l=38.75 $ as above
xload_p1 ovdd load_p vss sky130_fd_pr__res_high_po w=0.69 l=38.75 $ as above
xload_p2 load_p pre_p vss sky130_fd_pr__res_high_po w=0.69 l=38.75 $ as above

* strongarm latch
* the tail is narrow and long to slow the discharge, so that the input devices rather than the cross-coupled pair decide
xlatch_tail latch_tail strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ current-limited, see above
xlatch_in_a mid_a pre_p latch_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.8 mV sigma, 0.4 mV at the input after the preamp
xlatch_in_b mid_b pre_n latch_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xlatch_na latch_n latch_p mid_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.5 keeps the cross-coupled mismatch small
xlatch_nb latch_p latch_n mid_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
xlatch_pa latch_n latch_p ovdd ovdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
xlatch_pb latch_p latch_n ovdd ovdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
xreset_outer_a latch_n strobe ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, resets within the high half of clk
xreset_outer_b latch_p strobe ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xreset_inner_a mid_a strobe ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xreset_inner_b mid_b strobe ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above

* sr latch
xset_p set latch_n ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pfet puts the trip low, so set fires only once latch_n is well down
xset_n set latch_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the pfet, see above
xclear_p clear latch_p ovdd ovdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xset_p so both latch nodes see one load
xclear_n clear latch_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xset_n
* q is a three-input nor with en_b, so the latch rests at out = 0 while disabled
* and never sits at its metastable point drawing crowbar current
xq_p0 q_top en_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ third series pfet, as wide as the other two
xq_p1 q_mid clear q_top ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor gate, series pfets at twice the nfet
xq_p2 q q_b q_mid ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xq_n0 q en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, clears the latch while disabled
xq_n1 q clear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xq_n2 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xq_b_p1 q_b_mid set ovdd ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xq_p1
xq_b_p2 q_b q q_b_mid ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xq_p2
xq_b_n1 q_b set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xq_b_n2 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* output
xout_p out q_b ovdd ovdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a flip-flop input and its wire
xout_n out q_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

.ends rawl_comparator
