import argparse
import concurrent.futures
import math
import re
import subprocess
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

from model.ota import Ota, noise_density

from . import characterise, measure, model, spice, thd

CONFIGURATION = "signoff/durabiquad.toml"
CORNERS = {"tt": (1.0, 27), "slow_cold": (0.9, 0), "fast_hot": (1.1, 70)}
LEVELS = (0.1, 0.2, 0.3, 0.4, 0.5)
MODEL_LEVELS = numpy.linspace(0.05, 0.7, 27)
FREQUENCIES = (5.0, 10.0, 20.0, 40.0, 60.0)
LONG_PERIODS = 200
SIZE = (5.0, 3.2)
STARTUP_MS = 10


def simulate(bench, corner, out, reuse=False):
    """One signoff sim run of a bench at a corner at its own supply and temperature; returns its run folder.

    With reuse, a folder that an earlier run of this script left whole is taken as it is.
    """
    supply, temperature = CORNERS[corner]
    command = ["signoff", "sim", CONFIGURATION, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    # The trim bench's rows also run at the ends of the input common-mode range, so the nominal input is named to
    # leave one run.
    if bench == "trim":
        command += ["--at", f"vdd={supply:g}", "--at", f"temp={temperature:g}", "--at", "input_cm=0.5"]
    folders = sorted(Path(out, "spec", bench).glob(f"{corner}*"))
    if not (reuse and len(folders) == 1 and (folders[0] / "command.log").is_file()):
        done = subprocess.run(command, capture_output=True, text=True)
        folders = sorted(Path(out, "spec", bench).glob(f"{corner}*"))
        if done.returncode != 0 or len(folders) != 1:
            raise SystemExit(f"plots: {' '.join(command)} failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return folders[0].resolve(), " ".join(command)


def printed(folder, name):
    found = re.findall(rf"^{name} = (\S+)$", (folder / "command.log").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"plots: {folder}/command.log prints {name} {len(found)} times")
    return float(found[0])


def setup_of(folder, corner):
    supply, temperature = CORNERS[corner]
    return spice.Setup(corner, corner.split("_")[0], supply, temperature, 0.5, "", folder / "header.spice",
                       folder / "cells.spice", folder, Path.cwd())


def transistor_thd(folder, corner, code, level):
    """THD of the transistor filter at one level over the thd bench's record, full level only."""
    setup = setup_of(folder, corner)
    frequency, response = spice.read_response(folder / "held_code.txt")
    amplitude = level / 2 / measure.gain_at(frequency, response, thd.FREQUENCY)
    name = f"level_{round(1000 * level)}"
    time, output, _ = spice.transient(setup, code, [spice.Tone(thd.FREQUENCY, amplitude)], thd.SETTLING + thd.PERIODS / thd.FREQUENCY,
                                      name, thd.OPTIONS, held=True)
    spectrum = measure.spectrum(time, output, thd.FREQUENCY, thd.SETTLING, thd.PERIODS)
    return 2 * spectrum[1], measure.thd_db(time, output, thd.FREQUENCY, thd.SETTLING, thd.PERIODS, thd.HARMONICS)


def model_filter(folder, corner, code):
    setup = setup_of(folder, corner)
    ota = Ota.from_table(folder / "sweep.txt", admittance=folder / "ota_admittance.txt")
    return model.built_filter(setup, ota, code)


def model_records(folder, corner, code):
    """THD of the model against level at 20 Hz, up to where it leaves the OTA's sweep, and against frequency at
    200 mVpp."""
    filter = model_filter(folder, corner, code)
    curve = []
    for level in MODEL_LEVELS:
        try:
            curve.append(model.thd_at(filter, level))
        except model.ModelError:
            break
    against_frequency = [filter.at_level(model.LEVEL, frequency, model.SEARCH_PERIODS).thd_db() for frequency in FREQUENCIES]
    return curve, against_frequency


def note(figure, text):
    figure.text(0.01, 0.01, text, fontsize=5, color="0.4", ha="left", va="bottom", wrap=True)


def main():
    parser = argparse.ArgumentParser(description="simulate and draw the datasheet's curves")
    parser.add_argument("--out", default="build/plots")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="take the sign-off runs that an earlier call left in --out")
    arguments = parser.parse_args()
    out, doc = Path(arguments.out), Path(arguments.doc)

    # runs of the sign-off benches
    runs = [("trim", corner) for corner in CORNERS] + [("noise", "tt"), ("startup", "tt")]
    runs += [("prediction", corner) for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        done = dict(zip(runs, pool.map(lambda run: simulate(run[0], run[1], out / f"{run[0]}_{run[1]}", arguments.reuse), runs)))
    folder = {run: found for run, (found, _) in done.items()}
    command = {run: line for run, (_, line) in done.items()}
    codes = {corner: int(printed(folder["trim", corner], "code")) for corner in CORNERS}

    # response at each corner with its held code
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=120)
    for corner in CORNERS:
        frequency, response = spice.read_response(folder["trim", corner] / "held_code.txt")
        axes.semilogx(frequency, 20 * numpy.log10(numpy.abs(response)), label=f"{corner}, code {codes[corner]}")
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-80, 5), title="response, extracted OTA")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    note(figure, "; ".join(command["trim", corner] for corner in CORNERS))
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(doc / "response.png")

    # THD against level, model and transistor points at tt
    tt = folder["prediction", "tt"]
    for name in ("header.spice", "cells.spice"):
        if not (tt / name).is_file():
            raise SystemExit(f"plots: {tt / name} is missing")
    (tt / "held_code.txt").write_bytes((folder["trim", "tt"] / "held_code.txt").read_bytes())
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        points = list(pool.map(lambda level: transistor_thd(tt, "tt", codes["tt"], level), LEVELS))
    print("transistor THD against level at 20 Hz, tt (dB), full level only")
    print(", ".join(f"{1e3 * level:.0f} mVpp {value:.2f}" for level, value in points), flush=True)
    with concurrent.futures.ProcessPoolExecutor(len(CORNERS)) as pool:
        records = dict(zip(CORNERS, pool.map(model_records, [folder["prediction", corner] for corner in CORNERS], CORNERS,
                                             [codes[corner] for corner in CORNERS])))
    curves = {corner: curve for corner, (curve, _) in records.items()}
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=120)
    for corner, curve in curves.items():
        axes.plot([1e3 * level for level, _ in curve], [value for _, value in curve], label=f"model, {corner}")
    axes.plot([1e3 * level for level, _ in points], [value for _, value in points], "ko", markersize=4, label="transistors, tt")
    axes.axhline(model.FULL_SWING_THD_DB, color="0.5", linewidth=0.8)
    axes.set(xlabel="differential output (mVpp)", ylabel="THD (dB)", title="THD at 20 Hz, held code, extracted OTA")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    note(figure, "; ".join(command["prediction", corner] for corner in CORNERS) + f"; transistor points: benches/plots.py on the tt run")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(doc / "thd_level.png")

    # output noise density, transistors and model at tt
    columns = measure.read_wrdata(folder["noise", "tt"] / "noise.txt")
    frequency = measure.column(columns, "frequency").real
    density = numpy.abs(measure.column(columns, "onoise_spectrum"))
    tt_model = model_filter(tt, "tt", codes["tt"])
    total, grid, modelled = tt_model.output_noise(*noise_density(characterise.noise(setup_of(tt, "tt"))))
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=120)
    axes.loglog(frequency, 1e6 * density, label="transistors, .noise")
    axes.loglog(grid, 1e6 * modelled, "--", label=f"model, {1e6 * total:.0f} uVrms from 1 to 150 Hz")
    axes.set(xlabel="frequency (Hz)", ylabel="output noise (uV/rtHz)", title=f"differential output noise, tt, code {codes['tt']}")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    note(figure, command["noise", "tt"] + "; " + command["prediction", "tt"])
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(doc / "noise.png")

    # start-up from a supply ramp and from the high rail
    figure, axes = pyplot.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]), dpi=120, sharey=True)
    for axis, start in zip(axes, ("ramp15", "high15")):
        columns = measure.read_wrdata(folder["startup", "tt"] / f"{start}.txt")
        time = measure.column(columns, "time")
        for node in ("xp", "xn", "outp", "outn"):
            axis.plot(1e3 * time, measure.column(columns, f"v({node})"), label=node, linewidth=0.8)
        axis.set(xlabel="time (ms)", title=f"start {start}, tt", xlim=(0, STARTUP_MS))
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("node voltage (V)")
    axes[0].legend(fontsize=7)
    note(figure, command["startup", "tt"])
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(doc / "startup.png")

    # long records of the model, for the datasheet's tables
    print("model THD at 200 mVpp against frequency (dB), held code")
    print("corner " + " ".join(f"{frequency:>7g} Hz" for frequency in FREQUENCIES))
    for corner, (_, values) in records.items():
        print(f"{corner} " + " ".join(f"{value:10.2f}" for value in values))
    print("model THD against level at 20 Hz (dB)")
    for corner, curve in curves.items():
        print(f"{corner} " + ", ".join(f"{1e3 * level:.0f} mVpp {value:.2f}" for level, value in curve[::4]))
    record = tt_model.at_level(model.LEVEL, model.FREQUENCY, LONG_PERIODS)
    spectrum = record.spectrum(record.output)
    print(f"model spectrum at tt over {LONG_PERIODS} periods, 200 mVpp, 20 Hz: THD {record.thd_db():.2f} dB")
    print(" ".join(f"H{harmonic} {20 * math.log10(spectrum[harmonic] / spectrum[1]):.1f} dB" for harmonic in range(2, 10)))


if __name__ == "__main__":
    main()
