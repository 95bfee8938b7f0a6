* stand-in unit legs: the pull-up a 6 kohm finger and a 4 kohm poly, the pull-down a 3 kohm finger
* and a 9 kohm poly, each poly on the drain side as in the cells
.subckt rawl_preplica_leg1 ovdd out gate
rfinger ovdd drain 6k
rpoly drain out 4k
.ends rawl_preplica_leg1

.subckt rawl_nreplica_leg1 out gate vss
rpoly out drain 9k
rfinger drain vss 3k
.ends rawl_nreplica_leg1
