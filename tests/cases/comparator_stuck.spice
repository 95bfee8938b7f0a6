* stand-in comparator that never decides: out stays low whatever the inputs,
* for the offset deck's tests, which must then report no figure

.subckt rawl_comparator ovdd vss inp inn clk en out
rout out vss 1k
.ends rawl_comparator
