Design failures
===============

Each failure met while the first circuit was built, with its cause and the fix
that is now in the design. Figures come from block runs of the leaf named in
the heading, by hand in ngspice on the schematic netlists, unless a bench is
named.

Op-amp
------

Wide single-finger devices
   A single-finger W=112u L=4u PMOS carried 8.3 uA where eight fingers carried
   76 uA, so mirror ratios and gm were wrong. Every device now has
   ng = ceil(W / 10 um).

Simple NMOS mirror load
   The first stage gave only 38 dB to 45 dB, because the kit's NMOS has an Early
   voltage of 3 V to 5 V even at L=25u. The load is now a cascoded mirror and
   the pair is self-cascoded.

Stacked-diode cascode mirror
   The cascoded mirror with both diodes stacked put the pair's drains two VGS
   up, and at slow_cold the loaded gain fell to 50.7 dB at an input common mode
   of 0.20 V and 36.6 dB at 0.17 V. The mirror input is now one diode, and the
   output cascode takes its gate from a replica stack at half size, so X4
   tracks MIR and the systematic offset stays below 75 uV.

Second-stage threshold
   M6 at L=1u to 2u pulled N1 down to 0.13 V to 0.30 V, below the cascode's
   knee, and the gain collapsed. M6 is now L=0.13u, whose threshold lifts N1.

Tail headroom
   The bias PMOS at L=10u left the tail 0.36 V across against a 0.30 V
   saturation voltage. The bias devices are now L=4u at W/L 2.

Common-mode loop margin
   With Cc of 60 um by 60 um and a 5.2 kOhm nulling resistor, the A1/A2
   common-mode loop had 44.9 deg at typical. Cc of 68 um by 68 um with a
   19.5 kOhm nulling resistor gives 57 deg to 66 deg at the four corners.

Pair well in power-down
   The pair's own well at VDD leaked about 5.5 nA through its junctions, for
   14.7 nA an op-amp at fast_hot. The well is now fed through a PMOS switch that
   opens in power-down, giving 9.2 nA. The well floats while PD is high.

Op-amp, second cut
------------------

The second cut takes the output-stage boosts out and moves the first stage's
speed and noise with its current and its pair's shape. The figures below come
from ``signoff sim --schematic`` runs of the benches named, on scratch netlists
with the sizes stated and every other device as in the final design.

Pair too narrow for its current
   With the tail at 5 uA and the pair at W=45u L=20u, the unity-gain frequency
   in A1's common-mode loop rose only from 282 kHz to 466 kHz at typical and
   374 kHz at slow_hot, and the noise of one op-amp rose from 3.93 uVrms to
   4.12 uVrms (``stability``, ``noise``). The pair had left weak inversion
   (gm/ID 11 against 14). At the same 900 um2 a side, W=90u L=10u gives
   0.62 MHz to 0.83 MHz and 2.91 uVrms, with the same gate current.

Narrow self-cascode half
   M1B at W=60u L=1u took 16 % of the op-amp's noise power, and at W=60u
   L=2.5u 53 %, against 9 % at W=150u L=2.5u. M1B stays at W=150u L=2.5u.

N1 window at 1.08 V
   N1, the gate of M6, must stay above M4C's knee and below M1B's. At
   fast_hot the floor is about 0.31 V (X4 plus 0.13 V) for the op-amp that
   sources least, and at slow_hot with 0.2 V of common mode the ceiling is
   about 0.47 V for the op-amp that sinks most (A2 at the end of the gain-80
   swing, 12 uA). With M6 at W=2u the swing at gain 20 fell to 18.46 V/V at
   slow_hot (M1B in triode), and with W=4u to 5u the gain-80 swing still
   missed at slow_hot and fast_hot (``swing``). M6 at W=10u, M4 and M3 at
   W=70u L=20u (a lower knee) and MDC at half M4C's current density (X4 about
   0.035 V above M4's knee at fast_hot) fit both ends. X4 then sits 0.04 V to
   0.06 V above MIR instead of on it, which gives each op-amp a systematic
   offset of 0.9 mV (slow_cold) to 2.4 mV (fast_hot); A1's and A2's cancel,
   and A3's and the buffer's reach the output as 8 times their value
   (``model`` fit).

