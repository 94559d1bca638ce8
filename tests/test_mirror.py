import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import mirror  # noqa: E402

CASE = ROOT / "tests" / "cases" / "mirror_ota.spice"


@pytest.mark.parametrize("net, image", [
    ("inp", "inn"), ("drainp", "drainn"), ("source1p", "source2n"), ("source2p", "source1n"),
    ("tail1p_tap", "tail2n_tap"), ("cm_tail1", "cm_tail2"), ("mirrorn_tap", "mirrorp_tap"),
    ("senp", "senn"), ("gate", "gate"), ("vss", "vss"), ("cm_sense", "cm_sense"),
])
def test_mirror_exchanges_the_halves(net, image):
    assert mirror.mirror(net) == image
    assert mirror.mirror(image) == net


def test_parallel_capacitors_add_and_each_partner_meets_its_mirror():
    rows = {partner: (own, image) for partner, own, image in mirror.table(mirror.couplings(CASE), "inp")}
    assert set(rows) == {"drainp", "source2p", "vss", "mirrorn_tap", "inn", "gate"}
    assert rows["drainp"] == pytest.approx((10e-15, 10.1e-15))
    assert rows["source2p"] == pytest.approx((1.5e-15, 1.2e-15))
    assert rows["mirrorn_tap"] == pytest.approx((0.02e-15, 0.0))
    assert rows["inn"] == pytest.approx((1.7e-15, 1.7e-15))


def test_relative_match_above_the_floor_and_absolute_below():
    assert mirror.matched(10e-15, 10.1e-15)
    assert not mirror.matched(1.5e-15, 1.2e-15)
    assert mirror.matched(0.05e-15, 0.051e-15)
    assert not mirror.matched(0.02e-15, 0.0)


def test_a_miss_fails_the_script_and_names_the_row():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "mirror.py"), str(CASE)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    missed = [line.split()[0] for line in result.stdout.splitlines() if line.endswith("  missed")]
    assert missed == ["mirrorn_tap", "source2p"]
    assert "4 matched, 2 missed" in result.stdout


def test_a_net_without_mirror_or_a_missing_netlist_fails():
    with pytest.raises(mirror.NetlistError):
        mirror.table(mirror.couplings(CASE), "vss")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "mirror.py"), str(CASE.with_name("absent.spice"))],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "does not exist" in result.stderr
