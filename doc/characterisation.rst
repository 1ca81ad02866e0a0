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

The times below were measured on this machine (8 cores, Intel Xeon) by
``python -m etchmargin characterise --jobs 2``, which prints each job's
time, for the four cells drawn so far. A model load takes about 4 s, so the
leakage jobs are almost all load. The whole run took 2 min 39 s.

==========  ===========  ======  ======
cell        job          tt (s)  ss (s)
==========  ===========  ======  ======
etm_inv_1   A to Y       5.0     4.3
etm_inv_1   leakage      4.1     3.6
etm_tap_1   leakage      3.5     3.6
etm_xor2_1  A to X       23.2    24.0
etm_xor2_1  B to X       23.0    24.3
etm_xor2_1  leakage      3.8     3.7
etm_ha_1    A to COUT    16.0    16.8
etm_ha_1    B to COUT    17.3    17.8
etm_ha_1    A to SUM     26.1    29.8
etm_ha_1    B to SUM     28.8    29.3
etm_ha_1    leakage      4.0     3.5
==========  ===========  ======  ======

An arc of etm_inv_1 spends about 1 s on its 25 transients (0.04 s each).
The RC-extracted CPL cells cost far more: an etm_xor2_1 arc spends about
19 s on 50 transients (0.38 s each), an etm_ha_1 SUM arc about 24 s on 50
(0.48 s each) and a COUT arc about 13 s on 25 (0.5 s each).

The cells not drawn yet are extrapolated from the transients and model
loads that their arcs need, counted from their functions, and from the cost
of a transient of etm_ha_1 (20 devices, 0.48 s) scaled by device count: about
0.8 s for the full adders (34 devices) and about 1.7 s for etm_cmpr42_1
(about 70 devices, an estimate). The drawn cells take their measured times.

============  ====  ===========  ===========  ============  ==============
cell          arcs  transients   model loads  s/transient   s per corner
============  ====  ===========  ===========  ============  ==============
etm_inv_1     1     25           2            0.04          9 (measured)
etm_inv_4     1     25           2            0.04          9
etm_buf_2     1     25           2            0.06          10
etm_conb_1    0     0            1            --            4
etm_tap_1     0     0            1            --            4 (measured)
etm_fill_1    0     0            1            --            4
etm_xor2_1    2     100          3            0.38          50 (measured)
etm_ha_1      4     150          5            0.48          92 (measured)
etm_fa_1      6     312          10           0.8           290
etm_fa_1w     6     312          10           0.8           290
etm_fa_2      6     312          10           0.85          305
etm_cmpr42_1  13    794          27           1.7           1,458
============  ====  ===========  ===========  ============  ==============

The sum is about 2,530 s a corner, so tt and ss together take about 84
core-minutes, or about 42 minutes on 2 cores. This is over the 13 minutes
that the CI plan gives characterisation for 12 cells on 2 cores, by a
factor of about three, and with the other stages it would not fit the
60-minute CI limit. etm_cmpr42_1 alone takes more than half, through its
16-state SUM arcs and its size. The overrun is an open item of the CI plan
(``etm:ci:characterise_time`` in ``signoff/pending``), to be met by a
change of method, not by dropping work from CI.
