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

* Pace the time step at PD falling
* Set a breakpoint every 0.5 ns from 0.99 us to 1.45 us, while the sequencer's rail comes up,
* because the kit cells stop ngspice with "timestep too small" when a long step meets an edge.
vpacepd PACEPD 0 pulse(0 1m 0.99u 0.5n 0.5n 0.5n 2n 230)
rpacepd PACEPD 0 1meg

* Pace the time step at the reset release
* Set a breakpoint every 1 ns from 1.95 us to 3.6 us after PD falls, a window that holds the
* release at every corner: 2.36 us at ff, 1.32 V, 0 C and 3.39 us at ss, 1.32 V, 85 C.
vpacereset PACERESET 0 pulse(0 1m 3.05u 1n 1n 1n 4n 413)
rpacereset PACERESET 0 1meg

* Pace the time step at each clock edge
* Set a breakpoint every 0.5 ns through the first 13 ns of each edge, because the cells lose
* edges or stop the run when a long step meets one, and let the step grow between edges.
vpaceclock PACECLOCK 0 pwl(0n 0 0.5n 0 1n 0 1.5n 0 2n 0 2.5n 0 3n 0 3.5n 0 4n 0 4.5n 0 5n 0 5.5n 0 6n 0 6.5n 0 7n 0 7.5n 0 8n 0 8.5n 0 9n 0 9.5n 0 10n 0 10.5n 0 11n 0 11.5n 0 12n 0 12.5n 0 13n 0 500n 0 500.5n 0 501n 0 501.5n 0 502n 0 502.5n 0 503n 0 503.5n 0 504n 0 504.5n 0 505n 0 505.5n 0 506n 0 506.5n 0 507n 0 507.5n 0 508n 0 508.5n 0 509n 0 509.5n 0 510n 0 510.5n 0 511n 0 511.5n 0 512n 0 512.5n 0 513n 0 1000n 0) r=0 td=1.5u
rpaceclock PACECLOCK 0 1meg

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
