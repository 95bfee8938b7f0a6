* zq: 0.70138 + 1.5 + 2 + 2 = 6.20138 fF; vsen: 1.5 + 3.2 = 4.7 fF, since SPICE reads a trailing F as femto
.subckt rawl_units vss zq vsen
X0 vsen vss zq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 zq vss 7.0138e-16
Cw1 zq vsen 1.5fF
Cw2 zq vss 0.002p
Cw3 vss zq 2E-15
Cw4 vsen vss 3.2F
.ends rawl_units
