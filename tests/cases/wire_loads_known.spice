* zq: 1.5 + 2.5 + 10 = 14 fF, its capacitor to itself left out; vsen: 2.5 + 4 = 6.5 fF; npd only on devices, 0 fF
.subckt rawl_known ovdd vss zq npd
+ vsen sense_pu
X0 vsen sense_pu zq vss sky130_fd_pr__nfet_01v8_lvt ad=2.64 pd=9.32 as=2.64 ps=9.32 w=4 l=0.15
X1 npd sense_pu vsen vss sky130_fd_pr__nfet_01v8_lvt ad=2.64 pd=9.32
+ as=2.64 ps=9.32 w=4 l=0.15
M2 vsen ovdd vss vss nfet w=1 l=1
R3 zq vsen 100
C0 zq vss 1.5f
C1 zq vsen 2.5f
C2 vss zq 10f
C3 vsen ovdd 4f
C4 zq zq 7f
.ends rawl_known
