import os
import sys
from pathlib import Path

from . import measure

LOOPS = [("x", 0, "xpx0", "xnx0", "sensepx0", "sensenx0"), ("x", 15, "xpx15", "xnx15", "sensepx15", "sensenx15"),
         ("y", 0, "outpy0", "outny0", "sensepy0", "senseny0"), ("y", 15, "outpy15", "outny15", "sensepy15", "senseny15")]


def margins(path):
    """Phase margin of each node's common-mode loop at each code, from the injection run's wrdata file."""
    columns = measure.read_wrdata(path)
    frequency = measure.column(columns, "frequency").real
    found = []
    for node, code, plus, minus, sense_plus, sense_minus in LOOPS:
        node_side = measure.column(columns, f"v({plus})") + measure.column(columns, f"v({minus})")
        sense_side = measure.column(columns, f"v({sense_plus})") + measure.column(columns, f"v({sense_minus})")
        found.append((node, code, measure.phase_margin(frequency, -node_side / sense_side)))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = margins(folder / "cmloop.txt")
    except measure.MeasurementError as error:
        sys.exit(f"cmloop bench failed: {error}")
    for node, code, margin in found:
        print(f"* node {node}, code {code}")
        print(f"pm_deg = {margin:.4g}")


if __name__ == "__main__":
    main()
