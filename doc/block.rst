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
a ripple of library adders (etm ORFS platform, section 7), which gives 32
``etm_fa_1``, 4 ``etm_ha_1`` and 9 ``etm_inv_1`` and nothing else. The sum
written as one expression of five shifted terms leaves constant zeros at
the low end of the shifted operands. Yosys then builds adder bits whose
carry is fixed by another mapped cell, and those reach a library adder as
ties. That form was tried first and left two tie nets, so the RTL is
written in the stepped form above.

4 Verification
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
mapped cells                             CELLS PASS: 45 instances of 3 cells
ORFS synthesis of ``a & b`` on etm       ERROR: ABC failed with status B
detailed route                           0 violations
=======================================  =====================================

The routed ``6_final.gds`` was also given to the ``routed`` check of
``signoff``, through a temporary configuration under ``build/`` that adds
the ``[routed]`` entry to the project's own. Its results are listed below.

=================================================  ===============================
item                                               result
=================================================  ===============================
drc/KLayout, drc/Magic                             pass
lvs                                                pass
uses of etm_fa_1, etm_ha_1, etm_inv_1, etm_buf_2,  pass
etm_tap_1, etm_fill_1
uses of etm_xor2_1, etm_conb_1, etm_inv_4          fail, no instance in csd_mult
=================================================  ===============================

The results are those of ``signoff run signoff/etchmargin.toml --only
routed`` on the block built by ``make block`` with all nine cells. The
check requires every row cell of the library in the block. The mapped
multiplier holds no XOR and no constant, so ``etm_xor2_1`` and
``etm_conb_1`` stay unused, and the resizer does not upsize an inverter to
``etm_inv_4``. The three items stand in signoff/pending.

5 Flow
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
``make block-compare``    the same RTL and SDC through ORFS on sky130hs, and the
                          table of section 6
========================  =====================================================

The SDC times both ports against a 5 ns virtual clock, with input and
output delays of 1 ns (20% of the period) and a 5 fF load on every output.
The core is 151 sites by 21 rows (72.48 by 69.93 µm) on both platforms.

The times of the run that made section 6 are listed below.

==========================================  ========
stage                                       time (s)
==========================================  ========
etm synthesis, cell check, mapped bench     3
etm floorplan to final GDS                  30
sky130hs whole flow, both measurements      161
==========================================  ========

6 Comparison with sky130hs
==========================

The same RTL was run through the same ORFS flow and SDC on the kit's
sky130hs platform. The routed blocks were measured at tt (25 °C, 1.80 V) by
``block/csd_mult/measure.tcl`` in OpenROAD, with the parasitics that ORFS
extracted (``6_final.spef``). Logic cells are all cells of LEF class CORE,
and taps and fill are counted apart. The first etm column was made with
the five committed cells. The second was made with the first views of
``etm_buf_2``, ``etm_conb_1``, ``etm_inv_4`` and ``etm_fill_1`` as well,
before they were committed, so the platform buffered the ports, ran the
resizer and filled the rows with ``etm_fill_1``.

==========================  =======  ============  ========
figure                      etm      etm, 9 cells  sky130hs
==========================  =======  ============  ========
logic cells                 45       94            151
logic cell area (µm²)       2127.47  2519.08       1679.92
taps and fill               1840     1595          464
critical path arrival (ns)  11.210   11.016        5.368
slack at 5 ns (ns)          -7.210   -7.016        -1.368
critical endpoint           p[21]    p[21]         p[18]
==========================  =======  ============  ========

The arrival includes the 1 ns input delay. The etm critical path runs from
x[2] through 22 ``etm_fa_1``, one ``etm_ha_1`` and two ``etm_inv_1`` to
p[21], because each of the four steps is a ripple and the carry of one
step feeds the next. On sky130hs, ORFS builds the carries as a Kogge-Stone
tree of AND-OR cells beside 16 full and 21 half adders (94 cells after
synthesis), and its resizer then grows the netlist to 151 cells while
repairing timing. With the nine etm cells the 49 added cells are all
``etm_buf_2``, 30 port buffers and 19 that the resizer inserted. The ripple
path is then 0.19 ns faster, and the resizer reports that it cannot repair
it (RSZ-0062). The etm cell area is 27% larger with five cells and 50%
larger with nine, and no block meets the 5 ns period. The etm count of taps and fill
is high in the first column because ``etm_tap_1`` fills the rows there.

The global and detailed routers check antennas with the ANTENNAGATEAREA and
ANTENNADIFFAREA of the cell LEFs, and the last ``make block`` found no net
or pin violation (ANT-0001, ANT-0002). The library has no antenna diode
cell, so a violation could not be repaired with one (GRT-0246).

7 Open items
============

* ``make block-access`` runs the pin-access judge of the library on the
  routed block. It finds 3 of 288 signal pins whose via cut lies 0.05 to
  0.07 µm outside the pin, all COUT of etm_ha_1, reached on tracks where
  the L-shaped li1 pin is narrower than a landing. Four nets with one
  connection and no route are not judged.

* No block meets the 5 ns virtual clock.
* The ``routed`` check fails while csd_mult has no instance of
  ``etm_xor2_1``, ``etm_conb_1`` and ``etm_inv_4`` (section 4).
* The comparison of section 6 was made before the Liberty's power tables
  were indexed for OpenSTA, so it gives no power figure.
