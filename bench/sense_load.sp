load capacitance of vsen and vrefs, small-signal at 1 MHz

vovdd ovdd 0 {vdd}
vhalf half 0 {vdd/2}

* sense cell alone, zq gate selected, ac on vsen
vpu1 pu1 0 {vdd}
vpd1 pd1 0 0
vzq1 zq1 0 {vdd/2}
vnpd1 npd1 0 {vdd}
vref1 vref1 0 {vdd/2}
vrefs1 vrefs1 0 {vdd/2}
vsen1 vsen1 0 dc {vdd/2} ac 1
xs1 ovdd 0 zq1 npd1 pu1 pd1 vsen1 vref1 vrefs1 rawl_sense

* sense cell alone, both selects low, ac on vsen
vzq2 zq2 0 {vdd/2}
vnpd2 npd2 0 {vdd}
vref2 vref2 0 {vdd/2}
vrefs2 vrefs2 0 {vdd/2}
vsen2 vsen2 0 dc {vdd/2} ac 1
xs2 ovdd 0 zq2 npd2 0 0 vsen2 vref2 vrefs2 rawl_sense

* sense cell alone, ac on vrefs
vpu3 pu3 0 {vdd}
vzq3 zq3 0 {vdd/2}
vnpd3 npd3 0 {vdd}
vref3 vref3 0 {vdd/2}
vsen3 vsen3 0 {vdd/2}
vrefs3 vrefs3 0 dc {vdd/2} ac 1
xs3 ovdd 0 zq3 npd3 pu3 0 vsen3 vref3 vrefs3 rawl_sense

* comparator alone, enabled, clk high (latch in reset), ac on inp
vinp4 inp4 0 dc {vdd/2} ac 1
ven en 0 {vdd}
vclkh clkh 0 {vdd}
xk4 ovdd 0 inp4 half clkh en out4 rawl_comparator
cout4 out4 0 6f

* the same with clk low
vinp5 inp5 0 dc {vdd/2} ac 1
xk5 ovdd 0 inp5 half 0 en out5 rawl_comparator
cout5 out5 0 6f

.control
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c_sense_selected_ff = -imag(i(vsen1))/w*1e15
let c_sense_deselected_ff = -imag(i(vsen2))/w*1e15
let c_sense_vrefs_ff = -imag(i(vrefs3))/w*1e15
let c_comparator_clk_high_ff = -imag(i(vinp4))/w*1e15
let c_comparator_clk_low_ff = -imag(i(vinp5))/w*1e15
print c_sense_selected_ff c_sense_deselected_ff c_sense_vrefs_ff
print c_comparator_clk_high_ff c_comparator_clk_low_ff
.endc
.end
