import itertools

import numpy

from . import measure, spice

INPUT_HALF = 0.2
INPUT_STEP = 0.005
# The output levels are the Chebyshev-Lobatto points of their range, so that the model's fit of degree 28
# there can predict any one level from the others (on equally spaced levels the ends are lost to Runge's
# oscillation), and 41 of them put 31 mV between levels at the centre, where the common-mode loop's current
# bends most.
OUTPUT_HALVES = -0.2 * numpy.cos(numpy.pi * numpy.arange(41) / 40)
INPUT_COMMON_OFFSETS = (-0.02, 0.0, 0.02)
OUTPUT_COMMON_OFFSETS = (-0.02, -0.01, 0.0, 0.01, 0.02)
BIAS_TOLERANCE = 0.1
NOISE_RESISTANCE = 1e3

# The points scatter about a smooth fit by about 0.03 pA rms at every tolerance tried, an eighth of the OTA's
# third-harmonic current at typical, because the device models' own arithmetic sets it. Tighter abstol
# only made the solver fall back on gmin and source stepping, while at 1e-13 every point of the three
# corners converges without one.
SWEEP_OPTIONS = "reltol=1e-4 abstol=1e-13 vntol=1e-9"

TABLE_NAMES = "inp inn outp outn outp_current outn_current inp_current inn_current"


def circuit(setup, held_outputs=True):
    """One OTA fed by the bias bank, its common-mode loop closed on its outputs, every terminal forced by a source.

    The input and output pairs are each a common-mode source with a half-difference source on the positive side
    and a mirror of it on the negative side, so one source sweeps the difference. The bank's other outputs sink
    their current from the supply. Without held_outputs, each output goes to vcm through a noiseless resistor.
    """
    if held_outputs:
        outputs = [f"voutput_common output_common 0 {setup.vcm:.6g}", "voutput_half outp output_common 0 ac 0",
                   "eoutput_mirror outn output_common output_common outp 1"]
    else:
        outputs = [f"routput_p outp vcm {NOISE_RESISTANCE:g} noisy=0", f"routput_n outn vcm {NOISE_RESISTANCE:g} noisy=0"]
    return "\n".join([
        "xbias ibias ib_meter vdd vdd vdd vdd 0 bias",
        "vmeter ib_meter ib 0",
        "xota inp inn outp outn outp outn vcm ib vdd 0 ota",
        "",
        f"vsupply vdd 0 {setup.supply:.6g}",
        f"vreference vcm 0 {setup.vcm:.6g}",
        f"ibias vdd ibias {spice.bias_current(setup.temperature):.6e}",
        "",
        "* inputs",
        f"vinput_common input_common 0 {setup.vcm:.6g}",
        "vinput_half inp input_common 0 ac 0.5",
        "einput_mirror inn input_common input_common inp 1",
        "",
        "* outputs",
        *outputs,
    ])


def grid():
    """(output half-difference, output common offset, input common offset) of each pair of input sweeps, in an
    order where each differs from the last in one value by one step."""
    order = []
    for index, half in enumerate(OUTPUT_HALVES):
        commons = list(itertools.product(OUTPUT_COMMON_OFFSETS, INPUT_COMMON_OFFSETS))
        if index % 2:
            commons.reverse()
        order += [(half, output, input) for output, input in commons]
    return order


def sweep(setup, name="sweep"):
    """Write NAME.txt, the OTA's four currents over the grid at the run's corner, and return its path."""
    circuit_text = circuit(setup)
    start = spice.nodeset(setup, circuit_text, name)
    vectors = "v(inp) v(inn) v(outp) v(outn) i(voutput_half) i(eoutput_mirror) i(vinput_half) i(einput_mirror) i(vmeter)"
    control, outputs = [], []
    for number, (half, output, input) in enumerate(grid()):
        control += [f"alter voutput_half dc = {half:.9g}", f"alter voutput_common dc = {setup.vcm + output:.9g}",
                    f"alter vinput_common dc = {setup.vcm + input:.9g}"]
        for direction, sign in (("up", 1), ("down", -1)):
            output_name = f"{name}_{number:03d}_{direction}.txt"
            control += [f"dc vinput_half 0 {sign * INPUT_HALF:.9g} {sign * INPUT_STEP:.9g}", f"wrdata {output_name} {vectors}",
                        "destroy all"]
            outputs.append(output_name)
    text = spice.deck(setup, f"dc sweeps of one ota of {setup}", circuit_text, setup.temperature, control, SWEEP_OPTIONS, [start])
    spice.run(setup.folder, name, text, setup.temperature, outputs)

    rows = []
    expected = spice.bias_current(setup.temperature)
    for output_name in outputs:
        columns = measure.read_wrdata(setup.folder / output_name, falling=output_name.endswith("_down.txt"))
        bias = -measure.column(columns, "i(vmeter)")
        if numpy.any(numpy.abs(bias / expected - 1) > BIAS_TOLERANCE):
            raise spice.SimulationError(f"the OTA's bias current in {output_name} runs from {bias.min():.4g} A to {bias.max():.4g} A, "
                                        f"not within {100 * BIAS_TOLERANCE:g}% of {expected:.4g} A, so the sweep is on a false solution")
        rows.append(numpy.stack([
            measure.column(columns, "v(inp)"), measure.column(columns, "v(inn)"),
            measure.column(columns, "v(outp)"), measure.column(columns, "v(outn)"),
            measure.column(columns, "i(voutput_half)"), measure.column(columns, "i(eoutput_mirror)"),
            -measure.column(columns, "i(vinput_half)"), -measure.column(columns, "i(einput_mirror)"),
        ], axis=1))
    path = setup.folder / f"{name}.txt"
    comment = (f"# dc sweeps of one ota of {setup}, {setup.supply:g} V, {setup.temperature:g} C, written by benches/characterise.py\n"
               "# output currents flow from the OTA into the nodes, input currents from the nodes into its wells\n")
    numpy.savetxt(path, numpy.concatenate(rows), fmt="%.12e", header=TABLE_NAMES, comments="")
    path.write_text(comment + path.read_text())
    return path


