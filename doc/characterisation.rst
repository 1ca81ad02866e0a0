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

The ss library bounds delay at 100 C only. At 1.60 V the kit's devices can
be slower when cold, and no cold slow corner is characterised.

The timing arcs are derived from each output's function. An input forms an
arc with an output where some state of the other inputs (a side state) makes
the output follow it, and the sense is positive, negative or non-unate from
the edges over all such states. The tables carry no ``when``, so each entry
is the largest over the side states that section 3 runs at its point.

``make characterise`` (``python -m etchmargin characterise``) writes
``build/lib/``, and ``make views`` copies the libraries into ``lib/``.

2 Grid
======

The tables are 5 by 5, indexed by input slew (20% to 80%) and output load.
The ranges were set by the cells before the routed block existed, and they
have not been compared with the slews and loads of that block since. The
smallest slew is that of a strong driver on a short wire. The largest,
1.5 ns, is above the rise and fall slews of etm_inv_1 driving 0.1 pF at ss
(0.94 to 1.19 ns), but below the rise of etm_ha_1 COUT at that load
(1.58 ns at tt, 2.03 ns at ss), which the library's default_max_transition
of 1.5 ns flags. The loads run from a bare pin through one etm_inv_1 input
(2.49 fF at tt) up to about 40 inverter inputs. Both axes are close to
geometric.

=====  ==================================
axis   points
=====  ==================================
slew   0.01, 0.03, 0.1, 0.4, 1.5 ns
load   0.0005, 0.002, 0.008, 0.03, 0.1 pF
=====  ==================================

3 Measures
==========

Each transient measures one output edge of one arc in one side state. It
starts from the operating point of the input state before the edge, so
every edge starts from a settled cell, and the input then moves by a
straight ramp whose 0% to 100% time is the slew divided by 0.6. The
measured output carries a capacitor alone and every other output 1 aF.
Delays are taken at 50% of VDD and slews from 20% to 80%, each at the first
crossing after the input edge. The output must end within 10% of its rail,
or the point runs again as set out in section 4.

=================  ==========================================================
figure             measure
=================  ==========================================================
delay, slew        first crossings after the input edge
internal energy    charge from VPWR over the window times VDD, less the
                   static current of the final input state over the window,
                   less C VDD V of the load at the end of the window when the
                   output rises
pin capacitance    charge from the input source over the window, over VDD, at
                   slew 0.1 ns and load 0.5 fF, rise and fall apart, the
                   largest over the output arcs and side states of the pin
leakage            operating point of every input state, current from VPWR
                   times VDD
=================  ==========================================================

Body ties follow the supplies (VPB on VPWR, VNB on VGND), so body current is
counted with VPWR. Taking C VDD V with the output voltage V as measured
keeps the load's charge that is still on its way out of the internal
energy, and taking the static current from an operating point keeps the
tail of that charge out of the leakage, so the energy does not depend on
how long the window is.

An arc with one or two side states runs its full grid in each. An arc with
more states is screened first. Every state runs at four screen points: on
the smallest load at the first, middle and last slews (0.01, 0.1 and
1.5 ns), and at the middle slew on the middle load (0.1 ns, 0.008 pF).
Each slew row of the grid then runs, for each output edge, the state of the
longest delay and the state of the longest output slew at the row's own
screen point on the smallest load, or at those of the two screened slews
either side of it, and at the middle point, each state once. Each table
entry is the largest over the states that its row runs. The order of the
states changes with the slew (at 1.5 ns, CIN to SUM of etm_fa_1 is 10%
slower in a state that is not the slowest at 0.1 ns) and with the load. On
0.5 fF the four states of B to SUM rise_transition lie within 3% of each
other, and from 8 fF up the state in which COUT falls together with SUM is
the slowest, by up to 10% at ss.

