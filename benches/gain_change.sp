Gain change after READY, both directions and both polarities

.include ../spice/noa_vitals.spice
.include macro.inc
.include cosim.inc

* Wake at gain 20, then change the gain four times
* Hold PD low for 1 us first, because d_cosim never sees a value at time zero.
vpd PD 0 pwl(0 0 1u 0 1.1u {vdd} 10u {vdd} 10.1u 0)
vgain GAIN 0 pwl(0 0 50u 0 50.1u {vdd} 120u {vdd} 120.1u 0 200u 0 200.1u {vdd} 270u {vdd} 270.1u 0)

* Clock the wake-up and each change, stopping after READY
vclockfirst CLK CLOCKSECOND pulse(0 {vdd} 10.5u 10n 10n 490n 1u 40)
vclocksecond CLOCKSECOND CLOCKTHIRD pulse(0 {vdd} 50.5u 10n 10n 490n 1u 40)
vclockthird CLOCKTHIRD CLOCKFOURTH pulse(0 {vdd} 120.5u 10n 10n 490n 1u 40)
vclockfourth CLOCKFOURTH CLOCKFIFTH pulse(0 {vdd} 200.5u 10n 10n 490n 1u 40)
vclockfifth CLOCKFIFTH 0 pulse(0 {vdd} 270.5u 10n 10n 490n 1u 40)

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
* Step them to +3.75 mV differential in power-down, the whole input range at gain 80, so that
* OUT - REF is 75 mV at gain 20 and 300 mV at gain 80. Step them to -3.75 mV at gain 20 between
* the two pairs of changes. The 0.32 s coupling time constant takes 0.1 % of a step in 300 us.
cpositive COUPLEP INP 32n
cnegative COUPLEN INN 32n
rpositive SOURCEP COUPLEP 10k
rnegative SOURCEN COUPLEN 11k
vpositive SOURCEP 0 pwl(0 0 5u 0 5.1u 1.875m 190u 1.875m 190.1u -1.875m)
vnegative SOURCEN 0 pwl(0 0 5u 0 5.1u -1.875m 190u -1.875m 190.1u 1.875m)

.control
set num_threads=1
save out ref ready half vdd xdut.clamp gainq
tran 20n 340u

* Time the wake-up
meas tran wake_ready_at when v(ready)=v(half) rise=1 td=10.1u
let wake_ready_us = 1e6 * (wake_ready_at - 10.05e-6)
print wake_ready_us

* Time the change to gain 80 at +3.75 mV
meas tran supply_level find v(vdd) at=1u
meas tran ready_after_rise_positive find v(ready) at=50.3u
meas tran taps_high_positive_at when v(gainq)=v(half) rise=1 td=50.1u
meas tran rise_positive_ready_at when v(ready)=v(half) rise=1 td=50.1u
meas tran rise_positive_out_ready find v(out) when v(ready)=v(half) rise=1 td=50.1u
meas tran rise_positive_ref_final find v(ref) at=119u
meas tran rise_positive_out_final find v(out) at=119u

* Time the change back to gain 20 at +3.75 mV
meas tran ready_after_fall_positive find v(ready) at=120.3u
meas tran taps_low_positive_at when v(gainq)=v(half) fall=1 td=120.1u
meas tran fall_positive_ready_at when v(ready)=v(half) rise=1 td=120.1u
meas tran fall_positive_out_ready find v(out) when v(ready)=v(half) rise=1 td=120.1u
meas tran fall_positive_ref_final find v(ref) at=189u
meas tran fall_positive_out_final find v(out) at=189u

* Time the change to gain 80 at -3.75 mV
meas tran ready_after_rise_negative find v(ready) at=200.3u
meas tran taps_high_negative_at when v(gainq)=v(half) rise=1 td=200.1u
meas tran rise_negative_ready_at when v(ready)=v(half) rise=1 td=200.1u
meas tran rise_negative_out_ready find v(out) when v(ready)=v(half) rise=1 td=200.1u
meas tran rise_negative_ref_final find v(ref) at=269u
meas tran rise_negative_out_final find v(out) at=269u

