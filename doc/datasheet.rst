durabiquad datasheet
====================

durabiquad is a fully differential second-order Butterworth gm-C low-pass filter with a cut-off of
150 Hz, for the anti-alias stage of a wearable ECG chip in IHP SG13G2. It draws about 0.22 uA from a
supply of 0.9 to 1.1 V, takes a 10 nA PTAT bias current and a 0.5 V common-mode reference from the
chip, and drives the 2 pF sampling capacitor of an ADC. A 4-bit code on static pins trims the cut-off.
The pins' conditions (the converter's sampler, the reference's source resistance, open trim pins at
power-up, the input common mode) are given under Interfaces.
The filter has no logic and no clock, so it has no logic bench and no digital flow.

Design
------

Four equal OTAs and two integrating nodes form the biquad. ota_in turns the input into a current on node
x, ota_fb feeds node y back to x with its outputs crossed, ota_fwd drives node y from x, and ota_q loads
y with its own inputs, crossed, as a resistor of 1/Gm. With equal Gm and C1 = 2 C2 per side the response
is H(s) = Gm^2 / (s^2 C1 C2 + s C1 Gm + Gm^2), a Butterworth low-pass with w0 = Gm / (sqrt(2) C2).

.. code-block:: text

                C1 (node x)                  C2 (node y, with 2 pF ADC per side)
    inp,inn --[ota_in]--+---------------+--[ota_fwd]--+--------------+--> outp,outn
    10 kohm    (+gm)    |               |   (+gm)     |              |
    from 0.5 V          |   [ota_fb] <--+-------------+   [ota_q] <--+
                        +---(-gm)  inputs from y      +---(-gm)  inputs from y

    ibias --> [bias] --> four 10 nA currents, one to each OTA
    trim3..trim0 --> [cap_x], [cap_y]: grounded trim units, C(code) = (0.75 + code/30) Cnom

Each OTA has a bulk-driven pMOS input. Two cross-coupled pairs of unequal width (ratio 5) share the
inputs, and the third-order terms of the two pairs cancel near 200 mVpp. An rhigh resistor of 1.5 Mohm
between the split tail sources of each pair adds source degeneration. The gates sit at a fixed low
voltage and the signal drives the n-wells, so the input common mode is free of threshold voltages. Each
input has its own n-well, which holds the two devices that it drives, drawn as two islands. nMOS
self-cascode loads copy the two
drain currents to the outputs, directly on one side and through pMOS self-cascode mirrors on the other,
and the pMOS copies supply 0.6 of the output current. A differential-difference common-mode loop, whose
tails are copies of the output branch, supplies the other 0.4 and holds each output at vcm. Each OTA makes
its own gate voltages from its 10 nA, so the drawn cell stands alone. Gm is 17.2 nS at tt at dc. The
OTA's inner poles near 650 Hz lag its transconductance by 14 degrees at 150 Hz, which lifts the biquad's
cut-off to 151 Hz at code 7, where tt trims to, against 123 Hz for an ideal biquad with that Gm.

Each integrating node has a fixed grounded MIM capacitor of 0.2 Cnom a side, which the common-mode loop
always sees, a floating MIM capacitor of two antiparallel halves between the sides, and binary-weighted
grounded trim units. A selected unit's bottom plate returns to vcm through a transmission gate. A
deselected unit's plate floats behind switches held 0.4 V beyond both terminals, so no switch touches an
integrating node. Each trim pin drives one inverter in each array, and each array holds its pins at 0 with
a keeper when they are left open. Both nodes take the same code, so C1 = 2 C2 holds at every code. The code is searched
once per process corner at 1.0 V and 27 C and then held over supply and temperature.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.9 to 1.1 V, ground
   * - inp, inn
     - input
     - differential input at a common mode of 0.45 to 0.55 V, driven through 10 kohm each
   * - outp, outn
     - output
     - differential output at 0.5 V common mode, 2 pF to vss on each side, or a sampler that keeps its
       charge
   * - vcm
     - input
     - 0.5 V common-mode reference, from a source of at most 1 Mohm. The return of the selected trim
       units, so it carries up to 0.5 nA
   * - ibias
     - input
     - PTAT bias current, 10 nA at 27 C, sourced into the pin
   * - trim3 to trim0
     - input
     - cut-off trim code, static CMOS levels, trim3 most significant, read as 0 when open

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 0.9 to 1.1 V
   * - Temperature
     - 0 to 70 C
   * - Process
     - tt, ss and ff, with rhigh and MIM at their typical, worst-case and best-case corners
   * - Bias current
     - 10 nA at 27 C, proportional to absolute temperature
   * - Input
     - 0.45 to 0.55 V common mode through 10 kohm per side
   * - Reference vcm
     - 0.5 V through at most 1 Mohm
   * - Load
     - 2 pF to vss per output, or a sampler that keeps its charge between acquisitions
   * - Trim code
     - static, chosen once per process at 1.0 V and 27 C

