Balun
=====

The balun is the single-to-differential converter of Section 2.3 of *CMOS
Front-End Amplifier for Broadband DTV Tuner*, followed by the fully
differential buffer of Section 2.4, coupled to the converter through MIM
capacitors. It is built only from library cells and is biased from one
10 uA pin through the bias tree. This chapter describes
the schematic, which signoff holds to the specification at every corner and
temperature until the layout exists, and the same circuit with every
library cell replaced by its extracted netlist, on which the cells are
judged before the top level is drawn.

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
CF                            1 unit of 1 by 1 um                2.645 fF
CB                            8 units of 1 by 1 um               21.16 fF
CC                            one stacked unit of 17.17 by       1199.9 fF
                              17.17 um each
RG                            2 segments of 0.35 by 24.15 um     49982 ohm
                              in series, each
RB                            12 segments of 0.35 by 7.405 um    99970 ohm
                              in series
CD                            40 units of 4.85 by 4.85 um        2000 fF
============================  =================================  =============

The counts of CF and CB come from ``design/balun/sizes.tcl``, which the
sizing script writes from the balun on its extracted cells (see Sizing of
CF and CB). The sizes were set on the extracted cells as well, as section
"Closure on the extracted cells" records. The values of the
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

Layout checks
-------------

``design/balun/balun.tcl`` draws ``balun`` and ``balun_uncomp`` from the
library cells and the bias tree in one Magic run. ``make check`` holds
every instance of both blocks to the checks of section "Own layout checks"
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
corner and temperature, and runs the decks on the schematic until the
layout exists.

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

At revision c0bfec1, ``tclsh scripts/noise_hand.tcl tt 27`` gave the terms
below. The last column is the same term in the simulator's noise summary,
which the script prints from its summary run, summed in power over the
fingers or resistor parts of the term and over every noise source of a
FET.

======  ===============  =========  ==========  ============  ==========
Term    Density          Transfer   Hand        Share of the  Simulator
        A^2/Hz           V^2/A^2    nV/rtHz     hand power    nV/rtHz
======  ===============  =========  ==========  ============  ==========
R4      1.038e-22        22762      1.537       1.96 %        1.522
R5      1.038e-22        22762      1.537       1.96 %        1.521
M4      1.572e-22        22762      1.892       2.97 %        1.953
M5      1.572e-22        22762      1.892       2.97 %        1.955
RG4     3.312e-25        301460     0.316       0.08 %        0.305
RG5     3.312e-25        303250     0.317       0.08 %        0.312
R1      2.767e-23        265170     2.709       6.10 %        2.647
R2      2.767e-23        268360     2.725       6.17 %        2.613
M1      1.753e-22        266700     6.837       38.85 %       6.509
M2      1.753e-22        266700     6.837       38.85 %       6.684
total                               10.970                    10.804
======  ===============  =========  ==========  ============  ==========

==================  ===========  ======  ======  ==========
Node                R            C, fF   CC, fF  abs(Z), ohm
==================  ===========  ======  ======  ==========
``outn``, ``outp``  159.75 ohm   514.5           150.9
``on1``             599.06 ohm   43.4            533.0
``op1``             599.06 ohm   24.9            536.2
``buffer_gate_p``   50.06 kohm   83.8    1862    543.8
``buffer_gate_n``   50.06 kohm   83.8    1862    545.4
==================  ===========  ======  ======  ==========

abs(Z) of a converter output is its driving-point impedance with the
coupling and the gate, and that of a gate is abs(Zg). abs(Zc) is 513 ohm on
``op1`` and 510 ohm on ``on1``, so the coupling passes 95.7 % of the
converter output's voltage to the gate. gm is 6.692 mS on each side.

RG4 and RG5 together are 0.17 % of the hand power and 0.08 % of its
amplitude. The bench comparison cannot see them, so no test removes them
from the sum. The test ``noise-hand-terms`` instead holds each of the ten
terms to the simulator's within 10 % in amplitude, which catches a factor
of 2 in the power of any one of them, and ``noise-hand-terms-doubled`` and
``noise-hand-terms-halved`` show that RG5 doubled and RG4 halved are found.

