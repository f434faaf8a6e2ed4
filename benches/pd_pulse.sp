PD pulse after READY with the sequencer on kit cells

.include ../spice/noa_vitals.spice
.include ../build/seq/noa_seq_cells.spice
.include macro.inc

* Set the pulse
* Start it 250 ns after a rising CLK edge, midway to the falling one, and about 2 us after READY.
* Set pd_high to the width under test; 1 us is the shortest that the datasheet allows.
.param pd_high=1u
.param pd_start=35.75u
.param edge=1n
.csparam pd_start={pd_start}

* Run the sequencer on kit cells
xlogic CLK RSTN PD GAIN CLAMPQ READYQ GAINQ VDDQ 0 noa_seq_cells

* Drive CLK, PD and GAIN through kit buffers
* Feed the buffers from their own rail at VDD, as a microcontroller's pins are.
vlogic LOGIC 0 {vdd}
xbufferclock CLK CLKSOURCE LOGIC 0 sg13g2_buf_2
xbufferpd PD PDSOURCE LOGIC 0 sg13g2_buf_2
xbuffergain GAIN GAINSOURCE LOGIC 0 sg13g2_buf_2

* Hold gain 20
vgain GAINSOURCE 0 0

* Wake once, then pulse PD after READY
vpd PDSOURCE 0 pwl(0 {vdd} 1u {vdd} 1.1u 0 {pd_start} 0 {pd_start + edge} {vdd} {pd_start + pd_high} {vdd} {pd_start + pd_high + edge} 0)

* Run CLK throughout
vclock CLKSOURCE 0 pulse(0 {vdd} 1.5u 10n 10n 490n 1u 80)

* Pace the first wake-up's edges
.include pace_wake.inc

* Pace the time step at the pulse's rising and falling edges
vpacerise PACERISE 0 pulse(0 1m {pd_start - 10 * edge} 0.5n 0.5n 0.5n 2n 230)
rpacerise PACERISE 0 1meg
vpacefall PACEFALL 0 pulse(0 1m {pd_start + pd_high - 10 * edge} 0.5n 0.5n 0.5n 2n 230)
rpacefall PACEFALL 0 1meg

* Pace the time step at the second reset release
vpacesecond PACESECOND 0 pulse(0 1m {pd_start + pd_high + 2u} 1n 1n 1n 4n 413)
rpacesecond PACESECOND 0 1meg

* Drive the inputs at +10 mV and 0.3 V common mode
vpositive SOURCEP 0 0.305
vnegative SOURCEN 0 0.295
rpositive SOURCEP INP 10k
rnegative SOURCEN INN 11k

* Mark half the supply
vhalf HALF 0 {vdd/2}

.control
set num_threads=1
save out ready half pd rstn

* Limit the step to 20 ns between the paced edges
* Keep the limit well below 100 ns, because with 100 ns and 200 ns the kit cells stopped
* the run with "timestep too small" at the clock edge after a long step.
tran 1n 73.5u 0 20n

* Time the pulse at the PD pin
let pulse_search = pd_start - 100n
meas tran pulse_rise when v(pd)=v(half) rise=1 td=$&pulse_search
meas tran pulse_fall when v(pd)=v(half) fall=1 td=$&pulse_search
let pulse_ns = 1e9 * (pulse_fall - pulse_rise)
print pulse_ns

* Check the first wake-up
meas tran first_ready when v(ready)=v(half) rise=1 td=1.1u
let first_ready_us = 1e6 * (first_ready - 1.05e-6)
print first_ready_us

* Take the final value near the end, and the settled value before the pulse beside it
meas tran out_final find v(out) at=73u
meas tran out_before_final find v(out) at=71u
let before_pulse = pd_start - 50n
meas tran out_before_pulse find v(out) at=$&before_pulse
let final_drift_mv = 1000 * abs(out_final - out_before_final)
let pulse_shift_mv = 1000 * abs(out_final - out_before_pulse)
print final_drift_mv
print pulse_shift_mv

* Time READY after PD falls
* Let the run fail here when READY never rises again after PD falls.
meas tran ready_again when v(ready)=v(half) rise=1 td=$&pulse_fall
let ready_us = 1e6 * (ready_again - pulse_fall)
print ready_us

* Time READY's fall after PD rises
meas tran ready_drop when v(ready)=v(half) fall=1 td=$&pulse_rise
let ready_drop_ns = 1e9 * (ready_drop - pulse_rise)
print ready_drop_ns

* Find the largest distance of OUT from its final value while READY is high after PD falls
let after_fall = time ge pulse_fall
let ready_high = v(ready) gt v(half)
let distance = abs(v(out) - out_final)
let error_mv = 1000 * vecmax(distance * after_fall * ready_high)
print error_mv

* Find how long OUT stays more than 2 mV from its final value after PD falls
let far = distance gt 2m
let recovery_us = 1e6 * (vecmax(time * far * after_fall) - pulse_fall)
if recovery_us < 0
  let recovery_us = 0
end
print recovery_us
.endc

.end
