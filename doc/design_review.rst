Design review
=============

Findings R1 to R10 are those of "Design review of the apvet plan", made before
any design work in three independent reads that saw only the requirements and
the plan.
A second review of the plan by reading alone gave four more cases (S1 to S4).
Each change of architecture made while building is reviewed the same way, by
one fresh reader who sees only the requirements and the change (findings A1
onwards).
Every row names the test or run that covers it.
A row whose part is not built yet names the test that will cover it, and its
part has a row in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R1
     - high
     - A CML latch dividing by two at the slow corner loses its state, because the
       off clock device leaks 10 to 18 uA against a keeper as wide as the pair.
     - Keeper twice the pair width, RL 1.65 kohm, clock kept at the data level.
     - Built with apvet_cmllatch. The rows ``cmllatch_hold_swing``,
       ``cmllatch_hold_margin`` and ``cmllatch_divide_50mhz`` pass at both
       corners on the extracted netlists in ``signoff run signoff/apvet.toml``
       (``benches/cmllatch.sp``, ``benches/cmllatch_divider.sp``); at the slow
       corner the hold swing reads 0.446 V and the hold margin 51.3 uA with
       the loads and pair of the one-swing change (W1).
       ``tests/test_cmllatch_bench.py`` fails a hold sweep that ends before the
       flip and a divider with both latches on one clock phase.
   * - R2
     - high
     - The keep-alive latch as first planned draws 240 uA and holds only 0.24 V.
     - Same total current as the plain latch, 0.8 IEE clock tail and two 0.1 IEE
       keep-alive sources, RL 1.875 kohm.
     - cml bench rows for apvet_cmllatchka. Not built
       (``plan:cells:apvet_cmllatchka``).
   * - R3
     - high
     - Charge injection with undefined states gives false unconfirmed counts or
       hides a critical charge, and CML clock nodes were held by ideal sources.
     - Case table per node kind, real drivers on every input, a 0 fC run that must
       hold and a 100 fC bracket.
     - pytest on the extracted sg13g2_dlhq_1. Not built (``plan:benches:inject``).
   * - R4
     - medium
     - HARD.BR in plan view flags every correct CML block, because VBN must cross
       the guard ring's Metal1.
     - Same-layer touch with VDD or VSS shapes, and plan view against the rail
       bands only.
     - pytest cases of a crossing strap, a strap on VDD and one 0.005 um clear.
       Not built (``plan:decks:harden``).
   * - R5
     - medium
     - A fault that moves a drain by one grid step fires only if the clean pair sits
       at exactly 1.000 um.
     - The generator's storage_spacing sets the closest pair exactly. The fault
       sets it to 0.995 um and the near miss to 1.005 um.
     - Built in apvet_latchp_1: the spacing is the diffusion length between
       ``store_n`` and ``store`` in both rows. ``tests/test_latch_layout.py``
       checks that 0.995 and 1.005 um draw, that only coordinates right of the
       ``store`` gate move, and that the drawable range is 0.95 to 1.03 um. The
       fault ``storage_pair_inside`` sets it to 0.995 um and fails
       ``spec:harden_sn`` in ``signoff run signoff/apvet.toml``.
       ``tests/test_harden.py`` draws 1.005 um through Magic (no finding) and
       the patched copy, on which the deck reports the 0.995 um that the patch
       sets.
   * - R6
     - high
     - Magic writes rppd without EXTBlock, so the PDK's KLayout LVS sees no
       resistor.
     - ``apvet.magic`` adds EXTBlock over every rppd body after the GDS is
       written.
     - Built (``apvet.magic.add_extblock``, EXTBlock 0.18 um round each
       rppd's body and heads). ``tests/test_cmllatch_layout.py`` runs the
       PDK's LVS extraction on apvet_cmllatch and finds the two rppd, 0.5 x
       2.975 um, from VDD to Q and to QB, runs the PDK's whole LVS against the
       CDL with the loads written as R elements (it matches), checks the cover
       on the written GDS, and adds EXTBlock to a resistor drawn without it.
       signoff's lvs of apvet_cmllatch and apvet_cmlrow passes.
   * - R7
     - medium
     - A gate-to-drain graph finds no storage loop in the PDK's latches.
     - Channel-connected groups as nodes, and a sequential cell with no loop is an
       error.
     - Built (``apvet.graph``). ``tests/test_graph.py`` finds {qint, qint_b}
       in sg13g2_dlhq_1, sg13g2_dllr_1 and sg13g2_dlhr_1, {int_GATE, net1} in
       sg13g2_lgcp_1 and {int_GATE, net6} in sg13g2_slgcp_1, shows that a
       gate-to-drain graph of a clocked latch has no cycle, and fails a copy of
       sg13g2_dlhq_1 with its feedback contacts cut as a sequential cell with
       no loop.
   * - R8
     - medium
     - A build that writes the committed views compares each view with itself.
     - Every stage writes below ``build/`` and ``make views`` copies.
     - Built. ``.ci/run`` fails when ``git status --porcelain`` is not empty after
       ``make``, and ``[[rebuilt]]`` compares ``lef/`` and the cells' Tcl with the
       build (passes in ``signoff run signoff/apvet.toml``).
   * - R9
     - high
     - The CI budget was exceeded on paper by two-dimensional constraint tables,
       injection with a halved-charge replay and abutment runs.
     - Stage budgets for 2 cores and CI printing each stage's time.
     - Built. ``.ci/run`` prints stage times; the README gives the times of a
       clean-clone run limited to 2 cores. S1 below changes the constraint tables
       again, at 9 points a table.
   * - R10
     - medium
     - uCox taken from the peak slope oversizes the pair and the tail.
     - uCox at the pair's current density, 99% steering at 0.8 of the swing, mirror
       read over 0.30 to 0.50 V.
     - Built with the CML sizing: ``benches/ucox.sp`` fits uCox at 13 to 26
       uA/um, and the bias rows pass at both corners in ``signoff run``. The
       steer row, unmet at 0.8 of a 0.25 V swing (C6), now steers 99% with
       vo = 0.33 V across the pair (W1 to W5), and the latch meets every cml
       row at that swing.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - S1
     - high
     - Setup and hold tabulated against the clock's transition alone pass a latch
       fed by a slow data edge that it does not capture.
     - Setup and hold, and recovery and removal, are 3 x 3 tables in the data (or
       reset) transition and the clock's transition.
     - The case holds in simulation (``make setup-slew``, apvet_latchp_1 extracted,
       typical corner, 5 fF on Q, 20 ps steps): with a 20 ps data ramp D must
       arrive 80 to 100 ps (rising) and 60 to 80 ps (falling) before CLK falls,
       and with a 1 ns ramp 240 to 260 ps and 200 to 220 ps, about 150 ps more.
       The case's own estimate, a tenth of the ramp between the 50% point and a
       switching point at 0.40 VDD, gives 100 ps. Built as 5 x 5 tables (L1
       below). signoff's arcs check passes a point of each table at both
       corners, and ``tests/test_characterise.py`` covers the searches.
   * - S2
     - medium
     - A two-row CML block has a bias track in each row, and joining them crosses
       the VDD rail band that HARD.BR forbids, so a latch abutted to the bias cell
       on the other track has floating tail gates.
     - One VBN track a block, at y = 1.89 um from edge to edge, with every device
       whose gate is VBN in the lower row (``bias_track.per_block`` in the
       template, and A10 below). The pitch deck checks the track's layer, centre
       line and length.
     - Built in apvet_cmlbias and apvet_cmllatch. ``tests/test_cmllatch_layout.py``
       finds one Metal3 shape, the track, all 40 VBN gates in the lower row,
       and no VBN shape on or touching VDD or VSS. signoff's drc, lvs and logic
       of apvet_cmlrow, the bias cell and two latches abutted on one track,
       pass at both corners. The pitch deck's cases are not built
       (``plan:decks:pitch``).
   * - S3
     - high
     - An injection bench that delivers almost no charge reports every case as
       above range, never runs the ladder, and passes with unconfirmed = 0.
     - Every above-range case also runs the ladder's own pulse, with its charge
       check, at 100 fC, and a flip there counts as unconfirmed.
     - Found by reading. The halved-charge fault and a planted unit error must
       both fail. Not built (``plan:benches:inject``).
   * - S4
     - medium
     - A strike on the clock gate's NAND2 output sends a false pulse out of GCLK
       without flipping the stored enable, so it is never counted.
     - Strikes on the NAND2 output and on GCLK, and any false crossing of 50% of
       VDD on GCLK counts as a flip in every case.
     - Found by reading. Not built (``plan:cells:apvet_clkgate_1``,
       ``plan:benches:inject``).

Changes made while building
---------------------------

The changes below were reviewed by one fresh reader who saw the plan, its first
review and a description of each change, and who ran the PDK's DRC decks and
ngspice on copies of the generators.

Devices are drawn with apvet.magic's own device rows (Magic's diffusion and poly
paint, with contacts placed by the generator) and not with the PDK's Magic
device generators.
The generators draw every device with a contact on each side, so a series stack
pays a contacted node between every pair of gates, and the two clocked inverters
could not share one diffusion with uncontacted series nodes.
The reader measured the diffusion gap between ``store_n`` and ``store`` on the
built GDS at 1.000 um by default and exactly 0.95, 0.995 and 1.005 um at those
settings, and noted that separately drawn diffusions could also be placed at any
spacing of 0.21 um or more.
The other changes are pSD handled as a template band (B), LEF class, site and
symmetry written by Magic and checked by ``apvet.views.lef`` (C), the tap cell's
ties under the rails (D), and the rules taken from S1 to S4 (E to H).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - A1
     - high
     - A row cell without pSD under its VSS rail leaves the rail pSD of
       sg13g2_fill_1 placed between two such cells as an island of 0.223 um2,
       under pSD.k. The PDK's DRC deck on a row of apvet_latchp_1, sg13g2_fill_1,
       apvet_latchp_1 gives one pSD.k without the strip and none with it.
     - Every row cell carries a pSD strip under the VSS rail, the full cell width
       and 0.18 um each side of the rail centre (``psd.rail_half``), as the PDK's
       cells do.
     - Fixed. ``tests/test_magic.py`` checks that ``finish_gds`` adds the strip.
       signoff's abutment check, with the PDK's nand2, dfrbpq, dlhq and fill
       cells as neighbours (``library.abuts``), fails a build without the strip
       on pSD.k. That build is the fault ``no_rail_psd``
       (``tests/faults/no_rail_psd.patch``), which every signoff run plants.
   * - A2
     - medium
     - With the pSD band from 1.94 um and PMOS Activ ending at 3.30 um, a row PMOS
       wider than 1.06 um puts its gate less than 0.30 um inside the band
       (pSD.i), while the plan allows 1.12 um and the clock gate's and clock mux's
       PDK references use it.
     - The template's band stays as the plan gives it, so a row PMOS is at most
       1.06 um wide, and generators refuse a PMOS that leaves the band
       (``apvet.magic.pmos_fits``).
     - Fixed in the latch generator. ``tests/test_magic.py`` tests the limit one
       grid step each side. The clock cells' rows note the limit.
   * - A3
     - medium
     - A two-row block with LEF symmetry X can be placed mirrored, which moves its
       single bias track to the upper row and leaves VBN open between blocks.
     - Blocks are written with SYMMETRY Y, and ``apvet.views.lef`` requires X Y
       for a row cell and Y for a block.
     - The check is built and tested on the row side
       (``tests/test_lef.py``). The block side is tested with the first CML
       block (``plan:cells:apvet_cmllatch``).
   * - A4
     - medium
     - Two-dimensional 3 x 3 constraint tables take about 4,790 runs, 16 min on
       2 cores against the Liberty line of 14 min.
     - Recount the Liberty budget, or seed each search from its neighbouring
       grid point.
     - The CI stage timer. Open (``plan:budget:liberty``, L5 below).
   * - A5
     - low
     - A storage spacing above 1.03 um pushes the output inverter's supply
       contact within 0.11 um of its gate (Cnt.f), and the generator drew it.
     - The generator refuses it.
     - Fixed. ``tests/test_latch_layout.py`` draws 1.03 um and refuses 1.035 um.
   * - A6
     - low
     - A 100 fC PWL sampled every 5 ps and cut at 250 to 400 ps delivers 0.9 to
       1.6% too little charge, so a 1% charge check would call sound cases
       unconfirmed.
     - The ladder's PWL is sampled at 2 ps or finer to 400 ps after the strike.
     - Not built (``plan:benches:inject``).
   * - A7
     - low
     - The critical charge of a strike on GCLK depends on the load on GCLK
       (sg13g2_lgcp_1 at the typical corner: 19.9 fC at no load, 38.5 fC at
       20 fF).
     - The load on every output is stated, and GCLK strikes are reported in rows
       of their own.
     - Not built (``plan:benches:inject``).
   * - A8
     - low
     - The PDK's KLayout LVS recognises ntap1 and ptap1 only with the ``well``
       and ``sub!`` texts and the Substrate marker, which apvet_tap lacks.
     - The taps deck adds them to its own copy of the cell.
     - Read from the PDK's LVS rules, not run. Not built (``plan:decks:taps``).
   * - A9
     - low
     - The template pins blocks on Metal2 while the bias track is on Metal3, so a
       VBN pin on the track fails the LEF check.
     - The template names VBN's pin layer.
     - Built with apvet_cmlbias. ``bias_track.pin`` in the template names the
       bias track as VBN's pin, and ``apvet.views.lef`` wants a block's VBN on
       Metal3 and its other signal pins on Metal2 (``tests/test_lef.py``,
       signoff's lef check of apvet_cmlbias).
   * - A10
     - low
     - The keep-alive latch's two always-on sources are gated by VBN but are not
       tail devices, so "every tail device in the lower row" leaves them free
       to sit in the upper row, where VBN would cross the VDD rail band.
     - Every device whose gate is VBN is placed in the lower row (the template's
       comment on ``bias_track``).
     - HARD.BR on apvet_cmllatchka. Not built
       (``plan:cells:apvet_cmllatchka``).

Checked by the same reader and found to hold: the latch alone shows only the
latch-up findings of a tapless cell; mixed rows of the latch with sg13g2_inv_1,
sg13g2_decap_4, sg13g2_dlhq_1, sg13g2_fill_1 and apvet_tap, flipped sideways and
mirrored, show no pSD finding besides A1; the LEF sizes, site, symmetry and pin
tracks are as the template gives them; the tap's contacts lie on the PDK's
0.24 um + 0.48 um k pattern and clear latch-up in rows; the PDK's own Liberty
uses two-dimensional constraint tables, which OpenSTA reads; the single bias
track at 1.79 to 1.99 um clears every rail band and is the Metal3 minimum width.
The reader did not run the PDK's LVS on the tap, the flow, ``make`` or
``signoff``.

Changes made for the timing views
---------------------------------

The characteriser changes the plan in four places, and each was reviewed by one
fresh reader who saw the requirements and the change.
The reader ran the characteriser's own searches at points off the grid, and the
latch at the values that the tables interpolate there, on copies of the
extracted netlist at both corners.

The changes are these.
``apvet.characterise`` keeps one worker and one run folder for each cell and
corner, but the worker runs ngspice many times in sequence (one batch of every
fixed transient, a leakage transient and operating point, then one batch for
each bisection step of every search of the cell and corner), and Python judges
each step from the waveforms.
Setup is met when Q settles at the new value, hold while Q moves by less than
20% of its swing, and the minimum pulse width is the larger of the widths that
capture a 1 and a 0.
Leakage is an operating point of each state, with the final voltages of the
transient that set the state up as nodesets.
The plan's 3 x 3 setup and hold tables became 5 x 5 after the first finding
below, and the searches are seeded from their neighbours to pay for it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - L1
     - high
     - Setup grows ever more slowly with the slews, so a 3 x 3 table on 0.01,
       0.1 and 0.8 ns interpolates up to 26 ps short between points (D rising,
       CLK 0.4 ns, D 0.4 ns, typical corner: 313 ps against 339 ps). At the
       interpolated value the latch did not capture D at either corner.
     - 5 x 5 tables on 0.01, 0.04, 0.12, 0.35 and 0.8 ns, and a check in the
       characteriser that runs the cell at every value interpolated halfway
       between grid points, raised by 5% or 2 ps, and fails when the cell does
       not work there.
     - Fixed. ``tests/test_characterise.py`` refuses a setup that levels off
       between two points and takes one that is linear. A 4 x 4 grid on 0.01,
       0.1, 0.3 and 0.8 ns failed the check at one point (hold, D falling,
       CLK 0.055 ns), because hold with D falling has a hump in the clock's slew.
   * - L2
     - medium
     - Hold with D falling has a hump in the clock's slew (-47.4, -42.6 and
       -47.6 ps at 0.1, 0.4 and 0.8 ns), which three points miss by up to
       9.5 ps.
     - As L1.
     - As L1.
   * - L3
     - medium
     - The pulse-width table stopped at 0.2 ns while max_transition is 0.8 ns.
       At 0.8 ns the true width is 398 ps (typical) and 555 ps (slow), and a
       tool holding the last value uses 208 or 281 ps.
     - The width table uses the constraint grid, up to 0.8 ns.
     - Fixed. Covered by the between-points check.
   * - L4
     - medium
     - Setup is judged on Q's final value alone, so close to the setup limit
       the delay from D to Q is longer than the D to Q table (typical corner,
       CLK 0.8 ns, D 0.01 ns: 250 ps against 105 ps). With a sharp clock the
       push-out is under 1 ps.
     - Kept. The PDK's own latch tables show the same single capture boundary
       (setup and hold of nearly equal size and opposite sign), and a push-out
       criterion would make the table larger than the point at which signoff
       finds the cell disturbed. The push-out is a known limit of the tables.
     - Not covered by a test.
   * - L5
     - medium
     - The Liberty stage runs over the plan's budget. The five timed row cells
       at about 4 min each (3 x 3) would take about 19 min on 2 cores against
       14 to 16 min, before the 5 x 5 tables.
     - Searches seeded from the neighbouring points on anti-diagonals, with a
       bracket that widens at most 4 times.
     - Open (``plan:budget:liberty``). ``tests/test_characterise.py`` covers the
       seeds and the widening one step each side of its limit.
   * - L6
     - low
     - Hold is set by a glitch of 20% of the swing, while signoff finds the cell
       disturbed 30% short of it. At some points the latch then keeps its value
       with only a glitch.
     - Kept, on the cautious side for timing tools. signoff's arcs check passes
       at both corners.
     - ``signoff run signoff/apvet.toml``, check arcs.
   * - L7
     - low
     - The CLK capacitance, the geometric mean over every edge, lies below every
       edge that does not switch Q.
     - Kept. The figure lies within signoff's factor of 1.35 at both corners.
     - ``signoff run signoff/apvet.toml``, check arcs.
   * - L8
     - low
     - The D pin's energy with CLK low is a small difference of about -1.34 fJ
       rising and +1.35 to 1.38 fJ falling, and its sum depends on how long the
       series nodes are left to settle.
     - The quiet time after a passive edge went from 0.5 ns to 1.5 ns, which
       moved the typical sum from 0.009 fJ to 0.034 fJ against signoff's
       0.052 fJ.
     - Known limit. signoff passes it at both corners.
   * - L9
     - low
     - Any edit to ``signoff/apvet.toml`` or to a module of the package redid the
       extraction and so the whole characterisation.
     - The layout rules depend on the layout modules alone, and an extracted
       netlist that signoff rewrites unchanged keeps its old time.
     - Fixed in the Makefile. Not covered by a test.

