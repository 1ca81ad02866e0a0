.. ---------------------------------------------------------------------------
.. restore_proof.rst: restore proof benches of the CPL cells
.. ---------------------------------------------------------------------------

=====================================
Restore proof benches
=====================================

1 Design
========

The restore proof holds every CPL cell to the settle, static-current and
noise-margin rows of signoff/etchmargin.toml, at tt and ss on the extracted
netlist. All CPL cells sit in one settle deck and one DC deck, because
signoff runs each mismatch sample as a run of its own and every run loads
the models again. Each cell is driven from its own input nodes, named by its
prefix and pin (fa_cin is CIN of etm_fa_1), so that it is walked and swept
over its own inputs only, and a run lasts as long as the walk and the sweeps
of the cell with the most inputs.

The benches are listed below.

=======  ==========================  =====================================  ===========================================
bench    deck                        runs                                   figures, for each cell PREFIX and pin PIN
=======  ==========================  =====================================  ===========================================
settle   benches/restore/settle.sp   tt, ss and 30 mismatch samples at tt   PREFIX_PIN_settle_error
dc       benches/restore/dc.sp       tt and ss                              PREFIX_static_per_device,
                                                                            PREFIX_PIN_nm_low, PREFIX_PIN_nm_high
=======  ==========================  =====================================  ===========================================

1.1 Settle deck
---------------

Each cell walks every directed edge of the cube of its own inputs once, from
state 0 and back, so it sees every single-input transition from every input
state (n × 2^n edges for n inputs). One edge is taken in each 2 ns window,
with 100 ps input edges and 10 fF on each output. A cell whose walk is
shorter than the longest holds state 0 to the end of the run. Each output
has an error node, the distance from the rail that the cell's function gives
as a share of VDD, which is read in a 20 ps strobe ending 10 ps before each
edge and at the end of the run. The figure is the largest error of the run.

1.2 DC deck
-----------

The static current is read from one operating point in each input state of
each cell, on a supply source of the cell's own. The figure is the largest
current over the states, divided by the transistor count of the schematic.

For the transfer curves, each input of a cell is swept up and down in 5 mV
steps in each state of the cell's other inputs, which is n × 2^(n-1) sweeps
in each direction. Each input sits between its level source and the common
sweep node on two resistors, 1 Ω to the side it follows and 1 TΩ to the
other, and the control block moves the 1 Ω between sweeps. In each sweep
every cell therefore sweeps one of its own inputs in one of its side states,
and a cell with fewer sweeps holds state 0 after its last. Note that
controlled sources were tried first and dropped, because ngspice 45 with the
KLU solver landed on wrong operating points with them (etm_xor2_1 drew
28.5 nA with A low and B high, against 0.61 nA with plain sources).

``python -m etchmargin.noise`` runs after the deck. It finds each cell and
its output nodes from the instance lines and reads the curve files, named
curve_PREFIX_INPUT_SIDE_DIRECTION.txt (curve_fa_cin_a0_b1_up.txt sweeps CIN
of etm_fa_1 upward with A low and B high). For each output it takes the
curves on which the output follows the swept input, reads VIL and VIH at
unit slope and prints the least NM_L and NM_H over inputs, side states and
directions, as a share of VDD. A curve of no instance, of a pin that is no
input, or with side pins other than the cell's fails the run, as does a
missing or garbled curve.

Both decks use ngspice's KLU solver, which takes about half the time of the
default solver. On the shared-input settle deck it gave the figures of the
default solver to six digits at tt. The curves of the DC deck agree with
those of the shared-input deck on the default solver to 0.1 mV at tt,
except at one point of three curves of etm_fa_1, where the latch flipped
one 5 mV step apart. Such a step moved NM_L of etm_fa_1 at ss from 0.5297
to 0.5328. These runs, and the times of section 3, were made on etm_fa_1
before its carry multiplexer was fed from A. Its NM_L at ss is now 0.452
(etm_fa_1 cell document, section 4).

1.3 Cells
---------

The cells of the decks are listed below.

==========  ======  ======  ============  =====================  ===========
cell        prefix  inputs  settle edges  sweeps each direction  transistors
==========  ======  ======  ============  =====================  ===========
etm_xor2_1  xor2    2       8             4                      16
etm_ha_1    ha      2       8             4                      20
etm_fa_1    fa      3       24            12                     34
==========  ======  ======  ============  =====================  ===========

2 Adding a cell
===============

