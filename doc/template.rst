.. ---------------------------------------------------------------------------
.. template.rst: row template of the etm_ library
.. ---------------------------------------------------------------------------

===============================
Row template of the etm\_ cells
===============================

1 Design
========

Every cell of the library is drawn on one row template, fixed once in
``etchmargin/template.py`` and drawn by the ``row`` PCell of
``etchmargin/pcells.py``. The row is 3.33 µm tall, nine met1 pitches, and a
cell is a whole number of 0.48 µm sites (SITE ``etm_core``, SYMMETRY Y). Rails,
wells, implants and ``areaid.standardc`` come from the row PCell, so a cell's
own script places devices and routes only.

2 Values
========

The values below are in µm. They were confirmed by the run named in section 5.

=====================  =========================================================
item                   value
=====================  =========================================================
row height             3.33
site                   ``etm_core``, 0.48 by 3.33, SYMMETRY Y
cell width             a whole number of sites, at most 28.5 for a tapless cell
VGND rail              met1, y from -0.24 to 0.24, full cell width
VPWR rail              met1, y from 3.09 to 3.57, full cell width
li1 rails              0.17 wide, centred on y = 0 and y = 3.33
rail stitches          mcon 0.17 square on every li1 pin track
li1 pin tracks         vertical, x = 0.24 + 0.48 k
met1 tracks            horizontal, y = 0.185 + 0.37 k
signal pin landings    at least 2, other crossings clear (section 4.3)
NMOS band              diffusion y from 0.40 to 1.10 (one finger at most 0.70 wide)
gate contact band      y from 1.10 to 1.85
gate licon             y from 1.38 to 1.55
npc band               y from 1.28 to 1.65, full cell width
PMOS band              diffusion y from 1.85 to 3.00 (one finger at most 1.15 wide)
nwell                  y from 1.64 to 3.52, 0.19 past each side edge
nsdm, psdm             split at y = 1.64, nsdm below, from -0.19, psdm above, to 3.52
areaid.standardc       the cell box, 0 to width by 0 to 3.33
=====================  =========================================================

3 Gate contact band
===================