Loaded open-loop gain of A1 and A2
   Each op-amp drives half the gain string in the differential loop, and a
   second stage of about 8 uA gives a gain of only about 1.5 into 10.4 kOhm.
   The project row ``open_loop_stage1`` asks 66 dB. Attempts, as A1's and
   A2's differential loop gain at 10 Hz plus 12 dB (``stability``):

   1. String of 20.8 kOhm, M6 at W=3u to 5u: A1 55.2 dB (slow_hot) to
      65.1 dB, with the swing rows missed at slow_hot.
   2. String of 20.8 kOhm, M6 at W=8u, M4C at W=90u L=8u: A1 60.6 dB
      (fast_hot) to 66.4 dB, gain_high 78.38 V/V at fast_hot.
   3. String of 41.6 kOhm (1.3 kOhm units), which halves the load: A1
      65.6 dB (fast_hot) to 70.5 dB, A2 61.6 dB at fast_hot. A2 also drives
      A3's inverting leg (39 kOhm into a node that moves little), so it is
      the lower. With M6 at W=9u A1 reached 65.95 dB at fast_hot, but the
      gain-80 swing fell to 78.39 V/V at slow_hot.

   The row stays open with its best figure (the third attempt, the final
   design). More second-stage current is the lever, at about 1.2 uA a dB
   into this load, which the supply budget of A1 and A2 does not leave.

Gain string against the review's 20.8 kOhm
   The review of the plan (M-5) halved the string to keep the Thevenin
   resistance at a tap below the noise-sized pair's input capacitance. The
   pair of this cut keeps 900 um2 a side, about 7.4 pF at the inverting
   input, and the 41.6 kOhm string (about 10 kOhm at a tap) leaves 57.3 deg
   and 55.0 deg in the stage-1 loops at both gains at the worst of the
   corners and the crossings, with the 42 kOhm nulling resistor.

Reference buffer margin
   The buffer drives REF, and 20 pF with the clamp closed, from the same
   output stage. With the lead capacitor at 6 pF, 9 pF and 3.8 pF, its
   margin at fast_hot was 47.6 deg, 43.2 deg and 49.5 deg (``stability``).
   A lead below the input capacitance lowers the feedback above 0.1 MHz,
   which is what the output pole needs. The lead is 3.8 pF.

Budget of A3 and the buffer
   One op-amp with 1 uA into each gives 14 uA an op-amp, which meets A1's and
   A2's budget but not the 10 uA planned for A3 and for the buffer. At 10 uA
   each (about 0.72 uA into them) the gain-80 swing fell to 78.30 V/V at fast_hot,
   because A3 at the top of the swing sources its 3.7 uA of feedback current
   and M6 falls out of the N1 window, and the buffer kept 43.5 deg. At 12 uA
   each the rows held with 0.16 V/V and 1.9 deg to spare. The macro draws
   about 59 uA at typical, inside the 60 uA planned before the right-leg
   drive.

