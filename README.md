# durabiquad

durabiquad is a fully differential second-order Butterworth gm-C low-pass filter with a 150 Hz cut-off, for
the anti-alias stage of a wearable ECG chip in IHP SG13G2. It runs from 0.9 to 1.1 V over 0 to 70 C on
well under 1.5 uA, takes a 10 nA PTAT bias current and a 0.5 V common-mode reference, and drives the 2 pF
sampling capacitor of an ADC. Its cut-off is trimmed by a 4-bit code on static pins, which read 0 when left
open. The filter has no logic, so it has no logic bench and no digital flow. It is drawn as one macro of
1600.3 by 571.5 um in IHP SG13G2, with its GDS and a LEF abstract for a chip's placement.

Each of the four transconductors is the same nanowatt OTA. Its input is a pair of cross-coupled,
bulk-driven pMOS pairs of unequal width whose third-order terms cancel, with rhigh source degeneration and
self-cascode current-mirror loads. The devices of each input sit in an n-well of their own, drawn as two
islands so that each pair is common-centroid on its own. A
differential-difference common-mode loop holds each output at 0.5 V. Its tails are copies of the OTA's own
output branch, its pMOS load is partially cross-coupled so that its pairs stay at balance whatever share
of the output current they supply, and it supplies 40% of that current, which also sets its slew at
start-up.

```
             C1 (node x)                  C2 (node y, with 2 pF ADC per side)
 inp,inn --[ota_in]--+---------------+--[ota_fwd]--+--------------+--> outp,outn
 10 kohm    (+gm)    |               |   (+gm)     |              |
 from 0.5 V          |   [ota_fb] <--+-------------+   [ota_q] <--+
                     +---(-gm)  inputs from y      +---(-gm)  inputs from y

 ibias --> [bias] --> four 10 nA currents, one to each OTA
```

With equal Gm on both nodes the response is H(s) = Gm^2 / (s^2 C1 C2 + s C1 Gm + Gm^2), and C1 = 2 C2
makes it Butterworth. C2 is 16 pF per side. The capacitance of both nodes is C(code) = (0.75 + code/30) Cnom,
so the code moves the cut-off by plus and minus 25%. The OTA's Gm at dc is 17.2 nS at tt (model bench),
below the 21 nS of the plan, and its inner poles near 650 Hz lag it by 14 degrees at 150 Hz. The lag raises
the biquad's Q, so the cut-off at code 7 is 151 Hz rather than the 123 Hz of an ideal biquad with that Gm.
In the response that `make` prints at tt the lag lifts the gain by about 0.4 dB at 50 Hz, and the peak of
the passband, between the printed 50 and 100 Hz points, is higher. The lag also adds about 19 dB of
attenuation at 1.5 kHz beyond the ideal biquad's 40 dB.

The filter is specified at its pins as well as in its benches. The output may drive only a sampler that
keeps its charge between acquisitions, or a buffer, since a sampler that resets its plates after each
conversion holds an output 0.6 to 1.5 dB low at every rate. A charge-redistribution (SAR) converter
switches its sampling array during every conversion and so behaves as the kind that resets to vcm, which
holds 0.57 to 1.04 dB low. Such a converter, and any other that resets or switches its sampling capacitor,
needs a buffer. The reference at vcm must come from a source
of at most 1 Mohm, since the selected trim units return their plates through it. The input common mode may
lie anywhere from 0.45 to 0.55 V. The datasheet's section on the interfaces gives the figures.

## Results

Every figure below names its view. Extracted means the whole filter with all four leaves, the OTA as every
transconductor, the bias bank and both arrays, extracted from their layouts (capacitance only), the route
capacitances of the drawn top between them, and the input wells' junctions. Model means the Python model in
`model/`, fitted at each corner to sweeps, AC and .noise runs of one extracted OTA that the model bench makes
at that corner. Each figure comes from the whole `signoff run signoff/durabiquad.toml` that `.ci/run` made on
a fresh clone of commit d960ea9 (below), printed by the bench in the last column. Every bench drives vcm
through 1 Mohm, and joins each set of parallel MIM units into one device of their area and perimeter before it
simulates. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), holds the curves, the interfaces and the
model's long records.

