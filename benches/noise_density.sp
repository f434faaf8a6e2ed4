Input-referred noise density, 0.1 Hz to 100 kHz

.include ../spice/noa_vitals.spice
.include macro.inc
.include released.inc

* Use the sparse solver, because KLU breaks .noise.
.option sparse

* Drive through the electrodes
vcommon COMMON 0 0.25
vpositive SOURCEP COMMON dc 0 ac 1
rpositive SOURCEP INP 10k
rnegative COMMON INN 11k

.control
set num_threads=1

* Sweep the density
noise v(out, ref) vpositive dec 20 0.1 100k
setplot noise1
let density_nv = 1e9 * inoise_spectrum

* Write the curve for the plots
wrdata noise_density.txt density_nv
echo "noise_density: wrote noise_density.txt"

* Report spot densities
* Pick points by index, because measure does not read a noise plot. Twenty points a decade from
* 0.1 Hz put 1 Hz at index 20, 10 Hz at 40 and 1 kHz at 80.
let nv_1hz = density_nv[20]
let nv_10hz = density_nv[40]
let nv_1khz = density_nv[80]
let frequency_1hz = frequency[20]
let frequency_10hz = frequency[40]
let frequency_1khz = frequency[80]
print frequency_1hz
print frequency_10hz
print frequency_1khz
print nv_1hz
print nv_10hz
print nv_1khz
.endc

.end
