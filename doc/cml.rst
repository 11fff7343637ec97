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

.. list-table:: Sizes from ``apvet.cml``
   :header-rows: 1
   :widths: 20 40 20 20

   * - Device
     - Rule
     - Computed
     - Drawn
   * - Data pair
     - W = 2 IEE L / (uCox vo^2), L = 0.13 um, vo = 0.8 x 0.25 V
     - 11.22 um
     - 9 fingers, 11.25 um
   * - Keeper
     - twice the data pair
     -
     - 18 fingers, 22.50 um
   * - Clock pair
     - twice the data pair, L = 0.13 um
     -
     - 18 fingers, 22.50 um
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
     - 0.33 V / IEE
     - 1650 ohm
     -

The load is sized for 0.33 V at the whole tail current, so that the stated
0.25 V still holds with rppd at its low corner and with part of the current lost
to the off clock device in hold.
The rppd geometry comes with ``apvet_cmllatch``.

The tail unit runs at 4 uA/um, below the window of its fit.
Against the fit's threshold its overdrive is 0.108 V (typical) and 0.142 V
(slow), not the 0.16 V it was sized for, from VBN in the bias bench.
The bias rows below check the mirror itself.

Hand calculation
~~~~~~~~~~~~~~~~

The data pair at the slow corner's uCox:

  W = 2 x 200 uA x 0.13 um / (115.89 uA/V2 x (0.20 V)^2)
  = 52 uA um / 4.636 uA = 11.22 um,

which rounds up to 9 fingers of 1.25 um (11.25 um).
``tests/test_cml.py`` repeats this point to 1 part in 10,000, so a factor of 2,
a swing left unsquared (2.24 um) or IEE halved (5.61 um) fails.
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
netlists, in ``.ci/run`` on a clean clone of commit c97091f, at both corners.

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
   * - VBN below its final value 20 ns after IREF turns on, eight tails (%)
     - 0.08
     - 0.46
     - printed
   * - Tail current steered, 0.20 V across the pair (%)
     - 93.5
     - 91.5
     - at least 99, unmet
   * - Tail current steered, 0.25 V across the pair (%)
     - 97.8
     - 96.5
     - printed
   * - Tail current in the steer bench (uA)
     - 213.0
     - 198.5
     - printed by the bench

The steer row is not met.
``benches/steer.sp`` stacks the pair at the computed width with 1650 ohm loads,
on a clock device held on and the 20-unit tail that ``apvet_cmlbias`` biases,
and puts 0.8 of the stated swing across the inputs at the top of the input
level.
A pair sized by the square law for full switching at 0.20 V does not switch
fully there, and no width or length of pair reaches 99% with the loads and the
clock device in place, because the off side's drain sits one swing above the
on side's.
The row keeps the specification's limit and stands in ``signoff/pending``
until a reviewed change of the sizing rule or of the row.
