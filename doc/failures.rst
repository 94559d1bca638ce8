Design failures
===============

Each note gives a failure met while the filter was designed, its cause and the fix. A failure that is still
open stands in ``signoff/pending`` as well.

Operating point at the THD tolerances
-------------------------------------

At reltol 1e-5, abstol 1e-15, vntol 1e-9 and chgtol 1e-18 ngspice's operating point of the whole filter
failed, and ngspice went on from a transient operating point that was far from the real state. The output
then spent the whole record settling, and the spectrum held that drift. The cause is the tolerances: the
same circuit converges at the defaults. The transient benches now solve the operating point at the default
tolerances first and hand every node voltage to the tight run as a ``.nodeset``, from which it converges at
once. Any log line that reports a transient operating point voids the run, so the failure cannot come back
unseen.

Common-mode loop too weak at the slow corner
--------------------------------------------

With tail devices of 0.3 um by 100 um in the common-mode pairs, the output common mode of the OTA fell
away from 0.5 V at ss and 0 C, because the pairs' tail current was too small to steer the 15% share of the
output current that the loop has to supply. The tails were widened to 0.9 um, about 2 nA each. With that
size the final common mode of x and y lies within 15.5 mV of vcm at the three corners (startup bench,
``signoff sim signoff/durabiquad.toml startup --corner slow_cold,tt,fast_hot``).

Self-cascode rail devices below 4 kT/q
--------------------------------------

The rail device of each nMOS self-cascode load should keep a drain-source voltage of 4 kT/q (94 mV at 0 C,
118 mV at 70 C), so that it is saturated like the rail devices of its copies. In the first filter at fast_hot
the load diode's gate sat at 58.6 mV, its rail device at 56.3 mV and its upper device at 2.3 mV, and the gate
diode of the input devices at 91.9 mV and 7.1 mV. The copies, whose taps reached 140 mV, then carried 1.16
times the diode current, against 1.02 times at tt. An earlier version of this note proposed a larger ratio
between the upper and the rail device. That cannot work: in a diode-connected self-cascode the tap stays
below the diode's gate voltage whatever the ratio, so the ratio alone reaches at most about 59 mV there.
The cause is the rail device's W/L, which let the gate sit only two thermal voltages above ground at ff
and 70 C. The rail devices now have lower W/L at about the same gate area (1/400 for the nMOS unit of
the loads, copies and common-mode tails, 1/100 for the gate diode), and every upper device has 200 times
its rail device's W/L. The bias bank keeps its rail devices and gets the same ratio of 200. Over the
full-swing record of the thd bench with the extracted OTA, the least VDS of a device meant to be saturated
is then 1.20 times 4 kT/q (113 mV) at slow_cold, 1.33 (138 mV) at tt and 1.24 (146 mV) at fast_hot.
The project's row headroom holds every device meant to be saturated to 4 kT/q over a full-swing record.

Forced-output DC sweeps of the OTA
----------------------------------

A DC sweep of the OTA's output current with its outputs held by voltage sources showed steps between
neighbouring points, while a transient of the same circuit was smooth. The cause is the
convergence of the DC solver on nodes that carry only picoamperes. Transfer curves for the OTA are
therefore not taken from DC sweeps with forced outputs. The model, which needs such curves, is not built
yet.

Start-up bench from a failed operating point
--------------------------------------------

The first start-up bench held all eight starting states in one deck. The copies whose supply ramps from
0 V made the operating point fail at every corner, and ngspice went on from a transient operating point in
which even the copies meant to start from the operating point began near 0.14 V. Every settling time of
that bench was wrong. Each start now runs in its own simulation, the ramp starts begin with every node at
0 V (``uic``), and a log that reports a transient operating point voids the run.

Integrating nodes held by .ic
-----------------------------

With ``.ic`` at a rail and no ``uic``, ngspice only pulls a node toward the value, and the well junctions on
x and y kept them 0.03 V to 0.12 V off the rail. With ``uic``, charge sharing with the internal nodes of
the MIM capacitors moved x from 0.9 V to 0.32 V in the first step. The bench now holds each node with a
kit transistor from the operating point on and releases it 2 ms later.

