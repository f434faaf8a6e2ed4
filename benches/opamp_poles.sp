Open-loop response and inner poles of the op-amp in A1's place

.include supply.inc

* Bias
vpd PD 0 0
xbias IBIAS PD PDI PDB IB1 IB2 IB3 IB4 VDD 0 noa_bias

* Open the loop at AC
* Hold the inverting input at the output's DC level through a low-pass far below 1 Hz.
vinput INP 0 dc 0.25 ac 1
xopamp INP INN OUT IB1 PDI PDB VDD 0 noa_opamp
rhold OUT INN 1meg
chold INN 0 1

* Load as A1 in the differential loop
* Take half the gain string to the common mode and A3's non-inverting leg to the reference.
rstring OUT COMMON 20.8k
vcommon COMMON 0 0.25
rleg OUT LEG 234k
vleg LEG 0 {vdd/2}
cwire OUT 0 1p

.control
set num_threads=1
save out xopamp.mir
ac dec 40 1 100meg

* Read the open loop
meas ac ugf_hz when vdb(out)=0
meas ac ugf_phase find vp(out) when vdb(out)=0
meas ac aol_10hz_db find vdb(out) at=10
let pm_open_deg = 180 + 180 / pi * ugf_phase
print pm_open_deg

* Find the mirror pole
* Take the frequency where MIR lags its low-frequency phase by 45 degrees, because the pair's current drives the diode's 1/gm against its capacitance.
let mirror_phase = 180 / pi * (cph(v(xopamp.mir)) - cph(v(xopamp.mir))[0])
meas ac mirror_pole_hz when mirror_phase=-45
.endc

.end
