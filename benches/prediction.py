import sys

from model.ota import ModelError

from . import model, spice, trim

CODES = range(trim.CODES)


def model_code(setup, ota):
    """The code whose cut-off in the model, at the run's supply and temperature, is nearest the target, and the model
    filter at that code."""
    filters = {code: model.built_filter(setup, ota, code) for code in CODES}
    cutoff = {code: filter.f3db() for code, filter in filters.items()}
    code = min(CODES, key=lambda code: (abs(cutoff[code] - trim.TARGET_HZ), code))
    return code, filters[code], cutoff[code]


def main():
    try:
        setup = spice.setup()
        ota = model.fitted_ota(setup)
        code, filter, cutoff = model_code(setup, ota)
        record = filter.at_level(model.LEVEL, model.FREQUENCY, model.RECORD_PERIODS)
    except (spice.SimulationError, ModelError) as error:
        sys.exit(f"prediction bench failed: {error}")
    print(f"* model trimmed to code {code} at {setup.supply:g} V and {setup.temperature:g} C, -3 dB at {cutoff:.4g} Hz; "
          f"OTA fitted at degrees {', '.join(map(str, ota.currents.degrees))}")
    print(f"gm_ns = {1e9 * ota.transconductance(setup.vcm):.5g}")
    print(f"thd_db = {record.thd_db():.6g}")


if __name__ == "__main__":
    main()
