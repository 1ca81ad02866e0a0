.. ---------------------------------------------------------------------------
.. etm_ha_1.rst: CPL half adder
.. ---------------------------------------------------------------------------

==========================
etm_ha_1: CPL half adder
==========================

1 Design
========

etm_ha_1 gives SUM = A ^ B and COUT = A & B. SUM is built exactly as X of
etm_xor2_1 (the CPL exclusive-or document gives its structure): input
buffers that make the complement and true rails, a pass pair of four NMOS,
a cross-coupled PMOS latch restore and an output inverter on the restored
node x_q.

COUT is static CMOS. A pass-transistor AND would leave COUT's inverter on a
node that an NMOS pulls up only to about VDD - VTN, which holds the
inverter's PMOS partly on and draws microamperes (design review R4). COUT is
therefore the NOR of the complement rails, !(a_n | b_n), which equals A & B:
two parallel NMOS to VGND and two series PMOS from VPWR through the node
c_m. It needs no restore.

The devices of SUM are those of etm_xor2_1, with the output named SUM. The
devices of COUT are listed below. Every length is 0.15 µm.

======  ======  ======  =====  ======  ======
device  type    drain   gate   source  W (µm)
======  ======  ======  =====  ======  ======
MNC0    nfet    COUT    a_n    VGND    0.42
MNC1    nfet    COUT    b_n    VGND    0.42
MPC0    pfet    c_m     a_n    VPWR    1.12
MPC1    pfet    COUT    b_n    c_m     1.12
======  ======  ======  =====  ======  ======

2 Sizing
========

The SUM path has the sizes of etm_xor2_1 and its latch margin was measured
the same way, by ``python benches/cells/latch_margin.py etm_ha_1``, with SUM
loaded by 8 fF and COUT unloaded. The table below gives the worst distance
of SUM from its rail before the next edge, as a share of VDD, and the worst
delay from the input at VDD/2 to SUM at VDD/2.

======  ===========  ===========  ===========  ===========  ============  ============  ============
corner  x1           x2           x4           x8           x16           x24           x32
======  ===========  ===========  ===========  ===========  ============  ============  ============
tt      0.000 177ps  0.000 178ps  0.000 206ps  0.000 292ps  0.000 518ps   0.000 817ps   0.000 1191ps
ss      0.000 291ps  0.000 303ps  0.000 387ps  0.000 654ps  0.000 1680ps  0.000 3493ps  0.999 none
sf      0.000 160ps  0.000 168ps  0.000 193ps  0.000 247ps  0.000 371ps   0.000 509ps   0.000 655ps
fs      0.000 201ps  0.000 213ps  0.000 277ps  0.000 507ps  0.000 1747ps  0.000 4464ps  1.000 none
======  ===========  ===========  ===========  ===========  ============  ============  ============

As in etm_xor2_1, the latch still flips at 24 times its drawn width at
every corner and fails first at 32 times, at ss and fs. The extra load of
the NOR gates on a_n and b_n adds 10 to 20 ps to each delay.

The two series PMOS of COUT are 1.12 µm each, the widest that the PMOS band
holds in one finger. They pull up about as one 0.56 µm PMOS would, which is
half the pull-up of etm_inv_1, so COUT rises more slowly than SUM.

3 Layout
========

The cell is 22 sites wide (10.56 µm). It repeats the arrangement of
etm_xor2_1 and adds the NOR of COUT. Pin A is on the first track
(x = 0.24 µm) and pin B on the last (10.32 µm), each holding four landings.
To let a_n pass under SUM, the NMOS drain of SUM is 0.90 µm long, which
gives SUM a drain area of 1.386 µm² against 0.462 µm² for X of etm_xor2_1
and adds to its output capacitance. The cell is extracted with wire
resistance, as etm_xor2_1 is.

No mcon cut on a track crossing lies partly on SUM or COUT (row template
document, section 4.3), so each contact of the two pins is widened over the
track it covers. The pins are given below in µm.

=====  ==========================================================  =========================
pin    li1                                                         landings
=====  ==========================================================  =========================
SUM    column x 7.205 to 7.525 from the NMOS to the PMOS strap,    6 at x = 7.44,
       second NMOS contact x 6.395 to 6.675, bar y 0.655 to 0.825  1 at x = 6.48, y = 0.925
COUT   column x 8.265 to 8.485 from the NMOS middle contact up,    6 at x = 8.40,
       PMOS strap x 8.265 to 8.965 over the series PMOS drain      3 at x = 8.88
=====  ==========================================================  =========================

COUT rises from the drain between the two NMOS on the 8.40 µm track and
crosses to the drain of the series PMOS over the PMOS band only, so nothing
of COUT lies on the 8.88 µm track in the gate contact band. An earlier COUT
was an L of 0.17 µm legs that ran over the gate contact band to the PMOS
drain, and the router of the routed csd_mult reached it on both tracks with
cuts 0.05 to 0.07 µm outside the pin. The NMOS bar of SUM runs between the
met1 tracks at y = 0.555 and 0.925 µm.

4 Restore proof
===============

``signoff run signoff/etchmargin.toml --only spec`` gave the figures below
on the extracted netlist. COUT is static CMOS and is held to the same settle,
static current and noise-margin limits.

===============================  ============  ==============  ==============  ==============
row                              limit         tt              ss              30 samples, tt
===============================  ============  ==============  ==============  ==============
SUM settle error (share of VDD)  at most 0.1   5.3e-07         5.3e-06         1.0e-06 worst
COUT settle error                at most 0.1   5.4e-05         1.3e-04         6.1e-05 worst
static current per transistor    at most 1 nA  0.045 nA        0.28 nA         not run
SUM NM_L / NM_H                  at least 0.3  0.496 / 0.488   0.533 / 0.452   not run
COUT NM_L / NM_H                 at least 0.3  0.483 / 0.487   0.524 / 0.451   not run
===============================  ============  ==============  ==============  ==============
