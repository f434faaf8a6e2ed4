Isolation of CLAMP and READY through PD falling and the reset release

.include ../spice/noa_vitals.spice
.include ../build/seq/noa_seq_cells.spice
.include macro.inc

* Run the sequencer on kit cells
xlogic CLK RSTN PD GAIN CLAMPQ READYQ GAINQ VDDQ 0 noa_seq_cells

* Hold gain 20
vgain GAIN 0 0

* Start in power-down, then wake
vpd PD 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)

* Clock six edges, through the reset release and past it
* Stop the clock long before the 20 edges that release CLAMP, so that CLAMP must stay high and READY low to the end.
vclock CLK 0 pulse(0 {vdd} 1.5u 10n 10n 490n 1u 6)

* Pace the time step at PD falling, the reset release and each clock edge
* Set a breakpoint every 1 ns from 0.99 us to 1.45 us and from 1.95 us to 3.6 us after PD falls,
* and every 0.5 ns through the first 13 ns of each clock edge, because the kit cells stop ngspice
* with "timestep too small" when a longer step meets an edge. The reset releases between 2.2 us
* (ff, 1.08 V, 0 C) and 3.39 us (ss, 1.32 V, 85 C) after PD falls. Space the breakpoints evenly,
* because ngspice cuts the step to a tenth of the gap after each one.
vpacepd PACEPD 0 pulse(0 1m 0.99u 1n 1n 1n 3n 154)
vpaceclock PACECLOCK 0 pwl(0n 0 0.5n 0 1n 0 1.5n 0 2n 0 2.5n 0 3n 0 3.5n 0 4n 0 4.5n 0 5n 0 5.5n 0 6n 0 6.5n 0 7n 0 7.5n 0 8n 0 8.5n 0 9n 0 9.5n 0 10n 0 10.5n 0 11n 0 11.5n 0 12n 0 12.5n 0 13n 0 500n 0 500.5n 0 501n 0 501.5n 0 502n 0 502.5n 0 503n 0 503.5n 0 504n 0 504.5n 0 505n 0 505.5n 0 506n 0 506.5n 0 507n 0 507.5n 0 508n 0 508.5n 0 509n 0 509.5n 0 510n 0 510.5n 0 511n 0 511.5n 0 512n 0 512.5n 0 513n 0 1000n 0) r=0 td=1.5u
vpacereset PACERESET 0 pulse(0 1m 3.05u 1n 1n 1n 3n 550)
rpacepd PACEPD 0 1meg
rpacereset PACERESET 0 1meg
rpaceclock PACECLOCK 0 1meg

* Hold the inputs at their common mode
vcommon COMMON 0 0.25
rpositive COMMON INP 10k
rnegative COMMON INN 11k

* Mark half the supply
vhalf HALF 0 {vdd/2}

.control
set num_threads=1
save ready half vdd rstn xdut.clamp

* Limit the step to 5 ns, because the kit cells lose clock edges with longer steps.
tran 1n 8u 0 5n

* Time the reset release
meas tran reset_at when v(rstn)=v(half) rise=1 td=1.1u
let reset_us = 1e6 * (reset_at - 1.05e-6)
print reset_us

* Check the isolation through PD falling, the reset release and six clock edges
meas tran supply_level find v(vdd) at=0.5u
meas tran clamp_lowest min v(xdut.clamp) from=0 to=8u
meas tran ready_highest max v(ready) from=0 to=8u
let clamp_hold_ratio = clamp_lowest / supply_level
let ready_leak_ratio = abs(ready_highest) / supply_level
print clamp_hold_ratio
print ready_leak_ratio
.endc

.end
