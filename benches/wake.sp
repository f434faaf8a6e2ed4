Wake-up at +15 mV and -15 mV

.include ../spice/noa_vitals.spice
.include macro.inc
.include cosim.inc

* Hold gain 20
vgain GAIN 0 0

* Toggle PD for two wake-ups
* Hold PD low for 1 us first, because d_cosim never sees a value at time zero.
vpd PD 0 pwl(0 0 1u 0 1.1u {vdd} 20u {vdd} 20.1u 0 100u 0 100.1u {vdd} 130u {vdd} 130.1u 0)

* Clock each wake-up, stopping after READY
vclockfirst CLK CLOCKSECOND pulse(0 {vdd} 20.5u 10n 10n 490n 1u 40)
vclocksecond CLOCKSECOND 0 pulse(0 {vdd} 130.5u 10n 10n 490n 1u 40)

* Bias the inputs as the user does
vbias BIAS 0 0.25
rbiaspositive INP BIAS 10meg
rbiasnegative INN BIAS 10meg

* Start the inputs at the bias
* Set the inputs near 0.25 V before the operating point, because gmin stepping pulls
* these 10 MOhm nodes to ground and at sf, 0 C it then fails to converge. The inputs
* have one solution: 10 MOhm against a gate current below 2.5 nA moves them by at
* most 25 mV, and that current changes little over the range.
.nodeset v(inp)=0.25 v(inn)=0.25

* Couple the electrodes
* Step the electrodes to +15 mV during the first power-down and to -15 mV during the second.
cpositive COUPLEP INP 32n
cnegative COUPLEN INN 32n
rpositive SOURCEP COUPLEP 10k
rnegative SOURCEN COUPLEN 11k
vpositive SOURCEP 0 pwl(0 0 10u 0 10.1u 7.5m 110u 7.5m 110.1u -7.5m)
vnegative SOURCEN 0 pwl(0 0 10u 0 10.1u -7.5m 110u -7.5m 110.1u 7.5m)

.control
set num_threads=1
save out ref ready half vdd xdut.clamp
tran 20n 210u

* Time the first wake-up
meas tran supply_level find v(vdd) at=1u
meas tran clamp_held_1 find v(xdut.clamp) at=19.9u
meas tran release_at_1 when v(xdut.clamp)=v(half) fall=1 td=20.1u
meas tran ready_at_1 when v(ready)=v(half) rise=1 td=20.1u
meas tran out_ready_1 find v(out) when v(ready)=v(half) rise=1 td=20.1u
meas tran out_final_1 find v(out) at=99u
meas tran ref_clamp_1 find v(ref) at=40.05u
meas tran ref_release_1 find v(ref) when v(xdut.clamp)=v(half) fall=1 td=20.1u
meas tran ref_final_1 find v(ref) at=99u

* Time the second wake-up
meas tran clamp_held_2 find v(xdut.clamp) at=129.9u
meas tran release_at_2 when v(xdut.clamp)=v(half) fall=1 td=130.1u
meas tran ready_at_2 when v(ready)=v(half) rise=1 td=130.1u
meas tran out_ready_2 find v(out) when v(ready)=v(half) rise=1 td=130.1u
meas tran out_final_2 find v(out) at=209u
meas tran ref_clamp_2 find v(ref) at=150.05u
meas tran ref_release_2 find v(ref) when v(xdut.clamp)=v(half) fall=1 td=130.1u
meas tran ref_final_2 find v(ref) at=209u

* Report each wake-up
let ready_us_1 = 1e6 * (ready_at_1 - 20.05e-6)
let ready_us_2 = 1e6 * (ready_at_2 - 130.05e-6)
let interval_us_1 = 1e6 * (ready_at_1 - release_at_1)
let interval_us_2 = 1e6 * (ready_at_2 - release_at_2)
let error_mv_1 = 1000 * abs(out_ready_1 - out_final_1)
let error_mv_2 = 1000 * abs(out_ready_2 - out_final_2)
let ref_clamp_error_mv_1 = 1000 * abs(ref_clamp_1 - ref_final_1)
let ref_clamp_error_mv_2 = 1000 * abs(ref_clamp_2 - ref_final_2)
let ref_release_error_mv_1 = 1000 * abs(ref_release_1 - ref_final_1)
let ref_release_error_mv_2 = 1000 * abs(ref_release_2 - ref_final_2)
let clamp_held_ratio_1 = clamp_held_1 / supply_level
let clamp_held_ratio_2 = clamp_held_2 / supply_level
print ready_us_1
print ready_us_2
print interval_us_1
print interval_us_2
print error_mv_1
print error_mv_2
print ref_clamp_error_mv_1
print ref_clamp_error_mv_2
print ref_release_error_mv_1
print ref_release_error_mv_2
print clamp_held_ratio_1
print clamp_held_ratio_2

* Take the worse wake-up
let ready_us = ready_us_1
if ready_us_2 > ready_us_1
  let ready_us = ready_us_2
end
let error_mv = error_mv_1
if error_mv_2 > error_mv_1
  let error_mv = error_mv_2
end
print ready_us
print error_mv
.endc

.end
