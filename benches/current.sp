Supply and power-down current with the sequencer on kit cells

.include ../spice/noa_vitals.spice
.include ../build/seq/noa_seq_cells.spice
.include macro.inc

* Run the sequencer on kit cells
xlogic CLK RSTN PD GAIN CLAMPQ READYQ GAINQ VDDQ 0 noa_seq_cells

* Hold gain 20
vgain GAIN 0 0

* Set the mode
* Start active with the clock stopped, then power down.
.param powerdown=0
vpd PD 0 {vdd * powerdown}
vclock CLK 0 0

* Hold the sequencer in the state that its reset leaves
* Set the count and the outputs to their reset values before the operating point, because each
* register is a latch that an operating point can otherwise leave metastable, drawing crowbar
* current. With the clock stopped the sequencer holds this state from its reset release until
* the first edge. Use only nets that the RTL names, since synthesis numbers the others.
.nodeset v(clampq)={vdd} v(readyq)=0 v(gainq)=0
.nodeset v(xlogic.count_0)=0 v(xlogic.count_1)=0 v(xlogic.count_2)=0 v(xlogic.count_3)=0 v(xlogic.count_4)=0

* Hold the inputs at their common mode
vcommon COMMON 0 0.25
rpositive COMMON INP 10k
rnegative COMMON INN 11k

.control
set num_threads=1
save vsupply#branch vmirror#branch readyq clampq

* Average the active current
* Run 2 us from the operating point, so that a state that drifts would show.
tran 10n 2u
let total = -(i(vsupply) + i(vmirror))
meas tran active_current avg total from=1u to=2u
meas tran active_drift pp total from=1u to=2u
meas tran clamp_level find v(clampq) at=2u
print active_drift clamp_level

* Average the power-down current
alterparam powerdown=1
reset
tran 10n 2u
let total = -(i(vsupply) + i(vmirror))
meas tran powerdown_current avg total from=1u to=2u
let idd_ua = 1e6 * abs(tran1.active_current)
let ipd_na = 1e9 * abs(powerdown_current)
print idd_ua
print ipd_na
.endc

.end
