# etchmargin

etchmargin is a standard-cell library for SKY130 (sky130A) on 3.33 µm rows with a 0.48 µm site. Its central cells are complementary pass-transistor (CPL) adders built for yield: every spacing meets a relaxed rule table whose values are never below the kit's, and every diffusion terminal wide enough for two cuts carries two licon and two mcon. Each cell is generated in Python from `cells/CELL/spec.toml` and `cells/CELL/layout.py` with the project's own gdsfactory PCells, and its CDL is written from the spec, never from the layout. Cell names carry the prefix `etm_`.

## 1 Commands

Two commands do all set-up on a fresh machine. Each creates the virtual environment `.venv` on first use and installs the Python packages into it.

| command      | what it does |
|--------------|--------------|
| `make`       | builds every cell under `build/`: resolved rule table, GDS, CDL, LEF, extracted netlist, Liberty at every locked corner, Verilog |
| `make -j4 check` | builds, runs the tests (pytest), the pin-access runs and the library's own checks, routes the block, runs `signoff run signoff/etchmargin.toml` and prints `signoff/pending`; `-j` sets the number of parallel ngspice runs of the characterisation |

The library's own checks, which signoff does not make, are `make check-relaxed` (every rule of the relaxed table, on each cell, on abutted pairs and on pairs stacked on a shared rail), `make check-contacts` (two licon and two mcon wherever two fit) and `make check-template` (rails, tracks, wells, implants, areaid, width and devices); `make own-checks` runs all three. `make characterise` runs ngspice on the netlists that `signoff extract` writes and makes one Liberty file a corner in `build/lib/`, with as many parallel ngspice runs as make's `-j` gives (`make -j4 characterise`). `make datasheets` writes one page a cell under `build/datasheets/` from the committed views and the figures of the last signoff run, beside the kit's hd and hs cells of the same function, and `make datasheets-commit` copies the pages into `doc/datasheets/`. `make review-benches` runs the ngspice decks behind the figures of the design review. `make restore-decks` writes the restore proof decks under `benches/restore/` again from the cell specs, and `make hold-deck` does the same for the hold bench deck `benches/hold/hold.sp`. pytest fails while a committed deck differs from what its generator writes. `make block` takes the CSD multiplier of `block/csd_mult/` through the OpenROAD flow scripts on the project's own platform in `platform/etm/` and writes the routed `build/block/6_final.odb` and `.gds` that signoff's routed check reads; `make block-sim` runs its Icarus bench on the RTL, and `make block-compare` runs the same RTL on the kit's sky130hs platform. `make pin-access` places and routes a chain of eight etm_inv_1 with OpenROAD on the sky130hs tracks and fails unless every via cut that reaches a signal pin lies inside the pin, and `make block-access` judges the routed block in the same way before signoff runs. `make views` copies the built CDL, LEF, Liberty and Verilog into the committed folders `cdl/`, `lef/`, `lib/` and `verilog/`. CI never runs it, so a view left stale after a source change fails sign-off. `make mag` writes a Magic view of each cell under `build/mag/`.

Tests write only under pytest's temporary folders. A pytest session fails when it has added, changed or removed a path under `build/`, a tracked file, or an untracked or ignored path that `git status` lists. Python's `__pycache__` and `.pytest_cache` are not judged. The check keeps make from taking a file written by a test for a built one.

CI runs `.ci/run`, which installs the system and Python packages and then calls `make -j4 check`.

## 2 Tools

The project needs the tools below on `PATH`, and the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`).

| tool | use |
|------|-----|
| `signoff` | the library's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| Magic 8.3, Netgen, KLayout 0.30 | used by `signoff` for DRC, LVS and extraction; Magic also writes `build/mag/` |
| ngspice 45 | characterisation and benches |
| OpenSTA, Yosys | Liberty tests |
| Icarus Verilog | Verilog model tests |
| OpenROAD, ORFS | the pin-access run and the block flow, with the OpenROAD flow scripts and their sky130hs platform under `FLOW_HOME` (default `/opt/orfs/flow`) |
| Python 3.11 | the generator, in `.venv` |

`signoff` is configured in `signoff/etchmargin.toml`, which includes the locked limits file `signoff/etchmargin.limits.toml`. The verdict is `SIGNOFF OPEN` while `signoff/pending` lists items that are not met yet. That list is the one record of everything unmet or not built, and no release is made while it holds a row.

gdsfactory is pinned to 9.45.0, the newest release that installs on Python 3.11. The other packages named for the project (klayout, numpy, scipy, pytest, liberty-parser, jinja2) are installed from PyPI as they are.

## 3 Layout of the repository

| path | contents |
|------|----------|
| `etchmargin/` | the Python package: tech stage, rule table, PCells, spec reader, netlist, LEF, arcs, characteriser, Liberty, Verilog and Magic stages, pin-access judge, and the scripts of signoff's benches (hold, noise, side states) |
| `cells/CELL/` | `spec.toml` and `layout.py` of each cell |
| `rules/relaxed_rules.csv` | the relaxed rule table |
| `cdl/`, `lef/`, `lib/`, `verilog/` | committed views, compared with rebuilt ones by `signoff` |
| `benches/` | ngspice decks of the design review, the restore proof and the hold bench (with their generators) and the tie-cell power-up, and the characterisation cost benchmark |
| `flow/pin_access/` | the OpenROAD pin-access run |
| `platform/etm/` | the ORFS platform of the library |
| `block/csd_mult/` | the CSD multiplier block: RTL, Python reference, Icarus bench, ORFS configuration |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest files, with `cases/` for inputs the project writes, `fixtures/` for files taken from elsewhere and `faults/` for planted patches |
| `doc/` | template, rule table, characterisation, restore proof, hold bench, cells, block, datasheets and design review |
