durabiquad datasheet
====================

durabiquad is a fully differential second-order Butterworth gm-C low-pass filter with a cut-off of
150 Hz, for the anti-alias stage of a wearable ECG chip in IHP SG13G2. It draws about 0.22 uA from a
supply of 0.9 to 1.1 V, takes a 10 nA PTAT bias current and a 0.5 V common-mode reference from the
chip, and drives the 2 pF sampling capacitor of an ADC. A 4-bit code on static pins trims the cut-off.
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
its own gate voltages from its 10 nA, so the drawn cell stands alone. Gm is 17.4 nS at tt at dc. The
OTA's inner poles near 650 Hz lag its transconductance by 14 degrees at 150 Hz, which lifts the biquad's
cut-off to about 148 Hz at the nominal code.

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

Every figure names its view. Extracted means the filter with the OTA extracted from its layout (capacitance
only) as every transconductor, and the bias bank and capacitor arrays as schematics with estimated wire
loads between the blocks. Model means the Python model of the next section, fitted to the extracted OTA of
the same corner. Each figure marked CI comes from the whole ``signoff run signoff/durabiquad.toml`` that
``.ci/run`` made on a fresh clone of commit 457ef44, whose circuits and benches are those described here,
and the bench after it is the one that printed the figure.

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
     - -66.1 dB
     - -62.5 dB
     - CI, thd
   * - THD as above, 10 mismatch samples at tt
     - at most -46 dB
     - extracted
     - -64.6 to -59.8 dB
     -
     -
     - CI, thd
   * - THD as above
     - printed
     - model
     - -63.80 dB
     - -66.34 dB
     - -62.59 dB
     - CI, model
   * - Model THD minus transistor THD
     - within 3 dB
     - model, extracted
     - -0.12 dB
     - -0.23 dB
     - -0.14 dB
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
     - 607 mVpp
     - 543 mVpp
     - 693 mVpp
     - CI, model
   * - Output noise, 1 to 150 Hz
     - at most 300 uVrms
     - extracted, .noise
     - 217 uVrms
     - 204 uVrms
     - 238 uVrms
     - CI, noise
   * - Output noise as above
     - printed
     - model
     - 218 uVrms
     - 205 uVrms
     - 239 uVrms
     - CI, model
   * - -3 dB frequency, held code, 0.9 to 1.1 V, 0 to 70 C
     - 135 to 165 Hz
     - extracted
     - 146.9 to 149.7 Hz (code 8)
     - 149.1 to 156.2 Hz (code 6)
     - 143.1 to 154.4 Hz (code 7)
     - CI, trim
   * - -3 dB frequency at the corner, held code
     - printed
     - model
     - 148.4 Hz
     - 149.2 Hz
     - 145.1 Hz
     - CI, model
   * - 40 Hz common-mode ripple of node x at 200 mVpp
     - printed
     - model, extracted
     - 0.208, 0.191 mV
     - 0.206, 0.189 mV
     - 0.167, 0.157 mV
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
     - schematic of the bias and arrays, extracted OTA
     - -13.8 to 15.3 mV
     -
     -
     - CI, offset
   * - Common-mode loop phase margin, both nodes, codes 0 and 15
     - at least 55 deg
     - extracted
     - 77.8 deg
     - 78.7 deg
     - 77.3 deg
     - CI, cmloop
   * - 1.5 kHz attenuation against 20 Hz
     - at least 34 dB
     - extracted
     - 59.7 dB
     - 59.4 dB
     - 60.0 dB
     - CI, lowpass
   * - Passband gain at 20 Hz
     - within 0.5 dB
     - extracted
     - 0.058 dB
     - 0.039 dB
     - -0.010 dB
     - CI, lowpass
   * - Start-up, worst of six starts from a supply ramp or a rail
     - at most 10 ms
     - extracted
     - 4.39 ms
     - 4.10 ms
     - 4.71 ms
     - CI, startup

The offset row is the one the specification states on the schematic. Its 30 seeds run on the same netlist
as every other bench, in which the OTA is extracted.

The OTA alone, loaded as on node x and on node y, has a common-mode phase margin of 68.9, 69.7 and
70.2 degrees at tt, slow_cold and fast_hot (``signoff run signoff/ota.toml`` in the same CI run). Its
layout is clean in the kit's DRC and matches cells/ota.spice in LVS.

