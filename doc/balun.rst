Balun
=====

The balun is the single-to-differential converter of Section 2.3 of *CMOS
Front-End Amplifier for Broadband DTV Tuner*, followed by the fully
differential buffer of Section 2.4. It is built only from library cells and
is biased from one 10 uA pin through the bias tree. This chapter describes
the schematic, which signoff holds to the specification at every corner and
temperature until the layout exists.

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
Xbuffer            ``pair_buffer``         M4 gate ``op1``, drain ``outn``;
                                           M5 gate ``on1``, drain ``outp``;
                                           sources on ``buffer_tail``
Xbuffer_load       ``res_load_buffer``     R4 from vdd to ``outn``, R5 from
                                           vdd to ``outp``
Xinput_bias        ``res_input_bias``      RB from ``vcm`` to ``in``
Xdecoupling        ``mim_decoupling``      CD from ``vcm`` to vss
Xbias              ``bias_tree``           tails on ``x`` and ``buffer_tail``,
                                           ``vcm``
=================  ======================  =====================================

The bottom plate of CF is on ``in``, which the source drives, and that of CB
on vss, so that neither plate's parasitic loads ``op1`` or ``on1``. CF has
8 units of 2.645 fF and CB 32, 21.2 fF and 84.6 fF at tt. The cell takes
these counts from ``design/balun/sizes.tcl``, which the sizing script
writes (see Sizing of CF and CB). The
buffer is coupled directly, so its gates sit at the converter's output
common mode. The choice of coupling is the subject of the schematic study.

``design/balun/balun_uncomp.spice`` holds ``balun_uncomp``, the same circuit
without CF and CB, which the balance benches use as the reference.

Bias tree
---------

``bias_tree`` in ``design/bias/bias_tree.spice`` mirrors every branch from
the 10 uA at ``iref``. Its pins are ``vdd vss iref tail_converter
tail_buffer vcm tail_gate vcas``.

=================  =======================  ==========================  =======
Instance           Cell                     Branch                      Current
=================  =======================  ==========================  =======
Xreference         ``mirror_reference``     diode on ``iref``           10 uA
                                            out1 pulls the pFET diode   40 uA
                                            out2 pulls ``vcm``          20 uA
Xvcm_drop          ``res_vcm``              vdd to ``vcm``              20 uA
Xsource            ``mirror_pfet``          diode                       40 uA
                                            out1 into ``tail_gate``     200 uA
                                            out2 into ``vcas``          20 uA
Xcascode_bias      ``mirror_cascode_bias``  both branches as one diode  20 uA
                                            on ``vcas``
Xtail              ``mirror_tail``          reference on ``tail_gate``  200 uA
                                            out1, converter tail        1.1 mA
                                            out2, buffer tail           2.4 mA
=================  =======================  ==========================  =======

``vcm`` is a fixed drop of about 50 mV below vdd, 20 uA through
``res_vcm``, decoupled by CD (finding R15 of the design review). A replica
that tracked the pair's gate-source voltage would leave no headroom for a
current source above it. RB carries no current, so ``in`` sits at ``vcm``
as well.

The cascode gate ``vcas`` of the tail mirror comes from a diode of its own,
fed by a pFET branch. Its fingers are 9 um long, which splits the room
below ``x`` between the converter tail's mirror device and its cascode
(see Equation 2-6 agreement). No branch of the tree depends on a current that the
tree itself sets later, so the tree has no loop, one operating point, and
no start-up path. A cascode bias taken from a branch that the same cascode
carries would form such a loop and could rest with no current (finding
R11).

Benches
-------

The benches are ngspice decks in ``benches/``, listed in
``signoff/keaprim.toml``. Each drives ``in`` from an ideal source through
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
                       whose drain is on ``x``, with the wiring capacitance
                       of ``x`` in an extracted netlist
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
transcapacitances and would give a wrong, even negative, Cx (R9). gm is the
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
of the binding rows. At revision 0c3c1ac, ``signoff sim
signoff/keaprim.toml supply --schematic --corner tt`` printed 1.1363 mA for
the converter tail, 2.4681 mA for the buffer tail, 0.28933 mA for the rest
and 3.8937 mA from vdd.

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
error lies within half the step of one CB unit. Of those, the run with the
least converter magnitude error at 850 MHz is taken, then the one with the
least CB - CF, then the smaller CF. Only pairs that ``mimarray`` can build
are run. The script finally runs the balance deck with the trimmed counts
at the six corner and temperature points and writes
``design/balun/sizes.tcl``, from which ``make`` rebuilds
``mim_compensation``. Its decks start ngspice with the settings that
signoff gives it for sky130. The HSPICE compatibility mode among them
moves the converter's phase at ss, 65 C by 0.27 deg.