Leaking hold devices at fast_hot
--------------------------------

With their gates on the rail after the release, the four hold devices of the low start leaked more at ff
and 70 C than the common-mode loop can source, and held x and y near 0.19 V, 309 mV from vcm. The same
circuit without them settles at 0.51 V from that state, so the filter itself does not latch there. The
hold gates now turn off 0.4 V beyond the rail, and the low starts at fast_hot settle in under 6 ms. The
case shows how little current the loop has in hand: any leakage of a few hundred picoamperes on an
integrating node moves its common mode by tenths of a volt.

Slow start-up at code 15
------------------------

Measured against the operating-point state, the starts from a rail at code 15 took 11.4 ms at tt and
22.0 ms at slow_cold (the low start), against the limit of 10 ms. The common mode of node x first slewed,
at about 45 mV/ms at tt and 21 mV/ms at slow_cold, and then settled with a time constant of 1.4 ms at tt
and 2.1 ms at slow_cold. Both were set by the first common-mode loop, whose output devices carried only
15% of the output current at balance and 30% at most, and code 15 gives the node its largest grounded
capacitance. The redesigned loop (see the next note) supplies 40% of the output current at balance, up
to about 1.2 times the branch current with its pairs fully steered, and turning it off sinks 40%. Its
loop gain is also higher. The worst start now settles in 4.1 ms at slow_cold, 4.4 ms at tt and 4.7 ms at
fast_hot with the extracted OTA (startup bench), and in 6.3 ms at the crossing of ss, 1.1 V and 0 C on
the schematic (``make crossings``).

Common-mode loop off balance
----------------------------

The first common-mode loop had plain diode loads, so its pairs had to move off balance by the share of
output current that they supplied. That share depended on the corner through the narrow tail devices of
the loop and the self-cascode headroom of the copies, and the vcm halves carried 0.63 of the tail current
at slow_cold, 0.49 at tt and 0.43 at fast_hot. A pair held off balance rectifies the swing on each side
into a common-mode ripple at twice the signal frequency, which the bulk-driven inputs turn into third
harmonic. The loop's tails are now unit copies of the output branch itself, one on drainp and one on
drainn for each pair, and each side of its pMOS load is a diode with a cross-coupled device of 2/3 its size.
The share that the outputs need now moves the pairs only a fifth as far from balance. The first cut set the
ratios of that load by width, and the outputs' ratio then moved with the corner by enough to spread the
balance share from 0.482 (ff, 1.1 V, 0 C) to 0.507 (slow_cold). Every device of the load is now a number
of equal 0.5 um fingers. In the operating point of the filter at the held code the vcm halves carry 0.494
to 0.497 of the tail current at every crossing (``make crossings``).

Crossed mirror ratio set by length
----------------------------------

A first cut of the new crossed outputs set their ratio of 0.7 by the length of the rail device (571 um
against 400 um). In the operating point of the filter at code 8 the outputs copied 0.61 of the branch at
slow_cold, 0.55 at tt and 0.45 at fast_hot. The cause is the threshold of the long lv devices, which moves
with length by a different amount at each corner, so a ratio of lengths is not a ratio of currents in weak
inversion. The crossed outputs now share the rail device's length and take their ratio from width, and
copy the intended 0.6 to within 2% at the three corners.

Common-mode loop phase margin with long load devices
----------------------------------------------------

With the cross-coupled load first drawn at 50 um of length, the common-mode loop of node y at code 0 had
47 degrees of phase margin at fast_hot (cmloop bench). The cross-coupled devices raise the loop gain, and
the load's large gates put a pole at cm_control near the crossover. Shorter load devices (10 um) moved
that pole up. With the load's final sizes and the extracted OTA the least margin is 77 degrees in the
filter and 69 degrees for one OTA (cmloop and otaloop benches at the three corners).

Loop-gain bench of a latched loop
---------------------------------

