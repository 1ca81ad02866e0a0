# etm ORFS platform

## 1 Design

The etm platform lets the OpenROAD flow scripts (ORFS) place and route blocks with the etm\_ cells. It follows the kit's sky130hs platform wherever the two libraries agree: the metal stack, the track pattern, the power grid, the RC tables and the KLayout layer map are the kit's. It differs in the site (`etm_core`, 0.48 by 3.33 µm), the technology LEF, the taps and the synthesis maps.

The technology LEF and one merged cell LEF are written under `build/platform/` by `python -m etchmargin.platform`, which `make platform` runs. The technology LEF is the sky130hs one with two changes. The `nwell` and `pwell` MASTERSLICE layers are added ahead of `li1`, so that OpenROAD keeps the VPB and VNB body pins of the cells. The least spacing of met1, mcon and via is raised to the relaxed rule table (section 4). The merged LEF holds the site and every LEF of `lef/`, the site first, so a new cell is picked up when its LEF is committed.

The final GDS is streamed by KLayout with the kit's LEF/DEF layer map (`libs.tech/klayout/tech/sky130A.map`), set as `GDS_LAYER_MAP`. Without it KLayout numbers the DEF layers itself (5/0, 7/0 and so on), and the GDS keeps the cells but loses every wire and via. The sky130hs platform of this ORFS installation sets no layer map, so its GDS has the same fault.

## 2 Files

The platform folder holds the files below.

| file | contents |
|------|----------|
| `config.mk` | ORFS variables of the platform |
| `make_tracks.tcl` | the sky130hs track pattern |
| `pdn.tcl` | met1 follow-pins and the sky130hs met4 and met5 straps |
| `tapcell.tcl` | `etm_tap_1` at a distance of 14.40 µm |
| `cells_adders_etm.v` | Yosys maps of `$alu` and `$fa` onto `etm_fa_1` and `etm_ha_1` |
| `cells_gates_etm.v` | Yosys map of the remaining inverters and XORs |
| `setRC.tcl` | the sky130hs wire and via parasitics |

## 3 Cells and roles

ORFS needs a cell for each role in the table below.

| role | cell |
|------|------|
| PLACE_SITE | `etm_core` |
| TAP_CELL_NAME | `etm_tap_1` |
| FILL_CELLS | `etm_fill_1` |
| TIEHI, TIELO | `etm_conb_1` (HI, LO) |
| MIN_BUF | `etm_buf_2` (A, X) |
| Liberty | `lib/etm_tt_025C_1v80.lib` (tt) |

The internal power tables of the etm Liberty are indexed by input_transition_time, as OpenSTA's power code requires, so ORFS reports its metrics and power and runs clock_tree_synthesis with no change. A first Liberty indexed them by input_net_transition, which OpenSTA refused with STA-0226 in every power calculation. The IR drop of the grid is analysed on met1 with the net voltages that sky130hs uses (VDD 1.8 V, VSS 0 V). For csd_mult with its spare group, `make block` reported a worst IR drop of 0.83 mV on VDD and 0.38 mV on VSS.

## 4 Routing

Signals route on met1 to met5 on the sky130hs tracks, listed below in µm.

| layer | direction | pitch | offset |
|-------|-----------|-------|--------|
| li1 | vertical | 0.48 | 0.24 |
| met1 | horizontal | 0.37 | 0.185 |
| met2 | vertical | 0.48 | 0.24 |
| met3 | horizontal | 0.74 | 0.37 |
| met4 | vertical | 0.96 | 0.48 |
| met5 | horizontal | 3.33 | 1.85 |

Routing keeps the relaxed rule table rather than the kit's spacing, so a routed block has the same margin against bridging as the cells. The values below are the ones given to the router.

| rule | kit (µm) | relaxed (µm) |
|------|----------|--------------|
| m1.2, met1 spacing | 0.14 | 0.17 |
| ct.2, mcon spacing | 0.19 | 0.21 |
| via.2, via spacing | 0.17 | 0.19 |

