import math

import numpy
import pytest

from benches import measure, thd


def spectra(harmonics, floor=(), ratio=0.5, fundamental=0.1):
    """Full and half level spectra of a circuit whose harmonic k goes with the drive to power k, plus a floor
    that stays put, both as {harmonic: peak volts}."""
    full = numpy.zeros(40)
    half = numpy.zeros(40)
    full[1], half[1] = fundamental, fundamental * ratio
    for k, value in harmonics.items():
        full[k] = value
        half[k] = value * ratio**k
    for k, value in dict(floor).items():
        full[k] = math.hypot(full[k], value)
        half[k] = math.hypot(half[k], value)
    return full, half


def test_a_clean_circuit_leaves_no_floor():
    full, half = spectra({2: 20e-6, 3: 14e-6, 5: 1e-6, 9: 0.05e-6})
    floor, (_, largest) = thd.trusted(full, half)
    assert floor == pytest.approx(0, abs=1e-12) and largest == pytest.approx(0, abs=1e-12)


def test_each_harmonic_is_held_to_its_own_slope():
    # H3 falling only 12 dB, as H2 does, is read as a floor F with 16^2 = C^2 + F^2 and 4^2 = C^2/64 + F^2
    full, half = spectra({2: 20e-6, 3: 16e-6})
    half[3] = full[3] / 4
    floor, (harmonic, largest) = thd.numerical_floor(full, half)
    assert harmonic == 3
    assert largest == pytest.approx(math.sqrt((16 - 256 / 64) / (1 - 1 / 64)) * 1e-6, rel=1e-6)
    assert floor == pytest.approx(largest, rel=1e-9)


def test_the_floor_of_the_mismatch_sample_is_found():
    # the record that failed before: a 2.7 uV floor in quadrature on H2, H4 and H7 held near 1 to 2 uV
    full, half = spectra({2: 19.5e-6, 3: 13e-6, 4: 0.3e-6}, floor={2: 2.7e-6, 4: 0.9e-6, 7: 1.9e-6})
    floor, (harmonic, largest) = thd.numerical_floor(full, half)
    assert harmonic == 2
    assert largest == pytest.approx(2.7e-6, rel=0.01)
    assert floor == pytest.approx(math.sqrt(2.7**2 + 0.9**2 + 1.9**2) * 1e-6, rel=0.01)


def test_the_largest_floor_is_named_in_either_order():
    for high, low in ((4, 7), (7, 4)):
        full, half = spectra({2: 20e-6}, floor={high: 2e-6, low: 1e-6})
        floor, (harmonic, largest) = thd.numerical_floor(full, half)
        assert harmonic == high and largest == pytest.approx(2e-6, rel=1e-3)


def test_harmonics_that_do_not_fall_fail():
    full, half = spectra({2: 20e-6, 3: 14e-6})
    half[2:10] = full[2:10]
    with pytest.raises(thd.FloorError, match="do not fall"):
        thd.trusted(full, half)


def test_a_floor_near_the_distortion_fails_and_one_well_below_passes():
    full, half = spectra({2: 10e-6}, floor={4: 4e-6})
    with pytest.raises(thd.FloorError):
        thd.trusted(full, half)
    full, half = spectra({2: 10e-6}, floor={4: 2.5e-6})
    assert thd.trusted(full, half)[0] == pytest.approx(2.5e-6, rel=1e-3)


def test_the_drive_ratio_comes_from_the_fundamentals():
    # a half-level record that came out at 0.45 of the full level still judges each harmonic against it
    full, half = spectra({2: 20e-6, 3: 14e-6}, ratio=0.45)
    assert thd.numerical_floor(full, half)[0] == pytest.approx(0, abs=1e-12)


def test_broken_spectra_fail():
    full, half = spectra({2: 20e-6})
    with pytest.raises(measure.MeasurementError):
        thd.numerical_floor(full[:8], half)
    broken = half.copy()
    broken[5] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        thd.numerical_floor(full, broken)
    with pytest.raises(measure.MeasurementError):
        thd.numerical_floor(half, full)
    with pytest.raises(measure.MeasurementError):
        thd.trusted(*spectra({}))