Checked by the reader and found to hold: every leakage state lands in the
intended state; the model sections and netlist equal signoff's own; ngspice
runs on one thread; a bracket that 13 steps cannot close is refused; no limit
is a time; a pulse narrower than its ramp crosses 50% its width apart; at 5%
above every grid value the cell works and at 30% short every setup and width
fails; D's slew moves setup by 214 ps (typical) and 275 ps (slow) at a sharp
clock, which is why the tables are two-dimensional.

The 5 x 5 grids, the seeded searches, the between-points check and the Makefile
change were then reviewed by a second fresh reader, who ran wide-bracket
searches at 17 points off the grid and at 24 grid points, and swept pass and
fail across whole brackets.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - L10
     - medium
     - The between-points check allows the 5% or 2 ps that signoff allows a
       grid point, and the tables use it. Setup with D rising, CLK 0.575 ns and
       D 0.575 ns (typical): 406.3 ps in the table, 412.9 ps simulated. Of the
       224 values the check visits, 53 fail at 1 ps above the interpolation.
       Off the grid, setup with D rising is 2.7 to 6.6 ps optimistic
       everywhere.
     - Kept. The margin is signoff's own arc error limit (5% or 2 ps), and a
       tighter one would need more grid points or grid values raised past the
       point that signoff finds 30% short.
     - Known limit, not covered by a test.
   * - L11
     - low
     - Only midpoints are checked, so a bend between them can hide about twice
       the optimism that the midpoint shows. On this latch the reader's scans
       found no sharper bend than 1.8 ps.
     - Kept.
     - Known limit, not covered by a test.
   * - L12
     - low
     - A netlist that kept its old time stayed older than its GDS, so every
       later ``make`` extracted again.
     - The extraction writes a stamp, and the netlist depends on the stamp.
     - Fixed in the Makefile. Not covered by a test.
   * - L13
     - low
     - A copy of the netlist left behind by a failed extraction could match a
       later one and keep a Liberty built from another netlist.
     - The extraction removes any such copy before it starts.
     - Fixed in the Makefile. Not covered by a test.

