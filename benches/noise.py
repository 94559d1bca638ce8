import sys

from . import measure, spice, trim

LOW_HZ = 1.0
HIGH_HZ = 150.0


def output_noise(setup, code, name="noise"):
    """Differential output noise in V rms from 1 to 150 Hz, at the run's supply and temperature."""
    # A decade sweep stops at its last point below the stop frequency, so it runs on to 160 Hz and the
    # integral is cut at 150 Hz.
    control = ["op", "noise v(outp,outn) vcommonp dec 50 1 160", "setplot noise1", f"wrdata {name}.txt onoise_spectrum"]
    text = spice.deck(setup, f"output noise of {setup} at code {code}, {setup.supply:g} V, {setup.temperature:g} C",
                      spice.circuit(setup.vcm, code, setup.supply, setup.temperature), setup.temperature, control)
    spice.run(setup.folder, name, text, setup.temperature, [f"{name}.txt"])

    columns = measure.read_wrdata(setup.folder / f"{name}.txt")
    frequency = measure.column(columns, "frequency")
    density = measure.column(columns, "onoise_spectrum")
    return measure.integrated_noise(frequency, density, LOW_HZ, HIGH_HZ)


def main():
    try:
        setup = spice.setup()
        code = trim.choose_code(setup)
        value = output_noise(setup, code)
    except (spice.SimulationError, measure.MeasurementError, trim.SearchError) as error:
        sys.exit(f"noise bench failed: {error}")
    print(f"vn_uvrms = {value * 1e6:.6g}")


if __name__ == "__main__":
    main()
