Hardening deck
==============

The hardening deck reads a GDS and reports the layout faults of a latch or clock
cell that the PDK's DRC and LVS decks cannot see.
This release checks one rule, HARD.SN.
Two storage nodes of one storage loop must not have diffusions of the same type
closer than the template's storage-pair spacing, 1.00 um.
The rule keeps the nodes that hold one stored state apart, so that one particle
track is less likely to collect charge on two of them.

The deck is ``apvet.harden``.
It finds the storage nodes from the layout itself, so it runs on the PDK's
unlabelled cells as it does on the project's.

Netlist
-------

``apvet.netlist`` extracts the MOS netlist of one cell in KLayout, flat, with
the layers, derivations and connections of the PDK's KLayout LVS deck: the
source and drain regions ``nsd_fet`` and ``psd_fet``, the low- and high-voltage
gates with the PDK's MOS exclusions, butted taps joined to their sources, and
every conductor up to Metal3 with its text layer.
Resistors and other devices are not extracted, so a resistor body cuts its net.
``tests/test_netlist.py`` compares the netlist with the one that the PDK's own
``run_lvs.py --net_only`` writes for sg13g2_dlhq_1, sg13g2_slgcp_1 (which has
butted taps) and apvet_latchp_1, and KLayout's netlist compare must match them.

Layout nets are named where a netlist is given.
KLayout's netlist compare pairs the layout with the subcircuit of the same
name, with bulk terminals left out because a row cell takes its wells from the
tap cell, and a paired net takes the schematic's name.
An unpaired net keeps the layout's own name (``$5``).

Storage loops
-------------

``apvet.graph`` builds a directed graph from the netlist with networkx.
Each node is a channel-connected group, the devices joined through source and
drain with the joining cut at VDD and VSS.
A group points to every group whose gates one of its channel nets drives, and
to itself where it drives its own gates (the keeper of a CML latch).
Storage loops are the strongly connected components of the graph.
The storage nodes of a loop are the nets by which its groups drive one another.
Feedback in the PDK's latches runs through series stacks, so a graph of gate to
drain alone finds no loop in them.

A loop through one net alone is a diode, such as the bias device of
``apvet_cmlbias``, and stores nothing, so a storage loop has two nets or more.
A cell that the template declares sequential and in which no loop is found is
an error of the deck, never a clean cell.

A transmission gate joins the channel groups on either side of it.
In a master-slave flip-flop that couples its latches through one (the PDK's
sg13g2_dfrbpq_1), the graph finds one loop of four nets where there are two
loops of two, and pairs the two terminals of the gate.
The project's cells and the PDK cells below use clocked inverters and are not
affected, and ``tests/test_graph.py`` keeps the flip-flop as a listed miss.

.. list-table:: Storage nodes found in the project's cells (``make harden``)
   :header-rows: 1
   :widths: 30 30 40

   * - Cell
     - Storage nodes
     - Where the closest pair is set
   * - apvet_latchp_1
     - store, store_n
     - ``storage_spacing`` of the generator, in both strips
   * - apvet_clkgate_1
     - store, store_n
     - ``storage_spacing`` of the generator, in both strips
   * - apvet_cmllatch
     - Q, QB
     - the centre source column of the data pair and of the keeper

HARD.SN
-------

For every pair of storage nodes of every loop, the deck takes the diffusion of
each node in ``nsd_fet`` and in ``psd_fet`` and measures the closest approach of
the two nodes' regions of the same type (a KLayout separation check, Euclidean).
The smaller of the two is the pair's spacing.
A spacing under the template's ``hardening.storage_pair_spacing`` is a finding,
so a pair at exactly 1.000 um is clean and one at 0.995 um is not.

Running the deck
----------------

``python3 -m apvet.harden GDS`` checks a GDS in one of three ways.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - GDS
     - Cells checked
   * - top cell is a template cell
     - that cell
   * - any other top cell (the merged slice)
     - every cell it places; it may hold only placed template cells and labels
   * - with ``--cells A B ...`` (a library)
     - the named cells, each taken as sequential

