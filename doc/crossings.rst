Crossings
=========

The sign-off configuration judges the filter at its three corners (tt at 1.0 V and 27 C, slow_cold at ss,
0.9 V and 0 C with wcs passives, fast_hot at ff, 1.1 V and 70 C with bcs passives). The specification's
ranges also allow combinations beyond them. ``make crossings`` runs the shortest bench of each block once
at each of those combinations, outside CI, on the schematic of every cell. The table below is the output
of one such run (``python3 -m benches.crossings --jobs 3``, the command behind ``make crossings``) on the
cells as committed with this file.

Each crossing runs:

* the trim search at 1.0 V and 27 C for its process and passives, then the -3 dB frequency at its own
  supply and temperature with that code held (trim bench),
* the operating point at the held code, from which each OTA's balance share f (the share of its
  common-mode tail current in the vcm halves) and the common mode of x and y are read,
* one period of a 200 mVpp, 20 Hz output after 20 ms of settling, at reltol 1e-4, from which the least
  VDS over 4 kT/q of every OTA and bias device meant to be saturated and the largest voltage from a
  bulk-driven source to its well are read (the measurement of the thd bench),
* the common-mode loop of the filter (cmloop bench) and of one OTA (otaloop bench), at codes 0 and 15 on
  both nodes, and in the filter also node y with the converter's capacitor disconnected,
* the eight starts of the startup bench.

The last two crossings also hold codes 0 and 15 at 27 C and at 70 C, where a leaking trim switch would
pull the cut-off down.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 12 12 12 12

   * - Crossing
     - Held code
     - f3db (Hz)
     - Worst abs(2f - 1)
     - Least VDS over 4 kT/q
     - Largest source over well (mV)
     - Least phase margin, filter and one OTA (deg)
     - Worst start (ms)
   * - ff, bcs, 0.9 V, 70 C
     - 7
     - 140.3
     - 0.007
     - 1.24
     - -106.2
     - 76.4, 83.7
     - 3.03
   * - ss, wcs, 1.1 V, 0 C
     - 6
     - 146.7
     - 0.008
     - 1.21
     - 88.9
     - 77.1, 84.0
     - 6.29
   * - ff, bcs, 1.1 V, 0 C
     - 7
     - 151.6
     - 0.012
     - 1.34
     - -28.4
     - 75.0, 83.3
     - 5.59
   * - ss, wcs, 0.9 V, 70 C
     - 6
     - 152.8
     - 0.007
     - 1.27
     - 12.0
     - 78.1, 84.3
     - 3.18
   * - ss, bcs, 0.9 V, 0 C
     - 12
     - 146.0
     - 0.008
     - 1.20
     - 88.3
     - 76.6, 83.8
     - 3.36
   * - ff, wcs, 1.1 V, 70 C
     - 2
     - 140.1
     - 0.009
     - 1.24
     - -105.4
     - 76.9, 83.8
     - 5.67
   * - tt, typ, 1.0 V, 70 C
     - 7
     - 152.5
     - 0.008
     - 1.30
     - -44.7
     - 76.6, 83.8
     - 3.79
   * - ff, bcs, 1.1 V, 70 C
     - 7
     - 140.8
     - 0.009
     - 1.24
     - -105.9
     - 75.5, 83.4
     - 4.67

Every figure meets the limit of its row (f3db 135 to 165 Hz, abs(2f - 1) at most 0.05, VDS at least
4 kT/q, source at most 150 mV above its well, phase margin at least 55 degrees, start-up within 10 ms).
The final common mode of every start lies within 1.2 mV of vcm, and the common mode of x and y in the
operating point within 1.1 mV. The held codes run from 2 to 12 of 0 to 15.

The two fixed codes at 70 C:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - f3db at 27 C (Hz)
     - f3db at 70 C (Hz)
     - Gain at 20 Hz, 27 C and 70 C (dB)
   * - tt, typ, 1.0 V
     - 0
     - 206.0
     - 207.9
     - 0.022, -0.016
   * - tt, typ, 1.0 V
     - 15
     - 114.6
     - 115.6
     - 0.050, 0.012
   * - ff, bcs, 1.1 V
     - 0
     - 200.9
     - 191.8
     - 0.000, -0.065
   * - ff, bcs, 1.1 V
     - 15
     - 112.2
     - 107.1
     - 0.030, -0.035

At ff the cut-off falls by 4.5% at code 0 and at code 15 between 27 C and 70 C. Code 0 has every trim
unit deselected and code 15 none, so the fall comes from the transconductance and not from leaking
switches. At tt it moves by less than 1%.

No block stopped working or missed a row at a crossing, so no crossing is kept as a row of its own. Not
run at the crossings: the thd, noise, lowpass, offset and idd benches, and the extracted OTA.
