.. ---------------------------------------------------------------------------
.. characterisation.rst: Liberty characterisation of the etm_ cells
.. ---------------------------------------------------------------------------

=====================================
Characterisation of the etm\_ cells
=====================================

1 Design
========

Every cell is characterised on the netlist that ``signoff extract`` writes
(``build/extracted/CELL.spice``), which is the netlist that sign-off
simulates again. The CPL cells are extracted with wire resistance and the
others with capacitance only. The models are the kit's combined models
(``libs.tech/combined/sky130.lib.spice``). The corners are read from the
locked limits file, and each gives one library.

======  =======  =====  ===========  ============================
corner  process  VDD    temperature  library
======  =======  =====  ===========  ============================
tt      tt       1.80   25 C         ``lib/etm_tt_025C_1v80.lib``
ss      ss       1.60   100 C        ``lib/etm_ss_100C_1v60.lib``
======  =======  =====  ===========  ============================

The timing arcs are derived from each output's function. An input forms an
arc with an output where some state of the other inputs (a side state) makes
the output follow it, and the sense is positive, negative or non-unate from
the edges over all such states. The tables carry no ``when``, so each entry
is that of the slowest side state.

``make characterise`` (``python -m etchmargin characterise``) writes
``build/lib/``, and ``make views`` copies the libraries into ``lib/``.

2 Grid
======

The tables are 5 by 5, indexed by input slew (20% to 80%) and output load.
The routed block does not exist yet, so the ranges are set by the cells it
will hold. The smallest slew is that of a strong driver on a short wire. The
largest, 1.5 ns, is above the 0.94 to 1.05 ns slew of etm_inv_1 itself
driving 0.1 pF at ss. The loads run from a bare pin through one etm_inv_1
input (2.49 fF at tt) up to about 40 inverter inputs. Both axes are close to
geometric.

=====  ==================================
axis   points
=====  ==================================
slew   0.01, 0.03, 0.1, 0.4, 1.5 ns
load   0.0005, 0.002, 0.008, 0.03, 0.1 pF
=====  ==================================

3 Measures
==========

The input is driven by a straight ramp whose 0% to 100% time is the slew
divided by 0.6, and the output is loaded by a capacitor alone. One transient
holds both input edges. Delays are taken at 50% of VDD and slews from 20% to
80%. The output must settle within 10% of its rail before the next edge and
at the end, or the run fails.

=================  ==========================================================
figure             measure
=================  ==========================================================
delay, slew        first crossings after each input edge
internal energy    charge from VPWR over the edge's window times VDD, less the
                   leakage over the window, less C VDD^2 of the load when the
                   output rises
pin capacitance    charge from the input source over an edge, over VDD, at the
                   grid centre, rise and fall apart, the largest over the
                   output arcs of the pin
leakage            operating point of every input state, current from VPWR
                   times VDD
=================  ==========================================================

Body ties follow the supplies (VPB on VPWR, VNB on VGND), so body current is
counted with VPWR. Side states are screened before the grid. An arc with at
most two side states runs the full grid for each. An arc with more runs every
state at the grid centre first, and the full grid then runs for the two
slowest states of each output edge. Each table entry is the larger of those
states.

4 Jobs
======

One ngspice process runs one arc at one corner, single-threaded, with its
whole grid unrolled in one control block so that the models load once. The
screening of an arc with more than two side states is a second process,
because the choice of states is made in Python between the two. Leakage is
one process a cell and corner. Every process has its own folder under
``build/characterise/CORNER/CELL/``, and the processes run on a pool of
workers whose count is the ``-j`` of make (``make -j4 characterise``), or one
without it. Runs with one and with three workers wrote byte-identical
libraries, equal to the committed ones.

The transient step is bounded from above by a tenth of the faster output
edge of the grid point before it on the next smaller load, between 2 ps and
50 ps, because output edges only slow down as the load grows. The first
load of each slew row runs at 2 ps. Against a run at 2 ps everywhere, no
entry of the etm_inv_1 tables moved by more than 0.5% or 2 ps at either
corner. ``python benches/characterise/transient_cost.py`` gave the cost of a
transient of the extracted kit full adder as 0.80 s with a 2 ps step and
longer settling windows, 0.59 s with the present windows and
the 2 ps step, and 0.20 s with the present step rule.

