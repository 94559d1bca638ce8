import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import measure

INPUT_RESISTANCE = "10k"
LOAD_CAPACITANCE = "2p"
REFERENCE_RESISTANCE = "1meg"
TRIM_RESISTANCE = "10k"
BIAS_CURRENT = 10e-9
BIAS_KELVIN = 300.15
MAX_STEP = "25u"
TRANSIENT_OPTIONS = "reltol=1e-5 abstol=1e-14 vntol=1e-9 chgtol=1e-18 method=gear"
LOADED = "durabiquad_loaded"
WELL_NETS = ("inp", "inn", "outp", "outn", "xp", "xn", "vss")

ERRORS = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|transient op (started|failed)|is not a valid .* line|^\s*undefined parameter|unable to open|couldn't be loaded|"
    r"too (few|many) parameters for subcircuit|source stepping failed|unknown subckt|"
    r"could not find (a )?(valid )?model|^\s*warning: ((upper|lower) limit|ic on non-existent)|^\s*warning from checkvalid",
    re.IGNORECASE,
)
TIME_LIMIT = 3600
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
NODE_VOLTAGE = re.compile(r"^([^\s#=]+) = (\S+)$", re.MULTILINE)


class SimulationError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Setup:
    """One corner or sample, as signoff hands it to a command bench."""

    corner: str
    process: str
    supply: float
    temperature: float
    vcm: float
    seed: str
    header: Path
    netlist: Path
    folder: Path
    root: Path
    input_cm: float = None  # common mode of the input sources, vcm where the run sets none
    top: str = LOADED  # the filter's cell: the benches' view of the schematic top, or an extracted top in the netlist

    @property
    def input_level(self):
        return self.vcm if self.input_cm is None else self.input_cm

    @property
    def filter(self):
        return self.root / "cells" / "durabiquad.spice"

    @property
    def loads(self):
        return self.root / "cells" / "loads.spice"

    @property
    def cells(self):
        """The files that a deck includes after the header: the leaves, then the levels above them."""
        if self.top == LOADED:
            return [self.folder / "leaves.spice", self.filter, self.loads]
        return [self.folder / f"{self.top}_wells.spice", self.loads]

    def __str__(self):
        sample = f", sample {self.seed}" if self.seed else ""
        return f"corner {self.corner}{sample}"


def setup(environment=None, top=LOADED):
    environment = os.environ if environment is None else environment
    needed = ["CORNER", "PROCESS", "VDD", "TEMP", "VCM", "HEADER", "NETLIST", "DIR"]
    if missing := [f"SIGNOFF_{name}" for name in needed if not environment.get(f"SIGNOFF_{name}")]:
        raise SimulationError(f"{' '.join(missing)} not set, so this is not a run of signoff")
    try:
        supply, temperature, vcm = (float(environment[f"SIGNOFF_{name}"]) for name in ("VDD", "TEMP", "VCM"))
        input_cm = float(environment["SIGNOFF_INPUT_CM"]) if environment.get("SIGNOFF_INPUT_CM") else None
    except ValueError:
        raise SimulationError("SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_VCM or SIGNOFF_INPUT_CM is not a number") from None

    found = Setup(
        corner=environment["SIGNOFF_CORNER"],
        process=environment["SIGNOFF_PROCESS"],
        supply=supply,
        temperature=temperature,
        vcm=vcm,
        seed=environment.get("SIGNOFF_SEED", ""),
        header=Path(environment["SIGNOFF_HEADER"]).resolve(),
        netlist=Path(environment["SIGNOFF_NETLIST"]).resolve(),
        folder=Path(environment["SIGNOFF_DIR"]).resolve(),
        root=Path.cwd(),
        input_cm=input_cm,
        top=top,
    )
    for path in (found.header, found.netlist, found.filter, found.loads):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    if not found.folder.is_dir():
        raise SimulationError(f"the run folder {found.folder} is missing")
    text = joined_units(found.netlist.read_text())
    if top != LOADED:
        text = with_wells(text, top, found.netlist)
    found.cells[0].write_text(text)
    return found


