Library reference
=================

keaprim draws each primitive with a Magic Tcl generator. A generator is a
proc in namespace ``keaprim`` and follows the shape of Magic's own device
generators in the kit's ``sky130A.tcl``. ``NAME_defaults`` gives the
parameters, ``NAME_check`` validates and normalises them, ``NAME_shapes``
lays out the rectangles and labels, and ``NAME_spice`` writes the
subcircuit. ``keaprim::generate NAME CELL PARAMS BUILD`` runs the four in
turn, paints the cell and writes three files.

=============================  ==============================================
File                           Contents
=============================  ==============================================
``BUILD/mag/CELL.mag``         the cell, on the 5 nm grid, ports labelled on
                               metal in the top cell
``BUILD/spice/CELL.spice``     the subcircuit, written from the parameters
``BUILD/report/CELL.tcl``      the returned dict: bounding box, the layer and
                               box of every port, the guard ring and the rows
=============================  ==============================================

The subcircuit is written from the parameters and never from the drawing, so
that a drawing error shows up in LVS. All geometry comes from
``lib/tech/sky130.tcl``, where each rule value is named by its rule in the
SKY130 rule manual. Shapes are collected before anything is painted. A
parameter outside the device limits or the rules therefore stops the
generator with a message that starts with the parameter's name, and nothing
is written. The same parameters give byte-identical files, because Magic's
save time is replaced by zero in the ``.mag`` file.

Lengths in parameters and in the returned dict are in um. A length must lie
on the 5 nm grid.

pair
----

``pair`` draws a source-coupled pair of low-threshold transistors with
shared diffusion, dummy fingers at both ends of every row and its own guard
ring.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Limits
   * - ``device``
     - ``sky130_fd_pr__nfet_01v8_lvt``
     - this or ``sky130_fd_pr__pfet_01v8_lvt``
   * - ``finger_width``
     - 4
     - at least 0.42
   * - ``length``
     - 0.35
     - at least 0.35, a multiple of 0.01
   * - ``fingers_a``
     - 4
     - 1 to 16, see the finger order below
   * - ``fingers_b``
     - 4
     - 1 to 16
   * - ``rows``
     - 1
     - 1 or 2
   * - ``ring_width``
     - 0.5
     - at least 0.29 for a P+ ring and 0.48 for an N+ ring, a multiple of
       0.01

The nFET pair sits in a P+ substrate ring. The pFET pair sits in an N-well
that also holds its N+ ring and reaches 0.18 um (difftap.10) beyond it.

Ports
~~~~~

======  ================================  =====================================
Port    One row                           Two rows
======  ================================  =====================================
``da``  drain bus of A, metal 2           strap on metal 3, next to the rows
                                          on the left
``db``  drain bus of B, metal 2           strap on metal 3, next to the rows
                                          on the right
``ga``  gate bus of A above the row,      strap on metal 2, far left
        metal 1
``gb``  gate bus of B below the row,      strap on metal 2, far right
        metal 1
``s``   source bus, metal 2               strap on metal 3 outside the ``da``
                                          strap on the left
``b``   guard ring strap, metal 1         guard ring strap, metal 1
======  ================================  =====================================

The subcircuit's port order is ``da db ga gb s b``. Dummy gates and the
outer stripes beside them are wired to the ring in local interconnect, so
they sit on ``b``, the bulk rail.

Finger order
~~~~~~~~~~~~

Neighbouring fingers share a diffusion stripe, so the stripes alternate
between source and drain. Where the order changes from A to B the shared
stripe must be a source, which means that every change of device must fall
on stripes of the same parity. Among the orders that obey this, the
generator takes the one that, in turn, puts a source at both ends of the
row, gives A and B drain stripes in proportion to their fingers, puts the
centroids of A and B closest together, and interleaves A and B most evenly.
The last tie is broken by the order's text, so the choice is repeatable.

One row must read the same from both ends (ABBA), which makes the centroids
of A and B coincide. That needs an even finger count for each device. Two
rows hold one order and, below it, the same order with A and B swapped
(ABBA over BAAB). That needs equal, even finger counts, and then every drain
stripe of A in one row faces a drain stripe of B in the other, so A and B
always get the same number of drain stripes. The search covers up to 16
fingers of each device.

The orders of the library cells, with the net of each stripe above the
fingers (D is a dummy):

``pair_converter``, 16 and 16 fingers, two rows::

    b   s   da  s   db  s   da  s   db  s   db  s   da  s   db  s   da  s   b
      D   A   A   B   B   A   A   B   B   B   B   A   A   B   B   A   A   D
    b   s   db  s   da  s   db  s   da  s   da  s   db  s   da  s   db  s   b
      D   B   B   A   A   B   B   A   A   A   A   B   B   A   A   B   B   D

``pair_buffer``, 8 and 8 fingers, two rows::

    b   s   da  s   db  s   db  s   da  s   b
      D   A   A   B   B   B   B   A   A   D
    b   s   db  s   da  s   da  s   db  s   b
      D   B   B   A   A   A   A   B   B   D

``pair_ratio``, 4 and 6 fingers, one row::

    b   s   db  s   da  s   db  s   da  s   db  s   b
      D   B   B   A   A   B   B   A   A   B   B   D

``pair_pfet`` and ``pair_minimum``, 4 and 4 fingers, one row::

    b   s   da  s   db  s   db  s   da  s   b
      D   A   A   B   B   B   B   A   A   D

Twelve and twelve fingers, and eight and eight, would also fit one row with
a source at both ends and as many drain stripes for A as for B. The
converter and buffer pairs are drawn in two rows, each row holding half the
fingers of each device, which keeps both cells near square. In each row of
``pair_converter`` A and B get three drain stripes, and in each row of
``pair_buffer`` two.

Dummies
~~~~~~~

Each row ends at both sides in one dummy finger. The dummy shares an inner
stripe with the end finger of the row, and that stripe keeps the net that
the order gives it. The outer stripe beyond the dummy is on ``b``. Its
contact column is joined in local interconnect to the dummy's gate contact,
which the ring wiring ties to the ring, and it has no via to any bus. A
dummy therefore has its drain on the net of the shared stripe and its gate,
source and bulk on ``b``, so it is held off.

No device of a pair has its source and drain on one net, and a drain net
carries only the stripes that its fingers share. Were the outer stripe on
the net of the shared stripe, the dummy's source and drain would be one net.
Magic's ext2spice, which writes the netlist that sign-off simulates, gives
the terminal of such a device that has no area of its own the whole
diffusion area of the net, on top of every other device's share. The
extracted netlist would then carry nearly twice the drawn junction area on
that net (finding R17 of the design review). In every library pair that
net is ``s``. In ``pair_converter`` it is ``x`` of the balun, whose junction
capacitance is the Cx on which the converter's phase error depends (see the
balun reference, section "Equation 2-6 agreement").

The table gives the drain and source junction area per um of gate width, as
the test ``spice-junction-per-width`` computes it from the subcircuit. The
``ad`` and ``as`` of each net are summed over all fingers, dummies
included, and divided by the gate width of A for ``da``, of B for ``db`` and
of both for ``s``. A stripe between two fingers gives each of them 0.14 um2
per um. The stripes next to the dummies are sources in every cell, so that
the dummies' halves of them add to ``s``.

==================  ===========  ===========  ===========
Cell                ``da``       ``db``       ``s``
                    um2 per um   um2 per um   um2 per um
==================  ===========  ===========  ===========
pair_buffer         0.1400       0.1400       0.1750
pair_converter      0.1400       0.1400       0.1633
pair_minimum        0.1400       0.1400       0.1750
pair_pfet           0.1400       0.1400       0.1750
pair_ratio          0.1400       0.1400       0.1680
==================  ===========  ===========  ===========

Drain wiring
~~~~~~~~~~~~

Every stripe carries a column of contacts, local interconnect and a metal 1
stripe 0.26 um wide over the full finger width. Three metal 2 buses run over
the fingers along the whole row, ``da`` above ``s`` and ``db`` below it.
In one row they fill the stripe metal from top to bottom, each up to 1 um
high, and need 1.18 um at least. In two rows the buses take the middle
three of five equal slots, 0.675 um each at 4 um fingers and 2.02 um of
stripe metal at least, and the slot next to each gate bus stays empty, so
that no drain track runs along a gate bus. On narrower fingers the metal 1
stripes reach past the diffusion on both sides by the same amount, and the
gate contacts move out with them. Each stripe reaches its own bus through a
via at the crossing. Because every bus spans the same stripes, ``da`` and
``db`` have the same length, the same crossings and the same distance to
the source bus, and the layout is a mirror image about the source bus apart
from which stripes carry the vias. Gates are contacted in a zone above the
row for A and below it for B, each with a metal 1 bus 0.3 um high.

In two rows the straps lie beside the rows, A on the left and B on the
right as mirror images. From the rows outwards they are the drain and the
source on metal 3 and the gate on metal 2. Each drain bus stops at its own
strap, and the source strap lies between the gate strap and the drain
strap, so that the gate strap faces only source metal. In
``pair_converter``, where ``ga`` is the balun's ``in`` and ``da`` its
``on1``, this is what keeps ``in`` away from ``on1`` (finding R22). About
0.11 fF a finger of gate to own drain coupling stays inside the fingers,
between each gate's poly and its drain stripe, where no strap or bus can
reach it. The tests ``coupling-pair_converter`` and
``coupling-pair_buffer`` extract the cells and hold each gate's coupling to
its own drain and to the other drain, and A and B to within 0.02 fF of each
other. The extracted figures are in the table of port capacitances below.

