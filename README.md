# noa-vitals

noa-vitals is a biopotential instrumentation amplifier macro for a wearable
microcontroller on IHP SG13G2. It takes an AC-coupled electrode signal of up to
±10 mV differential at an input common mode of 0.2 V to 0.3 V and gives
REF + 20·(INP − INN) at OUT, with REF at half of VDD, or REF + 80·(INP − INN)
with GAIN high. It runs from the 1.2 V core rail (1.08 V to 1.32 V, 0 °C to
85 °C) on sg13_lv devices, rppd resistors and cmim capacitors only. Its main
figure is CMRR at 50 Hz without trim. A power-down pin stops every current
path, and a wake-up sequence ends in a READY flag.

The circuit is a three-op-amp in-amp. A1 and A2 follow the inputs with a gain
of 4 or 16. Their feedback is one string of 32 identical rppd units from VA to
VB (1.3 kOhm each, 41.6 kOhm in all), and each op-amp's inverting input takes a
tap through an NMOS switch that carries only its gate current: A1 tap a from
the top and A2 tap 32 − a, so G1 = 32/(32 − 2a), 4 at a = 12 and 16 at a = 15.
The string's centre CMS carries (VA + VB)/2. A3 is a difference stage of gain
5, whose four resistors are twelve identical 39.0 kOhm units (R1 one unit, R2
five in series), drawn as a common-centroid row in Magic with its op-amp and
simulated as extracted. The reference is an rppd divider at VDD/4 behind the
same op-amp as a buffer of gain 2. A 1 uA current into IBIAS feeds a mirror
tree for every op-amp. While the output clamp is closed, A3 settles on its own
node A3O and OUT rests on REF through a shunt gate, so the two loops never
fight.

Every op-amp is the same cell: a PMOS pair, self-cascoded, of 900 um2 a side
at W/L 9, on a cascoded NMOS mirror, and a class-A output stage with a Miller
capacitor and a nulling resistor. It draws 14.1 uA, of which 4.3 uA run its
first stage and 7.9 uA its output stage, and no op-amp has a second output
source. Its unity-gain frequency in A1's place is 575 kHz to 880 kHz and its
noise 2.86 uVrms to 3.27 uVrms from 0.5 Hz to 150 Hz (bench `opamp_poles`
and `noise`, four corners).

A SystemVerilog sequencer on a power-gated rail runs the wake-up. Its reset is
held for 2.2 us to 3.4 us after PD falls (`make corners`) by an RC delay that
discharges to VSS. Once the reset ends, it synchronises PD on two clock edges,
counts 20 more and releases the clamp (22 edges after the reset ends), then
raises READY 8 edges later. It synchronises GAIN the same way and drives the
taps through GAINQ. A change of GAIN after READY drops READY at once, without
a clock edge, closes the clamp on the next edge, moves the taps one edge later,
then counts 20 edges to the release and 8 more to READY, as after a wake-up; a
second change during the count starts it again. In power-down the sequencer's
rail is held at VSS and GAINQ is isolated to gain 20.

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

## Results

Figures are from the sign-off run of `.ci/run` on a clean clone of commit
372db01 (`signoff run signoff/noa_vitals.toml`, verdict SIGNOFF OPEN: every
row is met but those listed in signoff/pending), which doc/datasheet.md
quotes as well. Every macro bench ran with A3 drawn and
extracted (capacitance only) and every other block as its schematic with
estimated wire loads. A figure over corners is the worst of typical,
slow_cold, slow_hot and fast_hot. Every operating point converged directly
except in two of the 100 mismatch runs, described below.

