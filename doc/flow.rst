Sequencer flow
==============

The wake-up sequencer ``noa_seq`` (rtl/noa_seq.sv) is nine registers and a
few dozen gates: a two-register synchroniser for PD, a five-bit count and the
registered CLAMP and READY. You take it from its RTL through the kit's stock
OpenROAD flow (ORFS in ``$FLOW_HOME``, platform ihp-sg13g2) to a routed,
extracted layout with

.. code-block:: sh

   make flow

which runs ``bash flow/run.sh``. The script clears build/flow, runs the flow's
stages synth, floorplan, place, cts, route and finish with ``WORK_HOME`` set to
build/flow, times the routed design once at each Liberty corner, and prints
three figures. The sign-off bench ``sequencer_flow`` in signoff/noa_vitals.toml
runs the same command, and the rows ``sequencer_route``,
``sequencer_slack_slow`` and ``sequencer_slack_fast`` judge its figures.

Files
-----

========================= =====================================================
File                      Contents
========================= =====================================================
flow/run.sh               the driver: stages, one timing run a corner, the reader
flow/config.mk            the flow's settings for noa_seq
flow/noa_seq.sdc          the constraints, with the 5 % derate
flow/corner_sta.tcl       the timing run at one corner
noa_design/flow_report.py the reader of the flow's reports
========================= =====================================================

The flow writes only under build/flow, and runs each stage from there. The
script fails if anything under ``$FLOW_HOME`` is newer than the start of the
run. It sets ``HOME`` and ``XDG_RUNTIME_DIR`` to folders in build/flow, so it
runs the same with an empty ``HOME``.

Settings
--------

=============================== ===================== =========================================================
Setting                         Value                 Why
=============================== ===================== =========================================================
``SYNTH_HDL_FRONTEND``          slang                 reads the SystemVerilog source with read_slang, as tools/synth_seq.tcl does
``CORNERS``                     slow fast             the flow repairs setup and hold at both Liberty corners
``SLOW_LIB_FILES``              slow, 1.08 V, 125 °C  the kit's standard-cell Liberty
``FAST_LIB_FILES``              fast, 1.32 V, −40 °C  the kit's standard-cell Liberty
``HOLD_SLACK_MARGIN``           0.1 ns                hold repair aims at 0.1 ns, so that each corner keeps a margin
``DIE_AREA``                    110.4 um × 109.62 um  the core plus about 19 um on each side for the kit's power rings
``CORE_AREA``                   72.0 um × 71.82 um    on the site grid, 14.8 % used
``PLACE_DENSITY``               0.35                  spreads the cells over the low-utilisation core
``CTS_CLUSTER_SIZE``            8                     Liberty's fanout limit of 8 binds the clock tree too
``CTS_BUF_DISTANCE``            100 um                the tree's root needs one; 50 um to 200 um served on this kit
``FILL_CELLS``                  fill_1, fill_2        no decap cells
``NUM_CORES``                   2                     the flow's threads
=============================== ===================== =========================================================

The kit's power grid puts TopMetal1 and TopMetal2 stripes 13.6 um into the
core at a pitch of 75.6 um. A trial core of 39.8 um by 26.5 um stopped the
floorplan with PDN-0185 (too narrow for the stripes), so keep the core above
about 54 um in both directions.

Constraints
-----------

The clock is CLK, the bench's 1 MHz clock, on the port ``clk``. Every input is
driven by an sg13g2_buf_4, and every output carries 10 fF of the isolation
gates in ``noa_seqio``. The SDC sets ``set_timing_derate -early 0.95`` and
``-late 1.05`` on cells and nets, for setup and hold alike, and clock
uncertainty of 0.2 ns for setup and 0.05 ns for hold.

