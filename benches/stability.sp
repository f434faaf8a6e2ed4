Loop gain of every amplifier

* Build the macro from its leaves with a probe in each loop. Each probe is a 0 V
* source with a current source beside it, for voltage and current injection, and
* the two runs combine as loop = (Tv Ti - 1) / (Tv + Ti + 2), written with the
* currents so that an ideal driver (Ti infinite) divides by nothing.
.include supply.inc

* Bias
vpd PD 0 0
xbias IBIAS PD PDI PDB IB1 IB2 IB3 IB4 VDD 0 noa_bias

* Break A1 and A2 at their outputs
xstage1 INP INN XA XB VA VB CMS GAINI IB1 IB2 PDI PDB VDD 0 noa_stage1
vprobea VA XA dc 0 ac 0
vprobeb VB XB dc 0 ac 0
iprobea 0 VA dc 0 ac 0
iprobeb 0 VB dc 0 ac 0
* Hold GAINI low for gain 20; setting this source to VDD selects gain 80.
vgain GAINI 0 0

* Break A3 at its feedback takeoff
xdifference VA VB REFO A3O A3F IB3 PDI PDB VDD 0 noa_diffamp
vprobedifference A3F A3O dc 0 ac 0
iprobedifference 0 A3F dc 0 ac 0

* Break the buffer at its output
xnetwork REFQ FB REFO REF PDI PDB VDD 0 noa_refnet
xbuffer REFQ FB XR IB4 PDI PDB VDD 0 noa_opamp
vprobebuffer REFO XR dc 0 ac 0
iprobebuffer 0 REFO dc 0 ac 0

* Clamp and load the output
xclamp A3O OUT REFO CLAMP VDD 0 noa_clamp
* Hold CLAMP low; setting this source to 0 V raises CLAMP to VDD.
vclamp VDD CLAMP {vdd}
.param out_load=10p ref_load=10p
cout OUT 0 {out_load}
cref REF 0 {ref_load}

* Drive through the electrodes
vcommon COMMON 0 0.25
rpositive COMMON INP 10k
rnegative COMMON INN 11k

.control
set num_threads=1
let supply = @vsupply[dc]
save xa va xb vb a3o a3f xr refo vprobea#branch vprobeb#branch vprobedifference#branch vprobebuffer#branch

* Inject in phase into A1 and A2 at gain 20
alter @vprobea[acmag] = 1
alter @vprobeb[acmag] = 1
alter @vprobeb[acphase] = 0
ac dec 20 10 100meg
let tva = -v(xa) / v(va)
let tvb = -v(xb) / v(vb)
alter @vprobea[acmag] = 0
alter @vprobeb[acmag] = 0
alter @iprobea[acmag] = 1
alter @iprobeb[acmag] = 1
alter @iprobeb[acphase] = 0
ac dec 20 10 100meg
let forward = i(vprobea)
let load = 1 - forward
let loop = (ac1.tva * forward - load) / (ac1.tva * load + forward + 2 * load)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac a1_cm_phase find phase when magnitude = 0
meas ac a1_cm_crossover when magnitude = 0
meas ac aol_stage1_db find magnitude at=10
let forward = i(vprobeb)
let load = 1 - forward
let loop = (ac1.tvb * forward - load) / (ac1.tvb * load + forward + 2 * load)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac a2_cm_phase find phase when magnitude = 0
meas ac a2_cm_crossover when magnitude = 0
let pm_a1_cm_deg = 180 + a1_cm_phase
let pm_a2_cm_deg = 180 + a2_cm_phase
print pm_a1_cm_deg pm_a2_cm_deg

* Take the lower unity-gain frequency of A1 and A2 in place
let ugf_a1_hz = a1_cm_crossover
let ugf_a2_hz = a2_cm_crossover
let ugf_stage1_hz = ugf_a1_hz
if ugf_a2_hz < ugf_stage1_hz
  let ugf_stage1_hz = ugf_a2_hz
end
print ugf_a1_hz ugf_a2_hz
print ugf_stage1_hz