Subcircuit
~~~~~~~~~~

The subcircuit has one instance for every finger, dummies included, with
``w``, ``l``, ``ad``, ``as``, ``pd`` and ``ps``. A stripe between two
fingers is shared equally between them, and an outer stripe belongs wholly
to its dummy, as the dummy's source. The perimeter counts the gate edges,
as Magic's extraction does.

The tests ``spice-junctions-CELL`` hold, for every pair cell, the sums of
area and perimeter on ``da``, ``db``, ``s`` and ``b`` to Magic's extraction
of the drawn cell. They compare the diffusion class of the device stripes,
N+ for an nFET pair and P+ for a pFET pair. The ring's tap is of the other
type and falls in the other class, so on ``b`` the class holds only the
dummies' outer stripes. The test ``spice-no-shorted-fet`` holds every FET
of every library cell's subcircuit to a source and a drain on different
nets.

Rules relied on
~~~~~~~~~~~~~~~

=================  ==========================================================
Rule               Use
=================  ==========================================================
licon.1, licon.11  a stripe between gates is 0.28 um, one contact and its
                   clearance to both gates
licon.5c, poly.7   an end stripe is 0.285 um
licon.14, m1.2     gate contacts lie 0.205 um from the diffusion (nFET), so
                   the gate bus clears the stripe metal, and further out
                   where the stripes reach past narrow fingers
licon.9, psdm.5a   gate contacts of a pFET lie 0.235 um from the diffusion
poly.8, licon.8    poly end cap 0.13 um, head around the gate contact
via.1a, via.4a     metal 1 stripes are as wide as a drawn via, 0.26 um
via2.1a, via2.4    a bus is at least as high as a drawn via 2, 0.28 um
m2.2, m3.1, m3.2   bus and strap spacing
difftap.10         well around an N+ ring
=================  ==========================================================

guardring
---------

``guardring`` draws a closed ring of tap diffusion around an inner box. The
pair generator calls the same code for its own ring.

============== ======= =====================================================
Parameter      Default Meaning
============== ======= =====================================================
``tap``        ptap    ``ptap``, a P+ substrate ring, or ``ntap``, an N+
                       ring in an N-well ring
``width``      4       inner width
``height``     4       inner height
``ring_width`` 0.5     width of the tap diffusion, as for ``pair``
``net``        b       the ring's net, the cell's only port
============== ======= =====================================================

Each side carries a strip of contacts in its middle, which Magic cuts at the
contact pitch. The strips stop one contact spacing short of the corners,
where two strips would otherwise meet closer than licon.2 allows, and the
tap encloses the end of each strip by at least 0.12 um (licon.7). Local
interconnect and a metal 1 strap cover the whole ring, with a strip of mcon
between them. The net is labelled on the metal 1 strap of the bottom side.

The sign-off tool refuses LVS of a cell whose schematic holds no device,
which is the case of a ring on its own. ``make check`` therefore holds the
extracted ring to its subcircuit, and ``signoff/pending`` carries the tool
row. Each ring cell's tap and ring width is also drawn around devices, where
LVS matches it.

==================  ====  ==========  ==================
Ring cell           Tap   Width um    Carried by
==================  ====  ==========  ==================
ring_ptap_small     ptap  0.29        ``pair_minimum``
ring_ntap_medium    ntap  0.48        ``pair_pfet``
ring_ptap_large     ptap  0.7         ``mirror_tail_``
                                      ``converter``
==================  ====  ==========  ==================

The test ``ring-coverage`` holds every ring cell of ``cells/`` to a pair or
mirror cell of the same tap and ring width.

mirror
------

``mirror`` draws a current mirror of unit transistors in one
common-centroid row, with an optional cascode row above it in the same
order, a dummy finger at both ends of every row and its own guard ring. It
draws its rows with the stripe, contact, bus, gate and ring procs of
``pair``.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Limits
   * - ``device``
     - ``sky130_fd_pr__nfet_01v8_lvt``
     - this or ``sky130_fd_pr__pfet_01v8_lvt``
   * - ``finger_width``
     - 4
     - at least 0.42
   * - ``length``
     - 1
     - L of the mirror devices, at least 0.35, a multiple of 0.01
   * - ``unit_fingers``
     - 2
     - fingers of one unit, even, at least 2
   * - ``reference``
     - 2
     - units of the reference branch, 0 or more
   * - ``outputs``
     - ``{2}``
     - a list of 1 to 8 unit counts, each at least 1, one for each output
   * - ``cascode``
     - 0
     - 0 or 1
   * - ``cascode_length``
     - 0.5
     - L of the cascode devices, as for ``length``
   * - ``ring_width``
     - 0.5
     - as for ``pair``

The reference and the outputs together may hold 64 units at most, and at
most one of them may have an odd count. The nFET mirror sits in a P+
substrate ring, and the pFET mirror in an N-well that also holds its N+
ring, as for ``pair``.

Ports
~~~~~

==========  ===============================================================
Port        Drawn as
==========  ===============================================================
``in``      drain bus of the reference, metal 2, in the bottom row without
            cascode and in the cascode row with it. It reaches a metal 2
            strap at the far left that joins the gate bus of the bottom row.
``outN``    drain bus of output N, metal 2, in the same row as ``in``
``vcas``    gate bus above the cascode row, metal 1, only when ``cascode``
            is 1
``s``       source bus of the bottom row, metal 2
``b``       guard ring strap, metal 1
==========  ===============================================================

The subcircuit's port order is ``in out1 ... outN vcas s b``, without
``vcas`` when ``cascode`` is 0. Without cascode the reference is
diode-connected, its drains and all gates being ``in``. With cascode, each
branch's bottom drains go to an inner net of that branch (``inner_in``,
``inner_out1`` and so on), which is the source of its cascode units, and
the bottom gates are tied to ``in``, the drain of the reference cascode.
This is a low-voltage cascode mirror whose cascode gate ``vcas`` is driven
from outside.

With ``reference`` 0 the cell is an output-only mirror, driven from the
diode of another cell. It holds no reference units, no ``in`` or
``inner_in`` bus and no strap for them, and its ``in`` port is labelled on
the metal 1 gate bus of the bottom row. The balun splits its tails so
(finding R19): ``mirror_tail_buffer`` holds the diode on ``tail_gate`` and
the buffer tail, and ``mirror_tail_converter`` holds the converter tail
alone, so that node x runs beside neither the diode's bus nor the buffer
tail's bus.

Arrangement
~~~~~~~~~~~

A unit is ``unit_fingers`` fingers of one branch that share diffusion as
source, drain, source and so on, ending on a source. Any two units can
therefore share their end stripes, and a drain stripe is never shared
between branches. The bottom row holds the mirror devices and the row
above it the cascode devices, each finger straight above the finger that
it cascodes.

Neighbouring cascode units of two branches have different sources, so the
cascode diffusion breaks wherever the branch changes. The break is two end
stripes of 0.285 um with 0.27 um of space between them (difftap.3). The
bottom row keeps one diffusion, and its source stripe at the same place is
as wide as the break, so that the gates of both rows line up. Runs of units
of one branch share diffusion in both rows. Where ``length`` and
``cascode_length`` differ, both rows keep the gate centres, and the row of
the shorter devices gets wider stripes.

Each row ends at both sides in one dummy finger with its gate on ``b``. The
dummy shares its inner stripe with the end unit, and its outer stripe is
tied to its gate contact and through it to the ring, so no dummy has its
source and drain on one net (finding R17 of the design review).

Every stripe carries a contact column and a metal 1 stripe, and the row's
metal 2 buses run over the fingers, one for each net of the row. The bottom
row has one bus for each branch's drain net and one for ``s``, and the
cascode row one for each inner net and one for each port. The buses are
spread evenly over the stripe metal. Where the fingers are too narrow for
them, the stripe metal reaches past the diffusion as in ``pair``. Each
inner net leaves both rows on its buses and joins on a metal 3 strap beside
the rows. The straps alternate from the left, in the order of the drawn
branches, so the reference and even outputs go left and odd outputs right,
and in an output-only mirror ``out1`` goes left. The gates of the bottom row are
contacted below it and those of the cascode row above it, each row with a
metal 1 gate bus. The rows lie 0.56 um apart, enough for both poly end caps
and the poly space (poly.8, poly.2).

Unit order
~~~~~~~~~~

The row reads the same from both ends, so that every branch has its
centroid in the middle of the row. Each branch's units are split into two
halves. The half to the right of the centre is filled place by place,
outward from the centre, and each place goes to the branch that has placed
the smallest fraction of its half so far. A tie goes to the branch listed
first, in the order reference, ``out1``, ``out2`` and so on. The left half
is the mirror image of the right half. A branch with an odd count puts its
odd unit in the centre, between the halves, which is why only one branch
may have an odd count. Because the first place is a tie of all branches,
a reference of an even count lands next to the centre. Apart from ties, the
rule gives the same order whichever way the branches are listed.

The table gives the unit orders of the library cells with one letter for
each unit. R is the reference, and A and B are ``out1`` and ``out2``. Each
unit is two fingers, so the orders in the report and in ``make check`` show
every letter twice.

