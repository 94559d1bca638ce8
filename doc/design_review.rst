Design review
=============

The plan of the filter was reviewed before any circuit was drawn, by reading and hand calculation from the
kit's model files. Each finding below was shown with a failing case. The plan was changed for each one, no
limit of the specification was eased, and the last column names the row, bench case or test of this project
that covers it. Rows are those of ``signoff/durabiquad.toml``, and a row marked pending stands in
``signoff/pending`` until the part it needs is built.

A second reading of the plan and the specification later found the start-up case at the end of the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With all grounded capacitance in the trim units, node x at code 0 carries only its plate parasitics
       against about 14 pF at code 15, so the crossover of the common-mode loop moves by two decades and
       its phase margin at code 0 falls to between 8 and 50 degrees.
     - blocks cm_pm
     - A fixed grounded cap_cmim of 0.2 Cnom on each side of both nodes, which no code removes
       (``cells/cap_x.spice``, ``cells/cap_y.spice``).
     - Row cm_pm, measured on both nodes at codes 0 and 15 at every corner (cmloop bench). Row startup
       at codes 0 and 15.
   * - 2
     - A deselected trim unit whose switch leaks at 70 C is a nonlinear resistor in series with about
       1 pF on the node. At ff it pulls the cut-off 3 to 20% low and adds third harmonic near -50 dB,
       which the trim search at 27 C cannot see.
     - risks f3db, thd, gain
     - Selected plates return to vcm through a transmission gate. Deselected plates sit behind devices
       whose gates are held 0.4 V or more beyond both terminals.
     - Row f3db over the nine supply and temperature points with the held code, rows thd and gain at
       fast_hot. The crossings at codes 0 and 15 at 70 C (doc/crossings.rst).
   * - 3
     - With 6 mV of input offset per OTA the true output 3 sigma is 25.5 mV, and the mean plus three
       sample sigma of 30 fixed seeds exceeds 30 mV in about 15% of draws.
     - risks offset
     - 5 mV per OTA at most. Mirror devices of 400 um2 of gate, since a 1% mirror error is 1.9 mV at
       the input.
     - Row offset, 30 seeds at typical (offset bench).
   * - 4
     - The kit's pMOS body factor is smaller than the plan assumed, so the OTA gives about 2.6 nS per nA.
       Counting the shot noise of every device, C2 = 12 pF leaves only 14% margin on the noise limit.
     - risks noise
     - C2 = 16 pF per side and Gm = 21 nS, with minimum gate areas of 30, 90, 100 and 400 um2 for
       the small input device, the large one, each tail and each mirror device.
     - Row noise at every corner (noise bench).
   * - 5
     - Each OTA carries about 0.8 nA of signal current, so a -60 dB harmonic lies below the default
       abstol and a -55 dB output harmonic below the default voltage tolerance. The transient THD would
       be solver error.
     - risks model_thd, thd_stretch
     - The THD and lowpass transients run with reltol 1e-5, abstol 1e-15, vntol 1e-9, chgtol 1e-18 and
       a fixed 25 us maximum step, discard the first period and transform whole periods. The thd bench
       repeats at half amplitude and fails unless THD falls by 5 dB or more.
     - The thd bench's own half-amplitude check, at every corner and sample of rows thd and
       thd_mismatch. Row model_thd, which holds the model to the same transient at every corner.
   * - 6
     - With the source of a bulk-driven device 0.25 V above its well, the well current is a 1.1 nS
       nonlinear load on node x, worth -0.63 dB of gain and THD near -40 dB. Even at the kit's junction
       model it adds about 12 dB to the OTA's third harmonic at fast_hot.
     - risks thd, gain, model_thd
     - Each source at most 0.15 V above its well at 70 C. The model fits the OTA's input current as
       well as its output currents.
     - Rows thd and gain at fast_hot, the project's row well_forward, row model_thd at every corner, and
       the crossings.
   * - 7
     - At 20 Hz the capacitor current is only about 19% of the signal current, so the biquad's loop
       cancels about 4 dB of the OTA's own third harmonic.
     - risks thd_stretch
     - The OTA's own HD3 at 200 mVpp is budgeted at -56 dB at typical and -50 dB at the worst corner.
     - Row thd at every corner, and row model_thd, whose model carries the OTA's own harmonics through
       the filter.
   * - 8
     - The whole trim range must be built in grounded units and the degeneration needs about 13 Mohm of
       rhigh a pair, so the area came to about twice the stated figure. The plus and minus 30% trim
       range was also wider than the kit's corners need.
     - minor, area is reported only
     - Trim range of plus and minus 25% (C(0) = 0.75 Cnom, Cu = Cnom/30), gm R between 0.1 and 0.3.
     - The drawn OTA's area and the area table of the datasheet.
   * - 9
     - The start-up bench measured settling against each start's own final value. A filter whose
       integrating nodes stay latched at a rail after release, or whose common-mode loop settles at
       0.40 V, would show a settling time near zero and pass, and no other row measures the output
       common mode.
     - blocks startup
     - Every start is measured against the state that the operating-point start of its code reaches,
       so a start that ends elsewhere never settles and is given the whole 30 ms record. Each start
       also prints the distance of the final common mode of x and y from vcm. The rail starts hold the
       nodes with kit transistors and release them, since ``.ic`` does not keep them at the rail.
     - Row startup and the project's row startup_cm (at most 25 mV) at every corner.
       ``tests/test_settle.py`` runs the measurement on a latched start and on a filter that settles
       at 0.40 V.

