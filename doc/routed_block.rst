Routed block
============

slice_column is a divide-by-four and 4:1 serialiser column built from the row
cells, placed and routed by OpenROAD-flow-scripts on the PDK's ihp-sg13g2
platform.
It shows that the row cells route, sit beside the PDK's own cells and pass the
PDK's DRC and LVS in a real block.
``make block`` builds it below ``build/block``, and the ``routed`` check of
``signoff run signoff/apvet.toml`` judges its GDS.

Function
--------

apvet_clkgate_1 passes CLK while EN is high.
A two-bit Johnson counter on the gated clock steps through the states 00, 10,
11 and 01, and its bits pick D[0], D[1], D[2] and D[3] in turn through a tree of
three apvet_clkmux2_1.
A last flip-flop retimes the picked bit to SER.
Each flip-flop is two apvet_latchp_1, the first clocked through a PDK inverter so
that it is open while the gated clock is low.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock
   * - EN
     - input
     - clock enable, taken while CLK is low
   * - D[3:0]
     - input
     - parallel word, held for the four cycles of a frame
   * - SER
     - output
     - D[0], D[1], D[2] and D[3] in turn, one bit a cycle
   * - DIV4
     - output
     - the gated clock divided by four, 50% duty
   * - VDD, VSS
     - supply
     - TopMetal1 straps

The column has no reset.
Every state of the counter is in its cycle, so it starts itself, but the bit
that leaves first after power-up is arbitrary.
DIV4 marks the frame: it is low while D[0] leaves, high for D[1] and D[2], and
low again for D[3].
``tests/test_block_function.py`` simulates the column with the cells' Verilog
models from each of the four start states and checks this order.

Floorplan and flow
------------------

The rows are the PDK's ``CoreSite`` rows, every other one flipped, with a core
margin of 2 um for the pins.
``block/tapcell.tcl`` places apvet_tap at both ends of every row and evenly
between them, no two further apart than the template's tap pitch of 30 um.
OpenROAD's own ``tapcell`` staggers the taps from row to row and left alternate
rows of this block without one.
The row ends carry no end cap until apvet_end exists.
The power grid of ``block/pdn.tcl`` is the Metal1 rails of the rows and
TopMetal1 straps 2.2 um wide at a pitch of 20 um, which carry the supply pins.
The platform's own grid adds a TopMetal ring and straps at a pitch of 75.6 um,
which need a core about 60 um wide.
Signals route on Metal2 to Metal5.
Fill is sg13g2_fill_1 and sg13g2_fill_2 only, since the specification keeps
out the PDK's decap cells, which break M1.b.
The flow reads the committed LEF and Liberty of the row cells and the GDS that
``make draw`` has just written, all from the project, beside the platform's
lists.

The clock is 2.0 ns (500 MHz) with 50 ps of uncertainty.
Inputs are driven by sg13g2_buf_2 and arrive 0.4 ns after the clock, and
outputs carry 10 fF and are due 0.4 ns before it.
The flow times the block at the typical and the slow corner with the committed
Liberty files.
Its report (``build/block/reports/ihp-sg13g2/slice_column/base/6_finish.rpt``)
shows no negative setup or hold slack at either corner.
signoff does not judge the block's timing, antennas or metal density.

Figures
-------

The figures are those of ``make block`` in ``.ci/run`` on a clean clone of
commit 2e95e3f, on 2 cores of an 8-core machine (``taskset -c 0,1``).

.. list-table:: Size
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 25.615 x 25.615 um
   * - core
     - 21.12 x 18.9 um, 5 rows of 44 sites
   * - cell area, fill excluded
     - 317.52 um2
   * - utilisation
     - 79.5%
   * - apvet_tap in each row
     - 2, 20.16 um apart
   * - transistors matched by signoff's LVS of the block
     - 190

.. list-table:: Instances
   :header-rows: 1

   * - Cell
     - Count
     - Area each (um2)
     - Area (um2)
   * - apvet_latchp_1
     - 6
     - 18.144
     - 108.864
   * - apvet_clkgate_1
     - 1
     - 21.773
     - 21.773
   * - apvet_clkmux2_1
     - 3
     - 14.515
     - 43.546
   * - apvet_tap
     - 10
     - 3.629
     - 36.288
   * - sg13g2_buf_1 (port and clock buffers)
     - 11
     - 7.258
     - 79.834
   * - sg13g2_inv_1 (counter feedback)
     - 1
     - 5.443
     - 5.443
   * - sg13g2_inv_2 (master clock, and two copies the flow made of it)
     - 3
     - 7.258
     - 21.773
   * - sg13g2_fill_1
     - 9
     - 1.814
     - 16.330
   * - sg13g2_fill_2
     - 18
     - 3.629
     - 65.318

The utilisation follows by hand from the table: the cells other than fill cover
108.864 + 21.773 + 43.546 + 36.288 + 79.834 + 5.443 + 21.773 = 317.521 um2 of
a 21.12 x 18.9 = 399.168 um2 core, which is 79.5%, as the flow's final report
gives (80%).
With the fill, the rows are full (317.521 + 81.648 = 399.169 um2, the core's
area to rounding).

The flow alone took 98 s of wall time on 2 cores (``taskset -c 0,1 make
block`` on the same clone), against the plan's budget of 6 minutes.
Most of it is the start-up of each of the flow's 19 steps, which together
report 38 s.
