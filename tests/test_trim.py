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
