.subckt rawl_garbled vss zq vsen
X0 vsen vss zq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 zq vss 7.0138e-16
Cw1 zq vsen 1.5e-1.5
.ends rawl_garbled