| Row | Limit | Result | Where (A3 extracted) |
|---|---|---|---|
| Differential gain | 19.6 V/V to 20.4 V/V | 19.908 V/V to 19.952 V/V | four corners |
| CMRR at 50 Hz, worst of 100 mismatch runs, common mode 0.2 V and 0.3 V | at least 60 dB (stretch 70 dB) | 69.77 dB over 99 runs, one run without an operating point, **open** | slow_cold |
| Offset within ±5 mV, share of 100 runs | at least 98 % | 100 % of 99 runs, **open** as above | slow_cold |
| Input noise, 0.5 Hz to 150 Hz | at most 8 uVrms (stretch 5) | 4.145 uVrms to 4.741 uVrms | four corners |
| Active supply current | at most 120 uA | 59.46 uA | typical |
| Power-down current | at most 200 nA | 39.10 nA | fast_hot |
| READY after PD falls | at most 40 us | 32.47 us | four corners |
| OUT from its final value at READY | at most 2 mV | 0.063 mV to 0.149 mV | four corners |
| Function, full scale at common mode 0.3 V | 19.6 V/V to 20.4 V/V | 19.906 V/V to 19.958 V/V | four corners |
| Function with 50 Hz common mode | 19.6 V/V to 20.4 V/V | 19.946 V/V | typical |
| Phase margin of A1 and A2 | at least 45° | 59.19° | fast_hot |
| Phase margin of A3 | at least 45° | 71.43° | fast_hot |
| Phase margin of the reference buffer | at least 45° | 48.98° | fast_hot |
| Model against transistors, 50 Hz CMRR with 0.5 % imbalance in one A3 resistor | at most 3 dB | 0.05 dB to 0.14 dB | four corners |
| Sequencer testbench failures | 0 | 0 | Icarus, RTL and mapped cells |
| Unknown outputs after reset | 0 | 0 | Icarus, RTL and mapped cells |
| Sequencer route violations | 0 | 0 | kit's OpenROAD flow |
| Sequencer worst slack, slow Liberty, 5 % derate | at least 0 ns | 0.4123 ns | 1.08 V, 125 °C |
| Sequencer worst slack, fast Liberty, 5 % derate | at least 0 ns | 0.1424 ns | 1.32 V, −40 °C |

The noise is integrated on a 0.5 Hz grid that ends at 150 Hz. The
specification's rows hold at gain 20. The project adds rows of its own at
gain 80 and elsewhere, judged in the same run:

| Row | Limit | Result | Where |
|---|---|---|---|
| `gain_high`, differential gain at 10 Hz, gain 80 | 78.4 V/V to 81.6 V/V | 79.000 V/V to 79.414 V/V | four corners |
| `swing_high`, incremental gain at ±3.75 mV, common mode 0.2 V and 0.3 V, gain 80 | 78.4 V/V to 81.6 V/V | 78.561 V/V to 79.150 V/V | four corners |
| `cmrr_high`, CMRR at 50 Hz, worst of 100 mismatch runs, gain 80, 0.2 V and 0.3 V | at least 70 dB | 70.01 dB over 99 runs, **open** as above | slow_cold |
| `offset_high`, offset within ±5 mV, share of 100 runs, gain 80 | at least 98 % | 100 % of 99 runs, **open** as above | slow_cold |
| `noise_high`, input noise 0.5 Hz to 150 Hz, gain 80 | at most 8 uVrms | 4.057 uVrms to 4.641 uVrms | four corners |
| `stability_stage1_high`, phase margin of A1 and A2, gain 80 | at least 45° | 56.88° | fast_hot |
| `gain_change_time`, READY after a change of GAIN, both directions, ±3.75 mV | at most 40 us | 31.47 us | four corners |
| `gain_change_error`, OUT from its final value at that READY | at most 2 mV | 0.234 mV to 1.235 mV | four corners |
| `supply_budget`, supply current with every op-amp | at most 70 uA | 59.46 uA | typical |
| `overrange_recovery`, back within 2 mV after ±200 mV (gain 20) and ±10 mV (gain 80) | at most 40 us | 25.17 us to 32.09 us | four corners |
| `overrange_reversal`, over-range steps with OUT − REF of the wrong sign | 0 | 0 | four corners |
| `open_loop_stage1`, loaded open-loop gain of A1 and A2 at 10 Hz, the lower | at least 66 dB | 61.69 dB to 65.83 dB, **missed** | four corners |
| `plain_op`, failed operating points from scratch, 0.2 V, 0.25 V and 0.3 V at both gains | at most 0 | 0 | four corners |
| `swing`, incremental gain at ±15 mV differential, common mode 0.2 V and 0.3 V | 19.6 V/V to 20.4 V/V | 19.866 V/V to 19.929 V/V | four corners |
| `input_bias`, input gate current with 10 MOhm to 0.25 V | at most 2.5 nA | 0.24 nA to 1.78 nA | four corners |
| `isolation_clamp`, lowest CLAMP through PD falling and the reset release, share of VDD | at least 0.9 | 0.99998 | four corners |
| `isolation_ready`, highest READY through PD falling and the reset release, share of VDD | at most 0.1 | 1.8e-5 | four corners |
| `wake_cells_ready`, READY after PD falls with the sequencer on kit cells | at most 40 us | 32.462 us | typical |
| `pd_pulse_error`, OUT from its final value whenever READY is high after a 1 us PD pulse after READY, sequencer on kit cells | at most 2 mV | 0.008 mV to 0.042 mV | four corners, pulse run |
| `pd_pulse_ready`, READY after PD falls from that pulse | at most 40 us | 31.760 us to 32.765 us | four corners, pulse run |
| `pd_pulse_short`, as `pd_pulse_error` after a 20 ns pulse, printed with no limit | none | 101.65 mV | typical, pulse run |
| `sequencer_final_bench` and `sequencer_final_reset`, both testbenches on the flow's final netlist | 0 | 0 and 0 | Icarus |
| `sequencer_slew_*`, `_capacitance_*`, `_fanout_*`, the flow's electrical violations | 0 | 0 at both Liberty corners | kit's OpenROAD flow |
| `difference_gain`, the drawn A3 core alone (signoff/noa_diffamp.toml) | 4.95 V/V to 5.05 V/V | 4.9908 V/V to 4.9977 V/V | four corners, extracted |