The relaxed met1 spacing costs no met1 track. A 0.14 µm wire on one track and the 0.26 µm met1 landing of a via1 (M1M2_PR) on the next are 0.07 + 0.17 + 0.13 = 0.37 µm apart centre to centre, which is exactly the met1 pitch. An mcon landing (L1M1_PR, 0.23 µm tall) leaves 0.015 µm to spare. Two vias on neighbouring met1 tracks never fit under the kit's spacing either (0.11 µm between landings), so the wider cut spacings take nothing away. The detailed route of csd_mult ended with zero violations under these values. The kit's rules are judged on the routed GDS by `signoff` (`[routed]`).

## 5 Power grid

The grid is the sky130hs one. Met1 follow-pins 0.48 µm wide run on the cell rails, and met4 straps (1.6 µm, pitch 27.14 µm) and met5 straps (1.6 µm, pitch 27.2 µm) are connected to them through the via stack. VPWR and VPB connect to VDD, VGND and VNB to VSS.

## 6 Taps

OpenROAD's `tapcell -distance D` puts a tap every 2D in a row and shifts the next row by D. The two rows that share a well therefore have a tap every D, and the farthest point from a tap is at a row end, D + 0.24 µm from the centre of the first tap. The latch-up distance of 15 µm gives D ≤ 14.76 µm, and the largest whole number of sites is 30, so D = 14.40 µm and the farthest point is 14.64 µm from a tap. Between the taps of one row 2D − 0.48 = 28.32 µm are free, which holds the widest cell (`etm_fa_1`, 18.72 µm). In the first and last rows tapcell halves the pitch, and the 13.92 µm left between their taps cannot hold `etm_fa_1`, so the placer keeps that cell out of those two rows. These positions were read from the placed csd_mult (taps at 16.80, 45.60 and 74.40 µm in one row and 31.20 and 60.00 µm in the next).

## 7 Synthesis

The library has no single-output AND, OR or NAND cell, so a block must reduce to full and half adders, inverters, XORs, buffers and ties. ABC cannot map onto such a library at all: it decomposes every netlist into AND gates and stops with "ABC failed with status B", even for a lone inverter. The platform keeps ABC out of the mapping as follows. Synth's own generic ABC pass is left out as well (`SYNTH_ARGS` holds `-noabc`), because it has no cell of this library to aim at and it reordered the XOR pair of an adder's top bit so that the late carry passed both gates.

1. `cells_adders_etm.v` joins synth's own techmap (`SYNTH_OPERATIONS_ARGS`). It turns each `$alu` into a ripple of one-bit `$fa` cells and each `$fa` into `etm_fa_1`, or into `etm_ha_1` where one input is a constant (with inverted inputs and outputs for a constant 1). Constant operand bits and constant carries are passed as literals, because techmap sees a constant only at a cell's own inputs.
   The top bit of an `$alu` takes its sum from two XORs, with the carry into the bit on the second, and its carry from an `$fa` beside them. The top carry is seldom read, and Yosys then removes that adder, which leaves two `etm_xor2_1` (36 sites, 0.28 to 0.33 ns from either input at tt) in place of an `etm_fa_1` (39 sites, 0.36 to 0.44 ns from CIN to SUM at tt). The delays are those of the cells' datasheets, section 4. An `$alu` whose top carry is read keeps the adder as well as the XORs.
2. `cells_gates_etm.v` maps the inverters and XORs that remain. ORFS runs it through `LATCH_MAP_FILE`, the last techmap before ABC (the library has no latch).
3. ABC then finds nothing to map. Any other gate that survives reaches ABC, and synthesis stops with the error above. Running ORFS synthesis on a one-line `a & b` module shows this.
4. After synthesis `python -m etchmargin.platform --cells NETLIST` fails unless every instance is `etm_fa_1`, `etm_ha_1`, `etm_inv_1`, `etm_xor2_1`, `etm_buf_2` or `etm_conb_1`.

A constant adder input that reaches a library adder as a tie cannot be folded after mapping, so RTL should add each term only to the bits above its shift, as the CSD multiplier block does (CSD multiplier block datasheet, section 3).
