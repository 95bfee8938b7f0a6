.subckt rawl_no_value vss zq vsen
Cw0 zq vss 7.0138e-16
Cw1 zq vsen
.ends rawl_no_value