The poly licon must keep licon.14 (relaxed 0.23) from the NMOS diffusion below
and licon.9 (relaxed 0.25, Magic's poly contact to P+ diffusion) from the PMOS
diffusion above. In the 0.75 µm band that leaves y from 1.33 to 1.60 for a
0.17 µm cut, and the licon is placed at 1.38 to 1.55 with 0.05 µm to spare on
each side. The npc band encloses it by licon.15 (0.10) and keeps npc.4
(relaxed 0.12) from both gates, with 0.18 µm below and 0.20 µm above. The band
runs the full cell width so that the bands of abutted cells merge.

4 Special cases
===============

4.1 Side edges
--------------

Every shape other than rails, wells and implants keeps at least half its
relaxed spacing from the left and right cell edges, so that any two cells
abut in either flip at the relaxed value. In etm_inv_1 this places the input
pin column: its gate licon starts 0.185 µm from the edge so that the poly pad
around it, which extends licon.8 (0.06) past the cut, keeps half of poly.2
(0.125) from the edge.

4.2 Tap cells
-------------

A substrate tap needs P+ below the split and a well tap N+ above it, so a
CORE WELLTAP cell swaps the implants. The logic implant is kept in a 0.19 µm
strip along each rail, so that rows sharing a rail see one implant there, and
the swapped implants stop 0.40 µm short of the split, at y = 1.24 (psdm) and
y = 2.04 (nsdm). A first draft that swapped at the split itself left each
implant touching a neighbour's implant of the same kind corner to corner, and
the kit's deck reported nsdm.1, nsdm.2, psdm.1 and psdm.2 there. The taps are
enclosed by n/psdm.5b (relaxed 0.15) inside the swapped implants, and the well
tap by difftap.10 (relaxed 0.21) inside the nwell.

4.3 Pins
--------

Signal pins are li1 shapes with a li1.pin box and a label on li1.label in the
top cell. Every signal pin must hold a whole mcon landing, a 0.17 µm square
(ct.1) centred on an li1 pin track at a met1 track crossing, at two or more
such crossings. The router then has two places to drop its via, each wholly
inside the pin. An earlier input pin of etm_inv_1 was exactly one cut wide
and centred 0.03 µm off its track, and the router put its contact on the
track, partly outside the pin.

At every other crossing the cut must be clear of the pin, neither
overlapping nor touching it, and no further distance is asked for. The
router of the routed csd_mult dropped its via only where the cut overlapped
the pin, on three COUT pins of etm_ha_1 with the cut 0.05 to 0.07 µm
outside, and a touching via would join the pin in the same way, because its
li1 is the cut itself.

Both rules are enforced when the LEF is written, so a cell whose pin misses
either fails the build, and the message names the pin and the crossings. A
contact column that covers part of a track is widened over the whole track,
and a bar between two columns runs between two met1 tracks (Y of etm_inv_4,
SUM of etm_ha_1), so a pin can hold landings on more than one track.

The table below gives the landings of every signal pin, one row for each
track, as ``test_landings_table`` in ``tests/test_pins.py`` counts them on
freshly built GDS and compares them with this table. The two landings of X
in etm_buf_2 at y = 1.295 and 1.665 µm lie under the met1 of a_n and cannot
be reached.

==========  ====  ===========  ========
cell        pin   track (µm)   landings
==========  ====  ===========  ========
etm_buf_2   A     0.24         4
etm_buf_2   X     1.68         6
etm_conb_1  HI    0.24         3
etm_conb_1  LO    1.20         2
etm_fa_1    A     0.24         4
etm_fa_1    B     5.52         4
etm_fa_1    CIN   18.48        4
etm_fa_1    COUT  11.28        6
etm_fa_1    SUM   16.56        6
etm_ha_1    A     0.24         4
etm_ha_1    B     10.32        4
etm_ha_1    COUT  8.40         6
etm_ha_1    COUT  8.88         3
etm_ha_1    SUM   6.48         1
etm_ha_1    SUM   7.44         6
etm_inv_1   A     0.24         4
etm_inv_1   Y     1.20         6
etm_inv_4   A     0.24         4
etm_inv_4   Y     1.20         7
etm_inv_4   Y     2.16         7
etm_inv_4   Y     3.12         7
etm_xor2_1  A     0.24         4
etm_xor2_1  B     8.40         4
etm_xor2_1  X     6.48         4
==========  ====  ===========  ========

The li1 of pin A reaches 0.03 µm left of its gate licon so that the landing
on the 0.24 µm track is whole. The licon itself stays 0.185 µm from the edge
(section 4.1).

``make pin-access`` routes a chain of eight etm_inv_1 with OpenROAD on the
sky130hs tracks, in rows of both orientations, and fails unless the mcon of
every via that reaches a signal pin lies inside the pin. With the present
pins all 16 signal pins pass. With a copy of the LEF that keeps the earlier
pin A (x from 0.185 to 0.355 µm) the router placed the same vias, and all
eight A cuts lay 0.030 µm outside the pin on the left.

Supply pins are the met1 rails, labelled VPWR and VGND on met1.label. Logic
cells label the nwell VPB (nwell.label, with an nwell.pin box under the VPWR
rail) and the substrate VNB (pwell.label, with a pwell.pin box under the VGND
rail). etm_tap_1 has VPWR and VGND only.

4.4 Antenna data
----------------

Every signal pin of the LEF carries the areas that the block's antenna
check needs, read from the connectivity of the layout. ANTENNAGATEAREA is
the area of poly over diffusion on the pin's net and ANTENNADIFFAREA the
area of source and drain diffusion on it, and each is written where it is
not zero. An input pin that reaches no gate, or an output pin that reaches
no diffusion, fails the build. For etm_inv_1 the gate area of A is (0.42 + 1.12) x 0.15 = 0.231 µm²
and the drain area of Y is (0.42 + 1.12) x 0.30 = 0.462 µm², where 0.30 µm
is licon.11 + licon.1 + licon.5 at their relaxed values.

4.5 Template check
------------------

``make check-template`` (``python -m etchmargin.templatecheck``) holds every
built cell to the values of section 2, exactly at the database unit, so a
shape one grid larger or smaller is a departure. The items and the way each
is compared are listed below. The implant layout is picked by the cell's
class, so a CORE WELLTAP cell must carry the swapped implants of section 4.2
and any other cell the logic implants.

=====================  ======================================================
item                   comparison
=====================  ======================================================
met1 rails             every met1 shape touching a rail equals the rail box
li1 rails              the 0.17 µm band is covered, nothing joined to it
                       reaches past its outer edge or the side edges, and at
                       each side edge the li1 is exactly the band
nwell, nsdm, psdm      each layer equals the template's shapes
areaid.standardc       one rectangle equal to the cell box
width                  a whole number of sites, equal to the spec, at most
                       28.5 µm unless the cell is CORE WELLTAP
signal pins            two or more landings (section 4.3)
devices                only nfet_01v8 and pfet_01v8 in the committed CDL
=====================  ======================================================

The npc band, the rail mcon stitches, the supply labels and the device bands
are not checked. A cut partly on a signal pin is refused when the LEF is
written (section 4.3), not by this check. A bump on the inner side of an li1 rail that reaches
neither side edge looks like a source strap and is not caught.

5 Runs
======

The template was confirmed on etm_inv_1 and etm_tap_1 by
``signoff run signoff/etchmargin.toml --only drc,lvs,lef,original,abutment,pex``
on 2026-12-19, where drc (Magic's full rules and the kit's KLayout deck, each
cell between two etm_tap_1), abutment (every pair in every flip, in rows that
share rails), lvs, lef, original and pex passed.
