# noa-vitals datasheet

noa-vitals is a biopotential instrumentation amplifier macro for a wearable
microcontroller on IHP SG13G2. You connect two AC-coupled electrodes to INP and
INN, and OUT gives REF + 20·(INP − INN), or REF + 80·(INP − INN) with GAIN
high, with REF at half of VDD, ready for an ADC that samples OUT against REF.
Its main figure is CMRR at 50 Hz, reached without trim. It runs from the 1.2 V
core rail (1.08 V to 1.32 V, 0 °C to 85 °C) on sg13_lv devices, rppd resistors
and cmim capacitors. A power-down pin stops every current path, and a wake-up
sequence clocked by the MCU ends in a READY flag.

## Design

The macro is a three-op-amp instrumentation amplifier. A1 and A2 follow the
inputs with a gain of 4 or 16, set by one string of 32 identical 1.3 kOhm rppd
units from VA to VB. Each op-amp's inverting input takes a tap of the string
through an NMOS switch that carries only its gate current, so the switches set
no gain: A1 takes tap a from the top and A2 tap 32 − a, and G1 = 32/(32 − 2a)
is 4 at a = 12 and 16 at a = 15. The string's centre CMS carries
(VA + VB)/2. A3 is a difference stage of gain 5, whose four resistors are
twelve identical 39.0 kOhm units drawn as a common-centroid row. The reference
is an rppd divider at VDD/4 behind the same op-amp as a buffer of gain 2. A
1 uA current into IBIAS feeds a mirror tree for every op-amp. An output clamp
holds OUT at REF while A3 settles on its own node, and a sequencer on a
power-gated rail releases it.

```
 INP ──── A1 ── VA ─┐                                   ┌─ series gate ── OUT
   32 x 1.3 kOhm    ├─ A3, 39 kOhm R1, R2 x5 ──── A3O ──┤
       tapped string│        │ reference leg            └─ shunt gate + rppd ── REFO
 INN ──── A2 ── VB ─┘  CMS (string centre)
 GAINI ── tap switches (gain 4 or 16)
 VDD ── switch ── divider ── VDD/4 ── buffer (x2) ── REFO ── rppd ── REF
 IBIAS ── switch ── bias tree ── A1, A2, A3, buffer
 PD ── header ── VDDQ ── sequencer ── isolation ── CLAMP, READY, GAINI
 CLK, GAIN ────────────────┘
```

All four op-amps are one cell, a PMOS-input two-stage Miller op-amp with a
self-cascoded pair of 900 um² a side at W/L 9 and a cascoded NMOS mirror load.
It draws 14.1 uA, 4.3 uA in its first stage and 7.9 uA in its class-A output
stage, and no op-amp has a second output source. A 42 kOhm nulling resistor
puts the Miller zero in the left half plane. The pictures are exported by
xschem (`make schematics`).

![Op-amp schematic](noa_opamp_schematic.png)