| Figure | Specification | View | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|
| THD, 200 mVpp differential at 20 Hz | at most -46 dB (-55 dB at tt as a stretch goal) | extracted | -63.7 dB | -65.7 dB | -62.5 dB | thd |
| THD, 10 mismatch samples at tt | at most -46 dB | extracted | -65.0 to -54.0 dB |  |  | thd |
| THD as above | printed | model | -63.84 dB | -65.95 dB | -62.55 dB | model |
| Model THD minus transistor THD | within 3 dB | model, extracted | -0.19 dB | -0.23 dB | -0.04 dB | model |
| Dynamic range, full-swing rms over 1 to 150 Hz noise | at least 56 dB (stretch) | model | 59.8 dB | 59.4 dB | 60.2 dB | model |
| Full swing, largest 20 Hz output with THD of -46 dB | printed | model | 609 mVpp | 544 mVpp | 700 mVpp | model |
| -3 dB frequency, held code, 0.9 to 1.1 V, 0 to 70 C | 135 to 165 Hz | extracted | 148.0 to 150.6 Hz (code 7) | 145.0 to 151.7 Hz (code 6) | 142.9 to 154.5 Hz (code 6) | trim |
| Output noise, 1 to 150 Hz | at most 300 uVrms | extracted, .noise | 220 uVrms | 206 uVrms | 241 uVrms | noise |
| Supply current with the bias branch | at most 1.5 uA at tt | extracted | 0.218 uA |  |  | idd |
| Output offset, mean and 3 sigma over 30 seeds | within 30 mV | extracted | -14.5 to 14.6 mV |  |  | offset |
| Common-mode loop phase margin, both nodes, codes 0 and 15 | at least 55 deg | extracted | 78.8 deg | 79.5 deg | 78.3 deg | cmloop |
| 1.5 kHz attenuation against 20 Hz | at least 34 dB | extracted | 59.7 dB | 59.9 dB | 60.2 dB | lowpass |
| Passband gain at 20 Hz | within 0.5 dB | extracted | 0.060 dB | 0.043 dB | -0.009 dB | lowpass |
| Start-up, worst of six starts from a supply ramp or a rail | at most 10 ms | extracted | 4.45 ms | 4.14 ms | 4.79 ms | startup |
| Final common mode of x and y from vcm, worst start (project row) | at most 25 mV | extracted | 0.63 mV | 0.49 mV | 1.13 mV | startup |
| Common mode of x and y under the full signal (project row) | at most 25 mV | extracted | 1.00 mV | 0.86 mV | 1.18 mV | thd |
| 40 Hz common-mode ripple of node x | printed | extracted | 0.19 mV | 0.18 mV | 0.15 mV | thd |
| 40 Hz common-mode ripple of node x | printed | model | 0.21 mV | 0.21 mV | 0.17 mV | model |
| Model ripple over transistor ripple, 40 Hz, nodes x and y (project row) | within 3 dB | model, extracted | 0.90, 1.12 dB | 0.93, 1.20 dB | 0.98, 1.66 dB | model |
| Least VDS over 4 kT/q of the devices meant to be saturated (project row) | at least 1 | extracted | 1.33 | 1.21 | 1.20 | thd |
| Largest voltage from a bulk-driven source to its well (project row) | at most 150 mV | extracted | 3.2 mV | 88.7 mV | -106.7 mV | thd |
| Model THD at 200 mVpp with the model's own code (project row) | at most -46 dB | model | -63.84 dB (code 7) | -66.29 dB (code 5) | -62.89 dB (code 5) | prediction |
| Solver floor under the harmonics | printed | extracted | 5.0 uV | 5.3 uV | 3.7 uV | thd |

The filter at its pins, project rows of the same run:

