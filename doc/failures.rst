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

The rail device of each nMOS self-cascode load should keep a drain-source voltage of 4 kT/q, 103 mV at
27 C, so that it is saturated. In the operating point of the filter at tt (lowpass bench at 27 C) the diode
side sits at 89 mV and the copies at 116 to 118 mV. The copies therefore carry about 2% more current than
the diode. The error is the same on both sides, so it moves the common mode, which the loop corrects, and
not the offset, but it also lowers the output resistance of the loads. The cause is the W/L ratio of 50
between the upper and the rail device, which is too small at this current. This is still open: the ratio
is to be raised and checked at the slow and cold corner.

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

Measured against the operating-point state, the starts from a rail at code 15 take 11.4 ms at tt and
22.0 ms at slow_cold (the low start), against the limit of 10 ms. In the records of that run the common
mode of node x first slews, at about 45 mV/ms at tt and 21 mV/ms at slow_cold, and then settles with a
time constant of 1.4 ms at tt and 2.1 ms at slow_cold. Both are set by the common-mode loop, whose output
devices carry only 15% of the output current at balance and 30% at most, and code 15 gives the node its
largest grounded capacitance. In weak inversion the loop's transconductance follows its current at
balance, so the sense pairs cannot raise it alone. This is the first recorded attempt at the row and it is
still open. The fix under study is a larger current from the loop's output devices while the common mode
is far from vcm, without raising their share at balance.

Half-amplitude check in one mismatch sample
-------------------------------------------

In sample 9 of the mismatch run at tt the second harmonic, which mismatch brings in, fell from -74.2 dB to
-79.0 dB between full and half swing, and the third from -77.4 dB to -86.5 dB. THD therefore fell by
4.8 dB, less than the 5 dB that the thd bench asks before it trusts the result, and the sample gives no
figure. Both harmonics do fall with the level, so this is not a numerical floor, but the check stands as
the plan gives it. A second harmonic can fall by at most 6 dB per halving, which leaves the check little
room where mismatch makes it dominant. The row stays open.