def noise(setup, name="ota_noise"):
    """Write NAME.txt, the OTA's differential output noise current density (outp - outn) with both outputs held at
    vcm through noiseless resistors and the inputs at vcm, and return its path."""
    circuit_text = circuit(setup, held_outputs=False)
    start = spice.nodeset(setup, circuit_text, name)
    control = ["op", "noise v(outp,outn) vinput_half dec 20 0.5 300", "setplot noise1", f"wrdata {name}_volts.txt onoise_spectrum"]
    text = spice.deck(setup, f"output noise of one ota of {setup}", circuit_text, setup.temperature, control, extra=[start])
    spice.run(setup.folder, name, text, setup.temperature, [f"{name}_volts.txt"])

    columns = measure.read_wrdata(setup.folder / f"{name}_volts.txt")
    frequency = measure.column(columns, "frequency").real
    density = numpy.abs(measure.column(columns, "onoise_spectrum")) / NOISE_RESISTANCE
    path = setup.folder / f"{name}.txt"
    comment = f"# differential output noise current of one ota of {setup}, written by benches/characterise.py\n"
    numpy.savetxt(path, numpy.stack([frequency, density], axis=1), fmt="%.9e", header="frequency current_density", comments="")
    path.write_text(comment + path.read_text())
    return path


def admittance(setup, name="ota_admittance"):
    """Write NAME.txt, the OTA's four terminal currents per volt of a differential input and of a differential
    output, from 1 Hz to 10 kHz at rest, and return its path."""
    circuit_text = circuit(setup)
    start = spice.nodeset(setup, circuit_text, name)
    vectors = "i(voutput_half) i(eoutput_mirror) i(vinput_half) i(einput_mirror)"
    control = ["op", "ac dec 20 1 10k", f"wrdata {name}_input.txt {vectors}", "alter vinput_half ac = 0",
               "alter voutput_half ac = 0.5", "ac dec 20 1 10k", f"wrdata {name}_output.txt {vectors}"]
    text = spice.deck(setup, f"admittance of one ota of {setup}", circuit_text, setup.temperature, control, extra=[start])
    spice.run(setup.folder, name, text, setup.temperature, [f"{name}_input.txt", f"{name}_output.txt"])

    # Each drive is 0.5 V on the positive side mirrored on the negative one, 1 V differential.
    table = []
    for drive in ("input", "output"):
        columns = measure.read_wrdata(setup.folder / f"{name}_{drive}.txt")
        frequency = measure.column(columns, "frequency").real
        currents = [measure.column(columns, "i(voutput_half)"), measure.column(columns, "i(eoutput_mirror)"),
                    -measure.column(columns, "i(vinput_half)"), -measure.column(columns, "i(einput_mirror)")]
        table += [value for current in currents for value in (current.real, current.imag)]
    path = setup.folder / f"{name}.txt"
    names = [f"{drive}_{terminal}_{part}" for drive in ("input", "output") for terminal in ("outp", "outn", "inp", "inn")
             for part in ("real", "imaginary")]
    comment = (f"# currents of one ota of {setup} per volt of differential drive at its inputs or outputs, written by "
               "benches/characterise.py\n")
    numpy.savetxt(path, numpy.stack([frequency, *table], axis=1), fmt="%.9e", header=" ".join(["frequency", *names]), comments="")
    path.write_text(comment + path.read_text())
    return path
