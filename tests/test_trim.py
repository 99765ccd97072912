# Trim bench figure tests

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402


@pytest.mark.parametrize("trimmed,expected", [(0.6004, 0.4), (0.5996, 0.4)])
def test_error_is_the_distance_either_side(trimmed, expected):
    error, _ = trim.figures(0.6, 0.6031, trimmed, 1.8, 1.8)
    assert error == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("untrimmed,expected", [(0.6031, 3.1), (0.5969, -3.1)])
def test_untrimmed_keeps_its_sign(untrimmed, expected):
    _, spread = trim.figures(0.6, untrimmed, 0.6, 1.8, 1.8)
    assert spread == pytest.approx(expected, rel=1e-6)


def test_unfinished_calibration_fails():
    with pytest.raises(MeasureError):
        trim.figures(0.6, 0.603, 0.6, 0.0, 1.8)


def test_bench_outside_signoff_fails():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "trim.py")
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "error_mv" not in result.stdout


# code from the DAC levels

def test_code_reads_d0_first():
    assert trim.code_of([1.8, 0, 0, 0, 0, 1.8], 1.8) == 33
    assert trim.code_of([0, 0, 0, 0, 1.8, 0], 1.8) == 16


@pytest.mark.parametrize("levels", [[0.9, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 5.0], [0, 0, 0]])
def test_code_refuses_an_undecided_or_missing_level(levels):
    with pytest.raises(MeasureError):
        trim.code_of(levels, 1.8)


# effective gain of the trials

def trials_for(gain, offset, reference, trimmed, final_code, lsb, half_units, codes):
    """OUT - VREF that a preamplifier of this gain and output offset would give."""
    result = []
    for code in codes:
        level = trimmed - (final_code + half_units - code) * lsb
        result.append((code, gain * (level - reference) + offset))
    return result


def test_gain_is_recovered_from_the_linear_trials():
    # codes 32, 16, 24 saturate, 28, 30, 29 stay within 0.25 V
    trials = trials_for(250.0, 0.01, 0.6, 0.6001, 29, 0.4e-3, 0.5, [32, 16, 24, 28, 30, 29])
    trials[0] = (32, 1.2)
    trials[1] = (16, -1.2)
    trials[2] = (24, -0.9)
    gain = trim.preamp_gain(trials, 0.6001, 29, 0.4e-3, 0.5, 0.6)
    assert gain == pytest.approx(250.0, rel=1e-6)


def test_gain_keeps_its_sign():
    trials = trials_for(-120.0, 0.0, 0.6, 0.6, 30, 0.4e-3, 0.5, [28, 30, 31])
    assert trim.preamp_gain(trials, 0.6, 30, 0.4e-3, 0.5, 0.6) == pytest.approx(-120.0)


def test_gain_needs_two_linear_codes():
    trials = [(32, 1.0), (16, -1.0), (24, -0.8), (28, 0.1), (28, 0.1)]
    assert trim.preamp_gain(trials, 0.6, 28, 0.4e-3, 0.5, 0.6) is None


def test_gain_refuses_a_lsb_that_is_not_positive():
    with pytest.raises(MeasureError):
        trim.preamp_gain([(28, 0.1), (29, 0.2)], 0.6, 28, -0.4e-3, 0.5, 0.6)


def test_check_takes_no_other_argument():
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "trim.py")
    result = subprocess.run([sys.executable, script, "--tight"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr
