# ==============================================================================
# test_production.py
# Tests of the one-measurement production trim
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from taigate.errors import MeasurementError
from taigate.production import (C0_FARAD, DESIGN_PEAKS_HZ, OUT_OF_BAND, STEP_FARAD, TANK_HENRY,
                                UNREADABLE, Trim, capacitance, failure, file_measurement, fit_tank,
                                main, resonance, tank_peaks, trim_die)
from taigate.rf import peak_frequency
from taigate.touchstone import read_touchstone, write_touchstone
from taigate.trim import OFFSET_LIMIT_HZ

ROOT       = Path(__file__).resolve().parents[1]
TARGET_HZ  = 2.44e9
SWEEP_HZ   = np.linspace(1.9e9, 3.1e9, 241)
SERIES_OHM = 1000.0
SHUNT_OHM  = 2000.0
PORT_OHM   = 50.0
HIGH       = (1.126, 1.16)
LOW        = (0.882, 0.85)


# ------------------------------------------------------------------------------
# Synthetic dice
# ------------------------------------------------------------------------------

def tank_network(farad, name="tank"):
    """A parallel tank of TANK_HENRY shunting the middle of two series resistors.

    The S21 peak lies exactly where the tank resonates, because the tank's
    susceptance is the only imaginary part in the path.
    """
    omega = 2 * np.pi * SWEEP_HZ
    shunt = 1 / SHUNT_OHM + 1j * omega * farad + 1 / (1j * omega * TANK_HENRY)

    # ABCD of series, shunt, series
    a = 1 + SERIES_OHM * shunt
    b = SERIES_OHM * (2 + SERIES_OHM * shunt)
    c = shunt
    d = a
    denominator = a + b / PORT_OHM + c * PORT_OHM + d

    s = np.empty((len(SWEEP_HZ), 2, 2), dtype=complex)
    s[:, 0, 0] = (a + b / PORT_OHM - c * PORT_OHM - d) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 0, 1] = 2 / denominator
    s[:, 1, 1] = (-a + b / PORT_OHM - c * PORT_OHM + d) / denominator
    frequency = skrf.Frequency.from_f(SWEEP_HZ, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=PORT_OHM, name=name)


class Die:
    """A die whose plates and bank units sit at their own ratios to design."""

    def __init__(self, plates, units):
        self.c0 = C0_FARAD * plates
        self.step = STEP_FARAD * units
        self.asked = []

    def peak(self, code):
        return resonance(self.c0 + code * self.step)

    def __call__(self, code):
        self.asked.append(code)
        return tank_network(self.c0 + code * self.step, name=f"code{code}")


class PeakTable:
    """A die given by the peak of each code that may be measured."""

    def __init__(self, peaks):
        self.peaks = peaks
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        if code not in self.peaks:
            raise AssertionError(f"code {code} was not expected to be measured")
        return tank_network(capacitance(self.peaks[code]), name=f"code{code}")


def between(fraction, corner):
    return tuple(1 + fraction * (scale - 1) for scale in corner)


def step_division_code(peak):
    """The code that dividing the capacitance error by the design step gives."""
    steps = (capacitance(TARGET_HZ) - capacitance(peak)) / STEP_FARAD
    return int(np.clip(round(3 + steps), 0, 7))


# ------------------------------------------------------------------------------
# Tank equation
# ------------------------------------------------------------------------------

def test_synthetic_peak_is_the_resonance():
    for farad in (0.55e-12, 0.70e-12, 0.85e-12):
        assert peak_frequency(tank_network(farad)) == pytest.approx(resonance(farad), abs=20e3)


def test_capacitance_and_resonance_invert():
    # 5.25 nH and 810.4 fF resonate at 2.44 GHz
    assert capacitance(TARGET_HZ) * 1e15 == pytest.approx(810.40, rel=1e-4)
    assert resonance(capacitance(2.3e9)) == pytest.approx(2.3e9, rel=1e-12)


def test_fit_recovers_an_exact_tank():
    peaks = tank_peaks(700e-15, 30e-15)
    c0, step = fit_tank(peaks)

    assert c0 * 1e15 == pytest.approx(700, rel=1e-9)
    assert step * 1e15 == pytest.approx(30, rel=1e-9)
    assert peaks[0] - peaks[1] > peaks[6] - peaks[7] > 0


def test_design_constants_follow_from_the_design_peaks():
    c0, step = fit_tank(DESIGN_PEAKS_HZ)

    assert c0 * 1e15 == pytest.approx(C0_FARAD * 1e15, rel=1e-4)
    assert step * 1e15 == pytest.approx(STEP_FARAD * 1e15, rel=1e-4)
    for code, peak in tank_peaks(C0_FARAD, STEP_FARAD).items():
        assert peak == pytest.approx(DESIGN_PEAKS_HZ[code], abs=5e6)


@pytest.mark.parametrize("peaks, reason", [
    ({3: 2.44e9},                "at least two codes"),
    ({2: 2.48e9, 3: float("nan")}, "code 3 is not a positive number"),
    ({2: 2.48e9, 3: -2.44e9},    "code 3 is not a positive number"),
])
def test_fit_refuses_bad_peaks(peaks, reason):
    with pytest.raises(MeasurementError, match=reason):
        fit_tank(peaks)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# plates, units, ratio, predicted code, measured codes, chosen code, offset in MHz
# The low corner die is out of band, because code 7 leaves its peak 42.1 MHz high.
DICE = {
    "typical":         ((1.0, 1.0),            1.0000, 3, [3],       3,  +12.5),
    "high corner":     (HIGH,                  1.1289, 0, [3, 0],    0,  -23.0),
    "low corner":      (LOW,                   0.8793, 7, [3, 7],    7,  +42.1),
    "82% high":        (between(0.82, HIGH),   1.1057, 0, [3, 0],    0,   +1.7),
    "66% high":        (between(0.66, HIGH),   1.0851, 1, [3, 1],    1,  -14.0),
    "40% high":        (between(0.40, HIGH),   1.0516, 2, [3, 2],    2,  -13.1),
    "34% low":         (between(0.34, LOW),    0.9589, 5, [3, 5],    5,   -3.4),
    "65% low":         (between(0.65, LOW),    0.9215, 6, [3, 6],    6,  +14.0),
    "90% low":         (between(0.90, LOW),    0.8913, 7, [3, 7],    7,  +24.8),
    "69% high":        (between(0.69, HIGH),   1.0889, 0, [3, 0, 1], 1,  -18.3),
    "split plates":    ((0.882, 1.16),         0.9058, 7, [3, 7, 6], 6,   +6.2),
    "beyond low":      ((0.80, 0.80),          0.8000, 7, [3, 7],    7, +157.7),
    "beyond high":     ((1.20, 1.20),          1.2000, 0, [3, 0],    0, -98.72),
}


@pytest.mark.parametrize("name", DICE)
def test_known_dice(name):
    scales, ratio, predicted, measured, code, offset_mhz = DICE[name]
    die = Die(*scales)

    result = trim_die(die)

    assert result.ratio == pytest.approx(ratio, abs=1e-4)
    assert result.predicted == predicted
    assert die.asked == measured
    assert list(result.peaks) == measured
    assert result.code == code
    assert result.offset_hz / 1e6 == pytest.approx(offset_mhz, abs=0.06)
    assert result.offset_hz == pytest.approx(die.peak(code) - TARGET_HZ, abs=20e3)


def test_step_division_picks_the_wrong_code_where_the_tank_equation_does_not():
    # The die is placed toward the low corner, where the step division stops
    # a code short over a wide span. Toward the high corner its wrong code
    # costs barely 15 MHz.
    die = Die(*between(0.72, LOW))
    wrong = step_division_code(die.peak(3))

    result = trim_die(die)

    assert wrong == 6
    assert (die.peak(6) - TARGET_HZ) / 1e6 == pytest.approx(25.5, abs=0.06)
    assert result.code == 7
    assert abs(result.offset_hz) < abs(die.peak(6) - TARGET_HZ) - 15e6


def test_neighbour_fixes_a_prediction_one_off():
    # plates at the low corner, bank units at the high corner
    die = Die(0.882, 1.16)

    result = trim_die(die)

    assert result.predicted == 7
    assert (result.peaks[7] - TARGET_HZ) / 1e6 == pytest.approx(-33.1, abs=0.06)
    assert result.code == 6
    assert (result.peaks[6] - TARGET_HZ) / 1e6 == pytest.approx(+6.2, abs=0.06)


def test_neighbour_that_is_code_3_is_not_measured_again():
    # The bank units at the high corner leave the prediction at code 2, more
    # than half a step above the target, and code 3 is the nearer.
    die = Die(1.014, 1.16)

    result = trim_die(die)

    assert result.predicted == 2
    assert die.asked == [3, 2]
    assert result.code == 3
    assert (result.peaks[2] - TARGET_HZ) / 1e6 == pytest.approx(+20.6, abs=0.06)
    assert (result.peaks[3] - TARGET_HZ) / 1e6 == pytest.approx(-19.4, abs=0.06)


