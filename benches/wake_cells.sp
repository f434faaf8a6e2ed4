Wake-up with the sequencer on kit cells

.include ../spice/noa_vitals.spice
.include ../build/seq/noa_seq_cells.spice
.include macro.inc

* Run the sequencer on kit cells
xlogic CLK RSTN PD GAIN CLAMPQ READYQ GAINQ VDDQ 0 noa_seq_cells

* Hold gain 20
vgain GAIN 0 0

* Start in power-down, then wake
vpd PD 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)

* Clock the wake-up, stopping after READY
vclock CLK 0 pulse(0 {vdd} 1.5u 10n 10n 490n 1u 40)

* Pace the wake-up's edges
.include pace_wake.inc

* Bias the inputs as the user does
vbias BIAS 0 0.25
rbiaspositive INP BIAS 10meg
rbiasnegative INN BIAS 10meg

* Start the inputs at the bias
* Set the inputs near 0.25 V before the operating point, because gmin stepping pulls
* these 10 MOhm nodes to ground. The inputs have one solution: 10 MOhm against a gate
* current below 2.5 nA moves them by at most 25 mV.
.nodeset v(inp)=0.25 v(inn)=0.25

* Couple the electrodes
* Step the electrodes to +15 mV during power-down.
cpositive COUPLEP INP 32n
cnegative COUPLEN INN 32n
rpositive SOURCEP COUPLEP 10k
rnegative SOURCEN COUPLEN 11k
vpositive SOURCEP 0 pwl(0 0 0.2u 0 0.3u 7.5m)
vnegative SOURCEN 0 pwl(0 0 0.2u 0 0.3u -7.5m)

* Mark half the supply
vhalf HALF 0 {vdd/2}

.control
set num_threads=1
save out ready half vdd rstn clk xdut.clamp

* Limit the step to 20 ns between the paced edges
* Keep the limit well below 100 ns, because with 100 ns and 200 ns the run stopped with
* "timestep too small" at the clock edge after a long step.
tran 1n 45u 0 20n

* Time the wake-up
meas tran supply_level find v(vdd) at=0.5u
meas tran clamp_held find v(xdut.clamp) at=1u
meas tran reset_at when v(rstn)=v(half) rise=1 td=1.1u
meas tran release_at when v(xdut.clamp)=v(half) fall=1 td=1.1u
meas tran ready_at when v(ready)=v(half) rise=1 td=1.1u
meas tran out_ready find v(out) when v(ready)=v(half) rise=1 td=1.1u

* Take the final value at the end
* Print the drift of OUT over the last 2 us beside it, to show that OUT has settled there.
meas tran out_final find v(out) at=45u
meas tran out_before_final find v(out) at=43u

* Count the clock edges that the cells took
* Count the rising edges of CLK after the reset release up to the release, then up to READY.
* Expect 22 and 8, because PD passes two synchroniser stages before the count starts.
let points = length(time)
let last = points - 1
let before_last = points - 2
let clock_high = v(clk) gt v(half)
let clock_later = clock_high[1,$&last]
let clock_earlier = clock_high[0,$&before_last]
let stamp = time[1,$&last]
let rising = clock_later * (1 - clock_earlier)
let release_window = (stamp gt reset_at) * (stamp le release_at)
let ready_window = (stamp gt release_at) * (stamp le ready_at)
let release_edges = mean(rising * release_window) * length(rising)
let ready_edges = mean(rising * ready_window) * length(rising)

* Report the wake-up
let reset_us = 1e6 * (reset_at - 1.05e-6)
let ready_us = 1e6 * (ready_at - 1.05e-6)
let release_us = 1e6 * (release_at - 1.05e-6)
let interval_us = 1e6 * (ready_at - release_at)
let error_mv = 1000 * abs(out_ready - out_final)
let final_drift_mv = 1000 * abs(out_final - out_before_final)
let clamp_held_ratio = clamp_held / supply_level
print reset_us
print release_edges
print ready_edges
print clamp_held_ratio
print final_drift_mv
print ready_us
print release_us
print interval_us
print error_mv
.endc

.end