Layout and area
---------------

The OTA is drawn by ``layout/ota.tcl`` from the kit's device generators, one finger a row. The two
cross-coupled input pairs share one column of equal 1 um fingers, two for each small device and ten for
each large one. The n-well of each input is split into two islands in the order inp, inn, inn, inp, and
each device has half its fingers in each island of its well, mirrored about the column's centre. Both
devices of each pair then share one centroid, so a linear gradient moves neither pair's offset and the
level at which their third-order terms cancel stays put. The two wells have the same area (835.36 um2) and
perimeter (164.4 um), and every island ends in dummies. Capacitance-only extraction leaves out the
junction between each input well and the substrate, so the filter's netlist carries it as the kit's
n-well diode with the drawn area and perimeter on each node that an input well sits on. A well has about
116 fF at 0.5 V and 27 C (an AC run of the diode alone, whose figures the model's test of its well
capacitance holds) and leaks about 3 pA at ff and 70 C (a dc run of the diode alone, outside CI).

.. list-table::
   :header-rows: 1

   * - Part
     - Area
   * - one OTA with its common-mode loop, drawn
     - 79,487 um2
   * - MIM capacitors of the whole filter, cap_cmim plate area
     - 50,817 um2
   * - rhigh of the whole filter, resistor body (eight resistors of 0.5 um by 507 um)
     - 2,028 um2

Area is reported only. The OTA's width is set by its 400 um rail devices, and its wiring is not packed.

.. image:: ota_layout.png
   :width: 60%

Curves
------

The curves below come from ``make plots``, which runs the named ``signoff sim`` runs on the files as
committed and draws each figure from their records. Each figure carries the commands that made it in its
lower margin.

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
     - -76.54
     - -70.66
     - -63.80
     - -57.18
     - -56.94
   * - slow_cold
     - -78.71
     - -73.08
     - -66.34
     - -59.78
     - -59.45
   * - fast_hot
     - -75.36
     - -69.45
     - -62.59
     - -56.15
     - -56.06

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
     - -74.19
     - -63.68
     - -59.07
     - -57.42
     - -53.43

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
     - -85.77
     - -68.02
     - -60.99
     - -58.36
     - -57.38
     - -50.45
     - beyond the sweep
   * - model, slow_cold
     - -87.72
     - -70.01
     - -64.30
     - -63.00
     - -54.71
     - -45.28
     - beyond the sweep
   * - model, fast_hot
     - -85.74
     - -67.08
     - -59.46
     - -55.68
     - -54.34
     - -53.90
     - -49.11

The model at slow_cold passes -46 dB just below 550 mVpp, as the model bench's full-swing search finds
(543 mVpp). Beyond about 630 mVpp at tt and slow_cold the common mode of the nodes leaves the range of the
OTA's sweep, and the model stops there rather than extrapolate.

The spectrum of the model at tt over 200 periods of a 200 mVpp, 20 Hz output has THD of -63.80 dB, the same
as over the model bench's 20 periods. Relative to the fundamental its harmonics are:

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
   * - -109.1 dB
     - -63.8 dB
     - -121.2 dB
     - -85.6 dB
     - -125.5 dB
     - -107.3 dB
     - -120.2 dB
     - -112.1 dB

The even harmonics lie 45 dB or more below the third. A nominal corner has no mismatch, so they come from
asymmetry in the drawn OTA's parasitics or in the fit, which this run does not tell apart.

Model
-----

The model (package ``model``) predicts THD and dynamic range over records far longer than a transistor
run can afford. It is fitted at each corner from simulations of one extracted OTA that the model bench
makes at the same corner.

* Currents. The OTA, fed by the bias bank and with its common-mode loop closed on its outputs, has all four
  terminals forced. DC sweeps of its differential input run over a grid of its input common mode, output
  difference and output common mode, about 40,000 points. Each of its four terminal currents (both
  outputs and both wells) is fitted as a sum of products of Chebyshev polynomials in the differential and
  common-mode input and output voltages, of degrees 13, 2, 24 and 4.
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
  taken over whole periods after two periods of settling. The reported THD is over 20 periods.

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
