* stand-in driver units that never conduct, for the ron deck's tests

.subckt rawl_preplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
rleak out vss 1e15
.ends rawl_preplica

.subckt rawl_nreplica ovdd vss out onh on6 on5 on4 on3 on2 on1 on0
rleak out vss 1e15
.ends rawl_nreplica
