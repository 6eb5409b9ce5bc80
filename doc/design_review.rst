Design review
=============

This table is the project's record of the design review of the plan and of
review cases found later. Each row names the failing case, its severity, the
fix or the reason for none, and the test or run that covers the case, or the
later part of the project that will. Corners are written as process, resistor
corner and temperature, where hot stands for 65 C and cold for 0 C. The
library is built, that is the ``pair``, ``guardring``, ``mirror``,
``resarray`` and ``mimarray`` generators, the own layout checks of rings,
dummies, finger and segment order and the MIM unit pattern, and signoff's
DRC, LVS and extraction of the library cells. The balun and its bias tree
exist as schematics, with the ``op``, ``ac``, ``balance_uncomp``,
``balance`` and ``noise`` benches, the ``supply``, ``headroom`` and
``stages`` decks for the study, and the sizing script sets CF and CB. The
balun is sized so that every binding row holds on the schematic at the six
corner and temperature points, and ``make cell_extracted`` runs its
benches with every library cell replaced by its extracted netlist, at the
six points and the corner crossings. The balun was sized and CF and CB
trimmed on that netlist. The findings that the library and the
schematic cover name their tests and runs. The others name the later part
that is to cover them. The balun reference gives every run named here.

.. list-table:: Findings of the design review of the plan
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - With the tail currents fixed, gain follows gm R, so the starting sizes
       fall short of the ``gain`` row at ff, low R, hot, and a larger R that
       recovers it pulls the ``bandwidth`` row under its limit at ss, high R,
       hot.
     - serious
     - Gain is budgeted at ff, low R, hot and bandwidth at ss, high R, hot.
       Both rows can close together only when G x BW^2 reaches 2 GHz^2, with
       G taken as a ratio, and the starting sizes give 1.9 GHz^2. Gain is
       bought with gm and with less capacitance before R is raised. If no
       point closes, the out-of-reach record of the row starts in the
       schematic study.
     - Covered on the schematic. The sizing study of the balun reference
       (Sizing within 4 mA) tracked G x BW^2 over nine steps and eleven side
       steps, from 1.77 GHz^2 at revision 306c8fe to 3.25 GHz^2 at revision
       c9f6fcb, with gain bought by gm and by less capacitance on x,
       ``op1`` and ``on1``, and R1 raised once. Covered on the extracted
       cells as well. The closure on the extracted cells (balun reference)
       tracked G x BW^2 over 14 steps and 27 side steps on the balun with
       every library cell extracted, with G the lower of ff, low R, hot and
       ss, low R and C, hot, from 1.53 GHz^2 at revision 7281930 to
       2.68 GHz^2 at revision fbb7759, above the 2.56 GHz^2 that the rows
       need with 10 % of bandwidth and 0.5 dB of gain kept for the routes.
       ``make cell_extracted`` at revision fbb7759 gives 6.77 dB and
       1.107 GHz at worst over the six points and the corner crossings.
       Gain was bought with the converter's gm and current, and R1 was
       lowered with each rise of the converter tail. The rows on the
       extracted layout are still to come.
   * - R2
     - With direct coupling at ss, high R, cold, a load R1 raised for gain
       leaves the buffer tail drain near 0.33 V, too little for the low-voltage
       cascode whose impedance keeps the output magnitude error down
       (equation 2-21 of *CMOS Front-End Amplifier for Broadband DTV Tuner*,
       Section 2.4).
     - serious
     - The schematic study chooses the buffer coupling from figures at ss,
       high R, cold. The choices are direct coupling, AC coupling through MIM
       capacitors with their own bias, and pFET bleed currents past R1 and
       R2.
     - Covered on the schematic. The coupling study of the balun reference
       (Buffer coupling) ran all three at ss, high R, cold and hot at
       revision 7e7cf84. Direct coupling leaves the buffer tail 0.226 V at
       cold with both tail devices in triode, and the bleed 0.351 V at a
       20 % loss of bandwidth. AC coupling through ``mim_coupling``, with
       the gates biased from vdd through ``res_gate_bias``, gives 0.555 V,
       both tail devices saturated, and is the design. The
       ``magnitude_error`` row is met at all six points, 0.87 % at worst.
   * - R3
     - Removing CF crosses no row because the pole of CB on on1 cancels most
       of the Cx zero, doubling CB crosses one narrowly at best, and a
       first-order CF of Cx/2 overcompensates.
     - serious
     - CF and CB are trimmed by simulation after their first-order values.
       Each fault is simulated at every corner against every row and becomes
       a ``[[fault]]`` entry only where it crosses one. A fault that crosses
       none stays listed with its figures, and the design is never changed to
       make a fault show.
     - Partly covered. ``scripts/size_balun.tcl`` trims CF and CB after
       their first-order values, on the balun with its extracted cells at
       revision fbb7759. There the first-order 41 and 41 units give
       4.19 deg at tt, 27 C, and the trim settles on 1 and 8 units with
       0.05 deg, the pair on the line of zero phase error whose worst
       ``comp_over_pred`` over the six points and the crossings is least,
       0.635. The tests ``sizing-rank-*`` cover that ranking. The fault
       study of CF removed and CB doubled is still to come, with a
       ``[[fault]]`` entry wherever a crossing is shown.
   * - R4
     - Under the plan's sign convention the uncompensated converter error is
       negative while the phase prediction (equation 2-6 of *CMOS Front-End
       Amplifier for Broadband DTV Tuner*, Section 2.2.1) is positive, so
       ``uncomp_over_pred`` fails its floor at every corner, and an
       overcompensated ``comp_over_pred`` turns negative, which signoff
       refuses against a lone maximum.
     - serious
     - Both ratios are formed between absolute values, and the signs are
       printed beside them as ``uncomp_sign`` and ``comp_sign``.
     - Covered. The tests ``ratio-signs`` (errors of both signs for both
       ratios), ``ratio-swapped`` (prediction and error exchanged) and
       ``ratio-limit-*`` (a case just inside and just past each limit) run
       ``scripts/balance.tcl`` on committed logs. The benches print
       ``uncomp_sign`` of -1 at all six points.
   * - R5
     - Transistor gain moves between cold and hot at ss and at ff by several
       times the tolerance of the ``model_gain`` row, so a single model
       parameter set per corner misses that row at one temperature, and a
       comparison at three frequencies does not find the worst point of the
       band.
     - serious
     - The Verilog-A model holds one parameter set for each corner and
       temperature, and is compared with the transistor netlist at 17
       frequencies from 50 to 850 MHz.
     - Not built yet. The ``model`` bench, written in the issue of the
       hand-over views, is to cover it.
   * - R6
     - Equal poles at 1.6 GHz give only 1.03 GHz, since a pair of equal poles
       yields 0.64 of either, which leaves no margin on the ``bandwidth`` row.
     - minor
     - Each of the two poles is placed at 1.8 GHz or higher at ss, high R,
       hot.
     - Replaced by R16's joint rule. The ``stages`` deck at revision
       7e7cf84 puts the converter's 3 dB frequency at 2.039 GHz and the
       buffer's at 1.719 GHz at ss, high R, hot, so the buffer's pole lies
       under 1.8 GHz, and the ``ac`` bench measures 1.178 GHz there on the
       schematic.
   * - R7
     - The device note placed a res_high_po head at each end of a resistor,
       although the model has one per resistor, so a load sized from that
       note simulates 32 to 41 % low.
     - minor
     - The device note in the plan's section on process and devices is
       corrected to one head of 345.8 ohm um / (w + 0.156 um) in series with
       each resistor.
     - The test ``resarray-ngspice-segment-CELL`` runs one kit resistor of
       each library cell's segment size in ngspice and holds it to the
       generator's segment value within 1 %, and
       ``resarray-ngspice-ports-CELL`` holds every resistor of the written
       subcircuit, measured between its ports, to the reported value within
       1 %.
   * - R8
     - Head mismatch was left out of the mismatch budget, and a single-segment
       load R4 at the widest width has a sigma near 1.1 %, so the difference
       between R4 and R5 can reach about 3.5 % over the Monte Carlo samples
       and the stretch row ``mc_magnitude_error`` fails.
     - minor
     - Each load is made of at least four parallel interdigitated segments,
       and the budget includes the head term.
     - Partly covered. The load cells ``res_load_converter`` and
       ``res_load_buffer`` are built of six and ten parallel interdigitated
       segments, and the test ``resarray-value-library`` holds their sigma,
       head term included, to 0.4 % or less. The test
       ``resarray-ngspice-mismatch`` compares the reported sigma of one
       buffer load with a fixed-seed Monte Carlo of the kit's mismatch. On
       the schematic the 40-sample Monte Carlo rows give a worst phase error
       of 0.373 deg and a worst magnitude error of 1.573 % at revision
       7e7cf84, against 2.5 deg and 2.5 %. The rows after extraction are
       still to come.
   * - R9
     - Device values read from an ngspice operating point can be wrong,
       because BSIM4 ``cbs`` is an intrinsic transcapacitance and not the
       junction capacitance, extracted netlists renumber devices, and "rc"
       extraction splits net x into pieces.
     - minor
     - Junction capacitances are read from ``capbs`` and ``capbd``, devices
       are found by their terminal nets, values are summed over fingers and
       over the pieces of x, and the result is compared once with a hand
       calculation.
     - Covered. ``cx-hand`` and ``cx-hand-ngspice`` hold Cx of one finger to
       a hand calculation from the kit's junction parameters within 5 %.
       ``cx-intrinsic-*`` show that ``cbs`` and ``cbd`` give another Cx.
       ``found-renamed*`` find the same fingers in a flat, renumbered netlist
       with exchanged drains and sources, and ``found-pieces*`` sum x and
       its wiring over the pieces that "rc" extraction makes.
   * - R10
     - With a small Cx the ratio ``uncomp_over_pred`` sits close to the floor
       of the ``prediction_agreement`` row, because the phase prediction
       leaves out gmb and the gate-drain term.
     - minor
     - The schematic study checks the ratio with the real cascoded tail
       before layout.
     - Covered on the schematic by the ``balance_uncomp`` bench at six
       points. At revision 0068ae6 the ratio missed on the other side, 1.43
       to 1.73 against the 1.5 ceiling, because the gate overlap of the
       tail's cascode on x, 44 to 48 fF, is left out of Cx. With the tail
       fingers halved in width and the cascode given more room, the ratio is
       1.165 to 1.252 at revision 7e7cf84. The balun reference gives the
       analysis. The row after extraction is still to come.
   * - R11
     - The plan gave no topology for the cascode bias or the vcm replica, so
       no failing case could be shown, yet a cascode bias taken from the
       branch it cascodes, or a replica between a pFET source and an nFET
       sink, can rest in a zero-current or undefined state.
     - minor
     - The ``op`` and ``bias`` benches take their figures at the end of a
       supply ramp that starts from zero, and not from an operating point
       with node sets.
     - Partly covered. ``bias_tree`` mirrors every branch from ``iref``
       and has no loop. The ``op`` bench prints ``idd_ma`` only when the end
       of its supply ramp agrees with the operating point, at six points in
       ``signoff run``. The test ``dead-start`` runs it on a bias tree whose
       pFET branch and cascode bias feed each other, and at ss, 0 C the ramp
       ends dead and no figure is printed. The ``bias`` bench takes every
       branch current of the extracted ``bias_tree`` at the end of its own
       supply ramp and prints no figure unless each agrees with the
       operating point within 0.01 % of its target, which it did at all
       six points (bias tree reference, Branch currents after extraction).
       That bench's refusal is tested on logs only, because the
       ``dead-start`` tree has no pFET diode feed for it to sense.
   * - R12
     - A load R4 of 165 ohm in four segments 1.41 um wide has segments
       short enough that the head is a third of each, so its sigma is near
       1.0 % and R4 - R5 reaches 3.5 % at 2.5 sigma, which fails the
       40-sample magnitude row again.
     - serious
     - Each load is held to a sigma of 0.4 % or less by its segment count,
       and widths of 0.69 and 0.35 um are not used for loads.
     - Partly covered, by the same tests and runs as R8. The resistor
       array reports each resistor's sigma from the kit's head and body
       mismatch terms, and the loads of the sized balun, R1 of 599 ohm in
       six segments and R4 of 160 ohm in ten, have 0.220 % and 0.305 %.
   * - R13
     - With the buffer AC-coupled the tails alone draw 3.64 to 3.78 mA, so
       0.07 mA is left at ss, cold once the bias share is counted, and no
       current can buy back the coupling's gain.
     - serious
     - Gain is bought with gm per current and with less capacitance, and
       the study lists the supply current at each corner with tails and
       references apart.
     - Covered on the schematic. The ``supply`` deck splits the current
       from vdd into both tails and the rest, and the balun reference gives
       it at six points. At revision 7e7cf84 the bias tree's share was cut
       to 0.18 mA by a tail reference of 100 uA, and the tails draw 3.37 to
       3.66 mA, for 3.546 to 3.850 mA in all against 4 mA. Gain was bought
       with gm and less capacitance, and the current moved from the buffer
       to the converter.
   * - R14
     - Buffer gates biased at 1.45 V leave the buffer tail drain at 0.53 V at
       ss, high R, below the 0.55 V headroom budget.
     - serious
     - The buffer gates are biased from vdd through resistors.
     - Covered on the schematic. ``res_gate_bias`` ties each buffer gate
       to vdd, and the headroom table of the balun reference gives the
       buffer tail 0.555 V at ss, high R, cold and 0.549 V hot, with both
       of its devices saturated, at revision 7e7cf84.
   * - R15
     - A vcm replica that tracks the pair's gate-source voltage needs 1.46 V
       at ss, high R, cold, where no current source above vcm stays
       saturated.
     - serious
     - vcm is a fixed small drop below vdd, made by a resistor that a mirror
       branch feeds and decoupled by CD.
     - Covered on the schematic. ``res_vcm`` carries 20 uA of
       ``mirror_reference``, and ``signoff sim signoff/keaprim.toml op
       --schematic --samples 0`` gave vcm from 1.438 V (ss, 65 C) to
       1.453 V (ff, 0 C) at revision 7e7cf84, equal at the end of the ramp
       and at the operating point at all six points.
   * - R16
     - R4 of 165 ohm is 188 ohm at ss, high R, hot, so 500 fF alone puts the
       output pole at 1.69 GHz, under the 1.8 GHz that R6 gave each pole.
     - minor
     - The two poles are budgeted jointly, so that their product gives 3 dB
       at 1.15 GHz or higher.
     - Covered on the schematic and on the extracted cells. The ``stages``
       deck at revision 7e7cf84 gave 2.039 and 1.719 GHz at ss, high R,
       hot, which as single poles reach the 3 dB point at 1.199 GHz,
       against the 1.178 GHz of the ``ac`` bench. At revision fbb7759 R4 is
       152 ohm, and the balun with its extracted cells reaches 1.107 GHz at
       worst over the six points and the crossings, 10.7 % above the row,
       which is kept for the top-level routes. The row on the extracted
       layout is still to come.
   * - R17
     - For a device whose source and drain are one net, Magic's ext2spice
       gives the terminal without an area of its own the whole diffusion
       area of that net, so dummies shorted to a drain or source multiply
       that net's junction area in the extracted netlist.
     - serious
     - A dummy's outer stripe goes to the bulk rail, so that no device of a
       library cell has its source and drain on one net.
     - Covered. ``pair`` and ``mirror`` draw their dummies so. The test
       ``spice-no-shorted-fet`` holds the subcircuit of every cell to it, and
       ``mirror-spice-no-shorted-device`` every mirror subcircuit. The tests
       ``spice-junctions-CELL`` compare the per-net junction areas and
       perimeters of each pair cell's subcircuit with Magic's extraction.
       In ``pair_converter`` the shorted dummies had sat on the drains
       ``da`` and ``db``. ``signoff extract`` gave each of them 11.82 um2
       of junction area before the repair and gives 4.48 um2, the drawn
       area, at this revision.

