Hardening deck
==============

The hardening deck reads a GDS and reports the layout faults of a latch or clock
cell that the PDK's DRC and LVS decks cannot see.
It checks three rules.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Rule
     - Finding
   * - HARD.SN
     - two storage nodes of one storage loop have junctions of the same type
       closer than the template's storage-pair spacing, 1.00 um
   * - HARD.GR
     - a keeper or tail device of a CML cell is not inside a hole of one closed
       ptap ring tied to VSS
   * - HARD.BR
     - a bias net touches a VDD or VSS shape of its own layer, or touches or
       overlaps a template rail band in plan view on any layer

HARD.SN keeps the nodes that hold one stored state apart, so that one particle
track is less likely to collect charge on two of them.
HARD.GR keeps the substrate current of the rest of the slice away from the
devices that hold and steer a CML latch's state.
HARD.BR keeps the bias net off the supplies, where a short or a coupled rail
would move every tail current of the column.

The deck is ``apvet.harden``.
It finds the storage nodes, keeper, tail and bias nets from the layout itself,
so it runs on the PDK's unlabelled cells as it does on the project's.
Each rule family is a module of its own (``apvet/harden/storage.py``,
``ring.py`` and ``bias.py``), with its tests in ``tests/test_harden.py``,
``tests/test_harden_ring.py`` and ``tests/test_harden_bias.py``.

Netlist
-------

``apvet.netlist`` extracts the MOS netlist of one cell in KLayout, flat, with
the layers, derivations and connections of the PDK's KLayout LVS deck: the
source and drain regions ``nsd_fet`` and ``psd_fet``, the low- and high-voltage
gates with the PDK's MOS exclusions, butted taps joined to their sources, and
every conductor up to Metal3 with its text layer.
A cell with a shape on Via3 or any layer above it is refused, because the
extraction stops at Metal3 and a net that continued there would go unseen.
Resistors and other devices are not extracted, so a resistor body cuts its net.
An n+ island in the p-well or a p+ island in the NWell that no gate crosses is
left unconnected by the PDK's deck.
``apvet.netlist`` connects it to its contacts as a junction of that net, because
it collects charge as a drain does.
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

For every pair of storage nodes of every loop, the deck takes the junctions of
each node of each type, n+ (``nsd_fet`` and the gateless n+ islands) and p+
(``psd_fet`` and the gateless p+ islands), and measures the closest approach of
the two nodes' regions of the same type (a KLayout separation check, Euclidean).
The smaller of the two is the pair's spacing.
A spacing under the template's ``hardening.storage_pair_spacing`` is a finding,
so a pair at exactly 1.000 um is clean and one at 0.995 um is not.
The deck measures in each cell's own coordinates, so it refuses a slice that
places a cell at a magnification other than 1.
It extracts each placed cell on its own, so it also refuses placements whose
outlines (189/4) overlap, which could join the nets of two cells unseen, and a
placed cell with no outline.
Placed cells may abut.

Keeper, tail and clock nets
---------------------------

``apvet.graph`` finds the devices that HARD.GR checks, without labels.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Term
     - Devices or nets
   * - keeper
     - a source-coupled cross-coupled pair of a storage loop: two devices of one
       kind, each gated by one node of the loop with its drain on the other,
       whose sources are one net off the supplies (MK1 and MK2 of
       apvet_cmllatch, on SK)
   * - clock nets
     - the ports CLK, CLK_N, CLKB, S and SB that the cell has, and every net
       they reach through gates without passing a group of a storage loop
       (SB, the complement of a mux's select, steers its half of the tail as
       CLKB does)
   * - tail
     - a current source, gated by VBN, IREF or the template's bias pin with one
       channel terminal on VSS, together with the devices gated by a clock net
       on its other terminal (MTAIL, MC1 and MC2 of apvet_cmllatch)

Cross-coupled inverters, whose sources are the rails, are not a keeper, so a
CMOS cell needs no ring.
A current source with no clocked device on its drain is not a tail, so the
diode of apvet_cmlbias is not checked.
In the CMOS latches the feedback runs through a series stack, and in the PDK's
cells below the clock port is GATE or GATE_N and no net is a bias net, so none
of them has a keeper or a tail.

HARD.GR
-------

The ring is the PDK's ptap diffusion (p+ Activ in the p-well, as the PDK's LVS
derives it) where Metal1 covers it, merged.
A keeper or tail device is inside when its whole Activ island, filler included,
lies in one hole of a ring polygon whose Metal1 and ptap both extract on VSS,
and whose Metal1 reaches a VSS label through Metal1 to Metal3 and their vias.
The extraction joins every ptap through the p-well, as the PDK's LVS does, so
the metal path is what shows the ring tied to the rail and not merely to the
substrate.
A ring on VSS through the p-well alone is reported as not on VSS, with
``p-well`` in its ring column.
apvet_cmllatch has two rings, one in each row, each closed on one side by its
VSS rail's tie, and every keeper and tail device is inside one of them.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Status
     - Meaning
     - Marker
   * - inside
     - clean
     - none
   * - not on VSS
     - inside a closed ring whose Metal1 or ptap is another net, or that
       reaches VSS through the p-well alone
     - the device
   * - gap
     - the ring around it is open
     - each gap, once for all the devices of that ring
   * - outside
     - no ring encloses it, or its Activ touches or overlaps the ring
     - the device's Activ

