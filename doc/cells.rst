Row cells
=========

The row cells are drawn by Python generators in ``cells/CELL/layout.py``.
Each generator writes one Magic Tcl script, and Magic writes the GDS, the
``.mag`` view and the LEF abstract from it.
The cells use the rails, wells, pin tracks and widths of the slice template,
so they abut the PDK's own standard cells.
They carry no well ties, and ``apvet_tap`` is placed along every row for that.
The CML blocks, two rows tall, are described on the page "CML cells".

apvet_latchp_1
--------------

A positive-level D latch: Q follows D while CLK is high and holds while CLK is low
(Q+ = D.CLK + CLK'.Q).

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Track
     - Function
   * - D
     - input
     - 2
     - data
   * - CLK
     - input
     - 1
     - clock, transparent while high
   * - Q
     - output
     - 9
     - stored data
   * - VDD, VSS
     - supply
     - rails
     -

The circuit is a clocked-inverter latch with a local clock inverter (CLK_N),
so a single clock pin serves.
The input clocked inverter drives the latch node ``store_n`` while CLK is high.
The forward inverter drives ``store`` from ``store_n``, and the feedback clocked
inverter closes the loop from ``store`` back to ``store_n`` while CLK is low.
A separate output inverter drives Q from ``store_n``, so the load on Q never
reaches the storage loop.

.. list-table:: Devices (L = 0.13 um throughout)
   :header-rows: 1

   * - Stage
     - NMOS W (um)
     - PMOS W (um)
   * - clock inverter
     - 0.42
     - 0.84
   * - input clocked inverter, two in series
     - 0.42
     - 0.84
   * - feedback clocked inverter, two in series
     - 0.42
     - 0.84
   * - forward inverter
     - 0.42
     - 0.84
   * - output inverter
     - 0.66
     - 1.00

The two clocked inverters share one diffusion in each row, with ``store_n``
contacted in the middle and the series nodes left without contacts.
The N row runs its gates in the opposite order to the P row, so the data and
``store`` gates are plain columns and only the two clock columns carry
opposite phases in their P and N halves.
CLK_N crosses from the P gate of one clock column to the N gate of the other as
a poly Z, and CLK crosses over it in Metal1, so the cell uses Metal1 and poly
only and leaves Metal2 free for the router.

The forward inverter ends the shared diffusion, with its drain ``store`` at the
far end.
The diffusion between ``store_n`` and ``store`` is therefore the feedback clock
gate, one uncontacted node, the ``store`` gate, the supply contact and the
forward inverter's gate.
The generator sets the width of that supply contact region from its parameter
``storage_spacing``, so the edge-to-edge distance between the two storage nodes
is exactly that parameter in both rows.
Its default is the template's storage-pair spacing, and the smallest value the
generator can draw is 0.95 um, where the supply contact region reaches its
0.38 um minimum.

PMOS Activ stops at y = 3.30 um and NMOS Activ starts at y = 0.48 um, and every
Activ lies at least 0.18 um inside the side edges.
These margins keep the gates 0.30 um from the pSD band's top edge and from the
pSD under the VSS rail, and keep the pSD band 0.18 um around every PMOS Activ.

Area is 4.80 um by 3.78 um (10 sites, 18.14 um2), against 30.84 um2 for
sg13g2_dlhq_1, the PDK's positive-level latch.
The figure is ``apvet_latchp_1.area_um2`` from ``signoff run signoff/apvet.toml``.
Note that sg13g2_dlhq_1 ties its wells under its rails, while apvet_latchp_1
relies on ``apvet_tap`` in the row.

Delays, setup and hold, pulse width, energy and leakage at both corners, beside
those of sg13g2_dlhq_1, are given in the apvet_latchp_1 datasheet.

apvet_clkgate_1
---------------

A latch-based clock gate: GCLK is CLK while the enable captured during the
last low phase of CLK is high, and stays low otherwise
(GCLK = CLK . EN latched while CLK is low).
EN may change while CLK is high without a glitch on GCLK, because the latch
is closed for the whole high phase.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Track
     - Function
   * - CLK
     - input
     - 1
     - clock
   * - EN
     - input
     - 2
     - enable, captured while CLK is low
   * - GCLK
     - output
     - 11
     - gated clock
   * - VDD, VSS
     - supply
     - rails
     -

The enable latch is the clocked-inverter latch of apvet_latchp_1 with its clock
sense swapped, so it is transparent while CLK is low.
Its forward inverter drives ``store``, the latched enable, into a NAND2 with
CLK, and an output inverter drives GCLK.
CLK drives the NAND2 input next to its output node, so the GCLK edges follow
CLK through two stages.

.. list-table:: Devices (L = 0.13 um throughout)
   :header-rows: 1

   * - Stage
     - NMOS W (um)
     - PMOS W (um)
   * - clock inverter
     - 0.42
     - 0.84
   * - input clocked inverter, two in series
     - 0.42
     - 0.84
   * - feedback clocked inverter, two in series
     - 0.42
     - 0.84
   * - forward inverter
     - 0.42
     - 0.84
   * - NAND2, two NMOS in series
     - 0.64
     - 0.84
   * - output inverter
     - 0.66
     - 1.00

The latch is drawn as in apvet_latchp_1, with the clock phases of the poly Z
exchanged, and the generator's ``storage_spacing`` sets the edge-to-edge
distance between ``store`` and ``store_n`` in both rows in the same way.
It accepts 0.95 um to 1.04 um.
The NAND2 and the output inverter share one diffusion at the right-hand end,
and CLK crosses the cell in Metal1 to reach the NAND2.
The two ``store`` drains of the forward inverter are joined through the poly of
the NAND2's ``store`` gate rather than by Metal1, which leaves room for that
crossing.

Area is 5.76 um by 3.78 um (12 sites, 21.77 um2), against 27.22 um2 for
sg13g2_lgcp_1.

Setup and hold of EN are taken against the rising edge of CLK, where the latch
closes.
They are judged on GCLK itself.
A stored 0 must keep GCLK below 20% of the supply.
A stored 1 must bring GCLK through 50% no more than 10% later than with EN long
settled, and keep it above 80% once it has got there.
A late enable therefore never shows as a clipped, delayed or glitching GCLK
pulse within the setup and hold that the Liberty gives.
The shortest low pulse of CLK is judged the same way.

Delays, setup and hold, pulse width, energy and leakage at both corners, beside
those of sg13g2_lgcp_1, are given in the apvet_clkgate_1 datasheet.

apvet_clkmux2_1
---------------

A 2:1 clock mux: X is A0 while S is low and A1 while S is high
(X = S ? A1 : A0).

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Track
     - Function
   * - A0
     - input
     - 2
     - clock input, selected while S is low
   * - A1
     - input
     - 5
     - clock input, selected while S is high
   * - S
     - input
     - 1
     - select
   * - X
     - output
     - 7
     - selected clock
   * - VDD, VSS
     - supply
     - rails
     -

A0 and A1 each drive the gates of a clocked inverter.
The two clocked inverters share their output node ``mux_n``, and an output
inverter drives X from it.
The select inverter drives ``s_n``, and S and ``s_n`` enable the A0 clocked
inverter while S is low and the A1 clocked inverter while S is high.
In each clocked inverter the input device is placed at the supply and the
select device at ``mux_n``.
A0, A1 and S reach gates only, so no path through the cell lies in series with
a driving cell's output, and a driven A0 or A1 follows the Liberty's table as a
straight ramp of the same slew does.
The selected clocked inverter adds its Miller charge, so an input's capacitance
still rises somewhat when the input is selected.

.. list-table:: Devices (L = 0.13 um throughout)
   :header-rows: 1

   * - Stage
     - NMOS W (um)
     - PMOS W (um)
   * - select inverter
     - 0.42
     - 0.84
   * - A0 and A1 clocked inverters, two in series
     - 0.42
     - 0.84
   * - output inverter
     - 0.66
     - 1.00

The layout follows apvet_latchp_1.
The two clocked inverters share one diffusion in each row, with ``mux_n``
contacted in the middle and the series nodes left without contacts.
The A0 and A1 gates are plain columns, and the two select columns carry
opposite phases in their P and N halves.
S crosses from the P gate of the A0 side to the N gate of the A1 side as a poly
Z, and ``s_n`` crosses over it in Metal1, so the cell uses Metal1 and poly only.
On either side of ``mux_n`` the clocked inverters have the same devices, the
same uncontacted series node and input contact pads that reach equally far
outward.
The N and P drains of ``mux_n`` are joined at the output gate's contact, which
leaves the middle of the channel free for ``s_n``.
The output devices widen the diffusion past the second supply contact.

Area is 3.84 um by 3.78 um (8 sites, 14.52 um2), against 18.14 um2 for
sg13g2_mux2_1.

The Liberty's A0 and A1 delays must agree within 5% at the typical corner's
middle index point (0.1 ns, 12 fF); ``python -m apvet.skew`` reads them from
the Liberty and the test suite applies the limit to ``lib/``.

The ``clkmux_driven`` bench of ``signoff`` (``benches/clkmux_driven.sp``,
judged by ``apvet.driven``) drives A0 and A1 from sg13g2_inv_1, sg13g2_buf_1
and sg13g2_buf_4 into 12 fF, and times a clock path of the slice's cells:
sg13g2_buf_2 into apvet_clkgate_1 CLK to GCLK, the mux from A0, apvet_latchp_1
D to Q with CLK held high, and the mux from A1, each stage loaded by the next
and the last by 12 fF.
Each driven delay is compared with the Liberty's table at the slew measured on
the pin, the path with the sum of the Liberty's delays, whose slews are carried
through the Liberty from the slew measured on CLK, and each stage of the path
with its table at the slew that reached it.
Each must lie within 5% or 2 ps at both corners (rows ``clkmux_driven``,
``clkmux_path`` and ``clkmux_path_stages``).
The stages of the mux and the latch meet that, but the clock gate's CLK to GCLK
does not, and its row is pending.
The figures below are from ``signoff run signoff/apvet.toml`` in ``.ci/run`` on
a clean clone of commit 2e95e3f.

.. list-table:: Against the Liberty, driven by PDK cells
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
   * - worst driven delay, sg13g2_inv_1 into A1 rising (%)
     - 2.75
     - 2.62
   * - clock path, rising (%)
     - 2.20
     - 2.15
   * - worst stage of the path, apvet_clkgate_1 rising (%)
     - 6.15
     - 5.84

Delays, energy and leakage at both corners, beside those of sg13g2_mux2_1, are
given in the apvet_clkmux2_1 datasheet.

apvet_tap
---------

Two sites wide.
A substrate tie (p+ Activ in pSD) lies under the VSS rail and an NWell tie
(n+ Activ) under the VDD rail, each the full cell width and contacted once a
site on the site centre.
The PDK's cells place their ties the same way, so ties of abutting cells and of
the mirrored row above or below merge exactly.
The tap is placed at most 30 um apart along every row.

Layout flow
-----------

``apvet.magic`` paints the devices with Magic's own layer types (poly over
diffusion forms the transistor), places contacts with their enclosures, and
labels the ports with their LEF direction and use.
After Magic writes the GDS, ``apvet.magic`` replaces the pSD that Magic grows
above the NWell edge by the template's band, from x = 0 to the cell width and
from the template's lowest pSD edge to its highest.
Magic's own pSD would reach past the cell edge and over the n-tie of an
abutting cell.
It also adds a pSD strip under the VSS rail, the full cell width, as the PDK's
cells have, because the rail pSD of a PDK fill cell placed between two cells
without one is smaller than the minimum pSD area.
With the band where the template puts it, a PMOS in a row cell is at most
1.06 um wide, and the generators refuse a wider one.
The LEF abstract takes its class, site and symmetry from properties set in the
script, and ``apvet.views.lef`` checks class, site, size and pin layer against
the template before the LEF is accepted.

Magic writes the LEF with ``-hide``, so the inside of the cell is one Metal1
obstruction that stops at the Metal1 spacing from each pin.
A router can then land a Via1 only wholly inside a pin, and a Via1 with its
Metal1 enclosure is 0.21 x 0.29 um.
The first routed block found no access point on the 0.16 um pins, so every
input pin is 0.26 um wide (``PIN_WIDTH`` in ``apvet/row.py``).
The pin of X is the 0.25 um wide upper part of its strip, and Q and GCLK were
already wide enough.
``apvet.magic`` refuses a signal pin in which a Via1 pad does not fit.
