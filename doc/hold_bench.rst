.. ---------------------------------------------------------------------------
.. hold_bench.rst: held outputs of the CPL cells against Liberty delays
.. ---------------------------------------------------------------------------

=====================================
Hold bench
=====================================

1 Design
========

The hold bench watches the outputs of the CPL cells whose function holds
while one input moves. On every single-input transition of etm_xor2_1,
etm_ha_1 and etm_fa_1, in every state of the other inputs, at tt and ss,
such an output must not cross VDD/2, or it must be back within the largest
Liberty delay into it plus the larger of 5% and 2 ps. The settle rows of the
restore proof cannot see a pulse of this kind, because they judge each
output only at the end of its window.

1.1 Deck
--------

benches/hold/hold.sp is written by benches/hold/generate.py from the cell
specs, with the walk, cell loading and sources of the restore decks
(etchmargin/decks.py). Each cell has three copies, with 0.5, 2 and 8 fF on
each output. Every input of every copy has its own ideal source with
100 ps edges, followed by two etm_inv_1 in series, so that each driver sees
only that copy's pin. Each copy walks every directed edge of the cube of its
inputs once, one edge in each 3 ns window, and a cell with a shorter walk
holds state 0 to the end of the run (25 windows). The control block runs the
transient with a 10 ps step limit on the KLU solver and writes the pins and
outputs of each copy with ``wrdata`` into the run folder.

1.2 Script
----------

``python -m etchmargin.hold`` runs after the deck. It reads the window and
each copy's load from the deck, the waveforms from the run folder and the
committed Liberty of the corner, given on its command line
(``--lib tt=lib/etm_tt_025C_1v80.lib --lib ss=lib/etm_ss_100C_1v60.lib``).
The terms it measures are listed below.

==========  ==================================================================
term        definition
==========  ==================================================================
edge        the VDD/2 crossing of the moving input at the cell's pin
slew        20% to 80% of that edge at the pin, by the library's thresholds
back        the last VDD/2 crossing of the held output in the window, from
            the edge
delay D     the largest cell_rise or cell_fall of any arc into the output,
            interpolated bilinearly at the slew and the load
bound       max(1.05 D, D + 0.002 ns)
ratio       back / bound, 0 where the output does not cross VDD/2
peak        the largest distance of a held output from its rail, as a share
            of VDD
==========  ==================================================================

Each cell's figures are the largest over its edges and loads. The script
also requires every pin to end each window within 10% of VDD of the rail
that the function gives, over the last 30 ps, every edge to move exactly
one input across VDD/2 once, and the run to hold every single-input edge
from every state. A missing or garbled file, column, Liberty table or corner
fails the run, as does a window that does not settle. The events are written
to hold.csv in the run folder, one row per held output and edge.

2 Figures
=========

The rows of signoff/etchmargin.toml are listed below. X and SUM switch on
every single-input edge, so their ratio rows hold only the checks of
section 1.2.

====================  ==========================  =====  ============
row                   figure                      limit  gate
====================  ==========================  =====  ============
PREFIX_PIN_hold       hold.PREFIX_PIN_hold_ratio  1      yes
PREFIX_PIN_hold_peak  hold.PREFIX_PIN_hold_peak   0.5    no (stretch)
====================  ==========================  =====  ============

3 Results
=========

The figures below were printed by ``signoff sim signoff/etchmargin.toml
hold --corner tt --samples 0 -j 1`` and the same with ``--corner ss``, on
the extracted netlists of the present cells.

=========  ==========  ==========  ==========  ==========
output     ratio tt    ratio ss    peak tt     peak ss
=========  ==========  ==========  ==========  ==========
xor2 X     0           0           0           0
ha COUT    0           0           0.0157      0.0176
ha SUM     0           0           0           0
fa COUT    0           0           0.1897      0.0238
fa SUM     0           0           0           0
=========  ==========  ==========  ==========  ==========

No held output crosses VDD/2. The largest peak is that of etm_fa_1 COUT
when A falls with B = CIN = 1, at the smallest load (0.5 fF), and it falls
to 0.061 VDD at 8 fF.

