Bias tree
=========

``bias_tree`` feeds both tails of the balun and its ``vcm`` from the one
10 uA pin ``iref``. Its schematic, ``design/bias/bias_tree.spice``, and the
currents of its branches are described in the balun reference (section
"Bias tree"). This reference covers the cell's layout, its checks and its
bench. ``bias_tree`` is signed off as a cell of its own, so that the balun
layout can place it whole.

Layout
------

``design/bias/bias_tree.tcl`` is a Magic Tcl assembly script, which
``make`` runs after the library cells are built (target ``blocks``). It
places the seven cells of the schematic as instances under their schematic
names, each with the guard ring that its generator drew, and draws every
wire from the bounding boxes and port boxes of the cells' reports in
``build/report/``. No coordinate is written into the script. Only the
clearances between cells (3 um) and the wire widths are. The script writes
``build/mag/bias_tree.mag`` and ``build/report/bias_tree.tcl``, which lists
each instance with its bounding box, ring and rows moved into the cell's
coordinates for ``make check``, and the eight pins as the block's ports in
the form of a cell's report, so that the balun places the bias tree whole.
The placing and drawing procs are in ``lib/assembly.tcl``, which the balun
assembly uses as well.

The cells stand in rows, from the bottom edge up.

==================  =========================  ============================
Instance            Cell                       Place
==================  =========================  ============================
Xcascode_bias       ``mirror_cascode_bias``    first row, above the vss
                                               rail and the ``vcas`` strap
Xreference          ``mirror_reference``       second row
Xvcm_drop           ``res_vcm``                beside the second and third
                                               rows, right of the pFET
                                               mirror
Xsource             ``mirror_pfet``            third row
Xtail_converter     ``mirror_tail_converter``  top row, left
Xtail_buffer        ``mirror_tail_buffer``     top row, right of a 3 um gap
Xtail_decoupling    ``mim_tail_bias``          right of all rows, full
                                               height
==================  =========================  ============================

The cell is 146.63 um by 52.12 um. The cell buses are metal 2 and run the
full width of each mirror, so the wiring between rows is vertical metal 3
trunks that drop a via 2 onto each bus of their net and cross the others.
Horizontal runs lie in the 3 um channels between rows on metal 2, and on
metal 4 where they cross a whole row. A guard ring is tied to its net by a
via 1 and a via 2 on its bottom side under the trunk of that net.

====================  ==========  ============  ===================================
Port                  Layer       Edge          Reaches
====================  ==========  ============  ===================================
``vdd``               metal 3     bottom        pFET mirror's source and ring,
                                                top of ``res_vcm``
``vss``               metal 2     bottom, full  two trunks to every nFET mirror's
                                  width         source and ring, ``res_vcm``'s
                                                ring, both bottom plates of
                                                ``mim_tail_bias``
``iref``              metal 3     bottom        reference diode
``tail_converter``    metal 3     top           converter tail's drain (x)
``tail_buffer``       metal 3     top           buffer tail's drain
``vcm``               metal 3     top           reference's 20 uA output and
                                                ``res_vcm``
``tail_gate``         metal 3     inside        trunk in the gap between the
                                                tails
``vcas``              metal 3     inside        trunk in the gap between the
                                                tails
====================  ==========  ============  ===================================

``pfet_gate`` is labelled on its trunk in the channel above the reference
as an inner net, so that benches can probe it as ``v(xdut.pfet_gate)``.

Isolation of x
~~~~~~~~~~~~~~

Both tail outputs rise straight from the middle of their drain bus to the
top edge, where the balun's columns stand. ``tail_gate`` and ``vcas`` come
down the gap between the two tails, 1 um apart, and reach the converter
tail's two gate buses at their right ends, leaving the tail cell under its
bottom ring and over its top ring. No wire of the cell therefore runs beside x, the
converter tail's drain, outside the tail cell itself. The buffer tail's
output lies 37 um from x. The table gives the wiring capacitance from x to
the lines that finding R19 of the design review names, summed by ``tclsh
scripts/port_capacitance.tcl`` on the netlists of ``signoff extract`` at
revision 39b7f40. The cell column is ``mirror_tail_converter`` alone, the
cell-extracted figure that closed the balun at revision fbb7759, where
``b`` and ``s`` are on vss.