Review of the first filter
--------------------------

The netlists, operating points and records of a whole sign-off run of the first filter were then read by
a reviewer who had no part in the design. Three of its findings concern the filter, and one the model,
whose fit must cover both sides of x and y, since the common-mode path below carried most of the third
harmonic at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The common-mode loop's pairs sat off balance by the share of output current that they supplied
       (the vcm halves carried 0.63 of the tail current at slow_cold, 0.49 at tt, 0.43 at fast_hot). They
       rectified the swing into a 40 Hz common-mode ripple of 6.4, 0.54 and 2.3 mV, which the bulk-driven
       inputs turned into third harmonic of -58.3, -76.5 and -65.9 dB. The same loop could source only its
       balance share beyond balance, so start-up was missed (22.0 ms at slow_cold).
     - risks thd, blocks startup
     - Common-mode tails made of unit copies of the output branch, a partially cross-coupled pMOS load,
       and 40% of the output current supplied by the loop (``cells/ota.spice``). The change was
       reviewed before it was built (next table).
     - Rows thd, startup, startup_cm and cm_pm at every corner, the project's row signal_cm (at most
       25 mV under the full signal), the 40 Hz ripple printed by the thd bench, the balance share at
       the crossings (``make crossings``).
   * - 11
     - One mismatch sample of thd carried a solver floor. Harmonics 4 and 7 rose when the drive was
       halved, and H2 held about 2.7 uV in quadrature, about reltol times 0.5 V.
     - blocks thd_mismatch
     - reltol 1e-6 in the THD transients, a floor estimated for each harmonic from its own slope and
       printed, 20 ms of settling and a two-period half-level record.
     - Row thd_mismatch, every sample with a figure. ``tests/test_thd.py``.
   * - 12
     - A diode-connected self-cascode cannot be fixed by its ratio. At fast_hot the load diode's gate sat
       at 58.6 mV, its rail device at 56.3 mV, and the copies carried 1.16 times the diode current.
     - risks f3db, gain, offset
     - Rail devices of lower W/L at the same gate area, ratio 200 in every self-cascode of the OTA and
       the bias bank.
     - The project's rows headroom (least VDS over 4 kT/q, at least 1) and well_forward (at most
       150 mV) from the extremes of the full-swing record, at every corner. ``tests/test_headroom.py``.

Review of the new common-mode loop
----------------------------------

