* Sequencer through d_cosim

.subckt noa_seq_cosim CLK RSTN PD GAIN CLAMPQ READYQ GAINQ VDDQ VSS

* Read inputs at one threshold
* Keep in_low equal to in_high, because an unknown band makes Icarus count each clock edge twice.
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
ainputs [%vd(CLK VSS) %vd(RSTN VSS) %vd(PD VSS) %vd(GAIN VSS)] [clk_d rstn_d pd_d gain_d] seq_adc

* Run the logic in Icarus
* Build the module with make seq; signoff puts the project's root in place of $ROOT.
.model seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq/noa_seq.vvp"])
alogic [clk_d rstn_d pd_d gain_d] [clamp_d ready_d gainq_d] seq_logic

* Drive outputs at the supply
* Give the outputs 5 ns edges, because the bridge's default of 1 ns is faster than a kit cell into its load.
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n)
aoutputs [clamp_d ready_d gainq_d] [CLAMPQ READYQ GAINQ] seq_dac

* Load the rail
* Keep a 1 GOhm path on VDDQ, because d_cosim draws no supply current and the rail would float.
rrail VDDQ VSS 1G

.ends noa_seq_cosim
