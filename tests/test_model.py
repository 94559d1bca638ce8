import importlib
import math
import sys
from pathlib import Path

import numpy
import pytest

from benches import model as model_bench
from benches.measure import MeasurementError
from model.capacitors import area_density, node_capacitance
from model.filter import BOLTZMANN, Filter, Nodes
from model.ota import Dynamics, ModelError, Ota, read_table

CASES = Path(__file__).parent / "cases"
DEGREES = (5, 2, 2, 2)
TRANSCONDUCTANCE = 20e-9
CUBIC = -0.05e-6


def test_cubic_third_harmonic():
    ota = Ota.from_table(CASES / "cubic_ota.txt", DEGREES)
    amplitude = 0.2
    harmonics = numpy.abs(ota.differential(amplitude, 0.5))
    assert harmonics[3] == pytest.approx(abs(CUBIC) * amplitude**3 / 4, rel=1e-3)
    assert harmonics[1] == pytest.approx(TRANSCONDUCTANCE * amplitude + 3 * CUBIC * amplitude**3 / 4, rel=1e-6)
    assert harmonics[2] < 1e-6 * harmonics[3]
    assert harmonics[5] < 1e-6 * harmonics[3]


def test_linear_table_has_no_third_harmonic():
    ota = Ota.from_table(CASES / "linear_ota.txt", DEGREES)
    harmonics = numpy.abs(ota.differential(0.2, 0.5))
    assert harmonics[3] < 1e-6 * abs(CUBIC) * 0.2**3 / 4
    assert ota.transconductance(0.5) == pytest.approx(TRANSCONDUCTANCE, rel=1e-9)


def test_swapped_inputs_invert_transconductance_and_keep_distortion(tmp_path):
    columns = read_table(CASES / "cubic_ota.txt")
    columns["inp"], columns["inn"] = columns["inn"], columns["inp"]
    columns["inp_current"], columns["inn_current"] = columns["inn_current"], columns["inp_current"]
    names = list(columns)
    path = tmp_path / "swapped.txt"
    numpy.savetxt(path, numpy.stack([columns[name] for name in names], axis=1), header=" ".join(names), comments="")

    straight = Ota.from_table(CASES / "cubic_ota.txt", DEGREES)
    swapped = Ota.from_table(path, DEGREES)
    assert swapped.transconductance(0.5) == pytest.approx(-straight.transconductance(0.5), rel=1e-9)
    assert numpy.abs(swapped.differential(0.2, 0.5)) == pytest.approx(numpy.abs(straight.differential(0.2, 0.5)), rel=1e-6, abs=1e-18)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ModelError, match="is missing"):
        Ota.from_table(tmp_path / "absent.txt", DEGREES)


def test_garbled_sweep_fails():
    with pytest.raises(ModelError, match="a word where a number belongs"):
        Ota.from_table(CASES / "garbled_ota.txt", DEGREES)


def test_sweep_without_a_current_fails():
    with pytest.raises(ModelError, match="no column inn_current"):
        Ota.from_table(CASES / "short_ota.txt", DEGREES)


def test_sweep_with_a_hole_fails(tmp_path):
    lines = (CASES / "cubic_ota.txt").read_text().splitlines()
    path = tmp_path / "holed.txt"
    path.write_text("\n".join(lines[:40] + lines[41:]) + "\n")
    with pytest.raises(ModelError, match="empty"):
        Ota.from_table(path, DEGREES)


