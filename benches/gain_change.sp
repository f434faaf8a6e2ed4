Gain change after READY, both directions

.include ../spice/noa_vitals.spice
.include macro.inc
.include cosim.inc

* Wake at gain 20, then change the gain twice
* Hold PD low for 1 us first, because d_cosim never sees a value at time zero.
vpd PD 0 pwl(0 0 1u 0 1.1u {vdd} 10u {vdd} 10.1u 0)
vgain GAIN 0 pwl(0 0 50u 0 50.1u {vdd} 120u {vdd} 120.1u 0)

* Clock the wake-up and each change, stopping after READY
vclockfirst CLK CLOCKSECOND pulse(0 {vdd} 10.5u 10n 10n 490n 1u 40)
vclocksecond CLOCKSECOND CLOCKTHIRD pulse(0 {vdd} 50.5u 10n 10n 490n 1u 40)
vclockthird CLOCKTHIRD 0 pulse(0 {vdd} 120.5u 10n 10n 490n 1u 40)

* Bias the inputs as the user does
vbias BIAS 0 0.25
rbiaspositive INP BIAS 10meg
rbiasnegative INN BIAS 10meg

* Start the inputs at the bias
* Set the inputs near 0.25 V before the operating point, because gmin stepping pulls
* these 10 MOhm nodes to ground. The inputs have one solution: 10 MOhm against a gate
* current below 2.5 nA moves them by at most 25 mV.
.nodeset v(inp)=0.25 v(inn)=0.25

* Couple the electrodes
* Step them to 2.5 mV differential in power-down, so that OUT - REF is 50 mV at gain 20 and 200 mV at gain 80.
cpositive COUPLEP INP 32n
cnegative COUPLEN INN 32n
rpositive SOURCEP COUPLEP 10k
rnegative SOURCEN COUPLEN 11k
vpositive SOURCEP 0 pwl(0 0 5u 0 5.1u 1.25m)
vnegative SOURCEN 0 pwl(0 0 5u 0 5.1u -1.25m)

.control
set num_threads=1
save out ref ready half vdd xdut.clamp gainq
tran 20n 190u

* Time the wake-up
meas tran wake_ready_at when v(ready)=v(half) rise=1 td=10.1u
let wake_ready_us = 1e6 * (wake_ready_at - 10.05e-6)
print wake_ready_us

* Time the change to gain 80
meas tran supply_level find v(vdd) at=1u
meas tran ready_after_rise find v(ready) at=50.3u
meas tran taps_high_at when v(gainq)=v(half) rise=1 td=50.1u
meas tran rise_ready_at when v(ready)=v(half) rise=1 td=50.1u
meas tran rise_out_ready find v(out) when v(ready)=v(half) rise=1 td=50.1u
meas tran rise_ref_final find v(ref) at=119u
meas tran rise_out_final find v(out) at=119u

* Time the change back to gain 20
meas tran ready_after_fall find v(ready) at=120.3u
meas tran taps_low_at when v(gainq)=v(half) fall=1 td=120.1u
meas tran fall_ready_at when v(ready)=v(half) rise=1 td=120.1u
meas tran fall_out_ready find v(out) when v(ready)=v(half) rise=1 td=120.1u
meas tran fall_ref_final find v(ref) at=189u
meas tran fall_out_final find v(out) at=189u

* Report each change
let ready_drop_ratio_rise = ready_after_rise / supply_level
let ready_drop_ratio_fall = ready_after_fall / supply_level
let taps_us_rise = 1e6 * (taps_high_at - 50.05e-6)
let taps_us_fall = 1e6 * (taps_low_at - 120.05e-6)
let time_us_rise = 1e6 * (rise_ready_at - 50.05e-6)
let time_us_fall = 1e6 * (fall_ready_at - 120.05e-6)
let error_mv_rise = 1000 * abs(rise_out_ready - rise_out_final)
let error_mv_fall = 1000 * abs(fall_out_ready - fall_out_final)
let gain_80_output_mv = 1000 * (rise_out_final - rise_ref_final)
let gain_20_output_mv = 1000 * (fall_out_final - fall_ref_final)
print ready_drop_ratio_rise ready_drop_ratio_fall
print taps_us_rise taps_us_fall
print time_us_rise time_us_fall
print error_mv_rise error_mv_fall
print gain_80_output_mv gain_20_output_mv

* Take the worse change
let time_us = time_us_rise
if time_us_fall > time_us_rise
  let time_us = time_us_fall
end
let error_mv = error_mv_rise
if error_mv_fall > error_mv_rise
  let error_mv = error_mv_fall
end
print time_us
print error_mv
.endc

.end
