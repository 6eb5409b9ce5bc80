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
on vss, so that neither plate's parasitic loads ``op1`` or ``on1``. The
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
fed by a pFET branch. No branch of the tree depends on a current that the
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

Headroom deck
~~~~~~~~~~~~~

``benches/headroom.spice`` prints the drain voltage of both tails and Vds
and Vdsat of one finger of every device. No row uses it, so ``signoff run``
leaves it out. It is run while designing with ``signoff sim
signoff/keaprim.toml headroom --schematic --corner ss``, and works on the
schematic only, because extraction renames the devices.

Operating point
---------------

The table gives the drain voltage of both tails and Vds against Vdsat of
one finger of every device at the two corners that bound headroom, as
``signoff sim signoff/keaprim.toml headroom --schematic`` printed them at
this revision with ``--corner ss`` (ss, high R, 0 C) and ``--corner ff``
(ff, low R, 65 C). pFET values are magnitudes.

==============================  =========  =========  =========  =========
Device                          ss Vds, V  ss Vdsat   ff Vds, V  ff Vdsat
==============================  =========  =========  =========  =========
converter tail drain, ``x``     0.551                 0.617
buffer tail drain               0.365                 0.452
M1, M2                          0.671      0.187      0.647      0.226
M4, M5                          0.934      0.182      0.876      0.224
converter tail                  0.292      0.171      0.343      0.211
converter tail cascode          0.257      0.132      0.272      0.163
buffer tail                     0.268      0.171      0.323      0.211
buffer tail cascode             0.095      0.150      0.127      0.178
tail reference                  0.296      0.171      0.344      0.211
tail reference cascode          0.424      0.129      0.326      0.162
pFET diode                      0.791      0.177      0.544      0.233
pFET feed of the tail           0.778      0.177      0.828      0.233
pFET feed of the cascode bias   0.469      0.177      0.478      0.233
reference diode                 0.724      0.170      0.643      0.196
reference pull of the pFET      0.708      0.170      0.955      0.196
reference pull of ``vcm``       1.438      0.170      1.451      0.196
cascode bias diode              1.030      0.450      1.021      0.535
==============================  =========  =========  =========  =========

Every device is saturated except the cascode of the buffer tail, which is
in triode at both corners. With the buffer coupled directly its gates sit at
the converter's output common mode, about 1.23 V at ss, and its tail drain
at 0.36 V, less than the 0.55 V that the headroom budget asks of a cascoded
tail (findings R2 and R14). The buffer tail's impedance then no longer holds
the output errors down, which the ``ac`` figures below show. The coupling
study of the next issue addresses this.

Figures on the schematic
------------------------

The figures below were printed by ``signoff sim signoff/keaprim.toml ac
--schematic --samples 0`` and ``signoff sim signoff/keaprim.toml op
--schematic`` at this revision. ss stands for ss with high R and C, ff for
ff with low R and C.

==========  =====  =====  ========  ========  =======  =======  =======
Point       Phase  Magn.  Conv.     Conv.     Gain     BW       Supply
            deg    %      phase     magn. %   dB       GHz      mA
                          deg
==========  =====  =====  ========  ========  =======  =======  =======
tt, 0 C     1.43   2.93   9.05      2.38      8.12     1.388    3.861
tt, 65 C    3.93   5.01   13.99     4.36      6.26     1.361    3.927
ss, 0 C     2.47   3.90   10.92     3.07      9.54     1.208    3.745
ss, 65 C    6.83   7.13   19.98     7.65      7.67     1.184    3.806
ff, 0 C     0.68   2.20   7.55      2.10      6.21     1.640    3.971
ff, 65 C    2.32   3.51   10.37     2.96      4.35     1.608    4.043
limit       1.5    1.5                        6.0      1.0      4.0
==========  =====  =====  ========  ========  =======  =======  =======

Bandwidth is met at all six points. Phase error misses at four points and
magnitude error at all six, for the reason given under the operating point.
Gain misses at ff, 65 C by 1.65 dB, and the supply current at ff, 65 C by
0.04 mA. The converter's own phase error of 8 to 20 deg shows that CF and
CB, 15.9 fF and 7.9 fF here, are far below what node x asks for. One
operating point of the schematic at ss, 0 C, read with ``capbd`` over the
22 cascode fingers of the converter tail and ``capbs`` over the 12 fingers
of M1 and M2, gave 98.7 fF and 13.8 fF, so Cx is near 113 fF and Cx/2 near
56 fF. The sizing script of the next issue reads Cx in this way and sets CF
and CB. The
``signoff run`` of CI repeats these figures as the ``/schematic`` items of
each row, and ``signoff/pending`` lists the misses.