* Inject in antiphase into A1 and A2 at gain 20
alter @iprobea[acmag] = 0
alter @iprobeb[acmag] = 0
alter @vprobea[acmag] = 1
alter @vprobeb[acmag] = 1
alter @vprobeb[acphase] = 180
ac dec 20 10 100meg
let tva = -v(xa) / v(va)
let tvb = -v(xb) / v(vb)
alter @vprobea[acmag] = 0
alter @vprobeb[acmag] = 0
alter @iprobea[acmag] = 1
alter @iprobeb[acmag] = 1
alter @iprobeb[acphase] = 180
ac dec 20 10 100meg
let forward = i(vprobea)
let load = 1 - forward
let loop = (ac3.tva * forward - load) / (ac3.tva * load + forward + 2 * load)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac a1_dm_phase find phase when magnitude = 0
meas ac a1_dm_crossover when magnitude = 0
meas ac a1_dm_loop_db find magnitude at=10
* Turn B's current back by the injection's 180 degrees
let forward = -i(vprobeb)
let load = 1 - forward
let loop = (ac3.tvb * forward - load) / (ac3.tvb * load + forward + 2 * load)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac a2_dm_phase find phase when magnitude = 0
meas ac a2_dm_crossover when magnitude = 0
meas ac a2_dm_loop_db find magnitude at=10
let pm_a1_dm_deg = 180 + a1_dm_phase
let pm_a2_dm_deg = 180 + a2_dm_phase
print pm_a1_dm_deg pm_a2_dm_deg

* Take the lower differential crossover at gain 20
let crossover_a1_dm_hz = a1_dm_crossover
let crossover_a2_dm_hz = a2_dm_crossover
let crossover_stage1_dm_hz = crossover_a1_dm_hz
if crossover_a2_dm_hz < crossover_stage1_dm_hz
  let crossover_stage1_dm_hz = crossover_a2_dm_hz
end
print crossover_a1_dm_hz crossover_a2_dm_hz
print crossover_stage1_dm_hz

* Refer the differential loop gain to each op-amp's output
* Add 20 log10(4) dB, because with CMS an AC ground the gain-20 tap passes a quarter of VA or VB.
let aol_a1_loaded_db = a1_dm_loop_db + db(4)
let aol_a2_loaded_db = a2_dm_loop_db + db(4)
let aol_stage1_loaded_db = aol_a1_loaded_db
if aol_a2_loaded_db < aol_stage1_loaded_db
  let aol_stage1_loaded_db = aol_a2_loaded_db
end
print aol_a1_loaded_db aol_a2_loaded_db
print aol_stage1_loaded_db
alter @iprobea[acmag] = 0
alter @iprobeb[acmag] = 0

* Take the worst of the four loops at gain 20
let pm_stage1_deg = ac2.pm_a1_cm_deg
if ac2.pm_a2_cm_deg < pm_stage1_deg
  let pm_stage1_deg = ac2.pm_a2_cm_deg
end
if pm_a1_dm_deg < pm_stage1_deg
  let pm_stage1_deg = pm_a1_dm_deg
end
if pm_a2_dm_deg < pm_stage1_deg
  let pm_stage1_deg = pm_a2_dm_deg
end
print pm_stage1_deg

* Inject into A3 in normal operation
alter @iprobea[acmag] = 0
alter @iprobeb[acmag] = 0
alter @vprobedifference[acmag] = 1
ac dec 20 10 100meg
let tv = -v(a3o) / v(a3f)
alter @vprobedifference[acmag] = 0
alter @iprobedifference[acmag] = 1
ac dec 20 10 100meg
let forward = i(vprobedifference)
let load = 1 - forward
let loop = (ac5.tv * forward - load) / (ac5.tv * load + forward + 2 * load)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac diff_crossover when magnitude = 0
meas ac diff_phase find phase when magnitude = 0
meas ac diff_loop_db find magnitude at=10
let pm_diff_deg = 180 + diff_phase
let aol_diff_db = diff_loop_db + db(6)
print pm_diff_deg
print aol_diff_db

* Inject into the buffer with the clamp closed
alter @iprobedifference[acmag] = 0
alter @vclamp[dc] = 0
alter @vprobebuffer[acmag] = 1
ac dec 20 10 100meg
let tv = -v(xr) / v(refo)
alter @vprobebuffer[acmag] = 0
alter @iprobebuffer[acmag] = 1
ac dec 20 10 100meg
let forward = i(vprobebuffer)
let load = 1 - forward
let loop = (ac7.tv * forward - load) / (ac7.tv * load + forward + 2 * load)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ref_crossover when magnitude = 0
meas ac ref_phase find phase when magnitude = 0
let pm_ref_deg = 180 + ref_phase
print pm_ref_deg

