Balun
=====

The balun is the single-to-differential converter of Section 2.3 of *CMOS
Front-End Amplifier for Broadband DTV Tuner*, followed by the fully
differential buffer of Section 2.4, coupled to the converter through MIM
capacitors. It is built only from library cells and is biased from one
10 uA pin through the bias tree. This chapter describes the circuit, its
layout, which signoff holds to the specification at every corner and
temperature after extraction, the schematic, and the study of the same
circuit with every library cell replaced by its extracted netlist, on
which the cells were judged before the top level was drawn.

Pins
----

The subcircuit ``balun`` in ``design/balun/balun.spice`` has its pins in
this order.

=======  =========  ==================================================
Pin      Direction  Description
=======  =========  ==================================================
vdd      supply     1.5 V
vss      supply     ground and the only substrate tie
iref     input      10 uA into the pin
in       input      single-ended input, biased on chip from vcm
outp     output     buffer output in phase with ``in``
outn     output     buffer output in antiphase with ``in``
=======  =========  ==================================================

The inner nets ``x``, ``op1``, ``on1``, ``vcm``, ``tail_gate`` and
``vcas`` are nets of the top level, so that the benches can probe them.

Circuit
-------

=================  ======================  =====================================
Instance           Cell                    Connection
=================  ======================  =====================================
Xconverter         ``pair_converter``      M1 (A) gate ``in``, drain ``on1``;
                                           M2 (B) gate ``vcm``, drain ``op1``;
                                           sources on ``x``
Xconverter_load    ``res_load_converter``  R1 from vdd to ``on1``, R2 from vdd
                                           to ``op1``
Xcompensation      ``mim_compensation``    CF from ``in`` to ``op1``, CB from
                                           ``on1`` to vss
Xcoupling_p        ``mim_coupling``        CC from ``op1`` to ``buffer_gate_p``
Xcoupling_n        ``mim_coupling``        CC from ``on1`` to ``buffer_gate_n``
Xgate_bias         ``res_gate_bias``       RG from vdd to each buffer gate
Xbuffer            ``pair_buffer``         M4 gate ``buffer_gate_p``, drain
                                           ``outn``; M5 gate
                                           ``buffer_gate_n``, drain ``outp``;
                                           sources on ``buffer_tail``
Xbuffer_load       ``res_load_buffer``     R4 from vdd to ``outn``, R5 from
                                           vdd to ``outp``
Xinput_bias        ``res_input_bias``      RB from ``vcm`` to ``in``
Xdecoupling        ``mim_decoupling``      CD from ``vcm`` to vss
Xbias              ``bias_tree``           tails on ``x`` and ``buffer_tail``,
                                           ``vcm``
=================  ======================  =====================================

The bottom plate of CF is on ``in``, which the source drives, and that of CB
on vss, so that neither plate's parasitic loads ``op1`` or ``on1``. The
buffer is coupled through CC, whose bottom plates are on the buffer gates.
Their parasitic only deepens the coupling divider, while on ``op1`` and
``on1`` it would lower the converter's pole. RG ties each gate to vdd, so
that the buffer tail sits a gate-source voltage below vdd whatever the
converter's output level (findings R2 and R14 of the design review). The
section Buffer coupling gives the study behind this choice.

============================  =================================  =============
Element                       Size                               Value at tt
============================  =================================  =============
M1, M2                        16 fingers of 8 by 0.35 um each    2.2 mA in all
M4, M5                        8 fingers of 4 by 0.35 um each     1.4 mA in all
R1, R2                        6 segments of 1.41 by 9.74 um      420.18 ohm
                              in parallel
R4, R5                        10 segments of 1.41 by 5.395 um    152.04 ohm
                              in parallel
CF                            4 units of 1 by 1 um               10.58 fF
CB                            12 units of 1 by 1 um              31.74 fF
CC                            one stacked unit of 17.17 by       1199.9 fF
                              17.17 um each
RG                            2 segments of 0.35 by 24.15 um     49982 ohm
                              in series, each
RB                            12 segments of 0.35 by 7.405 um    99970 ohm
                              in series
CD                            40 units of 4.85 by 4.85 um        2000 fF
============================  =================================  =============

The counts of CF and CB come from ``design/balun/sizes.tcl``, which the
sizing script writes from the extracted layouts of ``balun`` and
``balun_uncomp`` (see Sizing of CF and CB). The other sizes were set on
the extracted cells, as section "Closure on the extracted cells" records. The values of the
resistors and capacitors are those of the library's cell reports, from the
kit's tt parameters at 27 C. RG and CC put the coupling's high-pass corner
at 2.65 MHz, far below the band, where it costs 0.01 dB of gain at 50 MHz.

``design/balun/balun_uncomp.spice`` holds ``balun_uncomp``, the same circuit
without CF and CB, which the balance benches use as the reference.

Bias tree
---------

``bias_tree`` in ``design/bias/bias_tree.spice`` mirrors every branch from
the 10 uA at ``iref``. Its pins are ``vdd vss iref tail_converter
tail_buffer vcm tail_gate vcas``. Its layout, checks and bench are in the
bias tree reference.

=================  =======================  ==========================  =======
Instance           Cell                     Branch                      Current
=================  =======================  ==========================  =======
Xreference         ``mirror_reference``     diode on ``iref``           10 uA
                                            out1 pulls the pFET diode   40 uA
                                            out2 pulls ``vcm``          20 uA
Xvcm_drop          ``res_vcm``              vdd to ``vcm``              20 uA
Xsource            ``mirror_pfet``          diode                       40 uA
                                            out1 into ``tail_gate``     100 uA
                                            out2 into ``vcas``          20 uA
Xcascode_bias      ``mirror_cascode_bias``  both branches as one diode  20 uA
                                            on ``vcas``
Xtail_buffer       ``mirror_tail_buffer``   reference on ``tail_gate``  100 uA
                                            out1, buffer tail           1.4 mA
Xtail_converter    ``mirror_tail_``         out1, converter tail        2.2 mA
                   ``converter``
Xtail_decoupling   ``mim_tail_bias``        2 pF, ``tail_gate`` to vss
                                            2 pF, ``vcas`` to vss
=================  =======================  ==========================  =======

``vcm`` is a fixed drop of about 50 mV below vdd, 20 uA through
``res_vcm``, decoupled by CD (finding R15 of the design review). A replica
that tracked the pair's gate-source voltage would leave no headroom for a
current source above it. RB carries no current, so ``in`` sits at ``vcm``
as well.

The converter tail is a cell of its own, mirrored from the diode in
``mirror_tail_buffer``, so that node x runs beside neither the diode's bus
nor the buffer tail's bus, and ``mim_tail_bias`` holds ``tail_gate`` and
``vcas`` to AC ground at the tails (finding R19). Section "Isolation of
the library cells" gives the reasons.

The mirrors that feed ``tail_gate``, ``mirror_reference`` and
``mirror_pfet``, have fingers 4 um and 2 um long at the width over length
of the earlier 1 um fingers. Their outputs sit 0.34 V and 0.24 V further
from the rail than their diodes at ff, 65 C (section "Operating point"), and the longer channel cuts the current that
this costs, so the supply current spans 3.726 to 3.898 mA over the six
points and the crossings on the extracted cells, against 3.470 to
3.850 mA with 1 um fingers. The tails could therefore take 3.6 mA in all
within 4 mA (section "Closure on the extracted cells").

The branches other than the tails draw 0.18 mA from vdd. The cascode gate
``vcas`` of the tail mirror comes from a diode of its own, fed by a pFET
branch. Its fingers are 11 um long, which splits the room below each tail
between the mirror device and its cascode (see Operating point). No branch of the tree depends on a current that the
tree itself sets later, so the tree has no loop, one operating point, and
no start-up path. A cascode bias taken from a branch that the same cascode
carries would form such a loop and could rest with no current (finding
R11).

Layout
------

``design/balun/balun.tcl`` draws ``balun`` and ``balun_uncomp`` from one
floorplan, and ``make`` runs it once the library cells and the bias tree
are built. Every cell is placed from the bounding box and ports of its
report, turned where the floorplan needs it, and every wire is drawn from
the ports of the placed cells. The script holds only clearances, wire
widths and the size of the compensation site. Both blocks are 146.63 um
wide and 135.60 um tall, and signoff measures 19,899 um2 for the ``area``
row, at most 20,000 um2 (finding R27 of the design review).

=================  ========================  ============  ====================================
Instance           Cell                      Orientation   Place
=================  ========================  ============  ====================================
Xbias              ``bias_tree``             as drawn      along the bottom edge
Xdecoupling        ``mim_decoupling``        as drawn      right end of the band above the bias
                                                           tree
Xinput_bias        ``res_input_bias``        upside down   left edge, input row
Xcompensation      ``mim_compensation``      as drawn      fixed site between RB and the
                                                           converter pair
Xconverter         ``pair_converter``        as drawn      on the axis, over the converter tail
Xconverter_load    ``res_load_converter``    as drawn      on the axis, above the pair
Xcoupling_n        ``mim_coupling``          turned 180    left of the converter load
Xcoupling_p        ``mim_coupling``          upside down   right of the converter load, the
                                                           mirror image of Xcoupling_n
Xgate_bias         ``res_gate_bias``         diagonal      on the axis, above the converter
                                                           load
Xbuffer            ``pair_buffer``           mirrored      on the axis, above the coupling row
Xbuffer_load       ``res_load_buffer``       as drawn      on the axis, at the top
=================  ========================  ============  ====================================

The converter, the coupling row and the buffer share one vertical axis,
41.95 um from the left edge, about which the signal routes are mirror
images. ``res_gate_bias`` is mirrored about a diagonal, so that the ends
of its two resistors face left and right. The axis lies as far right as
the input row of RB, the compensation site and the converter pair needs,
and the coupling row must then leave room for the vdd riser before the
decoupling array. The script stops with a message when a cell of another
size no longer fits.

=======  =======  ================  ==========================
Pin      Layer    Edge              Centre, um
=======  =======  ================  ==========================
vdd      metal 4  top, on the rail  41.95
vss      metal 2  bottom            0.50
iref     metal 3  bottom            11.30
in       metal 3  left              57.18 from the bottom
outp     metal 3  top               38.70
outn     metal 3  top               45.20
=======  =======  ================  ==========================

The nets ``x``, ``op1``, ``on1``, ``vcm``, ``tail_gate`` and ``vcas`` are
labelled in the top cell, so that the benches probe them on the extracted
netlist.

Routes
~~~~~~

``x`` rises on metal 3 straight from the converter tail's output bus
inside the bias tree to the source strap of ``pair_converter``, which
stands over it. The bias tree's own ``tail_converter`` pin rises from the
same bus 15.84 um further left and is left as it is.

``on1`` and ``op1`` rise from the pair's drain straps on metal 3 over the
converter load to its buses, ``on1`` to the lower and ``op1`` to the upper
one. In the channel below the coupling row each turns outwards on metal 4
to the top plate of its own coupling array. The two branches are mirror
images, of one length, width and layer, with one via 3 each. Each coupling
array's bottom plate leaves at its outer upper corner and reaches its
buffer gate through the channel above the row on metal 2, again as mirror
images, entering both gate straps of the buffer pair at one height. RG
lies between the arrays above the converter load, turned so that its ends
face the gates, and ties each gate to vdd from there.

``outp`` and ``outn`` run on 1 um of metal 3 from the buffer's drain
straps straight over the buffer load to their pins. The buffer tail rises
from the bias tree in the gap right of the converter load and turns in
above the coupling row, and a vdd trunk stands in the same place in the
gap on the left, so that both coupling arrays have a quiet neighbour.

``in`` runs from RB's lower end along the bottom of the input row, under
the compensation site, and up the gap beside the converter pair to M1's
gate strap, and to its pin at the left edge over RB. It crosses no wire
of ``on1`` except CB's stub, which crosses it once. ``vcm`` runs along the
channel above the bias tree to RB, to M2's gate strap and to the
decoupling array, whose top plate spine is carried down to it on
metal 4.

vdd enters on a 2 um rail of metal 4 along the top edge. Two drops of
0.8 um metal 3 on each side of the axis feed both loads and RG, and a
riser right of the coupling row feeds the bias tree. Every landing on a
load's bus is a pad filled with via 2 cuts, because one cut is 3.4 ohm in
series with the load. The guard rings are tied to one another along the
axis, the input row's rings to the tails' rings in the bias tree, and the
decoupling array to the bottom plate of ``mim_tail_bias``.

