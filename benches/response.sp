Differential and common-mode response, 0.1 Hz to 1 MHz

.include ../spice/noa_vitals.spice
.include macro.inc
.include released.inc

* Drive through the electrodes
vcommon COMMON 0 dc 0.25 ac 0
vpositive SOURCEP COMMON dc 0 ac 0.5
vnegative SOURCEN COMMON dc 0 ac 0.5 180
rpositive SOURCEP INP 10k
rnegative SOURCEN INN 11k

.control
set num_threads=1
save out ref

* Sweep differential gain
ac dec 20 0.1 1meg
let differential = mag(v(out) - v(ref))
let gain_db = db(differential)
meas ac gain_db_10hz find gain_db at=10
let below_band = gain_db - gain_db_10hz + 3
meas ac bandwidth_hz when below_band=0 fall=1

* Sweep common-mode gain
alter @vpositive[acmag] = 0
alter @vnegative[acmag] = 0
alter @vcommon[acmag] = 1
ac dec 20 0.1 1meg
let common = mag(v(out) - v(ref))

* Refer to the input
let gain_db = ac1.gain_db
let cmrr_db = db(ac1.differential / common)
meas ac cmrr_db_50hz find cmrr_db at=50

* Write the curves for the plots
wrdata response.txt gain_db cmrr_db
echo "response: wrote response.txt"

* Report the band
let bandwidth_khz = ac1.bandwidth_hz / 1000
let gain_db_10hz = ac1.gain_db_10hz
print gain_db_10hz
print bandwidth_khz
print cmrr_db_50hz
.endc

.end
