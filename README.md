# apvet

apvet is a set of KLayout DRC, LVS and QA decks and a charge-injection study
for latch and clock cells in IHP SG13G2, together with the slice cells on which
they are proved. The cells are generated from Python: each generator writes one
Magic Tcl script, and Magic in batch writes the GDS, the `.mag` view and the LEF
abstract. The cells use the PDK's `CoreSite`, so they abut the PDK's own
standard cells in ordinary rows.

| cell | function | status |
|---|---|---|
| apvet_latchp_1 | positive-level D latch, Q+ = D.CLK + CLK'.Q | drawn, DRC, abutment, LVS, extraction, LEF, logic, Liberty and arcs clean in `signoff` at both corners; routed in slice_column; datasheet in `doc/datasheets/` |
| apvet_clkgate_1 | latch-based clock gate, GCLK = CLK . EN latched while CLK is low | as apvet_latchp_1 |
| apvet_clkmux2_1 | 2:1 clock mux, X = S ? A1 : A0 | as apvet_latchp_1; A0 and A1 driven by PDK cells within 5% or 2 ps of the Liberty at both corners in `signoff` |
| apvet_tap | NWell and substrate ties for the tapless row cells | drawn, DRC, abutment, LVS and LEF clean in `signoff`; at both ends of every row of slice_column |
| apvet_cmlbias | CML bias block: a 5-unit NMOS diode fed by IREF, giving VBN on the bias track | drawn, DRC, LVS, extraction and LEF clean in `signoff`; signed off by the bias bench at both corners; described in `doc/cml.rst` |
| apvet_cmllatch | MOS CML D latch with rppd loads, a 200 uA tail biased over VBN, sized for a least swing of 0.33 V | drawn, DRC, LVS, extraction, LEF and logic clean in `signoff` at both corners, on its own bias cell; every row of the cml benches met at both corners, and the swing rows at ss, 1.08 V, 125 C with rppd at bcs in pytest; described in `doc/cml.rst` |
| apvet_cmlrow | apvet_cmlbias and two apvet_cmllatch abutted, for sign-off of the junctions and the shared VBN track | merged from the blocks' GDS; DRC, LVS and logic clean in `signoff` at both corners |

The hardening deck, `apvet.harden`, finds the storage loops, keeper, tail and
bias nets of every cell from its layout and checks three rules. HARD.SN: two
storage nodes of one loop never have same-type diffusion closer than the
template's 1.00 um. HARD.GR: every keeper and tail device lies inside one closed
ptap ring tied to VSS. HARD.BR: a bias net never touches a rail shape of its own
layer, nor a template rail band on any layer. It runs on
`build/slice/slice.gds`, every template cell placed as the template lays out a
slice, and there the `harden_sn`, `harden_gr` and `harden_br` rows of `signoff`
must each read 0 findings.
`doc/hardening.rst` describes the deck and reports it on the PDK's latch and
clock-gate cells.

`block/` holds slice_column, a divide-by-four and 4:1 serialiser column that
uses every row cell, placed and routed by OpenROAD-flow-scripts on the PDK's
platform. Every other cell, deck, bench and planted fault of the plan is listed
in `signoff/pending` with the reason it is open. `doc/cells.rst` describes the
row cells, `doc/cml.rst` the CML sizing, bias and latch, `doc/slice_template.rst` the
template they are drawn on,
`doc/routed_block.rst` the block, `doc/hardening.rst` the hardening deck, and
`doc/design_review.rst` the review findings and how each is covered.

## Setting up