Compensation site
~~~~~~~~~~~~~~~~~

``mim_compensation`` stands in a fixed site of 18.6 by 22.25 um, which
holds sixteen 1 um units with their ring of dummies, so that a new trim of
CF and CB moves no other cell. ``balun_uncomp`` leaves the site empty and
drops the array's four stubs: CF's top plate to ``op1`` along the channel
above the bias tree, CF's bottom plate to ``in``, CB's top plate to
``on1``'s drain strap, and the array's ties to vss. The rest of the
drawing is the same, so the two extracted netlists differ by CF, CB and
those stubs only.

Route resistances
~~~~~~~~~~~~~~~~~

The output routes were measured on ``balun`` extracted with wire
resistance (section "Wire resistance"), by ``tclsh
scripts/route_resistance.tcl NETLIST balun NET fet|resistor``. It gives
the resistance from the pin to all terminals of the named kind on the
net, joined into one node, from the net's resistor network.

=======  =====================  =========================
Net      Pin to drains, ohm     Pin to load terminals, ohm
=======  =====================  =========================
outp     8.796                  0.737
outn     8.717                  2.235
=======  =====================  =========================

The routes from the drains to the pins differ by 0.079 ohm. The two
metal 3 trunks are 20.77 and 19.14 um long from the tops of the drain
straps to the top edge, 1 um wide, with no via on the way, and the
pads on the buses are the same on both. By hand their difference is
1.63 squares of 0.047 ohm, 0.077 ohm, against the extracted 0.079 ohm. By
hand each trunk is 0.94 and 0.87 ohm with the pads taken off, so most of
the 8.8 ohm from pin to drains lies in the buffer pair's straps and finger
wiring. The load side is not matched: R4's segments reach ``outn``
through 1.5 ohm more than R5's reach ``outp``, inside
``res_load_buffer``, whose bus on ``outn`` is the inner one. That is 1 %
of R4 and appears only with wire resistance.

Wire resistance
~~~~~~~~~~~~~~~

Signoff extracts ``balun`` and ``balun_uncomp`` with parasitics "c"
only, and ``signoff/pending`` keeps the "rc" extraction open under a
'tool:' row. With "rc" signoff's netlist of ``balun`` holds 25,163
resistors, 22,204 of them on vss with values up to 8.8e14 ohm, and one
run of the ``ac`` bench on it takes about 2 minutes against 5 s with
"c", so the benches at six points and the 80 Monte Carlo samples cannot
end within the 60 minutes that CI has on two cores.

``make wire_resistance`` extracts ``balun`` with "rc" through
``signoff/wire_resistance.toml``, prints the route resistances above and
runs the ``ac`` bench at tt, 65 C. At revision 94c868d it gave, beside
the same bench with ``--corner ss``:

==========  =====  =====  =====  =====  ======  ======  =====  =====
Point       Phase  Phase  Magn.  Magn.  Gain    Gain    BW     BW
            deg    deg    %      %      dB      dB      GHz    GHz
            "c"    "rc"   "c"    "rc"   "c"     "rc"    "c"    "rc"
==========  =====  =====  =====  =====  ======  ======  =====  =====
tt, 65 C    0.033  0.540  0.125  0.668  9.39    9.29    1.169  1.017
ss, 65 C    0.027  0.532  0.099  0.718  10.69   10.57   1.033  0.910
limit       1.5           1.5           6.0             1.0
==========  =====  =====  =====  =====  ======  ======  =====  =====

With wire resistance the bandwidth misses its row at ss, 65 C by 9 %,
and the other rows hold at both points. The split below ran on scratch
copies of the same netlist, each keeping the resistors of one group of
nets and joining every other net's pieces into one node, under the deck
that signoff wrote for the ``ac`` bench at tt, 65 C.

==========================  ======  ======  ======  ======  ======
Resistors kept              Phase   Magn.   Conv.   Gain    BW
                            deg     %       deg     dB      GHz
==========================  ======  ======  ======  ======  ======
none, as "c"                0.033   0.125   0.102   9.387   1.169
``outp``, ``outn``          0.211   0.787   0.100   9.439   1.163
vdd                         0.146   0.666   0.144   9.421   1.165
vss                         0.554   0.533   2.082   9.381   1.135
``op1``, ``on1``, ``in``    0.033   0.125   0.119   9.365   1.122
buffer gates                0.033   0.127   0.104   9.384   1.152
``x``, buffer tail          0.035   0.139   0.107   9.233   1.171
``vcm`` and bias nets       0.034   0.146   0.303   9.365   1.119
all                         0.540   0.668   2.506   9.285   1.017
==========================  ======  ======  ======  ======  ======

The outputs' share of the magnitude error is the load imbalance of the
previous section. The vdd share was 0.65 dB of gain before the pin moved
to the top rail and the drops were widened. The bandwidth is lost in
small shares that add up, most of it in the gates of the two pairs and in
the converter's drains. Magic lumps the poly of each gate finger into one
resistor, about 750 to 930 ohm from each of M2's fingers to ``vcm`` and
likewise on ``in``, because the pairs contact each gate at one end only,
while the resistance that a finger's distributed gate shows is about a
third of its end-to-end value. The vss share comes from the substrate
terminal of every transistor, which Magic puts behind the ring's
diffusion and local interconnect, 120 to 410 ohm from the pin for the
buffer pair's bulk, and which raises the converter's phase error from
0.10 to 2.1 deg. The real substrate also conducts under the devices,
which the extraction does not model. Neither effect is taken at its
extracted value, but both point at the pairs' gate contacts and at the
loads' local interconnect as the places to mend before the bandwidth can
be signed off with wire resistance.

Layout checks
~~~~~~~~~~~~~

``make check`` holds every instance of both blocks to the checks of section "Own layout checks"
of the library reference. Several cells are placed mirrored or turned, and
the dummy and order checks read their rows in the cell's own frame, so that
a row's left end is the end that the cell's report calls left.

=================  ======================  ===========  =========================
Instance           Cell                    Orientation  Checks in the block
=================  ======================  ===========  =========================
Xbias              ``bias_tree``           0            those of its own
                                                        instances, under names
                                                        such as
                                                        ``Xbias/Xreference``
Xinput_bias        ``res_input_bias``      v            ring, dummies, order
Xcompensation      ``mim_compensation``    0            left to the cell's MIM
                                                        check, ``balun`` only
Xconverter         ``pair_converter``      0            ring, dummies, order
Xconverter_load    ``res_load_converter``  0            ring, dummies, order
Xcoupling_n        ``mim_coupling``        180          left to the cell's MIM
                                                        check
Xcoupling_p        ``mim_coupling``        v            left to the cell's MIM
                                                        check
Xgate_bias         ``res_gate_bias``       90v          ring, dummies, order
Xbuffer            ``pair_buffer``         h            ring, dummies, order
Xbuffer_load       ``res_load_buffer``     0            ring, dummies, order
Xdecoupling        ``mim_decoupling``      0            left to the cell's MIM
                                                        check
=================  ======================  ===========  =========================

The buffer gates and ``buffer_tail`` carry no label of the balun, so the
extraction names them after a label of a cell, such as ``Xgate_bias.n1``
and ``Xbias.tail_buffer``. The checks give each port of an instance the net
of its own label and need no block label for it. Both loads and RG have
their upper ends on ``vdd`` in the block, so their order checks hold each
letter to one resistor but let the letters share ``vdd``. The cells' own
checks keep the letters apart.

Benches
-------

The benches are ngspice decks in ``benches/``, listed in
``signoff/benches.toml``, which ``signoff/keaprim.toml`` includes. Each drives ``in`` from an ideal source through
10 pF, feeds ``iref`` from an ideal 10 uA source and loads each output with
500 fF. These elements belong to the benches. Signoff supplies the models,
corner and temperature, and runs the decks on the netlists that it
extracts from the layouts of ``balun`` and ``balun_uncomp``.

========  ======================  =================================================
Bench     Figure                  Definition
========  ======================  =================================================
op        ``idd_ma``              current from vdd at the end of a supply ramp
ac        ``phase_err_deg``       worst abs(Phase(outp) - Phase(outn) + 180 deg),
                                  wrapped into (-180, 180], 50 to 850 MHz
ac        ``mag_err_pct``         worst abs(abs(outp) - abs(outn)) over their
                                  mean, 50 to 850 MHz
ac        ``conv_phase_err_deg``  the phase error of ``op1`` against ``on1``
ac        ``conv_mag_err_pct``    the magnitude error of ``op1`` against ``on1``
ac        ``gain_db``             (outp - outn) over ``in`` at 50 MHz
ac        ``bw_ghz``              first frequency above 50 MHz where the gain
                                  is 3 dB below its 50 MHz value
noise     ``onoise_nv``           density of the noise of outp - outn at 500 MHz,
                                  in nV/rtHz
========  ======================  =================================================

The errors are taken from a linear sweep in 10 MHz steps, which holds both
band edges. The bandwidth comes from a second sweep of 1000 points a decade
from 50 MHz. The tests ``ac-*`` run the deck on an ideal balun of two
single poles and compare every figure with its hand value.

Supply ramp
~~~~~~~~~~~

The ``op`` bench first solves the operating point with vdd at 1.5 V, the
same operating point that the ``ac`` bench uses. It then ramps vdd from 0 V
to 1.5 V in 20 us and lets the circuit settle for 40 us more. The post
script ``scripts/ramp_check.tcl`` compares the settled voltages of ``x``,
``vcm``, ``op1``, ``on1``, ``tail_gate`` and ``vcas`` and the supply current
with the operating point. It prints ``idd_ma`` only when every voltage
agrees within 5 mV and the current within 1 %, the tolerances that the deck
states. Otherwise it names each node that disagrees and prints no figure,
so the ``supply_current`` row fails. This holds a balun that does not start
from the supply ramp to a failing row, even where its operating point is
live (case 1 of the second review of the plan).

The test ``dead-start`` proves it on ``tests/cases/bias_tree_dead_start.spice``,
a bias tree in which the pFET branch and the cascode bias feed each other
with no current from ``iref``. At ss and 0 C its ramp ends with
``tail_gate`` near 0 V and the supply current near 0.07 mA, while the
operating point finds a live state, and no figure is printed. At tt and
27 C the same loop starts from leakage during the ramp.

Balance benches
~~~~~~~~~~~~~~~

``balance_uncomp`` runs on ``balun_uncomp`` and ``balance`` on ``balun``.
Both are command benches that run ``tclsh scripts/balance.tcl uncomp`` or
``comp`` at every corner and temperature. The script finds the fingers on
``x``, M1 and M2 in the netlist that signoff hands it by their terminal
nets, so that renamed, reordered and extracted netlists give the same
result, and runs one deck with the ``ac`` bench's elements. It reads Cx and
gm of M2 from that deck's operating point and the converter's phase error
from its 850 MHz point.

=====================  =================================================
Figure                 Definition
=====================  =================================================
``cx_ff``              Cx, the sum of ``capbs`` of every finger whose
                       source is on ``x`` and ``capbd`` of every finger
                       whose drain is on ``x``, with every MIM device from
                       ``x`` to another net and the wiring capacitance of
                       ``x`` in an extracted netlist
``gm_ms``              gm of M2, summed over its fingers
``overlap_ff``         gate overlap capacitance to ``x`` of every finger on
                       ``x`` outside the pair, which Cx leaves out
``pred_deg``           equation 2-6 at 850 MHz, 360 f Cx / gm in degrees
``uncomp_over_pred``   abs(phase of ``op1`` - phase of ``on1`` + 180 deg)
                       of ``balun_uncomp`` over ``pred_deg``
``comp_over_pred``     the same for ``balun``
``uncomp_sign``,       the sign of the phase error, -1 when ``op1`` lags
``comp_sign``
=====================  =================================================

Both ratios are taken between absolute values, and the signs are printed
beside them (finding R4 of the design review). ``capbs`` and ``capbd`` are
BSIM4's junction capacitances. ``cbs`` and ``cbd`` are intrinsic
transcapacitances and would give a wrong, even negative, Cx (R9). A MIM
device on ``x`` counts with the capacitance that ngspice gives the kit's
capacitor inside it at the operating point, which holds the corner's
parameters and any multiplier of the instance. Any other kit capacitor on
``x``, such as a varactor, would be left out of that sum, so the script
refuses the netlist and names the device. gm is the
intrinsic device's, about 1 % above the slope at the terminals, because the
kit's source resistance lies outside the device (test
``gm-second-simulation``).

