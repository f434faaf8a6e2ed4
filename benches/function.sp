Full-scale function after wake-up

.include ../spice/noa_vitals.spice
.include macro.inc
.include cosim.inc

* Hold gain 20
vgain GAIN 0 0

* Wake the macro
* Hold PD low for 1 us first, because d_cosim never sees a value at time zero.
vpd PD 0 pwl(0 0 1u 0 1.1u {vdd} 20u {vdd} 20.1u 0)
vclock CLK 0 pulse(0 {vdd} 20.5u 10n 10n 490n 1u 40)

* Drive 10 mV at 1 kHz after READY
* Set the common mode to 0.3 V, the top of the input range.
vcommon COMMON 0 0.3
vpositive SOURCEP COMMON sin(0 5m 1k 60u)
vnegative SOURCEN COMMON sin(0 -5m 1k 60u)
rpositive SOURCEP INP 10k
rnegative SOURCEN INN 11k

.control
set num_threads=1
save out ref sourcep sourcen common
tran 1u 2.31m 0.31m

* Write the record for the fit
linearize
let output = v(out) - v(ref)
let stimulus = v(sourcep) - v(sourcen)
let common_mode = v(common)
wrdata function.txt output stimulus common_mode
echo "function: wrote function.txt"
.endc

.end