Second review of the plan
-------------------------

Cases of the second review of the plan are added to this table as they are
recorded. One case is listed so far.

.. list-table:: Cases of the second review of the plan
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - 1
     - A balun that never starts up passes every binding row. When the supply
       has ramped to 1.5 V with the cascode bias still in its dead state,
       both tails carry almost no current. The figure ``idd_ma`` is then
       tiny and passes ``supply_current``, which has only a maximum. The
       figure ``branch_err_pct`` is near 100 %, but ``bias_branch`` is a
       stretch row. The ``ac``, ``balance``, ``noise`` and ``model`` benches
       solve their own operating point and can settle in the live state.
     - serious
     - The ``op`` bench is to fail, and to print no ``idd_ma``, unless both
       tail currents and vcm at the end of the supply ramp agree with the
       operating point that the ``ac`` bench uses, at every corner and
       temperature.
     - Covered on the schematic. The ramp check of the ``op`` bench holds
       ``x``, ``vcm``, ``op1``, ``on1``, ``tail_gate`` and ``vcas`` within
       5 mV and the supply current within 1 % of the operating point, with
       cases just inside and just past each tolerance in the tests
       ``ramp-*``. The test ``dead-start`` shows a tree that ends its ramp
       dead at ss, 0 C printing no ``idd_ma``. The tail currents are not
       compared directly, because extraction renames the devices, but they
       set ``x``, ``op1``, ``on1`` and the supply current. The ``bias``
       bench compares them directly on the bias tree alone, tails held at
       the balun's drain voltages, for the ``bias_branch`` stretch row.

