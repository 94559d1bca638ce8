import math
import re
from pathlib import Path

import numpy
import pytest

from benches import measure, spice, trim

CASES = Path(__file__).parent / "cases"


def table(scale=150.0):
    """f3db against code for a capacitance of 0.75 + code/30 of nominal: monotonic and falling."""
    return {code: scale / (0.75 + code / 30) for code in range(16)}


def counted(frequencies):
    asked = []

    def f3db_of(code):
        asked.append(code)
        return frequencies[code]

    return f3db_of, asked


@pytest.mark.parametrize("scale", [100.0, 120.0, 139.0, 150.0, 151.3, 165.0, 180.0, 199.0, 230.0])
def test_search_finds_the_nearest_code(scale):
    frequencies = table(scale)
    f3db_of, asked = counted(frequencies)
    code, known = trim.nearest_code(f3db_of)
    assert code == min(frequencies, key=lambda one: abs(frequencies[one] - 150))
    assert len(asked) <= 6 and len(set(asked)) == len(asked)
    assert known == {one: frequencies[one] for one in asked}


def test_search_takes_the_nearer_neighbour_on_either_side():
    below = table() | {7: 151.0, 8: 147.0}
    assert trim.nearest_code(counted(below)[0])[0] == 7
    above = table() | {7: 153.0, 8: 149.0}
    assert trim.nearest_code(counted(above)[0])[0] == 8
    tie = table() | {7: 152.0, 8: 148.0}
    assert trim.nearest_code(counted(tie)[0])[0] == 7


def test_search_stops_at_the_ends():
    assert trim.nearest_code(counted(table(300.0))[0])[0] == 15
    assert trim.nearest_code(counted(table(80.0))[0])[0] == 0


def test_search_refuses_a_frequency_that_rises_with_the_code():
    rising = {code: 100.0 + 5 * code for code in range(16)}
    with pytest.raises(trim.SearchError, match="does not fall"):
        trim.nearest_code(counted(rising)[0])
    flat = {code: 150.0 for code in range(16)}
    with pytest.raises(trim.SearchError):
        trim.nearest_code(counted(flat)[0])


def test_bias_current_is_proportional_to_absolute_temperature():
    assert spice.bias_current(27) == pytest.approx(10e-9, rel=1e-12)
    assert spice.bias_current(70) == pytest.approx(10e-9 * 343.15 / 300.15, rel=1e-12)
    assert spice.bias_current(-273.15) == 0


def test_circuit_sets_the_code_supply_and_sources():
    text = spice.circuit(0.5, 5, 0.9, 70, [spice.Tone(20, 0.1), spice.Tone(1500, 0.05)])
    rails = dict(re.findall(r"(?m)^rtrim\d (trim\d) (\S+) 10k$", text))
    assert rails == {"trim3": "0", "trim2": "vdd", "trim1": "0", "trim0": "vdd"}
    assert re.search(r"(?m)^vsupply vdd 0 0\.9$", text)
    assert re.search(r"(?m)^ibias vdd ibias 1\.143262e-08$", text)
    assert re.search(r"(?m)^vtone1p sourcep tone1p dc 0 sin\(0 5\.0+e-02 20\)$", text)
    assert re.search(r"(?m)^vtone1n sourcen tone1n dc 0 sin\(0 -5\.0+e-02 20\)$", text)
    assert re.search(r"(?m)^vtone2p tone1p tone2p dc 0 sin\(0 2\.50+e-02 1500\)$", text)
    assert re.search(r"(?m)^vcommonp tone2p 0 dc 0\.5 ac 0\.5 0$", text)
    assert re.search(r"(?m)^vcommonn tone2n 0 dc 0\.5 ac 0\.5 180$", text)
    assert re.search(r"(?m)^rinputp sourcep inp 10k$", text) and re.search(r"(?m)^cloadn outn 0 2p$", text)
    with pytest.raises(spice.SimulationError):
        spice.circuit(0.5, 16, 1.0, 27)


def test_circuit_moves_only_the_input_common_mode_and_can_leave_the_load_out():
    text = spice.circuit(0.5, 8, 1.0, 27, input_cm=0.45, loads=False)
    assert re.search(r"(?m)^vcommonp sourcep 0 dc 0\.45 ac 0\.5 0$", text)
    assert re.search(r"(?m)^vcommonn sourcen 0 dc 0\.45 ac 0\.5 180$", text)
    assert re.search(r"(?m)^vreference reference 0 0\.5$", text)
    assert not re.search(r"(?m)^cload", text)


