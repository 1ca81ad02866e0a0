.. ---------------------------------------------------------------------------
.. etm_fa_1.rst: CPL full adder
.. ---------------------------------------------------------------------------

==========================
etm_fa_1: CPL full adder
==========================

1 Design
========

etm_fa_1 gives SUM = A ^ B ^ CIN and COUT = maj(A, B, CIN) in
complementary pass-transistor logic. Each input drives only the gates of
its first buffer inverter, which gives the complement rail (a_n, b_n, c_n),
and a second inverter gives the true rail (a_t, b_t, c_t). Three pass pairs
of four NMOS each follow, and each pair is restored to the rails by its own
cross-coupled PMOS latch before anything reads it.

=============  ==========================  =====================  ===============
pair           function                    gated by               sources
=============  ==========================  =====================  ===============
x_p, x_q       A ^ B and its complement    b_t, b_n               a_t, a_n
s_p, s_q       A ^ B ^ CIN and complement  c_t, c_n               x_p, x_q
k_p, k_q       (A ^ B) ? CIN : A, and      x_p, x_q               c_t, a_t and
               its complement                                     c_n, a_n
=============  ==========================  =====================  ===============

SUM is the output inverter on s_q and COUT the output inverter on k_q. The
restored x_p and x_q drive the gates of the carry multiplexer and the
sources of the second level, so every internal node that drives a pass gate
is restored, and no output inverter is driven from an unrestored node.

Where A ^ B is 0 the carry multiplexer passes A (A and B are equal there).
A drives the sources of the first pass pair, so x_p and x_q follow a change
of A through one pass device, and the multiplexer's select moves together
with its data. A change of B moves only the select, between two data inputs
that are equal. COUT therefore stays on its own side of VDD/2 on every
transition whose function holds it, which the hold bench of section 4
checks after extraction.

Two choices come from a pre-layout study of a CPL full adder on the same
models. The second level is gated by the full-swing CIN rails with the
restored A ^ B pair on its sources, which was about 7% faster than gating it
with A ^ B, because A to SUM then does not wait for the first latch. Pass
and latch devices are at the minimum width of 0.42 µm, because wider ones
added gate energy and no speed.

The devices are listed below by group. Every length is 0.15 µm, every NMOS
is 0.42 µm wide, every inverter PMOS 1.12 µm and every latch PMOS 0.42 µm.

=====================  ==========================================  =======
group                  devices                                     count
=====================  ==========================================  =======
input buffers          MNA0 to MPC1, six inverters                 12
first pair and latch   MNX0 to MNX3, MPX0, MPX1                    6
second pair and latch  MNS0 to MNS3, MPS0, MPS1                    6
carry pair and latch   MNK0 to MNK3, MPK0, MPK1                    6
output inverters       MNO0, MPO0 (SUM), MNO1, MPO1 (COUT)         4
=====================  ==========================================  =======

2 Sizing
========

The restore is a ratioed fight, so the pass path must flip each latch at
every corner with margin. ``python benches/cells/latch_margin.py etm_fa_1``
widens all six latch PMOS by a factor and drives A, B and CIN through every
single-input transition of every input state (20 ps edges, 5 ns apart, the
output loaded by 8 fF) at tt, sf and fs (1.80 V, 25 C) and ss (1.60 V,
100 C) on the schematic. The tables give the worst distance of the output
from its rail before the next edge, as a share of VDD, and the worst delay
from the input at VDD/2 to the output at VDD/2 over the transitions that
switch it.

SUM:

======  ===========  ===========  ===========  ============  ============  ============  ============
corner  x1           x2           x4           x8            x16           x24           x32
======  ===========  ===========  ===========  ============  ============  ============  ============
tt      0.000 230ps  0.000 271ps  0.000 385ps  0.000 660ps   0.000 1413ps  0.000 2434ps  0.000 3711ps
ss      0.000 385ps  0.000 504ps  0.000 886ps  0.000 1903ps  1.000 late    1.000 none    1.000 none
sf      0.000 218ps  0.000 249ps  0.000 322ps  0.000 517ps   0.000 929ps   0.000 1362ps  0.000 1818ps
fs      0.000 271ps  0.000 360ps  0.000 664ps  0.000 1585ps  0.999 none    1.000 none    1.000 none
======  ===========  ===========  ===========  ============  ============  ============  ============

COUT:

======  ===========  ===========  ===========  ============  ============  ============  ============
corner  x1           x2           x4           x8            x16           x24           x32
======  ===========  ===========  ===========  ============  ============  ============  ============
tt      0.000 279ps  0.000 293ps  0.000 385ps  0.000 618ps   0.000 1273ps  0.000 2168ps  0.000 3298ps
ss      0.000 468ps  0.000 512ps  0.000 760ps  0.000 1555ps  0.002 4640ps  1.000 late    1.000 none
sf      0.000 264ps  0.000 266ps  0.000 353ps  0.000 530ps   0.000 908ps   0.000 1307ps  0.000 1724ps
fs      0.000 313ps  0.000 356ps  0.000 542ps  0.000 1252ps  0.961 5126ps  1.000 late    1.000 none
======  ===========  ===========  ===========  ============  ============  ============  ============

"late" marks a crossing found only in a later window, after the output had
failed its own. SUM settles with the latches eight times wider than drawn
at every corner and fails first at sixteen times, at ss and fs, where two
latched levels stand in series. COUT settles with the latches eight times
wider at every corner, fails first at sixteen times at fs and at
twenty-four times at ss. The drawn latches are therefore at
least eight times narrower than latches that lose the fight on the
schematic. Mismatch and extraction are left to the restore proof.

3 Layout
========

The cell is 39 sites wide (18.72 µm), well inside the 28.5 µm that a
tapless cell may take. From left to right it holds pin A with the A buffers
and the first pass pair, the B buffers and pin B, the two carry pairs with
the x latch drawn above the first of them on its x_q and x_p gate columns,
the k latch and the COUT inverter, the second pass pair with the s latch and
the SUM inverter, and the CIN buffers with pin CIN on the last track. The
pins hold four or six landings each (section 4.3 of the row template
document). The complement rails b_n and c_n reach their gates on poly
channels of up to 5.34 µm, so the cell is extracted with wire resistance,
as the other CPL cells are. Six met1 levels carry the longer routes, and
routes that cross a pin keep off the two lowest landings of that pin.

The A rails reach the carry pairs across the B buffers on met1. a_t runs on
the lowest level to the first carry pair. a_n crosses pin B on the fourth
level, drops on li1 right of the pin and runs under the NMOS straps to the
second carry pair. B drives pass gates only, so b_t returns to its bridge
contact on the third level.

A narrower cell was not reached. The generator reports that the present
arrangement needs 18.61 µm, which is more than 38 sites (18.24 µm), so a
narrower cell needs narrower latches or another route for a_n.

4 Restore proof
===============

The restore proof and hold bench rows of signoff/etchmargin.toml gave the
figures below on the extracted netlist in ``signoff run
signoff/etchmargin.toml``. The hold rows are described in the hold bench
document, and a hold ratio of 0 means that no held output crossed VDD/2.

==================================  ============  ==============  ==============  ==============
row                                 limit         tt              ss              30 samples, tt
==================================  ============  ==============  ==============  ==============
SUM settle error (share of VDD)     at most 0.1   8.8e-07         2.2e-05         1.3e-06 worst
COUT settle error                   at most 0.1   1.0e-06         3.4e-05         1.5e-06 worst
static current per transistor       at most 1 nA  0.045 nA        0.27 nA         not run
SUM NM_L / NM_H (share of VDD)      at least 0.3  0.479 / 0.485   0.452 / 0.452   not run
COUT NM_L / NM_H                    at least 0.3  0.493 / 0.482   0.452 / 0.448   not run
SUM / COUT hold ratio               at most 1     0 / 0           0 / 0           not run
held COUT peak (share of VDD)       printed       0.190           0.024           not run
==================================  ============  ==============  ==============  ==============

The held COUT peak is that of A falling with B = CIN = 1 at 0.5 fF. SUM
switches on every single-input transition, so it is never held.

The side-state rows of the same run hold every cell_rise, cell_fall,
rise_transition and fall_transition entry of A, B and CIN to SUM within
5% or 2 ps of its slowest side state at every grid point. The largest
distance over that allowance is 0.16 at tt (B to SUM fall_transition) and
0.19 at ss (CIN to SUM fall_transition), as described in Characterisation
of the etm\_ cells, section 3.

5 Planted faults
================

tests/faults/fa_latch_cut.patch deletes the met1 wire that joins the drain
of the x latch PMOS MPX0 (node x_q) to the gate of its partner MPX1. It is
a [[fault]] of signoff/etchmargin.toml that must fail lvs, and signoff's
faults check catches it: netgen finds 22 nets in the layout against 21 in
the schematic, with x_q in two halves. The kit's DRC and the relaxed DRC
both pass on the cut layout.

tests/faults/fa_mux_b_data.patch feeds the carry multiplexer from B where
A ^ B is 0 and puts back the Liberty tables of that layout. It must fail
fa_cout_hold, and signoff's faults check catches it with a hold ratio of
1.080 at tt and 1.040 at ss (hold bench document, section 3.1).