| Figure | Limit | View | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|
| Gain at 20 Hz held by a sampler that keeps its charge, 250, 500 and 1000 S/s | within 0.5 dB | extracted | -0.053 to 0.062 dB | -0.066 to 0.040 dB | -0.150 to -0.011 dB | sampler |
| THD at 200 mVpp of the held sequence, as above | at most -46 dB | extracted | -65.4 to -63.8 dB | -67.3 to -66.0 dB | -64.1 to -62.6 dB | sampler |
| Common-mode loop phase margin of node y with the converter disconnected, codes 0 and 15 | at least 55 deg | extracted | 71.5 deg | 72.9 deg | 70.7 deg | cmloop |
| Current out of the vcm pin, codes 0 and 15 | within 1 nA | extracted | -0.0003 to 0.0381 nA | -0.0001 to 0.0015 nA | 0.0037 to 0.4836 nA | reference |
| Supply current after power-up with the four trim pins open | at most 1.5 uA | extracted | 0.219 uA | 0.200 uA | 0.246 uA | powerup |
| Highest open trim pin after power-up (the code reads 0) | at most 100 mV | extracted | 0.007 mV | 0.001 mV | 0.053 mV | powerup |
| THD, input common mode at 0.45 and 0.55 V | at most -46 dB | extracted | -63.6, -63.7 dB | -65.7, -65.7 dB | -62.5, -62.5 dB | thd |
| Largest source over its well, input common mode at 0.45 and 0.55 V | at most 150 mV | extracted | 44.2, 3.1 mV | 129.6, 88.7 mV | -65.6, -106.7 mV | thd |
| -3 dB frequency, held code, input common mode at 0.45 and 0.55 V | 135 to 165 Hz | extracted | 149.1 Hz | 145.0 Hz | 143.5 Hz | trim |
| Rejection of 60 Hz input common mode, no mismatch, codes 0 and 15 | at least 90 dB | extracted | 106.2, 106.4 dB | 106.0, 106.3 dB | 109.6, 109.9 dB | cm_rejection |

Each drawn block on its own, from its own configuration in the same CI run, and the layout rules from the rules bench of signoff/durabiquad.toml:

| Figure | Limit | View | tt | slow_cold | fast_hot | Configuration |
|---|---|---|---|---|---|---|
| Common-mode loop phase margin, one OTA loaded as on node x and on node y, codes 0 and 15 | at least 55 deg | extracted OTA | 80.2 deg | 80.9 deg | 79.7 deg | ota |
| Each output of the bias bank over ibias, on OTA bias diodes and held at 0.45 and 0.79 V (project row) | 0.98 to 1.02 | extracted bank | 0.9946 to 0.9964 | 0.9998 to 1.0017 | 0.9815 to 0.9854 | bias |
| cap_x, each side at codes 0 and 15 against (0.75 + code/30) Cnom (project row) | within 1% | extracted array | 0.02 to 0.48% | -0.02 to 0.36% | 0.07 to 0.61% | cap_x |
| cap_x, p side against n side at codes 0 and 15 (project row) | within 0.1% | extracted array | -0.0051 to -0.0042% | -0.0047 to -0.0038% | -0.0057 to -0.0046% | cap_x |
| cap_y, as cap_x, the converter's 2 pF counted as 0.125 Cnom (project row) | within 1% | extracted array | 0.11 to 0.74% | 0.06 to 0.59% | 0.18 to 0.92% | cap_y |
| cap_y, p side against n side (project row) | within 0.1% | extracted array | -0.0140 to -0.0084% | -0.0128 to -0.0077% | -0.0155 to -0.0093% | cap_y |
| -3 dB frequency of the whole extracted macro, code searched at 1.0 V and 27 C, held at the corner (project row) | 135 to 165 Hz | extracted macro | 149.2 Hz (code 7) | 145.0 Hz (code 6) | 143.5 Hz (code 6) | macro |
| DRC of the kit's deck, LVS against the schematic, of the OTA, the bias bank, each array and the macro, and signoff's check of the macro's LEF | zero errors, match | layout | met | | | each |
| Farthest N+ from a substrate tie on any drawn GDS (LU.b, project row) | at most 20 um | layout | 10.95 um | | | durabiquad |
| Least space beside a wide line on any drawn GDS (project rows) | 0.22 um on Metal1, 0.24 um on Metal2 to Metal5, 0.6 um beside Metal5 wider than 10 um | layout | 0.625 um on Metal1, 0.4 um on Metal5, 1.2 um beside the arrays' plates, none within 2.4 um on Metal2 to Metal4 | | | durabiquad |

