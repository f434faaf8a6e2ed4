* Sequencer held released

* Hold PD low and the sequencer past READY
* Select gain 80 with .param gain_high=1, or in .control with alter @vgainq[dc] set to VDD.
.param gain_high=0
vpd PD 0 0
vclampq CLAMPQ 0 0
vreadyq READYQ 0 {vdd}
vgainq GAINQ 0 {vdd * gain_high}