The file at this revision, written by ``tclsh scripts/size_balun.tcl``, gives
at tt, 27 C:

========================================  ===========  =======
Quantity                                  First order  Trimmed
========================================  ===========  =======
CF, units                                 18           8
CB, units                                 18           32
CF, fF                                    47.6         21.2
CB, fF                                    47.6         84.6
converter phase error at 850 MHz, deg     -3.48        0.09
converter magnitude error at 850 MHz, %   -4.63        0.19
========================================  ===========  =======

The operating point of the same run gives Cx 97.8 fF from 34 fingers, gm
4.249 mS, gmb/gm 0.125, Cgd of M1 6.26 fF and a gate overlap on ``x`` of
45.8 fF. The uncompensated error is -10.70 deg at 850 MHz against 7.04 deg
from equation 2-6, and the equation 2-10 term is 0.90 deg. The trim took 9
runs.

Cx/2 undercompensates here, the opposite of the review's case (finding R3),
because the tail's overlap on ``x`` acts as capacitance that Cx leaves out.
Zero phase error alone leaves a line of CF and CB pairs. Along it, more CB
and less CF reduce the converter's magnitude error, so the trim settles far
from CF = CB. The cost is bandwidth. CB of 84.6 fF on ``on1`` brings the
bandwidth at ss, high R, 65 C to 1.035 GHz, against 1.184 GHz with the 6
and 3 units of the first schematic (revision a404901, with the 11 um cascode
bias diode).

The check rows of the file equal the ``balance`` figures of ``signoff run``
to four digits:

============  ======  ======  =========  ============  ==========
Point         Cx, fF  gm, mS  pred, deg  conv., deg    comp ratio
============  ======  ======  =========  ============  ==========
tt, 0 C       96.87   4.513   6.569      0.831         0.127
tt, 65 C      99.05   3.939   7.694      -1.459        0.190
ss, 0 C       112.6   4.336   7.944      3.112         0.392
ss, 65 C      115.2   3.788   9.304      -0.571        0.061
ff, 0 C       80.12   4.695   5.222      -0.918        0.176
ff, 65 C      81.87   4.098   6.113      -2.447        0.400
============  ======  ======  =========  ============  ==========

CF from x
~~~~~~~~~

``tclsh scripts/size_balun.tcl -cf_node x`` ties the bottom plate of CF to
``x`` instead of ``in`` and writes ``build/sizing/sizes_cf_x.tcl``, leaving
the design alone. At this revision its first-order 18 and 18 units give
-5.42 deg and 1.31 %. The trim drives CF down to one unit with CB at 34,
for 0.12 deg and a magnitude error of 2.88 % at 850 MHz, against 0.19 %
with CF from ``in``. Its compensated ratios at the six points lie between
0.065 and 0.448. From ``x`` CF reaches ``op1`` only through the current
that M2 passes, so it can balance the phase but not the magnitude, and CF
stays on ``in``.

Extracted netlists
~~~~~~~~~~~~~~~~~~

With ``-netlist`` the script reads an extracted ``balun_uncomp`` and
``balun`` instead of the schematic. Cx then includes the wiring
capacitance of ``x``, summed over its pieces, and the compensation is found
as MIM devices from ``in`` to ``op1`` and from ``on1`` to vss. It has not
been run yet, because the balun has no layout.

Operating point
---------------

The table gives the drain voltage of both tails and Vds against Vdsat of
one finger of every device at the two corners that bound headroom, as
``signoff sim signoff/keaprim.toml headroom --schematic`` printed them at
revision 0068ae6 with ``--corner ss`` (ss, high R, 0 C) and ``--corner ff``
(ff, low R, 65 C). pFET values are magnitudes.