=========================  =========================  ========================================
Cell                       Units R, A, B              Unit order
=========================  =========================  ========================================
``mirror_reference``       1, 4, 2                    ``ABARABA``
``mirror_pfet``            4, 10, 2                   ``AARAABARRABAARAA``
``mirror_pfet_cascode``    2, 2, 4                    ``BBARRABB``
``mirror_tail_buffer``     1, 14                      ``AAAAAAARAAAAAAA``
``mirror_tail_converter``  0, 22                      ``AAAAAAAAAAAAAAAAAAAAAA``
``mirror_cascode_bias``    2, 1                       ``RAR``
=========================  =========================  ========================================

Unit size
~~~~~~~~~

The finger width and length of each library mirror keep the overdrive of
one unit near 0.2 V. The tests ``mirror-unit-overdrive-CELL`` run an ngspice
operating point of one unit at the tt corner and 27 C, diode-connected at
the unit current and, for the two tail cells, through the cascode with
``vcas`` at 1.0 V, and require an overdrive within 25 mV of 0.2 V. The
table gives the values that ``tclsh tests/all.tcl -file mirror.test``
printed at revision fbb7759. Both tail cells have the unit of
the earlier ``mirror_tail`` and give its figures. ``mirror_reference`` and
``mirror_pfet`` have fingers four and two times as long as before at the
same width over length, which flattens the current that feeds the tail
diode over the corners (balun reference, section "Bias tree").

======================  ============  ============  ======  ==========  ==========  =========
Cell                    Unit current  Finger width  L       Gate        Threshold   Overdrive
                        uA            um            um      V           V           V
======================  ============  ============  ======  ==========  ==========  =========
tail cells              100           4             0.5     0.737       0.518       0.219
``mirror_reference``    10            4             4       0.634       0.444       0.190
``mirror_pfet``         10            8             2       0.690       0.471       0.219
======================  ============  ============  ======  ==========  ==========  =========

The cascode of the tail cells is 0.35 um long. In the same run its
overdrive is 0.164 V and the inner net sits at 0.253 V. A cascode shorter
than the mirror device has the smaller overdrive at the same width, which
leaves more of the tail's drain voltage to the mirror device.

``mirror_tail_buffer`` takes 100 uA into its diode on ``in`` and carries
the buffer tail of 1.4 mA on ``out1``, and ``mirror_tail_converter``
mirrors the same diode into the converter tail of 2.2 mA on its ``out1``.
``mirror_reference`` takes the 10 uA reference and gives 40 uA to the pFET
mirror and 20 uA for a bias branch, and ``mirror_pfet`` turns the 40 uA
into 100 uA for the tail diode on ``out1`` and 20 uA for
``mirror_cascode_bias`` on ``out2``. The balun reference gives the reasons
for these currents and sizes in sections "Sizing within 4 mA" and
"Closure on the extracted cells".

Cascode bias
~~~~~~~~~~~~

``mirror_cascode_bias`` makes ``vcas`` for both tail cells. In the bias
tree its ``out1`` is joined to ``in``, so that its three units form one
diode, fed with 20 uA from ``out2`` of ``mirror_pfet``. Each inner net of
the tails must sit at least 50 mV above the Vdsat of its bottom
device, and low enough that its cascode stays saturated with the tail's
drain at 0.55 V, the least tail drain voltage that the balun's headroom
budget allows at ss, 0 C. The diode must therefore give about 1 V at
20 uA, which takes a low current density and a large overdrive. Its fingers
are 1 um wide and 11 um long, which puts ``vcas`` between 0.97 V and
1.09 V over the corners of the test below. Narrower and shorter fingers of
the same Vgs spread further over the corners, because the kit's threshold
and width corners weigh more on them. The diode's Vgs rises with
temperature while the upper limit falls, so the least room for the cascode
is at ss, 65 C. The balun reference gives the choice of the length in
section "Sizing within 4 mA".

The tests ``mirror-cascode-bias-CORNER-TEMP`` run the subcircuits of the
three cells together in the kit's ``tt``, ``ss`` and ``ff`` sections at
0 C and 65 C, with 100 uA into ``in`` of ``mirror_tail_buffer``, both tail
outputs held at 0.55 V and 20 uA into the diode. They require every inner
net of both tails to lie 50 mV or more above the Vdsat of its bottom
device, every cascode to have Vds above Vdsat, and the tails to carry
2.2 mA and 1.4 mA within 1 %. The bench holds no resistor, so its ss and ff
stand for the specification's ss, high R and ff, low R. In every run the
least room of both kinds is in the converter tail. The table gives the
lines "cascode bias ..." that ``tclsh tests/all.tcl -file mirror.test``
printed with the converter tail of 22 units and the buffer tail of 14. Its
voltages equal those of 12 and 22 units, and of the single ``mirror_tail``
before the split, because the unit and its current are the same.

======  ======  ============  ==========  ===========  ===========  ========  ========
Corner  Temp    ``vcas``      Converter   Bottom       Cascode      Conv.     Buffer
        C       V             inner V     Vdsat V      Vds - Vdsat  tail mA   tail mA
                                                       V
======  ======  ============  ==========  ===========  ===========  ========  ========
tt      0       1.007         0.248       0.178        0.155        2.1945    1.3965
tt      65      1.053         0.300       0.215        0.066        2.1940    1.3962
ss      0       1.043         0.253       0.181        0.146        2.1941    1.3962
ss      65      1.093         0.307       0.218        0.055        2.1934    1.3958
ff      0       0.971         0.243       0.176        0.162        2.1950    1.3968
ff      65      1.015         0.294       0.212        0.077        2.1947    1.3966
======  ======  ============  ==========  ===========  ===========  ========  ========

The converter tail's inner net therefore stays 68 mV or more above its
Vdsat, at ff, 0 C, and its cascode 55 mV or more above its Vdsat, at ss,
65 C. Both output currents lie between 0.2 % and 0.3 % below
2.2 mA and 1.4 mA.

Subcircuit
~~~~~~~~~~

The subcircuit has one instance for every finger of both rows, dummies
included. Instances are named by branch and a count along the row, for
example ``Xout1_3`` in the bottom row, ``Xcascode_out1_3`` in the cascode
row and ``Xdummy_1``. Areas and perimeters of the stripes are shared out as
for ``pair``. An end stripe at a cascode break belongs to one finger only.
A dummy's drain is the stripe that it shares with its row and its source
the outer stripe on ``b``.

The test ``mirror-spice-no-shorted-device`` holds every library mirror
free of devices with source and drain on one net. The tests
``mirror-spice-junctions-CELL`` hold the per-net sums of area and
perimeter of ``mirror_tail_converter``, ``mirror_tail_buffer``,
``mirror_pfet_cascode``, ``mirror_pfet`` and ``mirror_cascode_bias`` to
Magic's extraction of the drawn cell. The inner
nets carry no label, so their sums are compared with the unnamed extracted
nets as a sorted list. The tests ``mirror-ratio-CELL`` simulate the
subcircuit of ``mirror_reference``, ``mirror_pfet`` and
``mirror_cascode_bias`` with every output held at the voltage of ``in``
and require each output current to follow the unit counts within 1 %.
The test ``mirror-ratio-tails`` does the same for both tail cells in one
deck, on the diode of ``mirror_tail_buffer``.

Rules relied on
~~~~~~~~~~~~~~~

=================  ==========================================================
Rule               Use
=================  ==========================================================
licon.1, licon.11  a stripe between gates is 0.28 um, as in ``pair``
licon.5c, poly.7   an end stripe, at a row end or a cascode break, is
                   0.285 um
difftap.3          the diffusion space at a cascode break
poly.8, poly.2     the space of 0.56 um between the rows
m2.2, m2.5         bus spacing, bus ends and the ``in`` strap
via2.1a, via2.4,   the vias and metal 3 straps of the inner nets, as for the
m3.1, m3.2, m3.4   two-row ``pair``
difftap.10         well around an N+ ring
=================  ==========================================================

resarray
--------

``resarray`` draws precision poly resistors, sky130_fd_pr__res_high_po, as
a row of equal vertical segments in its own P+ guard ring. Several resistors
of the same number of segments share the row, interleaved so that they have
one centroid, with a dummy segment at each end. The segments of one resistor
are joined in parallel or in series.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Limits
   * - ``width``
     - 1.41
     - one of 0.35, 0.69, 1.41, 2.85 and 5.73, the widths that the kit
       extracts
   * - ``segment_length``
     - 4
     - at least 0.51, on the 5 nm grid
   * - ``segments``
     - 4
     - segments of each resistor, at least 1, even when there are two or
       more resistors
   * - ``resistors``
     - 2
     - 1 to 26
   * - ``connection``
     - ``parallel``
     - ``parallel`` or ``series``
   * - ``ends``
     - ``alike``
     - ``alike`` or ``opposite``, whether every second resistor is turned
       upside down
   * - ``track_width``
     - ``fill``
     - ``fill`` or a width from 0.26 to 2.1 um for the metal 2 tracks
   * - ``ring_width``
     - 0.5
     - as for ``pair``, at least 0.29 for the P+ ring

``segment_length`` is the length ``l`` of the kit model, which counts
0.08 um of each contact end into the resistor. The drawn body (Magic's
``xhrpoly``) is therefore 0.16 um shorter, and Magic's extraction adds the
0.16 um back. The shortest segment has a body of 0.35 um, the narrowest
that p+poly.1a allows in either direction. The kit's device generator takes
l down to 0.5 um, whose body of 0.34 um would fail that rule.

Ports
~~~~~

======  ====================================================================
Port    Shape
======  ====================================================================
``pk``  first end of resistor k on metal 2, in parallel the bus over the top
        ends of its segments, in series a track over the top of its first
        segment