Supply bench
~~~~~~~~~~~~

``supply`` runs on ``balun`` as a command bench, ``tclsh
scripts/supply.tcl``. It splits the current from vdd into the two tails and
the rest for the study's table of supply current, which lists the tails
apart from the references because their currents rise with their drain
voltage (finding R13 of the design review). The script
runs one operating point with the ``ac`` bench's elements. It finds the
tail fingers in the netlist that signoff hands it by their terminal nets,
as the balance script does, so that an extracted netlist with renumbered
devices and nets in pieces gives the same sums.

The converter tail is every FET finger with its drain or source on ``x``
except M1 and M2, whose gates are on ``in`` and ``vcm``. The buffer pair is
every finger with its drain or source on ``outp`` or ``outn``, except a
dummy whose gate is on the net of its other terminal. Those other terminals
must all be on one net, the buffer tail net, and the buffer tail is every
finger on that net outside the pair, the dummies of ``pair_buffer`` among
them. The pair is not found by its gates, so the script also serves a
buffer whose gates are biased apart from the converter's outputs.

=====================  =================================================
Figure                 Definition
=====================  =================================================
``converter_tail_ma``  current that the converter tail's fingers draw
                       from ``x``
``buffer_tail_ma``     current that the buffer tail's fingers draw from
                       the buffer tail net
``rest_ma``            ``idd_ma`` less both tails, the bias tree's
                       branches, the ``vcm`` branch and any leakage
``idd_ma``             current from vdd, -i(vdd)
=====================  =================================================

ngspice gives a finger's ``id`` in the sense in which the finger conducts,
also when its drain and source are named the other way round, while
``vds`` changes sign. The script therefore takes the current into the named
drain as ``id`` with the sign of ``vds``. The test ``probe-sums`` puts 0 V
sources between both tail ports and the supply pin of the bias tree and
their nets at tt, 27 C. The tails agree with their sources within 1e-5 and
the rest with the supply pin's within 1e-4, as far as the operating point
has converged.

No row uses the bench, so ``signoff run`` leaves it out. It is run with
``signoff sim signoff/keaprim.toml supply --schematic``, which runs each
corner at its own temperature only. ``--at temp=0,65`` gives the six points
of the binding rows. The tables of supply current in Buffer coupling and
Sizing within 4 mA were made with it.

Bias bench
~~~~~~~~~~

The ``bias`` bench holds the bias tree's branch currents to their targets
at the end of a supply ramp. It is described, with its figures, in the bias
tree reference (section "Bias bench").

Headroom deck
~~~~~~~~~~~~~

``benches/headroom.spice`` prints the drain voltage of both tails and Vds
and Vdsat of one finger of every device. No row uses it, so ``signoff run``
leaves it out. It is run while designing with ``signoff sim
signoff/keaprim.toml headroom --schematic --corner ss``, and works on the
schematic only, because extraction renames the devices.

Noise bench
~~~~~~~~~~~

``benches/noise.spice`` runs the ``noise`` analysis of ngspice at the one
frequency of 500 MHz, with ``v(outp, outn)`` as output and the input source
as reference, and prints the output density as ``onoise_nv``. ngspice gives
the density as an amplitude unless ``sqrnoise`` is set. The stretch row
``output_noise`` prints the figure at every corner and temperature, without
a limit.

The tests ``noise-stand-in-*`` run the deck, with the start-up settings that
signoff gives ngspice, on ``tests/cases/noise_balun.spice``, a stand-in that
has only a resistor R from each output to vss. Each output then has the
density 4kTR / (1 + (2 pi f R C)^2) with its 500 fF load, and the two outputs
add in power. With 1 kohm on both sides the hand value is 3.092102 nV/rtHz,
with 1 and 3 kohm in either order 2.631234 nV/rtHz, and the deck agrees
within 0.01 %. Power instead of amplitude, one output alone, another unit
prefix or 400 MHz would each be off by 16 % or more. On a stand-in that has
no operating point the deck prints ``onoise_nv`` without a value, and on one
with negative resistors, whose noise density is negative, it prints -NAN
(tests ``noise-failed-analysis`` and ``noise-negative-density``). Neither is
a number, so the row fails.

Hand value of the output noise
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``tclsh scripts/noise_hand.tcl CORNER TEMP`` computes a hand value of the
figure from the load, pair and gate bias noise. It builds the schematic
netlist as the sizing script does, with ``mim_compensation``, and runs an
operating point with the noise bench's elements, the noise bench itself and
a copy of it with one summary point, all under the header that signoff
writes. M1 and M2 are found by their gates and ``x``, ``op1`` and ``on1`` as
their drains, and M4 and M5 by their drains on ``outn`` and ``outp``. The
gate of M4 must be on ``op1`` or joined to it by capacitors, and that of M5
likewise to ``on1``. A coupled gate is a node of its own. Its coupling
capacitors are found as the capacitors between the gate and its converter
output, and its bias as chains of resistors in series from the gate to vdd.
Each term is a noise density at a node times the square of its transfer to
the differential output.

======  ==============================  ==============================================
Term    Density at its node             Transfer
======  ==============================  ==============================================
R4, R5  4kT / R                         abs(Zout)^2 of its output
M4, M5  sum of the fingers' Sch         abs(Zout)^2 of its output
RG4,    4kT / RG                        abs(Zg)^2 gm^2 abs(Zout)^2 of its side
RG5
R1, R2  4kT / R                         abs(Zc)^2 gm^2 abs(Zout)^2 of its side
M1, M2  sum of the fingers' Sch         abs((Zc4 gm4 Zout4 + Zc5 gm5 Zout5) / 2)^2
======  ==============================  ==============================================

RG4 and RG5 are the gate bias resistors of M4 and M5. M4 with R2 and RG4 on
``op1`` and ``buffer_gate_p`` drives ``outn``, M5 with R1 and RG5 on
``on1`` and ``buffer_gate_n`` drives ``outp``. Each output has Zout = 1 /
(1/R + gds + j 2 pi f C). Each converter output and its gate form two nodes
joined by the coupling capacitance CC. The converter output has the
admittance 1/R + gds + j 2 pi f C of its own devices, and the gate 1/RG +
j 2 pi f Cg. Zc is the gate voltage for a unit current into the converter
output and Zg that for a unit current into the gate, both from the inverse
of the two nodes' admittance matrix. For a gate on its converter output,
both are the impedance of that node with the gate's capacitance added. gm
is the sum over the fingers of M4 or M5. A noise current in one drain of
either pair gives the same differential current whatever the impedance of
the common source, because the other device returns what the source node
takes. In the transfer of M1 and M2, 4 and 5 name the side of M4 and M5.

R of an output or a converter output is the drop from vdd over the drain
current of the fingers on the node, and gds the sum over those fingers. C
sums the bench's load, capbd and cgdo of the drains on the node and the MIM
devices from it to vss, vdd or ``in``, CF on ``op1`` and CB on ``on1``. Cg
sums, for each finger of the buffer, cgg and cgso and cgdo times 1 + gm
Re(Zout), with the buffer's sources at the differential ground. RG sums the
head and body resistance of each segment of the chain, and CC the MIM
devices of the coupling, both from the operating point.

Sch is the channel noise of a finger as BSIM4 gives it for tnoiMod 1, the
kit's setting, 4kT (Vdsat / Id) ((rnoia (gm + gmbs) + gds)^2 - rnoib^2 (gm +
gmbs + gds)^2), with Vdseff taken as Vdsat. The script reads rnoia and rnoib
from the kit's model file and requires one value of each in every bin,
0.912 and 0.26 for the lvt nFET. The values of every finger come from
``@m...[...]`` of the operating point. A copy of the script with the
long-channel 4kT (2/3) gm in its place gave 7.49 nV/rtHz instead of 9.78,
24 % below the bench, on the directly coupled balun of revision bbab3ba.

At revision 715c286, ``tclsh scripts/noise_hand.tcl tt 27`` gave the terms
below. The last column is the same term in the simulator's noise summary,
which the script prints from its summary run, summed in power over the
fingers or resistor parts of the term and over every noise source of a
FET.

======  ===============  =========  ==========  ============  ==========
Term    Density          Transfer   Hand        Share of the  Simulator
        A^2/Hz           V^2/A^2    nV/rtHz     hand power    nV/rtHz
======  ===============  =========  ==========  ============  ==========
R4      1.090e-22        21119      1.517       3.31 %        1.506
R5      1.090e-22        21119      1.517       3.31 %        1.505
M4      1.417e-22        21119      1.730       4.30 %        1.745
M5      1.417e-22        21119      1.730       4.30 %        1.748
RG4     3.311e-25        117080     0.197       0.06 %        0.185
RG5     3.311e-25        118600     0.198       0.06 %        0.196
R1      3.945e-23        70271      1.665       3.99 %        1.632
R2      3.945e-23        70741      1.671       4.01 %        1.513
M1      3.782e-22        70499      5.164       38.33 %       4.656
M2      3.782e-22        70499      5.164       38.33 %       4.983
total                               8.340                     8.080
======  ===============  =========  ==========  ============  ==========

==================  ===========  ======  ======  ==========
Node                R            C, fF   CC, fF  abs(Z), ohm
==================  ===========  ======  ======  ==========
``outn``, ``outp``  152.04 ohm   514.3           145.3
``on1``             420.18 ohm   81.4            350.9
``op1``             420.18 ohm   62.9            352.1
``buffer_gate_p``   50.06 kohm   80.6    1199.9  424.5
``buffer_gate_n``   50.06 kohm   80.6    1199.9  427.2
==================  ===========  ======  ======  ==========

abs(Z) of a converter output is its driving-point impedance with the
coupling and the gate, and that of a gate is abs(Zg). abs(Zc) is 329.9 ohm
on ``op1`` and 328.8 ohm on ``on1``, so the coupling passes 93.7 % of the
converter output's voltage to the gate. gm is 5.547 mS on each side.

RG4 and RG5 together are 0.11 % of the hand power and 0.06 % of its
amplitude. The bench comparison cannot see them, so no test removes them
from the sum. The test ``noise-hand-terms`` instead holds each of the ten
terms to the simulator's within 10 % in amplitude, which catches a factor
of 2 in the power of any one of them, and ``noise-hand-terms-doubled`` and
``noise-hand-terms-halved`` show that RG5 doubled and RG4 halved are found.
Note that the M1 term of the simulator lies 9.8 % below the hand's, close
to that bound, for the reason given below.

The summary also gives the size of what the hand value leaves out. The
simulator's other sources are 4.8 % of its power. Of these, the noise of
``vcm``, which reaches the gate of M2 from ``res_vcm`` and from the mirror
that pulls ``vcm``, is 4.4 %, the tails 0.28 % and RB 0.09 %. Within the
FET terms of the simulator, flicker noise and the series and body
resistances of the four pair devices are 0.06 % of the power.

The hand value leaves out the velocity saturation terms of rnoia and
rnoib. Against the simulator it puts M4 and M5 1 % low in amplitude and
R4 and R5 1 % high. The simulator's terms of R1 and M2 lie 2.0 % and 3.5 %
below the hand's, and those of R2 and M1 9.5 % and 9.8 % below. The hand
value holds ``in`` and ``vcm`` at AC ground, while the source's 10 pF and
CD hold them there only in part, and the Cgd and gate-source capacitance
of M1 and M2 couple the converter outputs and x into them. An ngspice AC
run at tt, 27 C of the script's netlist and header at revision 715c286,
with the noise bench's elements, the input source off and a unit current
at 500 MHz, gave the transfers of R1, R2, M1 and M2 as a current into
``on1``, into ``op1``, from ``on1`` to x and from ``op1`` to x. They lie
3.9 %, 18.0 %, 17.0 % and 5.1 % below the hand's in power. With 1 uF added
from ``vcm`` and from ``in`` to vss, all four lie 2.9 to 3.2 % below, the
same on both sides. The decks of this run were not kept. At revision
c0bfec1, before the balun was sized on its extracted cells, a differential
AC run placed the hand value's excess on these terms in the conductance
and capacitance of the converter outputs, among them the end capacitance
of R1 and R2, and in the buffer's gain, which the Cgd of M4 and M5 lowers.
That run was not made again, so the part common to both sides at revision
715c286, 1.5 % in amplitude, is not split.