The first otaloop bench injected its test voltage in series between each output and its sense input, as
the filter's cmloop bench does. With the loop's sense and reference inputs exchanged (a planted fault) the
operating point latched the outputs at a rail, the loop gain was about 1e-4, and the bench exited without
a figure, which is no catch. The bench now drives the sense inputs from vcm with the test voltage and
holds each output at vcm for the operating point through an inductor of 1e15 H, which is open from 0.1 Hz
up. The operating point is then the one that the loop is meant to hold, and a loop that feeds back
positively prints a negative phase margin (about -90 degrees).

Numerical floor in one mismatch sample
--------------------------------------

In sample 9 of the mismatch run at tt THD fell by only 4.8 dB between full and half swing, less than the
5 dB that the thd bench then asked, and the sample gave no figure. An earlier version of this note read
that as the circuit, since the second and third harmonics did fall. It was a numerical floor. In absolute
amplitude the second harmonic fell by 10.8 dB and the third by 15.1 dB, against the 12 dB and 18 dB of a
circuit, harmonics 4 and 7 rose from 0.49 and 1.05 uV to 0.93 and 1.96 uV, and the second harmonic held
about 2.7 uV in quadrature at both levels. That is about reltol times the 0.5 V level of the nodes, and at
the reltol of 1e-5 then used it lay close to the harmonics of a good sample.

The THD transients now run at reltol 1e-6. At that tolerance ngspice's operating point fails even from a
``.nodeset`` (below about 4e-6 at tt), so these transients hold every node with ``.ic`` at the solution of
the default tolerances while the operating point is solved, and release them as the transient starts. The
half-level check now holds each harmonic to its own slope: a circuit's harmonic k falls by at least 6k dB
when the drive halves, while a floor stays put. The bench estimates the floor under each harmonic from the
two records, prints it, and refuses a record whose floor lies less than 10 dB below the full-level
harmonics. On the schematic at tt, at abstol 1e-15, the floor was 0.55 uV. With the extracted OTA and
abstol 1e-14 (see below) it is 5.2 uV at tt, 4.7 uV at slow_cold and 4.7 uV at fast_hot, 20 to 24 dB below
the harmonics, and every one of the ten mismatch samples gives a figure, -64.6 to -59.8 dB (thd bench,
``signoff sim signoff/durabiquad.toml thd --corner tt``).

Dummies in the extracted OTA
----------------------------

The first layout tied every terminal of each dummy MOS to its bulk, so that LVS would drop it. In the THD
transient of the filter with the extracted OTA the time step then fell to about 50 ns, and 2 ms of record
had not finished after four minutes, while the schematic ran 10 ms in 22 s. The cause is the kit's MOS
model with all four terminals on one net, whose inner gate node ngspice cannot settle at reltol 1e-6. With
the dummies' gates moved to the other rail the same deck ran 2 ms in 24 s, but the dummies then leaked
through their thin oxide, and the supply current at tt rose from 0.22 uA to 0.92 uA (idd bench, schematic
with the dummies listed). A gate of the dummy's size with no diffusion under it, left floating, was no
better: Magic extracts it as a node joined to its neighbours by capacitors alone, and the time step fell
again (1340 time points and 33 Newton iterations each for 2 ms at slow_cold). A MOS dummy is now such a
gate tied to its bulk rail through a gate contact. It keeps the poly pattern at the ends of each array,
is no device, and the same 2 ms take 88 time points of 2.6 iterations. The resistor dummies keep both
ends on their bulk, and the input wells hold no dummies.

Absolute current tolerance of the THD transients
------------------------------------------------

With abstol at 1e-15, as the first plan of the THD benches had it, Newton took 31 iterations a time point
in the filter with the extracted OTA at reltol 1e-6 (9 at reltol 1e-4), and one THD job would have taken
about 36 minutes, against a CI budget that holds thirteen of them. Part of that came from the dummies of
the note above. With the dummies mended it takes 10.9 iterations at abstol 1e-15 and 2.6 at 1e-14 (the
first 2 ms of the slow_cold record), and a whole thd job at tt took 125 s at 1e-14 while at 1e-15 its
full-level record alone had not finished after 10.5 minutes (``signoff sim signoff/durabiquad.toml thd
--corner tt --samples 0``, the two jobs side by side on an otherwise idle machine). The THD transients run at abstol 1e-14,
a twentieth of the OTA's third-harmonic current at typical, and the lowpass transient at 1e-14 as well, to
keep the whole CI run within its CPU budget. The thd bench's floor check measures what the solver leaves
at every corner and sample.

