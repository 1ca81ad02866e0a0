# Layout mutants of the first random draw

The cases in this folder are layout mutants of etm_inv_1 and etm_tap_1 that pass the library's sign-off although each one is a rule fault or a departure from the row template. They come from a draw of 48 random mutants of the built GDS of the two cells (seed 20261219), run through `signoff run signoff/etchmargin.toml --only drc,lvs,lef,abutment,pex,original`. Sign-off caught 32 of them. Ten of the 16 that passed are kept here, because the project's own checks, the relaxed-rule DRC deck and the template check, must catch them.

## 1 Cases

Every case moves or grows one shape by one 0.005 µm grid step, or deletes it. The rules are those of the relaxed rule table and the template items those of "Row template of the etm_ cells", section 2.

| case | cell | change | check that must fail it |
|------|------|--------|-------------------------|
| `nmos_diff_down`      | etm_inv_1 | NMOS diffusion moved 0.005 down, poly end cap 0.145 | relaxed DRC (poly.8) |
| `pmos_diff_right`     | etm_inv_1 | PMOS diffusion moved 0.005 right, licon enclosure 0.055 | relaxed DRC (licon.5) |
| `welltap_down`        | etm_tap_1 | well tap moved 0.005 down, nsdm enclosure 0.145 | relaxed DRC (n/psdm.5b) |
| `inv_areaid_gone`     | etm_inv_1 | areaid.standardc deleted | template |
| `tap_areaid_gone`     | etm_tap_1 | areaid.standardc deleted | template |
| `tap_rail_strip_gone` | etm_tap_1 | psdm strip along the VPWR rail (0, 3.14 to 0.48, 3.52) deleted | template |
| `inv_nsdm_over_split` | etm_inv_1 | nsdm grown 0.005 up across the implant split at 1.64 | template |
| `tap_nsdm_below_rail` | etm_tap_1 | nsdm strip grown 0.005 further below the VGND rail | template |
| `inv_areaid_short`    | etm_inv_1 | areaid.standardc shrunk 0.005 at the left edge | template |
| `tap_areaid_long`     | etm_tap_1 | areaid.standardc grown 0.005 below the cell box | template |

Each case stands in `signoff/pending` as `etm:mutant:NAME` until its check exists. From then on it is a test that must fail that check, and a case the check passes is a miss of the check. The template cases are tests of `tests/test_templatecheck.py` and the relaxed DRC cases tests of `tests/test_relaxed.py`, and each fails its check.

## 2 Case files

Each case is a folder holding `case.toml`. Its `[case]` table describes the mutant in the keys below.

| key | value |
|-----|-------|
| `cell`    | the cell whose built GDS is mutated |
| `summary` | the change, in words |
| `departs` | the rule or template item the mutant departs from |
| `check`   | `relaxed_drc` or `template`, the check that must fail it |
| `rule`    | the relaxed rule, for a `relaxed_drc` case only |

The change is given as data in one or more `[[edit]]` tables, applied in order. An edit selects the shapes of one layer, named as in the kit's layer map (`diff.drawing`, `areaid.standardc`), whose bounding box lies inside a window, so that a redraw that moves a shape inside its band keeps the selection. The keys are listed below, with lengths in µm.

| key | value |
|-----|-------|
| `layer`     | kit layer name |
| `window`    | `[x0, y0, x1, y1]`, edges included |
| `count`     | the number of shapes the window must hold |
| `operation` | `move`, `delete` or `grow` |
| `dx`, `dy`  | shift of a `move` |
| `edge`, `by` | edge (`left`, `bottom`, `right`, `top`) of a `grow`, moved outward by `by`, inward when negative |

The `[effect]` table is read by the tests only. It names a measure (`end_cap`, `enclosure`, `extent`, `count` or `area`), its inputs, and its value on the original and on the mutant.

The files under `faulty/` are case files with one fault each, which the script must refuse.

## 3 Making the mutants

The mutants are written from the project root by

    .venv/bin/python tests/cases/mutants/mutate.py tests/cases/mutants/*/case.toml

which reads `build/gds/CELL.gds` (written by `make layout`) and writes `build/mutants/CASE.gds`. For a single case, `--gds` and `--output` name another input and output. The script stops with a message and exit status 1 when a case file cannot be read or is incomplete, when the GDS, the cell or a layer is missing, when a layer name is not in the kit's layer map, when a window holds no shape or a number of shapes other than `count`, or when a change is off the database grid, changes nothing, grows a shape that is not a box or makes it vanish. A mutant is written whole after every edit has been applied, so a failure leaves no file and an earlier mutant of the same name untouched.

## 4 Tests

`tests/test_mutants.py` builds both cells into a temporary folder, makes every mutant from them, and measures the effect with KLayout regions on the original and on the mutant. It checks both values against `[effect]`, checks that grid measures differ by exactly one grid step, that a relaxed DRC mutant lies one grid step inside its relaxed rule while the original meets it, and that no layer other than the edited one changed. Every file under `faulty/`, a missing or unreadable GDS and a cell with instances must fail.