RG4 and RG5 are 6 to 8 % and 1 to 2 % high against the simulator at the
three tt points. RG4 lies on the side of ``op1``, as R2 does. The
resistance of their chains leaves out the body's temperature coefficient,
which is 1.8 % at 65 C.

The script refuses a buffer whose gates are neither on ``op1`` and ``on1``
nor coupled to them through capacitors, a coupled gate whose bias chain
ends elsewhere than at vdd, a bias segment of a resistor whose parts it
does not know, and any resistor, capacitor, gate, drain or source on its
nodes that its terms do not cover. The directly coupled buffer still
works. With the coupling and the gate bias removed and the buffer's gates
on ``op1`` and ``on1``, the run of the test ``noise-hand-direct`` gives
8.644 nV/rtHz against 8.375 from the bench at revision 715c286.

The table compares the bench's figure with the hand value at the six
points. The figures were printed by ``signoff sim signoff/keaprim.toml
noise --schematic --samples 0 --at temp=0,65`` at revision 715c286, the
hand values by ``tclsh scripts/noise_hand.tcl CORNER TEMP`` at the same
revision, whose own noise run gives the same figures.

==========  ===========  ===========  ======
Point       Bench        Hand         Ratio
            nV/rtHz      nV/rtHz
==========  ===========  ===========  ======
tt, 0 C     8.116        8.349        0.972
tt, 65 C    8.055        8.354        0.964
ss, 0 C     9.377        9.727        0.964
ss, 65 C    9.160        9.585        0.956
ff, 0 C     6.722        6.825        0.985
ff, 65 C    6.761        6.929        0.976
==========  ===========  ===========  ======

The test ``noise-hand`` holds the bench at tt, 27 C to the hand value within
5 % in amplitude, which catches a factor of 2 in power and a missing or
doubled M1 or M2 term. At revision 715c286 the bench lies 3.1 % below the
hand value there. Further tests show that an operating point or a
noise summary without a value or with a value that is no number fails, and
that the script refuses the netlists above and a model that the kit's file
does not hold.

Stages deck
~~~~~~~~~~~

``benches/stages.spice`` prints the gain at 50 MHz and the upper 3 dB
frequency of each stage apart, the converter from ``in`` to ``op1 - on1``
as ``converter_db`` and ``converter_ghz`` and the buffer from ``op1 - on1``
to ``outp - outn`` as ``buffer_db`` and ``buffer_ghz``. The buffer's figures
include the coupling divider. No row uses it. The tests ``stages-*`` run it
on an ideal balun of two single-pole stages, ``tests/cases/ideal_stages.spice``,
and compare every figure with its hand value within 0.0005.

Buffer coupling
---------------

The output errors are set mostly by the buffer, and the buffer needs a
cascoded tail with room to work (finding R2). Three ways of biasing the
buffer gates were run on the balun as sized at revision 7e7cf84, at ss,
high R, 0 C and 65 C.

==========  ===============================================================
Variant     Netlist
==========  ===============================================================
AC          the design, CC from the converter outputs and RG to vdd
direct      M4 gate on ``op1`` and M5 gate on ``on1``, without CC and RG
bleed       direct, and 30 pFET fingers of 8 by 1 um from vdd into each of
            ``op1`` and ``on1``, their gates on the diode of ``mirror_pfet``,
            which carry current past R1 and R2
==========  ===============================================================

The figures below come from ``signoff sim signoff/keaprim.toml BENCH
--schematic --corner ss --at temp=0,65 --samples 0`` for the benches ``ac``,
``supply`` and ``headroom`` at revision 7e7cf84, the direct and bleed
variants with ``design/balun/balun.spice`` changed as the table above says.
Room is Vds less Vdsat of one finger, in mV. The variants' netlists are not
kept, because no test uses them. The balun has been sized again since, on
its extracted cells, with other tails, pairs and loads, so the AC columns
are not the present design's. Its present figures are in sections
"Operating point" and "Figures on the schematic".

===================================  ======  ======  ======  ======  ======  ======
Figure                               AC      AC      direct  direct  bleed   bleed
                                     0 C     65 C    0 C     65 C    0 C     65 C
===================================  ======  ======  ======  ======  ======  ======
buffer tail drain, V                 0.555   0.549   0.226   0.215   0.351   0.335
converter tail drain ``x``, V        0.607   0.617   0.607   0.617   0.610   0.620
room of M1, mV                       346     275     346     275     504     440
room of M4, mV                       528     470     892     866     741     701
room of the converter tail, mV       63      79      63      79      63      79
room of its cascode, mV              212     128     212     128     214     131
room of the buffer tail, mV          61      75      -19     -61     42      16
room of its cascode, mV              160     61      -142    -229    -38     -136
converter tail, mA                   1.188   1.221   1.188   1.221   1.189   1.222
buffer tail, mA                      2.177   2.236   1.971   1.858   2.147   2.149
rest, mA                             0.180   0.183   0.180   0.183   0.180   0.183
supply, mA                           3.546   3.641   3.340   3.263   3.515   3.554
phase error, deg                     0.22    0.21    0.21    0.02    0.14    0.12
magnitude error, %                   0.55    0.69    0.27    0.38    0.63    0.87
gain, dB                             12.48   10.64   12.73   10.72   12.25   10.45
bandwidth, GHz                       1.202   1.178   1.181   1.158   0.956   0.930
===================================  ======  ======  ======  ======  ======  ======

AC coupling is chosen. It is the only variant that gives the buffer tail
the 0.55 V of the headroom budget at ss, 0 C and keeps both of its devices
saturated at both temperatures. Coupled directly, the buffer tail sits
near 0.22 V, because the gates sit at the converter's output level of about
1.1 V, and both tail devices are in triode. The buffer tail current is then
set by the converter's output level and not by the mirror, and it falls
from 2.18 mA to 1.86 to 1.97 mA. On the schematic the direct variant has
the smaller output errors, so the choice rests on headroom and a defined
tail current, not on the errors. To give a cascoded tail 0.55 V, the direct
gates would have to sit at about 1.5 V, with no drop across R1 at all. The
bleed raises ``op1`` at ss, 0 C from 1.103 V to 1.262 V (``op`` bench, same
revision). With R1 at 668 ohm there, the drop of 0.397 V over half the
converter tail's 1.188 mA, the bleed carries 0.24 mA on each side and
leaves its pFETs 0.24 V. Their capacitance on ``op1`` and ``on1`` costs
20 % of the bandwidth, and a larger bleed would leave them no room.

AC coupling costs the divider of CC against the gate capacitance of M4 and
M5, and the bottom plate's parasitic after extraction deepens it a little.
At the sizes of revision 13972ed the change to AC coupling cost 0.87 dB at
ff, low R, 65 C, the divider and the buffer's lower drain voltage together
(steps 0 and 1 of the next table). The sizing below bought it back. The
plan's front-runner biased the gates at 1.45 V. RG from vdd gives them
1.5 V without a bias branch, and the buffer tail needs those 0.05 V to
reach 0.55 V at ss, 0 C (finding R14).

Sizing within 4 mA
------------------

This section records the sizing on the schematic. The balun was sized
again on its extracted cells (section "Closure on the extracted cells"),
so the tables of the steps, each naming its revision, give the earlier
sizes. The split by stage and the supply current at the end of the
section are those of the present sizes.

Gain is lowest at ff, low R, 65 C and bandwidth at ss, high R, 65 C, and
scaling every load by s multiplies gain by s^2 and divides bandwidth by s
(finding R1). The sizing therefore tracked G(ff, 65 C) x BW(ss, 65 C)^2,
with G as a ratio, which must reach 2 GHz^2 for the two rows and 2.65 GHz^2
for them with 15 % of bandwidth kept for extraction. Each step was run on a
working copy of revision 13972ed with the cell changes listed, as ``tclsh
scripts/size_balun.tcl``, ``make``, and ``signoff sim signoff/keaprim.toml
ac --schematic --samples 0`` and ``op`` likewise. The supply current is the
greatest of the six points, always at ff, 65 C. Each step keeps the changes
of the steps above it.

====  ===========================================  =====  =====  =========  ======
Step  Change                                       G      BW     G x BW^2   Supply
                                                   dB     GHz    GHz^2      mA
====  ===========================================  =====  =====  =========  ======
0     revision 306c8fe, buffer coupled directly    4.35   1.035  1.77       4.044
1     buffer AC-coupled, revision 13972ed          3.48   1.065  1.69       4.055
2     R1 600 ohm, R4 160 ohm, converter pair 40    8.24   0.977  2.46       3.854
      um, tail mirror of 4 um fingers from 100
      uA giving 1.0 and 2.4 mA, pFET mirror
      giving 100 uA, CF 5 and CB 10 units
3     buffer pair 40 um                            7.45   1.039  2.55       3.850
4     buffer pair 32 um                            6.29   1.166  2.81       3.845
5     converter 1.2 mA on a 48 um pair, buffer     7.39   1.156  3.13       3.848
      2.2 mA
6     tail mirror 0.5 um long, its cascode         7.50   1.178  3.29       3.922
      0.35 um
7     cascode bias diode 11 um long                7.50   1.179  3.30       3.926
8     pFET mirror of 4 um fingers, revision        7.39   1.178  3.25       3.850
      c9f6fcb
====  ===========================================  =====  =====  =========  ======

Step 2 bought gain with a converter pair of higher gm and R1, and cut the
capacitance on ``x``, and with it CF and CB, by halving the width of the
tail fingers. Before CF and CB were trimmed again it gave 0.848 GHz. The
buffer's gate capacitance loads ``op1`` and ``on1`` directly, and a narrower
buffer pair raised G x BW^2 in steps 3 and 4, although it lowered the
buffer's own gain. Steps 6 and 7 restore the room that the denser tail
fingers took, as the table of Operating point shows, and leave G x BW^2
nearly as it was. Step 8 keeps the overdrive of the pFET mirror's unit near
0.2 V, as the library's mirror rule asks, and it also cut the supply
current at ff, 65 C by 76 uA.

Side steps that were run and not taken, each from the step named:

============================================  ====  =====  =====  =========  ======
Change                                        From  G      BW     G x BW^2   Supply
                                                    dB     GHz    GHz^2      mA
============================================  ====  =====  =====  =========  ======
buffer pair 56 um                             2     8.88   0.916  2.33       3.856
converter pair 32 um                          2     7.29   0.993  2.28       3.853
buffer tail 2.6 mA                            2     8.47   0.975  2.52       4.068
converter pair 48 um at 1.0 mA                3     8.16   0.996  2.54       3.851
tails 1.2 and 2.2 mA, converter pair 40 um    3     7.77   1.075  2.83       3.851
tails 1.2 and 2.4 mA, converter pair 40 um    3     8.03   1.074  2.91       4.065
tails 1.2 and 2.2 mA, converter pair 40 um    4     6.63   1.155  2.86       3.847
tails 1.4 and 2.0 mA, converter pair 40 um    4     6.71   1.143  2.83       3.848
R1 660 ohm                                    4     7.00   1.117  2.80       3.845
tail mirror 0.5 um, cascode 0.5 um            5     7.49   1.178  3.29       3.918
cascode bias diode 10 um                      6     7.50   1.179  3.29       3.924
============================================  ====  =====  =====  =========  ======

A tail mirror of 2 um fingers for 1.1 mA from 100 uA would need 72 units,
more than the 64 that one mirror row takes, and was not run.

The split of gain and bandwidth between the stages was printed by
``signoff sim signoff/keaprim.toml stages --schematic --samples 0 --at
temp=0,65`` at revision 715c286. The converter carries the gain, and the
buffer, whose figures include the coupling divider, loses 1.1 to 3.9 dB
while it drives the 500 fF loads.

==========  =========  =========  =========  =========
Point       Converter  Converter  Buffer     Buffer
            dB         GHz        dB         GHz
==========  =========  =========  =========  =========
tt, 0 C     13.50      2.995      -1.90      2.092
tt, 65 C    12.36      2.971      -2.81      2.032
ss, 0 C     14.11      2.576      -1.08      1.847
ss, 65 C    12.84      2.569      -2.00      1.794
ff, 0 C     12.67      3.557      -2.97      2.438
ff, 65 C    11.64      3.523      -3.88      2.368
==========  =========  =========  =========  =========

