Design review
=============

The plan of noa-vitals was reviewed against its specification before the
circuit was designed. This table keeps each finding with its failing case, its
severity, the fix or the reason for none, and the bench that covers it. The
results are those of the sign-off run named in the README, with A3 drawn and
extracted and the other blocks as schematics, unless an entry names another
run. A single figure is the worst of the four corners.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - ID
     - Failing case
     - Fix
     - Covered by, result
   * - DR-1
     - Breaking A1 alone leaves A2 holding the feedback node, so the bench shows
       a far better margin than the common-mode loop has.
     - Both loops are broken at once, in phase and in antiphase, and the worse
       is reported.
     - ``stability``: the common-mode and differential loops of A1 and of A2
       printed, row stability_stage1 59.19 deg at fast_hot (common mode),
       limit 45.
   * - DR-2
     - The large input pair puts several pF on each inverting input, a pole
       inside crossover with a 75 kOhm R.
     - The gain string is 32 units of 1.3 kOhm, about 10 kOhm at a tap (M-5
       and the second cut). The op-amp's input capacitance is 7.4 pF to
       7.9 pF (gate capacitance of M2A and M2B at the operating point), a
       42 kOhm nulling resistor puts the Miller zero near 1 MHz, and the
       buffer has a 3.8 pF lead capacitor across its upper feedback resistor.
     - ``stability`` at every corner: stage 1 at least 59.19 deg (56.88 deg
       at gain 80), buffer at least 48.98 deg.
   * - DR-3
     - With the clamp joining OUT to REF, A3 fights the buffer and drags REF
       down.
     - A3 closes its loop on A3O. A series gate joins A3O to OUT, and a shunt
       gate with a 3 kOhm rppd holds OUT at REF while clamped.
     - ``wake`` at +15 mV and -15 mV: REF during the clamp within 0.01 mV of
       its final value, and within 0.04 mV at release, at every corner.
   * - DR-4
     - Pulling the IBIAS diode to VSS in power-down sinks the whole 1 uA.
     - A series NMOS opens the IBIAS path. The bench feeds IBIAS from a PMOS
       mirror, and the row counts the current into VDD and into IBIAS.
     - ``current``: row powerdown_current, see the README.
   * - DR-5
     - PD at 1.2 V with VDD at 1.32 V leaves the first inverter's PMOS nearly
       on.
     - PD, CLK and the bridge outputs take their level from the corner's VDD.
     - ``current`` and ``wake``, whose sources use {vdd}.
   * - DR-6
     - The buffer loses margin through the closed clamp and with 10 pF on REF.
     - Shunt path through rppd, REF behind a 2 kOhm rppd, buffer benched with
       the clamp closed.
     - ``stability``: row stability_ref at least 60.6 deg.
   * - DR-7
     - The sequencer's cells leak more than the whole power-down budget, and
       d_cosim draws no supply.
     - The sequencer runs on a gated rail behind a PMOS header, its outputs are
       isolated, and ``current`` runs it as kit cells.
     - ``current`` at fast_hot: row powerdown_current. The cells alone leak
       368 nA at fast_hot with their rail on (block run of the cell netlist).
   * - DR-8
     - Two bridge thresholds make Icarus count each clock edge twice.
     - One threshold at VDD/2.
     - ``wake``: release-to-READY interval 8.00 us to 8.01 us at every
       corner, which is N_ready clock periods.
   * - DR-9
     - d_cosim never sees PD at time zero, so the logic is never reset.
     - The wake bench holds PD low for 1 us, raises it, then lets it fall.
     - ``wake``: CLAMP at VDD before each PD fall (clamp_held_ratio 1.00).
   * - DR-10
     - With no power-on reset the counters start in random states.
     - PD must be high while VDD ramps, and the gated rail comes up under the
       held reset at every wake-up.
     - ``sequencer_reset``: no unknown output from unknown states, on the RTL
       and on the mapped cells. ``sequencer_bench`` has a power-up case.
   * - DR-11
     - NMOS off-current grows with channel length in this kit.
     - Long NMOS sinks are cut by short NMOS or PMOS switches, and the pair
       well is switched off in power-down.
     - ``current`` at fast_hot, row powerdown_current.
   * - DR-12
     - The noise budget left out the NMOS mirror load.
     - 900 um² input devices and 500 um² loads.
     - ``noise`` at every corner, each op-amp's share printed: A1 and A2
       3.86 uVrms to 4.36 uVrms, A3 1.16 uVrms to 1.31 uVrms referred to the
       input, row noise 6.31 uVrms at slow_hot, limit 8.
   * - DR-13
     - No open-loop gain budget, and a 57 dB op-amp already lands on the gain
       floor.
     - Budget of 66 dB loaded at every corner.
     - ``stability`` prints the loaded open-loop gain: A1 and A2 77.1 dB to
       84.0 dB, A3 70.9 dB (fast_hot) to 85.8 dB. The first circuit's A3 had
       60.6 dB at fast_hot, which its second output source (R-2) mended.
   * - DR-14
     - A 20 ms record with the clock running cannot finish in CI.
     - Every bench clock stops a few edges after READY.
     - ``function_typical``, a 20 ms record, took 13 s in a ``signoff sim``
       run at typical. ``current`` meets no clock edge and takes about 10 s a
       corner; ``isolation`` runs six edges and takes about 6 min (R-6).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Finding
     - Fix or reason
     - Covered by, result
   * - DR-15
     - Gating the clock as clk & ~pd makes a runt edge.
     - The rail is gated instead, so no clock gate exists.
     - ``sequencer_flow`` through the kit's OpenROAD flow: no route
       violation, worst slack 0.4123 ns at slow and 0.1424 ns at fast with
       the 5 % derate (doc/flow.rst).
   * - DR-16
     - If CLK stops after PD falls, CLAMP stays high.
     - The datasheet requires CLK from PD falling until READY.
     - README, pin table.
   * - DR-17
     - A divider switch at VSS leaves VDD/4 at VDD in power-down.
     - The switch is on the VDD side.
     - ``wake``: REF within 0.01 mV of final during the clamp.
   * - DR-18
     - Power-down current read soon after PD rises is high.
     - The average starts 50 us after PD rises.
     - ``current``.
   * - DR-19
     - Nothing biased the AC-coupled inputs.
     - The plan's VCM pin is dropped (see case 1 below); the user's electrode
       bias holds the inputs at 0.2 V to 0.3 V.
     - ``wake`` runs with the bias network and coupling capacitors.
   * - DR-20
     - The 50 Hz common mode was tested only at typical.
     - ``function`` at every corner runs at common mode 0.3 V.
     - ``function``: see the README.
   * - DR-21
     - CMRR read on OUT alone includes the buffer's output impedance.
     - Every gain, CMRR and offset figure is taken on OUT - REF.
     - ``gain``, ``mismatch``.
   * - DR-22
     - A large nominal op-amp CMRR was asked for where its spread matters.
     - The budget is the spread across mismatch.
     - ``mismatch``: worst of 100 samples 75.58 dB at slow_cold.
   * - DR-23
     - The offset sigma target failed a fixed seed one time in three.
     - Target sigma of 1.45 mV input-referred.
     - ``mismatch``: largest of 100 samples 1.07 mV.
   * - DR-24
     - A 20 pF REF filter costs 40 % of all cmim.
     - No large filter.
     - ``noise``: buffer share 0.004 uVrms.
   * - DR-25
     - The clamp's series gate is weak at 0.54 V at slow_cold.
     - Sized at that corner (2.5 kOhm at worst, block run of the clamp).
     - ``wake`` at slow_cold: error 0.31 mV.
   * - DR-26
     - The model must carry the sign of A3's common-mode gain.
     - A model parameter with its sign.
     - ``model``: A3's common-mode term is fitted with its sign in its
       difference role, and the model's 50 Hz CMRR with the 0.5 %
       imbalance is within 0.06 dB to 0.32 dB of the transistors' at the
       four corners (row model_cmrr).
   * - DR-27
     - PMOS gate current flows into an external bias resistor.
     - Datasheet figure from the operating point.
     - Project row ``input_bias`` at every corner (R-5), and the
       datasheet's electrical table and its note on electrode bias.
   * - DR-28
     - Series power-down switches eat A3's input headroom.
     - Switches on gates, or an NMOS cut above a long mirror device in the
       bias outputs, where the drop is in the IB branch and not in a signal
       path.
     - ``function`` at slow_cold.
   * - DR-29
     - The plan had no area line.
     - About 51,000 um² of devices before routing.
     - The drawn A3 core is 42,138 um² (``noa_diffamp.area_um2``). The
       macro's devices take 70,068 um², and the datasheet estimates the
       analog macro at 145,831 um² at the drawn core's fill of 48.0 %
       (``make datasheet``).
   * - DR-30
     - A ``make mc`` loop in one ngspice process grows by about 61 MB a sample.
     - ``remcirc`` between samples.
     - ``make mc`` runs each sample as its own ngspice process through
       ``signoff sim``, so no process grows.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by, result
   * - 1
     - Inputs biased from a VCM pin at VSS in power-down discharge to 0 V, and
       READY rises while they are still far below the input range.
     - The VCM pin is dropped. The user's electrode bias must hold the inputs
       at 0.2 V to 0.3 V through power-down.
     - ``wake`` runs with 32 nF coupling capacitors and 10 MOhm to a 0.25 V
       bias, and steps the electrodes by +15 mV and -15 mV.
   * - 2
     - Isolation opened when PD fell, while the rail and reset were not yet
       valid.
     - noa_seqio asserts ISO at once when PD rises and releases it only after
       a delayed copy of its own reset has ended.
     - ``isolation`` with the kit cells: project rows isolation_clamp and
       isolation_ready at every corner, CLAMP at least 0.99998 of VDD and
       READY at most 2.5e-5 of VDD.
   * - 3
     - No bench puts the extracted A3 core into the macro, so layout errors
       within LVS tolerance would not show in gain or CMRR.
     - A configuration of kind analog for noa_diffamp that also runs the
       macro's gain and mismatch benches with the extracted core.
     - Built: signoff/noa_diffamp.toml signs the drawn core off, and every
       macro bench, ``gain`` and ``mismatch`` among them, runs on it as
       extracted (see R-1 to L-4 below).

