import math
from pathlib import Path

import numpy
import pytest

from benches import headroom, measure

CASES = Path(__file__).parent / "cases"
TOP = "xdut a b c d ibias vdd 0 chain\n"
CELLS = ("stage", "bank")
TIME = numpy.linspace(0, 0.2, 4001)
WAVE = numpy.sin(2 * math.pi * 20 * TIME)


def found(top=TOP, text=None):
    text = (CASES / "headroom_cells.spice").read_text() if text is None else text
    return {device.name: device for device in headroom.devices([(text, "headroom_cells.spice")], top, CELLS)}


def traces(**chosen):
    """A consistent operating point of the chain, as constant traces, with the chosen nodes replaced.

    The smallest VDS is 0.2 V, of xdut.xfirst.xop2, and every input source is 0.1 V above its well.
    """
    voltages = {"vdd": 1.0, "xdut.bias": 0.6, "a": 0.5, "b": 0.5, "xdut.midp": 0.5, "xdut.midn": 0.52, "c": 0.55, "d": 0.55}
    for stage in ("xfirst", "xsecond"):
        for side in "pn":
            voltages |= {f"xdut.{stage}.source{side}": 0.6, f"xdut.{stage}.drain{side}": 0.35,
                         f"xdut.{stage}.tap{side}": 0.3, f"xdut.{stage}.sink{side}": 0.3}
    voltages = {node: numpy.full_like(TIME, value) for node, value in voltages.items()}
    return voltages | {node: numpy.asarray(value) + 0 * TIME for node, value in chosen.items()}


def test_devices_follow_the_hierarchy_and_the_rules():
    devices = found()
    assert len(devices) == 2 + 2 * 13
    idle = {name for name, device in devices.items() if not device.saturated}
    assert idle == {f"xdut.{stage}.{name}" for stage in ("xfirst", "xsecond") for name in ("xlp2", "xln2", "xdummy")}
    assert devices["xdut.xbank.xd"].saturated

    inputs = {name: device.bulk for name, device in devices.items() if device.bulk_driven}
    assert inputs == {"xdut.xfirst.xinp": "a", "xdut.xfirst.xinn": "b",
                      "xdut.xsecond.xinp": "xdut.midp", "xdut.xsecond.xinn": "xdut.midn"}

    second = devices["xdut.xsecond.xop2"]
    assert (second.kind, second.drain, second.gate, second.source, second.bulk) == \
        ("n", "c", "xdut.xsecond.drainp", "xdut.xsecond.sinkp", "0")
    assert devices["xdut.xfirst.xtp"].gate == "xdut.bias" and devices["xdut.xfirst.xtp"].source == "vdd"
    assert devices["xdut.xbank.xn1"].drain == "xdut.bias" and devices["xdut.xbank.xn1"].gate == "ibias"


def test_probes_are_the_nodes_the_figures_read():
    devices = found()
    nodes = headroom.probes(devices.values())
    assert "0" not in nodes and len(nodes) == len(set(nodes))
    assert {"a", "b", "c", "d", "vdd", "xdut.midp", "xdut.xfirst.sourcep", "xdut.xsecond.tapn"} <= set(nodes)
    assert "ibias" not in nodes


def test_headroom_of_a_known_swing_at_the_run_temperature():
    devices = found().values()
    assert headroom.headroom(devices, traces(), 27) == (pytest.approx(0.2 / 0.10346, rel=1e-3), "xdut.xfirst.xop2")

    # outn swings 0.1 V about 0.45 V over a sink tap at 0.3 V; 4 kT/q is 103.46 mV at 27 C and 118.28 mV at 70 C
    dip = traces(d=0.45 + 0.1 * WAVE)
    assert headroom.headroom(devices, dip, 27) == (pytest.approx(0.05 / 0.10346, rel=1e-3), "xdut.xsecond.xon2")
    assert headroom.headroom(devices, dip, 70) == (pytest.approx(0.05 / 0.11828, rel=1e-3), "xdut.xsecond.xon2")


def test_headroom_reads_a_pmos_from_source_to_drain():
    devices = found().values()
    # the tail's drain 0.12 V below vdd, a VDS of -0.12 V, is 0.12 V of headroom
    ratio, name = headroom.headroom(devices, traces(**{"xdut.xsecond.sourcen": 0.88, "xdut.xsecond.drainn": 0.7}), 27)
    assert name == "xdut.xsecond.xtn"
    assert ratio == pytest.approx(0.12 / 0.10346, rel=1e-3)


def test_headroom_takes_the_worse_device_in_either_order():
    devices = found().values()
    for low, high in (("xfirst", "xsecond"), ("xsecond", "xfirst")):
        voltages = traces(**{f"xdut.{low}.tapp": 0.09, f"xdut.{high}.tapp": 0.11})
        assert headroom.headroom(devices, voltages, 27) == (pytest.approx(0.09 / 0.10346, rel=1e-3), f"xdut.{low}.xlp1")