![A3 schematic](noa_diffamp_schematic.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V core rail and ground |
| INP, INN | input | electrode inputs, common mode 0.2 V to 0.3 V, up to ±10 mV differential |
| OUT | output | REF + 20·(INP − INN), for a load of up to 47 pF (see ADC loading) |
| REF | output | VDD/2 behind 2 kOhm of rppd, for a load of up to 15 pF (see ADC loading) |
| IBIAS | input | 1 uA from a PMOS current source on VDD, opened in power-down |
| PD | input | power-down, active high, VDD-referred CMOS, high for at least 1 us at a time |
| CLK | input | 1 MHz clock, VDD-referred CMOS |
| GAIN | input | gain select, VDD-referred CMOS: low 20 V/V, high 80 V/V |
| READY | output | high once OUT is valid after a wake-up or a change of GAIN |

The SPICE macro `noa_vitals` (spice/noa_vitals.spice) also brings out the
sequencer's side, so that a testbench attaches either the sequencer's d_cosim
model or its synthesised cell netlist:

| Pin | Direction | Function |
|---|---|---|
| VDDQ | output | gated rail of the sequencer |
| RSTN | output | sequencer reset, low in power-down and for 2.2 us to 3.4 us after PD falls |
| CLAMPQ, READYQ, GAINQ | input | the sequencer's clamp, ready and tap outputs, isolated inside until the reset ends (GAINQ to gain 20) |

GAIN is an input of the sequencer, beside CLK and PD, so a testbench drives
it into the sequencer's model or cell netlist.

## Modes

| Mode | PD | GAIN | CLK | CLAMP (inside) | READY | OUT | Supply current |
|---|---|---|---|---|---|---|---|
| Power-down | high | any | any | high | low | tied to REF, both falling to VSS | 1.92 nA typical |
| Wake-up | low | either | running | high until the release | low | held at REF | not measured apart |
| Active, gain 20 | low | low | may stop | low | high | REF + 20·(INP − INN) | 59.46 uA typical |
| Active, gain 80 | low | high | may stop | low | high | REF + 80·(INP − INN) | 59.45 uA typical |
| Gain change | low | changed | running | high until the release | low | held at REF | as active |

In power-down the bias current, the reference divider, the input pairs' wells
and the sequencer's rail are all switched off, and every gate is pulled to a
defined rail. REF and OUT are not driven, and discharge to VSS through the
reference buffer's feedback divider. The gain taps rest at gain 20. The supply
current does not depend on the gain, because the tap switches carry only the
op-amps' gate current.

## Wake-up

When PD falls, the sequencer's rail comes up behind its PMOS header while an
RC delay holds its reset. Once the reset ends, the sequencer synchronises PD on
two clock edges, counts 20 more and releases the clamp, so the release comes
22 edges after the reset ends, and it raises READY 8 edges later. Until the
release A3 settles on its own node A3O, and OUT rests on REF through the shunt
gate, so the output never follows A3's start-up. With GAIN high at PD falling,
the taps move during the wake-up's own clamp and READY comes at most one edge
later.

| Event, from PD falling | Min | Typ | Max | Run |
|---|---|---|---|---|
| Sequencer reset ends | 2.19 us | 2.57 us | 3.39 us | `make corners` on an earlier commit |
| Sequencer reset ends, kit cells | | 2.72 us | | CI, `wake_cells` |
| Clamp released | | 24.46 us | | CI, `wake` and `wake_cells` |
| READY rises | 32.467 us | 32.468 us | 32.472 us | CI, row `ready_time` |
| READY rises, sequencer on kit cells | | 32.462 us | | CI, row `wake_cells_ready` |
| OUT from its final value at READY | 0.063 mV | 0.066 mV | 0.149 mV | CI, row `ready_error` |

The `wake` rows run the sequencer through d_cosim, and `wake_cells` runs it as
the kit's cells at transistor level behind its header, where the release came
on the 22nd edge after the reset and READY 8.005 us later. The sequencer needs
CLK from PD falling until READY rises. Once READY is high, CLK may stop, and
the wake-up benches stop it 7 to 9 edges after READY. Over the crossings of
the supply, temperature and process ranges READY came at 31.47 us to 33.47 us
(the crossings of doc/crossings.rst on this design), because the reset
release moves by one clock period.

PD restarts the wake-up only if it stays high for at least 1 us. The pulse
run raises PD between two CLK edges about 2 us after READY, with CLK running
throughout and the sequencer on kit cells, and reads OUT against its value at
the end of the run:

| Figure, PD high for 1 us after READY | Min | Typ | Max | Limit | Run |
|---|---|---|---|---|---|
| READY falls, from PD rising | 2.63 ns | 3.30 ns | 5.13 ns | | pulse |
| READY rises again, from PD falling | 31.760 us | 31.761 us | 32.765 us | at most 40 us | pulse, row `pd_pulse_ready` |
| OUT from its final value whenever READY is high after PD falls | 0.008 mV | 0.009 mV | 0.042 mV | at most 2 mV | pulse, row `pd_pulse_error` |
| The same after a 20 ns pulse, typical only | | 101.65 mV | | none | pulse, row `pd_pulse_short` |

After the 20 ns pulse READY is high again 7 ns after PD falls, and OUT takes
5.2 us to come back within 2 mV of its final value.

![Wake-up at typical](plot_wake.png)

## Gain change

GAIN is synchronised on two clock edges like PD. A change after READY drops
READY at once, without a clock edge, and READY stays low while GAIN differs
from the gain in use, so a change with CLK stopped can never leave READY high
at the wrong gain. On the next edge the clamp closes, one edge later the taps
move, and the sequencer counts 20 edges to the release and 8 more to READY, as
after a wake-up. A second change during the count starts it again, and a
change that GAIN takes back before the synchroniser sees it lets READY rise
again until the clamp closes. CLK must run from any change of GAIN until
READY.

| Figure, from the change of GAIN | Min | Typ | Max | Limit | Run |
|---|---|---|---|---|---|
| Taps move | | 3.46 us | | | CI, `gain_change` |
| READY rises, either direction | 31.467 us | 31.468 us | 31.472 us | at most 40 us | CI, row `gain_change_time` |
| OUT from its final value at READY, worst of both directions and ±3.75 mV | 0.234 mV | 0.234 mV | 1.235 mV | at most 2 mV | CI, row `gain_change_error` |

The bench steps the input to +3.75 mV and then to −3.75 mV, the whole gain-80
range, and changes to gain 80 and back at each, so OUT − REF moves between
±75 mV and ±300 mV. After a change to gain 80, VA − VB must grow fourfold, and
the first stage's differential loop at a gain of 16 crosses over at 36 kHz to
47 kHz (a time constant of 3.4 us to 4.4 us), so the 28 edges to READY leave
OUT within 1.23 mV at the slowest corner (slow_hot, change to gain 80 at
−3.75 mV).

## Electrical characteristics

Unless a condition says otherwise, VDD is 1.08 V to 1.32 V, the temperature
0 °C to 85 °C, IBIAS 1 uA, the inputs are driven through 10 kOhm and 11 kOhm
at a common mode of 0.25 V, and OUT and REF each carry 10 pF. Min and max are
over the four sign-off corners, and typ is the typical corner (tt, 1.2 V,
27 °C).

| Corner | Process | Passives | VDD | Temperature |
|---|---|---|---|---|
| typical | tt | typical | 1.2 V | 27 °C |
| slow_cold | ss | wcs | 1.08 V | 0 °C |
| slow_hot | ss | wcs | 1.08 V | 85 °C |
| fast_hot | ff | bcs | 1.32 V | 85 °C |

The Run column names the command that made each figure:

| Run | Command | Source |
|---|---|---|
| CI | `signoff run signoff/noa_vitals.toml` in `.ci/run`, on a clean clone of commit 372db01 | macro with A3 drawn and extracted, every other block as its schematic |
| datasheet | `make datasheet` on the same sources | same as CI |
| corners | `make corners JOBS=7` on an earlier commit (doc/crossings.rst) | the first stage before the second gain |
| crossings | `signoff sim corners/noa_vitals_crossings.toml` on the same sources (doc/crossings.rst) | as CI, at the crossings of the ranges |
| model | `make model` on the same sources | the Verilog-A model, fitted to the macro of CI |
| flow | `make flow` on the same sources | the sequencer's routed layout from the kit's OpenROAD flow |
| pulse | `signoff sim signoff/noa_vitals.toml pd_pulse` on the same sources, and CI on a clean clone of commit 05d9e8a, with the same figures | as CI, with the sequencer on kit cells and CLK, PD and GAIN through kit buffers |

### Signal path

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Differential gain | 10 Hz, OUT − REF | 19.908 | 19.950 | 19.952 | V/V | 19.6 to 20.4 | CI, `gain` |
| Differential gain, gain 80 | 10 Hz, OUT − REF | 79.000 | 79.371 | 79.414 | V/V | 78.4 to 81.6 | CI, `gain` |
| Gain after wake-up, full scale | ±10 mV at 0.3 V common mode | 19.906 | 19.954 | 19.958 | V/V | 19.6 to 20.4 | CI, `function` |
| Gain after wake-up, 50 Hz common mode | typical only | | 19.946 | | V/V | 19.6 to 20.4 | CI, `function_typical` |
| Incremental gain at the ends of the swing | OUT − REF at ±0.3 V, common mode 0.2 V and 0.3 V | 19.866 | 19.929 | 19.929 | V/V | 19.6 to 20.4 | CI, `swing` |
| Incremental gain at the ends of the swing, gain 80 | ±3.75 mV, common mode 0.2 V and 0.3 V | 78.561 | 79.150 | 79.150 | V/V | 78.4 to 81.6 | CI, `swing` |
| Bandwidth, −3 dB | | 90.95 | 124.92 | 130.43 | kHz | | datasheet, `response` |
| CMRR at 50 Hz, worst of 100 mismatch runs | slow_cold only, common mode 0.2 V and 0.3 V, median 83.55 dB | 69.77 (99 runs) | | | dB | at least 60 (stretch 70) | CI, `mismatch` |
| CMRR at 50 Hz, worst of 100 mismatch runs, gain 80 | slow_cold only, common mode 0.2 V and 0.3 V, median 87.41 dB | 70.01 (99 runs) | | | dB | at least 70 | CI, `mismatch` |
| CMRR at 50 Hz without mismatch | | 90.77 | 97.48 | | dB | | datasheet, `response` |
| Input offset within ±5 mV, share of 100 mismatch runs | slow_cold only, either gain, 0.2 V and 0.3 V | 100 (99 runs) | | | % | at least 98 | CI, `mismatch` |
| Largest input offset of 100 mismatch runs | slow_cold only | | | 1.09 | mV | | CI, `mismatch` (run 55) |
| Largest input offset of 100 mismatch runs, gain 80 | slow_cold only | | | 0.89 | mV | | CI, `mismatch` (run 55) |
| Input noise, 0.5 Hz to 150 Hz | `.noise` with the source resistors | 4.145 | 4.220 | 4.741 | uVrms | at most 8 (stretch 5) | CI, `noise` |
| Input noise, 0.5 Hz to 150 Hz, gain 80 | `.noise` with the source resistors | 4.057 | 4.131 | 4.641 | uVrms | at most 8 | CI, `noise` |
| Input noise density at 1 Hz | | 1707 | 1736 | 1948 | nV/√Hz | | datasheet, `noise_density` |
| Input noise density at 10 Hz | | 543 | 552 | 620 | nV/√Hz | | datasheet, `noise_density` |
| Input noise density at 1 kHz | | 82.3 | 85.6 | 98.1 | nV/√Hz | | datasheet, `noise_density` |
| PSRR at 50 Hz | VDD ripple, referred to the input | 80.85 | 99.50 | | dB | | datasheet, `psrr` |
| PSRR at 10 kHz | VDD ripple, referred to the input | 52.72 | 54.87 | | dB | | datasheet, `psrr` |
| Input bias current | each input, 10 MOhm to 0.25 V | 0.240 | 0.611 | 1.779 | nA | at most 2.5 | CI, `input_bias` |
| Output high in over-range | +200 mV input | 1.032 | 1.144 | 1.242 | V | | CI, `overrange` |
| Output low in over-range | −200 mV input | 2.4 | 2.4 | 2.8 | mV | | CI, `overrange` |
| Over-range recovery | ±200 mV for 100 us, OUT − REF back within 2 mV | 10.29 | 10.71 | 13.74 | us | | CI, `overrange` |
| Over-range recovery, gain 80 | ±10 mV for 200 us, OUT − REF back within 2 mV | 25.17 | 25.17 | 32.09 | us | at most 40 (both gains) | CI, row `overrange_recovery` |
| Phase reversals in over-range, both gains | ±200 mV and ±10 mV | | 0 | 0 | | 0 | CI, row `overrange_reversal` |

The specification states the CMRR and offset rows at slow, 1.08 V, 0 °C over
100 mismatch runs. In the CI draw, run 38 found no operating point at 0.3 V
common mode and gain 20, so the four mismatch rows are listed in
signoff/pending and their figures here cover the other 99 runs; run 76
converged only through ngspice's transient fallback (doc/failures.rst). The
worst CMRR falls at 0.2 V common mode, where it sits 0.23 dB below the 70 dB
stretch at gain 20. Over-range recovery is measured after the input returns to
zero, for the slower of the two polarities. At gain 80 it takes about twice as
long, because the first stage settles at a gain of 16. The holds are 100 us
at gain 20 and 200 us at gain 80, and runs with 1 ms holds recovered within
0.015 us of these. The noise densities are
taken at gain 20 and include the 10 kOhm and 11 kOhm source resistors, whose
own density together is 19 nV/√Hz at 27 °C. The noise is integrated on a
0.5 Hz grid that ends at 150 Hz. At gain 80 A3's share falls from 0.88 uVrms to
0.22 uVrms at typical, and A1 and A2 give 2.91 uVrms each at either gain
(2.86 uVrms to 3.27 uVrms over the corners, the most at slow_hot).

### Stability

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Phase margin of A1 and A2 | worst of both loops of each, in phase and in antiphase | 59.19 | 63.77 | | ° | at least 45 | CI, `stability` |
| Phase margin of A1 and A2, gain 80 | as above | 56.88 | 61.36 | | ° | at least 45 | CI, `stability` |
| Phase margin of A3 | 10 pF on OUT | 71.43 | 74.10 | | ° | at least 45 | CI, `stability` |
| Phase margin of the reference buffer | 10 pF on REF, clamp closed | 48.98 | 58.57 | | ° | at least 45 | CI, `stability` |
| Unity-gain frequency of A1 and A2 in place | common-mode loop crossover | 619 | 757 | 826 | kHz | | CI, `stability` |
| Loaded open-loop gain of A1 and A2, the lower | 10 Hz, differential loop, A2 | 61.69 | 65.10 | 65.83 | dB | at least 66, **missed** | CI, row `open_loop_stage1` |
| Loaded open-loop gain of A1 | 10 Hz, differential loop | 65.82 | 69.17 | 69.90 | dB | | CI, `stability` |

### Op-amp alone in A1's place

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Unity-gain frequency | open loop, half the string and A3's leg as load | 575 | 755 | 880 | kHz | datasheet, `opamp_poles` |
| Open-loop gain | 10 Hz, same load | 66.18 | 69.12 | 69.30 | dB | datasheet, `opamp_poles` |
| Mirror pole | MIR lagging 45° | 400 | 464 | 495 | kHz | datasheet, `opamp_poles` |
| Phase margin, open loop | same load | 84.0 | 93.1 | | ° | datasheet, `opamp_poles` |

The first cut, with the same bench on commit 8c80d55 and its own load, gave
184 kHz to 240 kHz of unity-gain frequency and its mirror pole at 276 kHz to
332 kHz. The mirror pole now sits below the unity-gain frequency, and the
nulling resistor's left-half-plane zero gives the phase back.

### Supply

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Active supply current | IBIAS included | | 59.46 | | uA | at most 120 at typical | CI, `current` |
| Active supply current, every op-amp | IBIAS included | | 59.46 | | uA | at most 70 at typical | CI, row `supply_budget` |
| Active supply current, four corners | IBIAS included, either gain | 57.00 | 59.45 | 61.45 | uA | | CI, `gain` |
| Power-down current | | | 1.92 | 39.10 | nA | at most 200 at fast_hot | CI, `current` |

| Block | Supply current at typical |
|---|---|
| A1, A2, reference buffer | 14.1 uA each |
| A3 | 14.1 uA (the total less the other blocks) |
| Reference divider | 2.0 uA |

The specification states the supply current at typical and the power-down
current at fast, 1.32 V, 85 °C. The `gain` bench reads the supply current at
both gains from its operating point, and the two agree within 0.002 uA at
every corner. The split comes from the device currents at the operating point
of the `current` bench (58.45 uA in all; the row's transient average with the
sequencer running is 59.46 uA). The twelve combinations of `make corners` were
not run on this design.

### Sequencer

| Parameter | Conditions | Result | Limit | Run |
|---|---|---|---|---|
| Testbench failures | Icarus, RTL and mapped cells | 0 | 0 | CI, `sequencer_bench` |
| Testbench failures, routed | Icarus, the flow's final netlist | 0 | 0 | CI, `sequencer_flow` |
| Unknown outputs after reset | Icarus, RTL and mapped cells | 0 | 0 | CI, `sequencer_reset` |
| Unknown outputs after reset, routed | Icarus, the flow's final netlist | 0 | 0 | CI, `sequencer_flow` |
| Route violations | kit's OpenROAD flow | 0 | 0 | CI, `sequencer_flow` |
| Worst slack, slow Liberty | 1.08 V, 125 °C, 5 % derate | 0.4123 ns | at least 0 | CI, `sequencer_flow` |
| Worst slack, fast Liberty | 1.32 V, −40 °C, 5 % derate | 0.1424 ns | at least 0 | CI, `sequencer_flow` |
| Slew, capacitance and fanout violations | each Liberty corner | 0 | 0 | CI, `sequencer_flow` |
| Lowest CLAMP through PD falling and the reset release | share of VDD | 0.99998 | at least 0.9 | CI, `isolation` |
| Highest READY through PD falling and the reset release | share of VDD | 1.8e-5 | at most 0.1 | CI, `isolation` |

doc/flow.rst describes the flow and its settings.

## Model

model/noa_vitals.va is a continuous-time Verilog-A model of the active macro
for records too long for a transistor run. You compile it with OpenVAF,
load the result in ngspice with `pre_osdi`, and place it as an N element
(`ndut INP INN OUT REF VDD VSS noa_vitals`). Each op-amp has its open-loop
gain and pole, its offset, a signed common-mode term, white and flicker input noise and its
open-loop output resistance. A1 and A2 have R and Rg, A3 has its four
resistors one by one, and the reference is VDD/2 plus twice the buffer's
offset, behind 2 kOhm.

The `model` bench fits the parameters at each corner from block runs of the
same netlists that CI simulates (A3 extracted): each op-amp's gain, output
resistance, signed common-mode gain and offset in its own feedback role with
its output held at its operating point, its noise density from 1 Hz to
10 kHz, and the measured A3 and gain-string resistors. It then makes one A3
resistor 0.5 % larger in both the model and the transistor macro, and compares
their CMRR at 50 Hz on OUT − REF, driven through 10 kOhm and 11 kOhm.

| Corner | A1, A2 common mode (ppm) | A3 common mode (ppm) | Model CMRR (dB) | Transistor CMRR (dB) | Difference (dB) |
|---|---|---|---|---|---|
| typical | 97.52 | -86.03 | 73.01 | 73.06 | 0.05 |
| slow_cold | 20.47 | -101.34 | 72.86 | 72.90 | 0.05 |
| slow_hot | 118.97 | -47.37 | 73.52 | 73.61 | 0.10 |
| fast_hot | 327.73 | -34.11 | 74.72 | 74.86 | 0.14 |

The limit on the difference is 3 dB. The fitted model also gives a gain of
19.909 V/V to 19.950 V/V (model), against the transistors' 19.908 V/V to 19.952 V/V (CI). `make model` writes the fitted parameters of each corner to
build/signoff/model/spec/model/CORNER/noa_vitals_model.spice, which you
include after `pre_osdi` of the compiled model beside it.

`make model` also runs 10 s of a 1 mV differential signal at 10 Hz under
common mode swinging 0.2 V to 0.3 V at 50 Hz through the typical model,
with its 0.5 % imbalance in place. It gave a gain of 19.948 V/V and a 50 Hz
residue of 11.18 uV at the input, 73.01 dB below the common mode.

The model is of gain 20 alone. It has R and Rg of the tapped string at its
gain-20 taps (twelve and eight units), and no tap switch, GAIN, CMS,
power-down, wake-up, clamp or rail limit, so keep its output within the swing
of the transistor macro.

## Area

| Part | Area | Source |
|---|---|---|
| A3 core, drawn | 194 um × 354 um, 68,845 um² | CI, `noa_diffamp.area_um2` of signoff/noa_diffamp.toml |
| Sequencer, routed | 110.4 um × 109.62 um die, 12,102 um² (core 5,171 um²) | flow, on an earlier commit |
| Analog macro, estimate | 241,597 um² | `make datasheet` |
| Whole macro, estimate | about 254,000 um² | analog estimate plus the sequencer's die |

The estimate adds the device area of every block, 71,752 um² from the
netlists, and divides it by the fill of the drawn core, whose devices take
20,446 um² of its 68,845 um² (29.7 %). The drawn core grew from 42,138 um²
with the op-amp's larger pair and mirror and the 39 kOhm units, and its fill
fell, so the estimate is pessimistic until the other blocks are drawn. The
rppd resistors and cmim capacitors take most of the device area. The drawn
core is shown below (doc/layout.rst).

![A3 core layout](noa_diffamp_layout.png)

## Application notes

### Electrode bias and coupling

The macro has no common-mode output, so your electrode network must hold INP
and INN between 0.2 V and 0.3 V at all times, power-down included. An input
that drifts towards VSS while PD is high takes the coupling network's time
constant to come back, and READY does not wait for it. The testbenches use
32 nF coupling capacitors with 10 MOhm from each input to a 0.25 V bias, a
high-pass corner of 0.5 Hz.

Each input draws a gate current of up to 1.779 nA (row `input_bias`),
which shifts the input through your bias resistor. Keep that resistor at
20 MOhm or less, so that the shift stays within 50 mV and an input biased at
0.25 V stays in range.

### CLK, PD and GAIN

Hold PD high while VDD ramps. The sequencer has no power-on reset of its own;
its rail and reset come up only when PD falls, so a PD that is low during the
ramp can leave its counter in any state. Hold PD high for at least 1 us at a
time. A shorter pulse can switch the analog blocks off without resetting the
sequencer, and READY then stays high while OUT recovers. Start CLK before or
when PD falls, and keep it running until READY rises, because the clamp stays
closed while the clock is stopped. Once READY is high you may stop CLK; the
wake-up benches stop it 7 to 9 edges after READY and read OUT's final value
with it stopped. PD and GAIN are synchronised inside, so they need no phase to
CLK. After you change GAIN, run CLK until READY rises again. READY falls at
once when GAIN changes, also with CLK stopped, and stays low until the new
gain is in use.

### ADC loading on OUT and REF

Sample OUT against REF with a differential or pseudo-differential ADC input,
so that the reference and its noise cancel. Every row is judged with 10 pF on
OUT and on REF. The runs below show how far you can go beyond that. They were
made with `signoff sim signoff/noa_vitals.toml stability` and `wake` on this
design, with the bench parameters `out_load` and `ref_load` set by `--at`.

| Load | Run | Result |
|---|---|---|
| OUT 22 pF, 33 pF, 47 pF (REF 47 pF) | `wake`, slow_hot | OUT error at READY 0.41 mV, 0.55 mV, 0.25 mV |
| OUT 47 pF, 100 pF, 220 pF, 470 pF | `stability`, fast_hot | A3 margin 58.4°, 46.6°, 34.8°, 26.3° |
| OUT 47 pF, 100 pF, 220 pF, 470 pF | `stability`, typical | A3 margin 62.8°, 51.6°, 39.3°, 30.1° |
| OUT 1 nF, REF 47 pF | `stability`, four corners | A3 margin 21.0° at fast_hot, below 45° at three corners |
| REF 15 pF, 22 pF, 33 pF, 47 pF | `stability`, fast_hot | buffer margin 45.8°, 42.1°, 37.7°, 33.8° |

Keep the capacitance on OUT at 47 pF or less, pins, wiring and the ADC's
sampling capacitor included. A3's output stage now carries 7.9 uA, so its loop
loses margin above about 100 pF. Keep the capacitance on REF at 15 pF or
less: the buffer's loop is closed before the 2 kOhm output resistor, and its
output stage carries the same 7.9 uA. Loads above 47 pF on OUT were not run
through a wake-up, and other corners than those named were not run with these
loads.

OUT is A3's output through the clamp's series gate, whose on-resistance lies
outside A3's loop (at most 2.5 kOhm at slow_cold). A resistive load R on OUT
therefore divides the output by at most 2.5 kOhm/R, so 1 MOhm costs at most
0.25 % of gain. A current I drawn from REF moves OUT − REF by I × 2 kOhm
(1 uA gives 2 mV at the output, 0.1 mV at the input). These two are hand
figures from the stated resistances, and were not simulated.

A switched-capacitor ADC input kicks OUT and REF at every sample, and A3's
loop, which crosses over at 118 kHz to 151 kHz (CI, `stability`), takes about
a microsecond per time constant to recover. Allow a track time of at least
15 us (about ten time constants at the slowest corner, a hand estimate) or
sample through your own RC filter.

## Plots

The plots below come from `make plots` at typical on the same sources as CI,
with A3 extracted. The CMRR curves are ten mismatch samples beside the nominal
circuit.

![Gain and CMRR against frequency](plot_response.png)

![Input noise density](plot_noise.png)
