.. ---------------------------------------------------------------------------
.. etm_conb_1.rst: constant high and low tie cell
.. ---------------------------------------------------------------------------

==================================
etm_conb_1: constant high and low
==================================

1 Design
========

etm_conb_1 gives a constant high on HI and a constant low on LO, for the
inputs of a block that synthesis ties off. Its pins follow the kit's
sky130_fd_sc_hd__conb_1, but the kit cell ties each output through a poly
resistor, and this library draws transistors only. Each output is therefore
the drain of a transistor, never a rail, so that a gate tied off in the
block sees a channel between its oxide and the supply.

The outputs are made by two independent pairs.

* HI is driven by the PMOS MPH, whose gate hold_l is held low by MND, an
  NMOS with its gate joined to its drain.
* LO is driven by the NMOS MNL, whose gate hold_h is held high by MPD, a
  PMOS with its gate joined to its drain.

The devices are listed below. Every length is 0.15 µm.

======  ======  ======  ======  ======  ======
device  type    drain   gate    source  W (µm)
======  ======  ======  ======  ======  ======
MND     nfet    hold_l  hold_l  VGND    0.42
MPH     pfet    HI      hold_l  VPWR    0.42
MPD     pfet    hold_h  hold_h  VPWR    0.42
MNL     nfet    LO      hold_h  VGND    0.42
======  ======  ======  ======  ======  ======

The outputs drive gates only, and every device takes the 0.42 µm NMOS
width of etm_inv_1. The spec gives HI the function "1" and LO the function
"0", so the cell has no timing arcs.

2 Power-up
==========

The cell must reach the right state from any start. A diode-connected
device conducts while its gate-source voltage exceeds its threshold, and
below that it still passes subthreshold current in the same direction.
MND therefore pulls hold_l down to about one NMOS threshold at once and then
on towards VGND, and MPD pulls hold_h up to about one PMOS threshold below
VPWR and then on towards VPWR. Nothing else in the cell drives either node,
so each node has one DC operating point, which does not depend on HI, LO
or the other node. With hold_l near VGND, MPH is fully on and pulls HI to
VPWR, and with hold_h near VPWR, MNL pulls LO to VGND.

No signal path leads from an output back to a gate, so the cell holds no
loop and has no second stable state. A cross-coupled pair, in which HI
drives the gate of the LO pull-down and LO the gate of the HI pull-up, was
not used, because it also rests with HI low and LO high and neither output
driven.

No committed bench simulates the power-up. The argument above rests on the
circuit alone.

3 Layout
========

The cell is 4 sites wide (1.92 µm). The two NMOS and the two PMOS each share
one diffusion strip, with the rail in the middle. The left gate column
carries hold_l and the right one hold_h, and each gate licon sits over the
outer terminal of its column, where the diode's own drain strap runs into
the gate contact band to meet it. At the relaxed rules each strip is
1.21 µm long, and with half of difftap.3 (0.155 µm) kept at each edge the
cell needs 1.52 µm, which is more than 3 sites.

The pin positions are given below.

=====  ===========  ========  ==================================
pin    track (µm)   landings  shape
=====  ===========  ========  ==================================
HI     0.24         3         MPH drain strap, raised to y 2.86
LO     1.20         2         MNL drain strap, lowered to y 0.47
=====  ===========  ========  ==================================

LO cannot reach the met1 track at y 1.295 for a third landing, because the
hold_h strap comes down to the gate licon directly above it.