``nk``  other end of resistor k on metal 2, in parallel the bus over the
        bottom ends, in series a track over the free end of its last
        segment, which is at the top for an even segment count and at the
        bottom for an odd one. With ``ends opposite`` every even k has its
        two ends swapped top for bottom.
``b``   guard ring strap, metal 1
======  ====================================================================

The subcircuit's port order is ``p1 n1 p2 n2 ... b``. Every segment's third
terminal is ``b``, the substrate under the row, which the ring ties.

Arrangement
~~~~~~~~~~~

Each segment is a body of the given width with a contact end of 2.16 um at
the top and at the bottom (one 2 um contact slot, licon.1c, and 0.08 um
beyond it at both ends, li.5). Segments stand 0.48 um apart, the spacing of
the kit's device generator. Every contact end carries mcon and a metal 1 pad
as wide as the segment.

Each net at an end gets a metal 2 track that runs from the first segment it
joins to the last, with a via 1 as wide as the pad at every segment of the
net. Tracks that do not overlap share a height, and each span takes the
first free height counted from the body. Both ends get as many heights as
the busier one needs, split evenly over the contact end up to 1 um each.
When the tracks need more room than the contact end, at their narrowest of
one drawn via 1 (0.26 um) with 0.14 um between them (m2.2), the pads reach
beyond the contact ends. The dummy segments carry the same pads, tied to
the ring in metal 1 at both ends.

A numeric ``track_width`` draws every track at that width and spreads the
tracks of one end evenly over the contact end, because the space between
two tracks sets the capacitance between their nets. The generator refuses
a width at which the tracks of the busier end would stand closer than
m2.2.

With ``ends opposite``, the first resistor runs from the top as above and
the second from the bottom, and so on alternately. The ``nk`` ends of two
neighbouring resistors then lie at opposite ends of the row, so their
tracks never run side by side. A differential load with its ``pk`` ends on
vdd thus couples each output only to vdd in the cell, and not to the
other output.

In parallel, all segments of resistor k run from the ``pk`` bus at the top
to the ``nk`` bus at the bottom. In series, the segments of resistor k are
joined in x order, first at the bottom, then at the top and so on, so that
the resistor winds along the row from ``pk`` at the top of its first
segment. The subcircuit names the joins ``join_k_j``, join j lying between
segments j and j + 1.

Segment order
~~~~~~~~~~~~~

The first half of the row takes the resistors in turn, A, B, C, A, B, C and
so on, and the second half is its mirror image. The row therefore reads the
same from both ends, every resistor has its centroid in the middle of the
row, and within either half each resistor appears once in every group of as
many neighbouring segments as there are resistors. Because every resistor
has the same number of segments, the rule is fixed and picks nothing. A
mirrored row needs an even segment count for every resistor but one, so
with two or more resistors an odd ``segments`` is refused. One resistor
takes any count.

The orders of the library cells, without the dummies at both ends:

==================  ========================
Cell                Order
==================  ========================
res_load_converter  ``ABABABBABABA``
res_load_buffer     ``ABABABABABBABABABABA``
res_bias            ``AAAA``
res_input_bias      ``AAAAAAAAAAAA``
res_gate_bias       ``ABBA``
res_vcm             ``A``
==================  ========================

Subcircuit
~~~~~~~~~~

The subcircuit has one instance for every segment, dummies included, named
``XA1``, ``XB1`` and so on and ``XD1``, ``XD2`` for the dummies. It uses the
fixed-width name that Magic's extraction gives a segment, for example
``sky130_fd_pr__res_high_po_1p41``, with ``l`` as the only parameter, and
the same name and ``l`` come out of ``signoff extract``. The kit defines
each fixed-width name as ``sky130_fd_pr__res_high_po`` of that width. A
dummy has both ends and its substrate on ``b``.

Value and sigma
~~~~~~~~~~~~~~~

The kit model puts one head resistance in series with the body of each
instance. With the tt parameters of the kit (rsh = 325 ohm/sq and no poly
bias) and the narrowing of segments under 0.69 um, a segment of width w and
length l in um has

.. code-block:: none

   weff  = w - 0.001 - 0.0672 * max(0.69 - w, 0)
   head  = 345.8312 / (weff + 0.1558)
   body  = 325 * (l + 0.247) / weff * (1 + 0.514e-3 * dt + 0.122e-5 * dt^2)
   value = head + body

where dt is the temperature less the model's 30 C. Values are given at
27 C, the temperature of the specification's tt corner, where the body is
0.15 % below its 30 C value. N segments give N times the segment's value in
series and its N-th part in parallel, with N heads in either case.

The kit scales both mismatch terms with the drawn width and length, not
with the effective sizes of the head and body. The relative sigma of one
segment is

.. code-block:: none

   sigma = sqrt((6.3 % / sqrt(w) * head / value)^2
                + (2.06 % / sqrt(w * l) * body / value)^2)

from sw_mm_sky130_fd_pr__res_generic_po_head and
sw_mm_sky130_fd_pr__res_high_po, and a resistor of N segments, in series or
in parallel, has that sigma over the square root of N. The report gives
each resistor's ports, segment count, value in ohm and sigma in %.

The library cells, as the reports of ``make`` at revision 135fe26 give
them:

==================  ===========  ========  ========  ======  ==============  ========
Cell                Connection   Segments  w um      l um    Value ohm       Sigma %
==================  ===========  ========  ========  ======  ==============  ========
res_load_converter  parallel     6         1.41      9.74    420.18 (x2)     0.281
res_load_buffer     parallel     10        1.41      5.395   152.04 (x2)     0.317
res_bias            series       4         0.35      4.06    20011.12        1.063
res_input_bias      series       12        0.35      7.405   99970.34        0.429
res_gate_bias       series       2         0.35      24.15   49982.34 (x2)   0.533
res_vcm             series       1         1.41      9.65    2500.35         0.692
==================  ===========  ========  ========  ======  ==============  ========

The loads use 1.41 um segments, and each holds its sigma to 0.4 % or less
by its segment count, as the test ``resarray-value-library`` requires.
With two resistors in a row a segment count must be even. By the formula
above, at the segment length on the 5 nm grid nearest to the load's value,
eight segments of 4.05 um would give the 152 ohm load 0.423 %, so it has
ten. For the 420 ohm load, four segments of 6.1 um would give 0.463 %, so
it has six, which give 0.281 %. The bias resistor is not a load and uses the narrowest width.

``res_input_bias`` is RB of the balun, which biases ``in`` from ``vcm``. It
carries no DC current, and only its value matters, 100 kohm with the heads
included. It uses the narrowest width, in twelve segments in series, which
make the cell nearly square.

``res_gate_bias`` is RG of the balun, one resistor from vdd to each buffer
gate. Like RB it carries no DC current, and only its value matters, about
50 kohm with the heads included. Each resistor is two segments of 24.15 um
in series, with ``ends opposite``, so that each gate has one contact end
and one track at its own end of the row. Six short segments, as in
``res_input_bias``, put both gates and four joins on each end and coupled
each gate to its neighbours' tracks. The balun reference gives the reason
for the gate bias in section "Buffer coupling".

``res_vcm`` sets ``vcm`` 50 mV below vdd with the 20 uA of its mirror
branch. It uses the loads' width, 1.41 um, in one segment, whose head is
8.8 % of its value, between the 6.1 % of a segment of
``res_load_converter`` and the 13.8 % of one of ``res_load_buffer``. The
kit's resistor corners move the sheet resistance and the head by different
fractions, and its transistor corners move the width of the body by
0.011 um, which weighs about four times as much on a 0.35 um segment as on
a 1.41 um one. A segment of the loads' width, with a share of head between
theirs, therefore follows the loads over the corners more closely than a
narrow segment would. Two segments in series would make the head 18 % of
the value. A 0.35 um segment would be 29 % head (717.56 ohm of 2500 ohm),
and its sigma would be 3.7 % against 0.69 %.

The tests ``resarray-ngspice-target-res_input_bias``,
``resarray-ngspice-target-res_gate_bias`` and
``resarray-ngspice-target-res_vcm`` simulate each cell's subcircuit between
``p1`` and ``n1`` and require the hand value of the table and the target,
100 kohm, 50 kohm and 2.5 kohm, within 1 %. The test
``resarray-value-library`` holds the reported values of every cell within
1 % of their targets.

The tests ``resarray-ngspice-segment-CELL`` run one
``sky130_fd_pr__res_high_po`` of each cell's segment size on its own, and
``resarray-ngspice-ports-CELL`` each resistor of the cell's subcircuit
between its ports. Both require agreement with the table within 1 %. The
decks of both tests, run at revision 135fe26 with their values printed,
agree with the table within 0.01 %. The test
``resarray-ngspice-mismatch`` runs 200 copies of ``res_load_buffer`` in the
kit's ``tt_mm`` section with a fixed seed and requires the sigma between
``p1`` and ``n1`` within 20 % of the reported one, and prints both. Its
deck, run at revision 135fe26, gives 0.315 % against the reported 0.305 %.

Rules relied on
~~~~~~~~~~~~~~~

==================  =========================================================
Rule                Use
==================  =========================================================
licon.1c, li.5      a contact end is 2.16 um, one 2 um slot and 0.08 um at
                    each end
p+poly.1a           the body is at least 0.35 um long
poly.9              the ring's tap lies 0.48 um from the segments
m1.5                mcon lies 0.06 um inside the pad
via.4a, via.5a      the pad reaches 0.03 um past the outer tracks
m2.2, m2.5          track spacing, and tracks reach 0.03 um past the end vias
==================  =========================================================