==========================  ===========  ==============
x to                        Cell, fF     ``bias_tree``,
                                         fF
==========================  ===========  ==============
``vcas``                    7.38         7.49
``tail_gate``               0.02         0.06
``tail_buffer``             none         none
vss                         1.92         2.82
cascode sources (inner)     24.94        24.95
==========================  ===========  ==============

The assembly adds 0.11 fF to ``vcas``, 0.04 fF to ``tail_gate`` and
nothing to the buffer tail's drain. ``make cell_extracted`` at revision
39b7f40 builds the balun with the extracted ``bias_tree`` in place of its
cells. Its ``ac`` bench gives a magnitude error of 0.171 % at ff, 65 C,
against 0.167 % with the bias tree on its cells at revision fbb7759, and
the same supply current, 3.726 to 3.898 mA over the 14 points.

Sign-off
~~~~~~~~

``bias_tree`` is a cell of ``signoff/keaprim.toml`` with its layout and its
schematic. The library cells that the schematic instantiates take their
subcircuits from the cells' own files, so LVS compares every finger of
every mirror, not black boxes. ``signoff run signoff/keaprim.toml --only
drc,lvs,pex`` at revision 39b7f40 gave these results.

=======  ===================================================================
Check    Result
=======  ===================================================================
drc      no violation, in the kit's KLayout deck and in Magic's full rules
lvs      221 devices and 8 ports match, area 7648.9 um2
pex      782.6 fF of wiring capacitance, no resistors (``parasitics = "c"``)
=======  ===================================================================

Layout checks
~~~~~~~~~~~~~

``make check`` flattens ``bias_tree`` and holds each instance to its part
of the cell's report: the ring check on every instance with a guard ring,
and the dummy and order checks on the devices inside each instance with
rows. ``mim_tail_bias`` has neither, and its array is checked on the cell
itself. In the nFET mirrors the ring and the source are both vss in the
block, so a dummy tied to the source in place of the ring passes here and
only the cell's own check finds it. The planted fault
``bias_tree_ring_gap`` opens the ring of Xreference in the block, and the
ring check of that instance fails on it. The fault flattens Xreference in
place, which renames its labels, so the dummy and order checks of that
instance cannot run there either. The balun places the bias tree whole as
``Xbias``, and its check holds the same instances to the same ring, dummy
and order checks on the balun's flattened layout, under names such as
``Xbias/Xreference``.

Bias bench
----------

``bias`` runs on ``bias_tree`` as a command bench, ``tclsh
scripts/bias.tcl``, and gives the ``bias_branch`` stretch row its figure,
the worst error of the six branch currents against their targets. A tail's
current depends on its drain voltage, so the script first solves the
balun's operating point with the ``op`` bench's elements and reads the
voltages that the balun gives both tails, on ``x`` and ``buffer_tail``.
That balun takes the bias tree of the netlist that signoff hands over, and
every other cell from ``build/spice/``.

The script then simulates the bias tree alone. A source holds each tail
output at its drain voltage, ``iref`` is fed 10 uA, and vdd ramps from 0 V
to 1.5 V in 20 us and settles for 40 us more, as in the ``op`` bench.
``vcm``, ``tail_gate`` and ``vcas`` keep their own loads inside the cell,
``res_vcm`` and the two diodes, because the balun adds only gates to them
and a source there would feed the tails from the bench and hide a tree
that does not start. The tails' currents are those of their sources. The
four inner branches are read from 0 V sources that the script puts into
the netlist. The schematic is hierarchical and the extracted netlist flat,
so the script flattens the netlist first and names an inner net of
instance X1 as ``x1_NET``, as extraction does. It then finds each inner
branch's fingers by polarity, gate net and diffusion nets, with drain and
source either way round, and moves their output terminals to a sense net.
A branch without a finger fails the run.