The sign-off corners are tt (1.0 V, 27 C), slow_cold (ss, 0.9 V, 0 C, wcs passives) and fast_hot (ff,
1.1 V, 70 C, bcs passives). The cut-off is also judged at every supply and temperature of the range with
the held code. Other combinations of the ranges were run once as crossings, outside CI.

Results
-------

Every figure names its view. Extracted means the whole filter with all four leaves, the OTA, the bias bank
and both arrays, extracted from their layouts (capacitance only), the route capacitances of the drawn top
between them, and the input wells' junctions. Model means the Python model of the next section, fitted to
the extracted OTA of the same corner. Each figure marked CI comes from the whole ``signoff run
signoff/durabiquad.toml`` that ``.ci/run`` made on a fresh clone of commit d960ea9, whose circuits and
benches are those described here, and the bench after it is the one that printed the figure. Every bench
drives vcm through 1 Mohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - View
     - tt
     - slow_cold
     - fast_hot
     - Run
   * - THD, 200 mVpp differential at 20 Hz
     - at most -46 dB, -55 dB at tt as a stretch goal
     - extracted
     - -63.7 dB
     - -65.7 dB
     - -62.5 dB
     - CI, thd
   * - THD as above, 10 mismatch samples at tt
     - at most -46 dB
     - extracted
     - -65.0 to -54.0 dB
     -
     -
     - CI, thd
   * - THD as above
     - printed
     - model
     - -63.84 dB
     - -65.95 dB
     - -62.55 dB
     - CI, model
   * - Model THD minus transistor THD
     - within 3 dB
     - model, extracted
     - -0.19 dB
     - -0.23 dB
     - -0.04 dB
     - CI, model
   * - Dynamic range, full-swing rms over 1 to 150 Hz noise
     - at least 56 dB, a stretch goal
     - model
     - 59.8 dB
     - 59.4 dB
     - 60.2 dB
     - CI, model
   * - Full swing, largest 20 Hz output with THD of -46 dB
     - printed
     - model
     - 609 mVpp
     - 544 mVpp
     - 700 mVpp
     - CI, model
   * - Output noise, 1 to 150 Hz
     - at most 300 uVrms
     - extracted, .noise
     - 220 uVrms
     - 206 uVrms
     - 241 uVrms
     - CI, noise
   * - Output noise as above
     - printed
     - model
     - 222 uVrms
     - 207 uVrms
     - 243 uVrms
     - CI, model
   * - -3 dB frequency, held code, 0.9 to 1.1 V, 0 to 70 C
     - 135 to 165 Hz
     - extracted
     - 148.0 to 150.6 Hz (code 7)
     - 145.0 to 151.7 Hz (code 6)
     - 142.9 to 154.5 Hz (code 6)
     - CI, trim
   * - -3 dB frequency at the corner, held code
     - printed
     - model
     - 149.4 Hz
     - 145.1 Hz
     - 144.6 Hz
     - CI, model
   * - 40 Hz common-mode ripple of node x at 200 mVpp
     - printed
     - model, extracted
     - 0.207, 0.187 mV
     - 0.206, 0.185 mV
     - 0.167, 0.149 mV
     - CI, model
   * - Model over transistor 40 Hz ripple, nodes x and y
     - within 3 dB (project row)
     - model, extracted
     - 0.90, 1.12 dB
     - 0.93, 1.20 dB
     - 0.98, 1.66 dB
     - CI, model
   * - Supply current with the bias branch
     - at most 1.5 uA at tt
     - extracted
     - 0.218 uA
     -
     -
     - CI, idd
   * - Output offset, mean and 3 sigma over 30 seeds
     - within 30 mV
     - extracted
     - -14.5 to 14.6 mV
     -
     -
     - CI, offset
   * - Common-mode loop phase margin, both nodes, codes 0 and 15
     - at least 55 deg
     - extracted
     - 78.8 deg
     - 79.5 deg
     - 78.3 deg
     - CI, cmloop
   * - 1.5 kHz attenuation against 20 Hz
     - at least 34 dB
     - extracted
     - 59.7 dB
     - 59.9 dB
     - 60.2 dB
     - CI, lowpass
   * - Passband gain at 20 Hz
     - within 0.5 dB
     - extracted
     - 0.060 dB
     - 0.043 dB
     - -0.009 dB
     - CI, lowpass
   * - Start-up, worst of six starts from a supply ramp or a rail
     - at most 10 ms
     - extracted
     - 4.45 ms
     - 4.14 ms
     - 4.79 ms
     - CI, startup

The offset row is the one the specification states on the schematic. Its 30 seeds run on the same netlist
as every other bench, in which every leaf is extracted.