mimarray
--------

``mimarray`` draws a grid of square unit capacitors of the kit's
``sky130_fd_pr__cap_mim_m3_1`` and shares the units out among up to three
capacitors in a common-centroid pattern. A ring of dummy units of the same
size surrounds the grid, unless the array is plain. Each unit is a plate of the MIM layer over its own
island of metal 3. The metal 3 island is the bottom plate, and the MIM plate
is the top plate, contacted up to metal 4 over almost its whole area. A
stacked array adds a ``sky130_fd_pr__cap_mim_m3_2`` over every unit, which
doubles the capacitance of a unit.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Limits
   * - ``unit_side``
     - 2.35
     - side of a unit's MIM plate in um, 1 (capm.1) to 30, a multiple of
       0.01
   * - ``units``
     - ``{4 4}``
     - one unit count per capacitor, each one or more, at most three
       capacitors, at most one odd count
   * - ``columns``
     - 4
     - columns of the active grid, which must divide the total unit count
   * - ``dummies``
     - 1
     - 1 for a ring of dummy units, 0 for a plain array
   * - ``stack``
     - 0
     - 1 for a ``sky130_fd_pr__cap_mim_m3_2`` stacked on every unit, with
       a unit side of 1.72 um at least (m5.1, m5.2), 0 for one capacitor
       a unit

The rows of the active grid follow from the total count and ``columns``.
A count that does not fill the grid is refused rather than padded.

A plain array holds the active units alone, with the bottom-left plate at
the origin. It has no dummy units, no metal 3 ring and no ``dummy`` port.
It suits capacitors that need no matching, such as coupling and
decoupling, where the dummy ring would multiply the area of a few large
units. Its wiring is the same as in an array with dummies.

A stacked unit holds two capacitors of the same side between the same two
nets. The lower one is the ``sky130_fd_pr__cap_mim_m3_1`` of an ordinary
unit, from the metal 3 island to the metal 4 pad. The pad is also the
bottom plate of a ``sky130_fd_pr__cap_mim_m3_2``, whose MIM plate lies over
the lower one and is contacted up to a metal 5 plate. A join next to the
unit, a via 4 over a via 3 on an island of metal 4, brings the metal 5
down to the metal 3 island. The upper capacitor thus has its top plate on
the unit's bottom plate net and its bottom plate on the top plate net, in
parallel with the lower one. A stacked unit holds twice the capacitance of
a single one on the same plate area, so a capacitor needs half the plate
area and half the metal 3 island per pF. Dummies are stacked as well, with
every plate on ``dummy``.

Ports
~~~~~

=================  ========================================================
Port               Drawn as
=================  ========================================================
``top<k>``         top plate of capacitor k, a metal 4 spine beside the grid
``bottom<k>``      bottom plate of capacitor k, a metal 1 spine right of the
                   grid
``dummy``          both plates of every dummy unit, the bottom side of the
                   metal 3 ring around the array, absent in a plain array
=================  ========================================================

Capacitor 1 is lettered A in the pattern, capacitor 2 B and capacitor 3 C.
The subcircuit's port order is ``top1 bottom1 top2 bottom2 ... dummy``,
without ``dummy`` in a plain array.

Bottom plate
~~~~~~~~~~~~

The bottom plate is the metal 3 island under the MIM plate. It lies nearest
the substrate and, with its margin, its via 2 and its metal 2 and metal 1
wiring, it carries the larger parasitic capacitance to the substrate. The
bottom plate must therefore go to the node of lower impedance, where that
capacitance does least harm. In the balun, CB and CD have their bottom plate
on ``vss``. CF has its bottom plate on ``in``, the driven side, and not on
``op1``. CC, the coupling capacitor of the buffer, has its bottom plates on
the buffer gates, as the balun reference explains in section "Circuit".
The decoupling of ``tail_gate`` and ``vcas`` has its bottom plates on
``vss``.

The extracted parasitics of plain one-capacitor arrays, from
``signoff extract`` of scratch cells at revision f0c0141, show the bottom
plate's share falling with the unit side, because the margins and wiring
of each unit add to its plate. Per pF of nominal capacitance:

==============  =======  ============  ============  ============
Unit side, um   Units    Top plate,    Bottom        Area,
                         fF/pF         plate, fF/pF  um2/pF
==============  =======  ============  ============  ============
6               16       5.5           22.5          825
9.5             6        4.1           17.5          684
13              4        3.3           15.1          635
24.35           1        3.0           10.8          572
29.85           1        2.5           9.9           558
==============  =======  ============  ============  ============

Every size also extracts 43 to 49 fF/pF of wiring between the two plates,
in parallel with the capacitor, so the extracted value lies 4 to 5 %
above the nominal one.

A stacked unit halves the plate area per pF, but the bottom plate's
parasitic falls less. ``signoff extract`` of ``mim_coupling``, one stacked
unit of 17.17 um, gives 2.5 fF/pF on the top plate, 8.9 fF/pF on the
bottom plate and 381 um2/pF, against 3.0, 10.8 and 572 for the single
24.35 um plate above. The metal 5 plate and the join are on the bottom
plate net, and Magic gives them 3.0 fF to the substrate, since a scratch
cell of one single 17.17 um plate extracts 7.7 fF from its bottom plate.
Between the two plates the stacked unit extracts 39.5 fF/pF.

Capacitance
~~~~~~~~~~~

The kit model gives a unit of side w the capacitance
c = ca (w + dw)^2, with ca = 2 fF/um2 and dw = 0.15 um at nominal, so a
capacitor of n units has n ca (w + dw)^2. The kit gives
``sky130_fd_pr__cap_mim_m3_2`` the same ca and dw, so a capacitor of n
stacked units has 2 n ca (w + dw)^2. The report holds this value for each
capacitor. The tests ``mim-ngspice-compensation``,
``mim-ngspice-coupling``, ``mim-ngspice-decoupling``,
``mim-ngspice-tail-bias``, ``mim-ngspice-minimum`` and
``mim-ngspice-stack-minimum`` hold an AC run of the subcircuit of each
library cell to it within 1 %. The test ``mim-ngspice-report`` holds the
report of every library cell to the formula.

Arrangement
~~~~~~~~~~~

A cell and its image under a rotation of 180 degrees about the grid centre
always belong to the same capacitor, so that every capacitor's centroid
lies at the centre. The cells are handled in row groups, from the outer rows
inwards. A group is a row with its image row, or the middle row of an odd
grid, whose left half mirrors its right half. A capacitor with an odd count
takes the centre cell. Only one count may be odd, and one odd count makes
the total odd, so the grid then has a centre cell.

The pairs of cells of each capacitor are shared out over the groups in
proportion to the groups' sizes, and within a row each cell goes to the
capacitor whose placed count lags its even share most. A tie goes to the
capacitor with the lower number in the first group and to the higher in
the next, alternately, so that two capacitors of equal count form a
checkerboard on a grid of an even number of rows and of columns. With an
odd column count every row still alternates, but the two middle rows read
the same.

Every row holds at most two capacitors, because the top plates of a row can
reach only the metal 4 tracks of the channels just above and below it. With
three capacitors, the one with most units is spread over every group. Of
the other two, the one with the odd count, or else the smaller one, fills a
band of groups around the middle row, and the last one the groups outside
that band. The band's edge is put where the two fill the same share of
their groups, which spreads the third most evenly. Counts that leave no such
band, and three capacitors in fewer than three rows, are refused with a
message that names ``columns``.

The library cells, top row first, D for a dummy:

``mim_compensation``, CF of four units and CB of twelve::

    D D D D D D
    D B B A B D
    D B A B B D
    D B B A B D
    D B A B B D
    D D D D D D

``mim_tail_bias``, a plain array of two capacitors of two units::

    B A
    A B

``mim_minimum``, 3, 2 and 4 units::

    D D D D D
    D C B C D
    D A A A D
    D C B C D
    D D D D D

``mim_stack_minimum`` has the pattern of ``mim_minimum`` with stacked
units. ``mim_decoupling`` holds capacitor A in all 40 cells of five rows of
eight columns inside its ring, and ``mim_coupling`` is one plain stacked
unit.

The nominal values that the reports of ``make`` give:

==================  =========  ========  ======================
Cell                Unit side  Units     Capacitance fF
==================  =========  ========  ======================
mim_compensation    1.00       4, 12     10.580, 31.740
mim_coupling        17.17      1         1199.930
mim_decoupling      4.85       40        2000.000
mim_tail_bias       22.20      2, 2      1998.090, 1998.090
mim_minimum         1.00       3, 2, 4   7.935, 5.290, 10.580
mim_stack_minimum   1.72       3, 2, 4   41.963, 27.975, 55.950
==================  =========  ========  ======================

``mim_compensation`` holds CF of the balun on ``top1`` and ``bottom1`` and
CB on ``top2`` and ``bottom2``. Its cell file names no unit counts. It takes
them, with the column count, from ``design/balun/sizes.tcl``, which
``scripts/size_balun.tcl`` writes, so the cell follows the sizing without a
hand edit. The cell uses the smallest unit side, 1 um, so that one unit
moves a capacitor by 2.645 fF. Two odd counts cannot both take the centre
cell, and the sizing script only proposes pairs that ``mimarray`` can
build.