A gap is found by closing the ring, sizing it up and down again by one radius,
from one grid step (0.005 um) doubling twelve times to 20.48 um and then
bisecting to one grid step, until a hole of the closed ring holds the device's
whole Activ.
The pieces that the closing adds and that touch both that hole and the outside
of the ring are the gaps, one finding and one marker each, so a notch in either
face of the ring is not a gap and two gaps in one side are two findings.
A device that no radius up to 20.48 um encloses is outside.
Width and enclosure of the ring below the PDK's minimum are left to the PDK's
DRC.
A cell with a keeper or a tail and no shape on Activ, pSD or Metal1, a cell
with a ring and no VSS label on Metal1 to Metal3, and a CML block with a keeper
and no tail (a bias wire that no longer reaches the current source's gate) are
input errors.

HARD.BR
-------

A bias net is one that answers to VBN, IREF or the template's bias pin, by a
label on it, by KLayout's name for it or by its schematic name.
A rail net answers to VDD or VSS in the same way.
Two shapes that touch on one conductor are one net in the extraction, so a bias
shape that touches a rail shape of its own layer shows as a net that answers to
a bias name and a rail name.
KLayout names a net of two labels after both (``VBN,VDD``), and the labels are
read directly, so a schematic that names the merged net after one of them does
not hide it.
That net is a finding, marked at the Metal under its bias label.

Every other bias net is checked in plan view on every layer it uses (poly,
diffusion, wells, contacts, vias and Metal1 to Metal3) against the rail bands.
A band is the template's rail width (0.44 um) across the whole cell, centred on
y = 0 and 3.78 um for a row cell, and on y = 0, 3.78 and 7.56 um for a block.
A bias shape that overlaps a band is a finding, marked at the overlap, and one
that comes within ``hardening.bias_rail_clearance`` (0.0 um) of it is a finding
marked at the closest edge pair, so a touch is a finding and one grid step
(0.005 um) clear is clean.
A bias shape may cross a VDD or VSS shape of another layer away from the bands,
as the VBN straps of apvet_cmllatch cross its guard rings' Metal1 on Metal2
(design review, row R4).
A PDK cell has no template bands, so its bands are the parts of its own VDD and
VSS Metal1 that run the cell's full width.
A CML block with no bias net is an input error, because a lost label would
otherwise leave nothing to check.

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
The deck writes ``harden.lyrdb``, a KLayout marker database with a category for
each rule and one item at each placement of each finding (its marker, the
measured figure where there is one, and a text naming the rule, cell, nets and
figure), and ``harden.txt``, the report it prints, which ends with
``sn_findings = N``, ``gr_findings = N`` and ``br_findings = N``.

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
       template, a placement at a magnification other than 1, overlapping
       placements, a placed cell with no outline, a shape above Metal3, a
       template or netlist it cannot read, a sequential cell with no storage
       loop, a keeper or tail with no Activ, pSD or Metal1 in the cell, a CML
       block with no bias net or with a keeper and no tail, or a cell that does
       not match the ``--against`` netlist
   * - 3
     - the deck itself failed (a Python exception, printed)

``--count`` is for the ``harden`` bench of ``signoff/apvet.toml``, whose
``harden_sn``, ``harden_gr`` and ``harden_br`` rows judge the counts.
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
violation, in ``make harden-time`` at commit 8140594.

PDK cells
---------

The three rules on the PDK's latch and clock-gate cells, with net names from the
PDK's CDL, from ``make harden-kit`` at commits 8140594 and 893a4e7.
The rules are the project's, not the PDK's, so these findings are reported and
not required to be zero.
Each cell has one storage loop of two nets, so each has one pair.
None has a keeper, a tail or a bias net, so HARD.GR and HARD.BR find nothing to
check in them.

.. list-table:: ``make harden-kit``, commit 893a4e7
   :header-rows: 1
   :widths: 20 18 18 8 16 10 10

   * - Cell
     - Loop
     - Closest pair
     - Type
     - Spacing (um)
     - HARD.GR
     - HARD.BR
   * - sg13g2_dlhq_1
     - {qint, qint_b}
     - qint, qint_b
     - p
     - 0.795 (finding)
     - 0
     - 0
   * - sg13g2_dllr_1
     - {qint, qint_b}
     - qint, qint_b
     - n
     - 1.120
     - 0
     - 0
   * - sg13g2_dlhr_1
     - {qint, qint_b}
     - qint, qint_b
     - n
     - 1.060
     - 0
     - 0
   * - sg13g2_lgcp_1
     - {int_GATE, net1}
     - int_GATE, net1
     - p
     - 1.260
     - 0
     - 0
   * - sg13g2_slgcp_1
     - {int_GATE, net6}
     - int_GATE, net6
     - p
     - 0.980 (finding)
     - 0
     - 0
