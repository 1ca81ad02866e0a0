.. ---------------------------------------------------------------------------
.. etm_xor2_1.rst: CPL exclusive-or cell
.. ---------------------------------------------------------------------------

==================================
etm_xor2_1: CPL exclusive or
==================================

1 Design
========

etm_xor2_1 gives X = A ^ B in complementary pass-transistor logic with a
cross-coupled PMOS latch restore. Each input drives only the gates of its
first buffer inverter, which gives the complement rail (a_n, b_n), and a
second inverter gives the true rail (a_t, b_t). Four NMOS pass devices,
gated by b_t and b_n, form the pass pair

* x_p = b_t ? a_n : a_t, which is A ^ B,
* x_q = b_t ? a_t : a_n, which is !(A ^ B).

An NMOS passes a high only to about VDD - VTN, so the pair is restored to the
rails by two cross-coupled PMOS, each pulling one node up while the other
node is low. The output inverter is driven from the restored node x_q and
never from an unrestored pass node.

The devices are listed below. Every length is 0.15 µm.

======  ======  ======  =====  ======  ======================
device  type    drain   gate   source  W (µm)
======  ======  ======  =====  ======  ======================
MNA0    nfet    a_n     A      VGND    0.42
MPA0    pfet    a_n     A      VPWR    1.12
MNA1    nfet    a_t     a_n    VGND    0.42
MPA1    pfet    a_t     a_n    VPWR    1.12
MNB0    nfet    b_n     B      VGND    0.42
MPB0    pfet    b_n     B      VPWR    1.12
MNB1    nfet    b_t     b_n    VGND    0.42
MPB1    pfet    b_t     b_n    VPWR    1.12
MNX0    nfet    x_p     b_t    a_n     0.42
MNX1    nfet    x_p     b_n    a_t     0.42
MNX2    nfet    x_q     b_t    a_t     0.42
MNX3    nfet    x_q     b_n    a_n     0.42
MPL0    pfet    x_q     x_p    VPWR    0.42
MPL1    pfet    x_p     x_q    VPWR    0.42
MNO0    nfet    X       x_q    VGND    0.42
MPO0    pfet    X       x_q    VPWR    1.12
======  ======  ======  =====  ======  ======================

2 Sizing
========

The inverters take the etm_inv_1 ratio of 2.67. The pass devices and the
latch are at the minimum width of 0.42 µm, because in a pre-layout study of
a CPL full adder wider pass or latch devices added gate energy and no
speed. The restore is a ratioed fight, so the pass path must flip the latch
at every corner with margin. That margin was measured on the schematic by
widening both latch PMOS by a factor until the latch no longer flipped.

``python benches/cells/latch_margin.py`` drives A and B through every
single-input transition of every input state (20 ps edges, 5 ns apart, X
loaded by 8 fF) at tt and sf (1.80 V, 25 C), ss (1.60 V, 100 C) and fs
(1.80 V, 25 C). The table below gives, for each latch width factor, the worst
distance of X from its rail 10 ps before the next edge as a share of VDD,
and the worst delay from the input at VDD/2 to X at VDD/2.

======  ===========  ===========  ===========  ===========  ============  ============  ============
corner  x1           x2           x4           x8           x16           x24           x32
======  ===========  ===========  ===========  ===========  ============  ============  ============
tt      0.000 164ps  0.000 166ps  0.000 196ps  0.000 282ps  0.000 508ps   0.000 805ps   0.000 1178ps
ss      0.000 271ps  0.000 283ps  0.000 366ps  0.000 632ps  0.000 1659ps  0.000 3471ps  0.999 none
sf      0.000 148ps  0.000 153ps  0.000 177ps  0.000 232ps  0.000 359ps   0.000 497ps   0.000 643ps
fs      0.000 187ps  0.000 199ps  0.000 261ps  0.000 491ps  0.000 1732ps  0.000 4450ps  1.000 none
======  ===========  ===========  ===========  ===========  ============  ============  ============

The latch still flips when 24 times wider than drawn, at every corner, and
fails first at 32 times, at ss and fs. On the schematic the drawn latch is
therefore at least 24 times narrower than a latch that loses the fight. Mismatch and extraction are left
to the restore proof, which runs on the extracted netlist.

3 Layout
========

The cell is 18 sites wide (8.64 µm). The devices stand in columns in the
NMOS and PMOS bands, and every gate is contacted in the one licon row of the
gate contact band. At the relaxed rules each gate contact takes 0.54 µm of
width, and the netlist forces three separate NMOS diffusion strips and four
PMOS strips, which together set the width. Pin A is on the first track
(x = 0.24 µm), pin B on the last (8.40 µm) and X on the track at 6.48 µm,
each holding four landings. X runs the full height of the cell, so nothing
on li1 or met1 crosses it, and b_n passes under the NMOS band on a poly line
from the B buffer to its gates. In the gate contact band X steps right to
x = 6.57 µm, clear of its track, because the x_q contact on its left leaves
no room for a whole landing there and no cut may lie partly on a pin (row
template document, section 4.3). Short met1 wires join the
complement and true rails across the cell and are OBS in the LEF.

The b_n poly line is several µm long, so the cell is extracted with wire
resistance (``parasitics = "rc"`` in signoff/etchmargin.toml). The Liberty
tables and the restore proof are both made on that netlist.

4 Restore proof
===============

The restore proof rows of signoff/etchmargin.toml hold the cell to three
limits of the specification on the extracted netlist, and
``signoff run signoff/etchmargin.toml --only spec`` gave the figures below.

===============================  ============  ===========  ===========  ==============
row                              limit         tt           ss           30 samples, tt
===============================  ============  ===========  ===========  ==============
X settle error (share of VDD)    at most 0.1   5.5e-07      5.3e-06      8.2e-07 worst
static current per transistor    at most 1 nA  0.056 nA     0.34 nA      not run
NM_L (share of VDD)              at least 0.3  0.496        0.533        not run
NM_H (share of VDD)              at least 0.3  0.488        0.452        not run
===============================  ============  ===========  ===========  ==============

The settle deck (benches/restore/settle.sp) drives the cell from its own
inputs over every single-input transition of every state of A and B, eight
edges in 2 ns windows with 10 fF on each output. The DC deck
(benches/restore/dc.sp) takes the static current from an operating point in
each of the four input states and sweeps each input up and down with the
other low and high, and ``python -m etchmargin.noise`` reads the noise
margins off the transfer curves at unit slope. Both decks are described in
Restore proof benches, section 1. The up and down curves are the same,
because the input buffers hide the latch from the pins. Mismatch is sampled
at tt only. A continuous flip margin with mismatch at ss and sf is not
built yet (etm:bench:flip_margin in signoff/pending).