* Time the change back to gain 20 at -3.75 mV
meas tran ready_after_fall_negative find v(ready) at=270.3u
meas tran taps_low_negative_at when v(gainq)=v(half) fall=1 td=270.1u
meas tran fall_negative_ready_at when v(ready)=v(half) rise=1 td=270.1u
meas tran fall_negative_out_ready find v(out) when v(ready)=v(half) rise=1 td=270.1u
meas tran fall_negative_ref_final find v(ref) at=339u
meas tran fall_negative_out_final find v(out) at=339u

* Report each change at +3.75 mV
let ready_drop_ratio_rise_positive = ready_after_rise_positive / supply_level
let ready_drop_ratio_fall_positive = ready_after_fall_positive / supply_level
let taps_us_rise_positive = 1e6 * (taps_high_positive_at - 50.05e-6)
let taps_us_fall_positive = 1e6 * (taps_low_positive_at - 120.05e-6)
let time_us_rise_positive = 1e6 * (rise_positive_ready_at - 50.05e-6)
let time_us_fall_positive = 1e6 * (fall_positive_ready_at - 120.05e-6)
let error_mv_rise_positive = 1000 * abs(rise_positive_out_ready - rise_positive_out_final)
let error_mv_fall_positive = 1000 * abs(fall_positive_out_ready - fall_positive_out_final)
let gain_80_output_positive_mv = 1000 * (rise_positive_out_final - rise_positive_ref_final)
let gain_20_output_positive_mv = 1000 * (fall_positive_out_final - fall_positive_ref_final)
print ready_drop_ratio_rise_positive ready_drop_ratio_fall_positive
print taps_us_rise_positive taps_us_fall_positive
print time_us_rise_positive time_us_fall_positive
print error_mv_rise_positive error_mv_fall_positive
print gain_80_output_positive_mv gain_20_output_positive_mv

* Report each change at -3.75 mV
let ready_drop_ratio_rise_negative = ready_after_rise_negative / supply_level
let ready_drop_ratio_fall_negative = ready_after_fall_negative / supply_level
let taps_us_rise_negative = 1e6 * (taps_high_negative_at - 200.05e-6)
let taps_us_fall_negative = 1e6 * (taps_low_negative_at - 270.05e-6)
let time_us_rise_negative = 1e6 * (rise_negative_ready_at - 200.05e-6)
let time_us_fall_negative = 1e6 * (fall_negative_ready_at - 270.05e-6)
let error_mv_rise_negative = 1000 * abs(rise_negative_out_ready - rise_negative_out_final)
let error_mv_fall_negative = 1000 * abs(fall_negative_out_ready - fall_negative_out_final)
let gain_80_output_negative_mv = 1000 * (rise_negative_out_final - rise_negative_ref_final)
let gain_20_output_negative_mv = 1000 * (fall_negative_out_final - fall_negative_ref_final)
print ready_drop_ratio_rise_negative ready_drop_ratio_fall_negative
print taps_us_rise_negative taps_us_fall_negative
print time_us_rise_negative time_us_fall_negative
print error_mv_rise_negative error_mv_fall_negative
print gain_80_output_negative_mv gain_20_output_negative_mv

* Take the worst of the four changes
let time_us = time_us_rise_positive
if time_us_fall_positive > time_us
  let time_us = time_us_fall_positive
end
if time_us_rise_negative > time_us
  let time_us = time_us_rise_negative
end
if time_us_fall_negative > time_us
  let time_us = time_us_fall_negative
end
let error_mv = error_mv_rise_positive
if error_mv_fall_positive > error_mv
  let error_mv = error_mv_fall_positive
end
if error_mv_rise_negative > error_mv
  let error_mv = error_mv_rise_negative
end
if error_mv_fall_negative > error_mv
  let error_mv = error_mv_fall_negative
end
print time_us
print error_mv
.endc

.end