The second reader also found that the seeded searches reach the same boundary
as wide ones within 0.7 ps at 24 grid points, that pass and fail change once
across every bracket swept (so the hold criterion gives one boundary), that the
check runs the same stimulus and criterion as the searches, that it refuses the
earlier 3 x 3 tables at 15 of 68 midpoints, and that the typical Liberty is
reproduced byte for byte from the committed code.

Clock cells
-----------

The clock gate's and the clock mux's timing recipes (the clock gate's setup,
hold and pulse width judged on GCLK, its 6 x 5 constraint grid, and the mux's
arcs taken at the slowest side state) were reviewed by one fresh reader, who
ran the characteriser's own stimuli on the extracted netlists and read the
Liberty into OpenSTA and Yosys.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - G1
     - high
     - Setup of a rising EN and hold of a falling EN were found where the latch
       stops taking the 1, so the GCLK edge that the enable lets through came
       late by far more than the CLK to GCLK table (typical, sharp edges: 164.7
       ps at 5% above the setup, against 55.4 ps with EN settled). A timing
       tool would accept the enable and see no late clock. The window between
       setup and hold was 0.6 ps, against about 38 ps in sg13g2_lgcp_1.
     - A stored 1 must also bring GCLK through 50% no more than 10% later than
       with EN long settled, measured at the same clock slew before the
       searches.
     - ``tests/test_characterise.py`` (an edge just inside and just past 10%,
       and a missing settled delay). ``signoff run signoff/apvet.toml``, check
       arcs.
   * - G2
     - medium
     - The shortest low pulse of CLK that takes a 1 was judged on the final
       level alone, with the same late GCLK edge (88.3 ps pulse, 235.8 ps to
       GCLK against 55.4 ps).
     - The same 10% bound on the GCLK edge after the pulse.
     - As G1.
   * - G3
     - low
     - The CLK to GCLK fall was measured with EN high, while EN dropped during
       the high phase makes GCLK fall up to 2.6 ps later (slow corner, 0.1 ns,
       50 fF).
     - The fall is also measured after EN has dropped, and the table takes the
       later of the two.
     - ``tests/test_characterise.py``, on sg13g2_lgcp_1.
   * - G4
     - low
     - A0 and A1 to X part by 5.4% (typical) and 5.6% (slow) at 0.01 ns and 1
       fF, against under 3% at the middle point. A1's pin and gate pad lie
       beside the wiring of ``mux_n`` (0.22 fF in the extraction, against under
       0.01 fF for A0). With the wiring's capacitance taken out, the devices
       alone still part the two paths by up to 2.8%.
     - Kept. The limit is set at the middle point (0.1 ns, 12 fF), where the
       typical Liberty gives 2.1%.
     - ``tests/test_skew.py``: the middle point passes, and the fastest point is
       a listed miss.
   * - G5
     - high
     - Driven by sg13g2_inv_1, the transmission-gate mux ran 14% past its
       tables, and a clock path 10% past the Liberty's sum.
     - A0 and A1 drive the gates of two clocked inverters.
     - Rows ``clkmux_driven``, ``clkmux_path``; reviewed by one fresh reader.