The common-mode loop's pairs sit at balance: the vcm halves carry 0.494 to 0.497 of the tail current at
every crossing of the specification's ranges, against the 0.475 to 0.525 that the plan allows, and every
block works at every crossing (doc/crossings.rst, from `make crossings`, on the schematic).

A whole run of `.ci/run` on a fresh clone of commit d960ea9, with an empty HOME, draws every block and the
macro, runs `make` and then the 261 unit tests and the six sign-off configurations. It took 18.1 minutes on
8 cores and 86.0 CPU-minutes (user plus system time) and gave every figure in the tables above. All six
configurations ended in SIGNOFF PASS. Their CPU time, user plus system of signoff and all it starts:

| Configuration | CPU time | Wall time |
|---|---|---|
| signoff/durabiquad.toml, the filter's benches | 76.6 min | 12.5 min |
| signoff/macro.toml, the whole macro drawn | 4.1 min | 2.4 min |
| signoff/ota.toml | 2.3 min | 1.0 min |
| signoff/bias.toml | 0.27 min | 6 s |
| signoff/cap_x.toml | 0.23 min | 6 s |
| signoff/cap_y.toml | 0.22 min | 5 s |

The run before it, on commit 3e7921b, which differs only in how a comment on a capacitor line is read, gave
the same figure in every row and took 80.1 CPU-minutes, 71.1 of them for signoff/durabiquad.toml, so the
machine's load moves that figure by about 8%.

The four planted faults were caught: the large and small devices of one input pair exchanged in schematic and
layout raise the model's THD at 200 mVpp to -25.0 to -26.9 dB, the common-mode inputs exchanged give cm_pm_ota
phase margins of -85.7 to -100.1 degrees, the merged input wells fail LVS of the OTA, and the lines of node x
crossed at the forward OTA's inputs fail LVS of the macro.

Every binding row of the specification is met with all four leaves extracted and the route capacitances of
the drawn top, and so are both stretch goals and every project row. `signoff/pending`, the list of open items, holds only
durabiquad4, the fourth-order version that the specification names as later work, which is not built yet.

## Area

The whole filter is one macro of 1600.3 by 571.5 um, drawn by `layout/durabiquad.tcl` around the leaves
that `layout/ota.tcl`, `layout/bias.tcl`, `layout/cap_x.tcl` and `layout/cap_y.tcl` draw from the kit's
device generators. Magic writes its GDS and its LEF abstract (build/layout/durabiquad.lef), whose pins are
TopMetal2 and TopMetal1 at the edges and whose other shapes are obstructions.

| Part | Area |
|---|---|
| the macro, durabiquad.area_um2 | 914,530 um2 |
| one OTA with its common-mode loop (ota.area_um2), four in the macro | 80,729 um2 |
| cap_x, drawn | 92,900 um2 |
| cap_y, drawn | 43,601 um2 |
| bias bank, drawn | 10,802 um2 |
| MIM capacitors, cap_cmim plate area of the schematic's units and parts | 50,502 um2 |
| MIM drawn, with the dummy rings | 93,732 um2 |
| rhigh of the whole filter, resistor body (eight resistors of 0.5 um by 507 um) | 2,028 um2 |

Area is reported only. The blocks fill 51% of the macro. The OTA's width is set by its 400 um rail
devices, and the gaps between the blocks hold the columns of the arrays' pins.