The three `pd_pulse` rows are newer than the sign-off run of 372db01, and
their figures come from the pulse run, `signoff sim signoff/noa_vitals.toml
pd_pulse` on this design; `.ci/run` on a clean clone of 05d9e8a gave the same
figures. The bench drives CLK, PD and GAIN through kit buffers, holds the
inputs at +10 mV and 0.3 V common mode, and raises PD between two CLK edges
about 2 us after READY.

The loaded open-loop gain of A1 and A2 is the one row whose figure misses its
limit. A2 drives half the gain string and A3's inverting leg, and its second
stage of 7.9 uA gives a gain of only about 1.5 into that load (a hand
estimate from its gm and the load), so it reaches 61.7 dB at fast_hot and
65.8 dB at best, against 66 dB. A1 gives 65.8 dB to 69.9 dB. The gain rows at
gain 80 hold with it. Three attempts are recorded in doc/failures.rst, and the
row stands in signoff/pending.

After a change of GAIN the taps move 3.46 us after GAIN and READY follows
28 edges later, 31.47 us after the change. The first stage's differential
loop at a gain of 16 now crosses over at 36 kHz to 47 kHz (time constant
3.4 us to 4.4 us), so OUT is within 1.23 mV of its final value when READY
rises at the worst corner with the whole ±3.75 mV gain-80 input range.
Over-range of ±200 mV at gain 20 and ±10 mV at gain 80 keeps OUT's sign and
recovers within 2 mV in 10 us to 14 us and 25 us to 32 us. The supply
current is the same at both gains (59.45 uA at typical, `gain`).

The drawn core passes the kit's DRC with no errors and matches its schematic
in LVS. It measures 194 um by 354 um (68,845 um²), and the project's own
check of LU.b and the wide-metal spacing finds no violation. The planted
faults are caught: the gain-20 tap switch of A1 wired one unit off fails
`gain`, the op-amp's Miller capacitor drawn at half its plate fails
`stability_stage1`, the layout script's four-unit feedback string fails LVS,
and the off-by-one release compare fails `sequencer_bench`. The whole
`.ci/run` on a clean clone of 05d9e8a took 19 min 10 s on 8 cores; its
longest bench is `pd_pulse` (12.5 min to 14.1 min a run, five runs side by
side), then `wake_cells` (6.2 min at typical), and `isolation` takes 2.7 min
to 3.1 min a corner.

A plain operating point of the macro from scratch, with no nodeset, first
failed at slow_hot and 0.3 V common mode with A3 extracted. The cause is the
extraction: Magic writes every rppd body as a node of its own, joined to no
device, and signoff ties each such node to ground through 1e15 Ohm, below
ngspice's pivot tolerance (doc/failures.rst). With this design the same
operating point converges at every corner, common mode and gain (row
`plain_op`). The mismatch runs are another matter, below.