==============  ===================================================  =======
Branch          Fingers                                              Target
==============  ===================================================  =======
converter       the source on ``tail_converter``                     2.2 mA
buffer          the source on ``tail_buffer``                        1.4 mA
pfet_diode      nFET, gate on ``iref``, from ``pfet_gate`` to vss    40 uA
vcm             nFET, gate on ``iref``, from ``vcm`` to vss          20 uA
tail_gate       pFET, gate on ``pfet_gate``, from vdd to             100 uA
                ``tail_gate``
cascode_bias    pFET, gate on ``pfet_gate``, from vdd to ``vcas``    20 uA
==============  ===================================================  =======

Every current is taken at the operating point and at the end of the ramp.
The figures are printed only when both agree within 0.01 % of the target
for every branch. Otherwise the script names each branch that disagrees
and prints no figure, so the row fails at that point (finding R11).

==========================  ==============================================
Figure                      Definition
==========================  ==============================================
``branch_BRANCH_ma``,       current of each branch at the end of the
``branch_BRANCH_ua``        ramp, in mA for the tails and uA for the rest
``converter_drain_v``,      drain voltages of the tails in the balun
``buffer_drain_v``
``ramp_tolerance_pct``      the agreement asked of the ramp's end
``branch_err_pct``          greatest abs(I / target - 1) x 100 over the six
                            branches
==========================  ==============================================

The test ``sense-unchanged`` runs the deck at tt, 27 C on the sensed
netlist and on the schematic as it is, and the tail currents agree within
1e-8.

Branch currents after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/keaprim.toml bias --samples 0`` at revision 7e9c1b6,
on the extracted ``bias_tree``, gave these currents. The start-up check
passed at all six points: every branch's current at the end of the ramp
agreed with the operating point within the 0.01 % asked.

==========  =========  ========  ==========  ======  =========  =======  =====
Point       converter  buffer    pfet_diode  vcm     tail_gate  cascode  error
            mA         mA        uA          uA      uA         uA       %
==========  =========  ========  ==========  ======  =========  =======  =====
tt, 0 C     2.2189     1.4114    40.314      20.967  100.94     19.837   4.84
tt, 65 C    2.2432     1.4267    40.498      20.829  102.01     19.961   4.15
ss, 0 C     2.1904     1.3934    40.071      20.927  99.701     19.558   4.64
ss, 65 C    2.2175     1.4103    40.292      20.794  100.90     19.686   3.97
ff, 0 C     2.2468     1.4291    40.554      21.008  102.14     20.105   5.04
ff, 65 C    2.2696     1.4435    40.702      20.865  103.15     20.229   4.32
limit                                                                    2.0
==========  =========  ========  ==========  ======  =========  =======  =====

The schematic gives the same currents to the digits shown, because the
wiring adds capacitance only. The ``bias_branch`` stretch row is missed at
all six points. The ``vcm`` branch is the worst at every point. At tt,
0 C its drain sits at 1.448 V, 0.81 V above the reference diode's 0.641 V,
while the ``pfet_diode`` branch's drain sits 0.13 V above it, and the 4 um
channel still moves the current by 4.8 % over that difference. Without the
``vcm`` branch the worst error still exceeds 2 % at four points, 3.16 % at
worst in the converter tail at ff, 65 C. The tails inherit the errors of
the ``pfet_diode`` and ``tail_gate`` feeds, whose drains do not sit at the
voltages of their diodes. Closing the row needs the feeds' drain voltages
matched to their diodes.

Branch accuracy study
~~~~~~~~~~~~~~~~~~~~~

