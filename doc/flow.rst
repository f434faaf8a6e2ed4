Sequencer flow
==============

The wake-up sequencer ``noa_seq`` (rtl/noa_seq.sv) is twelve registers and a
few dozen gates. It has two-register synchronisers for PD and GAIN, a
five-bit count, the registered CLAMP, the READY register and the tap select
GAINQ. READY leaves the block through one gate, which holds it low while the
GAIN pin differs from GAINQ.

====== ========= ======================================================================
Port   Direction Function
====== ========= ======================================================================
clk    input     the 1 MHz CLK
rst_n  input     asynchronous reset, active low
pd     input     power-down, asynchronous, synchronised by two registers
gain   input     gain select, asynchronous, synchronised by two registers (low 20 V/V, high 80 V/V)
clamp  output    registered, high in reset and until the count releases it
ready  output    the READY register while the GAIN pin equals GAINQ, else low at once
gainq  output    registered tap select, 0 in reset, loaded only while CLAMP is already high
====== ========= ======================================================================

The count starts again on every edge that sees PD high or the synchronised
GAIN unlike GAINQ. CLAMP falls when it reaches 20 edges, and the READY
register rises 8 edges later. Counted from the event, you get these edges.

=============================================== ============ ============ ======= =====
Event                                           CLAMP closes GAINQ moves  Release READY
=============================================== ============ ============ ======= =====
PD falls, or reset ends with PD low, at gain 20 held         held         22      30
Reset ends with PD low and GAIN high            held         3            23      31
GAIN changes after the release                  3            4            24      32
GAIN changes again while CLAMP is high          held         3            23      31
=============================================== ============ ============ ======= =====

READY falls as soon as the GAIN pin changes, without a clock edge, and stays
low while CLK is stopped. Keep CLK running from any change of GAIN until
READY, as after PD falls.

You take the block from its RTL through the kit's stock OpenROAD flow (ORFS
in ``$FLOW_HOME``, platform ihp-sg13g2) to a routed, extracted layout with

.. code-block:: sh

   make flow

which runs ``bash flow/run.sh``. The script clears build/flow, runs the flow's
stages synth, floorplan, place, cts, route and finish with ``WORK_HOME`` set to
build/flow, times the routed design once at each Liberty corner, runs both
sequencer testbenches on the final netlist, and prints eleven figures. The
sign-off bench ``sequencer_flow`` in signoff/noa_vitals.toml runs the same
command. The rows ``sequencer_route``, ``sequencer_slack_slow`` and
``sequencer_slack_fast`` of the specification judge three of its figures, and
the project's rows ``sequencer_final_bench``, ``sequencer_final_reset`` and
``sequencer_slew_slow`` to ``sequencer_fanout_fast`` judge the other eight,
each at most 0.

Files
-----

============================ ==========================================================
File                         Contents
============================ ==========================================================
flow/run.sh                  the driver: stages, one timing run a corner, the final netlist in Icarus, the reader
flow/config.mk               the flow's settings for noa_seq
flow/noa_seq.sdc             the constraints, with the 5 % derate
flow/corner_sta.tcl          the timing run at one corner
noa_design/flow_report.py    the reader of the flow's reports
benches/sequencer_bench.py   the Icarus runner, which takes ``--final`` for the final netlist
============================ ==========================================================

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
``CORE_AREA``                   72.0 um × 71.82 um    on the site grid, 19.6 % used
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
gain   input     asynchronous: at most 10 ns to any register, without clock latency, and no hold check
rst_n  input     asynchronous: at most 10 ns from the port, without clock latency, and no hold check
clamp  output    200 ns of the period outside (-max), 0 ns (-min)
ready  output    200 ns of the period outside (-max), 0 ns (-min)
gainq  output    200 ns of the period outside (-max), 0 ns (-min)
====== ========= ===================================================================

PD and GAIN enter their two-register synchronisers. The reset's release needs
no phase to CLK either, because the first edge after it loads every register
but the synchronisers' first stages with its reset value. The 10 ns bound
keeps these crossings short, and the bound on rst_n is the worst setup path
at both corners. GAIN's bound ends at the registers, because a bound to the
port ``ready`` would take in its 200 ns output delay. GAIN to READY is timed
against CLK like every output, and takes 0.59 ns at slow.

Timing at each corner
---------------------

The flow's own final report gives one worst slack over both corners. The
script therefore runs ``openroad`` once a corner with flow/corner_sta.tcl,
which reads that corner's Liberty alone, the final ODB, flow/noa_seq.sdc and
the final SPEF, and propagates the clock. It writes the worst paths and the
slew, capacitance and fanout violators (``report_check_types -violators``) to
``reports/ihp-sg13g2/noa_seq/base/6_sta_slow_paths.rpt`` and
``6_sta_fast_paths.rpt``. It then writes the worst setup and hold slack and
OpenSTA's count of each kind of violation to ``6_sta_slow.rpt`` and
``6_sta_fast.rpt``. The counts come after the listing, because
``sta::max_fanout_violation_count`` crashes this OpenROAD when it runs first.

The SPEF is the flow's one extraction with the kit's OpenRCX rules. The slow
corner is not timed with maximum RC nor the fast one with minimum RC; the 5 %
net derate is the only margin on wires.

Final netlist in Icarus
-----------------------

The flow's final netlist ``results/ihp-sg13g2/noa_seq/base/6_final.v`` carries
the clock tree and the repair buffers, which the Icarus and transistor benches
of ``make seq`` never see. run.sh reads it in Yosys with the functions of the
kit's typical Liberty, as tools/synth_seq.tcl writes build/seq/noa_seq_gates.v,
flattens it into ``build/flow/final/noa_seq_final_gates.v`` and runs both
testbenches on that model with ``benches/sequencer_bench.py --final`` and
``benches/sequencer_reset.py --final``.

