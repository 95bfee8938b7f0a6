* stand-in unit legs with the pull-down leg open: its finger is 1 Tohm
.subckt rawl_preplica_leg1 ovdd out gate
rfinger ovdd drain 6k
rpoly drain out 4k
.ends rawl_preplica_leg1

.subckt rawl_nreplica_leg1 out gate vss
rpoly out drain 9k
rfinger drain vss 1e12
.ends rawl_nreplica_leg1
