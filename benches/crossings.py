import argparse
import math
import concurrent.futures
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

from . import headroom, measure, spice, trim

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ("ota", "bias", "cap_x", "cap_y")
OTAS = ("xota_in", "xota_fb", "xota_fwd", "xota_q")
CURRENT = "@n.xfilter.xcore.{ota}.{device}.nsg13_lv_nmos[ids]"
SIGNAL_HZ = 20.0
SWING = 0.2
SETTLING = 20e-3


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    resistor: str
    capacitor: str
    supply: float
    temperature: float
    codes: tuple = ()


# The three corners of the specification are signoff's. These are the combinations beyond them.
CROSSINGS = [
    Crossing("ff_low_supply_hot", "ff", "bcs", "bcs", 0.9, 70),
    Crossing("ss_high_supply_cold", "ss", "wcs", "wcs", 1.1, 0),
    Crossing("ff_cold", "ff", "bcs", "bcs", 1.1, 0),
    Crossing("ss_hot", "ss", "wcs", "wcs", 0.9, 70),
    Crossing("ss_fast_passives", "ss", "bcs", "bcs", 0.9, 0),
    Crossing("ff_slow_passives", "ff", "wcs", "wcs", 1.1, 70),
    Crossing("tt_hot_codes", "tt", "typ", "typ", 1.0, 70, (0, 15)),
    Crossing("ff_hot_codes", "ff", "bcs", "bcs", 1.1, 70, (0, 15)),
]


def header(crossing, folder):
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{crossing.process}",
             f".lib {MODELS}/cornerRES.lib res_{crossing.resistor}",
             f".lib {MODELS}/cornerCAP.lib cap_{crossing.capacitor}",
             f".lib {MODELS}/cornerDIO.lib dio_{crossing.process if crossing.process in ('ss', 'ff') else 'tt'}",
             f".temp {crossing.temperature:g}",
             f".param vdd={crossing.supply:g}",
             ".param vcm=0.5"]
    path = folder / "header.spice"
    path.write_text(os.path.expandvars("\n".join(lines)) + "\n")
    return path


def netlist(root, folder):
    path = folder / "cells.spice"
    path.write_text("".join((root / "cells" / f"{cell}.spice").read_text() + "\n" for cell in CELLS))
    return path


def setup_of(crossing, root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    return spice.Setup(corner=crossing.name, process=crossing.process, supply=crossing.supply,
                       temperature=crossing.temperature, vcm=0.5, seed="", header=header(crossing, folder),
                       netlist=netlist(root, folder), folder=folder, root=root)


def balance(setup, code):
    """Operating point at the held code: each OTA's share f of common-mode tail current on the vcm side, and the
    common mode of x and y. The shares come from device currents, so this runs on the schematic only."""
    names = {ota: {device: CURRENT.format(ota=ota, device=device) for device in ("xcvp", "xcvn", "xcsp", "xcsn")} for ota in OTAS}
    printed = " ".join(name for devices in names.values() for name in devices.values())
    control = ["op", f"print {printed}", "print v(xfilter.xp) v(xfilter.xn) v(outp) v(outn)"]
    text = spice.deck(setup, f"operating point of {setup} at code {code}",
                      spice.circuit(setup.vcm, code, setup.supply, setup.temperature), setup.temperature, control)
    log = spice.run(setup.folder, "balance", text, setup.temperature, [])
    values = {name.lower(): float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE)}

    def value(name):
        if name.lower() not in values:
            raise spice.SimulationError(f"the operating point printed no {name}; see balance.log")
        return values[name.lower()]

    shares = {}
    for ota, devices in names.items():
        reference = abs(value(devices["xcvp"])) + abs(value(devices["xcvn"]))
        sense = abs(value(devices["xcsp"])) + abs(value(devices["xcsn"]))
        shares[ota] = reference / (reference + sense)
    common = {"x": (value("v(xfilter.xp)") + value("v(xfilter.xn)")) / 2, "y": (value("v(outp)") + value("v(outn)")) / 2}
    return shares, common


def deck_bench(setup, deck, post):
    """A plain deck of the project, run as signoff runs it: the header and the cells first, parameters set."""
    body = (setup.root / deck).read_text().splitlines()[1:]
    body = [line for line in body if not re.match(r"\.include\s+cells/", line, re.IGNORECASE)]
    text = "\n".join([f"* {deck} at {setup}", f'.include "{setup.header}"', *(f'.include "{path}"' for path in setup.cells),
                      *body, ""])
    name = Path(deck).stem
    spice.run(setup.folder, name, text, setup.temperature, [f"{name}.txt"])
    done = subprocess.run([sys.executable, "-m", post], cwd=setup.root, env=os.environ | {"SIGNOFF_DIR": str(setup.folder)},
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"{post} failed: {done.stderr.strip() or done.stdout.strip()}")
    return [float(value) for value in re.findall(r"^pm_(?:open_)?deg = (\S+)$", done.stdout, re.MULTILINE)]