The two poles are budgeted jointly (finding R16). Taken as single poles at
2.569 and 1.794 GHz, the stages of ss, 65 C give (1 + (f/p1)^2)(1 +
(f/p2)^2) = 1.950 at the 1.321 GHz that the ``ac`` bench measures there
(``signoff sim signoff/keaprim.toml ac --schematic --samples 0 --at
temp=0,65`` at the same revision), and reach 2 at 1.351 GHz. The
difference of 2.2 % is the stages' departure from single poles, whose
parts were not studied at this revision.

The supply current at the six points, from ``signoff sim
signoff/keaprim.toml supply --schematic --samples 0 --at temp=0,65`` at
revision 715c286, with the tails apart from the rest (finding R13):

==========  =========  =========  =========  =========
Point       Converter  Buffer     Rest       Supply
            tail, mA   tail, mA   mA         mA
==========  =========  =========  =========  =========
tt, 0 C     2.2189     1.4114     0.1821     3.8123
tt, 65 C    2.2432     1.4267     0.1833     3.8532
ss, 0 C     2.1904     1.3934     0.1803     3.7640
ss, 65 C    2.2175     1.4103     0.1817     3.8095
ff, 0 C     2.2468     1.4291     0.1838     3.8598
ff, 65 C    2.2696     1.4435     0.1849     3.8981
==========  =========  =========  =========  =========

The tails run from 0.5 % below to 3.2 % above their 2.2 and 1.4 mA. At
ff, 65 C the outputs of ``mirror_reference`` and ``mirror_pfet`` that feed
the tail reference sit 0.34 V and 0.24 V further from the rail than their
diodes, while at ss, 0 C the first sits 0.03 V further and the second
0.08 V nearer (``signoff sim signoff/keaprim.toml headroom --schematic
--samples 0`` with ``--corner ff --at temp=65`` and ``--corner ss --at
temp=0`` at the same revision). The margin to the 4 mA row is 0.10 mA at
ff, 65 C.

Sizing of CF and CB
-------------------

``scripts/size_balun.tcl`` sets the unit counts of CF and CB. It builds the
schematic netlist from the generators and ``design/``, runs the balance
deck on ``balun_uncomp`` at one point, tt and 27 C unless told otherwise,
and reads Cx, gm, gmb/gm, the Cgd of M1 and the overlap on ``x`` as the
balance benches do. The first-order values are CF = CB = Cx/2, rounded to
whole units of 2.645 fF. The script predicts the uncompensated phase error
by equation 2-6, with the equation 2-10 term of M1's Cgd beside it, from 50
to 850 MHz.

The trim then replaces ``mim_compensation`` by two MIM devices whose unit
counts are parameters. Each device has one side chosen so that it has the
capacitance of that many units at every corner, because the kit's MIM
model is area only. One ngspice in pipe mode serves every trim run, which
sets the counts, resets and prints the converter's phase and magnitude
error at 850 MHz. Planes fitted to the nearest runs give the line of zero
phase error in CF and CB. A run counts as on that line when its phase
error lies within half the step of one CB unit. Only pairs that
``mimarray`` can build are run.

The runs on the line are then checked. The script runs the balance deck on
``balun`` with the counts of each run at the six corner and temperature
points and at the four corner crossings of the cell-extracted study, each
at 0 C and 65 C, 14 points in all, under the header that signoff writes
for that corner and temperature. The runs are ranked by their worst
``comp_over_pred`` over the 14 points. Of equal worst ratios, the run with
the least converter magnitude error at 850 MHz is taken, then the one with
the least CB - CF, then the smaller CF. ``-candidates`` bounds the number
of runs checked, 6 unless told otherwise, taken in that same order of
magnitude error, CB - CF and CF. When no run lies on the line, the run of
least phase error is checked alone. With CF from ``x`` the check leaves
the trimmed CF out of Cx, because it is the compensation itself and the
prediction must stay that of the uncompensated balun.

The script writes ``design/balun/sizes.tcl``, from which ``make`` rebuilds
``mim_compensation``, only when the chosen run holds the compensation row,
a ``comp_over_pred`` of 1.0 at most, at every point. The file then lists
every checked run with its worst ratio and point, and the check rows of the
chosen one. Otherwise the script prints its report, names the worst point
and exits with status 1, and the file is left as it was. Its decks start
ngspice with the settings that signoff gives it for sky130. The HSPICE
compatibility mode among them moves the converter's phase at ss, 65 C by
0.27 deg.

The file at revision fbb7759 was written by ``tclsh scripts/size_balun.tcl
-netlist build/cell_extracted/trim.spice``, the balun and ``balun_uncomp``
on their extracted cells from ``make cell_extracted``, and gives at tt,
27 C:

========================================  ===========  =======
Quantity                                  First order  Trimmed
========================================  ===========  =======
CF, units                                 41           1
CB, units                                 41           8
CF, fF                                    108.4        2.6
CB, fF                                    108.4        21.2
converter phase error at 850 MHz, deg     4.19         0.05
converter magnitude error at 850 MHz, %   -1.82        -0.08
========================================  ===========  =======

The operating point of the same run gives Cx 215.0 fF from 80 fingers, of
which 91.7 fF is wiring, gm 13.54 mS, gmb/gm 0.122, Cgd of M1 35.5 fF and
a gate overlap on ``x`` of 53.46 fF. The uncompensated error is -2.64 deg
at 850 MHz against 4.86 deg from equation 2-6, and the equation 2-10 term
is 1.61 deg. The trim took 8 runs, and one run lay on the line, which the
check holds to a worst ``comp_over_pred`` of 0.635 at ff, high R and C,
65 C. Because the trim keeps the wiring of the compensation cell as it was
extracted, it was run twice. The first run, on the cell of 4 and 8 units,
chose 1 and 8, and the second, on the cell rebuilt at 1 and 8 units and
extracted again, chose the same counts. Once ``bias_tree`` was laid out,
``scripts/cell_extracted.tcl`` put its extracted netlist into the trim's
netlist in place of its cells, and the trim run on that netlist at
revision 9d101a5 chose 1 and 8 units again and wrote the committed file.
The table and the figures above are those of the run at revision
fbb7759. The committed file's run gives Cx 216.1 fF, of which 92.75 fF is
wiring, 1.1 fF more than on the cells, because the converter tail's output
now rises through the block. Its converter phase error after the trim is
0.02 deg and its worst ``comp_over_pred`` 0.624 at ff, high R and C,
65 C.
Cx/2 overcompensates by far here, because the wiring in Cx includes
41.3 fF between ``x`` and the drains inside ``pair_converter``, which does
not load ``x`` to ground (section "Closure on the extracted cells").

The files of earlier revisions, trimmed on the schematic, chose 4 and 8
units at revision 4913a3f, 1 and 8 units at revision c9f6fcb and 8 and 32
units at revision 306c8fe, whose wider tail fingers gave Cx 97.8 fF and
whose CB of 84.6 fF on ``on1`` cost 13 % of its bandwidth.

The check rows of the file equal the ``balance`` figures of ``make
cell_extracted`` at revision fbb7759 to three digits:

==========================  ======  ======  =========  ============  ==========
Point                       Cx, fF  gm, mS  pred, deg  conv., deg    comp ratio
==========================  ======  ======  =========  ============  ==========
tt, 0 C                     214.4   14.38   4.562      0.149         0.033
tt, 65 C                    215.8   12.52   5.274      -0.059        0.011
ss, 0 C                     234.4   13.98   5.130      0.494         0.096
ss, 65 C                    236.0   12.13   5.951      0.195         0.033
ff, 0 C                     193.2   14.80   3.994      -0.030        0.007
ff, 65 C                    194.3   12.92   4.603      -0.181        0.039
ss, low R and C, 0 C        233.5   14.17   5.042      -1.315        0.261
ss, low R and C, 65 C       235.0   12.41   5.795      -1.837        0.317
ff, high R and C, 0 C       193.8   14.49   4.093      2.144         0.524
ff, high R and C, 65 C      195.0   12.40   4.813      3.054         0.635
ff, 1.425 V, 0 C            195.9   14.69   4.080      -0.164        0.040
ff, 1.425 V, 65 C           197.0   12.83   4.698      -0.416        0.089
ss, 1.425 V, 0 C            238.3   13.88   5.255      0.212         0.040
ss, 1.425 V, 65 C           240.0   12.05   6.093      -0.438        0.072
==========================  ======  ======  =========  ============  ==========

The converter's own phase error reaches 3.05 deg at ff, high R and C,
65 C, where R1 is high and gm low, but the buffer balances the outputs to
0.074 deg there.

Trim on the extracted layouts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once ``balun`` and ``balun_uncomp`` were laid out, CF and CB were trimmed
on their extracted netlists by ``tclsh scripts/cell_extracted.tcl
-layout``, which extracts both blocks with ``signoff extract`` and writes
them into ``build/layout/trim.spice``, and ``tclsh scripts/size_balun.tcl
-netlist build/layout/trim.spice``. The committed ``sizes.tcl`` names that
netlist. The flat netlist of ``balun`` loses its MIM devices from ``in``
to ``op1`` and from ``on1`` to vss, and the trim's two devices take their
place, while the array's dummies and wiring stay as extracted.

The first trim, on the first floorplan with the array of 1 and 8 units
(revision d573065), chose 4 and 12 units. That array did not fit the
place that the first floorplan left between RB and the converter pair, so
the floorplan was given the fixed site of section "Compensation site". A
trim on the new floorplan with the array of 1 and 8 units still in it
chose 3 and 12 units, an array of 5 columns, 21.06 um wide, which the site
does not hold. The array of 4 and 12 units was built instead, and the
trim on it chose 4 and 12 units again, so the counts are at a fixed point.
After the vdd rail and the pads of revision a9d0d4c the trim chose 4 and
12 units once more and wrote the committed file. Against the counts
trimmed on the extracted cells CF moved from 1 to 4 units, 7.9 fF more,
and CB from 8 to 12 units, 10.6 fF more. The layout adds wiring to
``op1`` that ``on1`` does not carry, mostly CF's stub along the channel
above the bias tree, 5.2 fF of it to ``vcm`` against 0.7 fF from ``on1``,
and CB grows to slow ``on1`` by as much.

The committed file's run gives at tt, 27 C:

========================================  ===========  =======
Quantity                                  First order  Trimmed
========================================  ===========  =======
CF, units                                 41           4
CB, units                                 41           12
CF, fF                                    108.4        10.6
CB, fF                                    108.4        31.7
converter phase error at 850 MHz, deg     3.63         0.07
converter magnitude error at 850 MHz, %   -2.48        -0.32
========================================  ===========  =======

Its operating point gives Cx 218.8 fF, of which 95.52 fF is wiring, gm
13.54 mS and an uncompensated error of -2.947 deg against 4.945 deg from
equation 2-6. The trim took 10 runs, and one lay on the line. Its check:

==========================  ======  ======  =========  ============  ==========
Point                       Cx, fF  gm, mS  pred, deg  conv., deg    comp ratio
==========================  ======  ======  =========  ============  ==========
tt, 0 C                     218.6   14.38   4.649      0.143         0.031
tt, 65 C                    219.9   12.52   5.375      0.004         0.001
ss, 0 C                     238.5   13.98   5.220      0.649         0.124
ss, 65 C                    240.1   12.13   6.055      0.462         0.076
ff, 0 C                     197.3   14.80   4.080      -0.149        0.037
ff, 65 C                    198.4   12.92   4.700      -0.259        0.055
ss, low R and C, 0 C        237.6   14.17   5.131      -1.427        0.278
ss, low R and C, 65 C       239.2   12.41   5.897      -1.913        0.324
ff, high R and C, 0 C       198.0   14.49   4.180      2.314         0.554
ff, high R and C, 65 C      199.1   12.40   4.915      3.381         0.688
ff, 1.425 V, 0 C            200.0   14.69   4.166      -0.281        0.067
ff, 1.425 V, 65 C           201.1   12.83   4.796      -0.491        0.102
ss, 1.425 V, 0 C            242.4   13.88   5.346      0.372         0.070
ss, 1.425 V, 65 C           244.1   12.05   6.198      -0.162        0.026
==========================  ======  ======  =========  ============  ==========

The first six rows equal the ``balance`` figures of signoff's run at
revision a9d0d4c to three digits. The crossings of the last eight rows
were run only by the trim's check, not by signoff.

CF from x
~~~~~~~~~