The summary also gives the size of what the hand value leaves out. The
simulator's other sources are 2.9 % of its power. Of these, the noise of
``vcm``, which reaches the gate of M2 from ``res_vcm`` and from the mirror
that pulls ``vcm``, is 2.8 %, the tails 0.06 % and RB 0.05 %. Within the
FET terms of the simulator, flicker noise and the series and body
resistances of the four pair devices are 0.07 % of the power.

Within the terms, the hand value puts M4 and M5 3 % low in amplitude,
because it leaves out the velocity saturation factors of rnoia and rnoib.
It puts R1, R2, M1 and M2 2 to 5 % high, 3.5 % on average. A separate AC
run at tt, 27 C, with a differential test current into the converter
outputs, which the script does not make, places 1.7 % of this in the
converter outputs and 1.6 % in the buffer's gain. The converter outputs
have 1.1 % more conductance than the hand value gives, because the Cgd of
M1 and M2 feeds them back to ``in`` and ``vcm``, which the source's 10 pF
and CD hold at AC ground only in part. They also have 7 to 9 fF more
capacitance, of which 7.4 fF is the end capacitance of R1 or R2. The
buffer's gain is lowered by the feedback of the outputs through the Cgd of
M4 and M5, which also puts R4 and R5 1 % high. RG4 and RG5 are 1 to 5 %
high against the simulator at the three tt points. The resistance of their
chains leaves out the body's temperature coefficient, which is 1.8 % at
65 C.

The script refuses a buffer whose gates are neither on ``op1`` and ``on1``
nor coupled to them through capacitors, a coupled gate whose bias chain
ends elsewhere than at vdd, a bias segment of a resistor whose parts it
does not know, and any resistor, capacitor, gate, drain or source on its
nodes that its terms do not cover. The directly coupled buffer still
works. With the coupling and the gate bias removed and the buffer's gates
on ``op1`` and ``on1``, the same run gives 11.425 nV/rtHz against 11.251
from the bench (test ``noise-hand-direct``).

The table compares the bench's figure with the hand value at the six
points. The figures were printed by ``signoff sim signoff/keaprim.toml
noise --schematic`` at revision c0bfec1, the hand values by ``tclsh
scripts/noise_hand.tcl`` at the same revision, whose own noise run gives
the same figures.

==========  ===========  ===========  ======
Point       Bench        Hand         Ratio
            nV/rtHz      nV/rtHz
==========  ===========  ===========  ======
tt, 0 C     10.834       10.972       0.987
tt, 65 C    10.828       11.029       0.982
ss, 0 C     12.545       12.795       0.980
ss, 65 C    12.501       12.811       0.976
ff, 0 C     8.929        8.953        0.997
ff, 65 C    8.962        9.051        0.990
==========  ===========  ===========  ======

The test ``noise-hand`` holds the bench at tt, 27 C to the hand value within
5 % in amplitude, which catches a factor of 2 in power and a missing or
doubled M1 or M2 term. Further tests show that an operating point or a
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
buffer gates were run on the sized balun at ss, high R, 0 C and 65 C.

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
kept, because no test uses them.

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
so the tables here, each naming its revision, give the earlier sizes.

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

The stages deck at revision 7e7cf84 gives the split of gain and bandwidth
between the stages. The buffer holds the gain near unity and drives the
500 fF loads, and the converter carries the gain.

==========  =========  =========  =========  =========
Point       Converter  Converter  Buffer     Buffer
            dB         GHz        dB         GHz
==========  =========  =========  =========  =========
tt, 0 C     10.81      2.456      0.27       2.000
tt, 65 C    9.96       2.419      -0.72      1.944
ss, 0 C     11.48      2.068      1.00       1.768
ss, 65 C    10.63      2.039      0.02       1.719
ff, 0 C     9.91       2.991      -0.71      2.327
ff, 65 C    9.08       2.945      -1.69      2.263
==========  =========  =========  =========  =========

