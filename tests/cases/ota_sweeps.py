import numpy

REFERENCE = 0.5
DIFFERENTIAL = numpy.linspace(-0.3, 0.3, 13)
INPUT_COMMON = (-0.02, 0.0, 0.02)
OUTPUT_DIFFERENTIAL = numpy.linspace(-0.2, 0.2, 3)
OUTPUT_COMMON = numpy.linspace(-0.02, 0.02, 3)
TRANSCONDUCTANCE = 20e-9
CUBIC = -0.05e-6
COMMON_CONDUCTANCE = 100e-9
NAMES = "inp inn outp outn outp_current outn_current inp_current inn_current"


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


if __name__ == "__main__":
    for name, cubic in (("cubic_ota.txt", CUBIC), ("linear_ota.txt", 0.0)):
        with open(name, "w") as file:
            file.write(f"# written by tests/cases/ota_sweeps.py: outp - outn = {TRANSCONDUCTANCE:g} d + {cubic:g} d^3\n")
            numpy.savetxt(file, table(cubic), fmt="%.12e", header=NAMES, comments="")
