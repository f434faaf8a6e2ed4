Recovery from over-range steps at both gains

.include ../spice/noa_vitals.spice
.include macro.inc
.include released.inc

* Step the electrodes out of range and back
* Take +-200 mV at gain 20, twenty times the full-scale input, because at 50 mV the first stage
* still follows and only A3 rails. Take +-10 mV at gain 80, so that VA and VB swing 80 mV around
* the common mode.
* Hold each step for hold, then leave window for the recovery before the next step. Keep hold
* at least twice the time in which VA, VB and OUT settle on their railed values, because only
* then is the recovery independent of the hold: at typical and slow_hot they settled within
* 0.1 mV in at most 23 us at gain 20 and 91 us at gain 80, and holds of 100 us, 200 us and 1 ms
* gave the same recovery within 0.02 us. Keep the times in .control in step with hold and window.
.param half_step=100m hold=100u window=150u
vcommon COMMON 0 0.25
vpositive SOURCEP COMMON pwl(0 0 50u 0 51u {half_step} {50u+hold} {half_step} {51u+hold} 0
+ {50u+hold+window} 0 {51u+hold+window} {-half_step} {50u+2*hold+window} {-half_step} {51u+2*hold+window} 0)
vnegative SOURCEN COMMON pwl(0 0 50u 0 51u {-half_step} {50u+hold} {-half_step} {51u+hold} 0
+ {50u+hold+window} 0 {51u+hold+window} {half_step} {50u+2*hold+window} {half_step} {51u+2*hold+window} 0)
rpositive SOURCEP INP 10k
rnegative SOURCEN INN 11k

.control
set num_threads=1
save out ref xdut.va xdut.vb xdut.a3o

* Step at gain 20
* Take +200 mV from 50 us to 150 us and -200 mV from 300 us to 400 us.
tran 100n 550u

* Check that the stages rail
meas tran va_high max v(xdut.va) from=100u to=150u
meas tran vb_low min v(xdut.vb) from=100u to=150u
meas tran va_low min v(xdut.va) from=350u to=400u
meas tran vb_high max v(xdut.vb) from=350u to=400u
meas tran output_high max v(out) from=100u to=150u
meas tran output_low min v(out) from=350u to=400u

* Take the final values
let output = v(out) - v(ref)
meas tran final_positive find output at=299u
meas tran final_negative find output at=549u

* Check the sign through each over-range
* Skip the first 5 us of each step, in which OUT leaves REF.
meas tran least_positive min output from=55u to=150u
meas tran most_negative max output from=305u to=400u
let reversals = (least_positive le 0) + (most_negative ge 0)
print least_positive most_negative reversals

* Time each recovery to within 2 mV
* Zero each error outside its own window, so that the last crossing of 2 mV ends the recovery.
let window_positive = (time ge 150u) and (time le 299u)
let window_negative = (time ge 400u) and (time le 549u)
let error_positive = window_positive * abs(output - final_positive)
let error_negative = window_negative * abs(output - final_negative)
meas tran settled_positive when error_positive=2m cross=last
meas tran settled_negative when error_negative=2m cross=last

* Report both polarities and the slower one
let recovery_positive_us = 1e6 * (settled_positive - 150u)
let recovery_negative_us = 1e6 * (settled_negative - 400u)
let recovery_us = recovery_positive_us
if recovery_negative_us > recovery_positive_us
  let recovery_us = recovery_negative_us
end
print recovery_positive_us
print recovery_negative_us
print recovery_us

* Step at gain 80
* Take +10 mV from 50 us to 250 us and -10 mV from 450 us to 650 us.
alterparam half_step=5m
alterparam hold=200u
alterparam window=200u
alterparam gain_high=1
reset
tran 100n 850u

* Check that the stages rail at gain 80
meas tran va_high_high max v(xdut.va) from=150u to=250u
meas tran vb_low_high min v(xdut.vb) from=150u to=250u
meas tran va_low_high min v(xdut.va) from=550u to=650u
meas tran vb_high_high max v(xdut.vb) from=550u to=650u
meas tran output_high_high max v(out) from=150u to=250u
meas tran output_low_high min v(out) from=550u to=650u

* Take the final values
let output = v(out) - v(ref)
meas tran final_positive_high find output at=449u
meas tran final_negative_high find output at=849u

* Check the sign through each over-range at gain 80
meas tran least_positive_high min output from=55u to=250u
meas tran most_negative_high max output from=455u to=650u
let reversals_high = (least_positive_high le 0) + (most_negative_high ge 0)
print least_positive_high most_negative_high reversals_high

* Time each recovery to within 2 mV
* Zero each error outside its own window, so that the last crossing of 2 mV ends the recovery.
let window_positive_high = (time ge 250u) and (time le 449u)
let window_negative_high = (time ge 650u) and (time le 849u)
let error_positive_high = window_positive_high * abs(output - final_positive_high)
let error_negative_high = window_negative_high * abs(output - final_negative_high)
meas tran settled_positive_high when error_positive_high=2m cross=last
meas tran settled_negative_high when error_negative_high=2m cross=last

* Report both polarities and the slower one at gain 80
let recovery_positive_high_us = 1e6 * (settled_positive_high - 250u)
let recovery_negative_high_us = 1e6 * (settled_negative_high - 650u)
let recovery_high_us = recovery_positive_high_us
if recovery_negative_high_us > recovery_positive_high_us
  let recovery_high_us = recovery_negative_high_us
end
print recovery_positive_high_us
print recovery_negative_high_us
print recovery_high_us

* Take the slower gain and count every reversal
let overrange_recovery_us = tran1.recovery_us
if recovery_high_us > overrange_recovery_us
  let overrange_recovery_us = recovery_high_us
end
let overrange_reversal = tran1.reversals + reversals_high
print overrange_recovery_us
print overrange_reversal
.endc

.end