Tolerances of the model's dc sweeps
-----------------------------------

The OTA's third-harmonic current at typical is about 0.25 pA, a quarter of ngspice's default abstol, so
dc sweeps with forced outputs were expected to step between points and the plan of the model named
abstol 1e-16. That setting failed. At reltol 1e-6 the operating point did not converge even from a
``.nodeset`` of the solved state, and the sweep at tt fell back on gmin stepping, source stepping and a
transient operating point at the first point. At reltol 1e-5 and abstol 1e-15 two points of a sweep came
out 0.19 and 0.23 nA off the curve, converged on a false solution. At reltol 1e-4 and abstol 1e-16 the
solver still fell back on gmin stepping 12 times and on a transient operating point 6 times in the 162
sweeps of the first grid. Measured against a polynomial of degree 11 along a sweep of the differential
input at tt, the scatter of the points was 0.02 to 0.03 pA rms for every setting tried, from the defaults
(reltol 1e-3, abstol 1e-12) to reltol 3e-6 with abstol 1e-14, so no stepping of the kind expected
appeared. The scatter comes from the device models' own arithmetic and does not fall with the tolerance.
At fast_hot abstol 1e-14 still left source-stepping failures in the sweep. At abstol 1e-13 every point of
the three corners converged without a fall-back (the sweep logs of the model and prediction runs). The sweeps now run at reltol 1e-4,
abstol 1e-13 and vntol 1e-9 from a ``.nodeset`` of the default-tolerance solution. Each point's bias
current must lie within 10% of the PTAT current, and the fit must leave at most 0.1 pA rms and 1 pA at any
point over the inner half of the common-mode ranges, so a sweep that steps or lands on a false solution
fails the bench. Over about 40,000 points the fit averages the scatter. On an earlier, narrower grid of fast_hot, fits of
the sweeps at abstol 1e-13 and at reltol 1e-3 with abstol 1e-14 gave a model THD of -62.58 and -62.68 dB.

Quasi-static model of the OTA
-----------------------------

The first model used the OTA's dc fit alone and gave a cut-off of 119.7 Hz at code 8 and tt, where the
transistor filter's trim bench gives 147 to 150 Hz at that code. The OTA's inner poles near 650 Hz shift its
transconductance by 13.7 degrees at 158 Hz (an AC run of the OTA with its outputs held), which raises the
biquad's Q and its cut-off. Its well and output terminals also add 0.42 and 0.14 pF a terminal to the
nodes. The model now reads the OTA's admittance from an AC run of the same circuit. The inputs reach the
fitted currents through a pole and a zero fitted to the transconductance from 1 to 300 Hz, and the terminal
capacitances join the arrays' on each node. The model's cut-off at code 8 and tt is then 148.4 Hz.

Open trim pins
--------------

The trim pins of the first arrays had no defined level of their own. In a start from a 100 us supply ramp
with all four pins open (powerup bench) the pins drifted up on the gate leakage of their devices, to
0.48 V at tt and 0.62 V at fast_hot after 20 ms, and the supply current was still moving at 2.1 uA and
3.3 uA, above the specification's 1.5 uA, because each pin's two inverters conduct near mid-rail. Each
array now holds its own pins with a keeper that the pin's inverted level turns on.