The reader also found that the Liberty of both cells reads into OpenSTA and
Yosys without a warning, that every state in which X depends on S has an S
arc, that the A0 and A1 arcs differ by under 0.03 ps between their side states,
and that the 6 x 5 grid passes 96 extra probes at 5% above the table between
0.13 and 0.33 ns of clock slew at the slow corner.

Routed block
------------

The routed block (``block/``, its tapcell and PDN scripts, the tapcell tests,
and the widened input pins of the row cells) was reviewed by one fresh reader,
who simulated slice_column with the cells' Verilog models, timed the routed
netlist with its parasitics in OpenSTA at both corners, ran the tapcell script
on a floorplan with a macro, and ran the PDK's ``run_drc.py`` and
``run_lvs.py`` on the block's GDS. The reader did not run ``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - B1
     - medium
     - The tapcell tests built rows of half-site widths, which the floorplan
       rounded, so the boundary case was never placed. A copy of the script
       without its one-site margin passed every test and left a gap of 30.24 um
       in a row of 127 sites.
     - Rows of every width from 2 to 450 sites in one OpenROAD run, and rows of
       63 and 65 sites, either side of one pitch.
     - ``tests/test_tapcell.py``. The copy without the margin fails the sweep.
   * - B2
     - medium
     - The PDK's ``run_lvs.py`` on the block's GDS and a netlist written from
       ``6_final.v`` matched only with ``--ignore_top_ports_mismatch`` in flat
       mode, where the layout had extra top-level pins named after cell pins
       (A, CLK, X and D, Q). In deep mode
       the row cells did not match, because their bodies are tied only through
       apvet_tap.
     - Kept. The block's LVS is signoff's ``routed`` check, which compares the
       bodies of the transistors across the whole block.
     - ``signoff run signoff/apvet.toml``, check routed.
   * - B3
     - low
     - Only the typical corner was timed, because the flow reads the slow
       Liberty only when ``CORNERS`` is set.
     - ``CORNERS = typ slow`` in ``block/config.mk``. There is no fast Liberty,
       so hold is timed at the typical corner only.
     - ``make block``, the flow's final timing report.
   * - B4
     - low
     - The SDC gave the ports no driver or load and the clock no uncertainty,
       so the input slew fell below the Liberty's first index.
     - Inputs driven by sg13g2_buf_2, outputs loaded with 10 fF, 50 ps of
       clock uncertainty.
     - As B3.
   * - B5
     - low
     - The column has no reset, so the first bit after power-up is arbitrary.
       The counter starts itself, since all four of its states are in its cycle.
     - Kept, and stated in ``doc/routed_block.rst`` with DIV4 as the frame
       marker. A reset waits for apvet_latchpr_1.
     - ``tests/test_block_function.py``, from every start state.
   * - B6
     - low
     - The PDN comment said that Metal2 to Metal5 stay free, while a via stack
       lands at each of the six crossings of rail and strap. A core under about
       16 um wide would lose its VDD strap and pin.
     - Comment corrected. A lost supply pin fails signoff's LVS of the block.
     - ``signoff run signoff/apvet.toml``, check routed.
   * - B7
     - low
     - The flow's threads followed the machine's core count, so the 8-core run
       said nothing of the 2-core budget.
     - The flow is timed under ``taskset -c 0,1``, where it takes 2 threads.
     - ``doc/routed_block.rst``, flow time.

