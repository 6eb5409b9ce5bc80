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
exist as schematics, with the ``op``, ``ac``, ``balance_uncomp`` and
``balance`` benches, and the sizing script sets CF and CB. The findings that
the library covers name their tests. The others name the later part that is to cover
them.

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
     - Not built yet. The schematic study at the six corner points and the
       signoff ``ac`` bench are to cover it.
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
     - Partly covered. With the buffer coupled directly, the headroom table
       of the balun reference gives the buffer tail 0.365 V at ss, high R,
       cold, with its cascode in triode. Since CF and CB were trimmed and the
       cascode bias lowered, the ``magnitude_error`` row is met on the
       schematic at all six points, 1.47 % at worst against 1.5 %, so the
       buffer's common-mode rejection still sets the margin. The coupling
       study is still to come.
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
       their first-order values. In this design Cx/2 undercompensates, the
       opposite of the review's case, because the tail's gate overlap on x
       adds about 45 fF that Cx leaves out. The first-order 18 and 18 units
       leave -3.5 deg at tt, 27 C, and the trim settles on 8 and 32 units
       with 0.09 deg, as the balun reference gives. The fault study of CF
       removed and CB doubled is still to come, with a ``[[fault]]`` entry
       wherever a crossing is shown.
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
     - Partly covered. The ``ac`` bench measures the bandwidth at every
       point, 1.035 GHz at ss, high R, hot on the schematic at this
       revision, where CB of 84.6 fF loads ``on1``. R16 replaced the
       per-pole rule by a joint one.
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
       buffer load with a fixed-seed Monte Carlo of the kit's mismatch. The
       40-sample Monte Carlo rows of the balun are to cover the rest, in the
       issue of the balun layout.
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
     - Covered by the ``balance_uncomp`` bench at six points. The ratio
       misses on the other side, 1.43 to 1.73 against the 1.5 ceiling,
       because the gate overlap of the tail's cascode on x, 44 to 48 fF, is
       left out of Cx as well. The balun reference gives the analysis, and
       ``signoff/pending`` holds the row.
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
       ends dead and no figure is printed. The ``bias`` bench of the issue
       of the bias tree is still to come.
   * - R12
     - A load R4 of 165 ohm in four segments 1.41 um wide has segments
       short enough that the head is a third of each, so its sigma is near
       1.0 % and R4 - R5 reaches 3.5 % at 2.5 sigma, which fails the
       40-sample magnitude row again.
     - serious
     - Each load is held to a sigma of 0.4 % or less by its segment count,
       and widths of 0.69 and 0.35 um are not used for loads.
     - Partly covered, by the same tests as R8. The resistor array reports
       each resistor's sigma from the kit's head and body mismatch terms,
       and the load cells are built to that limit.
   * - R13
     - With the buffer AC-coupled the tails alone draw 3.64 to 3.78 mA, so
       0.07 mA is left at ss, cold once the bias share is counted, and no
       current can buy back the coupling's gain.
     - serious
     - Gain is bought with gm per current and with less capacitance, and
       the study lists the supply current at each corner with tails and
       references apart.
     - Partly covered. The ``op`` bench prints the supply current at six
       points, 3.747 to 4.044 mA on the schematic at this revision. The
       study's table with tails and references apart is still to come.
   * - R14
     - Buffer gates biased at 1.45 V leave the buffer tail drain at 0.53 V at
       ss, high R, below the 0.55 V headroom budget.
     - serious
     - The buffer gates are biased from vdd through resistors.
     - Not built yet. The headroom table of the coupling study is to cover
       it.
   * - R15
     - A vcm replica that tracks the pair's gate-source voltage needs 1.46 V
       at ss, high R, cold, where no current source above vcm stays
       saturated.
     - serious
     - vcm is a fixed small drop below vdd, made by a resistor that a mirror
       branch feeds and decoupled by CD.
     - Covered on the schematic. ``res_vcm`` carries 20 uA of
       ``mirror_reference``, and ``signoff sim signoff/keaprim.toml op
       --schematic`` gave vcm from 1.438 V (ss, 65 C) to 1.453 V (ff, 0 C)
       at this revision, equal at the end of the ramp and at the operating
       point at all six points.
   * - R16
     - R4 of 165 ohm is 188 ohm at ss, high R, hot, so 500 fF alone puts the
       output pole at 1.69 GHz, under the 1.8 GHz that R6 gave each pole.
     - minor
     - The two poles are budgeted jointly, so that their product gives 3 dB
       at 1.15 GHz or higher.
     - Partly covered. The ``bandwidth`` row passes on the schematic at ss,
       high R, hot with 1.035 GHz at this revision, with the loads and
       buffer of the starting point and the trimmed CF and CB. That leaves
       3.5 % for extraction, short of the 15 % that the sizing of the
       buffer is to keep. The row after extraction is still to come.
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
       set ``x``, ``op1``, ``on1`` and the supply current.