Four changes of the tree were tried, each on top of the one before it.
Their original revisions, a4097c5, 959c655, 32125fe and 3a7bd2a, are in no
branch of the repository and cannot be recovered. The attempts are redrawn
from their descriptions as the patch series in ``studies/bias_branch/``,
which applies in order to revision 715c286 of main and is not in the
design. Each patch's commit message gives its changes and its figures.

The redrawn figures are the worst ``branch_err_pct`` of ``signoff sim
signoff/keaprim.toml bias --schematic --samples 0``, run after ``make`` on
revision 715c286 with the patches up to each attempt applied. The lost
revisions' figures came from the same command on the schematic and stand
beside them. The supply ramp started at every point of every attempt, in
the lost revisions and in the patches.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Patch
     - Redrawn, worst %
     - Lost revision, worst %
   * - 1
     - a diode-connected nFET between ``vcm`` and the reference's 20 uA
       sink, a cell of its own
     - ``studies/bias_branch/0001-Bias-branch-attempt-1-an-nFET-level-shift-between-vcm-and-its-sink.patch``
     - 3.17, ff, 65 C
     - 3.17, ff, 65 C
   * - 2
     - ``mirror_pfet`` at 10 um by 4 um fingers
     - ``studies/bias_branch/0002-Bias-branch-attempt-2-mirror_pfet-at-10-um-by-4-um-fingers.patch``
     - 1.81, ff, 65 C
     - 1.81, ff, 65 C
   * - 3
     - ``mirror_reference`` at 8 um by 8 um fingers
     - ``studies/bias_branch/0003-Bias-branch-attempt-3-mirror_reference-at-8-um-by-8-um-fingers.patch``
     - 1.50, ff, 65 C
     - 1.50, ff, 65 C
   * - 4
     - ``mirror_pfet`` back at 8 um by 2 um with a cascode, the level shift
       a pFET diode whose drain biases the pFET cascodes
     - ``studies/bias_branch/0004-Bias-branch-attempt-4-cascoded-mirror_pfet-biased-by-a-pFET-level-shift.patch``
     - 1.87, ff, 65 C
     - 1.62, ff, 65 C

The level shift alone brings the ``vcm`` branch within 0.37 % of its
target, against 0.3 % in the lost revision, and the feeds then set the
worst error. Attempts 2 and 3 break the library's rule of a unit overdrive
near 0.2 V in ``mirror_pfet``. On both patched copies ``tclsh tests/all.tcl
-file mirror.test`` fails ``mirror-unit-overdrive-mirror_pfet`` with an
overdrive of 0.308 V, the figure of the lost revisions.

The redrawn attempt 4 meets the row at all six points, 0.62 to 1.87 %,
where the lost revision gave 0.60 to 1.62 %. It is not taken, for three
reasons that need their own work. First, the balun's phase error rises at
ff, 65 C from 0.038 deg on 715c286 to 0.102 deg with the four patches, in
``signoff sim signoff/keaprim.toml ac --schematic --samples 0``. The lost
revision gave 0.087 deg. Every row of that bench, the phase error's
included, and the ``supply_current`` row of the ``op`` bench stay met at
all six points. The
cause was not found. A likely path is the pFET cascodes' gate overlap,
which couples ``tail_gate`` into their gate node, which the level shift
ties to ``vcm``, but this was not verified. Second, the pFET feeds have
little headroom. At ss, 65 C the cascode of the ``vcas`` feed has 0.137 V
across it, no more than its Vdsat, in the operating point of the bench's
deck for that point, rerun in ngspice with the finger's ``vds`` and
``vdsat`` printed. A side run near the lost attempt 4, with the level shift
3 um wide, left that cascode only about 0.1 V. Third, no layout holds the
change. The lost revision grew the cell from 7649 um2 to 11266 um2 with a
layout of its own. The patches leave ``design/bias/bias_tree.tcl`` as it
is, so that area is not rebuilt, and ``signoff extract`` of ``bias_tree``
fails on the patched copies because the layout does not match the
schematic.

The row stands in ``signoff/pending`` with the figures of this design and
of the redrawn attempt 4.
