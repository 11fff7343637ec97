CML cells
=========

The CML cells are MOS current-mode logic on sg13_lv devices at a 1.2 V supply.
Each stage is, from VDD down, a pair of load resistors, the data pair or the
keeper, the clock pair, and a tail of 20 units of 10 uA (IEE = 200 uA).
The tail units mirror ``apvet_cmlbias``, a diode of five units fed with
IREF = 50 uA, over the one VBN track that each block carries.
Clock and data inputs share one level, from VDD down to VDD less the swing, so
the output of one cell can drive the clock of the next, as a divider column
needs.

The sizing follows the chapter "CMOS Logic and Current Mode Logic" (sections
5.3 and 5.5).
Its device constants come from the project's own fit of the PDK's models.
The chapter's 0.18 um figures are not used.
``apvet/cml.py`` holds the currents and swings, computes every size, and writes
them as ngspice parameters (``benches/cml_sizes.sp``) for the benches.

Device constants
----------------

``benches/ucox.sp`` sweeps diode-connected sg13_lv_nmos devices of eight
1.25 um fingers and fits the square law, sqrt(Id) against Vgs, as the secant
between 13 and 26 uA/um.
That window brackets a data pair carrying 200 uA across about 10 um.
The fit is made on fingers of the width the cells draw, because at equal current
density a 1.25 um finger needs up to 48 mV more gate voltage than a 10 um
device.
The bench also prints the peak slope of sqrt(Id), from a copy of each device
1 mV higher on its gate, which the plan warned oversizes the pair and the tail.

.. list-table:: sg13_lv_nmos, fingers of 1.25 um (``benches/ucox.toml``)
   :header-rows: 1
   :widths: 30 15 20 15 20

   * - Corner
     - L (um)
     - uCox, 13 to 26 uA/um (uA/V2)
     - Threshold (V)
     - uCox, peak slope (uA/V2)
   * - tt, 1.2 V, 25 C
     - 0.13
     - 146.07
     - 0.415
     - 207.22
   * - tt, 1.2 V, 25 C
     - 0.5
     - 293.98
     - 0.278
     - 313.36
   * - ss, 1.08 V, 125 C
     - 0.13
     - 115.89
     - 0.401
     - 142.66
   * - ss, 1.08 V, 125 C
     - 0.5
     - 172.12
     - 0.248
     - 181.09

``benches/ucox.toml`` is written by ``make cml`` (``python -m apvet.cml ucox``)
and copied by ``make views``, and the figures above are those of commit c97091f.
``signoff run signoff/apvet.toml`` runs the same bench and prints the same
figures as stretch rows, and ``[[rebuilt]]`` holds the committed file to the
one just built.
At L = 0.13 um the peak slope reads 42% (typical) and 23% (slow) above the fit
at the pair's density.

Sizes
-----

Every device is a whole number of 1.25 um fingers.
Widths are computed with the lowest uCox of the two corners, which is the slow
corner's at both lengths.
One stated single-ended swing, vo = 0.33 V, sizes both the load and the data
pair, and it is the least swing that the latch must keep at every corner,
including ss at 125 C with rppd at its low spread (bcs).

.. list-table:: Sizes from ``apvet.cml``
   :header-rows: 1
   :widths: 20 40 20 20

   * - Device
     - Rule
     - Computed
     - Drawn
   * - Data pair
     - the least whole number of fingers, from W = 2 IEE L / (uCox vo^2) at
       L = 0.13 um upwards, that steers 99% of the tail with vo across the
       pair at the slow corner
     - 4.12 um, 4 fingers
     - 8 fingers, 10.00 um
   * - Keeper
     - twice the data pair
     -
     - 16 fingers, 20.00 um
   * - Clock pair
     - twice the data pair, L = 0.13 um
     -
     - 16 fingers, 20.00 um
   * - Tail unit
     - 10 uA at 0.16 V overdrive, L = 0.5 um
     - 2.27 um
     - 2 fingers, 2.50 um
   * - Tail
     - IEE / 10 uA
     - 20 units
     - 20 units
   * - Bias diode
     - IREF / 10 uA
     - 5 units
     - 5 units
   * - Load RL
     - vo / (0.98 x 0.9 IEE) with rppd at bcs
     - 1871 ohm at bcs
     - rppd 0.50 x 3.79 um, 2065 ohm typical