The side-state bench of sign-off (``sidestates``) runs every side state of
A, B and CIN to SUM of etm_fa_1 at every grid point, by these measures on
the netlist and models that signoff gives, and holds each cell_rise,
cell_fall, rise_transition and fall_transition entry of the committed
Liberty within 5% or 2 ps of the largest over the states. Its figure is the
largest distance over that allowance, one for each arc and table, and
``sidestates.csv`` in the run folder lists every entry with each state's
value. It is ``python -m etchmargin.sidestates``. At the 24 points where
sign-off's arcs check simulated the SUM tables of etm_fa_1 again (``signoff
run signoff/etchmargin.toml`` on commit 851c89e), the largest over the
states from the bench (``signoff sim signoff/etchmargin.toml sidestates``)
lay within 1.1% of the largest that the arcs check gave over the same
states, and its smallest within 1.1% of the arcs check's smallest.

4 Jobs
======

Each cell at each corner is one job of at most two ngspice processes, one
for the screen and one for the grid, and the first of them also runs the
leakage states. Each is single-threaded, with every transient unrolled in
one control block so that the models load once a process. The inputs are piecewise-linear
sources and the loads are capacitors that the control block alters between
transients, so no transient needs a reset of the circuit (a reset cost
73 ms on the extracted etm_fa_1). Every process has its own folder under
``build/characterise/CORNER/CELL/``. The jobs run on a pool of workers whose
count is the ``-j`` of make (``make -j4 characterise``), or one without it,
the cells of most side states first.

The longest time step of a transient is a fifth of the output slew of a
neighbouring point, between 2 ps and 50 ps. The neighbour is the same
state on the next smaller load or slew, or else another state of the arc
at the same point, because output edges only slow down as the load or the
slew grows. The window after the input ramp is twice the time that the
neighbour took from the end of its ramp to its last crossing of VDD/2 and
the end of its slew, at least 0.5 ns, plus 30 ps per fF of load. A point
with no neighbour runs at 2 ps in a 1 ns window. The last crossing, not
the first, sizes the window, because a CPL output can cross VDD/2, turn
back and settle later. When the output still ends more than 10% from its
rail, the point runs again with twice the time after the ramp, at most
three times in all, and a point that misses after the third fails the
run.

The decks use the gear integration method with a transient tolerance
(trtol) of 1, a current tolerance (abstol) of 1 nA and a charge tolerance
(chgtol) of 0.01 fC, and solve with KLU. At the default abstol of 1 pA the
RC-extracted CPL cells stopped with a time step too small just after an
input edge at the slowest slew. At the default chgtol of 10 fC, more than a
small load ever holds, the truncation error of the output node went
unchecked, and the slew of B to COUT of etm_fa_1 at 1.5 ns and 2 fF came out
10.7% short of a run at a 0.5 ps step. The leakage states run at the default
abstol of 1 pA.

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

7.1 Cost per cell
-----------------

The table below was measured on this machine (8 cores, AMD EPYC, shared
with other runs at the time) by ``taskset -c 0,1 .venv/bin/python -m
etchmargin characterise --jobs 2``, which prints the transients, the model
loads and the seconds of each job. The whole run took 3 min 35 s on the two
cores, 427 job-seconds, and wrote libraries byte-identical to those of a
``make -j2 characterise`` run without ``taskset``. The first method, timed
the same way on cores 6 and 7 from the same netlists, took 10 min 50 s and
1,296 job-seconds. A first-method transient held two edges, so its count is
given in edges.

============  ======================  =================  ===================
cell          edges, first / now      loads, first/now   seconds tt / ss,
                                                         first / now
============  ======================  =================  ===================
etm_fa_1      924 / 561 (tt)          10 / 2             465 / 124,
              924 / 587 (ss)                             483 / 130
etm_ha_1      300 / 300               5 / 1              76 / 33, 77 / 30
etm_xor2_1    200 / 200               3 / 1              46 / 19, 45 / 19
etm_inv_1     50 / 50                 2 / 1              9 / 5, 11 / 6
etm_inv_4     50 / 50                 2 / 1              11 / 8, 13 / 7
etm_buf_2     50 / 50                 2 / 1              16 / 7, 15 / 6
etm_conb_1    0 / 0                   1 / 1              5 / 5, 6 / 5
etm_tap_1     0 / 0                   1 / 1              4 / 6, 6 / 5
etm_fill_1    0 / 0                   1 / 1              4 / 6, 5 / 6
============  ======================  =================  ===================

