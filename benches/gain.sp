Differential gain at 10 Hz at both gains

.include ../spice/noa_vitals.spice
.include macro.inc
.include released.inc

* Drive through the electrodes
vcommon COMMON 0 0.25
vpositive SOURCEP COMMON dc 0 ac 0.5
vnegative SOURCEN COMMON dc 0 ac 0.5 180
rpositive SOURCEP INP 10k
rnegative SOURCEN INN 11k

.control
set num_threads=1
save out ref vsupply#branch vmirror#branch

* Take OUT - REF per volt of input at gain 20
op
let supply_low_ua = 1e6 * abs(i(vsupply) + i(vmirror))
print supply_low_ua
ac lin 1 10 10
let gain_vv = mag(v(out) - v(ref))
print gain_vv

* Take it again at gain 80
let supply = @vsupply[dc]
alter @vgainq[dc] = supply
op
let supply_high_ua = 1e6 * abs(i(vsupply) + i(vmirror))
print supply_high_ua
ac lin 1 10 10
let gain_high_vv = mag(v(out) - v(ref))
print gain_high_vv
.endc

.end
