import sys

import numpy

NAMES = "inp inn outp outn outp_current outn_current inp_current inn_current"
STEP_AT = 0.1
JUMP = 2e-12


def read(path):
    lines = [line for line in open(path) if line.strip() and not line.startswith("#")]
    return numpy.loadtxt(lines[1:])


def write(path, rows, comment):
    with open(path, "w") as file:
        file.write("".join(f"# {line}\n" for line in comment))
        file.write(NAMES + "\n")
        for row in rows:
            file.write(" ".join([*(f"{value:.12g}" for value in row[:4]), *(f"{value:.7e}" for value in row[4:])]) + "\n")


def stepped(rows, level=STEP_AT, jump=JUMP):
    """The rows with jump added to the difference of the output currents at the output level nearest level."""
    difference = numpy.round(rows[:, 2] - rows[:, 3], 9)
    nearest = difference[numpy.argmin(numpy.abs(difference - level))]
    rows = rows.copy()
    at = difference == nearest
    rows[at, 4] += jump / 2
    rows[at, 5] -= jump / 2
    return rows, nearest


# The equally spaced sweep comes from a run of the prediction bench at tt on the OTA of commit 49dc00d, the
# other from a run at tt on the mirrored OTA with the output levels as benches/characterise.py now sets them.
if __name__ == "__main__":
    equal, lobatto = sys.argv[1:3]
    rows, nearest = stepped(read(equal))
    write("stepped_equal_sweep.txt", rows, [
        "written by tests/cases/stepped_sweeps.py: the tt sweep of one extracted OTA on 33 equally spaced output levels,",
        f"with {JUMP:g} A more in outp_current - outn_current at outp - outn = {nearest:g} V"])
    write("lobatto_sweep.txt", read(lobatto), [
        "written by tests/cases/stepped_sweeps.py: the tt sweep of one extracted OTA on 41 Chebyshev-Lobatto output",
        "levels"])
