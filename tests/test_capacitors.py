from pathlib import Path

import pytest

from model.capacitors import PERIMETER, node_capacitance, number, subcircuit, well_junction, wire_capacitance
from model.ota import ModelError

# an input well of the drawn OTA, two islands of 22.7 by 18.4 um
WIDTH, LENGTH, ISLANDS = 22.7, 18.4, 2

# ddnwpsub of the kit at 27 C in ngspice, from the imaginary part of its current at 1 kHz
SIMULATED = {0.0: 147.2929e-15, 0.5: 115.9925e-15, 1.0: 101.6428e-15}

WIRES = """
.subckt routes inp outp outn vss
cinp inp vss 20f $ wire
coutp outp vss 60f
cside outn outp 3f
.ends routes

.subckt wells inp outp vss
xwell_inp inp vss ddnwpsub w=22.7u l=18.4u mf=2 $ one well
xwell_outp_a outp vss ddnwpsub w=22.7u l=18.4u mf=2
xwell_outp_b outp vss ddnwpsub w=22.7u l=18.4u mf=2
.ends wells
"""


@pytest.mark.parametrize("voltage", sorted(SIMULATED))
def test_well_junction_as_the_kit_simulates(voltage):
    assert well_junction(WIDTH, LENGTH, ISLANDS, voltage) == pytest.approx(SIMULATED[voltage], rel=1e-4)


def test_well_junction_grows_with_islands_and_falls_with_reverse_bias():
    one = well_junction(WIDTH, LENGTH, 1, 0.5)
    assert well_junction(WIDTH, LENGTH, 2, 0.5) == pytest.approx(2 * one, rel=1e-12)
    assert well_junction(WIDTH, LENGTH, 1, 0.3) > one > well_junction(WIDTH, LENGTH, 1, 0.7)


def test_forward_biased_or_empty_well_fails():
    with pytest.raises(ModelError):
        well_junction(WIDTH, LENGTH, ISLANDS, -0.1)
    with pytest.raises(ModelError):
        well_junction(0.0, LENGTH, ISLANDS, 0.5)


def test_wires_count_wells_at_the_node_voltage(tmp_path):
    path = tmp_path / "filter.spice"
    path.write_text(WIRES)
    loads = wire_capacitance(path, 0.5)
    assert loads["inp"] == pytest.approx(20e-15 + SIMULATED[0.5], rel=1e-4)
    assert loads["outp"] == pytest.approx(60e-15 + 2 * SIMULATED[0.5], rel=1e-4)
    assert loads[("outn", "outp")] == pytest.approx(3e-15, rel=1e-12)
    assert wire_capacitance(path, 1.0)["inp"] == pytest.approx(20e-15 + SIMULATED[1.0], rel=1e-4)


@pytest.mark.parametrize(
    "line",
    [
        "xwell_inp inp vss ddnwpsub l=18.4u mf=2",
        "xwell_inp inp vdd ddnwpsub w=22.7u l=18.4u",
        "xwell_inp inp vss dpwdnw w=22.7u l=18.4u",
        "rwire inp vss 1k",
    ],
)
def test_garbled_wires_fail(tmp_path, line):
    path = tmp_path / "filter.spice"
    path.write_text(WIRES.replace(".ends wells", line + "\n.ends wells"))
    with pytest.raises(ModelError):
        wire_capacitance(path)


# the drawn arrays: unit side in um, fixed units a side, and the converter's capacitance outside the cell
CELLS = Path(__file__).resolve().parent.parent / "cells"
ARRAYS = {"cap_x": (26.615, 6, 0.0), "cap_y": (18.805, 2, 2e-12)}
DENSITY = 1.5e-15
BITS = (0, 1, 2, 3)


def capacitors(cell):
    """(plus, minus, side in um) of every cap_cmim in a cell, which are square."""
    _, body = subcircuit((CELLS / f"{cell}.spice").read_text(), cell)
    found = []
    for words in body:
        if "cap_cmim" in [word.lower() for word in words]:
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            assert parameters["w"] == parameters["l"], f"{words[0]} is not square"
            found.append((words[1].lower(), words[2].lower(), round(number(parameters["w"]) * 1e6, 6)))
    return found


def unit_capacitance(side):
    return DENSITY * side**2 + PERIMETER * 4 * side


def side_capacitance(cell, code):
    """Capacitance of one side at a code, driven differentially, with the converter's where it lies outside."""
    grounded, floating = node_capacitance(CELLS / f"{cell}.spice", cell, code, DENSITY, 27.0)
    return grounded + 2 * floating + ARRAYS[cell][2]


@pytest.mark.parametrize("cell", sorted(ARRAYS))
def test_array_instances_carry_no_multiplier(cell):
    _, body = subcircuit((CELLS / f"{cell}.spice").read_text(), cell)
    assert not [words[0] for words in body if any(word.lower().startswith("m=") for word in words)]


@pytest.mark.parametrize("cell", sorted(ARRAYS))
@pytest.mark.parametrize("bit", BITS)
def test_trim_bits_are_whole_units(cell, bit):
    unit = ARRAYS[cell][0]
    for node in "pn":
        units = [side for plus, minus, side in capacitors(cell) if (plus, minus) == (node, f"plate_{node}{bit}")]
        assert units == [unit] * 2**bit


@pytest.mark.parametrize("cell", sorted(ARRAYS))
def test_fixed_part_is_whole_units_and_at_most_one_part(cell):
    unit, whole, _ = ARRAYS[cell]
    for node in "pn":
        sides = [side for plus, minus, side in capacitors(cell) if (plus, minus) == (node, "vss")]
        assert sides.count(unit) == whole
        assert len(sides) - whole <= 1 and all(side < unit for side in sides if side != unit)


@pytest.mark.parametrize("cell", sorted(ARRAYS))
def test_floating_halves_are_four_units_and_a_part(cell):
    unit = ARRAYS[cell][0]
    halves = [sorted(side for plus, minus, side in capacitors(cell) if (plus, minus) == pair) for pair in (("p", "n"), ("n", "p"))]
    assert halves[0] == halves[1]
    assert halves[0][1:] == [unit] * 4 and halves[0][0] < unit


@pytest.mark.parametrize("cell", sorted(ARRAYS))
@pytest.mark.parametrize("code", range(16))
def test_each_side_follows_the_trim_law(cell, code):
    nominal = 30 * unit_capacitance(ARRAYS[cell][0])
    assert side_capacitance(cell, code) == pytest.approx((0.75 + code / 30) * nominal, rel=0.01)


@pytest.mark.parametrize("code", range(16))
def test_node_x_holds_twice_node_y(code):
    assert side_capacitance("cap_x", code) == pytest.approx(2 * side_capacitance("cap_y", code), rel=0.01)