``mim_coupling`` holds one side of CC of the balun, and the balun places
it twice, from ``op1`` to the gate of M4 and from ``on1`` to the gate of
M5, with ``top1`` on the converter output and ``bottom1`` on the gate. An
earlier cell interleaved both sides in one array of ten units of 9.5 um a
side. Its extraction held 27.7 fF between the two top plates and 29.5 fF
between the bottom plates, which in antiphase cost most of the balun's
bandwidth (finding R18). CC needs no matching, so each side became one
plain plate of 24.35 um, 1200.5 fF, whose bottom plate carries the least
parasitic per pF of the sizes above. Each side is now one stacked unit of
17.17 um, 1199.93 fF, the side at which the two capacitors together hold
the value of that plate. The balun reference gives the choice of the value
in section "Coupling and tail bias for isolation".

``mim_tail_bias`` decouples the tail bias lines to ``vss``, ``tail_gate``
on ``top1`` and ``vcas`` on ``top2``, with both bottom plates on ``vss``
(finding R19). The interleaving of the two capacitors does no harm, since
both nets are held to AC ground.

Wiring
~~~~~~

Units sit at one pitch across and one up the page, dummies included.
Across, the plates are 1.48 um apart, because the metal 3 islands surround
the plate by 0.14 um (capm.3) and stand 1.2 um apart (capm.2b). A plate then
lies 1.34 um from the next island. Up the page each island reaches 0.405 um
beyond the plate, room for a via 2 at 0.14 um from the plate (capm.8), and a
channel of 1.7 um lies between the islands of two rows. The channel holds
four tracks 0.3 um wide::

    island of the row above
    D  metal 2, bottom plates of the row above
    C  metal 4, top plates of the row above
    B  metal 4, top plates of the row below
    A  metal 2, bottom plates of the row below
    island of the row below

With one or two capacitors, the top plates of the lower-numbered
capacitor of a row leave towards the middle of the grid, up in the lower
half and in the middle row and down in the upper half, and those of the
other capacitor leave the other way. Each unit's bottom plate leaves
opposite to its top plate. A top plate reaches its track with a metal 4
stub on the plate's centre line, and a bottom plate with a via 2 in the
island's margin and a metal 2 stub. Every unit therefore carries the same
two stubs, whatever its capacitor.

Every track runs across the whole active grid to the spine of its net.
Top plate spines are metal 4, capacitor A's left of the grid and B's right
of it. With three capacitors the inner and outer ones both have their
spine on the left, the inner one nearest the grid, and the spread one on
the right. The inner capacitor always leaves its rows towards the middle
and the outer one away from it, whatever their numbers, and the spread one
leaves each row opposite to the other capacitor there, or towards the middle
in a row of its own. The outer capacitor's tracks thus never enter the
channels that the inner spine spans, and the two spines do not cross. The
bottom plate spines are metal 1, right of the top plate spines, and each
track reaches its own spine through a via 1. The top plates are thus
joined on metal 4 and the bottom plates on metal 3, metal 2 and metal 1
only.

Each dummy joins its plates with a via 3 in its island's margin under a
metal 4 stub, and a metal 3 strip leads from its island outwards, down from
the bottom row, up from the top row and sideways from the end columns, to
a metal 3 ring around the array. The ring keeps 1.34 um from every plate.

