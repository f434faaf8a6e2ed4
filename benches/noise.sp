Input-referred noise, 0.5 Hz to 150 Hz, at both gains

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

* Integrate over the band at gain 20
* Step 0.5 Hz so that the grid ends on 150 Hz; ngspice integrates each interval as a power law, so flicker noise needs no finer grid.
* Ask for one summary, so that ngspice lists each generator's share.
noise v(out, ref) vpositive lin 300 0.5 150 1
setplot noise2
let vn_uvrms = 1e6 * inoise_total
print vn_uvrms
print all > noise_totals.txt
echo "noise: wrote noise_totals.txt"

* Integrate again at gain 80
let supply = @vsupply[dc]
alter @vgainq[dc] = supply
noise v(out, ref) vpositive lin 300 0.5 150 1
setplot noise4
let vn_high_uvrms = 1e6 * inoise_total
print vn_high_uvrms
print all > noise_totals_high.txt
echo "noise: wrote noise_totals_high.txt"
.endc

.end
