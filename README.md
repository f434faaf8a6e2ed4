# noa-vitals

noa-vitals is a biopotential instrumentation amplifier macro for a wearable
microcontroller on IHP SG13G2. It takes an AC-coupled electrode signal of up to
±10 mV differential at an input common mode of 0.2 V to 0.3 V and gives
REF + 20·(INP − INN) at OUT, with REF at half of VDD. It runs from the 1.2 V core
rail (1.08 V to 1.32 V, 0 °C to 85 °C) on sg13_lv devices, rppd resistors and
cmim capacitors only. Its main figure is CMRR at 50 Hz without trim. A
power-down pin stops every current path, and a wake-up sequence ends in a READY
flag.

The circuit is a three-op-amp in-amp. A1 and A2 follow the inputs with a gain
of 1 + 2R/Rg = 4 from one string of identical rppd units. A3 is a difference
stage of gain 5, whose four resistors are twelve identical 9.74 kOhm units (R1 one
unit, R2 five in series), drawn as a common-centroid row in Magic and simulated
as extracted. A3 carries a second output source, because its feedback string
draws most of one class-A output stage at the top of the swing. The reference is
an rppd divider at VDD/4 behind the same op-amp as a buffer of gain 2. A 1 uA
current into IBIAS feeds a mirror tree for every op-amp. While the output clamp
is closed, A3 settles on its own node A3O and OUT rests on REF through a shunt
gate, so the two loops never fight. A SystemVerilog sequencer on a power-gated
rail counts 20 clock edges after PD falls, releases the clamp and raises READY 8
edges later. In power-down its rail is held at VSS, and its reset is held for
2.2 us to 3.4 us after PD falls (`make corners`) by an RC delay that discharges
to VSS.

```
 INP ──── A1 ── VA ─┐                                   ┌─ series gate ── OUT
          R-Rg-R    ├─ A3, R1 and five-unit R2 ── A3O ──┤
 INN ──── A2 ── VB ─┘        │ reference leg            └─ shunt gate + rppd ── REFO
 VDD ── switch ── divider ── VDD/4 ── buffer (x2) ── REFO ── rppd ── REF
 IBIAS ── switch ── bias tree ── A1, A2, A3, buffer
 PD ── header ── VDDQ ── sequencer ── isolation ── CLAMP, READY
 CLK ──────────────────────┘
```

## Results

Figures are from the sign-off run of `.ci/run` on a clean clone of this
commit's parent (`signoff run signoff/noa_vitals.toml`, verdict SIGNOFF OPEN,
19 of 23 items met, the 4 open ones listed in signoff/pending). Every macro
bench ran with A3 drawn and extracted (capacitance only) and every other block
as its schematic with estimated wire loads. A figure over corners is the worst
of typical, slow_cold, slow_hot and fast_hot. No run's operating point fell
back to ngspice's transient one.

| Row | Limit | Result | Where (A3 extracted) |
|---|---|---|---|
| Differential gain | 19.6 V/V to 20.4 V/V | 19.937 V/V to 19.980 V/V | four corners |
| CMRR at 50 Hz, worst of 100 mismatch runs | at least 60 dB (stretch 70 dB) | 74.84 dB | slow_cold |
| Offset within ±5 mV, share of 100 runs | at least 98 % | 100 % (largest 1.13 mV) | slow_cold |
| Input noise, 0.5 Hz to 150 Hz | at most 8 uVrms (stretch 5) | 5.555 uVrms to 6.264 uVrms | four corners |
| Active supply current | at most 120 uA | 86.30 uA | typical |
| Power-down current | at most 200 nA | 55.23 nA | fast_hot |
| READY after PD falls | at most 40 us | 32.47 us | four corners |
| OUT from its final value at READY | at most 2 mV | 0.311 mV to 0.927 mV | four corners |
| Function, full scale at common mode 0.3 V | 19.6 V/V to 20.4 V/V | 19.916 V/V to 19.961 V/V | four corners |
| Function with 50 Hz common mode | 19.6 V/V to 20.4 V/V | 19.954 V/V | typical |
| Phase margin of A1 and A2 | at least 45° | 52.46° | fast_hot |
| Phase margin of A3 | at least 45° | 87.57° | fast_hot |
| Phase margin of the reference buffer | at least 45° | 59.36° | fast_hot |
| Sequencer testbench failures | 0 | 0 | Icarus, RTL and mapped cells |
| Unknown outputs after reset | 0 | 0 | Icarus, RTL and mapped cells |

The project adds rows of its own, judged in the same run:

| Row | Limit | Result | Where |
|---|---|---|---|
| Incremental gain at ±15 mV differential, common mode 0.2 V and 0.3 V | 19.6 V/V to 20.4 V/V | 19.863 V/V to 19.964 V/V | four corners |
| Input gate current with 10 MOhm to 0.25 V | at most 2.5 nA | 0.29 nA to 2.09 nA | four corners |
| Lowest CLAMP through PD falling and the reset release, share of VDD | at least 0.9 | 0.99998 | four corners |
| Highest READY through PD falling and the reset release, share of VDD | at most 0.1 | 2.5e-5 | four corners |
| Difference gain of the drawn A3 core alone (signoff/noa_diffamp.toml) | 4.95 V/V to 5.05 V/V | 4.994 V/V to 4.999 V/V | four corners, extracted |

