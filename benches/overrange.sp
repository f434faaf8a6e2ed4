Recovery from over-range steps at both gains

.include ../spice/noa_vitals.spice
.include macro.inc
.include released.inc

* Step the electrodes out of range and back
* Drive +200 mV from 0.05 ms to 1.05 ms and -200 mV from 1.45 ms to 2.45 ms. Take twenty times the
* full-scale input, because at 50 mV the first stage still follows and only A3 rails.
* Repeat at gain 80 with +-10 mV, so that VA and VB swing 80 mV around the common mode.
.param half_step=100m
vcommon COMMON 0 0.25
vpositive SOURCEP COMMON pwl(0 0 50u 0 51u {half_step} 1050u {half_step} 1051u 0 1450u 0 1451u {-half_step} 2450u {-half_step} 2451u 0)
vnegative SOURCEN COMMON pwl(0 0 50u 0 51u {-half_step} 1050u {-half_step} 1051u 0 1450u 0 1451u {half_step} 2450u {half_step} 2451u 0)
rpositive SOURCEP INP 10k
rnegative SOURCEN INN 11k

.control
set num_threads=1
save out ref xdut.va xdut.vb xdut.a3o
tran 100n 2.85m

* Check that the stages rail
meas tran va_high max v(xdut.va) from=550u to=1050u
meas tran vb_low min v(xdut.vb) from=550u to=1050u
meas tran va_low min v(xdut.va) from=1950u to=2450u
meas tran vb_high max v(xdut.vb) from=1950u to=2450u
meas tran output_high max v(out) from=550u to=1050u
meas tran output_low min v(out) from=1950u to=2450u

* Take the final values
let output = v(out) - v(ref)
meas tran final_positive find output at=1449u
meas tran final_negative find output at=2849u

* Time each recovery to within 2 mV
* Zero each error outside its own window, so that the last crossing of 2 mV ends the recovery.
let window_positive = (time ge 1050u) and (time le 1449u)
let window_negative = (time ge 2450u) and (time le 2849u)
let error_positive = window_positive * abs(output - final_positive)
let error_negative = window_negative * abs(output - final_negative)
meas tran settled_positive when error_positive=2m cross=last
meas tran settled_negative when error_negative=2m cross=last

* Report both polarities and the slower one
let recovery_positive_us = 1e6 * (settled_positive - 1050u)
let recovery_negative_us = 1e6 * (settled_negative - 2450u)
let recovery_us = recovery_positive_us
if recovery_negative_us > recovery_positive_us
  let recovery_us = recovery_negative_us
end
print recovery_positive_us
print recovery_negative_us
print recovery_us

* Repeat at gain 80
alterparam half_step=5m
alterparam gain_high=1
reset
tran 100n 2.85m

* Check that the stages rail at gain 80
meas tran va_high_high max v(xdut.va) from=550u to=1050u
meas tran vb_low_high min v(xdut.vb) from=550u to=1050u
meas tran va_low_high min v(xdut.va) from=1950u to=2450u
meas tran vb_high_high max v(xdut.vb) from=1950u to=2450u
meas tran output_high_high max v(out) from=550u to=1050u
meas tran output_low_high min v(out) from=1950u to=2450u

* Take the final values
let output = v(out) - v(ref)
meas tran final_positive_high find output at=1449u
meas tran final_negative_high find output at=2849u

* Check the sign through each over-range at gain 80
meas tran least_positive_high min output from=60u to=1050u
meas tran most_negative_high max output from=1460u to=2450u
let reversals_high = (least_positive_high le 0) + (most_negative_high ge 0)
print least_positive_high most_negative_high reversals_high

* Time each recovery to within 2 mV
* Zero each error outside its own window, so that the last crossing of 2 mV ends the recovery.
let window_positive_high = (time ge 1050u) and (time le 1449u)
let window_negative_high = (time ge 2450u) and (time le 2849u)
let error_positive_high = window_positive_high * abs(output - final_positive_high)
let error_negative_high = window_negative_high * abs(output - final_negative_high)
meas tran settled_positive_high when error_positive_high=2m cross=last
meas tran settled_negative_high when error_negative_high=2m cross=last

* Report both polarities and the slower one at gain 80
let recovery_positive_high_us = 1e6 * (settled_positive_high - 1050u)
let recovery_negative_high_us = 1e6 * (settled_negative_high - 2450u)
let recovery_high_us = recovery_positive_high_us
if recovery_negative_high_us > recovery_positive_high_us
  let recovery_high_us = recovery_negative_high_us
end
print recovery_positive_high_us
print recovery_negative_high_us
print recovery_high_us
.endc

.end