==============================  =========  =========  =========  =========
Device                          ss Vds, V  ss Vdsat   ff Vds, V  ff Vdsat
==============================  =========  =========  =========  =========
converter tail drain, ``x``     0.551                 0.617
buffer tail drain               0.365                 0.452
M1, M2                          0.671      0.187      0.647      0.226
M4, M5                          0.933      0.182      0.876      0.224
converter tail                  0.250      0.172      0.293      0.213
converter tail cascode          0.300      0.131      0.322      0.162
buffer tail                     0.238      0.172      0.283      0.213
buffer tail cascode             0.126      0.140      0.167      0.169
tail reference                  0.253      0.172      0.295      0.213
tail reference cascode          0.469      0.129      0.377      0.161
pFET diode                      0.791      0.177      0.544      0.233
pFET feed of the tail           0.776      0.177      0.826      0.233
pFET feed of the cascode bias   0.519      0.177      0.536      0.233
reference diode                 0.724      0.170      0.643      0.196
reference pull of the pFET      0.708      0.170      0.955      0.196
reference pull of ``vcm``       1.438      0.170      1.451      0.196
cascode bias diode              0.980      0.407      0.962      0.484
==============================  =========  =========  =========  =========

Every device is saturated except the cascode of the buffer tail, which is
in triode at both corners. With the buffer coupled directly its gates sit at
the converter's output common mode, about 1.23 V at ss, and its tail drain
at 0.36 V, less than the 0.55 V that the headroom budget asks of a cascoded
tail (findings R2 and R14). The coupling study of the next issue addresses
this.

Equation 2-6 agreement
----------------------

The balance benches of ``signoff run --only spec`` at revision 0068ae6
printed the figures below. The measured error is ``uncomp_over_pred``
times ``pred_deg``. The last but one column is derived from the printed
figures by adding the overlap to Cx in the prediction.

==========  ======  =======  ======  =====  =========  ======  =========  =====
Point       Cx      Overlap  gm      Pred.  Uncomp.    Uncomp  Ratio      Comp
            fF      fF       mS      deg    error deg  ratio   with       ratio
                                                               overlap
==========  ======  =======  ======  =====  =========  ======  =========  =====
tt, 0 C     96.87   45.84    4.513   6.57   -9.76      1.486   1.009      0.127
tt, 65 C    99.05   45.84    3.939   7.69   -12.60     1.638   1.120      0.190
ss, 0 C     112.57  44.23    4.336   7.94   -11.38     1.433   1.029      0.392
ss, 65 C    115.18  44.23    3.788   9.30   -16.12     1.733   1.252      0.061
ff, 0 C     80.12   47.51    4.695   5.22   -8.23      1.577   0.990      0.176
ff, 65 C    81.87   47.52    4.098   6.11   -10.15     1.660   1.051      0.400
limit                                                  0.6667             1.0
                                                       to 1.5
==========  ======  =======  ======  =====  =========  ======  =========  =====

The ``compensation`` row is met at all six points. The
``prediction_agreement`` row misses the 1.5 ceiling at four points, by
up to 1.733 at ss, 65 C. The review expected the ratio near its floor
instead (finding R10), because equation 2-6 leaves out gmb and the
gate-drain term of M1, which lower the error. Here two effects that raise
it are larger.

The first is the gate overlap of the converter tail's cascode. Its 22
fingers of 8 um have their drains on ``x`` and their gates on ``vcas``,
an AC ground, so their overlap of 44 to 48 fF loads ``x`` like a junction,
yet Cx as the specification defines it counts only the junctions. With the
overlap in the prediction the ratio is 0.99 to 1.25. A finger's overlap is
about half of its drain junction, because every drain stripe is shared by
two gates. Fewer or narrower cascode fingers reduce both in proportion, so
by this reasoning they leave this part of the ratio as it is.

The second grows with temperature. The converter tail's cascode and mirror
device share the room between ``x`` and vss. When the cascode runs close to
its Vdsat, its gain falls, and the inner net of the tail, which carries the
junctions of 22 mirror and 22 cascode fingers, loads ``x`` through it.
With the cascode bias diode 11 um long the cascode was 32 mV above Vdsat at
ss, 65 C, and the uncompensated error rose from 12.5 deg at 0 C to 21.9 deg
at 65 C, while Cx and gm predict a rise of 17 %. A diode 9 um long lowers
``vcas`` by about 50 mV and gives the converter tail's mirror device and
cascode the room in the table below, taken
from ``signoff sim signoff/keaprim.toml headroom --schematic --corner C
--at temp=T`` at revision 0453097 (11 um) and 0068ae6 (9 um), with the
ratio from ``signoff run --only spec`` at the same revisions. Room is Vds
less Vdsat of one finger, in mV.