def joined_units(text):
    """text with the parallel cap_cmim units of each subcircuit joined into one device each.

    A transient of the filter with each unit of the arrays as a device of its own, each with the kit's 55 mohm in
    series, left a numerical floor of 18 uV under the harmonics at tt, against 4 uV with one device for each
    set of units. The joined device has the units' summed area and perimeter, so the same capacitance, and the
    kit's mismatch, which falls with the square root of the area, gives it the spread of the sum of the units.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    groups, units, cell = {}, {}, None
    for number, line in enumerate(lines):
        words = line.split("$")[0].split()
        if words[:1] and words[0].lower() == ".subckt":
            cell = words[1].lower()
        if len(words) >= 4 and words[0][0] in "xX" and words[3].lower() == "cap_cmim":
            size = {key.lower(): micrometres(value) for key, value in (word.split("=", 1) for word in words[4:] if "=" in word)}
            if not {"w", "l"} <= set(size) or len(size) != len(words[4:]):
                raise SimulationError(f"'{line}' is not a cap_cmim with w and l alone")
            key = (cell, words[1].lower(), words[2].lower())
            area, perimeter, first = groups.get(key, (0.0, 0.0, number))
            groups[key] = (area + size["w"] * size["l"], perimeter + 2 * (size["w"] + size["l"]), first)
            units[number] = key
    kept = []
    for number, line in enumerate(lines):
        if number not in units:
            kept.append(line)
            continue
        area, perimeter, first = groups[units[number]]
        if number == first:
            half = perimeter / 4
            width = half + math.sqrt(half * half - area)
            kept.append(f"{' '.join(line.split()[:4])} w={width:.6f}u l={area / width:.6f}u")
    return "\n".join(kept) + "\n"


def micrometres(text):
    scale = {"u": 1.0, "m": 1e3, "n": 1e-3}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text) * 1e6
    except ValueError:
        raise SimulationError(f"'{text}' is not a length") from None


def with_wells(text, top, origin):
    """text with the input wells' junctions added inside the extracted top.

    Extraction leaves out the n-well junctions, and two of the wells lie on node x, which is no pin, so the
    wells subcircuit goes inside the top on the nets that LVS gave the schematic's names.
    """
    lines, inside, body = text.splitlines(), False, []
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", top]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            nets = {word for words in body for word in words[1:]}
            if missing := [net for net in WELL_NETS if net not in nets]:
                raise SimulationError(f"the extracted {top} has no net {' '.join(missing)} for the input wells")
            lines.insert(number, f"xwells {' '.join(WELL_NETS)} wells")
            return "\n".join(lines) + "\n"
        elif inside:
            body.append(words)
    raise SimulationError(f"{origin} holds no whole subcircuit {top}")


def bias_current(temperature):
    """The PTAT current sourced into ibias, 10 nA at 27 C."""
    return BIAS_CURRENT * (temperature + 273.15) / BIAS_KELVIN


@dataclasses.dataclass(frozen=True)
class Tone:
    frequency: float
    amplitude: float  # differential peak, at the source side of the input resistors


def circuit(vcm, code, supply, temperature, tones=(), switched=False, input_cm=None, loads=True, pins=True, top=LOADED):
    """The filter with its sources and loads. The differential AC input is 1 V, split in antiphase.

    With switched, each trim pin is driven through its resistor by a source vtrimN, so that a search can alter the code.
    The input sources sit at input_cm, vcm where it is None. Without loads the outputs are left for the caller's
    converter, and without pins the trim pins are left for the caller's drivers.
    """
    input_cm = vcm if input_cm is None else input_cm
    if not 0 <= code <= 15 or int(code) != code:
        raise SimulationError(f"trim code {code} is not one of 0 to 15")
    lines = [
        f"xfilter inp inn outp outn vcm ibias trim3 trim2 trim1 trim0 vdd 0 {top}",
        "",
        f"vsupply vdd 0 {supply:.6g}",
        f"vreference reference 0 {vcm:.6g}",
        f"rreference reference vcm {REFERENCE_RESISTANCE}",
        f"ibias vdd ibias {bias_current(temperature):.6e}",
    ]

    # trim code
    for bit in ((3, 2, 1, 0) if pins else ()):
        if switched:
            lines.append(f"vtrim{bit} level{bit} 0 {supply if int(code) >> bit & 1 else 0:.6g}")
            lines.append(f"rtrim{bit} trim{bit} level{bit} {TRIM_RESISTANCE}")
        else:
            rail = "vdd" if int(code) >> bit & 1 else "0"
            lines.append(f"rtrim{bit} trim{bit} {rail} {TRIM_RESISTANCE}")

    # input sources in antiphase
    for side, sign, phase in (("p", 1, 0), ("n", -1, 180)):
        node = f"source{side}"
        for number, tone in enumerate(tones, 1):
            lower = f"tone{number}{side}"
            lines.append(f"vtone{number}{side} {node} {lower} dc 0 sin(0 {sign * tone.amplitude / 2:.9e} {tone.frequency:.9g})")
            node = lower
        lines.append(f"vcommon{side} {node} 0 dc {input_cm:.6g} ac 0.5 {phase}")
        lines.append(f"rinput{side} source{side} in{side} {INPUT_RESISTANCE}")

    # sampling capacitors of the converter
    if loads:
        lines += [f"cloadp outp 0 {LOAD_CAPACITANCE}", f"cloadn outn 0 {LOAD_CAPACITANCE}"]
    return "\n".join(lines)


def deck(setup, title, circuit_text, temperature, control, options="", extra=()):
    """A whole deck. The last .temp and .options win over the header's, so they follow its include."""
    lines = [
        f"* {title}",
        f'.include "{setup.header}"',
        *(f'.include "{path}"' for path in setup.cells),
        *(f'.include "{path}"' for path in extra),
        f".temp {temperature:g}",
    ]
    if options:
        lines.append(f".options {options}")
    lines += ["", circuit_text, "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    lines += [*control, ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, text, temperature, outputs):
    """Run one deck with ngspice in folder, and return its log. Any sign of a failed run raises."""
    folder = Path(folder)
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck_path.write_text(text)

    # Under signoff its own start-up file comes through SPICE_USERINIT_DIR. Elsewhere the kit's sits beside the deck.
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    if not environment.get("SPICE_USERINIT_DIR"):
        start = Path(environment.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        if not start.is_file():
            raise SimulationError(f"{start} is missing, so ngspice would run without the kit's device models")
        shutil.copyfile(start, folder / ".spiceinit")

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on the path")
    with open(log_path, "w") as log:
        try:
            done = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice had not finished after {TIME_LIMIT} s; see {log_path}") from None
    text = log_path.read_text(errors="replace")

    if errors := [line.strip() for line in text.splitlines() if ERRORS.search(line)]:
        raise SimulationError(f"ngspice reported '{errors[0]}'; see {log_path}")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log_path}")
    temperatures = {float(value) for value in TEMPERATURE.findall(text)}
    if not temperatures:
        raise SimulationError(f"ngspice ran no analysis; see {log_path}")
    if any(abs(value - temperature) > 1e-6 for value in temperatures):
        raise SimulationError(f"ngspice ran at {sorted(temperatures)} C, not {temperature:g} C; see {log_path}")
    if missing := [output for output in outputs if not (folder / output).is_file()]:
        raise SimulationError(f"ngspice wrote no {' '.join(missing)}; see {log_path}")
    return text


def ac_response(setup, code, supply, temperature, name):
    """Differential response of the filter, outp - outn over the differential source, from 1 Hz to 10 kHz."""
    control = ["save outp outn sourcep sourcen", "ac dec 50 1 10k", f"wrdata {name}.txt v(outp) v(outn) v(sourcep) v(sourcen)"]
    text = deck(setup, f"ac response of {setup} at code {code}, {supply:g} V, {temperature:g} C",
                circuit(setup.vcm, code, supply, temperature, input_cm=setup.input_cm, top=setup.top), temperature, control)
    run(setup.folder, name, text, temperature, [f"{name}.txt"])
    return read_response(setup.folder / f"{name}.txt")


def read_response(path):
    """Frequency and differential response from a wrdata file of v(outp) v(outn) v(sourcep) v(sourcen)."""
    columns = measure.read_wrdata(path)
    frequency = measure.column(columns, "frequency").real
    if frequency[0] > 1.0001 or frequency[-1] < 9999:
        raise SimulationError(f"{Path(path).name} holds {frequency[0]:g} Hz to {frequency[-1]:g} Hz, not the whole sweep")
    output = measure.column(columns, "v(outp)") - measure.column(columns, "v(outn)")
    source = measure.column(columns, "v(sourcep)") - measure.column(columns, "v(sourcen)")
    return frequency, output / source


def start_file(setup, name, card=".nodeset"):
    """The file that nodeset writes for the run name."""
    return setup.folder / f"{name}_{card.lstrip('.')}.spice"


def nodeset(setup, circuit_text, name, card=".nodeset"):
    """A file of .nodeset (or .ic) lines with every node voltage of the operating point, solved at the default
    tolerances.

    At the tolerances of the transients ngspice's own operating point fails on this circuit and falls back
    to a transient one far from the real state. Started from this solution it converges at once.
    """
    text = deck(setup, f"operating point of {setup} for {name}", circuit_text, setup.temperature, ["op", "print all"])
    log = run(setup.folder, f"{name}_op", text, setup.temperature, [])
    voltages = [(node, value) for node, value in NODE_VOLTAGE.findall(log) if not node.startswith("n.")]
    if not any(node == "outp" for node, _ in voltages):
        raise SimulationError(f"the operating point printed no voltage at outp; see {name}_op.log")
    path = start_file(setup, name, card)
    path.write_text("".join(f"{card} v({node})={value}\n" for node, value in voltages))
    return path


def record(setup, code, tones, stop, name, options=TRANSIENT_OPTIONS, nodes=(), held=False, loads=True, added=(),
           step=MAX_STEP, pins=True, digits=None, start=None):
    """A transient from the operating point at the run's supply and temperature.

    Returns time and {node: voltage} for the output and source nodes and the named ones, in lower case.
    Below reltol 4e-6 the operating point fails even from a .nodeset, so held gives every node an .ic of the
    default-tolerance solution instead. ngspice holds the nodes there while it solves the operating point, and
    lets them go at the start of the transient (no uic, which would leave the models' inner nodes at 0 V).
    loads and pins are those of circuit, added holds lines that join the circuit, such as a converter or trim
    drivers of the caller's, and step is the largest time step. digits, where given, replaces the 12 significant
    digits that the record is written with, for a record whose steps near an edge are finer than those resolve.
    start, where given, is the file of an earlier record of the same circuit at another source amplitude, whose
    operating point is this one's, so it is not solved again.
    """
    circuit_text = circuit(setup.vcm, code, setup.supply, setup.temperature, tones, input_cm=setup.input_cm, loads=loads,
                           pins=pins, top=setup.top)
    if added:
        circuit_text = "\n".join([circuit_text, "", *added])
    start = start or nodeset(setup, circuit_text, name, ".ic" if held else ".nodeset")
    wanted = list(dict.fromkeys(["outp", "outn", "sourcep", "sourcen", *(node.lower() for node in nodes)]))
    control = [f"save {' '.join(wanted)}", f"tran {step} {stop_text(stop)} 0 {step}",
               *([f"set numdgt={digits}"] if digits else []), f"wrdata {name}.txt {' '.join(f'v({node})' for node in wanted)}"]
    text = deck(setup, f"transient of {setup} at code {code}, {setup.supply:g} V, {setup.temperature:g} C",
                circuit_text, setup.temperature, control, options, [start])
    run(setup.folder, name, text, setup.temperature, [f"{name}.txt"])

    columns = measure.read_wrdata(setup.folder / f"{name}.txt")
    time = measure.column(columns, "time")
    check_end(time, stop, f"{name}.txt")
    return time, {node: measure.column(columns, f"v({node})") for node in wanted}


def stop_text(stop):
    """A transient's stop time as the deck gives it, to 15 significant digits so that it is the time meant."""
    return f"{stop:.15g}"


def check_end(time, stop, name):
    """Refuse a record that ends before its stop time, allowing for the 12 digits that wrdata writes."""
    if len(time) == 0 or time[-1] < stop * (1 - 1e-11):
        end = f"{time[-1]:.12g} s" if len(time) else "no time at all"
        raise SimulationError(f"{name} ends at {end}, before {stop:.12g} s")


def transient(setup, code, tones, stop, name, options=TRANSIENT_OPTIONS, held=False, start=None):
    """Time, differential output and differential source of a transient from the operating point."""
    time, traces = record(setup, code, tones, stop, name, options, held=held, start=start)
    return time, traces["outp"] - traces["outn"], traces["sourcep"] - traces["sourcen"]
