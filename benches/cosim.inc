* Sequencer through d_cosim

.include ../spice/noa_seq_cosim.spice
* Drive GAIN from the bench, low for gain 20.
xlogic CLK RSTN PD GAIN CLAMPQ READYQ GAINQ VDDQ 0 noa_seq_cosim

* Mark half the supply
vhalf HALF 0 {vdd/2}