The load is sized so that the swing stays at vo whenever the bias and steer
rows hold.
The bias rows let the tail carry as little as 0.9 IEE (180 uA), and a pair that
meets the steer row may leave 1% of the tail on its off side, so the two outputs
part by at least 98% of it.
The body length is computed from the PDK's own model of rppd at bcs, with a
sheet resistance of 234 ohm/sq, the end resistance of 35 ohm um at each head,
and the body widened by 6 nm in the subcircuit and by 6 nm more in its model
card, and it is rounded up to the 5 nm grid, so the drawn body is never under
1871 ohm at bcs.
The rule RL = vo / IEE at bcs alone gives a 3.305 um body (1818 ohm typical),
which swings 0.325 V tracking and 0.328 V in hold at ss, 1.08 V, 125 C with
rppd at bcs, under vo, in the schematic runs of the load's review ("The load"
in ``doc/design_review.rst``).
``tests/test_cml.py`` simulates the drawn body in the PDK's model and holds it
to 2065 ohm at the typical spread within 0.5%, and to at least 1871 ohm and
within 0.5% of it at bcs.
Note that rppd at bcs falls below 1871 ohm under about 23 C (1865 ohm at
-40 C in the same review), so at a cold corner with rppd at bcs the floor rests
on the swing rows' own margin.

Velocity saturation is why the drawn pair is about 2.4 times the square law's
width.
At L = 0.13 um the on device's current grows less than quadratically with its
overdrive, and the off device's drain sits one swing above the on device's,
so a pair of the formula's width leaves several percent of the tail on its off
side.
``python -m apvet.cml fingers`` (``make cml``) runs ``benches/steer.sp`` once a
finger count, from the formula's count upwards and at most 12 counts, at the
slow corner, and stops at the first count that steers 99%.
The keeper and the clock pair scale with each count, and the bench loads the
pair with two rppd of the drawn body and the 20-unit tail on the extracted
``apvet_cmlbias``.
Each count tried is also run at the typical corner, for the record.
The search writes ``build/cml/fingers.toml``, which ``make views`` copies to
``benches/fingers.toml``, and the sizes read the committed copy, so a change of
models shows as a rebuilt difference before it moves any layout.

.. list-table:: Finger search (``benches/fingers.toml``), tail current steered with vo across the pair
   :header-rows: 1

   * - Pair fingers
     - tt, 1.2 V, 25 C (%)
     - ss, 1.08 V, 125 C (%)
   * - 4
     - 98.699
     - 97.469
   * - 5
     - 99.144
     - 98.174
   * - 6
     - 99.384
     - 98.591
   * - 7
     - 99.527
     - 98.856
   * - 8
     - 99.619
     - 99.037

The figures are those of ``make cml`` in ``.ci/run`` on a clean clone of commit
f0449ca, whose ``[[rebuilt]]`` check holds the committed file to them.
Only the slow corner decides, so 8 fingers are drawn, which is a ratio of 2.43
to the formula's 4.12 um.
The steer row holds at the locked corners only.
At 125 C with the typical process the same pair steers 98.1 to 98.6%, because
the on data device leaves saturation there, and at the slow corner its drain
stands only about 22 mV above its saturation voltage (schematic runs of the
review of the load, row V2 of ``doc/design_review.rst``).

The tail unit runs at 4 uA/um, below the window of its fit.
Against the fit's threshold its overdrive is 0.108 V (typical) and 0.142 V
(slow), not the 0.16 V it was sized for, from VBN in the bias bench.
The bias rows below check the mirror itself.

Hand calculation
~~~~~~~~~~~~~~~~

The data pair at the slow corner's uCox:

  W = 2 x 200 uA x 0.13 um / (115.89 uA/V2 x (0.33 V)^2)
  = 52 uA um / 12.62 uA = 4.12 um,

which is 4 fingers of 1.25 um, the search's first count.
``tests/test_cml.py`` repeats this point to 1 part in 10,000, so a factor of 2,
a swing left unsquared (1.36 um) or IEE halved (2.06 um) fails.
The load at bcs is 0.33 V / (0.98 x 180 uA) = 1871 ohm, repeated in the same
file.
The same file forces the pair's mid-window current into a device of nine
fingers, in a deck of its own at each corner, and holds its Vgs to within
2 mV of the fit's threshold plus sqrt(2 I L / (uCox W)).
A uCox off by a factor of 2 moves Vgs by about 60 mV.

apvet_cmlbias
-------------

