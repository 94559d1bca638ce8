import pytest

from model.capacitors import well_junction, wire_capacitance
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
