Incremental gain at the ends of the output swing at both gains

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
save out ref
let supply = @vsupply[dc]

* Sweep outwards from zero at gain 20
* Read the slope at +-15 mV differential, full signal plus 5 mV of offset (point 30).
dc vpositive 0 8m 0.25m
let slope = deriv(v(out) - v(ref)) / 2
dc vpositive 0 -8m -0.25m
let slope = deriv(v(out) - v(ref)) / 2
alter @vcommon[dc] = 0.3
dc vpositive 0 8m 0.25m
let slope = deriv(v(out) - v(ref)) / 2
dc vpositive 0 -8m -0.25m
let slope = deriv(v(out) - v(ref)) / 2
let gain_pos_200mv = dc1.slope[30]
let gain_neg_200mv = dc2.slope[30]
let gain_pos_300mv = dc3.slope[30]
let gain_neg_300mv = dc4.slope[30]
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

* Sweep outwards from zero at gain 80
* Read the slope at +-3.75 mV differential, OUT - REF at +-0.3 V (point 30).
alter @vgainq[dc] = supply
alter @vcommon[dc] = 0.2
dc vpositive 0 2m 62.5u
let slope = deriv(v(out) - v(ref)) / 2
dc vpositive 0 -2m -62.5u
let slope = deriv(v(out) - v(ref)) / 2
alter @vcommon[dc] = 0.3
dc vpositive 0 2m 62.5u
let slope = deriv(v(out) - v(ref)) / 2
dc vpositive 0 -2m -62.5u
let slope = deriv(v(out) - v(ref)) / 2
let gain_high_pos_200mv = dc5.slope[30]
let gain_high_neg_200mv = dc6.slope[30]
let gain_high_pos_300mv = dc7.slope[30]
let gain_high_neg_300mv = dc8.slope[30]
print gain_high_pos_200mv gain_high_neg_200mv gain_high_pos_300mv gain_high_neg_300mv

* Take the gain farthest from 80 V/V
let worst_high_vv = gain_high_pos_200mv
if abs(gain_high_neg_200mv - 80) > abs(worst_high_vv - 80)
  let worst_high_vv = gain_high_neg_200mv
end
if abs(gain_high_pos_300mv - 80) > abs(worst_high_vv - 80)
  let worst_high_vv = gain_high_pos_300mv
end
if abs(gain_high_neg_300mv - 80) > abs(worst_high_vv - 80)
  let worst_high_vv = gain_high_neg_300mv
end
print worst_high_vv
.endc

.end