### Op-amp

Every op-amp is one cell. Its first stage runs 4.3 uA through a
self-cascoded PMOS pair of 900 um² a side at W/L 9, which keeps the pair in
weak inversion for its gm, into a cascoded NMOS mirror of 1,400 um² a side.
Its output stage runs 7.9 uA. The figures below are the op-amp in A1's place
with half the gain string and A3's leg as its load, opened at AC (bench
`opamp_poles`, `make datasheet`), against the first cut with the same bench
on commit 8c80d55.

| Figure | First cut | This design |
|---|---|---|
| Unity-gain frequency, four corners | 184 kHz to 240 kHz | 575 kHz to 880 kHz |
| Mirror pole (MIR lagging 45°) | 276 kHz to 332 kHz | 400 kHz to 495 kHz |
| Open-loop gain at 10 Hz, into its own stage-1 load | 67.4 dB to 75.7 dB | 66.2 dB to 69.3 dB |
| Noise of one op-amp, 0.5 Hz to 150 Hz, typical (`noise`) | 3.93 uVrms | 2.91 uVrms |
| Supply current of one op-amp, typical | 17.5 uA, plus 7 uA to 10.5 uA of boost | 14.1 uA |

The mirror pole sits below the unity-gain frequency. The 42 kOhm nulling
resistor puts the Miller zero in the left half plane near 1 MHz, which gives
the phase back, so the stage-1 loops keep at least 56.9° at both gains. Of
one op-amp's noise power at typical, the pair's long halves M1A and M2A give
57 %, the mirror 33 % and the pair's short halves 9 %.

The supply current splits as follows at typical, from the device currents
at the operating point of the `current` bench (`signoff sim`, this design).

| Block | Supply current at typical |
|---|---|
| A1, A2, reference buffer | 14.1 uA each |
| A3 | 14.1 uA (the total less the other blocks, since A3 is extracted) |
| Reference divider | 2.0 uA |
| Macro, operating point | 58.45 uA |
| Macro, row `supply_current` (transient average, sequencer running on kit cells) | 59.46 uA |

A1 and A2 meet the 14 uA that the plan gives them, and the macro its 60 uA
before the right-leg drive. A3 and the buffer draw 14.1 uA against the 10 uA
planned, because they are the same cell; with 10 uA each the gain-80 swing
and the buffer's margin fell below their limits at fast_hot
(doc/failures.rst). This is listed in signoff/pending.

Run 38 of the 100 mismatch runs found no operating point at 0.3 V common
mode and gain 20: the direct solution, gmin and source stepping and ngspice's
transient fallback all failed, so the CMRR and offset rows have no value for
that run, and they stand in signoff/pending with the figures of the other 99.
Run 76 converged only by the transient fallback. On other draws 1 to 7 runs in
100 fall back; a 1e-15 S shunt on any of several logic nodes that drive the
analog switches lets such a run converge directly, but the cause in the
circuit is not found (doc/failures.rst). The worst CMRR, at 0.2 V common mode,
sits 0.23 dB below the 70 dB stretch at gain 20 and 0.01 dB above the 70 dB
row at gain 80.

The noise stretch of 5 uVrms is met at every corner (4.741 uVrms at
slow_hot); one op-amp gives 2.86 uVrms to 3.27 uVrms. doc/datasheet.md is the
user's datasheet, with the electrical table, the model, the area and the
application notes. doc/flow.rst has the sequencer's flow, doc/crossings.rst has
the crossings of the specification's ranges, the sweep of `make corners` and
the mismatch runs of `make mc`, and doc/layout.rst the drawn core.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V core rail and ground |
| INP, INN | input | electrode inputs, common mode 0.2 V to 0.3 V, up to ±10 mV differential; gate current up to 1.8 nA each, so bias them through 20 MOhm or less |
| OUT | output | REF + 20·(INP − INN), drives up to 47 pF (doc/datasheet.md, ADC loading) |
| REF | output | VDD/2 behind a 2 kOhm rppd, drives up to 15 pF (doc/datasheet.md, ADC loading) |
| IBIAS | input | 1 uA from a PMOS source on VDD; the pin is opened in power-down |
| PD | input | power-down, active high, VDD-referred CMOS, high for at least 1 us at a time; must be high while VDD ramps |
| CLK | input | 1 MHz clock, VDD-referred; must run from PD falling, and from any change of GAIN, until READY; it may stop while READY is high |
| GAIN | input | gain select, VDD-referred CMOS: low 20 V/V, high 80 V/V; synchronised inside |
| READY | output | high once OUT is valid after a wake-up or a change of GAIN; falls at once, without a clock edge, while GAIN differs from the gain in use |