def test_stop_time_is_written_in_full_and_a_whole_record_is_kept():
    stop = 20e-3 + 2 / 150
    assert float(spice.stop_text(stop)) == pytest.approx(stop, rel=1e-14)
    written = float(f"{stop:.12g}")
    spice.check_end(numpy.array([0.0, written]), stop, "record")
    with pytest.raises(spice.SimulationError, match="before"):
        spice.check_end(numpy.array([0.0, stop - 25e-6]), stop, "record")
    with pytest.raises(spice.SimulationError, match="no time"):
        spice.check_end(numpy.array([]), stop, "record")


def test_setup_needs_signoff():
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        spice.setup({"SIGNOFF_VDD": "1.0"})


def test_deck_overrides_the_header_after_including_it(tmp_path):
    folder = tmp_path
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    (folder / "cells").mkdir()
    for name in ("durabiquad.spice", "loads.spice"):
        (folder / "cells" / name).write_text("* empty\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.1", "SIGNOFF_TEMP": "70",
                   "SIGNOFF_VCM": "0.5", "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder)}
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        setup = spice.setup(environment)
    assert (setup.supply, setup.temperature) == (1.1, 70.0)
    assert setup.input_cm is None and setup.input_level == 0.5
    lines = spice.deck(setup, "check", "", 27, ["op"], spice.TRANSIENT_OPTIONS).split("\n")
    header = lines.index(f'.include "{folder / "header.spice"}"')
    assert header < lines.index(".temp 27") and header < lines.index(".options " + spice.TRANSIENT_OPTIONS)
    assert "set num_threads=1" in lines


EXTRACTED = """* extracted
.subckt durabiquad inp inn outp outn vcm ibias trim3 trim2 trim1 trim0 vdd vss
X0 xp inp a vdd sg13_lv_pmos w=1u l=1u
X1 xn inn a vdd sg13_lv_pmos w=1u l=1u
+ m=1
C0 outp outn 1f
C1 xp vss 2f
.ends
"""


def extracted_setup(tmp_path, netlist):
    (tmp_path / "cells").mkdir()
    for name in ("header.spice", "cells/durabiquad.spice", "cells/loads.spice"):
        (tmp_path / name).write_text("* empty\n")
    (tmp_path / "extracted.spice").write_text(netlist)
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.0", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_VCM": "0.5", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "extracted.spice"), "SIGNOFF_DIR": str(tmp_path)}
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(tmp_path)
        return spice.setup(environment, top="durabiquad")


def test_an_extracted_top_gets_its_wells_inside(tmp_path):
    setup = extracted_setup(tmp_path, EXTRACTED)
    assert setup.cells == [tmp_path / "durabiquad_wells.spice", tmp_path / "cells" / "loads.spice"]
    lines = setup.cells[0].read_text().splitlines()
    assert lines[lines.index(".ends") - 1] == "xwells inp inn outp outn xp xn vss wells"
    text = spice.deck(setup, "check", spice.circuit(0.5, 7, 1.0, 27, top=setup.top), 27, ["op"])
    assert str(tmp_path / "cells" / "durabiquad.spice") not in text
    assert "vdd 0 durabiquad\n" in text


def test_an_extracted_top_without_node_x_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no net xn"):
        extracted_setup(tmp_path, EXTRACTED.replace("X1 xn", "X1 xcore_xn"))


def test_a_netlist_without_the_top_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no whole subcircuit durabiquad"):
        extracted_setup(tmp_path, EXTRACTED.replace(".ends\n", ""))


