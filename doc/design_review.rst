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
       fast_hot. The crossings at codes 0 and 15 at 70 C are pending.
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
       thd_mismatch. Row model_thd is pending.
   * - 6
     - With the source of a bulk-driven device 0.25 V above its well, the well current is a 1.1 nS
       nonlinear load on node x, worth -0.63 dB of gain and THD near -40 dB. Even at the kit's junction
       model it adds about 12 dB to the OTA's third harmonic at fast_hot.
     - risks thd, gain, model_thd
     - Each source at most 0.15 V above its well at 70 C. The model is to fit the OTA's input current
       as well as its output current.
     - Rows thd and gain at fast_hot. Row model_thd and the crossings are pending.
   * - 7
     - At 20 Hz the capacitor current is only about 19% of the signal current, so the biquad's loop
       cancels about 4 dB of the OTA's own third harmonic.
     - risks thd_stretch
     - The OTA's own HD3 at 200 mVpp is budgeted at -56 dB at typical and -50 dB at the worst corner.
     - Row thd at every corner. The model's fit of the OTA is pending.
   * - 8
     - The whole trim range must be built in grounded units and the degeneration needs about 13 Mohm of
       rhigh a pair, so the area came to about twice the stated figure. The plus and minus 30% trim
       range was also wider than the kit's corners need.
     - minor, area is reported only
     - Trim range of plus and minus 25% (C(0) = 0.75 Cnom, Cu = Cnom/30), gm R between 0.1 and 0.3.
     - The drawn OTA's area and the datasheet, both pending.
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