The first keeper went from the pin to vss. With its gate on its source and 1.1 V across it, an lv nMOS of
0.15 um width leaks 0.27 nA at 0.13 um of length and 1.1 nA at 10 um at ff and 70 C, where a pin driven high
should carry picoamperes. The threshold of the lv devices falls with length, so no length helps, and a
stack of one long and two short keepers still leaked 60 pA. The keeper now returns to a copy of the pin
made by a second inverter, so that both its ends sit at vdd while the pin is driven high. It then adds
0.8 pA to the current of a pin driven high at ff and 70 C. A keeper of 10 um length then leaked 2.2 nA
through its gate into each low pin of each array at ff and 70 C, which every pin held at 0 costs in supply
current. At 3 um it leaks 0.7 nA and sinks at most 6.4 uA from the pin's driver. These figures come from
operating points of single devices and of one array at ff, 1.1 V and 70 C. With the keepers the open
pins settle within 0.06 mV of vss at the three corners, and the supply current is 0.200 uA at slow_cold,
0.219 uA at tt and 0.248 uA at fast_hot (powerup bench).

Reference resistance and the selected plates
--------------------------------------------

The selected trim units return their plates to vcm, so the common mode of x and y reaches the vcm pin
through up to 48 pF, and a resistance in the reference turns that current into a movement of the loops'
own reference. With the two loops of one node broken at their sense inputs, this path forms a second loop
around the broken one whose gain grows with the resistance. At fast_hot and code 15 the cmloop bench gave
node y 85.0 degrees behind 1 kohm, 87.0 behind 1 Mohm, 76.0 behind 2 Mohm and 66.0 behind 3 Mohm, where the least margin at tt was 63.7
degrees, and behind 5, 10 and 20 Mohm node x's loop led by 200 degrees or more at its crossing, which the margin
function then turned into 386 to 426 degrees. A step of the reference through 20 Mohm at
fast_hot and code 15 overshot by 40% and settled within 1.5 ms, so the closed circuit stayed stable while
its loops could no longer be judged from the break. The cause is the reference's impedance, which the
plates' return makes part of every loop. The margin function now refuses a loop whose phase leads at its
crossing, and the datasheet limits the reference to 1 Mohm, where the path shifts the measured margin by
a few degrees. A decoupling capacitor on vcm damps the closed circuit but cannot mend the measure, since
the path's gain at low frequency is set by the resistance alone.

Loop bench with one reference for four copies
---------------------------------------------

The otaloop bench fed the vcm pins of its four OTA copies through one shared 1 Mohm resistor. The plates
of the code 15 copies then moved the reference of the code 0 copies, and since every copy's test source
runs at once, each copy's measure held part of the others' responses. At tt the least margin was 68.9
degrees with the shared resistor and 80.6 degrees with a resistor for each copy (``signoff sim
signoff/ota.toml otaloop --corner tt``). Each copy now has its own.

Sampler bench over its CPU budget
---------------------------------

The first sampler bench ran its nine records at the lowpass bench's tolerances (reltol 1e-5, abstol 1e-14,
a largest step of 25 us). Each acquisition then took about 220 time points for its edges and the charge
sharing, so the kind that keeps its charge alone took 83 s at 250 S/s and 122 s at 1000 S/s at tt, and
the kind that resets to vss took about 360 points an acquisition even at reltol 1e-4. At reltol 1e-4 the whole bench took 12.5 CPU-minutes at tt, against a share of
about 7 in CI. The events set the count, not the edges: clock edges of 2 us in place of 20 ns, and a
weaker reset switch, changed it by 5% or less. The records now run at reltol 3e-4 and abstol 1e-13 with a largest step
of 100 us between acquisitions, and the bench takes 7.1 CPU-minutes at tt and at fast_hot. At tt the
harmonics of the held sequence of the kind that keeps its charge lie within 1.0 uV of runs at the lowpass
bench's tolerances at each rate, and its THD within 0.06 dB. At half level the harmonics other than the
third leave 2.9 to 3.1 uV in all on 50 mV, about 90 dB below the fundamental at full level. The third falls
by 16 dB rather than 18, which the bulk-driven pairs' partial cancellation accounts for, since it moves by
less than 0.6 uV against the tighter runs.

Plates of a resetting sampler left floating
-------------------------------------------

In the first resetting kinds the plates stayed on their target for 20 us after each conversion and then
floated until the next acquisition. With a reset switch of about 0.1 Mohm a plate reset to vss rose to
44 mV in the 3.9 ms before the next acquisition at 250 S/s and tt, charged by the leakage of the off
sampling gates from node y, and the lowest common mode of y moved by 8 mV. The plates now stay on their
target until 1 us before the next acquisition, as a converter's plates do between conversions.