``tclsh scripts/size_balun.tcl -cf_node x`` ties the bottom plate of CF to
``x`` instead of ``in`` and writes ``build/sizing/sizes_cf_x.tcl``, leaving
the design alone. At revision c9f6fcb its first-order 11 and 11 units give
1.30 deg and 0.80 %. The trim settles on CF of 7 and CB of 8 units, for
0.10 deg and 0.02 % at 850 MHz, with compensated ratios between 0.074 and
0.333 at the six points. A working copy with CF on ``x`` and those counts
gave, with ``signoff sim signoff/keaprim.toml ac --schematic --samples 0``,
1.137 GHz at ss, 65 C against 1.178 GHz, and output errors of 0.26 deg and
0.89 % at worst against 0.26 deg and 0.87 %. CF on ``x`` balances the
converter's magnitude better, but its larger CF loads ``op1`` and costs
bandwidth without improving the outputs, so CF stays on ``in``. At revision
306c8fe, with the wider tail, CF on ``x`` trimmed to one unit and left a
magnitude error of 2.88 %.

Extracted netlists
~~~~~~~~~~~~~~~~~~

With ``-netlist`` the script reads an extracted ``balun_uncomp`` and
``balun`` instead of the schematic. Cx then includes the wiring
capacitance of ``x`` and every MIM device from ``x`` to another net, both
summed over the pieces of ``x``, and the compensation is found as MIM
devices from ``in`` to ``op1`` and from ``on1`` to vss. ``make
cell_extracted`` writes ``build/cell_extracted/trim.spice``, which holds
``balun`` and ``balun_uncomp`` together on their extracted cells, each
subcircuit once, and the design's counts are trimmed on it.

In the balun with every library cell extracted, ``mim_compensation`` is an
instance of its extracted subcircuit. The trim keeps that instance without
the cell's MIM devices of CF and CB, so that the dummies and wiring of the
cell load ``in``, ``op1`` and ``on1`` as they do in the balance bench.
They are those of the cell at the counts that it was extracted with. With
those counts, 4 and 8 units at revision 4913a3f, the check rows equal the ``balance`` figures
of ``signoff sim signoff/cell_extracted.toml balance --samples 0`` at all
14 points in every digit that signoff prints. Without the cell's wiring the converter's phase
error lay 0.55 to 0.67 deg lower at every point.

Operating point
---------------

The table gives the drain voltage of both tails and Vds against Vdsat of
one finger of every device at the two points that bound headroom, as
``signoff sim signoff/keaprim.toml headroom --schematic --samples 0`` printed
them at revision fbb7759 with ``--corner ss --at temp=0`` (ss, high R, 0 C)
and ``--corner ff --at temp=65`` (ff, low R, 65 C). pFET values are
magnitudes.

==============================  =========  =========  =========  =========
Device                          ss Vds, V  ss Vdsat   ff Vds, V  ff Vdsat
==============================  =========  =========  =========  =========
converter tail drain, ``x``     0.642                 0.721
buffer tail drain               0.612                 0.672
M1, M2                          0.344      0.125      0.359      0.152
M4, M5                          0.767      0.182      0.728      0.218
converter tail                  0.250      0.180      0.297      0.215
converter tail cascode          0.389      0.149      0.421      0.177
buffer tail                     0.250      0.180      0.295      0.215
buffer tail cascode             0.359      0.149      0.373      0.178
tail reference                  0.253      0.180      0.296      0.215
tail reference cascode          0.514      0.147      0.404      0.178
pFET diode                      0.808      0.189      0.559      0.244
pFET feed of the tail           0.730      0.189      0.796      0.244
pFET feed of the cascode bias   0.461      0.189      0.483      0.244
reference diode                 0.662      0.165      0.603      0.198
reference pull of the pFET      0.691      0.165      0.941      0.198
reference pull of ``vcm``       1.441      0.165      1.454      0.198
cascode bias diode              1.038      0.457      1.016      0.531
==============================  =========  =========  =========  =========