The reader also found that slice_column serialises D[0] to D[3] in order with
DIV4 at a quarter of the clock, that every apvet instance survives the flow
(the resizer swaps only cells of one footprint, and the row cells have none),
that only sg13g2_fill_1 and sg13g2_fill_2 fill the rows, and that the row
cells in ``6_final.gds`` equal those in ``build/gds``.

CML sizing and bias
-------------------

The CML sizing and the bias block changed the plan in five places: uCox is
fitted on fingers of the width that the cells draw and every device is a whole
number of them, the bias block takes VBN from its diode through a series
device so that IREF and VBN are two nets, a CML block's NWell is a band about
its middle VDD rail, the template names VBN's pin, and the steer row is left
unmet.
One fresh reader reviewed them with the plan, its first review, the reference
chapter and the issue.
The reader reran ``benches/ucox.sp`` and ``benches/steer.sp``, compared the
extracted bias block with a plain diode in ngspice (impedance, a step on one
tail's drain, start-up with eight tails, clocked latches), and ran the PDK's
``run_drc.py`` on the block between PDK cells.
The reader did not run ``signoff``.
The block as first reviewed had a 77 fF NMOS capacitor on VBN behind a
0.42 um by 0.5 um series device, and its guard ring 0.48 um from its sides.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - C1
     - medium
     - The guard ring breaks NW.f beside sg13g2_dlhq_1, whose NWell reaches
       0.30 um past its side, against the template's 0.24 um. The PDK's DRC of
       the block between sg13g2_dlhq_1 and sg13g2_inv_1 gives one NW.f.
     - The ring keeps 0.30 um plus NW.f (0.54 um) from each side edge
       (``NEIGHBOUR_NWELL_REACH`` in ``apvet.magic``).
     - Fixed. ``tests/test_cmlbias_layout.py`` reads every PDK cell and fails if
       one reaches further, and runs the PDK's ``run_drc.py`` on the block
       between sg13g2_dlhq_1 and sg13g2_slgcp_1 in both rows and flipped. With
       the old 0.24 um the same assembly gives NW.f and pSD.b (run by hand).
   * - C2
     - medium
     - The series device and capacitor made VBN softer and gave nothing back:
       8.8 and 18.5 kohm at 1 MHz (typ, slow) against 1.4 and 1.8 kohm for a
       plain diode, 141 ns to settle within 1% at start-up with eight tails
       (plain 17 ns), and the same ripple under clocking, because one block's
       tail gates (195 fF) swamp the 77 fF capacitor.
     - The capacitor is dropped, and the series device is a strap of eight
       1.0 um fingers at L = 0.13 um, 0.26 kohm (typical) and 0.61 kohm (slow)
       in an operating point of the strap alone, so it only keeps IREF and VBN
       apart.
     - Fixed. The stretch row ``bias_start`` prints how far VBN still lies below
       its final value 20 ns after IREF turns on with eight tails on the track.
       The bias rows pass at both corners.
   * - C3
     - medium
     - ``doc/cml.rst`` was missing.
     - The page is written.
     - Fixed.
   * - C4
     - low
     - The bias generator drew two fingers a unit whatever ``apvet.cml``
       computed, so a slower model that rounds the unit to three fingers would
       draw a diode unlike the tail.
     - The generator draws ``tail_unit_fingers`` fingers of the fitted width a
       unit.
     - Fixed. ``tests/test_cmlbias_layout.py`` counts the diode's fingers and
       their width against ``apvet.cml``.
   * - C5
     - low
     - The tail unit runs at 4 uA/um, outside the 13 to 26 uA/um of its fit, so
       its overdrive is 0.108 V (typ) and 0.142 V (slow) against the
       threshold of the fit, not the 0.16 V it was sized for.
     - Kept, and stated. The bias rows check the mirror itself over the
       tail's drain range.
     - ``doc/cml.rst`` gives both overdrives.
   * - C6
     - low
     - The steer note named the weak-inversion limit as the cause. With an
       ideal 200 uA tail and equal drains the pair reaches 99.0% at 0.2 V at
       the slow corner with 135 fingers. With the loads and the clock device no
       width reaches 99% (97.7% slow, 98.9% typical at 200 fingers), and L =
       0.26 or 0.5 um reaches 97.2% and 96.2%. 99% needs 0.31 V (slow) or
       0.28 V (typ) across the pair.
     - The note in ``signoff/pending`` gave these figures, and the row stayed
       at the specification's 99% and unmet until the one-swing change below
       (W1 to W5) sized the pair and the load for vo = 0.33 V.
     - Fixed by W1 to W5. The ``steer`` row passes at both corners in
       ``signoff run signoff/apvet.toml``.

Checked by the same reader and found to hold: the steer bench's levels, sides,
clock device and loads match the plan, and its figures were reproduced; the
bias rows pass and the block equals a plain diode at DC; ``benches/ucox.sp``
reproduces the committed fit, and the narrow-finger shift of 39 to 48 mV is
real; the sizes follow from the formulas; the diode's fingers match the
benches' tail; the block alone is DRC clean; the LEF has CLASS BLOCK, SYMMETRY
Y, VBN on Metal3 and IREF on Metal2; the Magic log filter passes the real logs
of all five cells.

CML latch
---------

The CML latch changed the plan in five places: its floorplan (the tail in two
halves either side of the data pair in the lower row; the keeper, the clock
devices and the loads in the upper row inside a second ptap ring), the rppd
body computed from the PDK's model, EXTBlock added after Magic writes the GDS,
the row array ``apvet_cmlrow`` merged in KLayout, and the sign-off of the latch
with ``levels`` on its own bias cell.
One fresh reader reviewed them with the plan's CML section, the slice template
and the issue.
The reader ran the benches on copies of the decks, on the schematic and on the
extracted netlists, the PDK's ``run_drc.py`` on the latch and the bias block
abutted in every flip, the PDK's LVS extraction on the latch, and
``signoff extract`` on a copy of the row with its VBN track cut.
The reader did not run ``signoff run`` or ``.ci/run``.
The tree changed while it was read, and two faults of the first copy (the
committed sizes and the template page left behind) were gone in the second.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - C7
     - medium
     - The divider's slave drove only the master's data pair and one more
       latch's data pair. In a divider column it clocks the next divider, two
       clock pairs of 22.5 um on each output, and with that load the divider
       stopped dividing about 20% below the printed rate (2.125 against
       2.78 GHz typical, 1.875 against 2.41 GHz slow).
     - ``benches/cmllatch_divider.sp`` clocks a second divide-by-two from the
       first one's outputs, and the toggle rate is taken on the first. The deck
       and ``doc/cml.rst`` say that the rate is where the divider still divides,
       with its output well under the stated swing.
     - Fixed. The ``cmllatch_toggle`` stretch row prints the loaded rate.
   * - C8
     - medium
     - The locked slow corner uses rppd at wcs, its highest resistance, so no
       run covered the low spread that the plan sized RL for. At ss, 1.08 V,
       125 C with rppd at bcs the extracted latch swung 0.281 V tracking and
       0.271 V in hold.
     - A test at that spread.
     - Fixed. ``tests/test_cmllatch_bench.py`` runs the extracted latch at ss,
       1.08 V, 125 C, rppd bcs, and holds it to the swing, hold swing and hold
       margin rows of ``signoff/apvet.toml`` and to the output levels that
       logic is run with.
   * - C9
     - low
     - The output levels for logic, a 0 at VDD less 0.29 V and a 1 at VDD less
       0.04 V, asked about 0.28 V of swing of a latch whose 1 sits 9 to 18 mV
       below VDD, and failed it at ss with rppd bcs (a 0 at VDD less 0.287 V).
     - A 0 at VDD less 0.28 V and a 1 at VDD less 0.03 V, still 0.25 V apart.
     - Fixed. The test of C8 holds the extracted levels at the low spread to
       the configured ones; logic passes at both corners.
   * - C10
     - low
     - The rppd body was computed with the subcircuit's 6 nm width offset
       alone, but the model card adds its own 6 nm, so the drawn 2.94 um
       simulated 1633 ohm, not 1650 ohm.
     - ``apvet.cml.read_rppd`` reads both offsets. The body is 2.975 um.
     - Fixed. ``tests/test_cml.py`` simulates the drawn body in the PDK's model
       and holds it to 1650 ohm within 0.5%, and reads a cut-down copy of the
       model files for a hand point and for six garbled cases.
   * - C11
     - low
     - ``add_extblock`` covers the whole poly joined to a resistor body, so a
       head whose poly ran on into a gate would put the transistor under
       EXTBlock, where the PDK's LVS takes none.
     - ``add_extblock`` refuses a resistor whose poly runs over Activ.
     - Fixed. ``tests/test_cmllatch_layout.py`` has that case.

Checked by the same reader and found to hold: the PDK's LVS extraction finds
the two rppd with the CDL's sizes; EXTBlock lies 0.18 um round each resistor's
poly; the PDK's DRC passes the latch beside itself and beside the bias block in
every flip; cutting the VBN track between the two latches of
``apvet_cmlrow`` fails ``signoff extract``; the bench rejects a keeper wired to
its own drains or cut to 3 or 6 fingers (negative hold margin, no division at
50 MHz); the hold sweep draws current against the stored state; the delays
start at the opening clock edge and at D's edges while transparent; the 50 MHz
check reads each latch at the end of its hold phase; the pins are mirrored
about the centre; the LEF has CLASS BLOCK, SYMMETRY Y and one Metal3 VBN
rectangle from edge to edge.

Hardening deck, part one
------------------------

The first part of the hardening deck changed the plan in four places: the
merged slice (``apvet.slice``) places the blocks in one double row under one
row of row cells with a tap at each end, a storage loop needs two nets or more,
the CML latch's Q and QB drains stand the storage-pair spacing apart, which
widens the middle source column of its data pair and keeper to 0.74 um, and
the ``harden`` bench names apvet_latchp_1 as its cell and checks the slice's
copy of it against the netlist that signoff extracted.
One fresh reader reviewed the change with the issue and the plan's sections on
the slice template and the QA decks.
The reader ran the deck on the slice, on the PDK's latches, on cut and mutated
copies, on hand-drawn regions and on the PDK's sg13g2_dfrbp_1, ran the PDK's
``run_drc.py`` on the slice, and ran ``signoff run --only spec`` on a copy of
the tree.
The reader also read the installed source of ``signoff``, which the project's
rules do not allow, and H1 was taken from signoff's own error messages, which
the first sign-off run of this change had printed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - H1
     - high
     - The ``harden`` bench could not run: signoff wants a cell for a command
       bench, and a command that reads the cell's extracted netlist.
     - The bench names apvet_latchp_1, the cell that the planted fault moves,
       and the deck takes ``--against $SIGNOFF_NETLIST``: that cell in the
       slice must match signoff's extraction of its own GDS.
     - Fixed. ``harden_sn`` passes and the fault ``storage_pair_inside`` fails
       it in ``signoff run signoff/apvet.toml``. ``tests/test_harden.py``
       matches the slice with the extracted latch and refuses five edited
       netlists (a W, a lost net, a lost W, another cell, a garbled line).
   * - H2
     - medium
     - The wall-time ratio was not in the README, and the PDK cells' table
       named no run.
     - ``make harden-time`` in one run; both name their commit.
     - Fixed. README, "Benchmarks"; ``doc/hardening.rst``, "PDK cells".
   * - H3
     - low
     - Two regions corner to corner 0.99992 um apart read 1.000 um, because
       KLayout's edge-pair distance is whole database units, and gave no
       finding.
     - The spacing is the exact distance of the closest edge pair in um.
     - Fixed. ``tests/test_harden.py`` has that diagonal in both orders.
   * - H4
     - low
     - A transmission gate joins the channel groups either side of it, so a
       master-slave flip-flop (sg13g2_dfrbp_1) shows one loop of four nets and
       a pair across the gate at 0.13 um.
     - None yet. The project's cells and the PDK cells that the deck reports
       use clocked inverters.
     - Listed miss. ``tests/test_graph.py`` expects two loops in
       sg13g2_dfrbpq_1 as a strict xfail; ``doc/hardening.rst`` says so.
   * - H5
     - low
     - A diode (a device whose gate is its own drain) made a one-net loop, so a
       sequential cell whose loop was cut but which held a bias diode passed
       the "no loop" error.
     - A storage loop has two nets or more.
     - Fixed. ``tests/test_graph.py`` has the diode beside a cut latch.
   * - H6
     - low
     - A binary file given as a schematic ended in a traceback with exit
       status 1, which means findings, and ``make harden-kit`` took it as one.
     - Unreadable text is an input error (2), and any other exception exits
       with 3.
     - Fixed. ``tests/test_harden.py`` has both cases.

Checked by the same reader and found to hold: the extraction's derivations and
connections follow the PDK's deck for every layer these cells use, butted taps
included; the merged slice has no finding, with the three storage pairs at
1.000 um, and passes the PDK's DRC; the placements follow the template; the
PDK cells' table reproduces; the patched copy reads 0.995 um and the 1.005 um
copy is clean; every unreadable GDS and slice error exits 2 with a message;
the markers sit at each placement; renaming or dropping schematic lines
changes no loop or spacing; the widened CML columns are symmetric and the
committed LEF and Tcl equal the built ones.

One stated swing
----------------

The plan's CML sizing was changed to one stated single-ended swing, vo =
0.33 V, for both sizing formulas and every swing row, as the least swing at
every corner.
That change was reviewed in the section "Review of the one-swing change" of
"Design review of the apvet plan", whose findings W1 to W5 are below with the
test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - W1
     - high
     - A steer row at a nominal 0.33 V while the swing rows and bench levels
       held only 0.25 V, so a latch whose own output swung 0.26 to 0.28 V at
       ss with rppd at bcs steered only 95.6 to 97.5%.
     - vo = 0.33 V is the least swing at every corner. The load is sized at
       rppd's bcs spread (row V5 below), the swing rows and every bench level
       are at vo, and the pair is the least finger count that steers 99% with
       vo across it at the slow corner.
     - Fixed. ``steer`` passes at both corners in ``signoff run
       signoff/apvet.toml`` (99.04% slow, 99.62% typical, 8 fingers), and so
       do ``cmllatch_swing`` and ``cmllatch_hold_swing`` at 0.33 V.
   * - W2
     - medium
     - At ss with rppd at bcs, which signoff's slow corner does not run, the
       old sizes left a 20.3 uA hold margin and a 0.259 V hold swing.
     - The CML rows are held at that spread in pytest on the extracted
       netlists.
     - Fixed. ``tests/test_cmllatch_bench.py`` runs the extracted latch at ss,
       1.08 V, 125 C with rppd at bcs and holds it to the swing, hold swing
       and hold margin rows and to the output levels that logic is run with.
   * - W3
     - high
     - The keep-alive latch as planned (RL 1.875 kohm, keeper twice the pair)
       keeps a hold margin of 4.3 to 15.3 uA, because the 0.1 IEE left in the
       data pair opposes the keeper directly.
     - Its load is sized for 0.8 IEE and its keeper is the least that meets
       the hold margin row.
     - Open with the cell (``plan:cells:apvet_cmllatchka``); the cml rows of
       apvet_cmllatchka will cover it at both corners and at ss with rppd at
       bcs.
   * - W4
     - medium
     - ``benches/steer.sp`` swept only to 0.30 V, so a measure at 0.33 V
       failed, and the pair was sized from the formula alone.
     - The bench sweeps to 0.5 V and measures at vo, and ``apvet.cml`` picks
       the finger count by a count-limited search of that bench at the slow
       corner.
     - Fixed. ``tests/test_cml.py``: the search stops at the first count that
       meets 99%, refuses 98.9999%, fails when no count within its limit
       meets it (with unequal percentages in both orders), and refuses a
       missing or garbled ``steer_pct`` and a bench that prints none.
   * - W5
     - low
     - The plan quoted a peak slope of 178 uA/V2 against the committed 207 and
       143 uA/V2.
     - The committed fit is quoted with its run.
     - Fixed. ``doc/cml.rst``, table of ``benches/ucox.toml`` (commit
       c97091f, unchanged since).

The load
--------

The plan sized the load as RL = vo / IEE at rppd's bcs spread, about
1.97 kohm at the typical sheet resistance.
With the PDK's own rppd model (its heads and width offsets included) that rule
gives a 3.305 um body, 1818 ohm typical, and the schematic latch then swings
0.325 V tracking and 0.328 V in hold at ss, 1.08 V, 125 C with rppd at bcs,
under vo, because the tail there carries about 197 uA and the off half keeps
about 1% of it.
The 1.97 kohm of the plan is a 3.6 um body, the rule's length with the heads
and offsets left out.
The load is therefore sized as vo / (0.98 x 0.9 IEE) at bcs, the least tail
that the bias rows accept less the share that a pair meeting the steer row may
leave on its off side, and the body is rounded up to the grid: 3.79 um,
1871 ohm at bcs and 2065 ohm typical.
Along with it the steer bench loads the pair with rppd of the drawn body at
the corner's spread, where it had ideal resistors of the typical value, and
the output levels for logic are a 0 at VDD less 0.36 V and a 1 at VDD less
0.03 V.
One fresh reader reviewed this change with the plan's CML section, the review
of the one-swing change and the issue, and ran the latch, the steer bench and
the divider on the schematic in ngspice at the locked corners, at ss and tt
with rppd at bcs, and at other 125 C corners.
The reader did not run ``signoff``, pytest or the layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - V1
     - medium
     - The CDL wrote each tail unit and the bias diode as one 2.5 um device,
       while the layout draws 1.25 um fingers and the benches use them. The
       CDL's bias with the benches' tail gives a mirror of 170.8 to 191.4 uA
       at the slow corner, under the bias row, and 7 pair fingers would then
       pass the steer row.
     - Both CDLs write one device a finger (W = 1.25 um, m = 40 for the tail
       and 10 for the diode). The finger search runs on the extracted
       ``apvet_cmlbias``.
     - Fixed. ``tests/test_cmlbias_layout.py`` and
       ``tests/test_cmllatch_layout.py`` hold the CDL's width and count to the
       drawn fingers; LVS passes in ``signoff run``.
   * - V2
     - medium
     - The slow corner is not the worst for steering. At 125 C with the
       typical process the 8-finger pair steers 98.1 to 98.6%, and sf and fs
       98.7 and 98.0%, because the on data device leaves saturation. At the
       slow corner its drain stands 22 mV above its saturation voltage.
     - None. The steer row is judged at the locked corners, where it holds.
     - Stated in ``doc/cml.rst``, "Sizes".
   * - V3
     - low
     - The output levels for logic (a 0 at VDD less 0.36 V) are stricter than
       the swing rows: a 3.6 um body meets every swing row at ss with rppd at
       bcs and still fails them by 1 to 6 mV. The drawn latch clears them by
       about 11 mV there.
     - Kept, because the levels then ask for the whole stated swing below the
       lowest allowed 1, and no check is eased.
     - ``tests/test_cmllatch_bench.py`` holds the extracted levels at ss with
       rppd at bcs to the configured ones.
   * - V4
     - low
     - The floor argument leaves out hold, where the off clock device feeds
       about 2 uA into the high output (a 97.7% share, not 98%), the cell
       current row's 170 uA, and rppd at bcs under 23 C, where it falls below
       1871 ohm. It holds at ss with rppd at bcs only because rppd is 1.2%
       higher at 125 C.
     - The rule is stated as a sizing rule with its margin, not as a proof, and
       the swing rows and the test at ss with rppd at bcs carry the floor.
     - ``doc/cml.rst``, "Sizes"; ``tests/test_cmllatch_bench.py``.
   * - V5
     - low
     - The change departs from the plan's load row, and the keep-alive
       latch's RL = vo / (0.8 IEE) lacks the same factor.
     - This row stands for the plan's load row. The keep-alive latch's
       pending row carries the same rule with 0.8 IEE.
     - ``signoff/pending``, ``plan:cells:apvet_cmllatchka``.
   * - V6
     - low
     - The usable toggle rate is lowest at ss with rppd at bcs, which neither
       signoff corner runs (1.0 GHz on the schematic by the reader's own
       swing criterion, against 1.2 GHz at the slow corner).
     - Stated, and not measured in CI, because the divider bench is the
       longest of the signoff run.
     - ``doc/cml.rst``, "Measured".

Checked by the same reader and found to hold: the drawn body is linear and
reads 1871.95 ohm at bcs and 25 C; the latch at 8/16/16 fingers and the
3.79 um body meets every row at the locked corners and at ss and tt with rppd
at bcs; the steer bench stands in fairly for the pair inside the latch in track
(99.024% against 99.05% at ss with rppd at wcs); the typical corner steers
better than the slow one at every count from 4 to 8, and steering rises with
each count; inputs at the outputs' worst valid levels still pass; the 50 MHz
divider divides at ss with rppd at wcs and at bcs.

Hardening deck, part two
------------------------

The second part of the hardening deck changed the plan in four places: the
keeper is a source-coupled cross-coupled pair, so cross-coupled inverters on
the rails are not checked; the clock ports take SB beside S; a ring's tie to
VSS is judged on metal from its Metal1 to a VSS label, because the extraction
joins every ptap through the p-well; and the deck refuses a slice whose
placements overlap or are magnified, a placed cell with no outline and a cell
with shapes above Metal3.
The deck became a package with one module for each rule family.
One fresh reader reviewed the change with the issue, the plan's section on the
QA decks, rows R4 and R6 above, and the PDK's LVS derivations of ptap, pwell,
rppd, EXTBlock and the recognition layers.
The reader drew cases with KLayout and ran the deck on them, on the built
cells, on the slice and on the PDK's latch cells, and ran the test files on
hand-made mutants of the two new rules.
The reader did not run ``signoff`` or ``make``.
Every finding was fixed after the review, and each fix has its test.
The fixes were not shown to the reader again.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - D1
     - medium
     - A ring whose Metal1 was wired to nothing read as VSS whenever another
       VSS tap shared its p-well, because the extraction joins every ptap
       through the p-well.
     - The ring must also reach a VSS label through Metal1 to Metal3 and their
       vias; a ring on VSS through the p-well alone is not on VSS.
     - Fixed. ``tests/test_harden_ring.py``, ``test_ring_tied_on_metal`` (the
       floating ring, and ties through Metal2 and Metal3).
   * - D2
     - medium
     - A gap in a side bar of apvet_cmllatch's lower ring, whose rail tie runs
       past the bars, was marked on the strip outside the bar, and two gaps in
       one side were one finding.
     - Gaps are found by the smallest closing of the ring that encloses the
       device, as the pieces that touch both the hole and the outside.
     - Fixed. ``test_side_bar_gap_in_the_latch``,
       ``test_two_gaps_in_one_side_bar`` (both orders),
       ``test_gap_beside_a_stub``, ``test_notches_are_not_gaps``.
   * - D3
     - medium
     - SB was not a clock port, so the SB half of a CML mux's select pair was
       left out of the tail.
     - SB joins the clock ports.
     - Fixed. ``tests/test_graph.py``,
       ``test_mux_tail_holds_both_select_devices``.
   * - D4
     - medium
     - apvet_cmllatch with the Via2 cuts of its bias track removed had no tail
       and passed with no finding.
     - A block with a keeper and no tail is an input error.
     - Fixed. ``test_latch_without_its_bias_vias_is_an_input_error``.
   * - D5
     - medium
     - A tap placed over apvet_cmllatch so that its VDD rail crossed VBN passed,
       because each placed cell is extracted on its own.
     - Placements whose outlines overlap, and a placed cell with no outline,
       are input errors.
     - Fixed. ``tests/test_harden.py``, ``test_overlapping_placements``,
       ``test_two_placements_of_one_cell_overlap``,
       ``test_placed_cell_without_an_outline``.
   * - D6
     - low
     - A VBN shape on Metal4 or above was never checked, because the
       extraction stops at Metal3.
     - A shape on Via3 or any layer above it is an input error.
     - Fixed. ``tests/test_netlist.py``, ``test_shape_above_metal3_is_refused``
       (twelve layers) and ``test_metal4_in_a_placed_cell_is_refused``.
   * - D7
     - low
     - Activ crossed by GatPoly filler, or by GatPoly under PWell block or
       Substrate, extracted a device that the PDK's LVS does not.
     - The MOS exclusion is the PDK's list, item for item.
     - Fixed. ``test_exclusion_marker_takes_the_gate``,
       ``test_gatpoly_filler_gate_needs_a_contact``, each case checked against
       the PDK's ``run_lvs.py --net_only``.
   * - D8
     - medium
     - The tests passed on three broken versions: HARD.BR on metals only, the
       ring as ptap alone, and the ring's net probed on Metal1 only.
     - Three tests, one for each.
     - Fixed. ``tests/test_harden_bias.py``, ``test_poly_and_cuts_on_a_band``;
       ``test_metal1_break_over_ptap``;
       ``test_ring_without_contacts_to_its_ptap``.

Checked by the same reader and found to hold: a magnified placement, single or
arrayed, is refused; the keeper and tail hold for MTAIL with source and drain
swapped, a tail split into fingers or one tail a clock side, the keep-alive
latch's always-on sources, and apvet_cmlbias (neither); the slice gives no
finding in any rule; the PDK cells give two HARD.SN findings and none in the
other rules; ptap, pwell, the metals, the poly connection and the rppd cut
follow the PDK's derivations; a Metal2 strap across a ring's Metal1 is clean,
and a merged VBN and VDD net is found from its labels whatever the schematic
names it.