In a stacked array the metal 4 pad reaches 0.14 um beyond the plate
(cap2m.3), and every metal 4 shape joined to a pad counts as a bottom plate
of the upper capacitor. Tracks and spines of different capacitors therefore
keep 1.2 um between them (cap2m.2b), and metal 4 of another net keeps
1.34 um from an upper plate (cap2m.11, the value of Magic's full rules).
The metal 5 plate lies 0.06 um inside the plate, so that the metal 5 of two
units 1.48 um apart keeps 1.6 um (m5.2). The join lies on the unit's
centre line on the side of its bottom plate stub. Its via 4 lies 1.34 um
beyond the plate, under a metal 5 strip 1.6 um wide (m5.1) from the metal 5
plate, and its metal 3 is a tongue of the island. The channel grows to
6.63 um, since each metal 4 track lies 2.415 um from its island, beyond
the join, and the two metal 4 tracks keep 1.2 um between them. A stacked
dummy has a via 4 0.4 um beyond the plate, just past its via 3, on metal 4
as wide as the via that reaches back to the pad, so that no metal 4 edge
faces the plate across a gap.

Subcircuit and report
~~~~~~~~~~~~~~~~~~~~~

The subcircuit has one ``sky130_fd_pr__cap_mim_m3_1`` instance with ``w``
and ``l`` for every unit, dummies included, top plate first, as Magic
extracts it. A dummy's instance has both plates on ``dummy``. A stacked
unit has a ``sky130_fd_pr__cap_mim_m3_2`` instance of the same size after
it, with the bottom plate net first, since that is the upper capacitor's
top plate.

Besides the keys of every generator, with ``ring`` and ``rows`` empty, the
report holds a ``mim`` dict.

==================  ======================================================
Key                 Value
==================  ======================================================
``dummies``         1 for a ring of dummy units, 0 for a plain array
``net``             the dummy net's name, absent in a plain array
``models``          the models of a stacked unit from the bottom up, absent
                    unless the array is stacked
``grid``            the rows of the full grid, top row first, one letter a
                    unit, D for a dummy
``origin``          lower-left corner of the bottom-left unit's plate, um
``pitch``           unit pitch across and up the page, um
``side``            plate side, um
``capacitors``      for each letter, the ``top`` and ``bottom`` ports, the
                    unit count ``units`` and the nominal value
                    ``capacitance_fF`` at tt
==================  ======================================================

Rules relied on
~~~~~~~~~~~~~~~

======================  ====================================================
Rule                    Use
======================  ====================================================
capm.1                  the smallest unit side, 1 um
capm.2a, capm.2b,       plate pitch across: islands 0.14 um around the plate
capm.3                  and 1.2 um apart, plates at least 0.84 um apart
capm.11                 other metal 3 stays 1.34 um from a plate, the value
                        that Magic's full rules hold, which places the ring
capm.4, via3.4          the MIM contact lies 0.08 um inside the plate
m4.3                    the metal 4 pad lies 0.075 um inside the plate
capm.8, via2.1a, m3.4   a via 2 at 0.14 um from the plate, inside the island
                        margin of 0.405 um
capm.5, via3.1          a dummy's via 3 at 0.14 um from its plate
via2.4a                 the metal 2 stub reaches 0.045 um past its via 2
m4.1, m4.2, m4.5a       tracks 0.3 um wide and apart, the metal 4 tracks
                        0.4 um from the islands, since a dummy's stub on a
                        plate wider than 3 um ends at the island's edge
cap2m.2b, cap2m.3       in a stacked array, metal 4 pads 0.14 um around the
                        upper plate, and metal 4 of two capacitors 1.2 um
                        apart
cap2m.11                other metal 4, such as a join or a spine, stays
                        1.34 um from an upper plate, the value of Magic's
                        full rules
cap2m.4, m5.3, via4.4   the upper contact lies 0.18 um inside the plate, so
                        that the metal 5 plate covers its cuts by 0.31 um
m5.1, m5.2              the metal 5 plate 0.06 um inside the plate, and the
                        smallest stacked side, 1.72 um
via4.1, via4.2          a join's via 4 is drawn 1.18 um, and a dummy's lies
                        0.4 um beyond the plate, 0.8 um from the cuts under
                        the upper contact
cap2m.5, cap2m.8        a via 4 0.2 um and a via 3 0.14 um from an upper
                        plate
======================  ====================================================

Own layout checks
-----------------

``make check`` flattens every built cell, the bias tree and both baluns in
Magic, extracts them, and runs ``scripts/check_layout.tcl`` on the result
with the generator's report.

=============  ==============================================================
Check          Passes when
=============  ==============================================================
ring           on a grid of the ring's tap diffusion, a fill from outside
               never reaches the inside, the metal 1 over the ring is one
               connected piece that closes around it in the same way and
               carries the ring's label, and both cover the reported band
               everywhere
dummies        every row holds as many devices of its kind as the
               generator drew, and ends at both sides in the number of
               dummies that it reported. A dummy transistor has its gate
               and bulk on the bulk rail and each diffusion terminal on a
               port of the cell. A dummy resistor segment has both ends on
               the bulk rail
order          the devices between the dummies follow the reported order.
               Transistors have one gate net for each letter. The segments
               of one letter join into one resistor, in series or in
               parallel, that shares no net with another letter or the ring
mim            every unit of the reported MIM grid holds one extracted
               capacitor, or one of each reported model in a stacked array
               with the upper one's plates on the lower one's nets in
               reverse, the outer ring holds only dummies with both plates
               on the dummy net where the array has dummies, and the units
               of each capacitor share one pair of plate nets of their own
units          the ports of the extraction lie on the labels of the same
               names, which proves that both files were read at one scale
instances      in a block, the reports list the instances of the
               schematics, their boxes lie apart and hold every device
netlist        a ring on its own extracts to no device and to the ports of
               its subcircuit
=============  ==============================================================

A row of the report names its kind, ``fet`` or ``resistor``. The dummy and
order checks run on cells with rows, the MIM check on cells that report a
MIM grid, and the netlist check on the rest. The script keeps its readers of
the ``.mag``, ``.ext`` and report files in ``scripts/check/read.tcl`` and
the ring, row, MIM and assembly checks in files of their own beside it.

The ring check holds the tap diffusion and the metal 1 strap, its mcon and
via1 included, to the band between the reported inner and outer boxes, so
that the ring is as wide as reported everywhere on the loop. A miss names
the layer, the place and the width left across the band there. The ring's
local interconnect is not held to the band, because it only joins each tap
contact to the mcon above it and takes the dummy gate ties at its inner
edge, while the tap diffusion and the metal 1 strap carry the ring. A cut in
the li therefore leaves the li on either side with contacts to both and the
ring one net. A dummy gate tied to li that has lost its contacts would leave
the ring net, and the dummy check reports that dummy as missing, as the
test ``check_layout-dummies-4`` shows for a floating dummy gate.

A dummy's diffusion terminal that has lost its contact floats on a net of
its own, which is no port, so the dummy check fails. The end dummies of a
cascode row are the one exception to the port rule, because they share a
stripe with the cascode's source, an internal net of the cell. Such a net
passes when fingers of another row reach it as well. When the ring's label
has come off the ring, the ring net has no port in the extraction, or its
port reaches no device of the rows. The dummy check then says so instead of
reporting every dummy as missing.

A block drawn as an assembly of library cells, the bias tree and both
baluns, is checked instance by instance on its flattened layout. Its report
lists each instance with the origin and orientation of its placing, in
Magic's names ``0 h v 180 90 270 90v 90h``, and with its cell's bounding
box, ring and rows moved into the block. A row keeps its span in y, and the
row of an instance turned by a quarter (``90 270 90v 90h``) gives its span
in x instead. Both are read as a cell's ring and rows are, and they must lie
inside the instance's bounding box. The units check runs on the whole
block.

The ring check of an instance runs on the layout inside its box and looks
for the label that flattening gives the ring port, such as
``Xreference.b``. The dummy and order checks of an instance take the
extracted devices whose corner lies in its box and move each corner back
into the cell's own frame through the inverse of the placing. They then
hold the devices to the rows of the cell's own report, so that a mirrored or
turned row reads as the cell drew it, and the row positions in their lines
are in that frame. The instance's entry in the block's report must be the
cell's report placed at its origin in its orientation, to half a 5 nm grid
step.

Each port of the instance takes the extracted net that carries its label,
``Xbuffer.b`` for the ring of ``Xbuffer``, which the ``equiv`` lines of the
extraction name. Where the block names the net that its schematic connects
to the port, such as ``vss``, both must be one net. A missing schematic, an
instance that the schematic lacks or places as another cell, a ring net
that is no port of the cell, a port label missing from the extraction and a
port on another named net fail these checks. Where the block joins two
ports of a resistor array, as both loads and RG have their upper ends on
``vdd``, the letters of its order may share that net in the block. Only the
cell's own check keeps them apart there. An instance with a MIM array and
neither ring nor rows is left to the MIM check of its cell.

A block placed whole inside another, such as ``bias_tree`` as ``Xbias`` in
the balun, has no ring or rows of its own. Its instances are checked in the
outer block from its own report and schematic, under names such as
``Xbias/Xreference``, with its placing composed with theirs. A net inside it
that is none of its ports is named with its instance's prefix, such as
``Xbias.pfet_gate``. Its own units check is not run again inside the outer
block.

The instances check of a block passes when the report of each level lists
every instance of that level's schematic and no other, when the boxes of the
instances that hold devices do not overlap by more than half a grid step,
and when every extracted device has its corner in one of those boxes. It
does not look for a device of another kind inside the box of a MIM array.

Note that the source and the ring of each nFET mirror in the bias tree are
one net, ``vss``. A dummy tied to the source instead of the ring therefore
passes in the block, and only the cell's own check, where the two are
separate ports, reports it.

Three deliberate test bugs in ``tests/faults/`` are planted by signoff as
faults. ``guard_ring_gap.patch`` leaves out one side of every ring, and the
ring check must report the ring open. ``dummy_stripe_floating.patch`` leaves
the outer stripe of each left pair dummy unconnected, and the dummy check
must name that dummy. ``bias_tree_ring_gap.patch`` flattens ``Xreference``
into the bias tree in place and erases its tap diffusion across the bottom
of its ring, and the ring check of that instance must report the ring open
while the cell ``mirror_reference`` still passes.

Library cells
-------------

The cells and their drawn sizes, as ``make`` prints them at revision c46e176.
``pair_minimum`` has the shortest and narrowest fingers that ``pair``
takes, ``ring_ptap_small`` and ``ring_ntap_medium`` the narrowest ring
width of their tap, ``mim_minimum`` the smallest MIM unit and
``mim_stack_minimum`` the smallest stacked one, so that DRC
and LVS see the limits of the tables above. ``pair_minimum`` and
``pair_pfet`` carry the narrowest rings as well, so that LVS also matches
them around devices. ``signoff run`` prints each cell's area among its
figures, as ``CELL.area_um2``.

=======================  =========  ========  =========
Cell                     Generator  Width um  Height um
=======================  =========  ========  =========
mim_compensation         mimarray   18.580    22.230
mim_coupling             mimarray   19.950    22.930
mim_decoupling           mimarray   65.500    52.690
mim_minimum              mimarray   17.600    18.720
mim_stack_minimum        mimarray   23.900    42.040
mim_tail_bias            mimarray   49.360    49.120
mirror_cascode_bias      mirror     92.770    3.320
mirror_pfet              mirror     80.410    10.620
mirror_pfet_cascode      mirror     27.660    19.520
mirror_reference         mirror     71.010    6.230
mirror_tail_buffer       mirror     29.170    11.100
mirror_tail_converter    mirror     38.740    11.440
pair_buffer              pair       11.450    11.780
pair_converter           pair       16.490    19.780
pair_minimum             pair       7.910     3.240
pair_pfet                pair       8.650     6.860
pair_ratio               pair       9.590     6.480
res_bias                 resarray   6.460     10.180
res_gate_bias            resarray   6.460     30.270
res_input_bias           resarray   13.100    13.525
res_load_buffer          resarray   43.060    11.515
res_load_converter       resarray   27.940    15.860
res_vcm                  resarray   7.150     15.770
ring_ntap_medium         guardring  7.320     5.320
ring_ptap_large          guardring  15.400    9.400
ring_ptap_small          guardring  2.580     2.580
=======================  =========  ========  =========

Extracted port capacitances
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The balun's cells were redrawn for isolation as well as matching (findings
R18, R19 and R22 of the design review). The tables give the wiring
capacitance that ``signoff extract`` puts between each pair of ports of
every cell that the balun and its bias tree use, summed by
``tclsh scripts/port_capacitance.tcl build/extracted/CELL.spice``. Before is
the library of revision e399553 and after that of revision 4913a3f, both
extracted by ``make cell_extracted``, except that after is the stacked
unit for ``mim_coupling``, extracted by ``signoff extract``. The single
24.35 um plate of revision 4913a3f extracted 12.91 fF from ``bottom1`` to
the substrate, 51.86 fF between the plates and 3.64 fF from ``top1`` to
the substrate. The substrate is the node through
which Magic ties an untied substrate to ground, and ``b`` and ``dummy`` are
on ``vss`` or, for ``mirror_pfet``, on ``vdd`` in the balun. Capacitance to
inner nets, such as the cascode sources and the joints between resistor
segments, and values under 0.1 fF are left out. The transistors' own
capacitances are not in these tables, since the models carry them.

In ``pair_converter`` ``ga`` is ``in``, ``da`` is ``on1``, ``db`` is
``op1``, ``gb`` is ``vcm`` and ``s`` is ``x``. In ``pair_buffer`` the
gates are the buffer gates, the drains the outputs and ``s`` the buffer
tail. ``mirror_tail`` held both tails until the split, with ``in`` on
``tail_gate``, ``out1`` on ``x`` and ``out2`` on the buffer tail. In both
new tail cells ``in`` is ``tail_gate`` and ``out1`` the tail's drain.
``mim_coupling`` held both sides before, with ``top2`` and ``bottom2`` on
``on1`` and the gate of M5, and holds one side now, which the balun places
twice. ``mim_compensation`` changed because the re-trim on the new cells
raised CF from one unit to four.

