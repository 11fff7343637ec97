Row cells
=========

The row cells are drawn by Python generators in ``cells/CELL/layout.py``.
Each generator writes one Magic Tcl script, and Magic writes the GDS, the
``.mag`` view and the LEF abstract from it.
The cells use the rails, wells, pin tracks and widths of the slice template,
so they abut the PDK's own standard cells.
They carry no well ties, and ``apvet_tap`` is placed along every row for that.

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
