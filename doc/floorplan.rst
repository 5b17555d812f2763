Floorplans and wire estimates
=============================

A Nepreg cell can be simulated with an estimate of its wiring before there is a layout.
``nepreg/estimate.py`` reads a floorplan, places the device groups it names in rows, routes each
listed net as a trunk in the channel above a row with a branch down or up to every group it joins,
and writes the wires as a SPICE subcircuit of resistors and capacitors. The device sizes come from
the cell's netlist, so a resized device moves the groups and changes the parasitics on the next
run. The layer figures are read from the kit's Magic technology file every time the tool runs.

Running the estimator
---------------------

You wire a leaf cell with::

    python3 -m nepreg.estimate leaf --netlist build/xschem/nepreg_ea.spice \
        --floorplan floorplan/nepreg_ea.fp --out build/wired/nepreg_ea.spice

and write the top-level wires with::

    python3 -m nepreg.estimate top --floorplan floorplan/nepreg.fp \
        --out build/wired/nepreg_wires.spice

Both take ``--tech PATH`` to read another technology file. The default is
``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``. Every wire is reported on one line with its
net, layer, total length, squares, resistance, capacitance to substrate and coupling to other
wires. The nets of a leaf that no ``route`` statement names are listed as ideal.

The wired leaf netlist contains the clean netlist unchanged except for two things. The pins of the
devices in each group that a net joins are renamed to that group's own wire end, and an instance
``xwires`` of the subcircuit ``CELL__wires`` is added before ``.ends``. The definition of
``CELL__wires`` follows the cell, so ngspice sees two top-level subcircuits. The ports of the cell
are not changed. The first line of the file names the tool and the three input files.

Leaf floorplans
---------------

A floorplan is a text file with one statement a line. Everything after ``#`` is a comment. Device
names are those of the netlist, and the ``X`` prefix of an instance can be left out (``M1`` matches
``XM1``). Device names are compared without regard to case, net names exactly.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Statement
     - Meaning
   * - ``group NAME ROW ORDER DEVICE...``
     - The devices form one group, placed in row ``ROW`` (1 is the bottom row) at position
       ``ORDER`` from the left.
   * - ``route NET LAYER WIDTH GROUP...``
     - The net is routed on ``LAYER`` with a wire ``WIDTH`` um wide and joins the groups in the
       order given.
   * - ``spacing UM``
     - Edge-to-edge spacing of the trunks in a channel (default 1.0 um).
   * - ``ground NODE``
     - Node that the wire capacitance returns to (default ``vss``).
   * - ``dummy GROUP NET COUNT``
     - The layout places ``COUNT`` dummy fingers of the group's first device beside it, with
       every terminal on ``NET``. They widen the group and load ``NET``.

The layers are ``poly``, ``li``, ``metal1`` to ``metal5``. Group names must be identifiers without
a double underscore. A cell without a ``vss`` port needs a ``ground`` statement that names a node
at AC ground, such as ``vin`` for ``nepreg_pass``.

An example for a five-transistor amplifier with an RC load::

    spacing 0.5
    group tail 2 1 M5
    group pair 2 2 M1 M2
    group load 1 1 M3 M4
    group rc   1 2 R1 C1
    route tail metal1 0.5 pair tail
    route out  metal2 1.0 pair load rc

Group footprints
----------------

Each device copy is a box. The boxes of a group are placed side by side, with ``DEVICE_SPACING``
between them and around the group. The multiplicity is ``m``, or ``mult`` or ``MF`` if ``m`` is
absent, and every copy is a separate box.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Device
     - Width (x)
     - Height (y)
   * - MOS (``*fet*``)
     - nf (L + 0.29) + 0.29
     - W / nf
   * - Poly resistor (``res_high_po_*``, ``res_xhigh_po_*``)
     - from the model name (``1p41`` is 1.41 um), or ``W``
     - L + 2 ``RESISTOR_HEAD``
   * - MIM (``cap_mim_m3_*``)
     - W
     - L

The 0.29 um is the source and drain diffusion length that the kit's xschem symbols use for ``ad``
and ``as``. The constants are set at the top of ``nepreg/estimate.py``.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
   * - ``DEVICE_SPACING``
     - 1.0 um
   * - ``RESISTOR_HEAD``
     - 2.0 um a head
   * - ``TRACK_SPACING``
     - 1.0 um
   * - ``STRAP_WIDTH``
     - 0.3 um
   * - ``GATE_HEAD``
     - 0.5 um

Placement and routing
---------------------

The groups of a row are placed from x = 0 in their order, edge to edge, and aligned to the bottom
of the row. Above every row is a channel that holds the trunks of the nets whose lowest group sits
in that row. The trunks get one track each, in the order of the ``route`` statements, with
``spacing`` between neighbouring trunks and between the outer trunks and the rows. A channel
without trunks has no height.

A trunk runs along x between the centres of the groups it joins. A branch runs along y at the
centre of each group, from the group edge to the middle of the trunk. It starts at the top edge of
a group in the row below the channel and at the bottom edge of a group in a higher row. Every
trunk segment and every branch is one pi section, with its resistance between its two ends and
half of its capacitance at each end.

The wire nodes are named after the net and group.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Node
     - Location
   * - ``NET``
     - Trunk tap of the first group in the ``route`` statement. The ports of the cell and the pins of
       devices outside the listed groups stay on this node.
   * - ``NET__GROUP``
     - Group end of the branch. The pins on ``NET`` of the group's devices are renamed to it.
   * - ``NET__GROUP__tap``
     - Trunk tap of any other group (internal).