def startup(setup):
    environment = os.environ | {"SIGNOFF_CORNER": setup.corner, "SIGNOFF_PROCESS": setup.process,
                                "SIGNOFF_VDD": f"{setup.supply:g}", "SIGNOFF_TEMP": f"{setup.temperature:g}",
                                "SIGNOFF_VCM": f"{setup.vcm:g}", "SIGNOFF_HEADER": str(setup.header),
                                "SIGNOFF_NETLIST": str(setup.netlist), "SIGNOFF_DIR": str(setup.folder)}
    done = subprocess.run([sys.executable, "-m", "benches.startup"], cwd=setup.root, env=environment,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(done.stderr.strip() or done.stdout.strip())
    settle = [float(value) for value in re.findall(r"^settle_ms = (\S+)$", done.stdout, re.MULTILINE)]
    common = [float(value) for value in re.findall(r"^cm_error_mv = (\S+)$", done.stdout, re.MULTILINE)]
    return max(settle), max(common)


def run(crossing, root, folder):
    """Every figure of one crossing, as lines of text. A figure that fails is reported as such."""
    setup = setup_of(crossing, root, folder)
    lines = [f"{crossing.name}: {crossing.process}, res {crossing.resistor}, cap {crossing.capacitor}, "
             f"{crossing.supply:g} V, {crossing.temperature:g} C"]

    def attempt(label, work):
        try:
            lines.append(f"  {label}: {work()}")
        except (spice.SimulationError, measure.MeasurementError, trim.SearchError, OSError) as error:
            lines.append(f"  {label}: FAILED, {error}")

    # Where the trim search fails, the later benches run at the middle code and say so through the trim line.
    code = 8
    response = None

    def held():
        nonlocal code, response
        code = trim.choose_code(setup)
        response = spice.ac_response(setup, code, setup.supply, setup.temperature, "held_code")
        return f"code {code}, f3db {measure.f3db(*response):.1f} Hz"

    attempt("trim", held)
    for fixed in crossing.codes:
        def at_code(fixed=fixed):
            found = []
            for temperature in (27.0, crossing.temperature):
                frequency, response = spice.ac_response(setup, fixed, setup.supply, temperature, f"code{fixed}_{temperature:g}")
                found.append(f"{measure.f3db(frequency, response):.1f} Hz at {temperature:g} C "
                             f"(gain at 20 Hz {20 * math.log10(measure.gain_at(frequency, response, 20)):.3f} dB)")
            return ", ".join(found)
        attempt(f"code {fixed}", at_code)

    def shares():
        found, common = balance(setup, code)
        worst = max(abs(2 * value - 1) for value in found.values())
        return (", ".join(f"{ota[5:]} f={value:.3f}" for ota, value in found.items())
                + f", worst |2f-1| {worst:.3f}, common mode x {1e3 * common['x']:.1f} mV, y {1e3 * common['y']:.1f} mV")

    attempt("balance", shares)

    def margins():
        frequency, gain = response or spice.ac_response(setup, code, setup.supply, setup.temperature, "held_code")
        amplitude = SWING / 2 / measure.gain_at(frequency, gain, SIGNAL_HZ)
        devices = headroom.cell_devices(root, spice.circuit(setup.vcm, code, setup.supply, setup.temperature))
        time, traces = spice.record(setup, code, [spice.Tone(SIGNAL_HZ, amplitude)], SETTLING + 1 / SIGNAL_HZ,
                                    "full_swing", "method=gear reltol=1e-4", headroom.probes(devices))
        kept = {node: trace[time >= SETTLING] for node, trace in traces.items()}
        ratio, lowest = headroom.headroom(devices, kept, setup.temperature)
        forward, most = headroom.forward_voltage(devices, kept)
        return (f"least VDS {ratio:.2f} times 4 kT/q ({lowest}), largest source over well {1e3 * forward:.1f} mV "
                f"({most}), over one period of 200 mVpp at 20 Hz")

    attempt("headroom", margins)
    attempt("cmloop", lambda: "phase margin " + ", ".join(f"{value:.1f}" for value in deck_bench(setup, "benches/cmloop.sp", "benches.loop")) + " deg")
    attempt("otaloop", lambda: "phase margin " + ", ".join(f"{value:.1f}" for value in deck_bench(setup, "benches/otaloop.sp", "benches.otaloop")) + " deg")
    attempt("startup", lambda: "worst settling {:.2f} ms, worst final common-mode error {:.2f} mV".format(*startup(setup)))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="the shortest benches at the crossings of the specification's ranges")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    arguments = parser.parse_args()
    root = Path.cwd()
    out = Path(arguments.out).resolve()
    with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(run, crossing, root, out / crossing.name) for crossing in CROSSINGS]
        reports = [future.result() for future in futures]
    text = "\n".join(reports) + "\n"
    (out / "crossings.txt").write_text(text)
    print(text, end="")
    if "FAILED" in text:
        sys.exit("crossings: at least one bench failed to run; see above")


if __name__ == "__main__":
    main()