3.1 Planted fault
-----------------

tests/faults/fa_mux_b_data.patch feeds the carry multiplexer of etm_fa_1
from B where A ^ B is 0, in the layout, the spec and the CDL, and puts back
the Liberty tables characterised on that layout. It is a [[fault]] of
signoff/etchmargin.toml that must fail fa_cout_hold. The figures below were
printed by the commands of section 3 on that layout, at commit be7d62d,
whose GDS of etm_fa_1 equals the one the patch builds. Only one edge crosses
VDD/2: when B rises with A = CIN = 0, COUT pulses to VDD and is back after
the bound at every load. The arc that gives the delay is A to COUT
cell_fall at both corners.

=====  =======  ========  =========  =========  =======
corner load     slew      D          back       ratio
=====  =======  ========  =========  =========  =======
tt     0.5 fF   31.1 ps   0.5948 ns  0.6743 ns  1.0797
tt     8 fF     31.1 ps   0.6574 ns  0.7350 ns  1.0648
ss     0.5 fF   41.8 ps   1.0206 ns  1.1139 ns  1.0395
ss     8 fF     41.8 ps   1.1160 ns  1.2031 ns  1.0267
=====  =======  ========  =========  =========  =======

The bound comes from the Liberty, so the row passes a pulse that ends
within the delays that a timing tool already waits for. With the present
Liberty, whose A to COUT delays are about 8% longer, the same layout would
be back within the bound at tt (0.6743 ns against about 0.68 ns at 0.5 fF,
read from the present tables), so the patch carries its own tables.

4 Accuracy
==========

The step limit was chosen by running the tt deck with four limits. The
10 ps limit gives the etm_fa_1 COUT ratio within 0.0005 of the 2 ps run in
a quarter of its time.

=====  ========  =========  ==================  ========
limit  ratio     slew       back at 8 fF        time
=====  ========  =========  ==================  ========
2 ps   1.08018   30.67 ps   0.734979 ns         300 s
5 ps   1.08004   30.89 ps   0.734995 ns         172 s
10 ps  1.07974   31.07 ps   0.734988 ns         76 s
20 ps  1.07929   32.62 ps   0.735856 ns         44 s
=====  ========  =========  ==================  ========

The 5 ps run was made by ``signoff sim`` on one core, and its time includes
signoff's preparation. The others were made by ``ngspice -b`` on one core
in a copy of its run folder with the step limit changed. Each time is a
single run on a machine shared with other work. The back time and delay at
tt and 8 fF on the layout of section 3.1 agree with a separate measurement
of that layout with its own bench (0.735 ns against 0.657 ns).

In tests/test_hold.py a behavioural etm_ha_1 whose COUT drive is at VDD for
200 ps, through 10 kΩ into 8 fF, is run by ngspice with the bench's step
limit. The script gives a ratio of 1.32826 against 1.32800 from the hand
calculation of the RC return, and the test allows 0.1%.

5 Cost
======

Each corner took 108 s (tt) and 106 s (ss) of ``signoff sim`` on one core
(``taskset -c 4``). In ``signoff run signoff/etchmargin.toml --only spec``
on two cores the two runs went side by side in 73 s, and the spec group took
305 s, on a machine shared with other work. A cell with more inputs
lengthens the run for every copy, as in the restore decks (Restore proof
benches, section 3).

The three cells not drawn yet are estimated with the time of a run taken in
proportion to its transistors and its length. Today's run holds about 290
transistors (nine copies and their drivers) for 25 windows. With
etm_fa_1w, etm_fa_2 and etm_cmpr42_1 it would hold about 860 for the 161
windows of the compressor's walk, about 19 times as much, so each corner
would take about 34 minutes on one core. A deck for each cell would bring
the compressor alone to about 11 minutes a corner, and splitting its walk
over copies of the cell would shorten that further. Neither is built, and
the overrun stands in signoff/pending as etm:ci:hold_time.