The bias block is the five-unit diode of the mirror.
IREF flows into the diode's drain and gate, and VBN is taken from that node
through a strap, an NMOS of eight 1.0 um fingers at L = 0.13 um whose gate is
VDD.
The strap carries no DC current, so VBN equals the diode's gate voltage, and
it keeps IREF and VBN two nets that LVS can tell apart.
Its on-resistance adds to the diode's own impedance on the track, and the
start-up figure below shows what that costs.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Layer and place
     - Function
   * - IREF
     - input
     - Metal2, track 17
     - reference current, 50 uA into the cell
   * - VBN
     - output
     - Metal3, the bias track at y = 1.89 um, edge to edge
     - gate voltage of every tail unit
   * - VDD
     - supply
     - Metal1 rail at y = 3.78 um
     -
   * - VSS
     - ground
     - Metal1 rails at y = 0 and 7.56 um, joined in the cell by a Metal2 strap
     -

The block is two rows tall (7.56 um) and 34 sites wide (16.32 um), with LEF
CLASS BLOCK and SYMMETRY Y.
Every device sits in the lower row, inside one continuous ptap ring tied to
VSS, whose bottom side is the tie under the lower VSS rail.
The ring keeps 0.54 um from the side edges, because a PDK cell beside the block
carries its NWell up to 0.30 um past its own side, and NW.f asks 0.24 um more.
The NWell is a band 0.39 um either side of the middle VDD rail, over an ntap
tie under that rail.
Nothing of IREF or VBN crosses the VDD rail band.
The upper row holds only the tie under the upper VSS rail.

Measured
--------

The figures below are from ``signoff run signoff/apvet.toml`` on the extracted
netlists, in ``.ci/run`` on a clean clone of commit f0449ca, at both corners.

.. list-table:: Bias and steering, extracted
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - tt, 1.2 V, 25 C
     - ss, 1.08 V, 125 C
     - Row
   * - Tail current of 20 units, least over a drain of 0.30 to 0.50 V (uA)
     - 188.6
     - 189.1
     - at least 180
   * - The same, greatest (uA)
     - 214.1
     - 212.2
     - at most 220
   * - VBN, drain at 0.40 V (V)
     - 0.386
     - 0.390
     - printed
   * - VBN below its final value 20 ns after IREF turns on, into eight tails
       drawn as one plain device with its drain held at 0.40 V (%)
     - 0.08
     - 0.46
     - printed
   * - Tail current steered, vo = 0.33 V across the pair (%)
     - 99.62
     - 99.04
     - at least 99
   * - Tail current steered, 0.25 V across the pair (%)
     - 96.97
     - 95.08
     - printed
   * - Tail current in the steer bench (uA)
     - 210.5
     - 195.5
     - printed by the bench

``benches/bias_start.sp`` draws the eight tails as one schematic device whose
drain is held at 0.40 V.
Eight latches on the track, whose tail drains move as the tails start, settle
more slowly than that row shows.

``benches/steer.sp`` stacks the drawn pair on a clock device of twice its width
held on, over the 20-unit tail that ``apvet_cmlbias`` biases, with two rppd
loads of the drawn body at the corner's own spread.
It sweeps the difference between the inputs from 0 to 0.5 V with the higher
input at VDD, and reads the share of the tail in the on side with vo and with
0.25 V across the pair.
With 0.25 V the pair steers only 95.1% at the slow corner, which is why the
stated swing is 0.33 V at every corner and not a nominal above a lower floor.

apvet_cmllatch
--------------

The latch is the MOS CML D latch of the chapter's section 5.7 (figure 5.14).
The data pair (D, DB) and the cross-coupled keeper share the rppd loads, the
clock pair steers the tail current to the data pair while CLK is above CLKB and
to the keeper while it is below, and the 20-unit tail mirrors ``apvet_cmlbias``
over VBN.
Q follows D while CLK is high and holds while CLK is low.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Layer and place
     - Function
   * - D, DB
     - input
     - Metal2, tracks 47 and 56, lower row
     - data, from VDD down to VDD less the swing
   * - CLK, CLKB
     - input
     - Metal2, tracks 20 and 83, upper row
     - clock, at the data level
   * - Q, QB
     - output
     - Metal2, tracks 58 and 45, lower row
     - outputs, VDD and VDD less about IEE x RL
   * - VBN
     - input
     - Metal3, the bias track at y = 1.89 um, edge to edge
     - tail gate voltage from ``apvet_cmlbias``
   * - VDD
     - supply
     - Metal1 rail at y = 3.78 um
     -
   * - VSS
     - ground
     - Metal1 rails at y = 0 and 7.56 um, joined in the cell by a Metal2 strap
     -