The four OTAs stand in two rows, ota_in below ota_fb on the left and ota_fwd below ota_q on the right, with
the upper ones 5 um to the right so that no route of one runs beside a route of the other on the same
track. Both arrays sit between the columns of OTAs, below the channel between the rows, and the bias bank
above it. The routes run on TopMetal1 up and down and on TopMetal2 across, so they cross only where a via
joins them, and neither crosses an array. The p and n lines of each node run side by side through the
channel, over one span, between two vss shields at equal spaces, so that both see the same neighbours.
Inputs, vcm and ibias enter on the left edge, the outputs leave on the right and the trim pins on the lower
edge. The supplies are two rings around the blocks, vss inside vdd. The route capacitances of the drawn top,
the flat extraction of the macro less each leaf's own (`make routes`), load the benches' view of the filter
in cells/loads.spice.

In each array the units of every part sit common-centroid, the p top plates in two opposite quarters and the
n plates in the other two, inside a ring of dummy units. The switch bank with its inverters and keepers runs
between the halves, beside every trim group's plates. The floating halves are placed as partners across the
centre line. The bias bank interdigitates the diode and its four copies, each drawn as two halves, in rows
of rail devices and of cascodes with dummies at both ends and ties between the rows.

![drawn macro](doc/durabiquad_layout.png)

The OTA is drawn by `layout/ota.tcl` from the kit's device generators, one device finger a row. The two
cross-coupled input pairs share one column of equal 1 um fingers, two for each small device and ten for
each large one. The n-well of each input is split into two islands of 22.7 by 18.4 um in the order inp,
inn, inn, inp, and each device has half its fingers in each island of its well, mirrored about the
column's centre. Both devices of each pair then share one centroid, so a gradient moves neither pair's
offset. Each island is labelled as its pin and joined to its twin through its ties, and the two wells have
the same area (835.36 um2) and perimeter (164.4 um). The degeneration resistors are interleaved, the nMOS
units of the loads, copies and common-mode tails and the pMOS mirrors are placed symmetrically about their
centres, and the common-mode load's fingers are common-centroid. Every array ends in dummies (a gate
without diffusion for a MOS, a shorted segment for rhigh), and every island of the input column has one at
each end. A substrate or well tie runs along every row, except in the input islands, whose fingers are
packed between ties at the ends of each island.

The input column's two halves are drawn as mirror images. The rows of the inp well drain to the left and
those of the inn well to the right, each routing channel holds one half's tracks in mirrored order, and
every track runs 1 um past both ends of the column. The source lines of the split tails run in an order that
is its own mirror, so the sources, which follow the input common mode, load both halves alike. Every
coupling of inp above 0.1 fF equals its mirror of inn within 0.4% in the extraction, and the smaller ones
within 2 aF (`layout/mirror.py` prints the table and fails on a miss).

![drawn OTA](doc/ota_layout.png)

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.1 V, ground |
| inp, inn | input | differential input at a common mode of 0.45 to 0.55 V, driven through 10 kohm each |
| outp, outn | output | differential output at 0.5 V common mode, 2 pF to vss on each side, or a sampler that keeps its charge |
| vcm | input | 0.5 V common-mode reference from at most 1 Mohm, carrying up to 0.5 nA of the trim switches' gate leakage |
| ibias | input | PTAT bias current, 10 nA at 27 C, sourced into the pin |
| trim3 to trim0 | input | cut-off trim code, static CMOS levels, trim3 most significant, held at 0 when open |

## Files