=======================  ======================  ==========  =========
Cell                     Nets                    Before, fF  After, fF
=======================  ======================  ==========  =========
pair_converter           b, da                   1.73        1.01
pair_converter           b, db                   1.71        1.01
pair_converter           b, ga                   3.26        3.29
pair_converter           b, gb                   3.13        3.17
pair_converter           b, s                    3.68        3.89
pair_converter           da, db                  1.77        1.23
pair_converter           da, ga                  2.62        1.88
pair_converter           da, gb                  0.53        0.42
pair_converter           da, s                   10.18       10.14
pair_converter           db, ga                  0.53        0.42
pair_converter           db, gb                  2.62        1.88
pair_converter           db, s                   10.18       10.14
pair_converter           ga, gb                  1.44        1.45
pair_converter           ga, s                   2.15        2.08
pair_converter           gb, s                   2.16        2.08
pair_buffer              b, da                   1.61        0.87
pair_buffer              b, db                   1.59        0.87
pair_buffer              b, ga                   2.61        2.64
pair_buffer              b, gb                   2.48        2.52
pair_buffer              b, s                    3.52        3.84
pair_buffer              da, db                  1.27        0.91
pair_buffer              da, ga                  1.88        1.29
pair_buffer              da, gb                  0.40        0.30
pair_buffer              da, s                   7.31        7.20
pair_buffer              db, ga                  0.40        0.30
pair_buffer              db, gb                  1.88        1.29
pair_buffer              db, s                   7.31        7.20
pair_buffer              ga, gb                  0.95        0.96
pair_buffer              ga, s                   1.52        1.48
pair_buffer              gb, s                   1.52        1.48
mim_coupling             bottom1, bottom2        29.52
mim_coupling             bottom1, dummy          9.44
mim_coupling             bottom1, substrate      35.62       10.69
mim_coupling             bottom1, top1           85.65       47.37
mim_coupling             bottom1, top2           4.93
mim_coupling             bottom2, dummy          6.79
mim_coupling             bottom2, substrate      30.17
mim_coupling             bottom2, top1           4.53
mim_coupling             bottom2, top2           85.93
mim_coupling             dummy, substrate        63.82
mim_coupling             dummy, top1             9.59
mim_coupling             dummy, top2             17.02
mim_coupling             substrate, top1         4.85        3.00
mim_coupling             substrate, top2         6.34
mim_coupling             top1, top2              27.73
mirror_tail              b, in                   19.19
mirror_tail              b, out1                 0.43
mirror_tail              b, out2                 0.47
mirror_tail              b, s                    4.55
mirror_tail              b, vcas                 14.26
mirror_tail              in, out1                8.58
mirror_tail              in, out2                1.51
mirror_tail              in, s                   13.73
mirror_tail              in, vcas                4.44
mirror_tail              out1, out2              9.91
mirror_tail              out1, vcas              3.54
mirror_tail              out2, vcas              5.80
mirror_tail_converter    b, in                               5.00
mirror_tail_converter    b, out1                             1.29
mirror_tail_converter    b, s                                2.30
mirror_tail_converter    b, vcas                             4.46
mirror_tail_converter    in, s                               5.20
mirror_tail_converter    in, vcas                            0.53
mirror_tail_converter    out1, vcas                          4.03
mirror_tail_buffer       b, in                               12.12
mirror_tail_buffer       b, out1                             0.50
mirror_tail_buffer       b, s                                3.04
mirror_tail_buffer       b, vcas                             8.52
mirror_tail_buffer       in, out1                            6.92
mirror_tail_buffer       in, s                               9.71
mirror_tail_buffer       in, vcas                            3.13
mirror_tail_buffer       out1, vcas                          5.82
mim_tail_bias            bottom1, bottom2                    8.89
mim_tail_bias            bottom1, substrate                  27.60
mim_tail_bias            bottom1, top1                       86.97
mim_tail_bias            bottom1, top2                       2.38
mim_tail_bias            bottom2, substrate                  21.15
mim_tail_bias            bottom2, top1                       1.57
mim_tail_bias            bottom2, top2                       87.54
mim_tail_bias            substrate, top1                     2.10
mim_tail_bias            substrate, top2                     6.59
mim_tail_bias            top1, top2                          8.42
mim_compensation         bottom1, bottom2        0.89        3.48
mim_compensation         bottom1, dummy          0.13        0.80
mim_compensation         bottom1, substrate      0.56        2.88
mim_compensation         bottom1, top1           0.22        0.92
mim_compensation         bottom1, top2           0.17        0.59
mim_compensation         bottom2, dummy          1.65        1.37
mim_compensation         bottom2, substrate      3.46        2.21
mim_compensation         bottom2, top1           0.14        0.55
mim_compensation         bottom2, top2           1.84        1.85
mim_compensation         dummy, substrate        7.46        7.85
mim_compensation         dummy, top1             0.18        0.77
mim_compensation         dummy, top2             1.14        2.03
mim_compensation         substrate, top1         0.28        0.77
mim_compensation         substrate, top2         1.02        1.43
mim_compensation         top1, top2              0.92        2.17
=======================  ======================  ==========  =========

The two sides of the coupling are now separate cells, so no capacitance of
the library cells joins one side to the other.

The converter load, the buffer load and RG were redrawn once more, with
``ends opposite``, to take the capacitance between the two outputs of a
load out of the cell (the second table). In the balun ``p1`` and ``p2``
of each cell are on vdd, ``n1`` is ``on1``, ``outn`` or the gate of M4 and
``n2`` is ``op1``, ``outp`` or the gate of M5. Before is the library of
revision 7281930 and after that of revision f01010a, both summed as above
from ``make cell_extracted``. The converter load's tracks are 0.5 um wide
and spread over the contact end, while the buffer load keeps its full
tracks, which its 160 ohm needs to keep the bus resistance low.

=======================  ======================  ==========  =========
Cell                     Nets                    Before, fF  After, fF
=======================  ======================  ==========  =========
res_load_converter       b, n1                   4.15        4.10
res_load_converter       b, n2                   3.50        3.43
res_load_converter       b, p1                   4.15        4.10
res_load_converter       b, p2                   3.50        3.43
res_load_converter       n1, n2                  7.98
res_load_converter       n1, p2                              5.83
res_load_converter       n2, p1                              5.83
res_load_converter       p1, p2                  7.98
res_load_buffer          b, n1                   5.77        5.77
res_load_buffer          b, n2                   5.73        5.73
res_load_buffer          b, p1                   5.77        5.77
res_load_buffer          b, p2                   5.73        5.73
res_load_buffer          n1, n2                  14.36
res_load_buffer          n1, p1                  0.49        0.49
res_load_buffer          n1, p2                              14.36
res_load_buffer          n2, p1                              14.36
res_load_buffer          n2, p2                  0.17        0.17
res_load_buffer          p1, p2                  14.36
res_gate_bias            b, n1                   0.56        0.57
res_gate_bias            b, n2                   0.21        0.24
res_gate_bias            b, p1                   0.56        0.57
res_gate_bias            b, p2                   0.21        0.24
res_gate_bias            n1, n2                  0.38
res_gate_bias            n2, p2                              0.38
res_gate_bias            p1, p2                  0.38
=======================  ======================  ==========  =========

The sizing of the balun on its extracted cells, at revision fbb7759,
widened ``pair_converter`` to 16 fingers of 8 um a side, lengthened the
loads' segments, the fingers of ``mirror_reference`` and ``mirror_pfet``
and changed the unit counts of the tail cells. The drawing of each cell is
that of the tables above, at its new size. These cells now extract,
summed as above:

=======================  ======================  ========
Cell                     Nets                    fF
=======================  ======================  ========
pair_converter           b, da                   1.30
pair_converter           b, db                   1.30
pair_converter           b, ga                   4.41
pair_converter           b, gb                   4.29
pair_converter           b, s                    6.90
pair_converter           da, db                  2.25
pair_converter           da, ga                  4.32
pair_converter           da, gb                  0.70
pair_converter           da, s                   20.63
pair_converter           db, ga                  0.70
pair_converter           db, gb                  4.32
pair_converter           db, s                   20.63
pair_converter           ga, gb                  1.87
pair_converter           ga, s                   4.64
pair_converter           gb, s                   4.64
mirror_reference         b, in                   27.69
mirror_reference         b, out1                 1.02
mirror_reference         b, out2                 0.84
mirror_reference         b, s                    4.44
mirror_reference         in, out1                12.95
mirror_reference         in, out2                3.59
mirror_reference         in, s                   10.70
mirror_reference         out1, out2              8.72
mirror_reference         out1, s                 2.31
mirror_reference         out2, s                 9.58
mirror_pfet              b, in                   29.40
mirror_pfet              b, out1                 4.32
mirror_pfet              b, out2                 1.37
mirror_pfet              b, s                    9.35
mirror_pfet              b, substrate            110.24
mirror_pfet              in, out1                20.17
mirror_pfet              in, out2                7.09
mirror_pfet              in, s                   30.15
mirror_pfet              in, substrate           4.62
mirror_pfet              out1, out2              4.55
mirror_pfet              out1, s                 9.71
mirror_pfet              out2, s                 6.77
mirror_pfet              s, substrate            0.61
mirror_tail_converter    b, in                   9.03
mirror_tail_converter    b, out1                 1.92
mirror_tail_converter    b, s                    2.89
mirror_tail_converter    b, vcas                 8.07
mirror_tail_converter    in, s                   9.50
mirror_tail_converter    in, vcas                0.98
mirror_tail_converter    out1, vcas              7.38
mirror_tail_buffer       b, in                   8.55
mirror_tail_buffer       b, out1                 0.44
mirror_tail_buffer       b, s                    2.55
mirror_tail_buffer       b, vcas                 5.65
mirror_tail_buffer       in, out1                4.69
mirror_tail_buffer       in, s                   6.39
mirror_tail_buffer       in, vcas                2.14
mirror_tail_buffer       out1, vcas              3.71
=======================  ======================  ========

The cells that were redrawn in neither step extract the same before and
after:

=======================  ======================  ========
Cell                     Nets                    fF
=======================  ======================  ========
res_input_bias           b, n1                   0.56
res_input_bias           b, p1                   0.56
res_vcm                  b, n1                   1.21
res_vcm                  b, p1                   1.21
mim_decoupling           bottom1, dummy          10.64
mim_decoupling           bottom1, substrate      44.44
mim_decoupling           bottom1, top1           102.84
mim_decoupling           dummy, substrate        38.42
mim_decoupling           dummy, top1             10.22
mim_decoupling           substrate, top1         8.39
mirror_cascode_bias      b, in                   33.28
mirror_cascode_bias      b, out1                 1.00
mirror_cascode_bias      b, s                    4.64
mirror_cascode_bias      in, out1                11.79
mirror_cascode_bias      in, s                   4.44
mirror_cascode_bias      out1, s                 10.57
=======================  ======================  ========