def test_stepped_sweep_fails(tmp_path):
    columns = read_table(CASES / "cubic_ota.txt")
    centre = numpy.nonzero((numpy.abs(columns["inp"] + columns["inn"] - 1) < 1e-9) & (numpy.abs(columns["outp"] + columns["outn"] - 1) < 1e-9))[0]
    columns["outp_current"][centre[len(centre) // 2]] += 5e-12
    names = list(columns)
    path = tmp_path / "stepped.txt"
    numpy.savetxt(path, numpy.stack([columns[name] for name in names], axis=1), header=" ".join(names), comments="")
    with pytest.raises(ModelError, match="stepped"):
        Ota.from_table(path, DEGREES)


def test_stepped_sweep_on_equal_levels_is_refused(tmp_path):
    # The tt sweep of one extracted OTA on 33 equally spaced output levels, with 2 pA more between the outputs at
    # outp - outn = 0.1 V. A fit of degree 30 there passed within 0.09 pA rms of the points fitted and took the
    # model's THD at 200 mVpp and code 7 from -63.99 to -59.40 dB. At degree 28 the jump now shows at the points
    # fitted, and 33 levels leave none to spare for degree 34.
    with pytest.raises(ModelError, match="at degrees 13, 2, 28, 4, so the sweep stepped"):
        Ota.from_table(CASES / "stepped_equal_sweep.txt")

    # Without its jump the sweep is refused all the same: left out, a level next to an end of equally spaced
    # levels is lost to the fit's oscillation.
    stepped_sweeps = cases_module("stepped_sweeps")
    rows, _ = stepped_sweeps.stepped(stepped_sweeps.read(CASES / "stepped_equal_sweep.txt"), jump=-stepped_sweeps.JUMP)
    stepped_sweeps.write(tmp_path / "equal.txt", rows, ["the jump taken out by tests/test_model.py"])
    with pytest.raises(ModelError, match="misses the levels of outp - outn that it was not fitted to"):
        Ota.from_table(tmp_path / "equal.txt")


def test_sweep_on_lobatto_levels_is_taken():
    ota = Ota.from_table(CASES / "lobatto_sweep.txt")
    assert ota.currents.degrees == (13, 2, 28, 4)
    assert max(ota.scatter[:2]) < 0.1e-12


def cases_module(name):
    if str(CASES) not in sys.path:
        sys.path.insert(0, str(CASES))
    return importlib.import_module(name)


def lobatto_stepped(path, jump):
    stepped_sweeps = cases_module("stepped_sweeps")
    rows, level = stepped_sweeps.stepped(stepped_sweeps.read(CASES / "lobatto_sweep.txt"), jump=jump)
    stepped_sweeps.write(path, rows, ["stepped by tests/test_model.py"])
    return level


# A jump between the outputs at the level nearest 0.1 V, on the Chebyshev-Lobatto levels. 2 pA shows at the points
# fitted. 1 pA, which the fit of degree 24 on equally spaced levels passed, is refused at 5.8 times the median
# level's held-out misfit, and so is 0.5 pA at 3.3 times. Unrefused, 1 pA would take the model's THD at tt and
# code 7 from -63.91 to -62.53 dB. A quarter of a picoampere passes, and moves that THD by 0.24 dB.
@pytest.mark.parametrize("jump, reason", [(2e-12, "at degrees 13, 2, 28, 4, so the sweep stepped"),
                                          (1e-12, "outp - outn = {level:.4g} V .* so the sweep stepped there"),
                                          (0.5e-12, "outp - outn = {level:.4g} V .* so the sweep stepped there")])
def test_a_step_at_one_output_level_is_refused(tmp_path, jump, reason):
    level = lobatto_stepped(tmp_path / "stepped.txt", jump)
    with pytest.raises(ModelError, match=reason.format(level=level)):
        Ota.from_table(tmp_path / "stepped.txt")


def test_a_quarter_picoampere_step_passes(tmp_path):
    lobatto_stepped(tmp_path / "stepped.txt", 0.25e-12)
    assert Ota.from_table(tmp_path / "stepped.txt").currents.degrees == (13, 2, 28, 4)


def bent_table(path, bend):
    """A linear OTA on a grid of nine output differences whose outp current holds bend T6(u) of the scaled output
    difference u, which a fit of degree 4 there misses and one of degree 6 follows exactly."""
    rows = []
    for difference in numpy.linspace(-0.3, 0.3, 7):
        for input_common in (-0.02, 0.0, 0.02):
            for output_difference in numpy.linspace(-0.2, 0.2, 9):
                for output_common in (-0.02, 0.0, 0.02):
                    u = output_difference / 0.2
                    shape = bend * numpy.cos(6 * numpy.arccos(u))
                    differential = TRANSCONDUCTANCE * difference
                    rows.append([0.5 + input_common + difference / 2, 0.5 + input_common - difference / 2,
                                 0.5 + output_common + output_difference / 2, 0.5 + output_common - output_difference / 2,
                                 differential / 2 + shape, -differential / 2, 0.0, 0.0])
    numpy.savetxt(path, numpy.array(rows), header="inp inn outp outn outp_current outn_current inp_current inn_current",
                  comments="")
    return path


def test_fit_takes_the_higher_output_degree_only_where_it_needs_it(tmp_path):
    bent = bent_table(tmp_path / "bent.txt", 2e-12)
    ota = Ota.from_table(bent, (3, 2, 4, 2), higher_output_degree=6)
    assert ota.currents.degrees == (3, 2, 6, 2)
    assert max(ota.scatter) < 1e-15
    straight = bent_table(tmp_path / "straight.txt", 0.0)
    assert Ota.from_table(straight, (3, 2, 4, 2), higher_output_degree=6).currents.degrees == (3, 2, 4, 2)


def test_fit_still_refuses_a_bend_beyond_the_higher_degree(tmp_path):
    bent = bent_table(tmp_path / "bent.txt", 2e-12)
    with pytest.raises(ModelError, match="at degrees 3, 2, 5, 2"):
        Ota.from_table(bent, (3, 2, 4, 2), higher_output_degree=5)
    with pytest.raises(ModelError, match="at degrees 3, 2, 4, 2"):
        Ota.from_table(bent, (3, 2, 4, 2), higher_output_degree=9)


def test_linear_biquad_is_butterworth():
    ota = Ota.from_table(CASES / "linear_ota.txt", DEGREES)
    second = 16e-12
    filter = Filter(ota, Nodes(2 * second, 0.0, second, 0.0), 0.5, 27.0)
    expected = TRANSCONDUCTANCE / (math.sqrt(2) * second) / (2 * math.pi)
    assert filter.f3db() == pytest.approx(expected, rel=1e-4)
    assert abs(filter.response([1.0])[0]) == pytest.approx(1.0, rel=1e-4)


def test_floating_capacitance_counts_twice():
    ota = Ota.from_table(CASES / "linear_ota.txt", DEGREES)
    second = 16e-12
    grounded = Filter(ota, Nodes(2 * second, 0.0, second, 0.0), 0.5, 27.0)
    floating = Filter(ota, Nodes(second, second / 2, second / 2, second / 4), 0.5, 27.0)
    assert floating.f3db() == pytest.approx(grounded.f3db(), rel=1e-6)


def test_cubic_biquad_third_harmonic_grows_with_the_square_of_level():
    ota = Ota.from_table(CASES / "cubic_ota.txt", DEGREES)
    filter = Filter(ota, Nodes(32e-12, 0.0, 16e-12, 0.0), 0.5, 27.0)
    ratios = []
    for level in (0.05, 0.1):
        record = filter.at_level(level, 20.0, 4)
        spectrum = record.spectrum(record.output)
        ratios.append(20 * math.log10(spectrum[3] / spectrum[1]))
    assert ratios[1] - ratios[0] == pytest.approx(20 * math.log10(4), abs=0.1)


def test_capacitance_of_an_array(tmp_path):
    density = area_density_of("cap_wcs", tmp_path)
    per_square_um = 1.1 * 1.5e-15
    grounded, floating = node_capacitance(CASES / "capacitor_array.spice", "array", 0, density, 27.0)
    assert grounded == pytest.approx(100 * per_square_um + 40 * 40e-18, rel=1e-9)
    assert floating == pytest.approx(2 * (200 * per_square_um + 60 * 40e-18), rel=1e-9)
    selected, _ = node_capacitance(CASES / "capacitor_array.spice", "array", 1, density, 27.0)
    assert selected - grounded == pytest.approx(20 * per_square_um + 18 * 40e-18, rel=1e-9)


def area_density_of(section, folder):
    header = Path(folder) / "header.spice"
    header.write_text(f".lib {CASES / 'cornerCAP.lib'} {section}\n")
    return area_density(header)


def test_corner_density(tmp_path):
    assert area_density_of("cap_typ", tmp_path) == pytest.approx(1.5e-15)


def test_missing_corner_section_fails(tmp_path):
    with pytest.raises(ModelError, match="no section cap_bcs"):
        area_density_of("cap_bcs", tmp_path)


def test_full_swing_at_the_crossing(monkeypatch):
    monkeypatch.setattr(model_bench, "thd_at", lambda filter, level: (level, -46 + 40 * math.log10(level / 0.5)))
    swing, found = model_bench.full_swing(None)
    assert found and swing == pytest.approx(0.5, rel=2e-3)


def test_full_swing_beyond_the_sweep(monkeypatch):
    def thd_at(filter, level):
        if level > 0.45:
            raise ModelError("the model left the range of the OTA's sweep")
        return level, -60 + 10 * math.log10(level / 0.3)

    monkeypatch.setattr(model_bench, "thd_at", thd_at)
    swing, found = model_bench.full_swing(None)
    assert not found and 0.44 < swing <= 0.45


def test_admittance_gives_lag_and_capacitances():
    dynamics = Dynamics.from_table(CASES / "ota_admittance.txt")
    assert dynamics.lag == pytest.approx(220e-6, rel=1e-3)
    assert dynamics.lead == pytest.approx(-25e-6, rel=1e-2)
    assert dynamics.input_capacitance == pytest.approx(0.4e-12, rel=1e-6)
    assert dynamics.output_capacitance == pytest.approx(0.15e-12, rel=1e-6)


def test_admittance_short_of_the_band_fails(tmp_path):
    lines = (CASES / "ota_admittance.txt").read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:30]) + "\n")
    with pytest.raises(ModelError, match="does not cover"):
        Dynamics.from_table(path)