@pytest.fixture
def kit(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return tmp_path


def test_run_returns_what_ngspice_wrote(kit):
    spice.run(kit, "nmos", (CASES / "nmos.sp").read_text(), 27, ["nmos.txt"])
    columns = measure.read_wrdata(kit / "nmos.txt")
    current = -columns["i(vd)"]
    assert len(current) == 11 and current[-1] > current[1] > 1e-7


def test_run_fails_on_a_bad_deck(kit):
    text = (CASES / "nmos.sp").read_text()
    with pytest.raises(spice.SimulationError, match="ngspice reported"):
        spice.run(kit, "wrong", text.replace("sg13_lv_nmos", "sg13_lv_nmox"), 27, ["nmos.txt"])


def test_run_fails_at_another_temperature_or_without_output(kit):
    text = (CASES / "nmos.sp").read_text()
    with pytest.raises(spice.SimulationError, match="not 70 C"):
        spice.run(kit, "nmos", text, 70, ["nmos.txt"])
    with pytest.raises(spice.SimulationError, match="wrote no other.txt"):
        spice.run(kit, "nmos", text, 27, ["other.txt"])


def stand_in(capacitance):
    """-3 dB frequency of each code of the stand-in circuit: 1 mS and 1.5 mS / (0.75 + code/30) on capacitance."""
    return {code: (1e-3 + 1.5e-3 / (0.75 + code / 30)) / (2 * math.pi * capacitance) for code in range(16)}


@pytest.mark.parametrize("capacitance", [1.6e-6, 2.5e-6, 2.7e-6, 3.25e-6, 3.6e-6])
def test_search_deck_runs_the_codes_of_the_search(kit, capacitance):
    text = re.sub(r"(?m)^\.param capacitance = \S+$", f".param capacitance = {capacitance:g}",
                  (CASES / "trim_stand_in.sp").read_text())
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", *trim.search_control(1.0)]
    spice.run(kit, "search", "\n".join([text, ".control", *control, ".endc", ".end", ""]), 27, [])
    ran = {int(path.stem.removeprefix("search_code")): path for path in kit.glob("search_code*.txt")}
    found = {code: measure.f3db(*spice.read_response(path)) for code, path in ran.items()}

    exact = stand_in(capacitance)
    assert found == pytest.approx({code: exact[code] for code in found}, rel=2e-3)
    f3db_of, asked = counted(found)
    code, _ = trim.nearest_code(f3db_of)
    assert set(asked) == set(found)
    assert code == min(exact, key=lambda one: abs(exact[one] - 150))


def test_search_deck_fails_without_a_trim_source(kit):
    text = (CASES / "trim_stand_in.sp").read_text().replace("vtrim2 level2 0 0\n", "")
    with pytest.raises(spice.SimulationError, match="ngspice reported"):
        spice.run(kit, "search", "\n".join([text, ".control", *trim.search_control(1.0), ".endc", ".end", ""]), 27, [])
    with pytest.raises(trim.SearchError, match="power of two"):
        trim.search_control(1.0, codes=12)


def test_choice_runs_a_deck_of_its_own_only_for_a_code_the_search_deck_missed(monkeypatch):
    frequencies = table(151.3)
    ran_alone = []

    def alone(setup, code):
        ran_alone.append(code)
        return frequencies[code]

    monkeypatch.setattr(trim, "single", alone)
    path = trim.nearest_code(counted(frequencies)[0])
    asked = sorted(path[1])
    monkeypatch.setattr(trim, "searched", lambda setup: {code: frequencies[code] for code in asked})
    assert trim.choose_code(None) == path[0] and ran_alone == []

    monkeypatch.setattr(trim, "searched", lambda setup: {code: frequencies[code] for code in asked[1:]})
    assert trim.choose_code(None) == path[0] and ran_alone == [asked[0]]


def test_switched_circuit_drives_each_trim_pin_from_a_source():
    text = spice.circuit(0.5, 5, 0.9, 27, switched=True)
    levels = dict(re.findall(r"(?m)^vtrim(\d) level\1 0 (\S+)$", text))
    assert levels == {"3": "0", "2": "0.9", "1": "0", "0": "0.9"}
    pins = re.findall(r"(?m)^rtrim(\d) trim\1 level\1 10k$", text)
    assert sorted(pins) == ["0", "1", "2", "3"]
    assert not re.search(r"(?m)^rtrim\d trim\d (vdd|0) ", text)


def test_search_control_sets_each_bit_of_the_code_at_the_supply():
    lines = [line.strip() for line in trim.search_control(0.9)]
    assert lines.index("let level = 0.9 * (floor(code / 8) - 2 * floor(code / 16))") + 1 == lines.index("alter vtrim3 dc = $&level")
    assert "let level = 0.9 * (floor(code / 1) - 2 * floor(code / 2))" in lines
    assert sum(line.strip().startswith("alter vtrim") for line in lines) == 3 * 4
    assert sum(line.strip().startswith("ac ") for line in lines) == 3


def test_parallel_units_join_into_one_device_of_their_area_and_perimeter():
    text = ("* array\n.subckt array p n vss\nXA p vss cap_cmim w=10u l=10u $ one unit\nXB p vss cap_cmim l=10u w=10u\n"
            "XC n vss cap_cmim w=10u\n+ l=10u\nXD vss p cap_cmim w=5u l=5u\nR1 p n 1\n.ends\n")
    lines = spice.joined_units(text).splitlines()
    joined = [line.split() for line in lines if "cap_cmim" in line]
    assert [words[:3] for words in joined] == [["XA", "p", "vss"], ["XC", "n", "vss"], ["XD", "vss", "p"]]
    width, length = (float(word.split("=")[1].rstrip("u")) for word in joined[0][4:])
    assert width * length == pytest.approx(200, rel=1e-6)
    assert 2 * (width + length) == pytest.approx(80, rel=1e-6)
    assert "R1 p n 1" in lines


def test_a_unit_without_its_size_fails():
    with pytest.raises(spice.SimulationError, match="w and l alone"):
        spice.joined_units(".subckt array p vss\nXA p vss cap_cmim w=10u\n.ends\n")