Each drawn block is signed off on its own in the same CI run, in a configuration that holds the
specification's corners, clean in the kit's DRC and matching its schematic in LVS:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - One OTA's common-mode phase margin, loaded as on node x and on node y, codes 0 and 15
       (signoff/ota.toml)
     - at least 55 deg
     - 80.2 deg
     - 80.9 deg
     - 79.7 deg
   * - Each output of the bias bank over ibias, on OTA bias diodes and held at 0.45 and 0.79 V
       (signoff/bias.toml)
     - 0.98 to 1.02
     - 0.9946 to 0.9964
     - 0.9998 to 1.0017
     - 0.9815 to 0.9854
   * - cap_x, each side at codes 0 and 15 against (0.75 + code/30) Cnom (signoff/cap_x.toml)
     - within 1%
     - 0.02 to 0.48%
     - -0.02 to 0.36%
     - 0.07 to 0.61%
   * - cap_x, p side against n side
     - within 0.1%
     - -0.0051 to -0.0042%
     - -0.0047 to -0.0038%
     - -0.0057 to -0.0046%
   * - cap_y, as cap_x, the converter's 2 pF counted as 0.125 Cnom (signoff/cap_y.toml)
     - within 1%
     - 0.11 to 0.74%
     - 0.06 to 0.59%
     - 0.18 to 0.92%
   * - cap_y, p side against n side
     - within 0.1%
     - -0.0140 to -0.0084%
     - -0.0128 to -0.0077%
     - -0.0155 to -0.0093%
   * - -3 dB frequency of the whole extracted macro, code searched at 1.0 V and 27 C and held
       (signoff/macro.toml)
     - 135 to 165 Hz
     - 149.2 Hz (code 7)
     - 145.0 Hz (code 6)
     - 143.5 Hz (code 6)

The macro's own bench adds the input wells' junctions inside the extracted macro and drives it as the
filter's benches do. Its LEF passes signoff's check. The rules bench of signoff/durabiquad.toml measures
every drawn GDS, and finds N+ at most 10.95 um from a substrate tie (LU.b, at most 20 um), at least
0.625 um beside a wide Metal1 line, 0.4 um beside a wide Metal5 line and 1.2 um beside the arrays' Metal5
plates (M5.f, at least 0.6 um), with nothing within 2.4 um of a wide line on Metal2 to Metal4.

Interfaces
----------

Each figure below comes from the same CI run as the results above, from the bench named, with every leaf
extracted and the route capacitances of the drawn top. Every bench drives vcm through 1 Mohm and the trim
pins through 10 kohm.

Converter
~~~~~~~~~

The outputs are the filter's integrating node y, and the converter's 2 pF per side is counted in its
capacitance. The outputs may drive only a sampler that keeps its charge between acquisitions, or a buffer.
A sampler that returns its plates to a reference after each conversion pulls node y by about 12% at every
acquisition, and the OTAs restore only part of that within the acquisition, so its held output is low at
every rate, and lower the slower it samples. One that returns its plates to vss also pulls the common mode
of y down to between 0.26 and 0.30 V at every sample, and at fast_hot its held output loses 1.2 to 1.5 dB
with THD near -53 dB.

A charge-redistribution (SAR) converter switches its sampling array during every conversion, so it behaves
as the kind that resets to vcm. It needs a buffer, as does any converter that resets or switches its
sampling capacitor between acquisitions.

The sampler bench loads each output with 2 pF through a transmission gate of the kit's devices, with 20 us
acquisitions at 250, 500 and 1000 samples per second, and judges the differential voltage on the capacitors
at the end of each acquisition against the source. The figures are gain at 20 Hz and THD at 200 mVpp of
that held sequence, with the lowest common mode of node y in the reset kinds. Only the kind that keeps its
charge is held to rows (sampler_gain within 0.5 dB, sampler_thd at most -46 dB), in every CI run. The
resetting kinds carry no row and run outside CI. Their figures below come from ``make samplers`` on the
circuits of commit acef6e1, and those of the kind that keeps its charge from the CI run.

.. list-table::
   :header-rows: 1

   * - Sampler, rate
     - tt (code 7)
     - slow_cold (code 6)
     - fast_hot (code 7)
   * - keeps its charge, 250 S/s
     - -0.053 dB, -65.4 dB
     - -0.066 dB, -67.3 dB
     - -0.150 dB, -64.1 dB
   * - keeps its charge, 500 S/s
     - 0.048 dB, -64.0 dB
     - 0.027 dB, -66.0 dB
     - -0.029 dB, -62.7 dB
   * - keeps its charge, 1000 S/s
     - 0.062 dB, -63.8 dB
     - 0.040 dB, -66.0 dB
     - -0.011 dB, -62.6 dB
   * - resets to vcm, 250 S/s
     - -0.893 dB, -63.4 dB
     - -0.864 dB, -65.6 dB
     - -1.036 dB, -62.1 dB
   * - resets to vcm, 500 S/s
     - -0.651 dB, -63.2 dB
     - -0.641 dB, -65.2 dB
     - -0.793 dB, -61.7 dB
   * - resets to vcm, 1000 S/s
     - -0.572 dB, -61.9 dB
     - -0.569 dB, -64.4 dB
     - -0.720 dB, -60.3 dB
   * - resets to vss, 250 S/s
     - -0.925 dB, -63.5 dB, 301 mV
     - -0.884 dB, -66.0 dB, 293 mV
     - -1.505 dB, -53.2 dB, 260 mV
   * - resets to vss, 500 S/s
     - -0.692 dB, -63.1 dB, 301 mV
     - -0.670 dB, -65.5 dB, 293 mV
     - -1.299 dB, -53.8 dB, 259 mV
   * - resets to vss, 1000 S/s
     - -0.637 dB, -62.0 dB, 301 mV
     - -0.625 dB, -64.7 dB, 293 mV
     - -1.250 dB, -54.4 dB, 259 mV

