.. ---------------------------------------------------------------------------
.. block.rst: the CSD multiplier block on the etm platform
.. ---------------------------------------------------------------------------

================================
CSD multiplier block, csd_mult
================================

1 Design
========

``csd_mult`` multiplies an 8-bit two's-complement input by a fixed
coefficient written in canonical signed digits (CSD):

  2^-2 + 2^-5 + 2^-10 - 2^-13 + 2^-15 = 9245 / 2^15

The product is exact. The block computes the integer x * 9245 on 22 bits,
and the binary point of the coefficient lies 15 bits up in ``p`` by
convention. The block has no register and is the test case that places and
routes the etm\_ cells with the OpenROAD flow scripts (ORFS) on the etm
platform (etm ORFS platform, sections 1 to 7).

The ports are listed below. Both are declared unsigned, because OpenSTA's
Verilog reader refuses ``signed`` in a port declaration, and are read as
two's complement.

====  =========  =====  ========================================
port  direction  width  meaning
====  =========  =====  ========================================
x     input      8      multiplicand, two's complement
p     output     22     x * 9245, two's complement
====  =========  =====  ========================================

2 Function
==========

The output range is -1 183 360 (x = -128) to 1 174 115 (x = 127), which
needs 22 bits. ``block/csd_mult/reference.py`` gives the expected word of
every input code, and the testbench ``block/csd_mult/bench/csd_mult_tb.v``
compares all 256 inputs with it in Icarus Verilog. The bench fails when
fewer than 256 reference entries are read or any entry is for the wrong
code.

3 Architecture
==============

The terms are added from the 2^-15 end, each as a shift-add of x onto the
running sum. Each step adds x only to the bits above its shift and passes
the bits below it straight through, so no adder bit has a constant input.
The steps are listed below.

====  ==============  ================  ===============  ===========
step  operation       bits passed       adder width      sum width
====  ==============  ================  ===============  ===========
1     x - (x << 2)    2                 9                11
2     + (x << 5)      5                 9                14
3     + (x << 10)     10                9                19
4     + (x << 13)     13                9                22
====  ==============  ================  ===============  ===========

The library has no single-output AND, OR or NAND cell, so every adder must
end in ``etm_fa_1`` and ``etm_ha_1`` cells. The platform maps each adder to
a ripple of library adders, and the top sum bit of each step, whose carry is
never read, to two ``etm_xor2_1`` (etm ORFS platform, section 7). Synthesis
gives 28 ``etm_fa_1``, 4 ``etm_ha_1``, 8 ``etm_xor2_1``, 9 ``etm_inv_1`` and
13 ``etm_buf_2``. The buffers drive output bits that are also read inside
the block or that pass an input straight through (p[0] and p[1]).

The sum written as one expression of five shifted terms leaves constant
zeros at the low end of the shifted operands. Yosys then builds adder bits
whose carry is fixed by another mapped cell, and those reach a library adder
as ties. That form was tried first and left two tie nets, so the RTL is
written in the stepped form above. The carry-save tree of the library's
architecture needs a 22-bit constant for the sign extensions and the +1 of
the negative term, and on this platform each constant bit folds into a half
adder between inverters. The tree waits for ``etm_cmpr42_1``.

4 Row cells
===========

The block holds every row cell of the library. The table below says how
each one gets into it, with its count in the routed ``6_final.def`` of
``make block``.

==============  =====  ======================================================
cell            count  how it gets into the block
==============  =====  ======================================================
``etm_fa_1``    29     the adder bits of the four steps, and one spare
``etm_ha_1``    5      adder bits with a constant input, and one spare
``etm_xor2_1``  9      the top sum bit of each step as a pair, and one spare
``etm_inv_1``   10     the complement of x[1] to x[7] in the 2^-13 term, the
                       inversions around one half adder with a constant 1,
                       and one spare
``etm_inv_4``   1      spare only
``etm_buf_2``   42     ORFS port buffers (30) and resizer buffers (12)
``etm_conb_1``  1      the tie of the spare group
``etm_tap_1``   57     tapcell, at the distance of the etm ORFS platform,
                       section 6
``etm_fill_1``  1460   filler in every gap after detailed placement
==============  =====  ======================================================

The multiplier's function holds no constant, and the resizer's sizing moves
leave every inverter at ``etm_inv_1``. ``etm_inv_4`` and
``etm_conb_1`` therefore enter through a spare group, as a production block
carries spare cells for changes in the metal layers alone.
``block/csd_mult/spares.tcl`` adds the group after the floorplan (ORFS's
``POST_FLOORPLAN_TCL``): one each of ``etm_inv_1``, ``etm_inv_4``,
``etm_xor2_1``, ``etm_ha_1`` and ``etm_fa_1``, with every input tied low by
the LO output of one ``etm_conb_1``. Their outputs are left open, so the
router reaches the spares' inputs but none of their outputs. The group holds
no buffer, because ORFS's ``remove_buffers`` takes out any buffer that is
not driving a port. The sky130hs run adds the same group of the kit's cells.

5 Verification
==============

