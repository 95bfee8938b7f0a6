* stand-in unit legs with no drain node between finger and poly, 10 kohm and 12 kohm
.subckt rawl_preplica_leg1 ovdd out gate
rfinger ovdd out 10k
.ends rawl_preplica_leg1
.subckt rawl_nreplica_leg1 out gate vss
rfinger out vss 12k
.ends rawl_nreplica_leg1