Time step too small at a reset
------------------------------

The kind that resets to vss stopped at 1000 S/s and tt with 'timestep too small' at the start of a reset
100 us after an acquisition (12.22 ms or 16.22 ms), naming a node of the bias bank. It did so at reltol
1e-3, and at reltol 1e-4 or 3e-4 with abstol 1e-13, while at reltol 1e-4 and abstol 1e-14 it finished. In
the one failing run that was traced the step before the reset was 14 us, which the reset's breakpoint cut
to 2 ns. The plates now return 5 us after each acquisition, while the steps are still short, and that
record finishes at reltol 3e-4 and abstol 1e-13 at the three corners. The cause inside the solver was not
found, so a record that stops this way fails the bench, as any ngspice error does.

Planted pair fault refused by the model's fit
---------------------------------------------

With the input quad redrawn in 1 um fingers, the planted fault that exchanges the large and small devices
of one input pair raised the model's THD at 200 mVpp to -25.8 dB at tt and -26.7 dB at fast_hot, but at
slow_cold the prediction bench stopped: its fit of the OTA's output current missed the sweep by 0.101 pA in
rms against a bound of 0.1 pA. A bench that stops catches nothing, so the fault was missed. The misfit lay
at the ends of the differential input, along the output difference. An OTA that far off balance bends
more along its output difference than degree 24 follows, and degrees of 15 to 23 in the input changed the
misfit by less than 5%. The fit now tries degree 30 in the output difference where the first fit misses its
bounds, and refuses the sweep only when that misses as well. The faulted OTA then fits with 0.071 pA rms and
gives -25.1 dB at slow_cold (``signoff sim signoff/durabiquad.toml prediction --corner slow_cold`` on a copy
with the fault applied). The OTA as drawn fits at the first degrees at every corner, so none of its figures
moved.

A fit that passed a stepped sweep
---------------------------------

The retry of the previous note let a sweep that stepped through. With 2 pA more between the outputs at the
one level where outp - outn = 0.1 V, the tt sweep missed its bound at degree 24 (0.134 pA rms) and passed
at degree 30 (0.090 pA rms), and the model's THD at 200 mVpp and code 7 went from -63.99 to -59.40 dB. At
degree 24, 1 pA passed (0.090 pA rms) and moved THD to -62.97 dB. The cause is the judgement: on 33 equally
spaced levels a Chebyshev series of degree 24 to 30 passes near every level, a step included, and it was
judged only at the points it was fitted to.

Judging on levels left out showed that the equally spaced levels could not carry such a degree at all. Left
out, a level next to an end was predicted with a noise gain of about 2,800 at degree 24, so the clean sweep
missed it by 38 nA. On 33 Chebyshev-Lobatto levels the gain stays below 2.6, but those levels lie 39 mV apart
at the centre, where the common-mode loop's current bends most, and the centre level was missed by 0.64 pA
at tt and 1.5 pA at slow_cold. Cubic splines with 8 to 20 equal intervals followed that bend worse than the
series (0.08 to 2.7 pA rms at the points fitted). Along the input difference the misfit of a level left out
gathers over a band near 0.29 V at tt and in the planted fault's sweeps (up to 14.7 times the median level's
at slow_cold), which is the shape of the OTA rather than a step, and off the centre of the common-mode
ranges the loop carries correction currents of a nanoampere or more whose misfit hides a step.

The output difference is now swept on 41 Chebyshev-Lobatto levels, 31 mV apart at the centre, and fitted at
degree 28, with a retry at 34. Each fit is also judged at each level of both differences left out in turn,
and along the output difference at the centre of the common-mode ranges for a misfit concentrated at one
level. The drawn OTA and the planted fault then fit at degree 28 at every corner. A jump of 0.5 pA or more is
refused, and 0.25 pA passes and moves THD at tt by 0.24 dB. 49 levels, 26 mV apart at the centre, separated
a step from the OTA's own shape as well, but their sweeps cost about 20 CPU-seconds more each. The figures of
this note come from sweeps of the prediction bench (``signoff sim signoff/durabiquad.toml prediction``), on the
OTA of commit 49dc00d for the equally spaced levels and the first Chebyshev-Lobatto ones, and on the mirrored
OTA for the 41 levels, and from the model's record at the model's code on them, run by hand outside CI.