==========  =======  =======  ======  =======  =======  ======
Point       Mirror   Cascode  Ratio   Mirror   Cascode  Ratio
            11 um    11 um    11 um   9 um     9 um     9 um
==========  =======  =======  ======  =======  =======  ======
tt, 0 C     116      161      1.566   73       204      1.486
tt, 65 C    137      71       2.016   86       122      1.638
ss, 0 C     121      125      1.572   78       169      1.433
ss, 65 C    142      32       2.358   92       84       1.733
ff, 0 C     112      197      1.632   69       240      1.577
ff, 65 C    131      109      1.888   81       160      1.660
==========  =======  =======  ======  =======  =======  ======

A length of 9 um keeps the mirror device of the buffer tail 50 mV or more
above its Vdsat at every point, as the library's cascode bias rule asks
(50 mV at ss, 65 C). Shorter diodes give the converter's cascode more room
but take it from both mirror devices. Study runs of the ``balance_uncomp``
deck that signoff wrote at revision 0453097, with the length changed in its
netlist, gave 35 mV for the buffer tail's mirror device at ss, 65 C with
8 um, and ratios still from 1.39 to 1.60. With 5 um the ratio at ff, 0 C
came to 1.46, but the mirror devices of both tails were then in triode at
ss, 0 C. At ff the overlap alone makes Cx plus overlap 1.59 times Cx, and
only gmb and the Cgd of M1 pull the ratio below that.

The row stays in ``signoff/pending`` with its best figure, 1.733 at ss,
65 C. The change of the cascode bias is the first recorded attempt. The
lower ``vcas`` also cut the output phase error at ss, 65 C to a third, as
the next section shows.

Figures on the schematic
------------------------

The figures below were printed by ``signoff run --only spec`` at revision
0068ae6, with CF of 8 and CB of 32 units and the cascode bias diode 9 um
long. ss stands for ss with high R and C, ff for ff with low R and C.

==========  =====  =====  ========  ========  =======  =======  =======
Point       Phase  Magn.  Conv.     Conv.     Gain     BW       Supply
            deg    %      phase     magn. %   dB       GHz      mA
                          deg
==========  =====  =====  ========  ========  =======  =======  =======
tt, 0 C     0.24   0.78   0.86      1.37      8.12     1.248    3.860
tt, 65 C    0.89   1.05   1.46      1.22      6.26     1.226    3.931
ss, 0 C     0.43   0.38   3.11      2.48      9.54     1.051    3.747
ss, 65 C    0.94   0.74   0.57      1.14      7.68     1.035    3.811
ff, 0 C     0.34   1.27   0.92      1.71      6.20     1.515    3.969
ff, 65 C    0.71   1.47   2.45      1.51      4.35     1.487    4.044
limit       1.5    1.5                        6.0      1.0      4.0
==========  =====  =====  ========  ========  =======  =======  =======

Phase error, magnitude error and bandwidth are met at all six points.
Magnitude error has 1.8 % of margin at ff, 65 C and bandwidth 3.5 % at ss,
65 C, both less than extraction is expected to take. Gain misses at ff,
65 C by 1.65 dB and the supply current at ff, 65 C by 0.044 mA. The
40-sample Monte Carlo at tt gives a worst phase error of 0.47 deg at 0 C
and 1.55 deg at 65 C against 2.5 deg, and a worst magnitude error of 2.00 %
and 2.11 % against the 2.5 % of the stretch row.

With CF of 6 and CB of 3 units and the 11 um diode (revision a404901) the
phase error was 6.83 deg and the magnitude error 7.13 % at ss, 65 C. The
trimmed CF and CB took them to 2.98 deg and 1.27 % (revision 0453097), and
the lower ``vcas`` to 0.94 deg and 0.74 %. The ``signoff run`` of CI
repeats these figures as the ``/schematic`` items of each row, and
``signoff/pending`` lists the misses.