The macro has no common-mode output. Your electrode bias must hold INP and INN
between 0.2 V and 0.3 V at all times, power-down included, because an input
that drifts towards VSS while PD is high takes the coupling network's time
constant to come back, and READY does not wait for it. The testbenches use 32 nF
coupling capacitors with 10 MOhm to a 0.25 V bias.

Each input draws a gate current of up to 1.8 nA (fast, 1.32 V, 85 °C, project
row `input_bias`, at most 2.5 nA), which shifts the input through your bias
resistor. Keep that resistor at 20 MOhm or less, so that the shift stays within
50 mV and an input biased at 0.25 V stays in the 0.2 V to 0.3 V range.

The analog macro `noa_vitals` (spice/noa_vitals.spice) brings out the
sequencer's side as its own pins, so that a testbench attaches either the
d_cosim model or the synthesised cell netlist:

| Pin | Direction | Function |
|---|---|---|
| VDDQ | output | gated rail of the sequencer |
| RSTN | output | sequencer reset, low in power-down and for 2.2 us to 3.4 us after PD falls |
| CLAMPQ, READYQ, GAINQ | input | the sequencer's clamp, ready and tap outputs, isolated inside until the reset ends (GAINQ to gain 20) |

The GAIN pin itself belongs to the sequencer: a testbench drives it into
`noa_seq_cosim` or `noa_seq_cells` beside CLK and PD.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice with d_cosim,
Icarus Verilog, Yosys, OpenVAF, OpenROAD and KLayout with the kit's OpenROAD
flow under `$FLOW_HOME`, Python 3, and the `signoff` command.

| Command | What it does |
|---|---|
| `make typical` | the whole macro at 27 °C and 1.2 V: gain, noise with each block's share, supply and power-down current, then CMRR and offset over ten mismatch samples |
| `make wake` | two wake-ups at typical, at +15 mV and −15 mV input, then changes to gain 80 and back at +3.75 mV and −3.75 mV |
| `make wake-cells` | one wake-up at typical with the sequencer on kit cells behind its header |
| `make mc VDD=1.08` | 100 fixed-seed mismatch runs at slow, 0 °C, with the yield against each row, the worst runs and the count of transient fallbacks |
| `make corners` | every per-corner bench at tt, ss and ff, 1.08 V and 1.32 V, 0 °C and 85 °C, as one table |
| `make crossings` | the shortest benches at seven crossings of the specification's ranges |
| `make layout` | A3's drawn core as build/layout/noa_diffamp.gds, its picture and its LVS netlist |
| `make rules` | the project's own check of LU.b and the wide-metal spacing on the drawn core |
| `make model` | fits the Verilog-A model at the four corners, compares its 50 Hz CMRR with the transistors' and runs a 10 s record through it |
| `make datasheet` | the datasheet's figures that no row holds (PSRR, bandwidth, noise density, the op-amp's poles in A1's place) at the four corners, and the area estimate |
| `make plots` | the datasheet's plots at typical, into doc/ |
| `make schematics` | the op-amp's and A3's schematics as pictures, into doc/ (needs ImageMagick) |
| `make flow` | the sequencer through the kit's OpenROAD flow into build/flow, its timing and electrical figures, and both testbenches on its final netlist |
| `make test` | the design code's tests, the rule check, the drawn core's sign-off, then the whole sign-off |
| `.ci/run` | installs what it needs, cleans, runs `make test` and prints signoff/pending |

The simulation targets install the design code into build/venv and build the
netlists, the sequencer and the drawn core first. With that build in place,
`make typical` took 24 s on 8 cores, and it prints each figure as its bench
ends.