Before the new common-mode loop was built into the filter, a reviewer who had no part in it was given only
the specification, the plan and the proposed loop (diode loads with cross-coupled devices of 0.6 their
size, 0.3 of the output current from the loop, output devices 0.21 of a diode by width). The reviewer
worked the balance share, the pairs' range, headroom, start-up and stability through schematic decks at
the corners and crossings. The loop was then changed as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The loop could only turn its outputs off, so an OTA sank 0.3 of the branch current. Released from
       1.1 V at code 15 with cap wcs, node x came within 10 mV in 9.11 ms at ss, 1.1 V and 0 C and
       9.23 ms at ff, 1.1 V and 0 C, and in 9.85 ms with the crossed mirror at a 3 sigma ratio of 0.725.
     - risks startup
     - The crossed mirrors copy 0.6 and the loop supplies 0.4 of the output current, so turning it off
       sinks 0.4. A push-pull output stage was not built.
     - Row startup at every corner, and the start from the high rail at the crossings
       (``make crossings``).
   * - 14
     - The output devices of the loop (1.05 um wide) copied a 5 um diode with a ratio that moved with
       the corner (0.236 at ss and 0 C, 0.281 at ff and 0 C), which alone spread the balance share from
       0.4835 to 0.5011, two thirds of the allowance.
     - minor
     - Diode, cross-coupled and output devices are six, four and two fingers of 0.5 um, so each ratio is
       a count of fingers, and the cross-coupled device is 2/3 of the diode. The balance share is now
       0.494 to 0.496 at ss, tt and ff in the operating point at code 8.
     - The balance share at every crossing (``make crossings``). The layout draws each finger
       alike, common-centroid.
   * - 15
     - One OTA with its loop, solved by .op at abstol 1e-16, reltol 1e-6 and vntol 1e-9, failed gmin
       and source stepping and returned a false state with the outputs at 1.1 mV at tt, or nan at ss,
       1.1 V and 0 C. It converges at abstol 1e-15 and reltol 1e-5.
     - risks the model's sweeps
     - The transient benches already solve the operating point at the default tolerances and hand it
       to the tight run as a nodeset. The model's sweeps start from a nodeset of the default-tolerance
       solution at abstol 1e-13 (doc/failures.rst) and refuse any point whose bias current is not within
       10% of the PTAT current.
     - The thd bench's nodeset and its swing check. The model bench's bias check and the bound on its
       fit's misfit (``tests/test_model.py``).
   * - 16
     - With a 3 sigma offset of 3.7 mV between the two OTAs on node y at ff and 0 C, their balance
       shares moved apart to 0.468 and 0.499, so one OTA's pairs broke the 0.05 bound. The node's
       ripple (916 uV) and third harmonic (-64.5 dB) did not move, since they follow the mean share of
       the two loops.
     - minor
     - None. The bound is met at every corner, and the mismatch case is covered by its effect.
     - Row thd_mismatch and the 40 Hz ripple printed by the thd bench.

The reviewer's cases that passed: the loop's tails followed the output branch within 1% at nine corners,
every device kept 0.13 V or more across the excursions of start-up, the worst phase margin was 70.9 degrees
(node y, code 0, ff, 1.1 V, 70 C), the low-rail and supply-ramp starts settled in 3.6 ms at most, and the
cross-coupled load showed no second state or hysteresis with a 10% skew between its devices. The 40 Hz ripple
was 245 uV at tt, giving third harmonic of -80 dB on node x.

Review of the filter at its pins
--------------------------------