A longer time step that slowed the THD records
----------------------------------------------

The THD records were tried with a largest step of 100 us instead of 25 us. At slow_cold the full-level
record took 41 s against 66 s, but at tt it took 203 s against 77 s and at fast_hot 353 s, with a fifth as
many time points as at 25 us, each costing about 13 times as much. At reltol 1e-6 Newton's method did not
converge from the longer step's prediction, and the step was cut back again and again. At 50 us the thd
bench took 464 CPU-seconds for the three corners against 311 at 25 us, with floors up to 1.5 uV higher
(``signoff sim signoff/durabiquad.toml thd`` on the circuits of commit acef6e1, run by hand). The largest step
stays at 25 us, and the full-level record spans two periods instead of four.

A differential glitch under the solver's floor
----------------------------------------------

The codestep bench first held the differential voltages of x and y to a rest within 0.1 uV, then 1 uV,
before the code step, and failed at every corner. The solver itself lets them wander by up to 7 uV over 5 ms
at fast_hot at reltol 1e-5, and by 10 uV over 10 ms at 1e-6 even from a held operating point, as the THD
bench's floor of 5 to 6 uV shows. The glitch is now read over 1 ms after the step and printed with the wander
over 1 ms before it, and the differential rest is bounded at 10 uV, while the common modes and plates keep
their 0.1 mV bound.

Record times that did not rise
------------------------------

The codestep bench's record was refused at fast_hot for the step from 8 to 7, since two of its times were
equal. Just after an inverter's input edge ngspice takes steps of about 1 fs, which 12 significant digits of
a time of milliseconds do not tell apart. The record now takes the number of digits as an argument, and this
bench writes 15.

Input wells that did not couple as mirror images
------------------------------------------------

With no mismatch the filter with the extracted OTA rejected input common mode by only 68 dB at 60 Hz. Every
row of the input column drained to the left, and each routing channel listed its tracks in the order they
first appeared, so the inp track ran the whole column beside drainp while the inn track ran only its middle,
beside gate and drainn. The outer inp islands also faced bare substrate within the 8 um over which Magic
extracts side coupling, while the inner inn islands faced each other 2 um apart. The rows of the inn well now
drain to the right, so each channel holds one half, every column track runs 1 um past both of its ends, the
inn islands stand 8 um apart, and the gate tracks run outermost.

That raised the rejection only to 74 dB. The split tails are current sources, so the bulk-driven sources
follow the input common mode, and on the bus below the column source1p ran beside vdd and source1n beside
mirrorp_tap, about 37 fF each with nothing like it on their mirrors. The four source lines now run in an
order that is its own mirror, between the mirror taps and the mirror gates, all over one span, and the tails
are placed in the order XT1P, XT1N, XT2P, XT2N. A track that ended at the bottom island had also left 10 aF
between inp and drainn, and closing the bus group with the mirror taps alone moved 7.6 fF onto mirrorn, so
the group ends with mirrorp and mirrorn, on quiet nets. Every coupling of inp above 0.1 fF now equals its
mirror of inn within 0.4%, and the rejection is 106 to 110 dB (cm_rejection bench at the three corners).

Arrays above their law once drawn
---------------------------------

The first drawn arrays sat 3.1% above the law of the code at code 0 and 1.06% at code 15 (cap_x, tt). The
switch bank lay at the bottom, p and n TopMetal2 lines ran in the gaps between rows, the trim units were
spread with tracks between them, and p and n plate rows stood side by side 0.6 um apart, so every unit's edge
faced a plate of another net. The arrays were redrawn in quarters, with the switch bank between the halves,
each group's plates joined on TopMetal1 and the rows banded by side, which left 1.28% and 0.50%. Whole-unit
parts still sat 1.28% (cap_x) and 1.63% (cap_y) above the law at code 0 at tt, and 1.42% and 1.81% at
fast_hot. Capacitance that every code carries cannot be drawn away, so the floating parts of cap_x are drawn
48 fF and the fixed part of cap_y 109 fF smaller than their whole fractions of a unit.