Parasitic figures
-----------------

The figures are taken from the ``extract`` section of the technology file, in its first style
(``ngspice`` with the empty variant, shown as ``ngspice()``). The section must state
``units microns`` and ``cscale 1``, so areas and lengths are in um and capacitances in aF.
Only the records that apply to the empty variant are read.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Record
     - Unit
     - Use
   * - ``defaultareacap TYPES PLANE C``
     - aF/um²
     - C times the wire area, to substrate
   * - ``defaultperimeter TYPES PLANE C``
     - aF/um
     - C times the wire perimeter, to substrate
   * - ``defaultsidewall TYPES PLANE C OFFSET``
     - aF, um
     - C l / (s + OFFSET) between neighbouring trunks
   * - ``resist (TYPES)/PLANE R``
     - mΩ/square
     - R times the squares
   * - ``sidehalo``
     - um
     - Trunks farther apart than this do not couple

The tool reads the records of ``allli``, ``allm1`` to ``allm5`` and ``*poly`` (resistance from
``allpolynonres``). The perimeter of a section is twice its length plus its width at each free end,
which leaves out the joints between sections. The squares are the length along the current
divided by the width, so a trunk of 10 um by 2 um has 5 squares and a branch of the same shape has
0.2 squares.

Lateral coupling follows the Magic sidewall model. Two trunks on the same layer and on
neighbouring tracks of one channel, with edge spacing s and a common run l, are coupled by
C l / (s + OFFSET). For ``metal1`` (C = 44, OFFSET = 0.25) at s = 0.3 um this is 80 aF/um. The
capacitance is split into two halves at the ends of the common run. Coupling elements below 1 aF
are dropped.

Device straps and dummies
-------------------------

A group's box holds its devices but not the metal that joins their fingers, so the tool adds
that metal as capacitance to the ground node, on each pin after renaming
(``Cstrap_DEVICE_PIN``). Every diffusion stripe of a MOS device carries a metal1 column of its
length (W / nf) and 0.29 um wide, the outer stripes belonging to the source. A terminal with
more than one stripe also gets a metal1 strap across the device, ``STRAP_WIDTH`` (0.3 um) wide.
The gate gets a poly head of ``GATE_HEAD`` (0.5 um) beyond each end of every finger, and a
metal1 strap across the device at each end. The body pin gets nothing.

Each dummy finger of a ``dummy`` statement is one finger of the group's first device (W / nf by
L), with its straps all on the dummy's net (``Cdummy_GROUP_NET``), and widens the group by
L + 0.58 um. A dummy on the ground node adds width only.

MIM plates
----------

The model of ``cap_mim_m3_1`` holds only its area capacitance, while Magic's extraction adds the
plates' own parasitics. The tool adds the same two terms for every MIM of a leaf, as capacitors
named ``Cplate_DEVICE_top`` and ``Cplate_DEVICE_bottom`` inside the cell, on the device's pins
after renaming:

- between the plates, the ``defaultoverlap`` and ``defaultsideoverlap`` records of ``allm4`` over
  ``allm3`` times the plate area and perimeter (84.03 aF/um² and 70.52 aF/um in the kit's file);
- from the bottom plate to the ground node, the ``metal3`` area and fringe figures times the same
  area and perimeter.

Area and perimeter are those of W by L, times the multiplicity. A capacitor whose two nodes are
the same (a bottom plate on the ground node) is left out. Another MIM model stops the tool with
a message that names the netlist line.

Top-level floorplans
--------------------

At the top level the groups are the leaf instances. The footprint of each block is the bounding box
of that leaf's own placement, computed from the leaf's floorplan and netlist.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Statement
     - Meaning
   * - ``block NAME ROW ORDER NETLIST FLOORPLAN``
     - A leaf instance with the leaf's netlist and floorplan. Relative paths start at the project
       root.
   * - ``route NET LAYER WIDTH BLOCK...``
     - As in a leaf floorplan.
   * - ``ground NODE``
     - Required. Node that the wire capacitance returns to.
   * - ``ports NODE...``
     - Required. Ports of ``nepreg_wires`` in order. You can spread the list over several
       ``ports`` lines.

The hand-written top netlist instantiates ``nepreg_wires`` by position, so the port list must
contain the ground node and every wire end (``NET`` and each ``NET__BLOCK``), each exactly once.
The tool stops if a port is not a wire end or a wire end is not a port. The top-level nets are
checked through this list, because the tool does not read the top netlist. ``spacing`` works as in a
leaf floorplan.

Errors
------

The tool stops with a non-zero exit status and one message on stderr when an input is wrong. A
message about a floorplan or netlist line starts with ``FILE:LINE:``, for example::

    floorplan/nepreg_ea.fp:11: unknown layer 'metal9' (known: li metal1 metal2 metal3 metal4 metal5 poly)

The floorplan is checked for unknown statements, layers, nets, devices and groups, widths and
spacings that are not positive, rows and orders that are not positive integers, and groups without
a pin on a net they are routed to. A missing ``PDK_ROOT`` or technology file is reported with the
missing name or path.

Limitations
-----------

The estimate leaves out vias and contacts, guard rings and well taps, the coupling of branches,
the coupling between a gate and the stripes beside it, coupling between different layers, and
the shielding of the fringe by a neighbouring wire. ``doc/extraction.rst`` sets the estimate of
each drawn cell beside its extraction. Because the fringe is always
counted in full, closely packed trunks come out slightly high in capacitance to substrate.
