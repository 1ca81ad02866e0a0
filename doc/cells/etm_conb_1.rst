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
device has one operating point, and it conducts towards that point from
either side, strongly above its threshold and in weak inversion below it.
MND therefore pulls hold_l down to about one NMOS threshold at once and then
slowly on towards VGND, and MPD does the same for hold_h towards VPWR.
Nothing else drives either node, so each is a first-order node that does
not depend on HI, LO or the other, and its path from the wrong rail passes
through every other start. Once hold_l is well below VPWR less one PMOS
threshold, MPH pulls HI to VPWR, and MNL pulls LO to VGND in the same way
once hold_h is high. No signal path leads from an output back to a gate, so
the cell holds no loop and has no second stable state. A cross-coupled
pair, in which HI drives the gate of the LO pull-down and LO the gate of
the HI pull-up, was not used, because it also rests with HI low and LO high
and neither output driven.

2.1 Testbench
-------------

The testbench benches/cells/conb_powerup.sp runs the extracted cell in the
three cases below, each with four etm_inv_1 inputs on each output and again
with 20 fF more. The 20 fF goes to the rail that opposes the output (VGND on
HI, VDD on LO), so that a ramp pulls the output away from its own rail.

==========  ============================  ===================================
case        VDD                           start
==========  ============================  ===================================
release     at its level throughout       hold_l and LO at VDD, hold_h and
                                          HI at 0 V, released at time 0
fast ramp   0 V to VDD in 10 ns           every node at 0 V
slow ramp   0 V to VDD in 100 µs          every node at 0 V
==========  ============================  ===================================

Each output is judged over the 10 ns before 1 µs after VDD reaches its
level, as its distance from its rail in shares of VDD. The settle time runs
from VDD at 90 % until every output of a case is within 10 % of its rail.

The transient runs at a relative tolerance of 1e-5. Its step is held to
10 ns from 20 ns to 1.1 µs by the breakpoints of a pulse train, and may grow
to 500 ns over the rest of the slow ramp, where every node follows VDD
slowly. A run takes about 1.4 s of ngspice time, against 3.4 s with a 10 ns
limit over the whole run (median of the 30 samples in
``signoff run signoff/etchmargin.toml --only spec``). The settle times, the
highest LO and hold_l are the same in both to the digits of section 2.2,
and hold_l moves by less than 0.07 % in every sample. The HI and LO
distances, near 1e-7 of VDD and below the tolerance of the run, move by up
to 59 % with the step.

2.2 Results
-----------

``signoff sim signoff/etchmargin.toml conb_powerup --corner tt`` and the
same with ``--corner ss`` gave the figures below. Each command also runs the
30 mismatch samples at its corner, and their worst value is given.

=================================  ============  =======  =======  =============  =============
figure                             limit         tt       ss       30 samples tt  30 samples ss
=================================  ============  =======  =======  =============  =============
HI distance from VDD (VDD)         at most 0.01  6.8e-08  1.2e-07  8.2e-08        1.5e-07
LO distance from VGND (VDD)        at most 0.01  2.4e-08  3.8e-08  3.0e-08        5.2e-08
settle time (ns)                   at most 10    2.41     4.32     3.70           7.30
highest LO during a ramp (VDD)     none          0.602    0.658    0.701          0.758
hold_l 1 µs after release (V)      none          0.332    0.311    0.418          0.397
=================================  ============  =======  =======  =============  =============

Both outputs reach their rails in every case, corner and sample. The
release case with 20 fF sets the settle time. hold_l does not reach VGND
within the run. It stands at 0.33 V 1 µs after release at tt, in weak
inversion, which leaves MPH a gate-source voltage of 1.47 V, so HI is at
VDD. LO is not held low during a ramp until hold_h turns MNL on. With the
20 fF to VDD it rises to 0.60 of the final VDD in the fast ramp at tt, and
to 0.76 in the worst ss sample. Note that the gates tied to LO see it high
for part of a ramp.

2.3 Hand check
--------------

Below its threshold the current of the diode grows tenfold for each
n · (kT/q) · ln 10 of gate voltage, where n is its slope factor, and that
current alone discharges hold_l. hold_l therefore falls by that amount for
each decade of time, whatever its capacitance. kT/q · ln 10 is 59.16 mV at
25 C and 74.04 mV at 100 C, so the drop at 25 C gives n, and with n fixed
the drop at 100 C follows from it. The drop of hold_l from 100 ns to 1 µs
after release (conb_hold_l_100ns less conb_hold_l_1us) is compared with the
hand figure below.

=========  =========================  =========  ==========================================================================================
condition  hand                       testbench  command
=========  =========================  =========  ==========================================================================================
tt, 25 C   n × 59.16 mV, so n = 1.34  79.2 mV    ``signoff sim signoff/etchmargin.toml conb_powerup --corner tt``
tt, 100 C  1.34 × 74.04 mV = 99.0 mV  98.4 mV    ``signoff sim signoff/etchmargin.toml conb_powerup --corner tt --at temp=100 --samples 0``
=========  =========================  =========  ==========================================================================================

The testbench is within 1 % of the hand figure at 100 C. A drop of the
wrong sign, or twice too large or too small, would give an n outside the
range of 1 to 2 of a bulk device or miss the 100 C figure. The ss corner,
also at 100 C, gives 88.4 mV and so n = 1.19. At 79 mV a decade, hold_l
would take about 0.9 ms to fall from 0.33 V at 1 µs to 0.1 V.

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