The checks below were run on this version of the RTL. The planted fault is
``tests/faults/csd_minus13_sign.patch``, which adds the 2^-13 term instead
of subtracting it (p = x * 9253). The mapped netlist is the one written by
ORFS synthesis, simulated with the cell models of ``verilog/``.

=======================================  =====================================
check                                    result
=======================================  =====================================
bench on the RTL                         CSD_MULT PASS: 256 of 256 inputs
bench on the RTL with the planted fault  CSD_MULT FAIL: 255 of 256 inputs
bench on the mapped netlist              CSD_MULT PASS: 256 of 256 inputs
mapped cells                             CELLS PASS: 62 instances of 5 cells
ORFS synthesis of ``a & b`` on etm       ERROR: ABC failed with status 6
detailed route                           0 violations
pin access of the routed block           PIN ACCESS PASS: 292 instance signal
                                         pins judged
=======================================  =====================================

The routed ``6_final.gds`` is the ``[routed]`` entry of
``signoff/etchmargin.toml``, and ``signoff run signoff/etchmargin.toml
--only routed -v`` on the block of ``make block`` passed all 12 items: DRC
in KLayout and Magic, LVS, and the use of each of the ten row cells. The
check requires every row cell of the library in the block, as now drawn.

6 Flow
======

The block is built with the commands below, which are defined in
``block/csd_mult/block.mk``. Each ORFS run starts from an empty work folder
and uses two threads.

========================  =====================================================
command                   what it does
========================  =====================================================
``make block-sim``        runs the bench on the RTL
``make platform``         writes the technology LEF and the merged cell LEF
``make block-synth``      ORFS synthesis on etm, the mapped-cell check and the
                          bench on the mapped netlist
``make block``            the whole ORFS flow on etm, which fails on a warning
                          from the LEF reader, floorplan or pin placer and on
                          any route violation, then copies ``6_final.odb`` and
                          ``6_final.gds`` to ``build/block/``
``make block-access``     the pin-access judge of the library on the routed
                          block, which fails unless every via cut that reaches
                          a signal pin lies inside the pin (run before signoff
                          by ``make check``)
``make block-compare``    the same RTL and SDC through ORFS on sky130hs, and the
                          table of section 7
========================  =====================================================

The SDC times both ports against a 5 ns virtual clock, with input and
output delays of 1 ns (20% of the period) and a 5 fF load on every output.
The core is 151 sites by 21 rows (72.48 by 69.93 µm) on both platforms.

The times of the ``make block-compare`` run that made section 7 are listed
below, from the stamps that the Makefile prints.

==========================================  ========
stage                                       time (s)
==========================================  ========
etm synthesis, cell check, mapped bench     6
etm floorplan to final GDS                  72
sky130hs whole flow, both measurements      218
==========================================  ========

7 Comparison with sky130hs
==========================

The same RTL was run through the same ORFS flow and SDC on the kit's
sky130hs platform, each with its own spare group. The routed blocks were
measured at tt (25 °C, 1.80 V) by ``block/csd_mult/measure.tcl`` in
OpenROAD, with the parasitics that ORFS extracted (``6_final.spef``). Logic
cells are all cells of LEF class CORE apart from the spares. The spares
with their tie, and the taps and fill, are counted apart. The figures are
those of ``make block-compare``.

==========================  =======  ========
figure                      etm      sky130hs
==========================  =======  ========
logic cells                 91       153
logic cell area (µm²)       2495.10  1700.70
spare cells with their tie  6        6
taps and fill               1517     446
critical path arrival (ns)  10.891   5.331
slack at 5 ns (ns)          -6.891   -1.331
critical endpoint           p[21]    p[18]
==========================  =======  ========

The arrival includes the 1 ns input delay. The etm critical path runs from
x[3] through a port buffer, 21 ``etm_fa_1``, the top ``etm_xor2_1`` of the
last step and a port buffer to p[21], because each of the four steps is a
ripple and the carry of one step feeds the next. The path enters each step
at an adder's A input (0.68 to 0.70 ns to COUT) and leaves each earlier
step at a SUM output. On sky130hs, ORFS builds the carries as a Kogge-Stone
tree of AND-OR cells beside 16 full and 21 half adders (94 cells after
synthesis), and its resizer then grows the netlist to 153 cells while
repairing timing. On etm the 42 ``etm_buf_2`` are 30 port buffers and 12
that the resizer inserted, and the resizer reports that it cannot repair
the ripple (RSZ-0062). The etm logic area is 47% larger, and neither block
meets the 5 ns period. The etm taps and fill outnumber the kit's because
``etm_fill_1`` is one site wide.

The global and detailed routers check antennas with the ANTENNAGATEAREA and
ANTENNADIFFAREA of the cell LEFs, and the last ``make block`` found no net
or pin violation (ANT-0001, ANT-0002). The library has no antenna diode
cell, so a violation could not be repaired with one (GRT-0246).

8 Open items
============

* No block meets the 5 ns virtual clock.
* The comparison of section 7 gives no power figure, because the block has
  no simulated workload.