The two poles are budgeted jointly (finding R16). Taken as single poles at
2.039 and 1.719 GHz, the stages of ss, 65 C give (1 + (f/p1)^2)(1 +
(f/p2)^2) = 1.908 at 1.15 GHz, below 2, and reach 2 at 1.199 GHz, against
the 1.178 GHz that the ``ac`` bench measures. The difference of 1.8 % is
the stages' departure from single poles, mostly the zero of CF.

The supply current at the six points, from ``signoff sim
signoff/keaprim.toml supply --schematic --at temp=0,65 --samples 0`` at
revision 7e7cf84, with the tails apart from the rest (finding R13):

==========  =========  =========  =========  =========
Point       Converter  Buffer     Rest       Supply
            tail, mA   tail, mA   mA         mA
==========  =========  =========  =========  =========
tt, 0 C     1.2245     2.2430     0.1843     3.6519
tt, 65 C    1.2555     2.2988     0.1874     3.7417
ss, 0 C     1.1885     2.1771     0.1800     3.5456
ss, 65 C    1.2214     2.2359     0.1834     3.6407
ff, 0 C     1.2614     2.3105     0.1887     3.7606
ff, 65 C    1.2923     2.3664     0.1917     3.8504
==========  =========  =========  =========  =========

The tails run from 1 % below to 8 % above their 1.2 and 2.2 mA. At ff,
65 C the outputs of ``mirror_reference`` and ``mirror_pfet`` that feed the
tail reference sit 0.33 V and 0.26 V further from the rail than their
diodes, against less than 0.05 V at ss, 0 C. The margin to the 4 mA row is
0.15 mA at ff, 65 C.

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
7e7cf84 printed the figures below. The measured error is
``uncomp_over_pred`` times ``pred_deg``.

==========  ======  =======  ======  =====  =========  ======  =====
Point       Cx      Overlap  gm      Pred.  Uncomp.    Uncomp  Comp
            fF      fF       mS      deg    error deg  ratio   ratio
==========  ======  =======  ======  =====  =========  ======  =====
tt, 0 C     57.07   28.78    6.681   2.614  -3.04      1.165   0.103
tt, 65 C    57.87   28.79    5.901   3.001  -3.64      1.212   0.067
ss, 0 C     66.35   27.78    6.418   3.163  -3.71      1.172   0.331
ss, 65 C    67.30   27.78    5.672   3.631  -4.55      1.252   0.098
ff, 0 C     47.18   29.83    6.955   2.076  -2.42      1.167   0.111
ff, 65 C    47.83   29.84    6.146   2.381  -2.84      1.192   0.233
limit                                                  0.6667  1.0
                                                       to 1.5
==========  ======  =======  ======  =====  =========  ======  =====

Both rows are met at all six points on the schematic. The ratio stays above
1 because the gate overlap of the converter tail's cascode loads ``x`` as a
junction would, yet Cx as the specification defines it counts only the
junctions. Its drains are on ``x`` and its gates on ``vcas``, an AC ground.
gmb and the gate-drain term of M1 pull the other way (finding R10).

At revision 0068ae6 the row missed at four points, with ratios up to 1.733
at ss, 65 C. The tail fingers were then 8 um wide and 1 um long, so their
overlap of 44 to 48 fF was half of Cx, and the converter tail's cascode,
with the diode of ``mirror_cascode_bias`` 9 um long, had only 84 mV of room
at ss, 65 C, so its inner net loaded ``x`` more as the temperature rose.
The sizing of the previous section halved the width of the tail fingers and
gave the cascode a shorter channel, which lowered the overlap to 28 to 30
fF, and the 11 um diode left the cascode 128 mV or more. The ratio now
moves by 0.08 between 0 C and 65 C at ss, against 0.30 at revision 0068ae6.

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
``signoff extract`` for every library cell that ``balun``,
``balun_uncomp`` and ``bias_tree`` use and writes
``build/cell_extracted/balun.spice`` and ``balun_uncomp.spice``: the
design subcircuits as written and each library cell as extracted. The
script refuses an extraction whose ports differ from the schematic's, a
file that defines another subcircuit, and a missing extraction, so that
no cell falls back to its schematic unnoticed. The target then runs
``signoff sim signoff/cell_extracted.toml BENCH --samples 0`` for ``op``,
``ac``, ``balance_uncomp`` and ``balance`` at the six points, prints each
bench's lines, keeps them in ``build/cell_extracted/BENCH.txt`` and fails
when a row is missed or a run fails. ``signoff/cell_extracted.toml``
includes the specification and the benches of the project's configuration
and names these netlists as the schematics of ``balun`` and
``balun_uncomp``, so the rows print as "on the schematic". The top level
has no wiring yet, so the cells are joined by ideal nets. The study runs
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

