* stand-in driver units whose conductance moves with the output voltage, for the ron deck's tests
* G(c) = gm + (c + h/2) gu while on6 is high, times 1 + VOUT/(2 OVDD) for the pull-up and
* 1.5 - VOUT/(2 OVDD) for the pull-down
* pull-up: 400 ohm main, 0.1 mS unit; pull-down: 500 ohm main, 0.05 mS unit

.subckt rawl_preplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
bcode code 0 v = 32*u(v(on5) - v(ovdd)/2) + 16*u(v(on4) - v(ovdd)/2) + 8*u(v(on3) - v(ovdd)/2)
+ + 4*u(v(on2) - v(ovdd)/2) + 2*u(v(on1) - v(ovdd)/2) + u(v(on0) - v(ovdd)/2)
bpull ovdd out i = v(ovdd, out)*u(v(on6) - v(ovdd)/2)*(2.5m + 0.1m*(v(code) + 0.5*u(v(onh) - v(ovdd)/2)))
+ *(1 + 0.5*v(out)/v(ovdd))
.ends rawl_preplica

.subckt rawl_nreplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
bcode code 0 v = 32*u(v(on5) - v(ovdd)/2) + 16*u(v(on4) - v(ovdd)/2) + 8*u(v(on3) - v(ovdd)/2)
+ + 4*u(v(on2) - v(ovdd)/2) + 2*u(v(on1) - v(ovdd)/2) + u(v(on0) - v(ovdd)/2)
bpull out vss i = v(out, vss)*u(v(on6) - v(ovdd)/2)*(2.0m + 0.05m*(v(code) + 0.5*u(v(onh) - v(ovdd)/2)))
+ *(1.5 - 0.5*v(out)/v(ovdd))
.ends rawl_nreplica