Once every binding row was met, a reviewer who had no part in the design read the landed netlists,
benches, layout script, configurations and open list, and ran short decks of its own on the extracted OTA.
It looked at the filter as a chip team would, at its pins, and found it signed off only inside its own
benches: a fixed 2 pF load, a 1 Mohm reference, trim pins driven from the first instant, an input common
mode of exactly vcm, and an input quad matched only as a quad. The last row is the input common-mode range,
which the same reading raised. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A converter that resets its 2 pF a side to 0.5 V after each conversion and samples for 20 us every
       1 ms held -0.58 dB at tt and code 8, against +0.05 dB with the benches' fixed 2 pF. Each
       acquisition pulls node y by Cs/(C2 + Cs), about 12%, and 20 us restores only about 2% of it, so no
       rate of a resetting sampler is safe, and a reset to vss also pulls the common mode of y far down.
     - misleads users, misses gain with such a converter
     - The output may drive only a sampler that keeps its charge, or a buffer, as the datasheet states
       with the figures of both resetting kinds. Node y's common-mode loop is shown without the
       converter's capacitor, which needed no capacitance of cap_y's own.
     - The sampler bench at every corner, three kinds at 250, 500 and 1000 S/s, with the project's rows
       sampler_gain and sampler_thd on the kind that keeps its charge. Row cm_pm_open.
   * - 18
     - The open item that kept the project's rule script out of sign-off said that signoff runs a command
       bench only when it reads the netlist. That holds only for a bench that lists cells, and the rule
       script ran as a row (LU.b met at 10.95 um).
     - the rule script outside sign-off
     - ``layout/rules.py`` is the rules bench, with no cell and a reason for running at no corner, and
       the open item is gone.
     - The project's rows latchup_tie and wide_space_metal1 to wide_space_metal5.
   * - 19
     - vcm was called high impedance, but 0.48 nA leaves the pin at code 15 at fast_hot, the gate leakage
       of the selected switches (4 pA at code 0), which would be 48 mV behind 100 Mohm.
     - misleads users, risks the common-mode rows behind a weak reference
     - The datasheet states the pin current and the reference's largest source resistance, 1 Mohm. Above
       that the selected plates close a second loop through the reference around each node's loop, so
       the limit is set by the loops rather than by the drop (doc/failures.rst). Every bench drives vcm
       through 1 Mohm, and the OTA's loop bench gives each copy a reference of its own.
     - The reference bench and the project's row vcm_current at every corner. Rows cm_pm, cm_pm_open and
       cm_pm_ota behind 1 Mohm.
   * - 20
     - The input quad was common-centroid only as a quad: each pair's small and large device sat about
       18.7 um apart, the column had no end dummies, the inn well was larger than the inp well (about 780
       against 580 um2), and the extraction gave the input wells 0.62 and 1.02 fF to substrate with no
       junction.
     - fails the specification's common-centroid pairs, a gradient moves the cancellation
     - Each well split into two islands in the order inp, inn, inn, inp, with 1 um fingers and each
       device's fingers halved between the islands of its well, dummies at the ends of every island, and
       wells of 835.36 um2 and 164.4 um each. The kit's n-well diode with the drawn area and perimeter
       carries each input well's junction in the filter's netlist and in the model.
     - DRC, LVS and the merged-wells fault of ``signoff/ota.toml``. Rows thd, thd_mismatch and model_thd
       on the new layout.
   * - 21
     - An open trim pin at mid-rail makes each of its two inverters draw 0.19 uA at tt and 1.38 uA at ff,
       70 C and 1.1 V, and leaves the code undefined while the pins float.
     - fails idd while the chip powers up
     - Each array holds each of its pins at 0 with a keeper that returns to a copy of the pin, so a pin
       driven high leaks under 1 pA more.
     - The powerup bench and the project's rows powerup_idd and powerup_code at every corner. Row idd
       with the keepers in place.
   * - 22
     - The input common mode comes from the stage before and is not exactly vcm. At slow_cold a source of
       ota_in already sat 89.9 mV above its well at nominal input, against the plan's 150 mV.
     - risks thd and well_forward with a real source
     - None to the circuit. The datasheet states an input common mode of 0.45 to 0.55 V, where a source
       sits at most 129.6 mV above its well.
     - The project's rows input_cm_thd, input_cm_forward and input_cm_f3db at both ends of the range at
       every corner.

Review of the filter at its interfaces, as landed
--------------------------------------------------