* Select gain 80
alter @vclamp[dc] = supply
alter @vgain[dc] = supply
alter @iprobebuffer[acmag] = 0

* Inject in phase into A1 and A2 at gain 80
alter @vprobea[acmag] = 1
alter @vprobeb[acmag] = 1
alter @vprobeb[acphase] = 0
ac dec 20 10 100meg
let tva = -v(xa) / v(va)
let tvb = -v(xb) / v(vb)
alter @vprobea[acmag] = 0
alter @vprobeb[acmag] = 0
alter @iprobea[acmag] = 1
alter @iprobeb[acmag] = 1
alter @iprobeb[acphase] = 0
ac dec 20 10 100meg
let forward = i(vprobea)
let load = 1 - forward
let loop = (ac9.tva * forward - load) / (ac9.tva * load + forward + 2 * load)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac a1_cm_high_phase find phase when magnitude = 0
meas ac aol_stage1_high_db find magnitude at=10
let forward = i(vprobeb)
let load = 1 - forward
let loop = (ac9.tvb * forward - load) / (ac9.tvb * load + forward + 2 * load)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac a2_cm_high_phase find phase when magnitude = 0
let pm_a1_cm_high_deg = 180 + a1_cm_high_phase
let pm_a2_cm_high_deg = 180 + a2_cm_high_phase
print pm_a1_cm_high_deg pm_a2_cm_high_deg

* Inject in antiphase into A1 and A2 at gain 80
alter @iprobea[acmag] = 0
alter @iprobeb[acmag] = 0
alter @vprobea[acmag] = 1
alter @vprobeb[acmag] = 1
alter @vprobeb[acphase] = 180
ac dec 20 10 100meg
let tva = -v(xa) / v(va)
let tvb = -v(xb) / v(vb)
alter @vprobea[acmag] = 0
alter @vprobeb[acmag] = 0
alter @iprobea[acmag] = 1
alter @iprobeb[acmag] = 1
alter @iprobeb[acphase] = 180
ac dec 20 10 100meg
let forward = i(vprobea)
let load = 1 - forward
let loop = (ac11.tva * forward - load) / (ac11.tva * load + forward + 2 * load)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac a1_dm_high_phase find phase when magnitude = 0
meas ac a1_dm_high_crossover when magnitude = 0
* Turn B's current back by the injection's 180 degrees
let forward = -i(vprobeb)
let load = 1 - forward
let loop = (ac11.tvb * forward - load) / (ac11.tvb * load + forward + 2 * load)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac a2_dm_high_phase find phase when magnitude = 0
meas ac a2_dm_high_crossover when magnitude = 0
let pm_a1_dm_high_deg = 180 + a1_dm_high_phase
let pm_a2_dm_high_deg = 180 + a2_dm_high_phase
print pm_a1_dm_high_deg pm_a2_dm_high_deg

* Take the lower differential crossover at gain 80
let crossover_a1_dm_high_hz = a1_dm_high_crossover
let crossover_a2_dm_high_hz = a2_dm_high_crossover
let crossover_stage1_dm_high_hz = crossover_a1_dm_high_hz
if crossover_a2_dm_high_hz < crossover_stage1_dm_high_hz
  let crossover_stage1_dm_high_hz = crossover_a2_dm_high_hz
end
print crossover_a1_dm_high_hz crossover_a2_dm_high_hz
print crossover_stage1_dm_high_hz
alter @iprobea[acmag] = 0
alter @iprobeb[acmag] = 0

* Take the worst of the four loops at gain 80
let pm_stage1_high_deg = ac10.pm_a1_cm_high_deg
if ac10.pm_a2_cm_high_deg < pm_stage1_high_deg
  let pm_stage1_high_deg = ac10.pm_a2_cm_high_deg
end
if pm_a1_dm_high_deg < pm_stage1_high_deg
  let pm_stage1_high_deg = pm_a1_dm_high_deg
end
if pm_a2_dm_high_deg < pm_stage1_high_deg
  let pm_stage1_high_deg = pm_a2_dm_high_deg
end
print pm_stage1_high_deg
.endc

.end