.. list-table:: Devices, from ``apvet.cml``
   :header-rows: 1

   * - Device
     - Gate
     - Drawn
     - Row
   * - MD1, MD2 (data pair)
     - D, DB
     - 8 fingers of 1.25/0.13 um each, one diffusion
     - lower
   * - MTAIL
     - VBN
     - 20 units of 2 fingers of 1.25/0.5 um, in two halves
     - lower
   * - MK1, MK2 (keeper)
     - Q, QB
     - 16 fingers of 1.25/0.13 um each, one diffusion
     - upper
   * - MC1, MC2 (clock pair)
     - CLK, CLKB
     - 16 fingers of 1.25/0.13 um each
     - upper
   * - RL1, RL2
     -
     - rppd 0.50 x 3.79 um, straight, one contact a head
     - upper

The block is two rows tall and 104 sites wide (49.92 um), with LEF CLASS BLOCK
and SYMMETRY Y.
The lower row holds the tail halves either side of the data pair inside one
ptap ring, whose bottom side is the tie under the lower VSS rail.
The upper row holds the keeper in the middle, the clock devices either side of
it and the loads outside them, inside a second ptap ring whose top side is the
tie under the upper VSS rail.
Both rings keep 0.54 um from the side edges, as in ``apvet_cmlbias``.
The data pair and the keeper are each one diffusion, drawn as mirror images
about the cell's centre line with the common source in the middle column, and
the two loads are mirror images too.
Q and QB are the latch's storage nodes, and each strip holds a QB drain and a
Q drain either side of its middle column.
That column is widened from 0.38 um to 0.74 um, so those two drains stand
exactly the template's storage-pair spacing (1.00 um) apart, which the
hardening deck's HARD.SN requires (``doc/hardening.rst``).
Every gate on VBN is a tail finger in the lower row, and each tail half takes
VBN from the track through one Via1 and one Via2.
Q, QB, the data pair's common source and the tail node cross the VDD rail band
on Metal2.
The generator refuses a block narrower than 99 sites, where the tail halves no
longer fit inside the lower ring.
The block is still drawn at 104 sites, the width at which the template's pin
tracks were laid out for the earlier 9-finger pair, and 5 sites of it are not
needed by the 8-finger pair.

The loads are painted in Magic's own rppd type with one square contact a head,
0.20 um from the salicide block, as the PDK's generator draws them with
``bar 0`` (no bar contacts, CntB.h1).
Magic writes rppd without EXTBlock (111/0), and the PDK's KLayout LVS then sees
no resistor.
After ``gds write``, ``apvet.magic`` adds EXTBlock over every PolyRes body and
its GatPoly heads, 0.18 um larger all round (Rppd.d).
The PDK's own LVS extraction of the GDS finds the two rppd, 0.5 x 3.79 um,
from VDD to Q and to QB, and the PDK's LVS matches the GDS with the CDL once
its two loads are written as R elements, the form that the PDK's deck reads
(``tests/test_cmllatch_layout.py``).

Sign-off simulates the latch on its own bias cell.
The ``fixture`` of its ``[[cell]]`` feeds 50 uA into an ``apvet_cmlbias``
whose VBN drives the latch, and the ``levels`` drive D, DB, CLK and CLKB from
VDD down to VDD less 0.33 V and ask each output to stay above VDD less 0.03 V
as a 1 and below VDD less 0.36 V as a 0, so the levels alone ask for the
stated swing of 0.33 V.

``apvet_cmlrow`` abuts ``apvet_cmlbias`` and two latches at the widths that the
template gives, so signoff's drc, lvs and logic judge the junctions and the one
VBN track that the three share.
Its GDS is merged in KLayout from the blocks' own GDS, and the top cell labels
the two latches' pins with the suffixes 0 and 1.

Benches
~~~~~~~

``benches/cmllatch.sp`` measures one latch, biased by its own
``apvet_cmlbias`` and loaded by a second latch on the other clock phase, as in
a divider.
Inputs swing from VDD down to VDD less vo (0.33 V) with 100 ps ramps.

.. list-table:: cml bench figures
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Measurement
   * - ``swing_v``
     - CLK high, operating points with D high and low; each output's level with
       D high less its level with D low, the smaller of Q and QB
   * - ``hold_swing_v``
     - CLK low and D opposing the stored state, the same for both stored states
   * - ``tail_ua``, ``power_uw``
     - the latch's own supply current with CLK and D high, and that times VDD
   * - ``hold_margin_ua``
     - CLK low and D opposing, a current drawn from the high output to ground,
       swept from 200 uA pushed in to 250 uA drawn out in 1 uA steps; the
       current where Q and QB cross, the smaller of the two stored states
   * - ``clk_q_ps``, ``d_q_ps``
     - from the zero crossing of CLK less CLKB (D less DB) to that of Q less QB,
       the later of Q rising and Q falling
   * - ``divide_50mhz``
     - two latches as a divide-by-two whose outputs clock a second
       divide-by-two, as in a divider column, from an ``.ic``, 200 ns at
       50 MHz; 1 when the first slave changes exactly once a clock period, in
       alternate directions, and both latches of the first divider hold at
       least vo at the end of every hold phase
   * - ``toggle_ghz``
     - the same divider, the highest rate at which it divides: the half-rate
       part of the first slave's Q less QB reaches 0.1 V over 16 clock
       periods after 16 periods of settling
   * - ``usable_toggle_ghz``
     - the highest rate at which it divides and the first slave's Q and QB
       each swing at least vo peak to peak in every one of the window's eight
       output periods, the rate that a divider column can use