`signoff` is a required tool. It judges every row of
signoff/noa_vitals.limits.toml, and its last line decides: only SIGNOFF PASS is
signed off. While anything in signoff/pending is open, the verdict is SIGNOFF
OPEN.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf schematics and symbols: op-amp, bias tree, tapped gain string, first stage, A3, reference network, clamp, sequencer supply |
| spice/ | the SPICE levels above the leaves, and the sequencer's d_cosim wrapper |
| rtl/ | the sequencer |
| model/ | the Verilog-A model of the active macro |
| flow/ | the sequencer's settings and script for the kit's OpenROAD flow |
| layout/ | the Magic Tcl script that draws A3's core |
| benches/ | one ngspice deck a row, and the sequencer's testbench scripts |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| corners/ | the configuration of the crossings, which adds corners to the sign-off one |
| noa_design/ | the three-op-amp analysis, the function benches' gain fit, the noise split, the summaries of `make mc` and `make corners`, the model fit, the flow's report reader, the plots and the area estimate |
| tools/ | xschem set-up, sequencer synthesis and its cell netlist writer, the wire-load writer, the rule check and the schematic picture writer |
| tests/ | pytest and Icarus tests, their cases and the planted faults |
| doc/ | the datasheet, the design review table, the design failures, the drawn core, the sequencer flow, and the crossings and mismatch runs |

Every leaf schematic carries an estimated wire load on each signal net:
0.1 fF/um over 10 um of route for each device terminal on the net, plus a bus as
long as the widest device that the net reaches. tools/wire_loads.py typed them
from the netlists, and you run it again after you change a leaf. They carry xschem's
`lvs_ignore=open`, so the drawn core's LVS netlist (build/lvs/noa_diffamp.spice)
leaves them out, and the extracted core brings its own wiring capacitance.

tools/check_rules.py measures two of the kit's rules again on the drawn core
with KLayout's Python module. For LU.b it finds N+ active and substrate ties
(P+ active outside an n-well) as the kit's deck does, and flags every part of
an N+ area more than 20 um from a tie, as a true distance. The wide-metal check
flags a space below 0.22 um on Metal1 and 0.24 um on Metal2 to Metal5 beside a
line wider than 0.3 um or 0.39 um over a run above 1 um, below 0.6 um where
width and run both pass 10 um, and below 5 um on TopMetal2 beside lines wider
than 5 um over more than 50 um. It prints one line a rule and fails on any
violation or on a file it cannot read. It measures spaces without the
shielding of a wide line's own edges, because the kit's deck as installed
passed the test cases in tests/cases/ that break M1.e, M3.f and TM2.bR, and a
diagonal LU.b gap.

The first cuts of the leaf schematics, and their redrawing with wires, were
typed out by throwaway scripts that are not part of the project; the
netlists before and after the redrawing were compared device by device and
are the same. The tapped gain string, the first stage and the GAINQ
isolation in the sequencer supply were typed the same way. The schematics are
the sources from now on.
build/seq/noa_seq_cells.spice is generated by tools/seq_cells.py from the Yosys
netlist and is not committed.

## Not run yet

The sequencer's routed layout gets no KLayout DRC or LVS, because the flow's
`make lvs` fails as installed, so `route_violations` counts the detailed
router's violations and antenna nets alone. Its final netlist runs in Icarus
as zero-delay Liberty functions. The transistor benches run the Yosys netlist
of 43 cells, not the routed one of 53. `make corners` was run on earlier
commits (doc/crossings.rst), before the second gain, and not again on this
design; `make crossings` and the mismatch draws of doc/crossings.rst were run
on this design. The row on the wake-up with kit cells, `wake_cells_ready`,
is judged at typical only; `pd_pulse` wakes the macro on kit cells at the
four corners before its pulse, with READY 32.461 us to 32.466 us after PD
falls, printed with no row of its own. The PD pulse ran at 1 us at the four
corners and at 20 ns at typical, 250 ns after a rising CLK edge; other widths
and phases, and the crossings, were not run with it. The loads above
10 pF in the datasheet's note on ADC loading were run at the corners named
there only. The Verilog-A model is of gain 20 alone and has no power-down,
wake-up, clamp or rail limit.