``--schematic`` names the netlists that give the report its net names.
The deck writes ``harden.lyrdb``, a KLayout marker database with one item at
each placement of each finding (the closest edge pair, the spacing as a number,
and a text with the rule, cell, nodes, diffusion type and spacing), and
``harden.txt``, the report it prints, which ends with ``sn_findings = N``.

.. list-table:: Exit status
   :header-rows: 1
   :widths: 15 85

   * - Status
     - Meaning
   * - 0
     - no finding (or any number of findings, with ``--count``)
   * - 1
     - one or more findings
   * - 2
     - an input it cannot read: a missing or garbled GDS, no top cell, more than
       one top cell, a top cell with shapes of its own, a placed cell not in the
       template, a template or netlist it cannot read, a sequential cell with no
       storage loop, or a cell that does not match the ``--against`` netlist
   * - 3
     - the deck itself failed (a Python exception, printed)

``--count`` is for the ``harden`` bench of ``signoff/apvet.toml``, whose
``harden_sn`` row judges the count.
It never hides an input error.
The bench also passes ``--against`` with the netlist that signoff extracted
from apvet_latchp_1's own GDS.
The deck's extraction of that cell in the slice must match it, devices, sizes
and connections, so a slice left from an older build is refused.

The deck measures with the exact distance of the closest edge pair, in um.
KLayout's own edge-pair distance is a whole number of database units, and a
diagonal of 0.99992 um would round up to the limit.

.. list-table:: Make targets
   :header-rows: 1
   :widths: 25 75

   * - Target
     - Runs
   * - ``make slice``
     - ``apvet.slice``, which writes ``build/slice/slice.gds``
   * - ``make harden``
     - the deck on the merged slice, into ``build/harden/slice``
   * - ``make harden-kit``
     - the deck on the PDK's latch and clock-gate cells, read in place from
       ``$PDK_ROOT``, into ``build/harden/kit``; findings do not fail it
   * - ``make harden-time``
     - the deck and the PDK's ``run_drc.py`` on the merged slice, one after the
       other, with their wall times and ratio

The merged slice
----------------

``apvet.slice`` places every cell of the template as the template lays out a
slice, each cell read from its own GDS in ``build/gds``.
The blocks stand in one double row from the origin, in the template's order.
The row cells follow in one row above it, starting at the blocks' upper VSS
rail, with a tap cell at each end and another wherever the next cell would end
further than the template's tap pitch from the last tap.
Each cell's outline (189/4) must be the template's width and height, or the
merge fails.
The slice passes the PDK's DRC (``run_drc.py --no_density``) with no
violation, in ``make harden-time`` at commit 39227ec.

PDK cells
---------

HARD.SN on the PDK's latch and clock-gate cells, with net names from the PDK's
CDL, from ``make harden-kit`` at commit 39227ec.
The rule is the project's, not the PDK's, so these findings are reported and
not required to be zero.
Each cell has one storage loop of two nets, so each has one pair.

.. list-table:: ``make harden-kit``, commit 39227ec
   :header-rows: 1
   :widths: 25 25 25 10 15

   * - Cell
     - Loop
     - Closest pair
     - Type
     - Spacing (um)
   * - sg13g2_dlhq_1
     - {qint, qint_b}
     - qint, qint_b
     - p
     - 0.795 (finding)
   * - sg13g2_dllr_1
     - {qint, qint_b}
     - qint, qint_b
     - n
     - 1.120
   * - sg13g2_dlhr_1
     - {qint, qint_b}
     - qint, qint_b
     - n
     - 1.060
   * - sg13g2_lgcp_1
     - {int_GATE, net1}
     - int_GATE, net1
     - p
     - 1.260
   * - sg13g2_slgcp_1
     - {int_GATE, net6}
     - int_GATE, net6
     - p
     - 0.980 (finding)
