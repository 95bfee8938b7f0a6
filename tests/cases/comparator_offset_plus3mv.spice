* stand-in comparator with a known input offset of +3 mV, 3 ns to a rising and 2 ns to a falling decision,
* for the offset deck's tests: out takes inp - inn > +3 mV at each falling clock edge

.subckt rawl_comparator ovdd vss inp inn clk en out
bdecide decide 0 v = u(v(inp) - v(inn) - (3m))*v(ovdd)
athreshold [decide clk] [decide_d clk_d] threshold
astrobe clk_d strobe_d invert
alatch decide_d strobe_d null null out_d null latch
aout [out_d] [out] level
.model threshold adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model latch d_dff(clk_delay=2n rise_delay=1n fall_delay=1p set_delay=1p reset_delay=1p ic=0)
.model level dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)
.ends rawl_comparator