A fresh machine of the project's kind has the PDK under `$PDK_ROOT`, Magic,
Netgen, KLayout, ngspice, OpenROAD, Yosys, OpenROAD-flow-scripts under
`$FLOW_HOME` and the `signoff` command. Two commands do all the set-up and work:

    make signoff    # install the package, build every cell and the block, run sign-off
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
| `make cml` | `build/cml/ucox.toml`, the uCox and threshold of `benches/ucox.sp` at each corner, `build/cml/fingers.toml`, the data pair's finger search on `benches/steer.sp`, and `build/cml/cml_sizes.sp`, the CML sizes of `apvet.cml` as ngspice parameters for the benches |
| `make layout` | `build/tcl/CELL.tcl`, from `cells/CELL/layout.py` |
| `make draw` | `build/gds/CELL.gds`, `build/lef/CELL.lef`, `build/mag/CELL.mag`, one Magic process and run folder (`build/magic/CELL`) for each cell, and the GDS of each array cell (`apvet.cli array`), merged from the blocks' GDS |
| `make slice` | `build/slice/slice.gds`, the merged slice of `apvet.slice` |
| `make extract` | `build/extracted/CELL.spice`, from `signoff extract` |
| `make lib` | `build/lib/apvet_typ_1p20V_25C.lib` and `build/lib/apvet_slow_1p08V_125C.lib`, from `apvet.characterise`, one worker and run folder (`build/characterise/CORNER/CELL`) for each cell and corner |
| `make verilog` | `build/verilog/CELL.v`, the behavioural model with a specify block read from the typical Liberty |
| `make block` | `build/block/6_final.odb` and `build/block/6_final.gds`, slice_column through OpenROAD-flow-scripts, whose own folders are below `build/block` |
| `make datasheets` | `build/datasheets/CELL.png`, the layout picture drawn from the cell's GDS, and `build/datasheets/CELL.rst`, the datasheet page read from `lib/` |
| `make harden` | `build/harden/slice/harden.lyrdb` and `harden.txt`, the hardening deck on the merged slice; fails on a finding |
| `make harden-kit` | `build/harden/kit/`, the hardening deck on the PDK's latch and clock-gate cells, read in place |
| `make harden-time` | the wall times of the hardening deck and of the PDK's `run_drc.py` on the merged slice, and their ratio |
| `make kit-check` | `build/kit_check/kit_dlhq.out`, the PDK's sg13g2_dlhq_1 simulated at the datasheet's index point |
| `make setup-slew` | `build/setup_slew/setup_slew.out`, the setup experiment of `benches/setup_slew.sp` |

The committed views (`cells/CELL/CELL.tcl`, `lef/CELL.lef`, `lib/`,
`verilog/CELL.v`, `benches/ucox.toml`, `benches/fingers.toml`, `benches/cml_sizes.sp`
and the datasheet pages and pictures in `doc/datasheets/`) are copied from `build/`
by `make views`, which writes the datasheets again after it has copied `lib/`, and
regenerates the template page. The build never writes them, and CI fails when
`git status --porcelain` is not empty after `make`. The `rebuilt` check of
`signoff` compares each of them with the copy just built, the pictures byte for byte.

## Characterisation

`apvet.characterise` simulates the netlist that `signoff extract` writes, with
the PDK's corner libraries and one ngspice thread a run. Delays and slews are
7 x 7 tables in input slew (0.01 to 0.8 ns) and load (1 to 100 fF), measured
with straight-ramp inputs at the thresholds the Liberty header states (50% for
delay, 20% and 80% for slew). Setup and hold of D against the closing clock
edge are 5 x 5 tables in the clock's and the data's slew (0.01, 0.04, 0.12, 0.35
and 0.8 ns), because a slow data ramp needs more setup than a sharp one and
because three points interpolate up to 26 ps short between them. Setup is met
when Q settles at the new value, and hold while Q moves by less than 20% of its
swing. The minimum clock pulse width is the larger of the widths that capture a
1 and a 0. A pulse narrower than its ramps is a triangle whose edges keep the
slew's slope and cross 50% the width apart, so it peaks short of the rail. Every search is a bisection of at most 13 steps to 1 ps, seeded from
the grid points already found, and a bracket whose ends still do not pass and
fail after 4 widenings stops the run. The cell is then run at every value that
the tables interpolate halfway between grid points, raised by 5% or 2 ps, and a
failure there stops the run too, so a table may lie short between grid points
by no more than the 5% or 2 ps that signoff allows at a grid point. Leakage is an operating point of each state,
with the nodes of a transient that set the state up as nodesets.