Between acquisitions the converter's capacitor is disconnected, so node y's common-mode loop is also
measured without it (cmloop bench, row cm_pm_open). Its least phase margin at codes 0 and 15 is 71.5,
72.9 and 70.7 degrees at tt, slow_cold and fast_hot, so cap_y needs no grounded capacitance beyond its
own 1.2 pF a side. With the capacitor disconnected node y carries 2 pF a side less, which the trim code,
chosen with the 2 pF attached, does not see.

Reference pin vcm
~~~~~~~~~~~~~~~~~

vcm sets the common mode that the four OTAs' loops hold, and the selected trim units return their plates
through it. The pin therefore carries the gate leakage of the selected switches, and the common-mode
current of up to 48 pF of units whenever the common mode of x or y moves. The reference bench gives the
pin's dc current at codes 0 and 15 (row vcm_current, within 1 nA), positive out of the pin:

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - slow_cold
     - fast_hot
   * - 0
     - -0.0002 nA
     - -0.0001 nA
     - 0.004 nA
   * - 15
     - 0.038 nA
     - 0.001 nA
     - 0.484 nA

The reference must have a source resistance of at most 1 Mohm. The pin current then moves vcm by less
than 0.5 mV. The limit is set by the loops, not by that drop. Through the selected plates and the reference's
resistance, the common mode of x and y moves the loops' own reference, which closes a second loop around
each node's loop. With the two loops of one node broken at their sense inputs, node y at code 15 and
fast_hot kept 85.0 degrees behind 1 kohm and 87.0 behind 1 Mohm, but 76.0 behind 2 Mohm and 66.0 behind
3 Mohm, and behind 5 Mohm and more no margin could be read (doc/failures.rst, "Reference resistance and the
selected plates").

Trim pins at power-up
~~~~~~~~~~~~~~~~~~~~~

Each trim pin drives one inverter in each array. An open pin near mid-rail would put both into conduction,
about 0.19 uA each at tt and 1.4 uA at ff and 70 C, and leave the code undefined. Each array therefore
holds each of its pins with a keeper, an nMOS of 0.15 by 3 um that the pin's own inverted level turns on
and that returns to a copy of the pin from a second inverter. An open pin comes up at 0 and stays there.
A pin driven high leaves both ends of its keeper at vdd, so the keeper adds under 1 pA to its current at
ff and 70 C, and a driver taking a pin from 0 to 1 must overcome at most 6.4 uA per array until the pin's
inverters switch (operating points of one array at ff, 1.1 V and 70 C, outside CI).

The powerup bench starts the filter from a 100 us supply ramp with all four trim pins open, each loaded by
40 fF of wire, and reads the settled supply current, bias branch included, and the pins.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Supply current with open trim pins (row powerup_idd)
     - at most 1.5 uA
     - 0.219 uA
     - 0.200 uA
     - 0.246 uA
   * - Highest settled open pin (row powerup_code)
     - at most 100 mV
     - 0.007 mV
     - 0.001 mV
     - 0.053 mV
   * - Code read from the open pins
     - 0
     - 0
     - 0
     - 0

Trim code changes
~~~~~~~~~~~~~~~~~

A change of the trim code disturbs the common mode of the filter and its differential output. A deselected
trim plate floats at the voltage that its switches' leakage sets, 0.62 V for bit 3 of cap_x at fast_hot, and
when its switch closes it shares that charge with vcm through the reference's source resistance. The
disturbance is stated here rather than removed, since any path that holds a deselected plate near vcm loads
its node in normal operation.

The codestep bench drives each trim pin from the kit's sg13g2_inv_1 through 40 fF of wire, puts vcm behind
1 Mohm, and steps the code from 7 to 8 and back, the step in which every bit changes. Each start is from the
operating point of the first code, and every node and plate is checked at rest before the step. The table
gives the worse of the two steps, from ``make codestep``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Peak of vcm from its value before the step
     - +34.8 mV
     - +14.5 mV
     - +114.5 mV
   * - Peak of the common mode of node x
     - -9.6 mV
     - -3.1 mV
     - -45.1 mV
   * - Peak of the common mode of node y
     - -5.8 mV
     - -2.0 mV
     - -31.8 mV
   * - Time until vcm, x and y stay within 1 mV
     - 129, 194, 145 us
     - 94, 137, 26 us
     - 267, 388, 295 us
   * - Peak of the differential voltage of x and y over 1 ms, schematic arrays
     - 1.0, 1.8 uV
     - 0.4, 0.4 uV
     - 1.0, 1.7 uV

The table's figures come from the circuits of commit acef6e1, with the OTA extracted, before the bias bank and
arrays were drawn. With the drawn arrays a code step disturbs the differential output far more than the
table's last row shows, and the disturbance decays with the filter's own response, so a converter should not
sample until the filter has settled after a code change.

Input common mode
~~~~~~~~~~~~~~~~~

The filter holds every row with its input common mode anywhere from 0.45 to 0.55 V, 50 mV either side of
vcm. A low input common mode lowers the wells of ota_in below its sources, and the bound on that is 150 mV.
The rows input_cm_thd, input_cm_forward and input_cm_f3db run the thd and trim benches at both ends of the
range at every corner, with the code held from the search at the nominal input.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Input common mode
     - tt
     - slow_cold
     - fast_hot
   * - THD, 200 mVpp at 20 Hz
     - at most -46 dB
     - 0.45 V
     - -63.6 dB
     - -65.7 dB
     - -62.5 dB
   * - THD, 200 mVpp at 20 Hz
     - at most -46 dB
     - 0.55 V
     - -63.7 dB
     - -65.7 dB
     - -62.5 dB
   * - Largest source over its well
     - at most 150 mV
     - 0.45 V
     - 44.2 mV
     - 129.6 mV
     - -65.6 mV
   * - Largest source over its well
     - at most 150 mV
     - 0.55 V
     - 3.1 mV
     - 88.7 mV
     - -106.7 mV
   * - -3 dB frequency, held code
     - 135 to 165 Hz
     - 0.45 and 0.55 V
     - 149.1 Hz
     - 145.0 Hz
     - 143.5 Hz

The cut-off does not move with the input common mode, since only ota_in sees it and its transconductance
sets the passband gain, not the poles. The low end is the tighter one: at slow_cold a source of ota_in sits
129.6 mV above its well there.

Rejection of input common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Mains interference reaches an ECG front end as common mode, so the filter must not turn input common mode
into differential output. The cm_rejection bench drives both inputs in phase through their 10 kohm at
60 Hz, at codes 0 and 15, and gives 1 V of input common mode over the differential output it causes. With no
mismatch, the row cm_rejection holds it to at least 90 dB at every corner, with every leaf extracted. Mismatch
between the two halves sets the rejection of a real part, and three mismatch samples at tt give 76 to
81 dB, which is not a row (``make cm_mismatch`` on the circuits of commit acef6e1).

.. list-table::
   :header-rows: 1

   * - Case
     - Code 0
     - Code 15
   * - no mismatch, tt
     - 106.2 dB
     - 106.4 dB
   * - no mismatch, slow_cold
     - 106.0 dB
     - 106.3 dB
   * - no mismatch, fast_hot
     - 109.6 dB
     - 109.9 dB
   * - tt, mismatch sample 1
     - 76.6 dB
     - 78.1 dB
   * - tt, mismatch sample 2
     - 77.6 dB
     - 81.1 dB
   * - tt, mismatch sample 3
     - 76.6 dB
     - 76.0 dB

Before the input column was drawn as mirror images the rejection was 68.4 to 69.0 dB with no mismatch, and
67.7 to 68.4 dB on the same three samples, set by the layout's own asymmetry.

Layout and area
---------------

The filter is one macro, ``durabiquad``, of 1600.3 by 571.5 um, whose GDS and LEF abstract ``make
layout`` writes into build/layout. ``layout/durabiquad.tcl`` places the four OTAs, both arrays and the bias
bank as drawn by their own scripts and draws every route between them by hand. The routes run on TopMetal1
up and down and on TopMetal2 across, so they cross only at a via, and neither layer crosses an array, whose
plates and columns use both. Each pin of a leaf is reached by a via stack from its Metal4 track, at a point
above the OTA's Metal5 bus where Metal5 is free. The common-mode sense pins of every OTA join its outputs on
Metal5 within the OTA.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
   * - inp, inn, vcm, ibias
     - left
     - TopMetal2
   * - outp, outn
     - right
     - TopMetal2
   * - trim3 to trim0
     - lower
     - TopMetal1
   * - vdd, vss
     - lower left corner of their rings
     - TopMetal2

The OTAs stand in two rows, ota_in below ota_fb and ota_fwd below ota_q, and the channel between the rows
carries the lines of node x, node y and vcm. The p and n lines of each node run side by side over one span
between two vss shields at equal spaces, so their loads match except where each drops to its own pin. Both
arrays sit between the columns of OTAs below the channel, with their p and n pins on their upper edges as
mirror images, and the bias bank sits above the channel. The gaps beside the arrays hold the columns that
lead their trim and supply pins out. The supplies are two rings around the blocks, vss inside vdd, and every
block's supply pins fall to the ring on their own side of the channel.

In each array the units of every part sit common-centroid, the p top plates in two opposite quarters and
the n plates in the other two, inside a ring of dummy units, with the switch bank, inverters and keepers
between the halves beside every trim group. A trim unit's top plate is on the node and its bottom plate,
whose parasitic to substrate is larger (about 0.55% of a unit), on the switch, so that parasitic loads the
node only through a deselected unit. The fixed units' bottom plates are on vss. The floating halves are
placed as partners across the centre line. The bias bank draws each device as two equal halves and
interdigitates the diode and its four copies about one centre, the rail devices in rows with ties between
them and the cascodes in one row, with dummies at both ends.

Every leaf and the macro are clean in the kit's DRC and match their schematics in LVS, each in a
configuration of its own (signoff/ota.toml, bias.toml, cap_x.toml, cap_y.toml and macro.toml). The macro's
LEF passes signoff's lef check. The layout rules that the project measures itself hold on every GDS (Results).

The macro holds no fill, which belongs to the chip. ``make density`` runs signoff's density rules on it
(density = true in a configuration of its own under build/, outside CI), and the macro misses nine of them,
each a global minimum that the chip's fill must make up:

.. list-table::
   :header-rows: 1

   * - Layer
     - Density of the macro
     - Rule
   * - Activ
     - 8.32%
     - 35 to 55% (AFil.g)
   * - GatPoly
     - 6.50%
     - at least 15% (GFil.g)
   * - Metal1
     - 4.88%
     - 35 to 60% (M1.j)
   * - Metal2, Metal3, Metal4
     - 0.46%, 0.77%, 0.81%
     - 35 to 60% (M2.j to M4.j)
   * - Metal5
     - 12.98%
     - 35 to 60% (M5.j)
   * - TopMetal1, TopMetal2
     - 8.46%, 4.99%
     - 25 to 70% (TM1.c, TM2.c)

Fill over the arrays and the channel adds capacitance to the integrating nodes, so the chip should keep
it off the arrays' plates and the p and n lines, or fill both sides of each alike.

Capacitance-only extraction of each array (``signoff extract``, on the layout of 0c76386) puts its plates'
and routes' parasitics here, the n side within 1.6 fF of the p side in every line:

.. list-table::
   :header-rows: 1

   * - Parasitic of the p side
     - cap_x
     - cap_y
   * - to vss and the quiet nets, at every code
     - 115.9 fF
     - 71.0 fF
   * - to the n side, floating
     - 13.1 fF
     - 10.8 fF
   * - to its own trim plates, which a selected unit grounds
     - 41.5 fF
     - 28.5 fF
   * - trim plates of bits 0, 1, 2 and 3 to every net but the p side, which a deselected unit puts in series
       with itself
     - 13.3, 38.4, 70.9, 93.6 fF
     - 9.3, 27.4, 48.9, 61.5 fF

Extraction changed two things. The drawn arrays' plates and routes add about 1.3% (cap_x) and 1.6% (cap_y)
at code 0 and 0.5 and 0.65% at code 15 to their schematics' capacitance, which the law of the code would not
absorb, so the small parts of the arrays are drawn smaller than a whole fraction of a unit by that much: the
floating parts of cap_x by 48 fF and the fixed part of cap_y by 109 fF, as the comments beside them say. The
route capacitances of the drawn top replace the estimated wire loads in the benches' view
(cells/loads.spice), each line naming the run. ``make routes`` takes them as the flat extraction of the
macro less each leaf's own: about 95 fF to ground on each side of node x and 52 fF between its sides, 152
to 156 fF and 66 fF on node y, which runs to the right edge, and 212 fF on vcm. Capacitance-only extraction still leaves out the
junction between each input well and the substrate, so the benches' view carries it as the kit's n-well
diode with the drawn area and perimeter on each node that an input well sits on. A well has about 116 fF at
0.5 V and 27 C (an AC run of the diode alone, whose figures the model's test of its well capacitance holds)
and leaks about 3 pA at ff and 70 C (a dc run of the diode alone, outside CI). The macro's own bench adds the
same diodes inside the extracted macro, on the nets that LVS names.

The OTA is drawn by ``layout/ota.tcl`` from the kit's device generators, one finger a row. The two
cross-coupled input pairs share one column of equal 1 um fingers, two for each small device and ten for
each large one. The n-well of each input is split into two islands in the order inp, inn, inn, inp, and
each device has half its fingers in each island of its well, mirrored about the column's centre. Both
devices of each pair then share one centroid, so a linear gradient moves neither pair's offset and the
level at which their third-order terms cancel stays put. The two wells have the same area (835.36 um2) and
perimeter (164.4 um), and every island ends in dummies.

The input column's two halves are drawn as mirror images. The rows of the inp well drain to the left and
those of the inn well to the right, each routing channel holds one half's tracks in mirrored order, and
every track runs 1 um past both ends of the column. The source lines of the split tails run in an order that
is its own mirror, so the sources, which follow the input common mode, load both halves alike. Every
coupling of inp above 0.1 fF equals its mirror of inn within 0.4% in the extraction, and the smaller ones
within 2 aF (``layout/mirror.py`` prints the table and fails on a miss).

.. list-table::
   :header-rows: 1

   * - Part
     - Area
   * - the macro
     - 914,530 um2
   * - one OTA with its common-mode loop, drawn, four in the macro
     - 80,729 um2
   * - cap_x, drawn
     - 92,900 um2
   * - cap_y, drawn
     - 43,601 um2
   * - bias bank, drawn
     - 10,802 um2
   * - MIM capacitors, cap_cmim plate area of the schematic's units and parts
     - 50,502 um2
   * - MIM drawn, with the dummy rings
     - 93,732 um2
   * - rhigh of the whole filter, resistor body (eight resistors of 0.5 um by 507 um)
     - 2,028 um2

Area is reported only. The blocks fill 51% of the macro. The OTA's width is set by its 400 um rail
devices, and its wiring is not packed.

.. image:: durabiquad_layout.png
   :width: 80%

.. image:: ota_layout.png
   :width: 60%

Curves
------

The curves below come from ``make plots``, which runs the named ``signoff sim`` runs on the files as
committed and draws each figure from their records. Each figure carries the commands that made it in its
lower margin. They and the long records of the next section were made for commit 780459d, on the circuits
and benches that commit 49dc00d still has, before the input column was drawn as mirror images, the model's
sweep moved to Chebyshev-Lobatto levels and the thd bench's full-level record was cut to two periods.
``make plots`` has not been run since.

.. image:: response.png
   :width: 70%

The response at each corner with the code that its trim search holds, at the corner's own supply and
temperature, from the trim bench's AC run of the whole filter.

.. image:: thd_level.png
   :width: 70%

THD against the differential output level at 20 Hz. The lines are the model of each corner with the held
code, and the dots are transient runs of the whole filter at tt at each level, transformed over the thd
bench's four periods at full level only, with no half-level check.

.. image:: noise.png
   :width: 70%

Differential output noise density at tt, from .noise of the whole filter and from the model, which sums
each OTA's differential output noise current from .noise of one OTA through the linearised filter.

.. image:: startup.png
   :width: 90%

Two of the six timed starts at tt: the supply ramp at code 15, and the nodes held at the high rail and let go.

Long records
------------

These records are too long for CI. They come from the same ``make plots`` run as the curves, on the model
of each corner with its held code.

THD of the model at 200 mVpp against frequency, with each corner's held code (dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 Hz
     - 10 Hz
     - 20 Hz
     - 40 Hz
     - 60 Hz
   * - tt
     - -76.79
     - -70.88
     - -63.99
     - -57.20
     - -56.88
   * - slow_cold
     - -78.62
     - -72.91
     - -66.11
     - -59.61
     - -59.43
   * - fast_hot
     - -75.13
     - -69.31
     - -62.46
     - -56.16
     - -56.24

THD rises with frequency because the capacitor current takes a growing share of each OTA's signal current,
so the biquad's loop cancels less of the OTAs' own third harmonic.

THD against level at 20 Hz (dB), the model at each corner and transient runs of the whole filter at tt:

.. list-table::
   :header-rows: 1

   * - Level (mVpp)
     - 100
     - 200
     - 300
     - 400
     - 500
   * - transistors, tt
     - -74.56
     - -63.78
     - -59.13
     - -57.41
     - -53.73

.. list-table::
   :header-rows: 1

   * - Level (mVpp)
     - 50
     - 150
     - 250
     - 350
     - 450
     - 550
     - 650
   * - model, tt
     - -86.43
     - -68.27
     - -61.14
     - -58.39
     - -57.38
     - -50.74
     - beyond the sweep
   * - model, slow_cold
     - -87.62
     - -69.86
     - -64.00
     - -62.76
     - -54.96
     - -45.46
     - beyond the sweep
   * - model, fast_hot
     - -84.93
     - -66.80
     - -59.31
     - -55.47
     - -54.11
     - -53.75
     - -49.33

The model at slow_cold passes -46 dB just below 550 mVpp, as the model bench's full-swing search finds
(545 mVpp). Beyond about 630 mVpp at tt and slow_cold the common mode of the nodes leaves the range of the
OTA's sweep, and the model stops there rather than extrapolate.

The spectrum of the model at tt over 200 periods of a 200 mVpp, 20 Hz output has THD of -63.99 dB, the same
as over the 20 periods that the model bench then used. Relative to the fundamental its harmonics are:

.. list-table::
   :header-rows: 1

   * - H2
     - H3
     - H4
     - H5
     - H6
     - H7
     - H8
     - H9
   * - -111.9 dB
     - -64.0 dB
     - -110.9 dB
     - -86.1 dB
     - -112.9 dB
     - -110.1 dB
     - -122.0 dB
     - -125.2 dB

The even harmonics lie 45 dB or more below the third. A nominal corner has no mismatch, so they come from
asymmetry in the drawn OTA's parasitics or in the fit, which this run does not tell apart.

Model
-----

The model (package ``model``) predicts THD and dynamic range over records far longer than a transistor
run can afford. It is fitted at each corner from simulations of one extracted OTA that the model bench
makes at the same corner.

* Currents. The OTA, fed by the bias bank and with its common-mode loop closed on its outputs, has all four
  terminals forced. DC sweeps of its differential input, 81 equally spaced levels, run over a grid of its
  input common mode (3 levels), output difference (41 Chebyshev-Lobatto levels over plus and minus 0.4 V)
  and output common mode (5 levels), about 50,000 points. Each of its four terminal currents (both outputs
  and both wells) is fitted as a sum of products of Chebyshev polynomials in the differential and
  common-mode input and output voltages, of degrees 13, 2, 28 and 4, or 34 in the output difference where
  degree 28 misses.
* Judgement of the fit. Over the inner half of both common-mode ranges the fit misses the points it was
  fitted to by at most 1 pA and 0.1 pA in rms. Each level of the input and of the output difference is left
  out in turn and predicted by the fit to the others, which must then miss it by at most 0.2 pA in rms. At
  the centre of the common-mode ranges no level of the output difference left out may be missed by more
  than 3 times the median level, allowing for the noise gain of its prediction. A sweep that stepped at one
  level is refused this way, since a fit of a degree close to the number of levels passes near every point
  it was fitted to. The Chebyshev-Lobatto levels keep that prediction well conditioned at the ends of the
  range, where equally spaced levels lose it to the fit's oscillation.
* Dynamics. An AC run of the same circuit gives the lag of the OTA's transconductance, fitted as a pole
  and a zero from 1 to 300 Hz, and the capacitance of its inputs and outputs.
* Noise. .noise of the same OTA with its outputs held through noiseless resistors gives the density of
  its differential output noise current.
* Filter. The capacitances of the held code are read from the netlist of cap_x and cap_y and the kit's
  capacitor corner, with the wire loads and the 2 pF load. The four OTAs are wired as in the filter, and
  both sides of x and y are states, so the common mode of each node and its 40 Hz ripple, which the
  bulk-driven inputs turn into third harmonic, are part of the prediction. The well currents load the
  nodes that drive them.
* Records are integrated by an implicit Runge-Kutta method (Radau) from the operating point, and THD is
  taken over whole periods after two periods of settling. The reported THD is over four periods, since a
  settled record of the model repeats exactly from period to period.

The model bench prints the model's 40 Hz common-mode ripple of x and y and its harmonics at 80 and 120 Hz
next to those of the transistor record of the same corner before its THD rows are judged.

Changes from the published OTA
------------------------------

The OTA starts from the one in "Power Efficient Fully Differential Bulk Driven OTA for Portable Biomedical
Application" (Section 2, topology, and Section 4, results). It keeps the bulk-driven, cross-coupled pairs
of unequal width, the source degeneration and the self-cascode mirror loads. Four things changed.

.. list-table::
   :header-rows: 1

   * - Item
     - Published OTA
     - durabiquad
     - Reason
   * - Supply
     - 0.8 V (Section 4)
     - 0.9 to 1.1 V
     - The chip's supply range. Every saturated device keeps 4 kT/q of VDS over it, and the bulk-driven
       sources stay within 0.15 V of their wells at 70 C, which the project's headroom and well_forward
       rows hold.
   * - Input wells
     - the bulk-driven pMOS pairs, whose wells take the signal
     - one n-well for each input, holding the two devices that input drives, each well drawn as two equal
       islands and labelled
     - A shared well would join the two inputs. Each well sits on an integrating node of the filter, so
       its junction current is a nonlinear load there, and the model fits it. The islands let each pair
       be common-centroid on its own (Layout and area).
   * - Degeneration element
     - a source-degeneration MOS in triode (Section 2)
     - an rhigh resistor of 1.5 Mohm between split tail sources
     - A triode MOS's resistance follows the signal and the process, which moves the cancellation of the
       third-order terms. rhigh is linear, and its flicker and thermal noise are in the kit's model and in
       every noise figure.
   * - Common-mode loop
     - none, the current mirrors giving the common mode inherently (Section 2.2)
     - a differential-difference pair loop whose tails copy the output branch, supplying 0.4 of the output
       current
     - The outputs of a gm-C filter drive high-impedance integrating nodes and nothing sets their common
       mode. A mirror error of 1% alone would move the node by volts. The loop's pairs sit at balance at
       every corner, so they rectify no signal into common-mode ripple.