Power-down current of the second gain
   The second gain raised the power-down current at fast_hot from 55.2 nA to
   66.8 nA. Sense sources on every device terminal of a copy of ``current``
   showed the boost sources M7A and M7B taking 6.1 nA, the tap drivers
   4.3 nA (2.7 nA of it gate current of the two gain-20 switches, held on
   at VDD in power-down) and the GAINQ isolation 1.2 nA. The boosts are gone
   in the second cut, and a stacked NMOS and PMOS at L 2u in the tap and
   GAINQ drivers take 2.0 nA more off (41.1 nA to 39.1 nA with the second
   cut's op-amp). The switches' own gate current stays; removing it needs a
   power-down input to the string's drivers.

Operating points that fail from scratch in mismatch runs
   At slow_cold with mismatch, 1 to 7 runs in 100 fail the direct operating
   point with a singular matrix (reported on string taps, NZ and A3's
   resistor nodes), then fail gmin and source stepping and fall back to the
   transient operating point, which in some runs fails too ("timestep too
   small"). In the sign-off draw of this design run 38 finds no operating
   point at 0.3 V common mode and gain 20, and run 76 converges only by the
   fallback. On the same netlist the count moved between 0 and 7 of 100 when
   only ideal probe sources were added to the bench (which changes no
   mismatch draw): 4 with nothing added, 0 with ISO held at 0 V, 3 with RSTD
   held at VDD, 7 or more with RSTN held, 2 with VDDQ held; on another draw
   (seed 7) 6, and 1 with the tap and GAINQ drivers at their earlier sizes,
   against 4 on the sign-off draw with those drivers. In each failing run
   the direct operating point converges once any of several nodes gets a
   1e-15 S shunt to ground (the tap-switch gate G20, the clamp gate CLAMP,
   the stack nodes of the isolation gates), or with ngspice's rshunt of
   1e-15 S on every node, while the same shunt on VDD, OUT, VA or N1 does
   not help. The rppd resistors keep a flat conductance to ±2000 V, so they
   are not the cause. The fallback's solutions differ with its settings
   (OUT 0.24 V to 0.48 V against REF at 0.54 V), so a fallback result is
   not used. The cause in the circuit is not found; the runs are listed in
   signoff/pending.

Bias tree
---------

Series PMOS cut
   A PMOS cut in each bias output could not pass 1 uA at slow_cold, because the
   op-amp's diode puts IB at 0.36 V there (0.34 uA at W=4u L=0.5u). The cut is
   now a short NMOS (0.5u by 0.13u, gate PDB) above the long mirror device.

IBIAS switch
   At W=0.5u the IBIAS switch dropped 0.34 V at slow_cold and the user's source
   fell to 0.965 uA. It is now W=1.5u, with a 19 mV drop.

Clamp and sequencer supply
--------------------------

Shunt path resistance
   With 2 um gates the clamp's shunt path read 26.5 kOhm at slow_cold, because
   REFO at 0.54 V sits where neither device of the transmission gate conducts
   well. The gates are now 6 um wide (8.7 kOhm).

Isolation released before the reset
   ISO taken straight from RSTN fell 0.7 ns before RSTN crossed VDD/2 at
   fast_hot, because the NAND's threshold sits below VDD/2. ISO now comes from
   a delayed copy of RSTN and lagged it by 1.6 ns to 6.3 ns. With the
   reset's RC delay RSTN now rises over about 0.7 us, and in an instrumented
   copy of ``isolation`` the delayed copy crossed VDD/2 32 ns before RSTN at
   fast_hot and 23 ns after it at slow_hot. CLAMP and READY still hold
   through the release at every corner (rows ``isolation_clamp`` and
   ``isolation_ready``); the order of the two edges is not checked by a row.

Rail dip at clock edges
   With a 5 pF decap, 40 kit inverters on the gated rail dipped it by 61 mV at
   fast_hot. The decap is now 7.9 pF (28.9 mV).

Transient operating points at slow_cold
   In the first sign-off run, 34 of the 100 mismatch runs at slow_cold, and
   the slow_cold runs of ``gain``, ``noise`` and ``function``, failed gmin and
   source stepping and fell back to ngspice's transient operating point. That
   point was not settled: A3 closes its loop at about 51 kHz and the fallback
   stops within a microsecond, so the nominal circuit read OUT - REF = -22.8
   mV where a 100 us transient from the same point settled at -0.2 mV. The
   mismatch runs that fell back averaged 1.17 mV of input offset against 0.34
   mV in the rest. Taking blocks out one by one (hand runs of the gain deck at
   slow_cold) showed that the failure needed A3, the reference buffer and the
   clamp driven by noa_seqio together, and went away when a 1 MOhm resistor
   pulled the reset delay's node DL to VDD. The cause is the reset delay: DL
   rested at VDD at the end of six 150 kOhm units with only MOS gates on it,
   so gmin stepping, which shunts every node to ground, sagged DL below the
   reset inverter's threshold part-way through. The reset then asserted
   isolation, CLAMP rose, the clamp joined A3's output to the reference, and
   the homotopy could not follow that jump. The delay now runs the other way:
   DL is held at VDD in power-down and discharges through the string to VSS
   after PD falls, and the VDDQ-powered reset driver reads DL directly. In
   operation DL rests at VSS, where gmin stepping leaves it. The same deck now
   converges directly at all four combinations of 1.08 V, 1.32 V, 0 °C and
   85 °C. No ``.nodeset`` is used. Counts after the fix: 0 of 100 runs of the
   sign-off draw (``signoff sim signoff/noa_vitals.toml mismatch --corner
   slow_cold --samples 100``), and 0 of 100 in a second draw at each of the
   common modes 0.2 V and 0.3 V (``--samples 100 --seed 7 --at
   common=0.2`` and ``common=0.3``), started 'Transient op'. The largest
   offset of the sign-off draw fell from 1.83 mV to 1.14 mV.

A3 at the top of the swing
   At fast, 1.32 V, 85 °C and 0.2 V common mode, the incremental gain of
   OUT - REF at +15 mV differential fell to 8.8 V/V (``swing`` deck, by hand),
   because A3's feedback string draws about 14 uA from A3O at REF + 0.3 V, out
   of a 16 uA class-A source. N1 then fell to 0.13 V and the first stage lost
   its cascode. A second output PMOS (M7X, 84 um by 4 um, about 12 uA) now
   sits beside A3's own, so M6 still carries about 10 uA there and N1 stays at
   0.26 V. A 56 um device gave 19.82 V/V and the 84 um one 19.89 V/V at that
   point. The ``swing`` row holds the case at every corner.

Second gain
-----------

Incremental gain at gain 80, fast_hot
   With the tapped string alone, the incremental gain at -3.75 mV
   differential and 0.3 V common mode was 78.33 V/V at fast_hot against the
   78.4 V/V floor (``swing`` by ``signoff sim`` with A3 extracted). A2's own
   error was 3.5 % of its input there. Its output sat at 0.33 V and sourced
   the string's current, so its M6 carried only 12.4 uA, N1 fell to 0.296 V
   and the cascode M4C was left 0.13 V across, at its knee. Its first-stage
   output resistance halved and the loaded gain fell to about 53 dB.

Incremental gain at gain 80, slow_hot
   At slow_hot, 0.2 V common mode and +3.75 mV, the same bench gave 78.13 V/V.
   There A2's output sat at 0.17 V and sank 14 uA, mostly from A3's inverting
   leg at OUT = REF + 0.3 V, so M6 carried 27 uA, N1 rose to 0.468 V and the
   self-cascoded pair was left 0.10 V across M1B. Both corners pull N1 in
   opposite directions, so a change to M6 alone cannot serve both. Four cuts
   were run (``swing`` at fast_hot and slow_hot, A3 as its schematic for the
   op-amp changes):

   ========================================== =========== ===========
   Cut                                         fast_hot    slow_hot
   ========================================== =========== ===========
   Op-amp as before                            78.33 V/V   78.13 V/V
   Output-stage boost of 4 uA in A1 and A2     78.86 V/V   77.78 V/V
   M6 at 4 um                                  73.61 V/V   69.58 V/V (slow_cold)
   M6 at 16 um in two fingers                  77.63 V/V   78.97 V/V
   M6 at 16 um and a 7 uA boost in A1 and A2   78.90 V/V   78.74 V/V
   ========================================== =========== ===========

   The last cut is built. The boost is a PMOS beside each first-stage
   op-amp, mirrored from its own bias line, in the new leaf noa_stage1, and
   it costs about 14 uA of supply. The wider M6 is drawn in A3's core as
   well.

Settling after a change of gain
   After GAIN rises, VA - VB has to move from 4 to 16 times the input, and
   the first stage's differential loop at a gain of 16 closes at about
   GBW/16. With GBW near 0.3 MHz that is a time constant of 8 us to 11 us.
   The taps move 3.5 us after the change and READY follows 28 edges later,
   so OUT was still 14.3 mV from its final value when READY rose at typical
   with 2.5 mV of input (``gain_change`` by ``signoff sim`` at typical, A3 as
   its schematic), against 2 mV. Three attempts:

   1. Counts as after a wake-up, the cut above: 14.38 mV at typical and
      24.52 mV at slow_hot in the sign-off run named in the README.
   2. Half the Miller capacitor in A1 and A2 only (a copy of the op-amp
      with a 48 um plate in a scratch netlist, A3 as its schematic): 1.60 mV
      at typical and 1.87 mV at fast_hot, but the common-mode loop of A1 and
      A2, which runs at unity gain at either gain, kept only 33.8 deg at
      typical and 31.2 deg at fast_hot, against 45 deg. Rejected.
   3. One and a half times the bias current into A1 and A2 and no boost
      (``noa_bias`` mirrors at 1.5 um in a scratch netlist), which raises
      GBW by about 1.5: 7.6 mV at typical and 15.2 mV at slow_hot, with the
      gain-80 swing at 78.29 V/V at fast_hot. Rejected.

   The waveform of the first attempt also shows that READY at the last edge
   that the 40 us limit allows would still leave 6.3 mV at typical. The
   change needs a differential time constant of at most about 6.4 us, so a
   GBW about 1.8 times today's at the same margin of the unity-gain
   common-mode loop, which needs its second pole 1.8 times higher too. The
   output stages would then take about 30 uA more, past the 120 uA supply
   limit. That estimate looked at the output stage alone. The second cut
   (below) raised the first stage's current and reshaped the pair instead,
   which moved the unity-gain frequency from 184 kHz to 583 kHz at slow_hot
   (``opamp_poles``), and the row is met with the full +-3.75 mV gain-80
   input range.

Over-range recovery at gain 80
   With +-10 mV held for 1 ms at gain 80, OUT kept its sign (no phase
   reversal) and came back within 2 mV of its final value 70.9 us after the
   input returned (``overrange`` at typical), more than a wake-up takes.
   The cause is the same slow differential settling of the first stage at a
   gain of 16. With the second cut the project row ``overrange_recovery``
   holds it within 40 us at both gains.

Operating point from scratch with the drawn core
   A plain operating point of the macro, released, with 0.3 V common mode
   and no nodeset, failed gmin stepping, source stepping and the transient
   fallback at slow_hot with A3 extracted, and converged with A3 as its
   schematic. The cause is in the extraction, not in the layout. The kit's
   Magic technology extracts the body of every rppd unit (layer pres) as a
   node of its own, with about 70 fF to the substrate, and writes the device
   without it. signoff ties each such node to ground through 1e15 Ohm, a
   conductance below ngspice's pivot tolerance, and the 15 bodies of the
   drawn core made the matrix singular. The same run folder converged with
   those ties at 1e12 Ohm, and again with a pivot tolerance of 1e-17. A lone
   rppd from the kit's generator, drawn in a fresh cell, extracts the same
   floating body. With the tapped gain string and the first stage of this
   design, the same plain operating point converges at every corner, at
   0.2 V, 0.25 V and 0.3 V and at both gains (project row ``plain_op``), but
   at slow_hot and 0.3 V only by source stepping. The swing bench no longer
   nests its sweeps.

Sequencer
---------

Kit flops and the time step
   The kit's flops lost clock edges and stopped with "timestep too small" in
   ngspice at a 20 ns step limit, with Gear and trapezoidal integration and with
   either solver. With a 0.5 ns limit the sequencer counts correctly at typical
   and fast_hot. The current bench runs with that limit.

Clock transition
   The bench's 10 ns clock edges are four times the cells' 2.5 ns maximum
   transition, and the second synchroniser flop took the first one's new value
   on the same edge. Synthesis now inserts one clock buffer and asserts that it
   did.

Unknown-value test in Icarus
   Icarus 13 returns 1 for $isunknown of a concatenation such as {0, 1}. The
   testbench tests each bit with === instead.

Wake-up settling
   With the first op-amp cut, OUT was still 3.17 mV from its final value when
   READY rose at typical with +15 mV input (``wake``, ``signoff sim`` at
   typical), because OUT overshot at the clamp release and settled slowly near
   the top of its range. The second cut, with its low-voltage cascode mirror
   and 72 dB to 74 dB of loaded gain at typical, gives 1.76 mV there and at most 1.36 mV
   at the other corners.

Drawn core
----------

Cc plates left apart
   The first LVS of the drawn core found three cmim devices where the
   schematic has one, because the kit's generator joins the plates of an
   array only within each column. The lower plates are now bridged on metal5
   and the upper plates joined by a metal6 bar below the array. The bar first
   sat above the array and broke TM1.b.

Gates short of their track
   Two gates of the M1B and M2B row, the last on each of the NP and NN
   tracks, floated, because each track stopped 1.44 um short of its gate. LVS
   then split N1, P1 and NW into 29 nets against 22. Both tracks now reach
   their gates.

Mirror gate not joined
   M4's gate track was never joined to MIR, which also left the power-down
   switch MSM on a net of its own. It is now joined, and LVS matches.

Core bench fed from the wrong side
   The first run of the core's own bench read a difference gain of 0.499 V/V,
   because it fed IB from a PMOS mirror, while IB is the gate of A3's PMOS
   diode and needs 1 uA pulled out of it, as the bias tree's NMOS mirror
   does. The bench now sinks 1 uA from IB.

Floating rail in power-down
   ``make corners`` found the power-down operating points of ``current`` and
   ``isolation`` at ss, 1.32 V, 0 °C falling back to the transient one. In
   power-down the header leaves VDDQ and every node of the sequencer's cells
   with nothing but leakage, which at slow and cold is too little for gmin
   stepping. A 1 MOhm resistor from VDDQ to VSS made the same deck converge
   directly (hand run of the isolation deck, operating point only). noa_seqio
   now holds VDDQ at VSS in power-down with an NMOS whose gate is PDI, so the
   rail and the cells on it never float, and each wake-up starts the rail
   from VSS. A 0.5 um by 0.13 um device emptied the rail's 7.9 pF within
   nanoseconds of PD rising, and at ss, 85 °C ``wake`` and ``function`` then
   stopped with "time reversal in Icarus Shim VPI", because ngspice stepped
   back across the fast edge after d_cosim had moved on. The device is now
   0.15 um by 2 um and empties the rail in about 10 us.

Reset release outside the paced window
   At ff, 1.08 V, 0 °C the reset released 2.19 us after PD fell, before the
   window of 0.5 ns breakpoints in ``isolation`` (2.25 us to 3.45 us), and the
   run stopped with "timestep too small" at 2.15 us (``make corners``). Over the twelve
   combinations the release falls between that and 3.39 us (ss, 1.32 V,
   85 °C). The window now runs from 1.95 us to 3.6 us after PD falls.

Swing sweep at 0.3 V
   At tt, 1.32 V, 85 °C the operating point that opened the 0.3 V sweep of
   ``swing`` met a singular matrix in A3's extracted resistor string and fell
   back to the transient one (``make corners``). The deck now nests the common
   mode outside the differential sweep, so the 0.3 V pass starts from the
   converged 0.2 V point and only the 0.2 V start needs an operating point.

Input-bias bench at sf, 0 °C
   With the extracted core, the operating point of ``input_bias`` at sf,
   1.08 V, 0 °C failed gmin and source stepping, and the transient fallback
   left the 10 MOhm input nodes at 0.8 V, reading 54.7 nA (``make
   crossings``). Gmin stepping pulls these high-impedance nodes towards
   ground. ``input_bias`` and ``wake`` now set INP and INN near 0.25 V with a
   ``.nodeset``, and the crossing reads 0.87 nA, as the schematic did.

Benches
-------

Slow isolation bench
   The bench took 15.5 min a corner, because each 0.5 ns period of its paced
   windows held four breakpoints 0.1 ns to 0.15 ns apart, and ngspice restarts
   the step at a tenth of the gap after each one. Breakpoints every 1 ns over
   the same windows keep every figure (``signoff sim ... isolation`` at the
   four corners and at the twelve combinations of ``make corners``) and take
   2.5 min to 3.5 min a corner. A 0.5 ns step limit without breakpoints
   stopped with "timestep too small" on the sixth clock edge at fast_hot, so
   the clock-edge breakpoints stay.

Symbol pin directions
   xschem exited with code 10 while netlisting a leaf whose symbol marked pins
   as inputs and outputs while the schematic used iopin for them. Each
   schematic now uses ipin, opin or iopin to match its symbol.

Kit cells in the current bench
   With the whole macro around them, the kit cells stopped ngspice with
   "timestep too small" at PD edges, at the reset release and at clock edges,
   with step limits from 20 ns down to 1 ns. A 0.5 ns limit over the whole run
   worked but cost about 11 s of CPU per simulated microsecond. Breakpoints
   every 0.5 ns through each PD edge, the reset release window and the first
   13 ns of each clock edge, under a 5 ns limit, carried a whole wake-up with
   38 clock edges, but took 7 to 18 minutes a corner, most of it in the 2.6 us
   of paced reset release.

Short current and isolation benches
   The current bench took 7 min to 18 min a corner, because it paced the
   time step at every clock edge of a whole wake-up. A first split still let
   PD fall and waited for the analog part to settle, so it had to pace the
   reset release (without breakpoints there it stopped with "timestep too
   small" at slow_cold and slow_hot, 2.9 us to 3.1 us after PD fell) and took
   5 min to 6 min a corner. The current bench now meets no edge at all: it
   starts from the active operating point with the clock stopped, runs 2 us,
   then sets PD high with ``alterparam`` and runs 2 us from the power-down
   operating point, which is the settled state that PD reaches 50 us after it
   rises. It sets the count and the outputs of the sequencer to their reset
   values with ``.nodeset``, so that no latch is left metastable. It takes
   about 10 s a corner and gave the same figures as the split run (86.30 uA
   at typical and 52.77 nA at fast_hot, ``signoff sim signoff/noa_vitals.toml
   current``), before the rail pull-down below was added. The isolation of CLAMP and READY through PD falling, the reset
   release and six clock edges runs in the ``isolation`` bench, which still
   paces PD falling, 2.3 us to 3.5 us after it and each clock edge, and takes
   about 6 min a corner.

Saved vectors and .noise
   A save line in the noise deck left ".noise" with no data. The noise deck
   saves nothing.

Loop-gain formula
   With an ideal driver the current-injection ratio divides by zero. The
   stability bench writes the combination in currents, which stays finite.

Model
-----

Output resistance left out
   The model's first cut drove each op-amp output through 10 Ohm and took its
   open-loop gain with the bench's load in place. At fast_hot its 50 Hz CMRR
   with the 0.5 % imbalance read 74.29 dB against 75.82 dB on the transistors
   (1.53 dB apart, ``signoff sim signoff/noa_vitals.toml model``). A probe of
   the macro showed why. A3's feedback string carries a current that follows
   the input common mode (17 uA/V), and A3's class-A output, whose open-loop
   resistance is about 50 kOhm, needs an input error of about 90 uV/V to
   deliver it. The model now takes each op-amp's open-loop output resistance
   from a current driven into its output, removes the load from the gain, and
   drives its resistors through that resistance. The four corners then agree
   within 0.06 dB to 0.27 dB.

Sequencer flow
--------------

Core too small for the power grid
   A first core of 39.8 um by 26.5 um, sized for the few dozen cells, stopped
   the floorplan with PDN-0185, because the kit's TopMetal1 and TopMetal2
   stripes sit 13.6 um into the core at a pitch of 75.6 um. The core is now
   72.0 um by 71.82 um, with the placement density lowered to 0.35.

Routing settings of its own
   The first flow carried its own routing tracks (every layer on the site
   width) and 30 % global-route adjustment. A run with the kit's own tracks and
   global-route settings routed with no violation and met both corners as
   well, so the flow now keeps the kit's settings.
