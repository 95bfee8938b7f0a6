rawl_comparator input-referred noise, preamplifier tracking with the latch in reset

* This is a small-signal estimate at the tracking operating point. ngspice has no periodic
* noise analysis, so the noise of the clocked latch and its decision are not part of it.

vovdd ovdd 0 {vdd}

* zq and ladder sources at OVDD/2, driven differentially from one noise input
vcommon common 0 {vdd/2}
vdifference difference 0 dc 0 ac 1
einp inp_source common difference 0 0.5
einn inn_source common difference 0 -0.5
rinp inp_source inp 120
cinp inp 0 3p
rinn inn_source inn 7k $ the ladder's two halves of 14 kohm in parallel

* clk held high keeps the latch in reset while the preamplifier tracks
vclk clock_source 0 {vdd}
rclk clock_source clk 50
ven enable_source 0 {vdd}
ren enable_source en 50

xcomparator ovdd 0 inp inn clk en out rawl_comparator
cout out 0 6f

* one pair load alone, for its resistance and for whether the kit gives it thermal noise
iprobe 0 probe dc 10u ac 1
xprobe probe 0 0 sky130_fd_pr__res_high_po w=0.69 l=38.75

* circuit temperature as a voltage
bthermometer celsius 0 v=temper

.control
* vectors made before the first run stay in the constant plot, where later runs still see them
* comparisons are written gt and lt, because > and < redirect output in a control block
let boltzmann = 1.380649e-23
let load_ohm = 0
let kelvin = 0
let kit_noise_ratio = 0
let preamp_gain = 0
let noise_bandwidth_mhz = 0
let output_noise = 0
let source_noise = 0
let last = 0

op
let load_ohm = v(probe)/10u
let kelvin = v(celsius) + 273.15

* probe noise against 4kTR, near 1 if the kit's resistor is noisy and near 0 if not
noise v(probe) iprobe dec 1 1k 10k
setplot previous
let kit_noise_ratio = onoise_spectrum[0]^2/(4*boltzmann*kelvin*load_ohm)

* preamplifier output noise, 1 kHz to 10 GHz, with the summary of every source
noise v(xcomparator.pre_p, xcomparator.pre_n) vdifference dec 20 1k 10g 1
let output_noise = onoise_total
let source_noise = sqrt(onoise_total_rinp^2 + onoise_total_rinn^2)

* gain and noise bandwidth from the spectra, whose ratio is the gain at each frequency
setplot previous
let shape = (onoise_spectrum/inoise_spectrum)^2
let area = integ(shape)
let last = length(shape) - 1
let preamp_gain = sqrt(shape[0])
let bandwidth = area[last]/shape[0]
let noise_bandwidth_mhz = bandwidth/1e6
print preamp_gain
print noise_bandwidth_mhz
print load_ohm

* comparator alone, the bench's source resistors taken out, referred to the input by the gain at 1 kHz
let input_noise_uv = 1e6*sqrt(output_noise^2 - source_noise^2)/preamp_gain
let source_noise_uv = 1e6*source_noise/preamp_gain
print input_noise_uv
print source_noise_uv

* four loads of 4kTR each, seen through the gain over the noise bandwidth
* this equals 4kTR per load over gm^2 (2R)^2, with gm = gain/(2R) the transconductance of one side of the pair
let pair_gm_us = 1e6*preamp_gain/(2*load_ohm)
let load_noise_uv = 1e6*sqrt(4*4*boltzmann*kelvin*load_ohm*bandwidth)/preamp_gain
print pair_gm_us
print load_noise_uv
print kit_noise_ratio

* the loads are added by hand only where the kit leaves them noiseless, to count them once
if kit_noise_ratio lt 0.05
  let total_noise_uv = sqrt(input_noise_uv^2 + load_noise_uv^2)
  print total_noise_uv
else
  if abs(kit_noise_ratio - 1) lt 0.05
    let total_noise_uv = input_noise_uv
    print total_noise_uv
  else
    echo total_noise_uv = failed, the kit resistor's noise is neither 4kTR nor zero
  end
end
.endc
.end