def test_noise_of_an_ideal_biquad():
    """Each OTA's outp - outn noise reaches the output through Gm / D from node x and s C1 / D from node y,
    with D = s^2 C1 C2 + s C1 Gm + Gm^2, and the two source resistors through H = Gm^2 / D."""
    ota = Ota.from_table(CASES / "linear_ota.txt", DEGREES)
    first, second, density = 32e-12, 16e-12, 1e-13
    filter = Filter(ota, Nodes(first, 0.0, second, 0.0), 0.5, 27.0)
    frequency = numpy.geomspace(0.5, 300, 50)
    total, grid, _ = filter.output_noise(frequency, numpy.full(50, density))

    s = 2j * math.pi * grid
    denominator = s**2 * first * second + s * first * TRANSCONDUCTANCE + TRANSCONDUCTANCE**2
    power = 2 * density**2 * (numpy.abs(TRANSCONDUCTANCE / denominator) ** 2 + numpy.abs(s * first / denominator) ** 2)
    power += 2 * 4 * BOLTZMANN * 300.15 * 10e3 * numpy.abs(TRANSCONDUCTANCE**2 / denominator) ** 2
    assert total == pytest.approx(math.sqrt(numpy.trapezoid(power, grid)), rel=1e-4)


def test_ripple_ratio_has_its_sign_and_refuses_a_missing_ripple():
    assert model_bench.ratio_db(2e-4, 1e-4) == pytest.approx(6.0206, abs=1e-4)
    assert model_bench.ratio_db(1e-4, 2e-4) == pytest.approx(-6.0206, abs=1e-4)
    for modelled, simulated in ((1e-4, 0.0), (0.0, 1e-4), (math.nan, 1e-4), (1e-4, -1e-4)):
        with pytest.raises(MeasurementError):
            model_bench.ratio_db(modelled, simulated)


