Supply rejection at 50 Hz and 10 kHz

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
save out ref

* Measure differential gain
ac lin 1 50 50
let gain_50hz_vv = mag(v(out) - v(ref))
ac lin 1 10k 10k
let gain_10khz_vv = mag(v(out) - v(ref))

* Ripple the supply alone
* Set an AC amplitude on the bench supply, which is the same as a source in series with VDD.
* Keep the bias source on its own rails, so that the figure is the macro's own.
alter @vpositive[acmag] = 0
alter @vnegative[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 50 50
let supply_50hz_vv = mag(v(out) - v(ref))
ac lin 1 10k 10k
let supply_10khz_vv = mag(v(out) - v(ref))

* Refer to the input
let gain_50hz_vv = ac1.gain_50hz_vv
let gain_10khz_vv = ac2.gain_10khz_vv
let supply_50hz_vv = ac3.supply_50hz_vv
let db_50hz = db(gain_50hz_vv / supply_50hz_vv)
let db_10khz = db(gain_10khz_vv / supply_10khz_vv)
print gain_50hz_vv
print gain_10khz_vv
print supply_50hz_vv
print supply_10khz_vv
print db_50hz
print db_10khz
.endc

.end
