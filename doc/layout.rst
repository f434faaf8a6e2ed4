Drawn A3 core
=============

The difference stage ``noa_diffamp`` is drawn as one Magic cell by
``layout/noa_diffamp.tcl``, which places the kit's Magic device generators and
wires them on metal3 tracks over each transistor row and metal4 trunks across
the rows. You build it with ``make layout``, which writes
``build/layout/noa_diffamp.gds``, the LVS netlist
``build/lvs/noa_diffamp.spice`` and the picture below. The picture is
``build/layout/noa_diffamp.png`` from that target, copied here.

.. image:: noa_diffamp_layout.png

You sign it off with ``signoff run signoff/noa_diffamp.toml``, which runs DRC,
LVS, extraction, the difference-gain row at four corners and the planted layout
fault. ``make test`` runs it before the whole macro's sign-off. The macro's
configuration ``signoff/noa_vitals.toml`` simulates the extracted core in place
of A3's schematic, with wiring capacitance and no wire resistance.

Arrangement
-----------

The resistor row holds fourteen identical 2 um by 301.5 um rppd units
(39.0 kOhm at typical, 603 um2 each) in one orientation at a pitch of 3.12 um,
sharing their substrate rings.

======== ====== ========== ===========
Position Unit   Upper net  Lower net
======== ====== ========== ===========
0        RD1    VSS        VSS
1        R2P4   NR3        NR4
2        R2N5   A3F        NF4
3        R2N3   NF3        NF2
4        R2P2   NR1        NR2
5        R2P1   NR1        NP
6        R1P    VA         NP
7        R1N    VB         NN
8        R2P3   NR3        NR2
9        R2N1   NF1        NN
10       R2N2   NF1        NF2
11       R2N4   NF3        NF4
12       R2P5   REFO       NR4
13       RD2    VSS        VSS
======== ====== ========== ===========

Counted without the dummies, R2P sits at 1, 4, 5, 8 and 12 with R1P at 6, and
R2N at 2, 3, 9, 10 and 11 with R1N at 7.

================ ==========================================================
Part             Arrangement
================ ==========================================================
Input pair       M1A and M2A as two rows of ten shared-source fingers of
                 9 um, A B B A A B B A A B and its mirror, which puts both
                 centroids on one point. M1B and M2B as thirty single
                 fingers, alternating, in one row. All sit in the switched
                 well NW.
NMOS             M4C and MDM in one row; M3 and M4 in two rows of seven
                 10 um fingers with all gates on MIR, whose drains alternate
                 between M3 and M4 so that both have the same centroid; MDC
                 and M6 (one 7 um finger) in the next row, each with its
                 substrate ring
PMOS on VDD      MB, MT, MBC, M7 and the well switch MSW in one row
Cc and Rz        nine cmim units of 21.33 um (4,095 um2 against the
                 schematic's 4,096 um2) in three columns, whose lower plates
                 are bridged on metal5 and whose upper plates are joined by a
                 metal6 bar. Rz is one 1 um by 160 um rppd stripe beside the
                 resistor row.
================ ==========================================================

Results
-------

Every figure here comes from one run of ``signoff run
signoff/noa_diffamp.toml``, which ended SIGNOFF PASS, unless the row names
another.

=================== ============================ ===============================
Check               Limit                        Result
=================== ============================ ===============================
DRC                 no errors in the kit's deck  pass, no errors
LVS                 layout matches the schematic pass
Planted fault       caught by LVS                caught (R2N5 left with one
                                                 open end)
Cell area           none                         68,845 um2
                                                 (``noa_diffamp.area_um2``)
Wiring capacitance  none                         2,944 fF
                                                 (``noa_diffamp.wiring_fF``)
Own rule check      no violations                none, from ``make rules``
                                                 (LU.b and wide-metal spacing)
=================== ============================ ===============================

The difference gain (A3O − REFO)/(VA − VB) of the extracted core alone
(bench ``benches/diffamp_alone.sp``, A3F joined to A3O, 10 pF on A3O, 1 uA
sunk from IB) must lie between 4.95 V/V and 5.05 V/V.

========== ===========
Corner     Gain (V/V)
========== ===========
typical    4.9977
slow_cold  4.9977
slow_hot   4.9972
fast_hot   4.9908
========== ===========

With the extracted core in the macro, the sign-off run named in the README
gave a differential gain of 19.950 V/V at typical, with no transient fallback
and no lost nodeset in its log.

The wiring capacitance counts every capacitor of the extraction. Much of it
sits on the rppd bodies, which Magic writes as nodes joined to no device (about
70 fF a unit), and on gate area over the channel, so it is not the wiring alone.

Wire resistance in the resistor legs
------------------------------------

Magic extracts capacitance only, so the metal in series with A3's resistors is
not simulated. The table gives it per leg, from the coordinates in
``layout/noa_diffamp.tcl`` and the typical sheet and via resistances of the
kit's Magic extraction deck (``ihp-sg13g2-extract.tech``): 88 mOhm per square
on metal2 and metal3, and 9 Ohm per via2 cut. Each leg runs from its port
label, or from the via3 where the op-amp input taps NP or NN, to the other end
of its last unit. Every strap is 1.6 um of metal2 from the unit's head to its
track with nine via2 cuts, and every track is 1.6 um of metal3. Lengths run
centre to centre.

====== ======================== ======== =============== ==========
Leg    Straps (count, length)   Via2     Track length    Metal
====== ======================== ======== =============== ==========
R1P    2, 5.44 um               2 × 9    1.56 um         2.39 Ohm
R1N    2, 5.44 um               2 × 9    1.56 um         2.39 Ohm
R2P    10, 63.60 um             10 × 9   73.32 um        17.53 Ohm
R2N    10, 63.60 um             10 × 9   82.68 um        18.05 Ohm
====== ======================== ======== =============== ==========

R1N and R1P carry the same metal, and the R2N string 0.52 Ohm more than the
R2P string, 0.0013 % of one 39.0 kOhm unit. Together they shift R2N/R1N
against R2P/R1P by 2.6 ppm. The metal also raises both ratios alike by about
0.003 %, because it is about 0.006 % of R1 and 0.009 % of R2. With the deck's
high-end values (103 mOhm per square and 20 Ohm per via2 cut) the legs carry
4.90, 4.90, 31.04 and 31.64 Ohm, and the shift is 3.1 ppm. The legs were
measured from the GDS shapes with a KLayout script that is not part of the
project.

The heads of every unit are alike (eleven poly contacts, a metal1 bar and nine
via1 cuts at each end), so they scale R1 and R2 in proportion and leave the
ratios unchanged. They are not counted above.

In the macro
------------

Every macro bench of ``signoff/noa_vitals.toml`` simulates this core as
extracted. The README's results come from the sign-off run of ``.ci/run`` on
that netlist, and doc/crossings.rst from ``make crossings`` and ``make mc`` on
it.

What is not checked
-------------------

The wire resistance table above is a calculation from the drawn coordinates
and is not simulated. The sign-off runs no density or antenna rules on the
core. The project's own check (``make rules``) measures LU.b and the
wide-metal spacing only.
