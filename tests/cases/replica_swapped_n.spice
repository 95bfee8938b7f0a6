* the stand-ins of replica_known.spice with codes 20 and 21 of the pull-down exchanged

.subckt rawl_preplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
bcode code 0 v = 32*u(v(on5) - v(ovdd)/2) + 16*u(v(on4) - v(ovdd)/2) + 8*u(v(on3) - v(ovdd)/2)
+ + 4*u(v(on2) - v(ovdd)/2) + 2*u(v(on1) - v(ovdd)/2) + u(v(on0) - v(ovdd)/2)
bswap legs 0 v = v(code)
bpull ovdd out i = v(ovdd, out)*u(v(on6) - v(ovdd)/2)*(2.5m + 0.1m*(v(legs) + 0.5*u(v(onh) - v(ovdd)/2)))
.ends rawl_preplica

.subckt rawl_nreplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
bcode code 0 v = 32*u(v(on5) - v(ovdd)/2) + 16*u(v(on4) - v(ovdd)/2) + 8*u(v(on3) - v(ovdd)/2)
+ + 4*u(v(on2) - v(ovdd)/2) + 2*u(v(on1) - v(ovdd)/2) + u(v(on0) - v(ovdd)/2)
* codes 20 and 21 exchanged
bswap legs 0 v = v(code) + u(v(code) - 19.5)*u(20.5 - v(code)) - u(v(code) - 20.5)*u(21.5 - v(code))
bpull out vss i = v(out, vss)*u(v(on6) - v(ovdd)/2)*(2.0m + 0.05m*(v(legs) + 0.5*u(v(onh) - v(ovdd)/2)))
.ends rawl_nreplica