Both rates come from one search whose transients judge both criteria.
The bounds, 0.5 and 4.5 GHz, are checked first, and each later trial halves
the wider of the two open brackets, at most 11 transients in all, to a
resolution of 0.125 GHz; the figure is the lower end of the bracket.
A bound that does not bracket, a bracket left wider than the resolution, or a
trial whose window lacks a waveform or a sample prints an error and no figure.
Near the toggle rate the divider still divides with well under vo, so the
usable rate is much the lower of the two.
The divider runs in ``benches/cmllatch_divider.sp``, apart from the latch's own
figures, because on the extracted netlists it takes most of the bench's time.
The hold sweep starts with current pushed into the high output, where only the
stored state exists, because an operating point of a holding latch can land in
either state or between them.

The delays are held to a second simulation in ``tests/test_cmllatch_bench.py``
on the schematic at the typical corner.
With 100 fF more on Q and on QB, both delays grow by ln 2 x RL x 100 fF
(143 ps) within 20%, and the clock delay lies within one clock phase of the
opening edge, so a factor of 2, a crossing at another level or a delay taken
from the closing edge fails.
The same file runs the worst-of-two formulas of the deck in both orders, a hold
sweep that ends before the latch flips and a divider with both latches on one
clock phase, each of which must fail or print 0.
It also runs the toggle searches on stand-ins, ideal sources in place of the
first slave's outputs with a planted rate, and the usable criterion on
hand-made waveforms 1 mV either side of vo, with one short period on Q or QB,
first or last.
Both swings are held to RL times the latch's current within 8%, the hold swing
against the current drawn while holding (``hold_tail_ua``).
The hold swing against the current drawn while tracking is a listed miss
(a strict xfail), because with 0.33 V inputs the latch draws 2% more while
it holds.

Measured
~~~~~~~~

The figures below are from ``signoff run signoff/apvet.toml`` on the extracted
netlists, in ``.ci/run`` on a clean clone of commit f0449ca, at both corners.
The chapter's figures are for 0.18 um CMOS and are context only.

.. list-table:: apvet_cmllatch, extracted
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - tt, 1.2 V, 25 C
     - ss, 1.08 V, 125 C
     - Row
   * - Swing, tracking (V)
     - 0.432
     - 0.440
     - at least 0.33
   * - Swing in hold, D opposing (V)
     - 0.439
     - 0.446
     - at least 0.33
   * - Cell current (uA)
     - 210.6
     - 195.7
     - 170 to 230
   * - Hold margin (uA)
     - 65.3
     - 51.3
     - at least 20
   * - Divides a 50 MHz clock
     - yes
     - yes
     - must
   * - CLK to Q (ps)
     - 175.6
     - 192.3
     - printed
   * - D to Q (ps)
     - 112.0
     - 125.0
     - printed
   * - Highest rate at which the divide-by-two, clocking the next, divides (GHz)
     - 2.375
     - 2.125
     - printed
   * - Highest rate at which its outputs still swing vo (GHz)
     - 1.375
     - 1.25
     - printed
   * - Power of one latch (uW)
     - 252.8
     - 211.4
     - printed

The locked slow corner takes rppd at its wcs spread, the highest resistance.
At ss, 1.08 V and 125 C with rppd at bcs, which ``tests/test_cmllatch_bench.py``
runs on the extracted latch, the swing is 0.366 V tracking and 0.371 V in
hold, the hold margin 53.3 uA, and a held 0 sits 0.375 V below VDD.
The usable toggle rate is lowest at that spread, which the divider bench does
not run in CI: the load's reviewer found 1.0 GHz there on the schematic, by a
swing criterion of its own, against 1.2 GHz at the slow corner (row V6 of
``doc/design_review.rst``).

For context, the chapter's Example 5.1 (section 5.4) puts a CML inverter of
0.18 um devices at 100 uA and 5 kohm at 167 ps a stage by 1.5 RL CL, and its
simulation reads about 90 ps a stage; at 1 mA and 500 ohm, 32 ps and about
30 ps.