def test_parasitics_of_an_extracted_array(tmp_path):
    density = area_density_of("cap_typ", tmp_path)
    unit = 100 * 1.5e-15 + 40 * 40e-18
    text = (CASES / "capacitor_array.spice").read_text().replace(
        "XCU0P p plate_p0 cap_cmim w=5u l=4u\nXCU0N n plate_n0 cap_cmim w=5u l=4u",
        "XCU0P p plate_p0 cap_cmim w=10u l=10u\nXCU0N n plate_n0 cap_cmim w=10u l=10u").replace(
        ".ends array", "Cw0 p n 3f\nCw1 plate_p0 vss 5f\nCw2 plate_n0 vss 5f\nCw3 p trim0 1f\nCw4 n trim0 1f\n.ends array")
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    plain, plain_floating = node_capacitance(CASES / "capacitor_array.spice", "array", 0, density, 27.0)
    grounded, floating = node_capacitance(path, "array", 0, density, 27.0)
    assert floating == pytest.approx(plain_floating + 3e-15, rel=1e-9)
    assert grounded - plain == pytest.approx(1e-15 + unit * 5e-15 / (unit + 5e-15), rel=1e-9)
    selected, _ = node_capacitance(path, "array", 1, density, 27.0)
    assert selected - plain == pytest.approx(1e-15 + unit, rel=1e-9)


def test_an_array_whose_sides_differ_fails(tmp_path):
    density = area_density_of("cap_typ", tmp_path)
    path = tmp_path / "uneven.spice"
    path.write_text((CASES / "capacitor_array.spice").read_text().replace(".ends array", "Cw0 p vss 20f\n.ends array"))
    with pytest.raises(ModelError, match="not symmetric"):
        node_capacitance(path, "array", 0, density, 27.0)


def test_route_loads_ground_quiet_nets_and_leave_out_other_nodes():
    loads = {"xp": 50e-15, "xn": 52e-15, ("xn", "xp"): 36e-15, ("vcm", "xp"): 1e-15, ("ib_q", "xn"): 1e-15,
             ("outn", "xn"): 0.3e-15, "outp": 80e-15, "outn": 82e-15, ("outn", "outp"): 40e-15}
    found = model_bench.route_loads(loads)
    assert found["x"] == pytest.approx((52e-15, 36e-15), rel=1e-12)
    assert found["y"] == pytest.approx((81e-15, 40e-15), rel=1e-12)