Both decks are written by benches/restore/generate.py from the cell specs,
which give the inputs, the functions of the outputs and the transistor
count. A cell joins with one line of CELLS in the generator, its prefix and
its name, after which ``make restore-decks`` writes the decks again and its
[[spec]] rows are added to signoff/etchmargin.toml under the figure names of
section 1. The decks are committed, and tests/test_restore_decks.py fails
while a committed deck differs from what the generator writes. The same
tests check that each cell's sources take every edge of its cube once, that
each error node gives the cell's function in every state, and that every
input is swept in every state of the others.

3 Cost
======

3.1 Measured
------------

The times below were measured on two cores (``taskset -c 2,3``) of a
machine shared with other work, so single runs vary by up to 40 %. The
earlier decks are those of the shared inputs a, b and c, with the default
solver and a 10 ns step limit on the tie-cell bench. A ``signoff sim`` time
includes about 3 s of signoff's own preparation.

=========================  ======================================================================================  ============  ==========
run                        command                                                                                 earlier       now
=========================  ======================================================================================  ============  ==========
spec group                 ``time signoff run signoff/etchmargin.toml --only spec``                                381 s         160, 168 s
settle at tt               ``signoff sim signoff/etchmargin.toml settle --corner tt --samples 0 -j 1``             10.1 s        8.5 s
settle at ss               same, ``--corner ss``                                                                   10.9 s        8.2 s
settle, two samples        ngspice time of each sample of ``signoff sim ... settle --corner tt --samples 2 -j 1``  10.1, 11.4 s  5.4, 4.9 s
dc at tt                   ``signoff sim signoff/etchmargin.toml dc --corner tt --samples 0 -j 1``                 146.6 s       74.2 s
dc at ss                   same, ``--corner ss``                                                                   151.4 s       68.1 s
conb_powerup at tt         ``signoff sim signoff/etchmargin.toml conb_powerup --corner tt --samples 0 -j 1``       6.7 s         3.9 s
conb_powerup at ss         same, ``--corner ss``                                                                   5.2 s         4.0 s
conb_powerup, two samples  ngspice time of each sample of ``signoff sim ... conb_powerup --samples 2 -j 1``        3.7, 4.0 s    1.4, 1.5 s
=========================  ======================================================================================  ============  ==========

In the spec group the settle bench took 172 s and now takes 68 s, the DC
bench 160 s and now 72 s, and the tie-cell bench 70 s and now 28 s, each
from the first run start to the last run end in the run folders.

3.2 Each cell
-------------

The seconds of each cell are taken from decks that hold that cell alone,
written by ``python benches/restore/generate.py --out FOLDER --cell PREFIX``.
Each deck was run by ``ngspice -b`` at tt, in a copy of the run folder that
``signoff sim`` writes with the deck lines replaced, seven times, and the
median is given below. The model load and parse take 0.23 s.

==========  ===========  ==========  ============  ========  ===============
cell        settle deck  per window  DC deck       per pair  DC sweep pairs
==========  ===========  ==========  ============  ========  ===============
etm_xor2_1  0.56 s       0.037 s     3.3 s         0.76 s    4
etm_ha_1    0.81 s       0.064 s     4.3 s         1.02 s    4
etm_fa_1    2.77 s       0.102 s     31.4 s        2.59 s    12
all three   4.65 s       0.177 s     67.7 s        5.62 s    12
==========  ===========  ==========  ============  ========  ===============

A pair is one sweep up and one down. Every cell stays in the run for the
whole of the longest walk and sweep, so a run costs about the number of
windows or pairs times the sum of the cells' costs. The deck of all three
cells took 0.88 of that sum for the settle deck and 1.28 of it for the DC
deck.

3.3 Estimate with three more cells
----------------------------------

The estimate below adds etm_fa_1w and etm_fa_2 at the cost of etm_fa_1, and
etm_cmpr42_1 at 70/34 of it by transistor count, with 161 windows (its walk
of 5 × 2^5 = 160 edges) and 80 sweep pairs (5 inputs in 16 side states). The
factors 0.88 and 1.28 of section 3.2 are kept, the settle runs go two at a
time and the DC runs of tt and ss side by side, and the tie-cell bench is
taken as measured.

=====================  ===========  ========================
figure                 now          with the three cells
=====================  ===========  ========================
settle run             4.7 s        87 s
DC run                 68 s         1530 s
spec group, 2 cores    160 s        about 2950 s (49 min)
=====================  ===========  ========================

Decks on the shared inputs a to e would cost the same, because every cell
stays in the run for the walk of etm_cmpr42_1 in both. Splitting the walk
and the sweeps of a long cell over copies of it, each taking about 24 edges
and 12 sweep pairs, would bring the spec group to about 1300 s (22 min).
That is not built, and the estimate is open as etm:ci:restore_time in
signoff/pending.