A model load takes 5 to 6 s. The cells without arcs are a load each and
nothing more, 33 of the 427 job-seconds. The table was measured before the
carry multiplexer of etm_fa_1 was fed from A and before the screen took its
four points (section 3). The same command on cores 4 and 5 on commit
851c89e, with other runs on the machine's other cores, took 4 min 4 s and
485 job-seconds, of which etm_fa_1 took 642 edges in 156 s at tt and 656
in 155 s at ss.

7.2 What each change did
------------------------

The changes were made one after another and timed on the extracted
etm_fa_1 with copies of the characteriser in a scratch folder, whose
constants were changed between runs. Those runs are not part of the
project, and a change was not always timed on its own. What each showed is
listed below.

* One deck for all the arcs of a cell, with altered sources in place of a
  reset, took etm_fa_1 from 10 model loads a corner to 2. It was not
  compared with the tables on its own.
* Single-edge transients from the operating point make a delay independent
  of the window. With two edges in one transient, a 0.7 ns settling time
  moved a delay of A to SUM at ss by 6.5%, because the second edge started
  from a cell that had not settled.
* Screening per slew row, in place of the two slowest states at the
  centre, cut a SUM arc of etm_fa_1 from 208 edges (4 states on the whole
  grid) to about 88. Choosing one state at the centre alone had missed
  the slowest state at 1.5 ns by up to 10% on CIN to SUM.
* The charge tolerance of 0.01 fC cost 16% on B to COUT of etm_fa_1
  (22.4 s against 26.1 s of ngspice time for 100 edges) and brought its
  worst slew from 10.5% to 0.7% of a run at a 0.5 ps step.
* A step of a third of the neighbour's slew in place of a tenth took
  etm_fa_1 at tt from 160 s to 112 s of ngspice time on one core, and
  moved no delay by more than 0.12% and no slew by more than 1.9%. A fifth
  was kept.

Against the libraries of the first method, committed before this change,
``python benches/characterise/compare_tables.py OLD.lib NEW.lib`` gives the
largest changes below. No delay moved by more than 0.8% at tt. The energies
that moved by more than a few percent are either near zero or taken in
another side state, because an entry is now that of the states chosen by
delay and slew in its row. The energy of a state can differ by a factor of
two from its neighbour's, and the first method's energy at 0.1 pF was
short by up to 25 fJ where its window ended before the load had charged.
The leakage of etm_conb_1 is below 1e-16 W, which is solver noise.

=================  ==============  ============================================
table              tt / ss         entry
=================  ==============  ============================================
cell_rise          0.58% / 0.46%   xor2_1 B->X, ha_1 B->SUM, at 0.01 ns, 0.1 pF
cell_fall          0.76% / 3.21%   ha_1 A->COUT at 0.01 ns, 0.1 pF
rise_transition    1.90% / 1.84%   ha_1 B->SUM at 1.5 ns, 0.5 fF
fall_transition    1.60% / 1.92%   inv_4 A->Y, ha_1 A->SUM
rise_power         50% / 35 times  fa_1 CIN->SUM row 0.4 ns (-0.038 pJ);
                                   ha_1 B->COUT at ss, 0.1 pF (0.0009 pJ before)
fall_power         184% / 26%      inv_1 A->Y (0.00002 pJ); fa_1 A->SUM
                                   (-0.025 pJ at most)
pin capacitance    0.15% / 0.20%   inv_1 A
leakage            0.00%           every cell but etm_conb_1
=================  ==============  ============================================

``signoff run signoff/etchmargin.toml --only logic,liberty,arcs`` passed
317 of 317 arcs items, 96 of 96 liberty items and 41 of 41 logic items on
the new libraries.

7.3 Twelve cells
----------------

