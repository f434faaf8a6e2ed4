* noa-vitals macro

.include noa_ref.spice

* The sequencer sits outside, on VDDQ, RSTN, CLAMPQ, READYQ and GAINQ, so that a bench
* attaches either its d_cosim model or its standard-cell netlist.
.subckt noa_vitals INP INN OUT REF READY PD IBIAS CLAMPQ READYQ GAINQ RSTN VDDQ VDD VSS

* Bias every op-amp
xbias IBIAS PD PDI PDB IB1 IB2 IB3 IB4 VDD VSS noa_bias

* Amplify
xstage1 INP INN VA VB VA VB CMS GAINI IB1 IB2 PDI PDB VDD VSS noa_stage1

* Close A3 on its own node
xdifference VA VB REFO A3O A3O IB3 PDI PDB VDD VSS noa_diffamp

* Make reference
xreference REF REFO IB4 PDI PDB VDD VSS noa_ref

* Clamp output
xclamp A3O OUT REFO CLAMP VDD VSS noa_clamp

* Power and isolate sequencer
xsequencer PD CLAMPQ READYQ GAINQ VDDQ RSTN CLAMP READY GAINI VDD VSS noa_seqio

.ends noa_vitals
