# apvet

apvet is a set of KLayout DRC, LVS and QA decks and a charge-injection study
for latch and clock cells in IHP SG13G2, together with the slice cells on which
they are proved. The cells are generated from Python: each generator writes one
Magic Tcl script, and Magic in batch writes the GDS, the `.mag` view and the LEF
abstract. The cells use the PDK's `CoreSite`, so they abut the PDK's own
standard cells in ordinary rows.

| cell | function | status |
|---|---|---|
| apvet_latchp_1 | positive-level D latch, Q+ = D.CLK + CLK'.Q | drawn, DRC, abutment, LVS, extraction, LEF and logic clean in `signoff` |
| apvet_tap | NWell and substrate ties for the tapless row cells | drawn, DRC, abutment, LVS and LEF clean in `signoff` |

Every other cell, deck, bench and planted fault of the plan is listed in
`signoff/pending` with the reason it is open. `doc/cells.rst` describes the
cells, `doc/slice_template.rst` the template they are drawn on, and
`doc/design_review.rst` the review findings and how each is covered.

## Setting up

A fresh machine of the project's kind has the PDK under `$PDK_ROOT`, Magic,
Netgen, KLayout, ngspice and the `signoff` command. Two commands do all the
set-up and work:

    make signoff    # install the package, build every cell, run sign-off on them
    make test       # install the package and its test tools, run the tests

Both install the package with `pip install -e ".[test]"`, which brings pytest
from PyPI. Every other package the plan names (klayout, numpy, networkx) is
served as named.

## Sign-off

`signoff` is the sign-off tool that the project needs. It is a command of the
machine, not part of this repository. `signoff run signoff/apvet.toml` runs
every check on what `make` has just built. Only a run whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means every failing
check is a row of `signoff/pending`, so the work is not finished.

## Build

Every stage writes only below `build/`:

| target | writes |
|---|---|
| `make layout` | `build/tcl/CELL.tcl`, from `cells/CELL/layout.py` |
| `make draw` | `build/gds/CELL.gds`, `build/lef/CELL.lef`, `build/mag/CELL.mag`, one Magic process and run folder (`build/magic/CELL`) for each cell |
| `make extract` | `build/extracted/CELL.spice`, from `signoff extract` |
| `make setup-slew` | `build/setup_slew/setup_slew.out`, the setup experiment of `benches/setup_slew.sp` |

The committed views (`cells/CELL/CELL.tcl`, `lef/CELL.lef`) are copied from
`build/` by `make views`, and the template page is regenerated there too. The
build never writes them, and CI fails when `git status --porcelain` is not empty
after `make`.

## Continuous integration

`.ci/run` checks that the tools are on the machine, installs the package, runs
`make`, then `signoff run signoff/apvet.toml`, then `make test`, prints each
stage's wall time and prints `signoff/pending`. It runs with an empty `HOME`.

Stage times of `.ci/run` on clean clones of commit 2c97809, on a machine of
8 cores, once with all 8 and once limited to 2 with `taskset -c 0,1`:

| stage | 8 cores | 2 cores |
|---|---|---|
| setup (pip) | 10 s | 11 s |
| build (2 cells: Tcl, Magic, extraction) | 4 s | 5 s |
| signoff run, whole, with one planted fault | 40 s | 58 s |
| tests (with the pip step of `make test`) | 13 s | 11 s |
| total | 67 s | 85 s |

The plan's budget for the whole signoff run on 2 cores is 30 minutes, and for
Magic layout and LEF of 11 cells 2 minutes.