Review of the first circuit
---------------------------

The landed first circuit was reviewed as netlists, benches and waveforms, and
a review of the plan for the drawn core and the model followed. These are its
cases. Figures name the run that made them. "Extracted" means the macro ran
with the drawn A3 core as extracted, which every macro bench now does.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - ID
     - Failing case, severity
     - Fix
     - Covered by, result
   * - R-1
     - Serious. 34 of 100 mismatch runs at slow_cold, and the slow_cold runs
       of gain, noise and function, fell back to ngspice's transient
       operating point, which was not settled.
     - The reset delay in noa_seqio rested at VDD behind 900 kOhm, so gmin
       stepping sagged it and flipped the reset and the clamp part-way. It
       now discharges to VSS after PD falls (doc/failures.rst, "Transient
       operating points at slow_cold"). The two benches with 10 MOhm input
       bias carry a ``.nodeset`` on INP and INN, whose one solution is noted
       in the decks.
     - No 'Transient op started' in the sign-off draw (0 of 100 at
       slow_cold) nor in a second draw of 100 at each of 0.2 V and 0.3 V
       common mode (``signoff sim signoff/noa_vitals.toml mismatch --corner
       slow_cold --samples 100 --seed 7 --at common=0.2``, and 0.3,
       extracted): 0 of 200. No run log names a non-existent node.
   * - R-2
     - Serious. At fast, 1.32 V, 85 °C the incremental gain at +15 mV
       differential fell to 8.8 V/V, because A3's feedback string took most
       of its class-A output current.
     - A second output PMOS beside A3's own raises its output current by
       about 12 uA.
     - Project row ``swing``: 19.849 V/V to 19.966 V/V at the four corners. The crossings, on an earlier commit, give at least
       19.81 V/V (doc/crossings.rst).
   * - R-3
     - Serious. No schematic carried wire loads.
     - Every leaf net carries an estimated wire capacitance, typed by
       tools/wire_loads.py by one rule: 0.1 fF/um over 10 um of route for
       each device terminal on the net, plus a bus as long as the widest
       device that the net reaches. Each carries ``lvs_ignore=open``, so the
       drawn core's LVS netlist drops them.
     - ``stability`` rerun with them: A1 and A2 55.58°, A3 86.26° and the buffer 60.62° at fast_hot, the worst corner, on the first cut; 59.19°, 71.43° and 48.98° on the second.
   * - R-4
     - Minor. ready_error had 12 % margin at typical.
     - The larger A3 output stage of R-2 settles OUT faster after the
       release. The counts stay at 20 and 8.
     - ``wake``, extracted: 0.349 mV to 0.742 mV (slow_hot), at least 62 % margin, with READY at 32.47 us, at least 18 % margin at
       every corner.
   * - R-5
     - Minor. The input gates draw up to 2.1 nA.
     - Project row ``input_bias`` (at most 2.5 nA) at every corner, and a
       line in the README's pin table that limits your bias resistor to
       20 MOhm.
     - 0.29 nA to 2.09 nA (fast_hot).
   * - R-6
     - Minor. CI took 24 min, 20 of them in ``current``.
     - ``current`` takes its figures from short runs that pace no clock
       edge, and ``isolation`` checks CLAMP and READY through PD falling in a
       run of its own.
     - ``.ci/run`` on a clean clone took 13 min 11 s on 8 cores, and ``make
       typical`` 28 s from a clean clone, printing each figure as its bench
       ends.
   * - L-1
     - Serious. The planted A3 fault no longer reached the simulation once A3
       was drawn.
     - The slip moved into the layout script
       (tests/faults/layout_feedback_four_units.patch, caught by LVS in
       signoff/noa_diffamp.toml). The models configuration's circuit fault is
       now in the gain string, which stays schematic
       (tests/faults/rgain_tap_switch_one_unit_off.patch on the tapped string, A1's gain-20
       tap switch wired to tap 11: 17.76 V/V at typical, ``signoff sim`` on a patched copy).
     - The faults checks of both configurations.
   * - L-2
     - Serious. Wire loads in noa_opamp would break A3's LVS.
     - The loads carry ``lvs_ignore=open``, and the analog configuration
       reads build/lvs/noa_diffamp.spice, netlisted with lvs_ignore set.
     - LVS of noa_diffamp matches.
   * - L-3
     - Serious. A ``.nodeset`` on A3's inner nodes would vanish after
       extraction.
     - R-1 is mended in the circuit. The only nodesets sit on INP and INN.
     - No run log names a non-existent node.
   * - L-4
     - Serious. Magic's cmim generator clamps a plate to 30 um.
     - Cc is nine units of 22.67 um, 4,625 um² against 4,624 um².
     - LVS of noa_diffamp matches.
   * - L-5
     - Minor. A follower's CMRR carries 1/A as well, 5e-4 at 66 dB, which
       alone breaks the model's 3 dB window.
     - The ``model`` bench fits each op-amp in its own feedback role with a
       DC servo that holds the output at its operating point and opens above
       a fraction of a hertz, so the 50 Hz common-mode gain is the op-amp's
       own.
     - Row model_cmrr, 0.32 dB at fast_hot, the worst corner.
   * - L-6
     - Minor. Capacitance-only extraction cannot see metal in series with a
       resistor unit.
     - The legs' metal is computed from the layout script's coordinates:
       2.45 Ohm to 20.82 Ohm a leg, which shifts R2N/R1N against R2P/R1P by
       7 ppm (doc/layout.rst).
     - Hand figure only; extraction does not see it.
   * - L-7
     - Minor. No check sees where a resistor unit sits, so a misplaced unit
       passes LVS.
     - None. The unit order is given in the layout script and in
       doc/layout.rst.
     - Not covered by a check.
   * - L-8
     - Minor. The first size estimate meant a 77 % fill.
     - The drawn core is 206 um by 205 um, 48.0 % fill.
     - ``noa_diffamp.area_um2``: 42,138 um².

Review of the signed-off macro
------------------------------

The signed-off macro was read again as netlists, benches, the model and the
flow, and the held-out checks were run on the extracted core. These are its
cases and where each stands. Figures are those of the sign-off run named in
the README unless an entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - ID
     - Failing case, severity
     - Fix
     - Covered by, result
   * - P-1
     - Serious. A plain operating point from scratch (released, 0.3 V common
       mode, no nodeset) failed gmin stepping, source stepping and the
       transient fallback at slow_hot with A3 extracted.
     - The cause is the extraction, not the layout: Magic writes each rppd
       body as a node of its own with about 70 fF to the substrate, and
       signoff ties it to ground through 1e15 Ohm, below ngspice's pivot
       tolerance (doc/failures.rst, "Operating point from scratch with the
       drawn core"). Nothing is changed in the layout or the benches for it.
       The swing bench no longer nests its sweeps.
     - Project row ``plain_op``: 0 failed operating points at 0.2 V, 0.25 V
       and 0.3 V at both gains at the four corners; slow_hot at 0.3 V
       converges by source stepping.
   * - P-2
     - Serious. The model's 3 dB bar cannot see the op-amp terms.
     - Open: the balanced comparison and the model's noise row come with the
       model of both modes.
     - Not covered yet.
   * - P-3
     - Serious. The model's output resistance stays at its 1 Hz value.
     - Open, with P-2.
     - Not covered yet.
   * - P-4
     - Serious. A3's op-amp is fitted from the schematic, not from the
       extracted A3.
     - Open, with P-2.
     - Not covered yet.
   * - P-5
     - Serious. The flow's routed netlist was never simulated.
     - flow/run.sh runs both sequencer testbenches on the flow's final
       netlist (53 cells with its clock and repair buffers), modelled from
       the Liberty functions in Icarus.
     - Project rows ``sequencer_final_bench`` and ``sequencer_final_reset``:
       0 failures and 0 unknown outputs.
   * - P-6
     - Serious. No transistor run showed the kit cells releasing the clamp
       and raising READY.
     - ``wake_cells`` runs one wake-up at typical with the sequencer's cell
       netlist behind its header, paced at the edges.
     - Project row ``wake_cells_ready``: 32.462 us at typical.
   * - P-7
     - Serious. The noise bench integrated to 140.9 Hz.
     - Every noise run sweeps a linear 0.5 Hz grid from 0.5 Hz to 150 Hz.
     - Rows noise and noise_high: 4.741 uVrms and 4.641 uVrms at slow_hot.
   * - P-8
     - Serious. stability_stage1 read A1's loops only.
     - ``stability`` reads A1's and A2's probes in both injections and
       reports the worst of the four loops, at both gains. The first stage
       is now a leaf whose op-amp outputs leave it apart from the string, so
       the bench breaks both loops inside the real cell.
     - Rows stability_stage1 and stability_stage1_high: 59.19° and 56.88°
       at fast_hot.
   * - P-9
     - Serious. The op-amp inside A3 is only partly matched.
     - Open: the op-amp is drawn again as its own cell.
     - Not covered yet.
   * - P-10
     - Serious. A 20 ns PD pulse after READY left READY high while OUT
       recovered.
     - PD is stated high for at least 1 us.
     - Rows ``pd_pulse_error`` and ``pd_pulse_ready`` met at four corners;
       ``pd_pulse_short`` prints 101.65 mV (pulse run).
   * - minor
     - The README, the datasheet and this table stated the edge count and
       the clock after READY in different ways.
     - All three now say that the release comes 22 edges after the reset
       ends (two in the synchroniser and 20 counted) and READY 8 edges
       later, and that CLK may stop while READY is high. The benches stop
       it 7 to 9 edges after READY.
     - README, doc/datasheet.md.
   * - minor
     - The flow's slew, capacitance and fanout violations were not read.
     - noa_design.flow_report reads them from each corner's report.
     - Six project rows, ``sequencer_slew_slow`` to
       ``sequencer_fanout_fast``: 0 at both corners.
   * - minor
     - The gate-level reset test started from unknown flops only once.
     - The bench forces every flop of the gate model to unknown before each
       case.
     - ``sequencer_reset``: 0 unknown outputs in each case, on the RTL, the
       mapped cells and the final netlist.
   * - minor
     - The model's reference resistor is typed in; doc/layout.rst calls all
       extracted capacitance wiring; the layout picture is small; the worst
       CMRR runs come from the op-amps' own spread.
     - Open, with the model and the second drawing round.
     - Not covered yet.

Review of the plan for the modes
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - ID
     - Failing case, severity
     - Fix
     - Covered by, result
   * - M-1
     - Serious. A 390 kOhm drive resistor fails the common-mode test at any
       loop gain.
     - Open, covered by the right-leg drive: a drive resistor of at most
       100 kOhm.
     - Not covered yet.
   * - M-2
     - Serious. A loop gain of 20 to 30 at 50 Hz cannot keep 45° of margin
       in two-electrode use.
     - Open, covered by the right-leg drive: a loop gain of about 7 at
       50 Hz and a high-frequency noise gain of about 10.
     - Not covered yet.
   * - M-3
     - Serious. A change of GAIN with CLK stopped left READY high at the
       wrong gain.
     - READY is the registered flag and GAIN equal to GAINQ, taken from the
       raw pin, so it falls at once without a clock edge. CLK must run from
       any change of GAIN until READY.
     - ``sequencer_bench``: the stopped-clock case (READY falls and stays
       low for 50 periods, CLAMP and GAINQ unchanged), 0 failures on the
       RTL, the mapped cells and the final netlist.
   * - M-4
     - Serious. Nothing holds RLD or the inputs in power-down.
     - Open, covered by the right-leg drive.
     - Not covered yet.
   * - M-5
     - Serious. A noise-sized input pair on the 41.6 kOhm string loses the
       stage-1 margin.
     - The second cut keeps the pair at 900 um2 a side (about 7.4 pF at the
       inverting input) and returns the string to 41.6 kOhm (1.3 kOhm units,
       about 10 kOhm at a tap) for loaded gain. A 42 kOhm nulling resistor
       puts a left-half-plane zero near 1 MHz.
     - Rows stability_stage1 and stability_stage1_high: at least 59.19° and
       56.88° (fast_hot), and 57.3° and 55.0° at the crossings
       (doc/crossings.rst).
   * - second gain
     - A change to gain 80 settles too slowly for READY (found while the
       second gain was built).
     - The op-amp's second cut (G-1 below).
     - Project row ``gain_change_error``: met, 1.23 mV at slow_hot with the
       whole +-3.75 mV gain-80 range.

Review of the second gain
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - ID
     - Failing case, severity
     - Fix
     - Covered by, result
   * - G-1
     - Serious. After a change to gain 80 OUT was 14 mV to 25 mV from its
       final value at READY, because the first stage's differential loop at
       a noise gain of 16 settled with a time constant of 8 us to 11 us.
     - The first stage's current rises from 2 uA to 4.3 uA and the pair
       keeps its 900 um2 a side at W/L 9 (90 um by 10 um), so it stays in
       weak inversion. The op-amp's unity-gain frequency in A1's place rises
       from 184 kHz to 575 kHz at slow_hot, the slowest corner; the mirror
       pole moves from 276 kHz to 400 kHz, and a 42 kOhm nulling resistor
       restores the phase (bench ``opamp_poles``, doc/datasheet.md).
     - Project row ``gain_change_error`` with +-3.75 mV: 0.23 mV to 1.23 mV
       (slow_hot), limit 2 mV. Stage-1 margins at least 59.19° and 56.88°.
   * - G-2
     - Serious. The output boosts took the supply from 86.30 uA to
       100.87 uA and left the right-leg drive 19 uA.
     - A3's unit rises to 39.0 kOhm (2 um by 301.5 um, the same area), the
       buffer's feedback pair to 400 kOhm units, and no op-amp keeps a boost
       source. One op-amp draws 14.1 uA (output stage 7.9 uA).
     - Project row ``supply_budget``: 59.46 uA at typical, limit 70 uA.
       A3 and the buffer exceed the 10 uA that the plan gives them
       (signoff/pending, doc/failures.rst).
   * - G-3
     - Serious. Over-range at gain 80 recovered in 71 us to 111 us.
     - G-1's op-amp.
     - Project rows ``overrange_recovery``: 25.17 us to 32.09 us (slow_hot),
       limit 40 us; ``overrange_reversal``: 0 at every corner.
   * - G-4
     - Serious. CMRR and offset were read at 0.25 V common mode only.
     - The mismatch bench reads both gains at 0.2 V and 0.3 V and reports
       the worse.
     - Rows ``cmrr_50hz``, ``offset_yield``, ``cmrr_high``, ``offset_high``:
       69.77 dB, 100 %, 70.01 dB and 100 % over 99 runs, the worst CMRR at
       0.2 V; run 38 found no operating point (signoff/pending).

Minor findings of this review:

- Transient fallbacks on another draw: every draw tried on this design has
  1 to 7 runs in 100 that fall back, and the sign-off draw's run 38 finds no
  operating point at all, so the four mismatch rows stand in signoff/pending;
  the cause is not found (doc/failures.rst).
- ``plain_op`` counting a fallback as solved: the fallback note of signoff is
  read for every run (README).
- ``swing_high`` near its floor at sf, 1.08 V, 0 °C: now 78.56 V/V at
  slow_hot, the lowest corner, and 78.33 V/V at that crossing, below the
  floor; listed in signoff/pending (doc/crossings.rst).
- The README's hand estimate of the current a faster first stage needs is
  replaced by the measured poles and currents.
- Power-down current rose with the second gain: see doc/failures.rst.
- ``isolation`` took 17.3 min a corner: see doc/failures.rst.

Review of the plan for the op-amp's second cut
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - ID
     - Failing case, severity
     - Fix
     - Covered by, result
   * - S-1
     - Serious. The buffer's output stage was budgeted below its own DC
       load.
     - The feedback pair is 2 by 403.6 kOhm (0.75 uA), and the buffer's
       output stage carries 7.9 uA against about 2.3 uA of load (a hand
       estimate from the pair and A3's leg).
     - Row ``stability_ref`` at least 48.98° (fast_hot); ``ready_error`` and
       ``swing`` at every corner.
   * - S-2
     - Serious. Degeneration lowers the mirror's pole.
     - No degeneration. Speed comes from the first stage's current, and the
       noise from the pair's shape and a larger mirror (70 um by 20 um).
     - ``opamp_poles``: mirror pole 400 kHz to 495 kHz; ``noise_stretch``.
   * - S-3
     - Serious. The degeneration drop had no window at N1.
     - No degeneration. The N1 window (M4C's knee at fast_hot, M1B's at
       slow_hot with 0.2 V common mode) sets M6 at one 7 um finger, M3 and
       M4 at W/L 3.5 and X4 0.03 V above M4's knee (doc/failures.rst).
     - Rows ``swing`` and ``swing_high`` at 0.2 V and 0.3 V: at least
       19.866 V/V and 78.56 V/V.
   * - S-4
     - Serious. A1 and A2 would lose their 66 dB of loaded gain.
     - The cascode stays, and the string returns to 41.6 kOhm, which halves
       each op-amp's load.
     - Project row ``open_loop_stage1``: A1 65.8 dB to 69.9 dB, A2 61.7 dB
       to 65.8 dB, missed after three recorded attempts and listed in
       signoff/pending; ``gain_high`` and ``swing_high`` hold.
   * - S-5
     - Serious. The speed target had no margin, and the slew rate was wrong.
     - Unity-gain frequency at least 0.48 MHz at the slowest corner.
     - ``opamp_poles``: 575 kHz at slow_hot; the stability bench's
       common-mode loop crosses at 619 kHz there.