The arc decks use the gear integration method with a transient tolerance
(trtol) of 1 and a current tolerance (abstol) of 1 nA, and solve with KLU,
which ran an arc of etm_ha_1 in 23 s instead of 31 s with the same results
to the digits printed. At the default of
1 pA the RC-extracted CPL cells stopped with a time step too small just
after an input edge at the slowest slew. The operating points of the
leakage decks keep the default tolerance.

5 Verilog path delays
=====================

Each specify delay of ``verilog/CELL.v`` is the tt table value at the first
slew (0.01 ns) and at the grid load nearest four etm_inv_1 inputs, which is
0.008 pF. The rise delay is taken from cell_rise and the fall delay from
cell_fall, written as ``(A => Y) = (rise, fall)``. ``tests/test_specify.py``
compares each committed delay with its Liberty entry.

6 Cells with no logic
=====================

etm_tap_1 is a cell of the library with its area, its supply pins and its
leakage, and no signal pin. Sign-off notes that it has no output and no arc
to simulate, and it asks no stated bench of it, so none is given.

7 Runs
======

The times below were measured on this machine (8 cores, Intel Xeon, shared
with other runs at the time) by ``python -m etchmargin characterise
--jobs 2``, which prints each job's time, for the five cells drawn so far.
The whole run took 9 min 50 s. A model load takes about 4 s, so the leakage
jobs are almost all load.

==========  ============  ======  ======
cell        job           tt (s)  ss (s)
==========  ============  ======  ======
etm_inv_1   A to Y        5.4     4.6
etm_inv_1   leakage       4.5     3.8
etm_tap_1   leakage       3.8     3.9
etm_xor2_1  A to X        20.5    17.1
etm_xor2_1  B to X        20.6    16.9
etm_xor2_1  leakage       4.3     3.7
etm_ha_1    A to COUT     14.5    12.5
etm_ha_1    B to COUT     14.2    12.9
etm_ha_1    A to SUM      20.0    20.4
etm_ha_1    B to SUM      25.0    19.4
etm_ha_1    leakage       4.8     4.0
etm_fa_1    A to COUT     50.8    47.7
etm_fa_1    B to COUT     48.8    48.9
etm_fa_1    CIN to COUT   53.6    38.9
etm_fa_1    A to SUM      118.8   90.4
etm_fa_1    B to SUM      115.7   95.4
etm_fa_1    CIN to SUM    108.6   95.3
etm_fa_1    leakage       4.5     4.2
==========  ============  ======  ======

etm_fa_1 takes 501 s at tt and 421 s at ss, 15.4 core-minutes in all. Its
COUT arcs run 50 transients on one model load (about 0.9 s a transient) and
its SUM arcs screen four side states and then run 50 transients, on two
loads (about 2 s a transient). The RC-extracted CPL cells cost far more
than etm_inv_1, whose arc spends about 1 s on 25 transients.

The cells not drawn yet are extrapolated from the transients and model
loads that their arcs need, counted from their functions, and from the
measured etm_fa_1, which averages 1.3 s a transient over its arcs. The
other full adders are taken as etm_fa_1, and etm_cmpr42_1 (about 70
devices, an estimate) at twice its cost a transient.

============  ====  ===========  ===========  ================
cell          arcs  transients   model loads  s per corner
============  ====  ===========  ===========  ================
etm_inv_1     1     25           2            10 (measured)
etm_inv_4     1     25           2            10
etm_buf_2     1     25           2            10
etm_conb_1    0     0            1            4
etm_tap_1     0     0            1            4 (measured)
etm_fill_1    0     0            1            4
etm_xor2_1    2     100          3            41 (measured)
etm_ha_1      4     150          5            74 (measured)
etm_fa_1      6     312          10           461 (measured)
etm_fa_1w     6     312          10           461
etm_fa_2      6     312          10           480
etm_cmpr42_1  13    794          27           2,170
============  ====  ===========  ===========  ================

The sum is about 3,730 s a corner, so tt and ss together take about 124
core-minutes, or about 62 minutes on 2 cores. This is over the 13 minutes
that the CI plan gives characterisation for 12 cells on 2 cores by a factor
of nearly five, and over the whole 60-minute CI limit on its own.
etm_cmpr42_1 takes more than half. The overrun is an open item of the CI
plan (``etm:ci:characterise_time`` in ``signoff/pending``), to be met by a
change of method, not by dropping work from CI.