The drawn core passes the kit's DRC with no errors and matches its schematic
in LVS. It measures 206 um by 205 um (42,138 um²), and the project's own check
of LU.b and the wide-metal spacing finds no violation. The planted faults are
caught: the gain string's Rg tap placed one unit low fails `gain`, the layout
script's four-unit feedback string fails LVS, and the off-by-one release
compare fails `sequencer_bench`. The whole `.ci/run` took 9 min 30 s on 8 cores.

The noise stretch of 5 uVrms is missed at every corner. The model row, the
sequencer's flow rows and the datasheet are not built yet; signoff/pending lists
them. doc/crossings.rst has the crossings of the specification's ranges, the
sweep of `make corners` and the mismatch runs of `make mc`, and doc/layout.rst
the drawn core.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V core rail and ground |
| INP, INN | input | electrode inputs, common mode 0.2 V to 0.3 V, up to ±10 mV differential; gate current up to 2.1 nA each, so bias them through 20 MOhm or less |
| OUT | output | REF + 20·(INP − INN), drives 10 pF |
| REF | output | VDD/2 behind a 2 kOhm rppd, drives up to 10 pF |
| IBIAS | input | 1 uA from a PMOS source on VDD; the pin is opened in power-down |
| PD | input | power-down, active high, VDD-referred CMOS; must be high while VDD ramps |
| CLK | input | 1 MHz clock, VDD-referred; must run from PD falling until READY |
| READY | output | high once OUT is valid after a wake-up |

The macro has no common-mode output. Your electrode bias must hold INP and INN
between 0.2 V and 0.3 V at all times, power-down included, because an input
that drifts towards VSS while PD is high takes the coupling network's time
constant to come back, and READY does not wait for it. The testbenches use 32 nF
coupling capacitors with 10 MOhm to a 0.25 V bias.

Each input draws a gate current of up to 2.1 nA (fast, 1.32 V, 85 °C, project
row `input_bias`, at most 2.5 nA), which shifts the input through your bias
resistor. Keep that resistor at 20 MOhm or less, so that the shift stays within
50 mV and an input biased at 0.25 V stays in the 0.2 V to 0.3 V range.

The analog macro `noa_vitals` (spice/noa_vitals.spice) brings out the
sequencer's side as its own pins, so that a testbench attaches either the
d_cosim model or the synthesised cell netlist:

| Pin | Direction | Function |
|---|---|---|
| VDDQ | output | gated rail of the sequencer |
| RSTN | output | sequencer reset, low in power-down and for about 2 us after PD falls |
| CLAMPQ, READYQ | input | the sequencer's clamp and ready outputs, isolated inside until the reset ends |

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice with d_cosim,
Icarus Verilog, Yosys and Python 3, and the `signoff` command.

| Command | What it does |
|---|---|
| `make typical` | the whole macro at 27 °C and 1.2 V: gain, noise with each block's share, supply and power-down current, then CMRR and offset over ten mismatch samples |
| `make wake` | two wake-ups at typical, at +15 mV and −15 mV input |
| `make mc VDD=1.08` | 100 fixed-seed mismatch runs at slow, 0 °C, with the yield against each row, the worst runs and the count of transient fallbacks |
| `make corners` | every per-corner bench at tt, ss and ff, 1.08 V and 1.32 V, 0 °C and 85 °C, as one table |
| `make crossings` | the shortest benches at seven crossings of the specification's ranges |
| `make layout` | A3's drawn core as build/layout/noa_diffamp.gds, its picture and its LVS netlist |
| `make rules` | the project's own check of LU.b and the wide-metal spacing on the drawn core |
| `make test` | the design code's tests, the rule check, the drawn core's sign-off, then the whole sign-off |
| `.ci/run` | installs what it needs, cleans, runs `make test` and prints signoff/pending |

The simulation targets install the design code into build/venv and build the
netlists, the sequencer and the drawn core first. From a clean clone, `make
typical` takes 28 s on 8 cores, about half of it in that build, and prints each
figure as its bench ends.

`signoff` is a required tool. It judges every row of
signoff/noa_vitals.limits.toml, and its last line decides: only SIGNOFF PASS is
signed off. While anything in signoff/pending is open, the verdict is SIGNOFF
OPEN.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf schematics and symbols: op-amp, bias tree, gain string, A3, reference network, clamp, sequencer supply |
| spice/ | the SPICE levels above the leaves, and the sequencer's d_cosim wrapper |
| rtl/ | the sequencer |
| layout/ | the Magic Tcl script that draws A3's core |
| benches/ | one ngspice deck a row, and the sequencer's testbench scripts |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| corners/ | the configuration of the crossings, which adds corners to the sign-off one |
| noa_design/ | the three-op-amp analysis, the function benches' gain fit, the noise split, and the summaries of `make mc` and `make corners` |
| tools/ | xschem set-up, sequencer synthesis and its cell netlist writer, the wire-load writer and the rule check |
| tests/ | pytest and Icarus tests, their cases and the planted faults |
| doc/ | the design review table, the design failures, the drawn core, and the crossings and mismatch runs |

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

The first cuts of the leaf schematics were typed out by throwaway scripts that
are not part of the project. The schematics are the sources from now on.
build/seq/noa_seq_cells.spice is generated by tools/seq_cells.py from the Yosys
netlist and is not committed.

## Not run yet

The Verilog-A model and `make model`, the sequencer's OpenROAD flow and the
datasheet are not built. The PMOS gate current into your bias resistor is
bounded above from the `input_bias` row, but the datasheet that should carry it
is not written.