====== ========= ===================================================================
Port   Direction Constraint
====== ========= ===================================================================
clk    input     CLK, period 1000 ns
pd     input     asynchronous: at most 10 ns from the port, without clock latency, and no hold check
rst_n  input     asynchronous: at most 10 ns from the port, without clock latency, and no hold check
clamp  output    200 ns of the period outside (-max), 0 ns (-min)
ready  output    200 ns of the period outside (-max), 0 ns (-min)
====== ========= ===================================================================

PD enters the two-register synchroniser. The reset's release needs no phase
to CLK either, because the first edge after it loads every register but the
synchroniser's first stage with its reset value. The 10 ns bound keeps both
crossings short, and is the worst setup path at both corners.

Timing at each corner
---------------------

The flow's own final report gives one worst slack over both corners. The
script therefore runs ``openroad`` once a corner with flow/corner_sta.tcl,
which reads that corner's Liberty alone, the final ODB, flow/noa_seq.sdc and
the final SPEF, propagates the clock and writes
``reports/ihp-sg13g2/noa_seq/base/6_sta_slow.rpt`` and ``6_sta_fast.rpt`` (the
worst setup and hold slack), with the worst paths and the slew, capacitance
and fanout violators beside them in ``6_sta_*_paths.rpt``.

The SPEF is the flow's one extraction with the kit's OpenRCX rules. The slow
corner is not timed with maximum RC nor the fast one with minimum RC; the 5 %
net derate is the only margin on wires.

Figures
-------

``noa_design/flow_report.py`` reads ``5_route_drc.rpt`` and checks its count
against the router's own ``detailedroute__route__drc_errors`` in
``logs/.../5_2_route.json``, adds the nets that break the antenna rule from
the same file, and takes the worst of setup and hold from each corner's
report. It exits non-zero on a missing report or corner, a line it cannot read,
a count that disagrees, or a slack that stands for no timed path.

=================================== ====== ========= ===================
Figure                              Limit  Result    Worst path
=================================== ====== ========= ===================
sequencer_flow.route_violations     0      0
sequencer_flow.slack_slow_ns        ≥ 0 ns 0.3917 ns hold, pd_sync to ready
sequencer_flow.slack_fast_ns        ≥ 0 ns 0.1355 ns hold, pd_sync to ready
=================================== ====== ========= ===================

These come from ``make flow`` on 2 threads, which took 67 s (66 s in the
flow's stages), and the sign-off run named in the README gave the same three
figures. The worst setup slack was 9.2426 ns at slow and 9.6892 ns at fast,
on the 10 ns bound of rst_n. The flow's own two-corner report gave 9.2426 ns
setup and 0.1324 ns hold. The routed block has 43 cells (9 registers, 3 clock
buffers, one clock inverter and 6 repair buffers, 767 um² of cells) on
5,171 um² of core and 12,102 um² of die, with 867 um of wire and 243 vias.
The detailed router met 17 violations in its first pass and none after its
second. The flow's final report counts no slew, capacitance or fanout
violation.

Not run
-------

The flow's KLayout DRC and LVS of 6_final.gds are not run (the flow's
``make lvs`` fails as installed). Only detailed-route violations and antenna
nets count towards ``route_violations``.

Test cases
----------

tests/test_flow_report.py reads the cases tests/cases/flow_*. The clean route,
``flow_finish.json`` and the two corner reports are copies of an earlier
run's files, made while the flow still carried routing settings of its own
(doc/failures.rst).
``flow_drc_23.txt`` and ``flow_route_23.json`` come from a cramped run of the
same flow, made to give violations:

.. code-block:: sh

   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=/tmp/cramped \
     DIE_AREA="0 0 95.04 94.5" CORE_AREA="19.2 18.9 75.84 75.6" PLACE_DENSITY=0.95 \
     MAX_ROUTING_LAYER=Metal3 DETAILED_ROUTE_ARGS="-droute_end_iter 0 -verbose 1" route

run from /tmp/cramped, which left 23 violations (12 shorts, 10 spacing and one
recheck, all but one on Metal2).