Review of the layout plan
-------------------------

These cases were found by extracting the library cells that the balun uses,
adding their port capacitances to the schematic and running the ``ac``
bench. R18 and R19 were run again here with the same capacitances before
the fixes.

.. list-table:: Cases of the review of the layout plan
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R18
     - ``mim_coupling`` interleaved both coupling capacitors in one array,
       so its extraction held 27.7 fF between ``op1`` and ``on1``, 29.5 fF
       between the buffer gates and 30 to 45 fF from each gate to vss. In
       antiphase each coupling counts twice. With these capacitances alone
       the balun gave 0.704 GHz at ss, high R, hot.
     - serious
     - Each side of CC is a plain array of its own, one plate of 24.35 um,
       1.20 pF, which the balun places twice. ``mimarray`` takes
       ``dummies 0`` for a plain array. The value was chosen from G x BW^2
       on the balun with every cell extracted, with RG kept at 50 kohm and
       the high-pass corner at 2.65 MHz.
     - Covered on the extracted cells. No capacitance of the library cells
       joins the two sides, since they are separate cells. The coupling
       alone extracted now costs 5 % of the bandwidth at ss, high R, hot,
       against 40 % before (``make cell_extracted`` with
       ``SCHEMATIC_CELLS``, at revision 4913a3f). The tests ``mim-plain-*``
       and ``mim-ngspice-coupling`` cover the plain array, and the tests
       ``mim-stack-*`` the stacked unit. At revision
       fbb7759 each side is one stacked unit of 17.17 um, 1.20 pF, with
       10.69 fF from its bottom plate to the substrate against 12.91 fF,
       and the balun on its extracted cells gives 1.107 GHz at worst over
       the six points and the corner crossings, against 0.892 GHz at ss,
       high R, hot before the closure (balun reference, Closure on the
       extracted cells). The mirror-image placement of the two arrays is
       for the balun layout.
   * - R19
     - ``mirror_tail`` ran the converter tail's drain, x, along its 70 um
       row beside the buffer tail's bus and the shared ``tail_gate`` and
       ``vcas`` lines: 8.6 fF from x to ``tail_gate``, 3.5 fF to ``vcas``
       and 9.9 fF to the buffer tail. They raised the magnitude error from
       0.87 % to 1.80 % at ff, low R, hot (1.69 % in the review's run).
     - serious
     - The tails are split on one diode. ``mirror`` takes ``reference 0``
       for an output-only cell, ``mirror_tail_converter`` holds the
       converter tail alone and ``mirror_tail_buffer`` the diode and the
       buffer tail. ``mim_tail_bias`` decouples ``tail_gate`` and ``vcas``
       to vss with 2 pF each. Bias lines of the buffer's own were run too
       and gave 0.69 % for 0.108 mA more.
     - Covered on the extracted cells. x to ``tail_gate`` is under 0.1 fF
       and x to the buffer tail nothing, also in the tail cells of 22 and
       14 units of revision fbb7759, and the balun on its extracted cells
       gives 0.17 % at ff, low R, hot and 0.33 % at worst over the six
       points and the crossings. The tests
       ``mirror-output-only-*``, ``mirror-ratio-tails`` and
       ``mirror-cascode-bias-*`` cover the split cells. In the layout of
       ``bias_tree`` both tail outputs rise straight to the top edge and
       ``tail_gate`` and ``vcas`` come down the gap between the tails, so
       the block adds 0.11 fF from x to ``vcas``, 0.04 fF to ``tail_gate``
       and nothing to the buffer tail, and the balun with the extracted
       bias tree gives 0.171 % at ff, 65 C against 0.167 % on its cells
       (bias tree reference, Isolation of x).
   * - R20
     - No balun fault builds as the plan planted it: CB doubled and CF
       removed give unit counts that ``mimarray`` refuses or that change
       its outline, and a pair W cut by a third gives rows that ``pair``
       refuses.
     - serious
     - Each fault is planted inside an unchanged outline: dummy units of
       the compensation array turned into CB units, the CF units turned
       into dummies, and 4 of M1's 12 gates tied to the bulk rail.
     - Not covered yet. The fault study on the extracted balun is to
       cover it. The re-trim on the extracted cells at revision fbb7759
       set CF to one unit, which CF removed must turn into a dummy.
   * - R21
     - The regions of the floorplan side by side are 219 um wide and at
       least 85 um tall, 18,572 um2 before any channel, against the
       20,000 um2 stretch row.
     - minor
     - The short columns stack beside the coupling, the bias tree under
       them, and the bounding box is computed before drawing.
     - Not covered yet. The balun layout is to cover it, with the
       ``area`` row. Each side of the coupling is now 457 um2 where both
       had taken 5899 um2, and ``mim_tail_bias`` adds 2425 um2. The laid
       out ``bias_tree`` is 146.63 um by 52.12 um, 7649 um2 by signoff's
       measure, of which its rows leave an empty band about 8 um tall
       above the tails and beside the decoupling array. The sizing
       on the extracted cells grew ``pair_converter`` to 326 um2,
       ``mirror_pfet`` to 854 um2 and ``mirror_reference`` to 442 um2.
   * - R22
     - In ``pair_converter`` the ``ga`` strap (``in``) lay 0.185 um from
       the ``da`` strap (``on1``), and the ``ga`` bus beside the ``da``
       track: 2.62 fF from ``in`` to ``on1`` against 0.53 fF to ``op1``.
       The net 2.1 fF acts against CF.
     - minor
     - The straps run gate, source and drain from the outside in, each
       drain's bus stops at its own strap, and in two rows the track slot
       beside each gate bus stays empty.
     - Covered. ``in`` to ``on1`` was 1.88 fF and ``in`` to ``op1``
       0.42 fF in the pair of 48 um. In the pair of 128 um of revision
       fbb7759 they are 4.32 and 0.70 fF, less per um of gate. The tests
       ``coupling-pair_converter`` and ``coupling-pair_buffer`` extract
       both pairs and hold them to the redrawn pairs' couplings per um of
       gate. The re-trim on the extracted balun sees this coupling and set
       CF to one unit with 0.05 deg at tt, 27 C.

Review of the Cx count and the top-level budgets
------------------------------------------------

The plan's sections on sizing and layout were changed after the balun was
closed on its extracted cells and the bias tree was signed off, so that
Cx for equation 2-6 counts only the capacitance from x to AC ground. A
review of that change against the project's figures found the cases
below. The plan was corrected, and no requirement was eased. None of the
cases is covered at revision 715c286. Each row names the planned test or
run that is to cover it.

.. list-table:: Cases of the review of the Cx count and the top-level budgets
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R23
     - The new count left out the gate overlap on x, 53.46 fF, most of it
       the converter tail's cascode, whose gates are on ``vcas``, held to
       AC ground by 2 pF, 94 ohm at 850 MHz. Wiring from x to ``vcas``
       was counted all the same, so one class of capacitance to AC ground
       was taken and another dropped, and the plan's expected ratio of
       0.85 rested on that choice. With both counted, Cx at tt, cold is
       193.5 fF, equation 2-6 gives 4.12 deg and ``uncomp_over_pred``
       falls to 0.61, under its 0.6667 floor, and 5 of the 6 points miss.
     - serious
     - Every capacitance from x to a net at AC ground counts alike,
       whether junction, gate overlap, capacitor or wiring. The gate terms
       of M1 and M2 cancel as the thesis takes them, so wiring from x to
       ``vcm`` counts as to ground and wiring to ``in`` with a negative
       sign. The rule is fixed, and tested class by class, before any
       ratio is looked at. The row is then mended in the design or
       recorded as out of reach.
     - Not covered yet. The per-class Cx cases, each a netlist with a
       known capacitance of one class on x, are to cover the count, and
       the ``prediction_agreement`` row on the extracted
       ``balun_uncomp`` the ratio.
   * - R24
     - Without the overlap the new count broke the ``compensation`` row
       at a corner crossing. At ff, high R and C, hot the trimmed
       converter is 3.02 deg out, and a Cx of 120.6 fF gives a prediction
       of 2.98 deg and a ``comp_over_pred`` of 1.015.
       ``scripts/size_balun.tcl`` writes no ``sizes.tcl`` while any point
       lies above 1.0, so the trim stops.
     - serious
     - With the count of R23 the ratio there is about 0.70. The trim's
       check at the 14 points is run again with the new count before its
       result is taken, and the headroom mend of R26 comes first, because
       CB overcompensates where the pair has only 0.24 V.
     - Not covered yet. The trim's check at the 14 points, run with the
       new count, is to cover it. The schematic, whose Cx holds no wiring,
       shows the same stop at revision 715c286, a ``comp_over_pred`` of
       1.15 at ff, high R and C, hot (balun reference, Equation 2-6
       agreement).
   * - R25
     - The planted W cut was stale against the sized pair. The plan tied
       4 of M1's 12 gates to the bulk rail, but ``pair_converter`` now has
       16 fingers a device, so 4 is a quarter, and no whole number of
       fingers is a third, since 5 is 31 % and 6 is 37.5 %. By the square
       law a quarter costs 0.76 dB and a third 1.15 dB, which leaves
       6.01 dB against 5.62 dB at ss, low R and C, hot, so the fraction
       decides whether the fault crosses the ``gain`` row.
     - serious
     - The patch narrows each of M1's fingers to 5.335 um inside the
       unchanged outline, in the drawing and in the subcircuit, so that W
       is two thirds within 0.1 %.
     - Not covered yet. The fault study on the extracted balun, with its
       ``pair_w_cut`` fault, is to cover it.
   * - R26
     - A lower drop across the loads, as the mend of the pair's headroom,
       costs the ``gain`` row. x sits at 0.721 V at ff, hot, so at ff,
       high R and C, hot R1 drops 0.539 V. A drain-source voltage of
       0.30 V needs R1 at 0.889 of its value, 1.02 dB, which takes the
       least gain to 5.75 dB at ss, low R and C, hot.
     - serious
     - x is lowered by about 60 mV through ``vcm`` instead. That leaves
       the converter tail's drain 0.58 V at ss, cold against the 0.55 V
       budget, and about 0.51 V at ss, 1.425 V, cold, where its cascode
       keeps 0.25 V against a saturation voltage of 0.149 V. Those points
       are run again.
     - Not covered yet. The runs at the corner crossings on the extracted
       layout are to cover it.
   * - R27
     - The area allowance added up the instance boxes, while signoff
       measures the bounding box. With the decoupling array beside the
       bias tree, which is 146.6 um wide, the block is 212.1 um wide and
       the band above the tree at most 41.6 um tall, which leaves 22 % for
       the routes and 2,724 um2 unused. With the array in the band the box
       is at least 146.6 by 104.8 um, 15,364 um2 before the channels.
       Neither leaves 40 % for the routes.
     - minor
     - The box is budgeted from the cells' reports with fixed channels.
       The decoupling array stands in the band above the bias tree, within
       its width, at most 136.4 um tall in all, and a bias tree that grows
       takes that room first.
     - The ``area`` stretch row on the laid-out balun, 19,899 um2 at
       146.63 by 135.60 um in ``signoff run`` at revision a9d0d4c.