Cells without a logic function are never modelled. The flow leaves its fill
cells out of 6_final.v, and Yosys drops every Liberty cell that has an output
without a function, so an instance of one stops ``hierarchy -check``. The
Yosys step also stops on any fill, decap, antenna or sighold cell in
6_final.v, and on an undriven net after flattening. flow_report.py counts
every cell of 6_final.def against 6_final.v and stops unless the two agree on
each cell with a function and 6_final.v holds no fill, decap or antenna cell.
The kit has no tap cell, because the platform cuts its rows instead.

The reset testbench starts every case from unknown registers. On the RTL it
forces each register to x and releases it. On a gate model the bench script
reads every ``reg`` that Yosys declares for a Liberty flop, writes a force,
release and count task for them beside the model
(``noa_seq_flops.svh``), and the testbench stops without a count if any
register still reads 0 or 1 after the release.

A missing netlist, a Yosys stop, a failed compile or a missing count line
stops run.sh with a non-zero exit and no figures.

Figures
-------

``noa_design/flow_report.py`` reads ``5_route_drc.rpt`` and checks its count
against the router's own ``detailedroute__route__drc_errors`` in
``logs/.../5_2_route.json``, and adds the nets that break the antenna rule from
the same file. From each corner's report it takes the worst of setup and
hold and the three violation counts, and checks each count against the
violators listed in that corner's paths report. It exits non-zero on a
missing report or corner, a line it cannot read, a count that disagrees, or a
slack that stands for no timed path.

============================================ ====== ========= =========================================
Figure                                       Limit  Result    Where
============================================ ====== ========= =========================================
sequencer_flow.route_violations              0      0
sequencer_flow.slack_slow_ns                 ≥ 0 ns 0.4123 ns hold, count[4] to ready_state
sequencer_flow.slack_fast_ns                 ≥ 0 ns 0.1424 ns hold, count[4] to ready_state
sequencer_flow.slew_violations_slow          0      0         slow Liberty alone
sequencer_flow.capacitance_violations_slow   0      0         slow Liberty alone
sequencer_flow.fanout_violations_slow        0      0         slow Liberty alone
sequencer_flow.slew_violations_fast          0      0         fast Liberty alone
sequencer_flow.capacitance_violations_fast   0      0         fast Liberty alone
sequencer_flow.fanout_violations_fast        0      0         fast Liberty alone
sequencer_flow.final_failures                0      0         noa_seq_tb on 6_final.v
sequencer_flow.final_unknown_outputs         0      0         noa_seq_reset_tb on 6_final.v
============================================ ====== ========= =========================================

These come from
``bash flow/run.sh`` on 2 threads, which took 58 s (57 s in the flow's stages). The
worst setup slack was 9.1151 ns at slow and 9.6329 ns at fast, on the 10 ns
bound of rst_n. The flow's own two-corner report gave 9.1151 ns setup and
0.1385 ns hold, and no slew, capacitance or fanout violation. The routed
block has 53 cells (12 registers, 3 clock buffers, 9 repair buffers,
3 inverters and 26 other gates, 1,014 um² of cells) on 5,171 um² of core and
12,102 um² of die, with 1,182 um of wire and 282 vias. 6_final.def adds
1,159 fill cells (27 sg13g2_fill_1 and 1,132 sg13g2_fill_2). The detailed
router met 13 violations in its first pass and none after its fourth.

Not run
-------

The flow's KLayout DRC and LVS of 6_final.gds are not run (the flow's
``make lvs`` fails as installed). Only detailed-route violations and antenna
nets count towards ``route_violations``. The final netlist runs in Icarus as
zero-delay Liberty functions, without the SPEF's delays, so the testbenches
check its logic and the timing runs check its delays.

Test cases
----------

tests/test_flow_report.py reads the cases tests/cases/flow_*. The clean route
and ``flow_finish.json`` are copies of an earlier run's files, made while the
flow still carried routing settings of its own (doc/failures.rst). The corner
reports ``flow_sta_slow.txt`` and ``flow_sta_fast.txt`` and their paths
reports are copies of the run above. ``flow_drc_23.txt`` and
``flow_route_23.json`` come from a cramped run of the same flow, made to give
violations:

.. code-block:: sh

   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=/tmp/cramped \
     DIE_AREA="0 0 95.04 94.5" CORE_AREA="19.2 18.9 75.84 75.6" PLACE_DENSITY=0.95 \
     MAX_ROUTING_LAYER=Metal3 DETAILED_ROUTE_ARGS="-droute_end_iter 0 -verbose 1" route

run from /tmp/cramped, which left 23 violations (12 shorts, 10 spacing and one
recheck, all but one on Metal2).

``flow_sta_tight.txt`` and ``flow_sta_tight_paths.txt`` come from
flow/corner_sta.tcl at slow on the run above, with a copy of flow/noa_seq.sdc
that ends in ``set_max_transition 0.12 [current_design]``,
``set_max_capacitance 0.004 [current_design]`` and
``set_max_fanout 3 [current_design]``:

.. code-block:: sh

   CORNER_NAME=slow CORNER_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
     SDC=$PWD/tight.sdc RESULTS=build/flow/results/ihp-sg13g2/noa_seq/base REPORT=$PWD/tight \
     openroad -exit -no_init -threads 1 flow/corner_sta.tcl

which gave 69 slew, 28 capacitance and 10 fanout violations. The other
corner cases, the small DEF and netlist cases ``flow_final_*`` and the small
gate models ``flow_final_gates_*`` are written by hand in the form the flow
and Yosys write. tests/test_sequencer_scripts.py reads the gate models.
