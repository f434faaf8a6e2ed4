Wake-up record for the datasheet

.include ../spice/noa_vitals.spice
.include macro.inc
.include cosim.inc

* Hold gain 20
vgain GAIN 0 0

* Wake the macro once
* Hold PD low for 1 us first, because d_cosim never sees a value at time zero.
vpd PD 0 pwl(0 0 1u 0 1.1u {vdd} 20u {vdd} 20.1u 0)
vclock CLK 0 pulse(0 {vdd} 20.5u 10n 10n 490n 1u 40)

* Bias the inputs as the user does
vbias BIAS 0 0.25
rbiaspositive INP BIAS 10meg
rbiasnegative INN BIAS 10meg

* Start the inputs at the bias
* Set the inputs near 0.25 V before the operating point, because gmin stepping pulls
* these 10 MOhm nodes to ground.
.nodeset v(inp)=0.25 v(inn)=0.25

* Couple the electrodes
* Step the electrodes to +10 mV, the full-scale input, during power-down.
cpositive COUPLEP INP 32n
cnegative COUPLEN INN 32n
rpositive SOURCEP COUPLEP 10k
rnegative SOURCEN COUPLEN 11k
vpositive SOURCEP 0 pwl(0 0 10u 0 10.1u 5m)
vnegative SOURCEN 0 pwl(0 0 10u 0 10.1u -5m)

.control
set num_threads=1
save out ref ready half vdd pd xdut.clamp
tran 20n 70u

* Time the wake-up
meas tran ready_at when v(ready)=v(half) rise=1 td=20.1u
let ready_us = 1e6 * (ready_at - 20.05e-6)
print ready_us

* Write the record for the plots
linearize pd out ref xdut.clamp ready
wrdata wake_record.txt pd out ref xdut.clamp ready
echo "wake_record: wrote wake_record.txt"
.endc

.end
