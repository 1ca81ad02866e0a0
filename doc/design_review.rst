.. ----------------------------------------------------------------------------
.. design_review.rst: review findings on the library architecture
.. ----------------------------------------------------------------------------

1  Design review
================

The library architecture was reviewed once, before any cell was designed,
by three reviewers who had no part in writing it. They were given only the
requirements and the library architecture, and each looked for one kind of
failure across the whole design (ordinary operation, limits and errors, and
budgets). Concrete cases were worked with the kit's rule decks and device
models and with short ngspice runs. Ten faults were found. Each was checked
against the kit's files and fixed in the library architecture, and no
requirement was eased.

1.1  Findings
-------------

The findings are listed below with the case that fails, the fix made to the
library architecture and what covers the finding in the project now.
Section numbers refer to the library architecture. A part that is not built
yet is named by its row in signoff/pending.

Where a row quotes a simulated figure of the review, the figure printed by
``make review-benches`` for the same case follows it. That target runs the
ngspice decks under benches/review/ in build/review/, one process for each
deck, on the schematic-level pfet_01v8 and nfet_01v8 of the kit's combined
models at tt (1.80 V, 25 C) or ss (1.60 V, 100 C). A case quoted at both
corners has one deck for each. A pass node is driven from an ideal step
that rises in 10 ps from t = 0. Voltages and currents are read at fixed
times after t = 0, and delays are measured from the midpoint of the step.
Where the two runs differ, both figures are given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The template placed nsdm below y = 1.64 µm and psdm above it in every
       cell. A substrate tap needs P+ and a well tap N+, so etm_tap_1 would
       either fail the template check or tie nothing.
     - Blocks sign-off
     - CORE WELLTAP cells swap the implants, and the template check picks
       the layout by LEF class (section 5). etm_tap_1 swaps nsdm and psdm
       inside the row, keeps the logic implant in a 0.19 µm strip along
       each rail and stops the swapped implants 0.40 µm short of the split
       at 1.64 µm. A first draft that swapped at the split itself failed
       nsdm.1, nsdm.2, psdm.1 and psdm.2 of the kit's deck where two
       implants of one kind met corner to corner. The failure was found by
       ``signoff run signoff/etchmargin.toml --only drc,abutment``.
     - signoff drc, lvs and abutment of etm_tap_1 beside etm_inv_1, which
       pass. A test of the template check on a tap drawn with logic
       implants is pending (etm:check:template).
   * - R2
     - sky130A_mr.drc carries no value for the diffusion enclosure of
       licon, licon.8, licon.11, licon.14, poly.4, poly.7, poly.8,
       difftap.8 to difftap.10 or the implant rules, and its licon.5 is
       another rule. The two-cut threshold (0.04 + 0.17 + 0.17 + 0.17 +
       0.04 = 0.59 µm) could not be computed.
     - Blocks the build
     - Each rule is read from sky130A_mr.drc, then sky130A.lydrc, then the
       Magic tech file. Every row of the rule table names its source deck,
       and a rule found in none fails the build (section 3).
     - In tests/test_rules.py, test_each_deck_read reads a rule from each
       deck, test_absent_rule_in_no_deck and test_absent_rule_fails fail a
       rule that no deck carries, and test_licon5_read_from_named_deck and
       test_licon5_overlap_rule_has_no_value resolve the licon.5 clash by
       deck. In tests/test_tech.py, test_unknown_rule_fails,
       test_nokit_fails and test_missing_magic_tech_fails fail a rule or a
       kit file that is absent.
   * - R3
     - The netlist, abstract and views stages wrote cdl/, lef/, lib/ and
       verilog/ themselves. A spec change pushed without new views was
       rewritten in CI and compared with itself. The CIN and X4 spec-swap
       fault would have re-characterised the Liberty and passed arcs, and
       the datasheet read bench figures that only the last stage makes.
     - Wrong result
     - Every stage writes under build/. ``make views`` copies the built
       views into the committed folders and CI never runs it. signoff reads
       the committed Liberty, and the datasheet is made after signoff
       (section 3).
     - The planted fault stale_cdl_width widens MN0 of etm_inv_1 in its
       spec from 0.42 to 0.52 µm and leaves cdl/ as it was. It is a
       ``[[fault]]`` of signoff/etchmargin.toml that must fail rebuilt.
       The CIN and X4 spec-swap fault is pending
       (etm:fault:cmpr42_spec_swap).
   * - R4
     - An unrestored NMOS-passed high at an output inverter draws a static
       current far above the limit. In the review the high was 1.06 V at
       tt and 0.87 V at ss after 1 ns, and the inverter drew 3.9 µA at
       6 ns and 1.0 µA at 200 ns, about 50 times the static-current limit
       of etm_ha_1. In this run (r4_unrestored_high_tt.sp and
       r4_unrestored_high_ss.sp, one 0.42/0.15 NMOS into 2 fF and an
       inverter of etm_inv_1's sizes) the high is 1.024 V at tt and
       0.8123 V at ss after 1 ns, and the inverter draws 5.78 µA at tt and
       5.787 µA at ss at 6 ns, and 1.696 µA at tt and 2.319 µA at ss at
       200 ns. The factor of 50 is quoted from the review and is not
       reproduced here, because etm_ha_1 is not drawn and its transistor
       count is not fixed.
     - Blocks sign-off
     - COUT is static CMOS from the buffered rails (section 2), and no
       output inverter is driven from an unrestored pass node
       (section 2.1).
     - etm_ha_1 draws COUT as the NOR of a_n and b_n. The static-current
       row of the restore proof holds it on the extracted netlist, at
       0.045 nA per transistor at tt and 0.28 nA at ss against 1 nA, in
       the last ``signoff run signoff/etchmargin.toml``.
   * - R5
     - Without fill, gaps of one to three sites leave nwell spacing of 0.10
       to 1.06 µm against nwell.2a (1.27 µm). The nwell reaches 0.19 µm
       past each side edge, so a gap of n sites of 0.48 µm leaves
       0.48 n - 0.38 µm (0.10, 0.58 and 1.06 µm). ORFS also needs a tie
       cell for the folded constants and a buffer for port buffering.
     - Blocks the routed check
     - The row infrastructure cells are built with the first run of the
       routed block (section 2).
     - etm_fill_1, etm_conb_1, etm_buf_2 and etm_inv_4 pass every
       signoff item. The routed CSD multiplier (``make block``) fills its
       rows with etm_fill_1 and buffers its ports with etm_buf_2, and its
       routed DRC and LVS pass. It holds no etm_conb_1 or etm_inv_4, which
       stand open in signoff/pending under etchmargin:routed.
   * - R6
     - A row keyed etchmargin:CHECK:ITEM for a cell that is not configured
       fails the run, because nothing fails under it. A key
       etchmargin:cell:X is refused as naming no check, and rows for the
       next release could never clear.
     - Blocks sign-off
     - signoff keys are used only for items of configured cells that fail
       now, and every other row takes the project's prefix etm:
       (section 13).
     - signoff/pending keys only etchmargin:liberty, etchmargin:arcs and
       etchmargin:routed to signoff. Every CI run covers the rule, and its
       verdict is SIGNOFF OPEN, never FAIL, while these rows stand.
   * - R7
     - A 7 by 7 grid with every side state screened at five points costs
       about 1,900 transients of 0.5 s for etm_cmpr42_1 alone at one corner
       (16 minutes), and about 54 core-minutes for the library at tt and
       ss, against 15 minutes on 2 cores. The 16 minutes are
       1,900 x 0.5 s = 950 s, and 15 minutes on 2 cores are 30
       core-minutes. The count of 1,900 transients, the 0.5 s a transient
       and the 54 core-minutes are quoted from the review and are not
       reproduced here.
     - Blocks CI (60 minutes)
     - A 5 by 5 grid, side states screened at the centre point, full grids
       for the two slowest states, and jobs split by arc (section 7).
     - The characteriser runs the 5 by 5 grid with side states screened
       at four points of it, at most two processes a cell and corner. The
       nine drawn cells take 8.1 core-minutes at tt and ss; the estimate
       for all 12 cells is 52 core-minutes against the specification's 32
       (Characterisation of the etm\_ cells, section 7), so the budget is
       not met (etm:ci:characterise_time, and row R13).
   * - R8
     - The restore proof with 30 mismatch samples for each CPL cell and
       each row meant 192 runs with a model load each (16 core-minutes of
       loading), plus 160 DC sweeps a run for the compressor. At 5 s a
       load, 192 loads take 960 s, or 16 core-minutes. The decks of
       ``make review-benches`` report 3.1 to 4.4 s of elapsed time each
       over two runs, most of it the model load. The counts of 192 runs
       and 160 sweeps are quoted from the review and are not reproduced
       here.
     - Blocks CI
     - All CPL cells in one settle deck and one DC deck, mismatch samples
       on the settle row only, and a build for each ``[[fault]]`` that
       remakes only what its patch touches (section 9.2).
     - benches/restore/settle.sp and dc.sp hold every CPL cell, so a run
       loads the models once, and the 30 mismatch samples run on the settle
       rows only. Each cell is driven from its own inputs over its own walk
       of n × 2^n edges and its own sweeps, so a run lasts as long as the
       walk and the sweeps of the cell with the most inputs (Restore proof
       benches, section 1). ``time signoff run signoff/etchmargin.toml
       --only spec`` took 160 s and 168 s in two runs on two cores,
       against 381 s with the earlier decks on shared inputs. With
       etm_fa_1w, etm_fa_2 and etm_cmpr42_1 the spec group is estimated at
       about 49 minutes on two cores (Restore proof benches, section 3),
       which is open as etm:ci:restore_time. Each of the five planted
       faults rebuilds only the file its patch touches.
   * - R9
     - Magic's latch-up rules want every diffusion within 15 µm of a tap
       contact, so a tapless cell between two taps can be at most about
       29 µm wide. About 37 NMOS at 0.48 µm a gate plus 13 diffusion
       breaks give about 25 µm before relaxed spacing and routing, and the
       kit platform's tap distance leaves about 27.5 µm between taps. The
       15 µm is the LU.2 and LU.3 distance of the kit's Magic tech file,
       and the 37 gates alone take 37 x 0.48 = 17.76 µm. The widths of
       29, 25 and 27.5 µm are quoted from the review and are not
       reproduced here.
     - Blocks sign-off
     - The template check caps a tapless cell at 28.5 µm (section 5), and
       the tap distance follows from the latch-up distance and the widest
       cell (section 12). If etm_cmpr42_1 cannot fit, the library
       architecture is changed and reviewed again.
     - etchmargin/template.py fixes TAPLESS_WIDTH_MAX = 28.5, and the row
       PCell refuses a wider tapless cell with a BuildError
       (test_tapless_cell_one_site_past_limit_fails in
       tests/test_pcells.py), and the template check holds every cell to
       it (tests/test_templatecheck.py, 28.8 µm fails and 28.32 µm
       passes). The block platform taps every 14.40 µm, which leaves
       28.32 µm between taps in a row and holds etm_fa_1 (18.72 µm).
       signoff drc of etm_cmpr42_1 between taps is pending
       (etm:cell:etm_cmpr42_1).
   * - R10
     - Two series 0.42/0.15 NMOS pass a high into 2 fF. In the review, at
       ss, 1.60 V and 100 C the node stalls at 0.825 V, the output of a
       VDD/2 inverter is still at 1.37 V after 4.75 ns, and the keeper
       never turns on. At tt the restore works (840 ps). In this run
       (r10_weak_keeper_ss.sp and r10_weak_keeper_tt.sp, an inverter of
       etm_inv_1's sizes and a 0.42/1.00 PMOS keeper, 50 ns) the node is
       at 0.8255 V and the output at 1.327 V after 4.75 ns at ss, with
       8.685 nA in the keeper. The keeper turns on later, and the
       output crosses VDD/2 after 13.35 ns and the node reaches 90% of
       VDD after 15.72 ns. At tt the output crosses VDD/2 after 651 ps
       and the node reaches 90% of VDD after 1.617 ns. The review does not
       say which point its 840 ps marks, and neither of these gives it.
     - Blocks logic, the restore proof and the routed check
     - A skewed output inverter and a long keeper (L near 1 µm), sized
       together from a sweep at ss and checked at tt, sf and fs
       (section 2.1).
     - Pending (etm:cell:etm_fa_1w, etm:bench:settle).

The planted spacing and cut faults of section 11 must also be shown once
to pass the kit's checks. Each patch (tests/faults/spacing_below_relaxed,
spacing_at_kit and cut_removed) was applied to a fresh clone, etm_inv_1 and
etm_tap_1 were drawn with ``python -m etchmargin layout``, and
``signoff run signoff/etchmargin.toml --only drc,lvs`` passed drc and lvs
on each copy. In the planted layouts the li1 spacing beside pin A measured
0.185 µm and 0.17 µm, and etm_inv_1 held 5 licon instead of 9.

1.2  Risks and sound points
---------------------------

The reviewers also named two risks, which the library architecture keeps in
view rather than fixes.

* The sizing fit may miss its 10% bound on the held-out points, because
  the latch rather than the RC terms of the delay form sets the rising edge
  after two series NMOS. In the review, without the latch the node
  crosses VDD/2 only after 2.15 ns at ss. In this run (risk_no_latch.sp,
  the circuit of R10 without its keeper) it crosses after 2.6 ns. The
  sizing study reports every miss.
* In the review the static-current limit of 1 nA per transistor has a
  margin of about 2.6 at ss and 100 C, where an off pfet_01v8 leaks about
  1.7 nA per µm. The leakage per µm depends on the width in the kit's
  binned models. In this run (risk_pfet_leakage.sp, L 0.15 µm, 1.60 V
  across the device, no junction area) it is 0.2892 nA per µm at a width
  of 0.42 µm, 1.658 at 0.84 µm, 1.579 at 1.12 µm and 0.9812 at 2.00 µm.
  The off PMOS of etm_inv_1 (1.12 µm) leaks 1.769 nA, so with A high the
  cell draws at least 1.769 nA against its limit of 2 nA for two
  transistors, a margin of 1.13. The margin of 2.6 is quoted from the
  review and is not reproduced here, because the review does not state
  the widths it was taken over. Cells with many PMOS are watched against
  it.

The reviewers found sound the CSD coefficient (9245 / 2^15) and the 22-bit
signed product, the sky130hs tracks against the template, the template's
vertical spacings, two licon in a 0.70 µm NMOS finger (which needs
0.59 µm, row R2), the latch restore against two series NMOS at tt, ss and
sf, the noise-margin target, the inverter ratio for VDD/2 (about 2.6 to
3.0 at tt), the planted poly-contact, latch-cut and label-swap faults
opening an LVS net, and extraction at 1.4 to 2.5 s per cell. For the
inverter ratio, sound_inverter_ratio.sp (Wn 0.42 µm, L 0.15 µm, tt) gives
a switching threshold of 0.8967 V at a Wp/Wn of 2.60, 0.898 V at 2.67
(etm_inv_1) and 0.9038 V at 3.00. Interpolated linearly between 2.60 and
3.00, the threshold reaches VDD/2 at a ratio of 2.785. The extraction
times are quoted from the review and were not timed again here.

2  Cases from a second review
=============================

Two further cases were filed from a reading of the library architecture and
the specification. Nothing was simulated for them. The parts they concern
are not built yet, so each case has set a rule for its part and stands as a
row in signoff/pending.

2.1  Restore yield under mismatch
---------------------------------

Thirty pass/fail mismatch samples at tt do not bound the yield of a ratioed
restore. At a failure rate of 2%, all 30 samples still pass with a
probability of 0.98^30 = 55%, and a block of 50 adders would then work
0.98^50 = 36% of the time. The corners ss, sf and fs run without mismatch.

The restore proof benches do not exist yet. The rule taken into the
description of the restore proof is to measure a continuous flip margin on
the worst transitions of each CPL cell, to sample mismatch at ss and sf as
well as at tt, and to require the mean minus five sigma of the margin to be
positive. The case is open as etm:bench:flip_margin.

2.2  Relaxed spacing across abutted cells
-----------------------------------------

Relaxed spacing is never checked between abutted cells. A route 0.085 µm
from a cell edge beside a neighbour's li1 0.085 µm from its own edge leaves
0.17 µm. That gap passes the kit's rules and the relaxed deck of each cell
alone, although the relaxed li.3 is 0.19 µm.

The relaxed DRC does not exist yet. The rule taken into the description of
the own checks is that the relaxed deck also runs on generated abutments of
every pair of cells in both flips, and that a planted fault puts a shape
one grid inside the half-spacing. The case is open as
etm:check:abutted_relaxed. Note that the row template already keeps every
shape other than rails, wells and implants at least half the relaxed
spacing from the side edges. The input pin column of etm_inv_1 is placed by
that rule, so that its gate contact pad stays half of poly.2 (0.125 µm)
from the left edge.

3  Review of the layout, CI and energy changes
==============================================

The changes made after the first nine cells were measured (CPL cells as
column lists, the CI plan on two cores with new characterisation and
restore-deck methods, the energy split for multi-output events, the pin-box
rules of the own checks, and a block with a fast final adder) were given
one more independent read, with only the requirements, the whole library
architecture and the change in hand. Five faults were shown, each with its
case, and the library architecture was fixed. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in the library architecture
     - Covered by
   * - R11
     - A rule holding every pin box inside the cell box fails every cell,
       because the VPWR and VGND pins ride their rails to y = 3.57 µm and
       -0.24 µm and the VPB nwell reaches x = -0.19 µm, as in the kit's
       cells.
     - Blocks CI
     - Signal pins inside their drawn shape and the cell box, supply and
       well pin boxes equal to their rail and nwell shapes (section 10).
     - Pending (etm:check:pin_boxes).
   * - R12
     - ABC's mapper skips multi-output cells, and the single-output cells
       build only affine functions, so a carry-select multiplexer in the
       block's final adder stays unmapped.
     - Blocks CI
     - The final adder is built by the platform's own techmap with no ABC
       step, from etm_ha_1's COUT and etm_xor2_1 in a carry-increment
       form, or from the CPL mux once it exists (section 12).
     - Pending (etm:block:timing).
   * - R13
     - Nine cells took 34.9 core-minutes of characterisation on two cores,
       and twelve at a third of that cost per cell would still take 25 to
       32 minutes on two cores against a 16-minute line.
     - Blocks CI
     - About a sixth of the first cost per cell, 32 core-minutes for twelve
       cells with etm_cmpr42_1 on a line of its own of 12 (section 13).
     - The nine cells take 8.1 core-minutes, measured on two cores,
       against 21.6 with the first method; the estimate for twelve is
       52 core-minutes, so the line is not met yet (Characterisation of the
       etm\_ cells, section 7; etm:ci:characterise_time).
   * - R14
     - signoff runs each mismatch sample as a run of its own with a model
       load of 4.5 to 6 s, so six CPL cells in decks of their own would make
       about 198 runs and 15 to 20 minutes of loading.
     - Blocks CI
     - One settle deck and one DC deck, each cell driven from its own
       sources over its own walk (section 9.2).
     - benches/restore/settle.sp and dc.sp, written by their generator
       with each cell on its own inputs; the spec group took 160 to 168 s
       on two cores (Restore proof benches, section 3). With the three
       cells not drawn yet it is estimated at 49 minutes, because every
       cell stays in the run for the longest walk, so the line is not met
       yet (etm:ci:restore_time).
   * - R15
     - X1 rising on etm_cmpr42_1 with X2 = 1, X3 = 0, X4 = 1 and CIN = 0
       switches SUM, COUT and CARRY, so halves would put 1.5 times the
       event's energy in the Liberty.
     - Wrong result
     - The energy of each side state is shared among the outputs that
       switch in it, in ``when`` tables (section 7).
     - Pending (etm:liberty:energy_split).