``uncomp_over_pred`` misses at 13 of the 14 points, from 0.125 at ff, high
R and C, 65 C to 0.677 at ss, 1.425 V, 65 C, while the schematic meets it
with 0.806 at worst (section "Figures on the schematic"). Two effects of
the extracted cells take the uncompensated error below equation 2-6. Cx
counts all wiring on ``x``, 91.7 fF of 215 fF at tt, 27 C, and 41.3 fF of
it lies between ``s`` and the two drains inside ``pair_converter``, which
carry the signal and do not act as a capacitance to ground. At ff, high R
and C, 65 C the pair also has only 0.24 V from drain to source, the
least of all points, where equation 2-6, which takes M2 in saturation,
holds least. Before the sizing, at step 3, the ratio missed at 6 of the
14 points, 0.599 at worst at ff, 0 C. The row is judged on the extracted ``balun_uncomp`` once its layout
exists, and until then it is listed in ``signoff/pending`` with these
figures. Mending it needs either a converter pair with less coupling from
its source to its drains or a prediction that counts that coupling apart,
and neither was done here.

Figures on the schematic
------------------------

The figures below were printed by ``signoff run signoff/keaprim.toml`` at
revision fbb7759. ss stands for ss with high R and C, ff for ff with low R
and C.

==========  =====  =====  =======  =======  =======  =======  =======  =======
Point       Phase  Magn.  Gain     BW       Supply   Uncomp   Comp     Noise
            deg    %      dB       GHz      mA       ratio    ratio    nV/rtHz
==========  =====  =====  =======  =======  =======  =======  =======  =======
tt, 0 C     0.03   0.11   11.60    1.526    3.812    0.904    0.006    8.12
tt, 65 C    0.03   0.13   9.55     1.497    3.853    0.866    0.068    8.05
ss, 0 C     0.03   0.08   13.04    1.344    3.764    0.951    0.125    9.38
ss, 65 C    0.02   0.09   10.84    1.321    3.809    0.915    0.032    9.16
ff, 0 C     0.04   0.15   9.70     1.766    3.860    0.839    0.100    6.72
ff, 65 C    0.04   0.16   7.76     1.734    3.898    0.806    0.145    6.76
limit       1.5    1.5    6.0      1.0      4.0      0.6667   1.0
                                                     to 1.5
==========  =====  =====  =======  =======  =======  =======  =======  =======

Every binding row is met at all six points. Gain has 1.76 dB of margin at
ff, 65 C, bandwidth 32 % at ss, 65 C, the supply current 0.10 mA at ff,
65 C, and the magnitude error 1.34 % at ff, 65 C. The sizing on the
extracted cells raised the schematic's G x BW^2 from 3.25 GHz^2
(revision 4913a3f, 7.16 dB and 1.166 GHz) to 4.27 GHz^2, because the
converter's gm now carries more of the gain and the wider pair's own
capacitance was in the extracted study from the start. The CF and CB of
the schematic are those that the re-trim chose on the extracted cells,
and ``comp_over_pred`` stays at 0.145 or less here. The rows become
binding only when signoff runs them on the extracted balun, so
``signoff/pending`` keeps each of them open until the layout exists.

Monte Carlo
~~~~~~~~~~~

The rows ``mc_phase_error`` and ``mc_magnitude_error`` run 40 samples of
the kit's mismatch at tt, at 0 C and 65 C, with signoff's fixed seeds. In
the same run:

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
