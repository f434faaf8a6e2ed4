Incremental gain at the ends of the output swing

.include ../spice/noa_vitals.spice
.include macro.inc
.include released.inc

* Drive through the electrodes
* Mirror the positive source onto the negative one, so that one sweep moves the
* differential input while the common mode stays put.
vcommon COMMON 0 0.2
vpositive SOURCEP COMMON dc 0
enegative SOURCEN COMMON SOURCEP COMMON -1
rpositive SOURCEP INP 10k
rnegative SOURCEN INN 11k

.control
set num_threads=1
save out ref common

* Sweep outwards from zero at both common modes
* Nest the common mode outside the differential sweep, so that 0.3 V starts from the
* converged 0.2 V point, and read the slope at +-15 mV differential, full signal plus
* 5 mV of offset: point 30 of the first pass and point 63 of the second.
dc vpositive 0 8m 0.25m vcommon 0.2 0.3 0.1
let slope = deriv(v(out) - v(ref)) / 2
dc vpositive 0 -8m -0.25m vcommon 0.2 0.3 0.1
let slope = deriv(v(out) - v(ref)) / 2

* Collect the four slopes
let gain_pos_200mv = dc1.slope[30]
let gain_neg_200mv = dc2.slope[30]
let gain_pos_300mv = dc1.slope[63]
let gain_neg_300mv = dc2.slope[63]
print gain_pos_200mv gain_neg_200mv gain_pos_300mv gain_neg_300mv

* Take the gain farthest from 20 V/V
let worst_vv = gain_pos_200mv
if abs(gain_neg_200mv - 20) > abs(worst_vv - 20)
  let worst_vv = gain_neg_200mv
end
if abs(gain_pos_300mv - 20) > abs(worst_vv - 20)
  let worst_vv = gain_pos_300mv
end
if abs(gain_neg_300mv - 20) > abs(worst_vv - 20)
  let worst_vv = gain_neg_300mv
end
print worst_vv
.endc

.end