Plates shorted across the array
-------------------------------

LVS of cap_x found p and n shorted. On the right half the p rows lie beyond the n rows, so the stubs that
reach them from above and from below met in the same column. The two stubs are now 4 um apart.

Switches without contacts
-------------------------

The kit's nMOS generator at 0.15 um wide and 0.13 um long put the source and drain Via1 too close to the
gate's (V1.b, M1.b). The arrays' switches and inverters are generated without source and drain vias, which
the script places beside the devices, and their Metal1 pads are widened to the minimum area.

Vias that Magic did not write
-----------------------------

Some nets of the arrays were open although DRC was clean. A via area smaller than Magic's border for its
type, 0.5 um a side for TopVia2, writes no cut. The arrays now paint TopVia2 areas of 2 um and TopVia1 areas
of 1 um.

A procedure that replaced a Magic command
-----------------------------------------

The bias bank's script stopped with "wrong # args" and wrote an almost empty cell, since a procedure named
``units`` replaced Magic's own command of that name. It is named ``halves`` now.

Outputs shorted to vss at the top
---------------------------------

LVS of the first whole macro found outp, outn and vss shorted. The top placed the arrays at fixed
coordinates, and cap_y had grown by 20 um since, so the TopMetal2 stubs of its p and n pins ran from the
pins, now inside the channel, across the vss shields and the lines of node x. The top now reads each leaf's
drawn size and places the arrays with their upper edges just below the channel, and the columns of their
pins in the gaps beside them.

Route capacitances below zero
-----------------------------

The first route capacitances came from Magic's hierarchical extraction of the top, whose own netlist holds
what its wiring adds. It took 16.5 minutes on one core, and gave node x -55 fF to ground once the arrays
were placed, since Magic takes the capacitance of a leaf's shapes that a route covers back at the top as a
negative capacitor. The routes are now the flat extraction of the macro less each leaf's own extraction,
net by net, as signoff makes both, in about two minutes.

A solver floor from many small capacitors
-----------------------------------------

The first whole run with the arrays drawn as units refused the THD record at slow_cold, since the harmonics
did not fall with the drive (a floor of 23.5 uV against 49 uV of distortion), and at tt and fast_hot the
floor stood at 18 to 20 uV against 5 uV before. The arrays' schematic alone did the same (18.7 uV at tt), and
the old one with a device for each part gave 4.6 uV. Each cap_cmim of the kit has 55 mohm in series, and with
about a hundred of them the solution at each step carries that much more noise. A tighter vntol or reltol was
more than three times slower and a larger pivrel changed nothing. The benches now join the parallel units of
each subcircuit into one device of their summed area and perimeter before they simulate (benches/spice.py),
which keeps the capacitance and, since the kit's mismatch falls with the square root of the area, the spread
of the sum. With it the floor is 3.9 uV at tt on the schematic and 5.2 uV at slow_cold on the extracted arrays
(thd bench).

An open trim pin kicked up by vcm
---------------------------------

The first whole run with the arrays drawn failed the power-up bench at fast_hot: the open pin trim0 stood at
0.42 V after 0.5 ms and rose to 0.57 V by 20 ms, with 1.4 to 2.7 uA from the supply. The bench holds the
reference at 0.5 V from the start while the supply ramps, so vcm rises within 50 us, before the keepers have
a supply. In each array's switch bank the row of trim0 ran beside the row of vcm, 7.2 fF over the bank, and
no other pin's row did, so only trim0 was pushed past its inverters' threshold, where its keeper is off. A
band space now parts the two rows (2.3 fF), and the pin stays at 0.05 mV. The same run's power-up record at
slow_cold stopped on a time step too small at 43 us, in the input wells' junctions, since the 20 us largest
step crossed the 100 us ramp in five steps. The ramps now have a corner every 5 us.
