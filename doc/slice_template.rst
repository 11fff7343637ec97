Slice template
==============

.. Generated from template/slice.toml by python -m apvet.template rst.

Every apvet cell is drawn on CoreSite, the core site of the IHP SG13G2 PDK,
so it abuts the standard cells of the PDK in the same row.
Row cells are a single row tall, and CML blocks are built from whole rows stacked on one another.
The numbers are kept in one table, ``template/slice.toml``.
The layout generators, the LEF writer and the pitch deck read that file, and this page is generated from it.

Template items
--------------

Lengths are in micrometres, and every length is a whole number of grid steps.

.. list-table:: Template items
   :header-rows: 1
   :widths: 40 35 25

   * - Item
     - Key
     - Value
   * - Manufacturing grid
     - ``grid``
     - 0.005 um
   * - Site
     - ``site.name``
     - CoreSite
   * - Site width
     - ``site.width``
     - 0.48 um
   * - Site height
     - ``site.height``
     - 3.78 um
   * - Rail layer
     - ``rails.layer``
     - Metal1
   * - Rail width
     - ``rails.width``
     - 0.44 um
   * - NWell bottom edge (y)
     - ``nwell.bottom``
     - 1.75 um
   * - NWell overhang at the top
     - ``nwell.top_overhang``
     - 0.39 um
   * - NWell overhang at the sides
     - ``nwell.side_overhang``
     - 0.24 um
   * - pSD bottom edge (y), lowest
     - ``psd.bottom_min``
     - 1.94 um
   * - pSD top edge (y), highest
     - ``psd.top_max``
     - 3.6 um
   * - pSD under the VSS rail, half height
     - ``psd.rail_half``
     - 0.18 um
   * - pSD enclosure of a gate
     - ``psd.gate_enclosure``
     - 0.3 um
   * - Pin layer in row cells
     - ``pins.row_layer``
     - Metal1
   * - Pin layer in CML blocks
     - ``pins.block_layer``
     - Metal2
   * - Pin cover, minimum
     - ``pins.min_cover``
     - 0.42 um
   * - CML block height
     - ``cml.height``
     - 7.56 um
   * - CML block rows
     - ``cml.rows``
     - 2
   * - CML NWell band, reach either side of the VDD rail
     - ``cml.nwell_reach``
     - 0.39 um
   * - Bias track layer
     - ``bias_track.layer``
     - Metal3
   * - Bias track width
     - ``bias_track.width``
     - 0.2 um
   * - Bias track position (y)
     - ``bias_track.y``
     - 1.89 um
   * - Bias tracks in a CML block
     - ``bias_track.per_block``
     - 1
   * - Pin on the bias track
     - ``bias_track.pin``
     - ``VBN``
   * - Tap cell
     - ``taps.cell``
     - ``apvet_tap``
   * - End cell
     - ``taps.end_cell``
     - ``apvet_end``
   * - Tap pitch, maximum
     - ``taps.max_pitch``
     - 30 um
   * - Latch-up distance
     - ``taps.latchup_distance``
     - 20 um
   * - Storage pair spacing
     - ``hardening.storage_pair_spacing``
     - 1 um
   * - Bias to rail clearance
     - ``hardening.bias_rail_clearance``
     - 0 um

Cells
-----

Pin tracks are counted in sites from the left edge of the cell.
The x of a pin is the centre of its track, snapped to the grid.

.. list-table:: Cells
   :header-rows: 1
   :widths: 25 10 10 15 15 25

   * - Cell
     - Kind
     - Sites
     - Width (um)
     - Sequential
     - Pins, track (x in um)
   * - ``apvet_tap``
     - row
     - 2
     - 0.96
     - no
     - none
   * - ``apvet_latchp_1``
     - row
     - 10
     - 4.8
     - yes
     - ``D`` 2 (1.2), ``CLK`` 1 (0.72), ``Q`` 9 (4.56)
   * - ``apvet_clkgate_1``
     - row
     - 12
     - 5.76
     - yes
     - ``CLK`` 1 (0.72), ``EN`` 2 (1.2), ``GCLK`` 11 (5.52)
   * - ``apvet_clkmux2_1``
     - row
     - 8
     - 3.84
     - no
     - ``A0`` 2 (1.2), ``A1`` 5 (2.64), ``S`` 1 (0.72), ``X`` 7 (3.6)
   * - ``apvet_cmlbias``
     - block
     - 34
     - 16.32
     - no
     - ``IREF`` 17 (8.4)
   * - ``apvet_cmllatch``
     - block
     - 104
     - 49.92
     - yes
     - ``D`` 47 (22.8), ``DB`` 56 (27.12), ``CLK`` 20 (9.84), ``CLKB`` 83 (40.08), ``Q`` 58 (28.08), ``QB`` 45 (21.84)