def test_nearer_of_predicted_and_neighbour_is_kept():
    # Code 3 at 2.48 GHz predicts code 4 with a step near 33 MHz, so 2.462 GHz
    # is more than half a step high. Code 5 lies further off on the other side.
    die = PeakTable({3: 2.480e9, 4: 2.462e9, 5: 2.410e9})

    result = trim_die(die)

    assert result.predicted == 4
    assert die.asked == [3, 4, 5]
    assert result.code == 4


def test_within_half_a_step_no_neighbour_is_measured():
    die = PeakTable({3: 2.480e9, 4: 2.455e9})

    result = trim_die(die)

    assert die.asked == [3, 4]
    assert result.code == 4
    assert result.offset_hz == pytest.approx(15e6, abs=20e3)


@pytest.mark.xfail(strict=True, reason="code 7 leaves the low corner die 42.1 MHz high")
def test_every_die_between_the_corners_lands_within_25_mhz():
    worst = 0.0
    for plates in np.linspace(LOW[0], HIGH[0], 9):
        for units in np.linspace(LOW[1], HIGH[1], 9):
            die = Die(plates, units)
            result = trim_die(die)
            assert len(die.asked) <= 3
            worst = max(worst, abs(result.offset_hz))
    assert 15e6 < worst < 25e6


# ------------------------------------------------------------------------------
# Broken measurements
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("die_missing_code{code}.s2p", r"die_missing_code3.s2p: file not found; measure trim code 3"),
    ("die_garbled_code{code}.s2p", r"die_garbled_code3.s2p:5: cannot parse line"),
    ("die_oneport_code{code}.s1p", r"die_oneport_code3.s1p: a 2-port Touchstone file must end in \.s2p"),
    ("die_oneport_code{code}.s2p", r"die_oneport_code3.s2p:3: 3 columns where 9 are expected"),
])
def test_broken_files_raise(cases, name, reason):
    with pytest.raises(MeasurementError, match=reason):
        trim_die(file_measurement(str(cases / name)))


@pytest.mark.parametrize("pattern, reason", [
    ("die_code.s2p",           "does not hold {code}"),
    ("die_{lot}_code{code}.s2p", "no braces other than {code}"),
])
def test_bad_patterns_raise(pattern, reason):
    with pytest.raises(MeasurementError, match=reason):
        file_measurement(pattern)


def test_peak_at_the_sweep_edge_names_the_code():
    die = PeakTable({3: 1.5e9})

    with pytest.raises(MeasurementError, match="trim code 3: .*sweep edge"):
        trim_die(die)


def test_garbled_confirming_file_raises(tmp_path, cases):
    die = Die(*HIGH)
    write_touchstone(die(3), tmp_path / "die_code3.s2p")
    (tmp_path / "die_code0.s2p").write_text((cases / "die_garbled_code3.s2p").read_text())

    with pytest.raises(MeasurementError, match=r"die_code0.s2p:5: cannot parse line"):
        trim_die(file_measurement(str(tmp_path / "die_code{code}.s2p")))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_die(folder, die, codes):
    for code in codes:
        write_touchstone(die(code), folder / f"die07_code{code}.s2p")
    return str(folder / "die07_code{code}.s2p")


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "taigate.production", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    assert all(len(pair) == 2 for pair in pairs), stdout
    return {name: float(value) for name, value in pairs}


def test_command_on_a_die_that_needs_the_neighbour(tmp_path):
    pattern = write_die(tmp_path, Die(*between(0.69, HIGH)), range(8))

    result = command(pattern)

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({
        "ratio":           1.08894,
        "predicted_code":  0,
        "peak_code3_ghz":  2.3502,
        "peak_code0_ghz":  2.4600,
        "peak_code1_ghz":  2.4217,
        "measurements":    3,
        "code":            1,
        "peak_offset_mhz": -18.3,
    }, abs=1e-4)
    assert list(figures(result.stdout)) == ["ratio", "predicted_code", "peak_code3_ghz",
                                            "peak_code0_ghz", "peak_code1_ghz", "measurements",
                                            "code", "peak_offset_mhz"]