A reviewer who had no part in the design read the landed change and ran decks of its own, then each finding
was checked against the code or a run before anything was changed. It confirmed that open pins come up at
code 0, that a kit inverter overrides a keeper within 50 us, that the input wells are equal, and that the
rule script follows the kit's decks. No limit of the specification was eased, and no row, corner, mismatch
sample or seed was removed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The tt sweep with 2 pA more between the outputs at the one level where outp - outn = 0.1 V was
       refused at the first degrees (0.134 pA rms against 0.1 pA) and accepted by the retry at degree 30
       (0.09 pA rms), which took the model's THD at 200 mVpp and code 7 from -63.99 to -59.40 dB. At
       degree 24 and no retry a 1 pA jump passed and moved THD by about 1 dB. The fit was judged only
       at the points it was fitted to, which a series of a degree close to the 33 equally spaced levels
       nearly interpolates.
     - risks model_thd
     - The output difference is swept on 41 Chebyshev-Lobatto levels and fitted at degree 28 (34 on a
       retry). Every fit, at every degree, is also judged at each level of the input and output
       difference left out in turn (at most 0.2 pA rms), and refused where the misfit along the output
       difference is concentrated at one level (more than 3 times the median level's). The stepped
       sweep, and the same sweep without its jump, are refused: left out, the levels next to the ends
       of equally spaced levels are lost to the fit's oscillation. On the new levels a jump of 0.5 pA or
       more is refused, and a quarter of a picoampere passes and moves THD by 0.24 dB (doc/failures.rst).
     - ``tests/test_model.py`` on the stepped sweep and on the tt sweep of the new levels with jumps of
       0.25 to 2 pA (``tests/cases``). Row model_thd and the planted pair fault, which a fit that passes
       the same judgement catches through model_thd_level.
   * - 24
     - A deselected trim plate floats where leakage takes it, 0.62 V for bit 3 of cap_x at fast_hot. With
       the pins driven by kit inverters and vcm behind 1 Mohm, the code step from 7 to 8 lifted vcm by
       about 0.11 V and left it more than 1 mV off for about 0.27 ms, and the common mode of x dipped to
       0.455 V. The differential glitch was 9 uV.
     - minor, misleads users
     - None to the arrays, since a path that holds a plate near vcm loads its node in normal operation.
       The datasheet states the disturbance from a code-step bench at the three corners.
     - ``make codestep`` (the codestep bench, which no row uses, so CI does not run it), its figures in
       the datasheet, and ``tests/test_codestep.py`` for its measurements.
   * - 25
     - The sampler that keeps its charge is not a charge-redistribution converter. Such a converter
       switches its array during each conversion, as the kind that resets to vcm, which holds 0.57 to
       1.04 dB low at every corner and rate, outside the 0.5 dB that sampler_gain holds the other kind to.
     - minor, misleads users
     - README and datasheet name the converters that need a buffer. An output driver is a later mode.
     - ``make samplers``, which runs the resetting kinds at the three corners for the datasheet.
   * - 26
     - The fresh-clone runs of 49dc00d took 103 to 133 CPU-minutes, the thd bench about 40, the sampler
       16 to 21, the model 16 and the trim bench 8. The drawn leaves of the next stage and the second
       product need about 110 more, against 200 in all.
     - risks every landing
     - The full-level THD and the two-tone records span two periods instead of four, each checked at the
       three corners against four (the bench's comment gives the differences). The search and the
       response decks no longer solve an operating point that their ac analysis solves again, which
       leaves their outputs unchanged to the byte. The resetting sampler kinds, which carry no row, moved
       to ``make samplers``. The model's Jacobian is evaluated in one call of the OTA, its records span
       four periods and its full-swing search two, which give the same figures to 1e-4 dB, and the
       half-level THD record starts from the full-level one's operating point. A longer largest step was
       tried and refused (doc/failures.rst).
     - The CPU time of each configuration, printed by ``make test`` in every CI log.
   * - 27
     - With no mismatch, the filter with the extracted OTA turned input common mode into differential
       output at -70.1 dB at 50 Hz and -64 dB at 100 and 150 Hz, against -200 dB for the schematic. The
       couplings of the input wells were not mirror images, for example inp to drainp 10.73 fF against
       inn to drainn 5.80 fF.
     - serious for an ECG chip, where mains arrives as common mode
     - The input column's two halves are drawn as mirror images, and the sources' bus lines are ordered
       as their own mirror. Every coupling of inp above 0.1 fF equals its mirror of inn within 0.4%, and
       the smaller ones within 2 aF (``layout/mirror.py``).
     - The project's row cm_rejection, at least 90 dB at 60 Hz at every corner with no mismatch, and
       ``tests/test_mirror.py``. Three mismatch samples at tt in the datasheet (``make cm_mismatch``).

The whole filter drawn
----------------------

Drawing the bias bank, both arrays and the top raised the findings below, each with its failing case. No
limit of the specification was eased. Rows named here are those of the configuration of the block that
they judge.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The filter's schematic held the estimated wire loads and the input wells' diodes in the cell that
       is drawn, and signoff's LVS refuses a schematic with an ideal element ("the schematic holds ideal
       elements", shown with one capacitor added to a copy of cells/ota.spice).
     - blocks the macro's LVS
     - durabiquad holds only what is drawn. The benches simulate durabiquad_loaded (cells/loads.spice),
       which adds the route capacitances of the drawn top and the wells' junctions. The macro's own bench
       adds the junctions inside the extracted macro, on the nets that LVS names.
     - LVS of signoff/macro.toml. ``tests/test_trim.py``: the wells go inside an extracted top, and a top
       without the nets of node x fails.
   * - 29
     - With parts of whole fractions of a unit, the extracted arrays sat above the law of the code at
       code 0 by 1.28% (cap_x) and 1.63% (cap_y) at tt and 1.42% and 1.81% at fast_hot, from the plates'
       and routes' parasitics.
     - misses the arrays' 1%
     - The floating parts of cap_x and the fixed part of cap_y are drawn smaller by that excess, as the
       comments beside them say.
     - Rows cap_x_law and cap_y_law (each side at codes 0 and 15, at least -1% and at most 1%) and
       cap_x_balance and cap_y_balance (p against n within 0.1%), on the extracted arrays at every corner.
   * - 30
     - The bias bank's copies run 1.5 to 1.9% low at fast_hot. Each 300 um2 rail gate leaks about 63 pA at
       ff and 70 C, 2.7% of ibias for the five, which the diode does not see. Drawing each device as two
       halves took another 0.5%.
     - lesser, thin margin
     - Not changed in this stage. The row holds at 0.9815 against 0.98, and the figure stands beside the
       devices in cells/bias.spice. Less rail gate area, or a copy of the gate current fed to the diode,
       would widen the margin.
     - Row bias_copy (signoff/bias.toml): each output over ibias within 2%, on OTA bias diodes and held at
       0.45 and 0.79 V.
   * - 31
     - The estimated wire loads were 60 fF on each side of node x and of node y. The drawn top adds 95 to
       98 fF to ground on the sides of node x and 52 fF between them, and 152 to 156 fF and 66 fF on node
       y, whose lines run to the right edge.
     - lesser
     - The benches' view carries the route capacitances from ``make routes``, the flat extraction of the
       macro less each leaf's own, and each line of cells/loads.spice names its run.
     - Every row of signoff/durabiquad.toml on that view, and row macro_f3db (signoff/macro.toml), whose
       bench simulates the whole macro as extracted in CI, with every route as drawn.
   * - 32
     - The macro misses nine of the kit's global density rules, from 0.46% of Metal2 against 35% to 8.32%
       of Activ against 35% (``make density``).
     - none for the macro, fill belongs to the chip
     - The datasheet gives every figure and asks that fill keep off the arrays' plates and the lines of the
       nodes, or cover both sides of each alike.
     - ``make density``, whose figures the datasheet records.
   * - 33
     - With the arrays extracted, the power-up bench at fast_hot left the open pin trim0 at 0.42 to 0.57 V
       and the supply at 1.4 to 2.7 uA, still falling after 20 ms. trim0's row ran beside vcm's in both
       arrays' banks, 7.2 fF a bank, and the reference's rise while the supply was still low coupled the pin
       past its inverters' threshold, where the keeper lets it go.
     - serious, the open-pin state that the interfaces promise is lost
     - A band space parts trim0's row from vcm's (2.3 fF a bank).
     - Rows powerup_idd and powerup_code on the extracted arrays at every corner: 0.2462 uA and 0.053 mV
       at fast_hot in the bench run after the fix.
   * - 34
     - The documents said that a code step leaves the differential output calm, that the passband peaks
       by 0.4 dB, and that the offset came from schematic arrays.
     - minor, misleads users
     - Documents corrected.
     - None, documents only.