The clock gate's setup and hold of EN against the rising clock, and its
shortest low clock pulse, are judged on GCLK after the clock rises. A stored 0
must keep GCLK below 20% of the supply. A stored 1 must bring GCLK through 50%
no more than 10% later than with EN long settled, and keep it above 80% once it
has got there, so no enable within the tables clips, delays or glitches a GCLK
pulse. Its clock axis has a sixth point at 0.2 ns, because at
the slow corner its hold bends between 0.12 and 0.35 ns of clock slew and five
points failed the halfway check there. The mux's arcs are measured at every
side state that lets them through, and each table entry is the slowest of them.
The S arcs are split by their `when` (A0 low and A1 high, S to X rising with S;
A0 high and A1 low, falling).

## Benchmarks

The hardening deck against the PDK's DRC deck on the same merged slice
(`build/slice/slice.gds`, seven placed cells), one after the other in one run
of `make harden-time` at commit 8140594, on a machine of 8 cores on which other
jobs were running. The PDK's deck runs as one process (`run_drc.py --mp=1
--no_density`), as the hardening deck does.

| deck | wall time |
|---|---|
| `apvet.harden` (extraction of six cells, storage loops, keeper and tail, HARD.SN, HARD.GR, HARD.BR, report and markers) | 1.49 s |
| `run_drc.py` (every rule of the PDK's deck but density; no violation) | 38.11 s |
| ratio | 0.039 |

## Continuous integration

`.ci/run` checks that the tools are on the machine, installs GNU time if it is
missing (the flow times its steps with it), installs the package, runs
`make`, then `signoff run signoff/apvet.toml`, then `make test`, prints each
stage's wall time and prints `signoff/pending`. It runs with an empty `HOME`.

Stage times of `.ci/run` on a clean clone of commit 2e95e3f, on a machine of
8 cores limited to 2 with `taskset -c 0,1`:

| stage | 2 cores |
|---|---|
| setup (pip) | 9 s |
| build (6 cells: Tcl, Magic, extraction; the uCox fit and the CML finger search; Liberty of apvet_latchp_1, apvet_clkgate_1 and apvet_clkmux2_1 at both corners; slice_column through the flow; the CML row; the merged slice; the datasheets) | 908 s |
| signoff run, whole, with four planted faults | 645 s |
| tests (725, and 4 listed misses) | 234 s |
| total | 1796 s |

At commit 7b0ce96, with a signoff run in another tree overlapping the first
five minutes, the stages took 13, 1375, 836 and 256 s (2480 s). Of the 285 s
that pytest took alone on 2 cores on that clone, 133 s was the PDK's DRC of
apvet_cmllatch beside the PDK's cells (`tests/test_cmllatch_layout.py`), and
the hardening deck's three test files took 51 s, six of their tests drawing
the latch through Magic.
At commit f0449ca the stages took 11, 1170, 736 and 216 s (2133 s).

The signoff run took 575 s at commit dbf9430. Most of the 161 s more is the
CML divider bench, whose search now takes up to 11 transients a corner for two
toggle rates where it took 7 for one; `signoff sim` of that bench alone, limited
to 2 cores, took 265 s at the typical corner and 258 s at the slow one on the
netlists of f0449ca.

Nearly all of the build is the characterisation, one worker a cell and corner.
At commit 066651c, whose build took 1232 s on 2 cores, the transients at the
typical and the slow corner numbered 1,218 and 1,234 for apvet_latchp_1, 1,361
and 1,390 for apvet_clkgate_1 and 337 each for apvet_clkmux2_1, as at commit
210f4fb, where the build took 856 s on 2 cores.
The flow of slice_column runs beside the characterisation, and alone took 84 s
on 2 cores at commit 210f4fb against the plan's budget of 6 minutes.
In `pytest --durations` on the same clone, limited to 2 cores, one run of the
PDK's DRC deck on both CML blocks between PDK cells took 121 s of the 221 s,
and the PDK's LVS extraction of three cells for the netlist tests, the three
side by side, 15 s.

The plan's budget for the whole signoff run on 2 cores is 30 minutes, and for
Magic layout and LEF of 11 cells 2 minutes.