def test_upper_device_of_a_diode_and_a_dummy_are_not_judged():
    devices = found().values()
    # the upper device of the first stage's diode works at 50 mV and the dummy at 0 V, yet the worst stays
    # the 0.2 V of xop2
    assert headroom.headroom(devices, traces(), 27)[1] == "xdut.xfirst.xop2"
    # a rail diode is judged like any other device
    assert headroom.headroom(devices, traces(**{"xdut.bias": 0.95}), 27) == (pytest.approx(0.05 / 0.10346, rel=1e-3), "xdut.xbank.xd")


def test_forward_voltage_of_a_known_swing_and_its_sign():
    devices = found().values()
    assert headroom.forward_voltage(devices, traces())[0] == pytest.approx(0.1, rel=1e-6)

    # the well swings against the source: 0.1 V plus 0.01 V plus 0.05 V at the peak
    voltages = traces(**{"xdut.xsecond.sourcen": 0.6 + 0.01 * WAVE, "xdut.midn": 0.5 - 0.05 * WAVE})
    assert headroom.forward_voltage(devices, voltages) == (pytest.approx(0.16, rel=1e-3), "xdut.xsecond.xinn")

    # every well above its source is a reverse bias, and the least reverse one is the figure
    reverse = traces(**{node: 0.75 for node in ("a", "b", "xdut.midp")}, **{"xdut.midn": 0.65})
    assert headroom.forward_voltage(devices, reverse) == (pytest.approx(-0.05, rel=1e-6), "xdut.xsecond.xinn")


def test_forward_voltage_takes_the_larger_in_either_order():
    devices = found().values()
    for lower, higher, device in (("a", "xdut.midp", "xdut.xfirst.xinp"), ("xdut.midp", "a", "xdut.xsecond.xinp")):
        voltages = traces(**{lower: 0.48, higher: 0.49})
        assert headroom.forward_voltage(devices, voltages) == (pytest.approx(0.12, rel=1e-6), device)


def test_a_missing_or_broken_trace_fails():
    devices = found()
    voltages = traces()
    del voltages["xdut.xsecond.sinkp"]
    with pytest.raises(measure.MeasurementError, match="xdut.xsecond.sinkp"):
        headroom.headroom(devices.values(), voltages, 27)
    voltages = traces()
    voltages["a"] = numpy.full_like(TIME, numpy.nan)
    with pytest.raises(measure.MeasurementError):
        headroom.forward_voltage(devices.values(), voltages)
    with pytest.raises(measure.MeasurementError):
        headroom.headroom([], voltages, 27)
    with pytest.raises(measure.MeasurementError):
        headroom.forward_voltage([device for device in devices.values() if not device.bulk_driven], voltages)


def test_a_garbled_netlist_fails():
    text = (CASES / "headroom_cells.spice").read_text()
    broken = {
        "unended": text.rsplit(".ends", 1)[0],
        "nested": text.replace(".ends bank\n", "", 1),
        "three_terminals": text.replace("xop2 outp drainp sinkp vss", "xop2 outp drainp sinkp", 1),
        "pins": text.replace("xfirst inp inn midp midn bias vdd vss stage", "xfirst inp inn midp midn vdd vss stage", 1),
        "no_devices": text.replace("sg13_lv_", "other_"),
        "stray_continuation": "+ w=1u\n" + text,
        "defined_twice": text + text[text.index(".subckt bank"):text.index(".ends bank") + len(".ends bank")] + "\n",
    }
    for name, content in broken.items():
        with pytest.raises(measure.MeasurementError):
            found(text=content)
    with pytest.raises(measure.MeasurementError, match="no subcircuit"):
        headroom.devices([(text, "cells")], TOP, ("stage", "ota"))
    with pytest.raises(measure.MeasurementError):
        found(top="xdut a b c d vdd 0 chain\n")


def test_the_filter_cells_give_every_ota_and_the_bank():
    devices = headroom.cell_devices(Path(__file__).parents[1], "xfilter inp inn outp outn vcm ibias trim3 trim2 trim1 trim0 vdd 0 durabiquad_loaded\n")
    for name in ("xota_in", "xota_fb", "xota_fwd", "xota_q", "xbias"):
        assert any(device.name.startswith(f"xfilter.xcore.{name}.") for device in devices)
    wells = {(device.name.split(".")[2], device.bulk) for device in devices if device.bulk_driven}
    assert wells == {("xota_in", "inp"), ("xota_in", "inn"), ("xota_fb", "outp"), ("xota_fb", "outn"),
                     ("xota_fwd", "xfilter.xp"), ("xota_fwd", "xfilter.xn"), ("xota_q", "outp"), ("xota_q", "outn")}