def test_command_on_a_typical_die_reads_one_file(tmp_path):
    pattern = write_die(tmp_path, Die(1.0, 1.0), [3])

    result = command(pattern)

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({
        "ratio":           1.0,
        "predicted_code":  3,
        "peak_code3_ghz":  2.4525,
        "measurements":    1,
        "code":            3,
        "peak_offset_mhz": +12.5,
    }, abs=1e-4)


@pytest.mark.parametrize("codes, missing", [
    ([],     3),
    ([3],    0),
    ([3, 0], 1),
])
def test_command_names_the_code_to_measure(tmp_path, codes, missing):
    pattern = write_die(tmp_path, Die(*between(0.69, HIGH)), codes)

    result = command(pattern)

    assert result.returncode == 1
    assert result.stdout == ""
    assert f"die07_code{missing}.s2p: file not found; measure trim code {missing}" in result.stderr


def test_command_refuses_a_one_port_file(cases):
    result = command(str(cases / "die_oneport_code{code}.s1p"))

    assert result.returncode == 1
    assert "must end in .s2p" in result.stderr


def test_command_usage():
    assert main([]) == 2
    assert main(["a{code}.s2p", "b{code}.s2p"]) == 2


# ------------------------------------------------------------------------------
# Dice that no code brings into band
# ------------------------------------------------------------------------------

# Every peak of a die_fNNNN case sits at NNNN thousandths of the design peaks.
# die, exit status, chosen code, offset in MHz
SCALED_DICE = {
    "die_f0900": (3, 0, -130.3),
    "die_f0934": (3, 0,  -43.0),
    "die_f0936": (0, 0,  -37.9),
    "die_f1066": (0, 7,  +37.7),
    "die_f1068": (3, 7,  +42.3),
}


def failure_line(code, offset_mhz):
    return (f"production: FAIL, code {code} leaves the S21 peak {offset_mhz:+.1f} MHz "
            f"from 2.44 GHz, more than 40 MHz")


def test_limit_is_the_peak_offset_row():
    assert OFFSET_LIMIT_HZ == 40e6
    assert OUT_OF_BAND == 3
    assert UNREADABLE == 1


@pytest.mark.parametrize("peak, in_band", [
    (2.4800e9, True),
    (2.4001e9, True),
    (2.4000e9, True),
    (2.4802e9, False),
    (2.3998e9, False),
    (2.5200e9, False),
])
def test_limit_is_held_on_both_sides(peak, in_band):
    result = Trim(code=5, predicted=5, ratio=1.0, peaks={5: peak})

    assert result.in_band() is in_band
    assert (failure(result) is None) is in_band


def test_failure_names_code_and_offset():
    result = Trim(code=6, predicted=6, ratio=1.0, peaks={6: 2.3985e9})

    assert failure(result) == failure_line(6, -41.5)
    assert failure(result, limit=45e6) is None


@pytest.mark.parametrize("die", SCALED_DICE)
def test_command_on_a_scaled_die(cases, die):
    status, code, offset_mhz = SCALED_DICE[die]

    result = command(str(cases / f"{die}_code{{code}}.s2p"))
    printed = figures(result.stdout)

    assert result.returncode == status, result.stderr
    assert printed["code"] == code
    assert printed["measurements"] == 2
    assert printed["peak_offset_mhz"] == pytest.approx(offset_mhz, abs=0.06)
    if status:
        assert result.stderr.splitlines() == [failure_line(code, offset_mhz)]
    else:
        assert result.stderr == ""


def test_scaled_dice_match_their_generator(cases, tmp_path):
    spec = importlib.util.spec_from_file_location("make_dice", cases / "make_dice.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)

    written = generator.write_dice(tmp_path)

    assert sorted(path.name for path in written) == \
        sorted(path.name for path in cases.glob("die_f*_code*.s2p"))
    for path in written:
        committed = read_touchstone(cases / path.name)
        fresh = read_touchstone(path)
        np.testing.assert_array_equal(committed.f, fresh.f)
        np.testing.assert_allclose(committed.s, fresh.s, rtol=1e-11, atol=0)
        assert (cases / path.name).read_text().splitlines()[:3] == path.read_text().splitlines()[:3]


def test_scaled_die_with_a_missing_code_is_unreadable(cases, tmp_path):
    (tmp_path / "die_code3.s2p").write_text((cases / "die_f0900_code3.s2p").read_text())

    result = command(str(tmp_path / "die_code{code}.s2p"))

    assert result.returncode == 1
    assert result.stdout == ""
    assert "die_code0.s2p: file not found; measure trim code 0" in result.stderr
