CMRR and input offset at 50 Hz at both gains

.include ../spice/noa_vitals.spice
.include macro.inc
.include released.inc

* Drive through the electrodes
.param common=0.25
vcommon COMMON 0 dc {common} ac 0
vpositive SOURCEP COMMON dc 0 ac 0.5
vnegative SOURCEN COMMON dc 0 ac 0.5 180
rpositive SOURCEP INP 10k
rnegative SOURCEN INN 11k

.control
set num_threads=1
save out ref

* Read output offset at gain 20
op
let output_offset = v(out) - v(ref)
print output_offset

* Measure differential gain
ac lin 1 50 50
let differential = mag(v(out) - v(ref))
print differential

* Measure common-mode gain
alter @vpositive[acmag] = 0
alter @vnegative[acmag] = 0
alter @vcommon[acmag] = 1
ac lin 1 50 50
let common = mag(v(out) - v(ref))
print common

* Refer to the input
let cmrr_db = db(ac1.differential / common)
let vos_in_mv = 1000 * abs(op1.output_offset) / ac1.differential
let vos_in_spec = vos_in_mv lt 5
print cmrr_db
print vos_in_mv
print vos_in_spec

* Repeat at gain 80
let supply = @vsupply[dc]
alter @vgainq[dc] = supply
alter @vcommon[acmag] = 0
alter @vpositive[acmag] = 0.5
alter @vnegative[acmag] = 0.5
op
let output_offset = v(out) - v(ref)
ac lin 1 50 50
let differential = mag(v(out) - v(ref))
alter @vpositive[acmag] = 0
alter @vnegative[acmag] = 0
alter @vcommon[acmag] = 1
ac lin 1 50 50
let common = mag(v(out) - v(ref))
let cmrr_high_db = db(ac3.differential / common)
let vos_high_in_mv = 1000 * abs(op2.output_offset) / ac3.differential
let vos_high_in_spec = vos_high_in_mv lt 5
print cmrr_high_db
print vos_high_in_mv
print vos_high_in_spec
.endc

.end