| Path | Contents |
|---|---|
| cells/ota.spice | the OTA with its common-mode loop and bias diodes |
| cells/bias.spice | mirror bank from ibias to the four OTA currents |
| cells/cap_x.spice, cells/cap_y.spice | integrating capacitors with the trim array and the trim pins' keepers |
| cells/durabiquad.spice | the filter as drawn: the macro durabiquad and its core, whose common-mode sense pins a bench can part from the nodes |
| cells/loads.spice | the benches' view of the filter, with the route capacitances of the drawn top and the input wells' junctions, which LVS would refuse in the drawn cell |
| layout/ota.tcl, layout/bias.tcl, layout/cap_x.tcl, layout/cap_y.tcl | the Magic scripts that draw the leaves from the kit's device generators, the arrays' shared procedures in layout/array.tcl |
| layout/durabiquad.tcl, layout/draw.tcl | the Magic script that places the leaves, draws the routes, pins and supply rings of the macro and writes its GDS and LEF |
| layout/routes.py | the route capacitances of the drawn top, the flat extraction of the macro less each leaf's own, which `make routes` prints |
| layout/rhigh_layers.py, layout/picture.py | the layers that Magic leaves out of rhigh, and the pictures of the layouts |
| layout/rules.py | the project's own measure of LU.b and the wide-line spaces, run by signoff as the rules bench |
| layout/mirror.py | the couplings of inp in the extracted OTA against their mirrors of inn, which fails on a miss |
| model/ | the Python model: the OTA's fitted currents and dynamics, the capacitances read from the netlist, and the filter |
| benches/ | the benches that print the figures (among them the converter's sampler, the vcm pin, the power-up with open trim pins, the rejection of input common mode and the code step), the measurement code they share, the OTA's sweeps for the model, the crossings and the datasheet's curves |
| signoff/ | the sign-off configurations (the filter's benches, the OTA, the bias bank, each array and the whole macro), the specification's limits and the list of open items |
| tests/ | unit tests of the measurement code and the model, their inputs in tests/cases (the OTA tables written by tests/cases/ota_sweeps.py, and two tt sweeps of the OTA, one of them stepped, written by tests/cases/stepped_sweeps.py from runs of the prediction bench), and the planted faults in tests/faults |
| doc/datasheet.rst | the datasheet: design, pins, operating conditions, results per corner, the interfaces, layout, curves, long records of the model, and the changes from the published OTA |
| doc/design_review.rst | the reviews of the plan and of the changes to it, and what covers each finding |
| doc/failures.rst | design failures met so far, with cause and fix |
| doc/crossings.rst | the blocks' shortest benches at the crossings of the specification's ranges |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| IHP SG13G2 kit under `PDK_ROOT` | device models (sg13_lv_nmos, sg13_lv_pmos, rhigh, cap_cmim), Magic's device generators |
| Magic | the layout of every block and of the macro, its LEF, and the extraction of its routes |
| KLayout's Python module (`PYTHON_EXE`) | the rhigh layers, the picture and the rule script |
| Python 3.11 with numpy, scipy, pytest and matplotlib | benches, measurement code, the model, its plots and the tests |
| GNU make | the commands below |
| `signoff` | the project's sign-off, which runs every bench at every corner, checks the layout and judges each figure |

Only a run of `signoff` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list in `signoff/pending`.

## Use

`make` installs the Python packages where they are missing, draws the layout, runs the filter at typical
and prints the chosen trim code, the -3 dB frequency and the response. `make layout` draws every leaf and
then the macro into build/layout, with the macro's LEF, `make rules` measures every GDS, and `make picture`
renews doc/ota_layout.png and doc/durabiquad_layout.png. `make test` draws the layout, runs the unit tests
with pytest and then `signoff run` on every configuration in `signoff/`, whose rules bench measures the
layout, and prints each configuration's CPU time after its run.
The continuous integration script `.ci/run` runs `make` and `make test` and prints `signoff/pending`.

These targets run outside CI, and the datasheet keeps their results. `make crossings` runs the blocks'
shortest benches at the crossings. `make plots` runs the datasheet's benches and the model's long records
and draws doc/response.png, doc/thd_level.png, doc/noise.png and doc/startup.png. `make samplers` runs the
converter's sampler kinds that reset their plates, `make codestep` steps the trim code between 7 and 8
through kit inverters, each at the three corners, and `make cm_mismatch` gives the rejection of input common
mode for three mismatch samples at tt. `make routes` extracts the macro and its leaves and prints the route
capacitances that cells/loads.spice holds, and `make density` runs signoff's density rules on the macro.