Every device is saturated at both points. The headroom budget asks at ss,
0 C for tail drains of at least 0.55 V and a pair drain-source voltage of
at least 0.3 V. The buffer tail has 0.612 V and the converter tail 0.642 V,
and M1 and M2 have 0.344 V. The converter tail of 2.2 mA through R1 of
420 ohm leaves the pair less room than the 0.494 V of the sizing at
revision 7e7cf84, and on the extracted cells the pair has its least,
0.24 V, at ff, high R and C, 65 C (section "Closure on the extracted
cells"). The tails keep the unit of revision 7e7cf84, whose room at all
six points ``mirror-cascode-bias-*`` holds (library reference).

Equation 2-6 agreement
----------------------

The balance benches of ``signoff sim signoff/keaprim.toml balance_uncomp``
and ``balance`` with ``--schematic --at temp=0,65 --samples 0`` at revision
715c286 printed the figures below. The measured error is
``uncomp_over_pred`` times ``pred_deg``, with the sign of ``uncomp_sign``.

==========  ======  =======  ======  =====  =========  ======  =====
Point       Cx      Overlap  gm      Pred.  Uncomp.    Uncomp  Comp
            fF      fF       mS      deg    error deg  ratio   ratio
==========  ======  =======  ======  =====  =========  ======  =====
tt, 0 C     122.74  53.46    14.385  2.611  -2.36      0.904   0.006
tt, 65 C    124.11  53.47    12.521  3.033  -2.63      0.866   0.068
ss, 0 C     142.66  51.60    13.980  3.123  -2.97      0.951   0.125
ss, 65 C    144.31  51.60    12.135  3.639  -3.33      0.915   0.032
ff, 0 C     101.49  55.40    14.800  2.098  -1.76      0.839   0.100
ff, 65 C    102.59  55.41    12.917  2.430  -1.96      0.806   0.145
limit                                                  0.6667  1.0
                                                       to 1.5
==========  ======  =======  ======  =====  =========  ======  =====

Both rows are met at all six points on the schematic. The ratio lies below
1 at every point, from 0.806 at ff, 65 C to 0.951 at ss, 0 C. The gate
overlap of the converter tail's cascode loads ``x`` as a junction would and
raises the measured error, yet Cx as the specification defines it counts
only the junctions. Its drains are on ``x`` and its gates on ``vcas``, an
AC ground. gmb and the gate-drain term of M1 pull the other way (finding
R10), and at the present sizes they outweigh the overlap. At tt, 27 C
``tclsh scripts/size_balun.tcl -sizes build/sizing/sizes_schematic.tcl``
at revision 715c286 gives 1.605 deg at 850 MHz for the equation 2-10 term
of the 35.5 fF Cgd of M1, against 2.787 deg from equation 2-6 for a Cx of
123.3 fF, and a gmb/gm of 0.122.

The same run shows that the compensation does not hold at every corner
crossing on the schematic. Its check of CF and CB at 1 and 8 units gives a
``comp_over_pred`` of 1.15 at ff, high R and C, 65 C, where the
converter's own phase error is 2.93 deg against a prediction of 2.55 deg,
and 0.93 at the same corner at 0 C. The script therefore exits with
status 1 and writes no file. The crossings are not among the points of
the schematic's rows, and on the extracted cells, whose Cx includes the
wiring of ``x``, the committed sizes file gives 0.624 at the same point
(section "Sizing of CF and CB").

At revision 0068ae6 the row missed at four points, with ratios up to 1.733
at ss, 65 C. The tail fingers were then 8 um wide and 1 um long, so their
overlap of 44 to 48 fF was half of Cx, and the converter tail's cascode,
with the diode of ``mirror_cascode_bias`` 9 um long, had only 84 mV of room
at ss, 65 C, so its inner net loaded ``x`` more as the temperature rose.
The sizing on the schematic halved the width of the tail fingers and gave
the cascode a shorter channel, which lowered the overlap to 28 to 30 fF at
revision 7e7cf84, and the 11 um diode left the cascode 128 mV or more. At
the present sizes the overlap is 51.6 to 55.4 fF against a Cx of 101 to
144 fF. The ratio now moves by 0.04 between 0 C and 65 C at ss, against
0.30 at revision 0068ae6.

Isolation of the library cells
------------------------------

The schematic holds none of the library cells' own wiring, and the review
of the layout plan showed that the cells alone broke two rows (findings
R18 and R19 of the design review). The cells were therefore judged on a
balun in which every library cell is its extracted netlist, and redrawn
where they coupled nets that must stay apart: the coupling capacitors,
the tail mirror and the converter pair's gate straps. The library
reference tables each cell's port capacitances before and after.

Balun on extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~

``make cell_extracted`` runs ``scripts/cell_extracted.tcl``, which asks
``signoff extract`` for every library cell that ``balun`` and
``balun_uncomp`` use and for the laid-out ``bias_tree`` whole, and writes
``build/cell_extracted/balun.spice`` and ``balun_uncomp.spice``: the
design subcircuits as written and each cell as extracted. The
script refuses an extraction whose ports differ from the schematic's, a
file that defines another subcircuit, and a missing extraction, so that
no cell falls back to its schematic unnoticed. The target then runs
``signoff sim signoff/cell_extracted.toml BENCH --samples 0`` for ``op``,
``ac``, ``balance_uncomp`` and ``balance`` at the six points, prints each
bench's lines, keeps them in ``build/cell_extracted/BENCH.txt`` and fails
when a row is missed or a run fails. ``signoff/cell_extracted.toml``
includes the specification and the benches of the project's configuration
and names these netlists as the schematics of ``balun`` and
``balun_uncomp``, so the rows print as "on the schematic". The cells are
joined by ideal nets, without the top level's wiring. The study runs
in about 10 s on eight cores and is not part of CI.

``make cell_extracted SCHEMATIC_CELLS="CELL ..."`` keeps the named cells
on their schematic. The table shows each cell's own cost: only that cell
extracted, the rest on their schematic, at revision a362054 (the cells of
revision e399553) and at revision 4913a3f, from a loop over this variable
whose ``ac`` lines were read at ss, 65 C for the bandwidth and ff, 65 C for
the magnitude error and the gain.

========================  ======  ======  ======  ======  ======  ======
Extracted cell            BW      Magn.   Gain    BW      Magn.   Gain
                          GHz     %       dB      GHz     %       dB
                          before  before  before  after   after   after
========================  ======  ======  ======  ======  ======  ======
none                      1.178   0.87    7.39    1.166   0.20    7.16
pair_converter            1.108   0.86    7.37    1.106   0.19    7.15
pair_buffer               1.125   0.88    7.34    1.123   0.20    7.10
mirror_tail               1.180   1.80    7.39
mirror_tail_converter                             1.166   0.25    7.16
mirror_tail_buffer                                1.166   0.20    7.16
res_load_converter        1.103   0.87    7.39    1.092   0.19    7.16
res_load_buffer           1.135   0.86    7.39    1.124   0.19    7.16
res_gate_bias             1.147   0.88    7.35    1.138   0.20    7.11
mim_compensation          1.160   0.83    7.39    1.132   0.15    7.16
mim_coupling              0.704   0.99    6.89    1.108   0.20    7.10
mim_tail_bias                                     1.166   0.19    7.16
all                       0.607   2.25    6.81    0.892   0.19    6.99
========================  ======  ======  ======  ======  ======  ======

``mirror_reference``, ``mirror_pfet``, ``mirror_cascode_bias``,
``res_input_bias``, ``res_vcm`` and ``mim_decoupling`` each move the
figures by less than 0.003 GHz, 0.06 % and 0.01 dB. Before the redraw the
interleaved coupling array took 40 % of the bandwidth and the tail mirror
doubled the magnitude error. After it, no single cell costs more than 6 %
of the bandwidth, and the loads, pairs and coupling share the loss.

Coupling
~~~~~~~~

CC needs no matching, since a 1 % mismatch of one side moves the divider
by 0.04 %, so each side is a plain array of its own and the balun places
the cell twice. Of the unit sizes in the library reference, one plate a
side has the least bottom-plate and top-plate capacitance per pF. The
value was chosen on a working copy of revision aad72ff with every cell
extracted and ``mim_coupling`` one plate of the side below, by
``tclsh scripts/cell_extracted.tcl`` and ``signoff sim
signoff/cell_extracted.toml ac --samples 0``. G x BW^2 takes G from ff,
65 C and BW from ss, 65 C, and the corner is the high-pass corner with RG
of 50 kohm.

============================  ======  ======  ===========  ======
CC a side                     BW      Gain    G x BW^2     Corner
                              GHz     dB      GHz^2        MHz
============================  ======  ======  ===========  ======
600 fF, 17.17 um plate        0.958   6.27    1.891        5.31
900 fF, 21.06 um plate        0.934   6.75    1.896        3.54
1200 fF, 24.35 um plate       0.918   6.99    1.885        2.65
1800 fF, 29.85 um plate       0.896   7.24    1.848        1.77
1862 fF, interleaved, before  0.607   6.81    0.808        1.71
============================  ======  ======  ===========  ======

With the sides apart, G x BW^2 hardly depends on CC between 0.6 and
1.2 pF: a smaller CC buys bandwidth with the gain of the deeper divider.
1.2 pF was taken, because gain is the tighter row at the corner crossings
and the high-pass corner stays at 2.65 MHz, a nineteenth of 50 MHz, with
RG unchanged. RG of 33 and 67 kohm (4 and 8 segments) gave 1.920 and
1.874 GHz^2 in the same copy, a difference of 2 %, so RG keeps its six
segments and its noise.

Tail bias
~~~~~~~~~

The converter tail's drain is node x, which carries half the input, and
in ``mirror_tail`` it ran beside the buffer tail's bus and the shared
``tail_gate`` and ``vcas`` lines. Two fixes were run, each on the balun
with every cell extracted, for the magnitude error at ff, 65 C. The
decoupling was a kit MIM device of the given value from each line to vss,
added to the extracted bias tree in a scratch netlist.

==========================================  =========  ========  ========
Variant                                     Decoupled  Magn.     Supply
                                            each, pF   %         mA
==========================================  =========  ========  ========
one tail cell, revision a362054             none       2.25      3.850
                                            0.46       1.69
                                            0.98       1.38
                                            2.0        1.08
                                            3.9        0.86
tails split on one diode, emulated          none       1.51      3.958
                                            0.46       1.08
                                            0.98       0.83
                                            2.0        0.59
buffer tail on bias lines of its own        none       0.69      3.958
                                            0.98, on   0.34
                                            ``vcas``
tails split, the drawn cells, CC of 1.2 pF  none       0.89      3.850
                                            0.46       0.51
                                            0.98       0.33
                                            2.0        0.20
==========================================  =========  ========  ========

The second and third variants ran on a working copy of revision f98a04a
with two tail cells that each had a reference diode, and ``mirror_pfet``
with a third output of 100 uA. In the third the buffer tail's diode had
its own 100 uA. The second stood for a split on one diode by feeding both
diodes from ``tail_gate`` with 200 uA, which gives the same tail currents
but halves the diode's impedance, so its figures only show the trend. The
last variant ran on a working copy of revision aad72ff with the drawn
``mirror_tail_converter`` and ``mirror_tail_buffer`` and the coupling of
1.2 pF.

Bias lines of their own need 0.108 mA more at ff, 65 C and leave 0.042 mA
of the supply margin, while the split on one diode costs no current. With
2 pF on each line the split gives the lower error as well, so the tails
are split and ``mim_tail_bias`` decouples both lines with 2 pF each, at a
cost of 2425 um2. The decoupling also helps on the schematic, where the
tail cascode's gate overlap couples x into ``vcas``: a run of the
schematic of revision 4913a3f without ``Xtail_decoupling`` gave 0.27 deg
and 0.89 % at ff, 65 C, against 0.04 deg and 0.20 % with it.

Pair gate straps
~~~~~~~~~~~~~~~~

In ``pair_converter`` the gate strap of M1 (``in``) lay beside the drain
strap of M1 (``on1``), which adds feed-forward to the inverting output,
the opposite of CF (finding R22). After the redraw the extracted
capacitance from ``in`` to ``on1`` is 1.88 fF against 2.62 fF before, and
from ``in`` to ``op1`` 0.42 fF against 0.53 fF, so the net 1.46 fF is 14 %
of the trimmed CF of 10.58 fF. Most of what is left lies inside the
fingers, about 0.11 fF a finger, as the library reference explains.

The pair of 16 fingers of 8 um at revision fbb7759 has 4.32 fF from
``in`` to ``on1`` and 0.70 fF to ``op1``, 33.7 aF and 5.5 aF per um of
gate against 39.1 aF and 8.8 aF in the redrawn pair of 48 um. The net 3.61 fF is more than the
trimmed CF of 2.645 fF, and the trim on the extracted netlist, which sees
it, still finds zero phase error at 1 and 8 units.

Figures on the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are those of ``make cell_extracted`` at revision f98a04a,
whose cells and design are those of revision e399553, before the redraw,
and at revision 4913a3f after it. ss stands for ss with high R and C, ff
for ff with low R and C.

==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Point       Phase   Phase   Magn.   Magn.   Gain    Gain    BW      BW      Uncomp  Comp
            deg     deg     %       %       dB      dB      GHz     GHz     ratio   ratio
            before  after   before  after   before  after   before  after   after   after
==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
tt, 0 C     0.50    0.05    1.77    0.10    10.56   10.71   0.709   1.052   0.684   0.042
tt, 65 C    0.45    0.03    2.29    0.16    8.72    8.88    0.693   1.028   0.730   0.050
ss, 0 C     0.59    0.07    1.78    0.08    12.01   12.14   0.621   0.912   0.744   0.119
ss, 65 C    0.51    0.06    2.47    0.14    10.17   10.31   0.607   0.892   0.818   0.010
ff, 0 C     0.44    0.04    1.82    0.14    8.62    8.79    0.832   1.244   0.620   0.018
ff, 65 C    0.46    0.04    2.25    0.19    6.81    6.99    0.812   1.216   0.650   0.084
limit       1.5             1.5             6.0             1.0             0.6667  1.0
                                                                            to 1.5
==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

Before the redraw the ratios were 0.859 to 1.082 uncompensated and 0.267
to 0.430 compensated. The supply current is the same as on the schematic,
3.546 to 3.850 mA, before and after, since extraction adds no DC path.

The redraw brings both errors well under their rows and G x BW^2 from
0.808 to 1.781 GHz^2, but two rows still miss on the extracted cells.
Bandwidth is 0.892 GHz at ss, 65 C and 0.912 GHz at ss, 0 C, short of
1 GHz by 11 %. It is lost across the loads, the pairs, the coupling and
CF and CB, a few percent each, and the next section closes it with margin
for the top-level routes. ``uncomp_over_pred`` falls to 0.620 and 0.650
at ff, under its 0.6667 floor. On the extracted
cells Cx includes the wiring on x, 95 to 115 fF against 47 to 67 fF on the
schematic, and part of that wiring is the 10.1 fF from ``s`` to each drain
in ``pair_converter``, which does not act as a capacitance to ground as
equation 2-6 assumes. This is recorded here and in ``signoff/pending`` and
is not mended by this redraw (see the next section).

Closure on the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The balun was then sized on its extracted cells, with room kept for the
top-level routes. At the six points and at the corner crossings of
``signoff/crossings.toml``, 14 points in all, the bandwidth must reach
1.1 GHz, the gain 6.5 dB and the magnitude error stay at 1.0 % or less,
10 %, 0.5 dB and 0.5 % inside the rows, within the 4 mA of the supply row.
As in section "Sizing within 4 mA", the study tracked G x BW^2. G is the
lower gain of ff, low R, 65 C and ss, low R and C, 65 C, and BW the
bandwidth of ss, high R, 65 C, so the margins need 2.557 GHz^2. A change
can move the worst point, so the table also gives the least gain and the
least bandwidth over the 14 points.

Each step ran on a working copy with the cell changes listed, as ``tclsh
scripts/cell_extracted.tcl`` and ``signoff sim CONFIG ac --samples 0`` and
``op`` likewise, where CONFIG is a scratch copy of
``signoff/cell_extracted.toml``. CF and CB stay at 4 and 8 units until
step 13. The supply current is the greatest of the 14 points, always at
ff, 65 C. Each step keeps the changes of the steps above it.

====  ==========================================  =====  =====  =========  ======  =====  =====
Step  Change                                      G      BW     G x BW^2   Supply  Least  Least
                                                                                   G      BW
                                                  dB     GHz    GHz^2      mA      dB     GHz
====  ==========================================  =====  =====  =========  ======  =====  =====
0     revision 7281930                            5.65   0.892  1.526      3.850   5.65   0.891
1     loads with ``ends opposite``                5.65   0.922  1.631      3.850   5.65   0.921
2     converter load tracks 0.5 um                5.65   0.928  1.651      3.850   5.65   0.927
3     RG of two 24.15 um segments, revision       5.68   0.942  1.706      3.850   5.68   0.941
      f01010a
4     tails 1.6 and 1.8 mA                        5.89   0.986  1.915      3.851   5.89   0.984
5     converter pair 16 fingers of 4 um           7.09   0.958  2.075      3.852   7.09   0.955
6     tails 1.8 and 1.6 mA, R1 542.8 ohm          6.35   1.016  2.143      3.852   6.35   1.013
7     converter fingers 6 um                      7.85   0.977  2.355      3.853   7.85   0.973
8     tails 2.0 and 1.4 mA, R1 480.3 ohm,         7.80   0.999  2.452      3.854   7.80   0.996
      converter fingers 8 um
9     ``mirror_reference`` fingers 4 by 4 um,     7.73   0.997  2.423      3.692   7.73   0.997
      ``mirror_pfet`` 8 by 2 um
10    tails 2.2 and 1.4 mA, R1 440.5 ohm          7.46   1.043  2.570      3.898   7.46   1.043
11    R1 420.2 ohm, R4 152.0 ohm                  6.76   1.081  2.546      3.898   6.76   1.081
12    CC stacked, library of revision b9b3014     6.77   1.087  2.575      3.898   6.77   1.086
13    CF and CB re-trimmed to 1 and 8 units,      6.77   1.108  2.676      3.898   6.77   1.107
      revision fbb7759
====  ==========================================  =====  =====  =========  ======  =====  =====

Steps 1 to 3 take the capacitance between the two outputs of each load
out of the cell, and between each buffer gate and its neighbours' tracks
in RG (library reference, section "Extracted port capacitances"). Steps 4
to 8 move current from the buffer to the converter and widen the
converter pair, and lower R1 so that the pair keeps its drain voltage.
The buffer holds the gain near unity, and on the extracted cells the
converter's gm buys more than the buffer's. Step 9 takes out most of the
spread of the current that feeds ``tail_gate`` (section "Bias tree"),
which lowers the supply current at ff, 65 C by 0.16 mA, and step 10
spends it on the converter tail. Step 11 trades gain for bandwidth with
both loads. The stacked coupling of step 12 has 10.69 fF from its bottom
plate to the substrate against 12.91 fF. The re-trim of step 13 on the
extracted netlist lowers CF from 4 units to 1, which loads ``op1`` less
(section "Sizing of CF and CB").

Side steps that were run and not taken, each from the step named. Where
the least gain lies at another point than G, the point is given.

==================================================  ====  =====  =====  =========  ======
Change                                              From  G      BW     G x BW^2   Least G
                                                          dB     GHz    GHz^2      dB
==================================================  ====  =====  =====  =========  ======
buffer pair 24 um                                   3     4.23   1.001  1.631      4.23
buffer pair 40 um                                   3     6.73   0.881  1.686      6.73
converter pair 56 um                                3     6.29   0.913  1.718      6.29
converter pair 40 um                                3     4.92   0.942  1.563      4.92
tails 1.4 and 2.0 mA                                3     5.89   0.958  1.809      5.89
tails 1.0 and 2.4 mA                                3     5.25   0.930  1.584      5.25
tails 1.8 and 1.6 mA                                3     5.68   1.041  2.083      5.20
tails 2.0 and 1.4 mA, converter pair 56 um          3     5.89   1.146  2.585      -1.11
converter pair 56 um                                4     6.55   0.958  1.950      6.55
tails 1.8 and 1.6 mA                                5     6.92   1.018  2.298      5.21
converter fingers 5 um                              5     7.97   0.934  2.183      7.97
buffer fingers 3.5 um                               5     6.39   0.985  2.024      6.39
buffer fingers 4.5 um                               5     7.68   0.932  2.102      7.68
R1 559.9 ohm                                        6     6.54   1.012  2.173      6.54
converter fingers 5 um                              6     7.27   0.992  2.273      7.27
R1 500.0 ohm                                        7     7.34   0.995  2.304      7.34
buffer fingers 3.5 um                               7     7.16   1.001  2.284      7.16
converter fingers 8 um                              7     8.68   0.943  2.418      8.68
converter fingers 10 um                             8     8.40   0.962  2.436      8.40
tails 2.2 and 1.2 mA, R1 440.5 ohm                  8     6.98   1.046  2.446      6.98
buffer fingers 3.5 um                               8     7.13   1.021  2.370      7.13
buffer pair 24 um                                   8     6.45   1.041  2.276      6.45
``mirror_pfet`` out1 of 11 units, 110 uA            9     8.24   1.042  2.801      7.76
converter fingers 4 um                              10    4.91   1.116  2.194      4.91
converter fingers 6 um                              10    6.54   1.077  2.463      6.54
converter fingers 10 um                             10    8.10   1.006  2.573      8.10
converter fingers 10 um, R1 405.2 ohm, R4 147.0     10    6.88   1.071  2.535      6.88
ohm
==================================================  ====  =====  =====  =========  ======

The least gain of -1.11 dB and of 5.2 dB lie at ff, high R and C, 65 C,
where a converter tail of 1.8 or 2.0 mA through the high R1 leaves the
pair in triode. The 110 uA feed of step 9's side step reaches 4.049 mA at
ff, 65 C and breaks the supply row. The flat feed was first tried as an
ideal 111.9 uA source into ``tail_gate`` on step 3, a scratch netlist with
``mirror_pfet``'s out1 on vdd. It gave 6.24 dB, 0.949 GHz and 1.849 GHz^2
at 3.995 mA, and at 110 uA on step 8 it gave 2.750 GHz^2 at 3.933 mA,
which showed that flattening the feed was worth more than spending the
last 0.15 mA at step 3. The library has lvt transistors only, so a
converter pair of shorter regular-threshold devices was not run.

The figures of the balun at revision fbb7759, printed by ``make
cell_extracted``, at the six points and the crossings. ss and ff alone
stand for ss with high R and C and ff with low R and C, and the 1.425 V
points take those resistor and capacitor corners as well.

==========================  =====  =====  ======  ======  ======  ======  ======
Point                       Phase  Magn.  Gain    BW      Supply  Uncomp  Comp
                            deg    %      dB      GHz     mA      ratio   ratio
==========================  =====  =====  ======  ======  ======  ======  ======
tt, 0 C                     0.032  0.110  11.48   1.271   3.812   0.549   0.033
tt, 65 C                    0.035  0.127  9.42    1.250   3.853   0.529   0.011
ss, 0 C                     0.048  0.084  12.92   1.124   3.764   0.610   0.096
ss, 65 C                    0.040  0.100  10.73   1.108   3.809   0.588   0.033
ff, 0 C                     0.043  0.148  9.56    1.470   3.860   0.474   0.007
ff, 65 C                    0.045  0.167  7.63    1.442   3.898   0.458   0.039
ss, low R and C, 0 C        0.040  0.240  8.62    1.468   3.764   0.625   0.261
ss, low R and C, 65 C       0.043  0.326  6.77    1.437   3.810   0.645   0.317
ff, high R and C, 0 C       0.056  0.085  13.44   1.142   3.859   0.368   0.524
ff, high R and C, 65 C      0.074  0.098  10.63   1.141   3.898   0.125   0.635
ff, 1.425 V, 0 C            0.045  0.166  9.44    1.468   3.823   0.496   0.040
ff, 1.425 V, 65 C           0.049  0.202  7.52    1.442   3.866   0.498   0.089
ss, 1.425 V, 0 C            0.043  0.096  12.80   1.122   3.726   0.647   0.040
ss, 1.425 V, 65 C           0.034  0.183  10.61   1.107   3.775   0.677   0.072
limit                       1.5    1.5    6.0     1.0     4.0     0.6667  1.0
                                                                  to 1.5
==========================  =====  =====  ======  ======  ======  ======  ======

Every row but ``prediction_agreement`` is met at all 14 points with the
margins. The bandwidth is 1.107 GHz at worst, at ss, 1.425 V, 65 C, 10.7 %
above the row, the gain 6.77 dB at ss, low R and C, 65 C, 0.77 dB above
it, the magnitude error 0.33 % at the same point and the supply current
3.898 mA at ff, 65 C. The phase error is 0.074 deg at worst and
``comp_over_pred`` 0.635, at ff, high R and C, 65 C. The wiring between
the cells is still ideal, and the margins are for it.

``uncomp_over_pred`` misses at 13 of the 14 points of the table, from 0.125
at ff, high R and C, 65 C to 0.677 at ss, 1.425 V, 65 C, while the
schematic meets it with 0.806 at worst (section "Figures on the
schematic"). Since revision 39b7f40 the study's netlists hold the laid-out
bias tree, extracted whole, in place of its cells. At revision 715c286 the
worst point alone was run again, by ``tclsh scripts/cell_extracted.tcl``
and ``signoff sim signoff/cell_extracted.toml balance_uncomp --samples 0
--corner ff_high --at temp=65``, and gave 0.1306 against 0.125 in the
table. Its Cx of 196.1 fF is 1.1 fF above that of revision fbb7759, as
section "Sizing of CF and CB" explains. The other points of the table were
not run again. Two effects of the extracted cells take the uncompensated
error below equation 2-6. Cx counts all wiring on ``x``, 91.7 fF of 215 fF
at tt, 27 C, and 41.3 fF of it lies between ``s`` and the two drains inside
``pair_converter``, which carry the signal and do not act as a capacitance
to ground. At ff, high R and C, 65 C the pair also has only 0.24 V from
drain to source, the least of all points, where equation 2-6, which takes
M2 in saturation, holds least. Before the sizing, at step 3, the ratio
missed at 6 of the 14 points, 0.599 at worst at ff, 0 C. The row is now
judged on the extracted layout of ``balun_uncomp`` (section "Figures after
extraction"). Mending it needs either a converter pair with less coupling from
its source to its drains or a prediction that counts that coupling apart,
and neither was done here.

Figures after extraction
------------------------

``signoff run signoff/keaprim.toml`` at revision a9d0d4c printed the
figures below, on ``balun`` and ``balun_uncomp`` extracted from their
layouts with parasitics "c". ss stands for ss with high R and C, ff for
ff with low R and C. The columns marked "cells" are those of ``make
cell_extracted`` at revision fbb7759, with ideal wiring between the cells
and CF and CB of 1 and 8 units (section "Closure on the extracted cells").

==========  =====  =====  =====  =====  ======  ======  =====  =====  =====  ======  ======  =======
Point       Phase  Phase  Magn.  Magn.  Gain    Gain    BW     BW     Supp.  Uncomp  Comp    Noise
            deg    deg    %      %      dB      dB      GHz    GHz    mA     ratio   ratio   nV/rtHz
            cells         cells         cells           cells
==========  =====  =====  =====  =====  ======  ======  =====  =====  =====  ======  ======  =======
tt, 0 C     0.032  0.030  0.110  0.112  11.48   11.44   1.271  1.189  3.812  0.605   0.031   7.79
tt, 65 C    0.035  0.033  0.127  0.125  9.42    9.39    1.250  1.169  3.853  0.579   0.001   7.75
ss, 0 C     0.048  0.023  0.084  0.084  12.92   12.89   1.124  1.047  3.764  0.663   0.124   8.96
ss, 65 C    0.040  0.027  0.100  0.099  10.73   10.69   1.108  1.033  3.810  0.635   0.076   8.77
ff, 0 C     0.043  0.041  0.148  0.158  9.56    9.52    1.470  1.379  3.860  0.532   0.037   6.47
ff, 65 C    0.045  0.043  0.167  0.175  7.63    7.58    1.442  1.353  3.898  0.511   0.055   6.53
limit       1.5           1.5           6.0             1.0           4.0    0.6667  1.0
                                                                             to 1.5
==========  =====  =====  =====  =====  ======  ======  =====  =====  =====  ======  ======  =======

Every binding row but ``prediction_agreement`` is met at all six points.
The top-level routes and the re-trim cost 6.2 to 6.9 % of bandwidth, the
least 1.033 GHz at ss, 65 C, 3.3 % above the row, and 0.03 to 0.05 dB of
gain, the least 7.58 dB at ff, 65 C. The phase error falls at ss by 0.013
and 0.025 deg and by 0.002 deg elsewhere, and the magnitude error moves by
0.010 % at most. G x BW^2 is 2.557 GHz^2. Part of the bandwidth
goes to the larger CF and CB: on the first floorplan, at revision d573065
with 1 and 8 units, ``signoff sim signoff/keaprim.toml ac --samples 0``
gave 1.079 GHz at ss, 65 C. The supply current is that of the schematic,
because extraction adds no DC path. ``area`` is met at 19,899 um2.

``prediction_agreement`` misses at all six points, 0.511 at ff, 65 C to
0.663 at ss, 0 C, because Cx counts all wiring on ``x``, 95.5 fF of
218.8 fF at tt, 27 C, part of which runs to the drains and to the tail
cascode's inner node and does not load ``x`` to ground. It stays in
``signoff/pending``. ``compensation`` is 0.124 at worst.

In the same run the 40 samples of mismatch at tt gave:

==========  ===============  ===============  ===============  ===============
Point       Phase error      Phase error      Magnitude        Magnitude
            worst, deg       mean, deg        error worst, %   error mean, %
==========  ===============  ===============  ===============  ===============
tt, 0 C     0.287            0.092            0.963            0.410
tt, 65 C    0.265            0.093            0.956            0.406
limit       2.5                               2.5
==========  ===============  ===============  ===============  ===============

The worst sample is sample 26 for the phase error and sample 18 for the
magnitude error, at both temperatures.

``.ci/run`` on a clean clone of revision 9b88cfd, with ``CI=true``, an
empty HOME and two cores, took 457 s in all, of which signoff's ``spec``
check took 102 s, within the 60 minutes that CI has.

Figures on the schematic
------------------------

The figures below were printed by ``signoff sim signoff/keaprim.toml ac op
balance_uncomp balance noise --schematic --samples 0`` at revision
a9d0d4c, with CF and CB of 4 and 12 units. ss stands for ss with high R
and C, ff for ff with low R and C.

==========  =====  =====  =======  =======  =======  =======  =======  =======
Point       Phase  Magn.  Gain     BW       Supply   Uncomp   Comp     Noise
            deg    %      dB       GHz      mA       ratio    ratio    nV/rtHz
==========  =====  =====  =======  =======  =======  =======  =======  =======
tt, 0 C     0.03   0.10   11.60    1.490    3.812    0.904    0.273    8.12
tt, 65 C    0.03   0.11   9.55     1.463    3.853    0.866    0.198    8.05
ss, 0 C     0.04   0.07   13.04    1.305    3.764    0.951    0.442    9.37
ss, 65 C    0.04   0.09   10.84    1.283    3.810    0.915    0.336    9.15
ff, 0 C     0.04   0.13   9.70     1.735    3.860    0.839    0.144    6.72
ff, 65 C    0.04   0.14   7.76     1.702    3.898    0.806    0.088    6.76
limit       1.5    1.5    6.0      1.0      4.0      0.6667   1.0
                                                     to 1.5
==========  =====  =====  =======  =======  =======  =======  =======  =======

Every binding row holds on the schematic as well. The CF and CB trimmed on
the layout overcompensate the schematic, which lacks the layout's wiring
on ``op1``, and ``comp_over_pred`` is 0.442 at worst here, positive in
sign, against 0.145 with 1 and 8 units at revision fbb7759. Signoff no
longer judges the schematic, since both blocks are laid out.

Monte Carlo
~~~~~~~~~~~

The rows ``mc_phase_error`` and ``mc_magnitude_error`` run 40 samples of
the kit's mismatch at tt, at 0 C and 65 C, with signoff's fixed seeds. On
the schematic at revision fbb7759, with CF and CB of 1 and 8 units, they
gave:

==========  ===============  ===============  ===============  ===============
Point       Phase error      Phase error      Magnitude        Magnitude
            worst, deg       mean, deg        error worst, %   error mean, %
==========  ===============  ===============  ===============  ===============
tt, 0 C     0.307            0.085            1.294            0.393
tt, 65 C    0.296            0.084            1.294            0.394
limit       2.5                               2.5
==========  ===============  ===============  ===============  ===============

The worst sample is sample 26 for the phase error and sample 21 for the
magnitude error, at both temperatures. The resized cells have other
devices than before, so the samples draw their mismatch on other devices
than at earlier revisions, and sample numbers of different revisions do
not correspond. The loads have a sigma of 0.281 % and 0.317 % (library
reference, resarray). The worst magnitude error rose from 1.053 % at
revision 4913a3f to 1.294 %, with 1.21 % left to the row.
