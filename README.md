# durabiquad

durabiquad is a fully differential second-order Butterworth gm-C low-pass filter with a 150 Hz cut-off, for
the anti-alias stage of a wearable ECG chip in IHP SG13G2. It runs from 0.9 to 1.1 V over 0 to 70 C on
well under 1.5 uA, takes a 10 nA PTAT bias current and a 0.5 V common-mode reference, and drives the 2 pF
sampling capacitor of an ADC. Its cut-off is trimmed by a 4-bit code on pins.

Each of the four transconductors is the same nanowatt OTA. Its input is a pair of cross-coupled,
bulk-driven pMOS pairs of unequal width whose third-order terms cancel, with rhigh source degeneration,
self-cascode current-mirror loads and a differential-difference common-mode loop that holds each output
at 0.5 V. The devices of each input sit in an n-well of their own.

```
             C1 (node x)                  C2 (node y, with 2 pF ADC per side)
 inp,inn --[ota_in]--+---------------+--[ota_fwd]--+--------------+--> outp,outn
 10 kohm    (+gm)    |               |   (+gm)     |              |
 from 0.5 V          |   [ota_fb] <--+-------------+   [ota_q] <--+
                     +---(-gm)  inputs from y      +---(-gm)  inputs from y

 ibias --> [bias] --> four 10 nA currents, one to each OTA
```

With equal Gm on both nodes the response is H(s) = Gm^2 / (s^2 C1 C2 + s C1 Gm + Gm^2), and C1 = 2 C2
makes it Butterworth. Gm is 21 nS and C2 is 16 pF per side. The capacitance of both nodes is
C(code) = (0.75 + code/30) Cnom, so the code moves the cut-off by plus and minus 25%.

## Results

The table gives the figures of the filter on the schematic (transistors of the kit, with estimated wire
loads), from the named runs of the sign-off command. No block is drawn yet, so no figure is extracted and
none comes from the model. A whole `signoff run signoff/durabiquad.toml` from `make test` on a fresh clone gave
the same figures, in 13 minutes on 8 cores, and ended in SIGNOFF OPEN.

| Figure | Specification | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| THD, 200 mVpp differential at 20 Hz | at most -46 dB | -76.3 dB | -58.2 dB | -65.9 dB | `signoff sim signoff/durabiquad.toml thd --corner tt`, then `--corner slow_cold,fast_hot --samples 0` |
| THD, 10 mismatch samples at tt | at most -46 dB | -65.3 to -77.2 dB in 9 samples, one without a figure | | | `signoff sim signoff/durabiquad.toml thd --corner tt` |
| -3 dB frequency, held code, 0.9 to 1.1 V, 0 to 70 C | 135 to 165 Hz | 147.1 to 148.6 Hz (code 9) | 148.7 to 150.8 Hz (code 6) | 145.6 to 153.1 Hz (code 12) | `signoff sim signoff/durabiquad.toml trim --corner tt,slow_cold,fast_hot` |
| Output noise, 1 to 150 Hz | at most 300 uVrms | 182 uVrms | 172 uVrms | 201 uVrms | `signoff sim signoff/durabiquad.toml noise cmloop --corner tt,slow_cold,fast_hot` |
| Supply current with the bias branch | at most 1.5 uA at tt | 0.182 uA | | | `signoff sim signoff/durabiquad.toml idd --corner tt` |
| Output offset, mean and 3 sigma over 30 seeds | within 30 mV | -14.5 to 12.9 mV | | | `signoff sim signoff/durabiquad.toml offset --corner tt` |
| Common-mode loop phase margin, both nodes, codes 0 and 15 | at least 55 deg | 88.1 deg | 89.2 deg | 87.8 deg | `signoff sim signoff/durabiquad.toml cmloop --corner tt,slow_cold,fast_hot` |
| 1.5 kHz attenuation against 20 Hz | at least 34 dB | 43.9 dB | 43.7 dB | 43.4 dB | `signoff sim signoff/durabiquad.toml lowpass --corner tt`, then `--corner slow_cold,fast_hot` |
| Passband gain at 20 Hz | within 0.5 dB | -0.015 dB | -0.072 dB | -0.140 dB | as above |
| Start-up, worst of six starts | at most 10 ms | 11.4 ms | 22.0 ms | 7.95 ms | `signoff sim signoff/durabiquad.toml startup --corner slow_cold,tt,fast_hot` |
| Final common mode of x and y from vcm, worst start | at most 25 mV | 1.8 mV | 15.3 mV | 10.0 mV | as above |

Start-up is missed at tt and slow_cold, and one mismatch sample of THD gives no figure. Both stand in
`signoff/pending` with their reasons, together with every part that is not built yet: the drawn OTA, the
model, the planted faults, the crossings and the datasheet. The last row is the project's own, so that a
filter which settles at the wrong common mode cannot pass start-up.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.1 V, ground |
| inp, inn | input | differential input at 0.5 V common mode, driven through 10 kohm each |
| outp, outn | output | differential output at 0.5 V common mode, 2 pF to vss on each side |
| vcm | input | 0.5 V common-mode reference, high impedance |
| ibias | input | PTAT bias current, 10 nA at 27 C, sourced into the pin |
| trim3 to trim0 | input | cut-off trim code, static CMOS levels, trim3 most significant |

## Files

| Path | Contents |
|---|---|
| cells/ota.spice | the OTA with its common-mode loop and bias diodes |
| cells/bias.spice | mirror bank from ibias to the four OTA currents |
| cells/cap_x.spice, cells/cap_y.spice | integrating capacitors with the trim array |
| cells/durabiquad.spice | the filter, and its estimated wire loads in a subcircuit of their own |
| benches/ | the benches that print the figures, and the measurement code they share |
| signoff/ | the sign-off configuration, the specification's limits and the list of open items |
| doc/design_review.rst | the review of the plan and what covers each finding |
| doc/failures.rst | design failures met so far, with cause and fix |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| IHP SG13G2 kit under `PDK_ROOT` | device models (sg13_lv_nmos, sg13_lv_pmos, rhigh, cap_cmim) |
| Python 3.11 with numpy, scipy, pytest and matplotlib | benches, measurement code and tests |
| GNU make | the two commands below |
| `signoff` | the project's sign-off, which runs every bench at every corner and judges each figure |

Only a run of `signoff` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list in `signoff/pending`.

## Use

`make` installs the Python packages where they are missing, runs the filter at typical and prints the
chosen trim code, the -3 dB frequency and the response. `make test` runs the unit tests with pytest and
then `signoff run` on every configuration in `signoff/`. The continuous integration script `.ci/run` runs
`make test` and prints `signoff/pending`.
