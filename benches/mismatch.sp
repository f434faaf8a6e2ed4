CMRR and input offset at 50 Hz at both gains and both ends of the common mode

.include ../spice/noa_vitals.spice
.include macro.inc
.include released.inc

* Drive through the electrodes
vcommon COMMON 0 dc 0.2 ac 0
vpositive SOURCEP COMMON dc 0 ac 0.5
vnegative SOURCEN COMMON dc 0 ac 0.5 180
rpositive SOURCEP INP 10k
rnegative SOURCEN INN 11k

.control
set num_threads=1
save out ref
let supply = @vsupply[dc]

* Read gain 20 at 0.2 V common mode
* Refer to earlier plots by the names that $curplot gives, because ngspice skips numbers
* in the names of its op plots (op1, op2, op4).
op
let output_offset = v(out) - v(ref)
set offset_plot = $curplot
ac lin 1 50 50
let differential = mag(v(out) - v(ref))
set differential_plot = $curplot
alter @vpositive[acmag] = 0
alter @vnegative[acmag] = 0
alter @vcommon[acmag] = 1
ac lin 1 50 50
let common = mag(v(out) - v(ref))
let cmrr_200mv_db = db({$differential_plot}.differential / common)
let vos_200mv_in_mv = 1000 * abs({$offset_plot}.output_offset) / {$differential_plot}.differential
print cmrr_200mv_db vos_200mv_in_mv
set plot_200mv = $curplot

* Read gain 80 at 0.2 V common mode
alter @vgainq[dc] = supply
alter @vcommon[acmag] = 0
alter @vpositive[acmag] = 0.5
alter @vnegative[acmag] = 0.5
op
let output_offset = v(out) - v(ref)
set offset_plot = $curplot
ac lin 1 50 50
let differential = mag(v(out) - v(ref))
set differential_plot = $curplot
alter @vpositive[acmag] = 0
alter @vnegative[acmag] = 0
alter @vcommon[acmag] = 1
ac lin 1 50 50
let common = mag(v(out) - v(ref))
let cmrr_high_200mv_db = db({$differential_plot}.differential / common)
let vos_high_200mv_in_mv = 1000 * abs({$offset_plot}.output_offset) / {$differential_plot}.differential
print cmrr_high_200mv_db vos_high_200mv_in_mv
set plot_high_200mv = $curplot

* Read gain 20 at 0.3 V common mode
alter @vcommon[dc] = 0.3
alter @vgainq[dc] = 0
alter @vcommon[acmag] = 0
alter @vpositive[acmag] = 0.5
alter @vnegative[acmag] = 0.5
op
let output_offset = v(out) - v(ref)
set offset_plot = $curplot
ac lin 1 50 50
let differential = mag(v(out) - v(ref))
set differential_plot = $curplot
alter @vpositive[acmag] = 0
alter @vnegative[acmag] = 0
alter @vcommon[acmag] = 1
ac lin 1 50 50
let common = mag(v(out) - v(ref))
let cmrr_300mv_db = db({$differential_plot}.differential / common)
let vos_300mv_in_mv = 1000 * abs({$offset_plot}.output_offset) / {$differential_plot}.differential
print cmrr_300mv_db vos_300mv_in_mv
set plot_300mv = $curplot

* Read gain 80 at 0.3 V common mode
alter @vgainq[dc] = supply
alter @vcommon[acmag] = 0
alter @vpositive[acmag] = 0.5
alter @vnegative[acmag] = 0.5
op
let output_offset = v(out) - v(ref)
set offset_plot = $curplot
ac lin 1 50 50
let differential = mag(v(out) - v(ref))
set differential_plot = $curplot
alter @vpositive[acmag] = 0
alter @vnegative[acmag] = 0
alter @vcommon[acmag] = 1
ac lin 1 50 50
let common = mag(v(out) - v(ref))
let cmrr_high_300mv_db = db({$differential_plot}.differential / common)
let vos_high_300mv_in_mv = 1000 * abs({$offset_plot}.output_offset) / {$differential_plot}.differential
print cmrr_high_300mv_db vos_high_300mv_in_mv

* Gather the figures of every common mode
let cmrr_200mv_db = {$plot_200mv}.cmrr_200mv_db
let vos_200mv_in_mv = {$plot_200mv}.vos_200mv_in_mv
let cmrr_300mv_db = {$plot_300mv}.cmrr_300mv_db
let vos_300mv_in_mv = {$plot_300mv}.vos_300mv_in_mv
let cmrr_high_200mv_db = {$plot_high_200mv}.cmrr_high_200mv_db
let vos_high_200mv_in_mv = {$plot_high_200mv}.vos_high_200mv_in_mv

* Take the worse common mode at gain 20
let cmrr_db = cmrr_200mv_db
if cmrr_300mv_db < cmrr_db
  let cmrr_db = cmrr_300mv_db
end
let vos_in_mv = vos_200mv_in_mv
if vos_300mv_in_mv > vos_in_mv
  let vos_in_mv = vos_300mv_in_mv
end
let vos_in_spec = vos_in_mv lt 5
print cmrr_db
print vos_in_mv
print vos_in_spec

* Take the worse common mode at gain 80
let cmrr_high_db = cmrr_high_200mv_db
if cmrr_high_300mv_db < cmrr_high_db
  let cmrr_high_db = cmrr_high_300mv_db
end
let vos_high_in_mv = vos_high_200mv_in_mv
if vos_high_300mv_in_mv > vos_high_in_mv
  let vos_high_in_mv = vos_high_300mv_in_mv
end
let vos_high_in_spec = vos_high_in_mv lt 5
print cmrr_high_db
print vos_high_in_mv
print vos_high_in_spec
.endc

.end
