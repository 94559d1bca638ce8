import numpy

REFERENCE = 0.5
DIFFERENTIAL = numpy.linspace(-0.3, 0.3, 13)
INPUT_COMMON = (-0.02, 0.0, 0.02)
OUTPUT_DIFFERENTIAL = numpy.linspace(-0.2, 0.2, 5)
OUTPUT_COMMON = numpy.linspace(-0.02, 0.02, 3)
TRANSCONDUCTANCE = 20e-9
CUBIC = -0.05e-6
COMMON_CONDUCTANCE = 100e-9
NAMES = "inp inn outp outn outp_current outn_current inp_current inn_current"
LAG = 220e-6
LEAD = -25e-6
INPUT_CAPACITANCE = 0.4e-12
OUTPUT_CAPACITANCE = 0.15e-12


def table(cubic=CUBIC):
    """An OTA whose outp - outn is TRANSCONDUCTANCE d + cubic d^3 of its differential input d, with a linear
    common-mode loop on its outputs and no well current."""
    rows = []
    for difference in DIFFERENTIAL:
        for input_common in INPUT_COMMON:
            for output_difference in OUTPUT_DIFFERENTIAL:
                for output_common in OUTPUT_COMMON:
                    differential = TRANSCONDUCTANCE * difference + cubic * difference**3
                    common = -COMMON_CONDUCTANCE * output_common
                    rows.append([REFERENCE + input_common + difference / 2, REFERENCE + input_common - difference / 2,
                                 REFERENCE + output_common + output_difference / 2, REFERENCE + output_common - output_difference / 2,
                                 common + differential / 2, common - differential / 2, 0.0, 0.0])
    return numpy.array(rows)


def admittance():
    """Terminal currents per volt of differential drive of an OTA with a known lag, lead and terminal capacitances,
    laid out as benches/characterise.py writes them."""
    frequency = numpy.geomspace(1, 1e4, 81)
    s = 2j * numpy.pi * frequency
    transconductance = TRANSCONDUCTANCE * (1 + s * LEAD) / (1 + s * LAG)
    drives = {
        "input": [transconductance / 2, -transconductance / 2, s * INPUT_CAPACITANCE / 2, -s * INPUT_CAPACITANCE / 2],
        "output": [-s * OUTPUT_CAPACITANCE / 2, s * OUTPUT_CAPACITANCE / 2, 0 * s, 0 * s],
    }
    names, columns = ["frequency"], [frequency]
    for drive, currents in drives.items():
        for terminal, current in zip(("outp", "outn", "inp", "inn"), currents):
            names += [f"{drive}_{terminal}_real", f"{drive}_{terminal}_imaginary"]
            columns += [current.real, current.imag]
    return names, numpy.stack(columns, axis=1)


if __name__ == "__main__":
    for name, cubic in (("cubic_ota.txt", CUBIC), ("linear_ota.txt", 0.0)):
        with open(name, "w") as file:
            file.write(f"# written by tests/cases/ota_sweeps.py: outp - outn = {TRANSCONDUCTANCE:g} d + {cubic:g} d^3\n")
            numpy.savetxt(file, table(cubic), fmt="%.12e", header=NAMES, comments="")
    names, columns = admittance()
    with open("ota_admittance.txt", "w") as file:
        file.write(f"# written by tests/cases/ota_sweeps.py: lag {LAG:g} s, lead {LEAD:g} s, {INPUT_CAPACITANCE:g} F in, "
                   f"{OUTPUT_CAPACITANCE:g} F out\n")
        numpy.savetxt(file, columns, fmt="%.12e", header=" ".join(names), comments="")