The cells not drawn yet are estimated from the transients that their
functions give under this method and from the measured cost of a transient
of etm_fa_1, 0.22 s after its loads in the run of commit 851c89e
(section 7.1). etm_fa_1w and etm_fa_2 have the function of etm_fa_1 and
about its device count, so they are taken at its measured cost.
etm_cmpr42_1 has 13 arcs of 8 or 16 side states, so its screen alone is
1,152 transients a corner, and its grid about 1,090 at the 2.0 states a
grid point that the screened arcs of etm_fa_1 ran. At about 70 devices it
is taken at twice the cost of a transient of etm_fa_1.

============  ====  ===============  =====  =========================
cell          arcs  transients       loads  seconds a corner
                    a corner
============  ====  ===============  =====  =========================
nine cells                                  485 job-seconds, both
                                            corners (measured)
etm_fa_1w     6     about 650        2      155
etm_fa_2      6     about 650        2      155
etm_cmpr42_1  13    about 2,240      2      1,000
============  ====  ===============  =====  =========================

The sum is about 3,100 job-seconds, 52 core-minutes, against the 32 that
the specification allows twelve cells, and etm_cmpr42_1 alone takes about 33
against its line of 12. The screen of the compressor is the largest part.
The next method is a screen in two steps for arcs of more than four side
states, with every state at one screen point first and only the states
within reach of the slowest at the other three. The compact CPL layouts
are expected to lower the cost of a transient as well. Until both are
shown, the overrun stands in ``signoff/pending`` as
``etm:ci:characterise_time``.

7.4 CI on two cores
-------------------

A fresh clone with the shared folder beside it is run as ``env -i
HOME=$(mktemp -d) PATH=$PATH taskset -c 0,1 bash .ci/run``, with other work
on the machine's other cores. The stages, from the times that CI prints,
are given below for three such runs. The runs of commits 9f66f36 and
a39161c were made on an 8-core AMD EPYC machine, and that of commit 3dff7db
on an 8-core Intel Xeon at 2.00 GHz, where every ngspice job of the
characterisation took two to four times as long (etm_fa_1 460 s at tt
against 124 s, a model load 19 s against 5 to 6 s). Commit 3dff7db adds
the hold bench to the spec group and its planted fault to the faults
check, and a39161c adds the side-state bench to the spec group. Each run
exited 0 with SIGNOFF PASS.

====================================  ============  ============  ============
stage                                 9f66f36       3dff7db       a39161c
====================================  ============  ============  ============
install                               1 min 06 s    1 min 52 s    1 min 10 s
pytest                                1 min 14 s    2 min 26 s    1 min 40 s
                                      (1,108        (1,203        (1,256
                                      passed)       passed)       passed)
tech, layout and own checks           1 min 30 s    3 min 05 s    2 min 02 s
                                      (relaxed      (relaxed      (relaxed
                                      1 min 19 s)   2 min 48 s)   1 min 42 s)
netlist, abstract, mag, synth,        14 s          27 s          18 s
extract
characterisation, ``--jobs 4``        4 min 17 s    7 min 52 s    5 min 36 s
block place and route, beside         2 min 16 s    3 min 16 s    2 min 09 s
characterisation
signoff run                           4 min 22 s    12 min 45 s   8 min 25 s
                                      (spec 203 s,  (spec 485 s,  (spec 346 s,
                                      arcs 86 s,    faults 278 s, faults 159 s,
                                      faults 58 s,  arcs 208 s,   arcs 101 s,
                                      logic 44 s)   logic 95 s)   logic 57 s)
total                                 12 min 54 s   28 min 42 s   19 min 18 s
====================================  ============  ============  ============

With the three cells not drawn yet, characterisation would take about
2,620 job-seconds more (section 7.3), about 22 minutes on two cores, and
the restore proof benches would take about 46 minutes more (Restore proof
benches, section 3), so the whole CI would come to about 87 minutes
against the 45 minutes that the specification allows it. Both overruns
stand in ``signoff/pending`` (``etm:ci:characterise_time`` and
``etm:ci:restore_time``). These estimates come from the AMD EPYC runs. The
hold bench adds an overrun of its own with the three cells (Hold bench,
section 5), which stands as ``etm:ci:hold_time``.
