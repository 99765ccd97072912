# Model record and noise plot tests

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import plot_noise  # noqa: E402
import records  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def column(seed, residual, untrimmed=0.0, code=32, calibrated=1, predicted=None):
    return {"seed": seed, "point": 0, "ibias_mismatch": 0.0, "step_v": 0.15,
            "calibrated": calibrated, "read": 1, "code": code, "untrimmed_v": untrimmed,
            "residual_v": residual,
            "predicted_v": residual if predicted is None else predicted,
            "hr_v": 0.62, "hs_v": 1.22}


# Testbench output

def test_columns_of_a_known_log():
    rows = records.parse_columns(open(case("records_columns.log")).read(), "log")
    assert [row["seed"] for row in rows] == [1, 2, 3]
    assert rows[1]["code"] == 31
    assert rows[1]["residual_v"] == pytest.approx(-3e-4)
    assert rows[0]["untrimmed_v"] == pytest.approx(-8e-4)


@pytest.mark.parametrize("name,words", [
    ("records_columns_garbled.log", "code is '3x1'"),
    ("records_columns_missing.log", "no residual_v"),
    ("records_columns_unparsed.log", "unparsed line"),
])
def test_broken_logs_are_refused(name, words):
    with pytest.raises(records.RecordError, match=words):
        records.parse_columns(open(case(name)).read(), name)


def test_log_without_columns_is_refused():
    with pytest.raises(records.RecordError, match="no column lines"):
        records.parse_columns("record: 0 columns\n", "empty")


# Trim statistics

def test_trim_statistics_of_known_columns():
    rows = records.parse_columns(open(case("records_columns.log")).read(), "log")
    figures = records.trim_statistics(rows)
    assert figures["worst"] == pytest.approx(-3e-4)
    assert figures["worst_seed"] == 2
    assert figures["mean"] == pytest.approx(0.0, abs=1e-12)
    # sample deviation of 0.1, -0.3 and 0.2 mV: sqrt((0.01 + 0.09 + 0.04) / 2) mV
    assert figures["sigma"] == pytest.approx(math.sqrt(0.07) * 1e-3, rel=1e-9)
    assert figures["untrimmed_worst"] == pytest.approx(2e-3)
    assert (figures["code_low"], figures["code_high"]) == (30, 34)
    assert figures["failures"] == []


@pytest.mark.parametrize("order", [1, -1])
def test_trim_worst_in_either_order(order):
    rows = [column(1, 0.2e-3, untrimmed=-3e-3), column(2, -0.25e-3, untrimmed=2e-3)][::order]
    figures = records.trim_statistics(rows)
    assert figures["worst"] == pytest.approx(-0.25e-3)
    assert figures["worst_seed"] == 2
    assert figures["untrimmed_worst"] == pytest.approx(-3e-3)
    assert figures["untrimmed_worst_seed"] == 1


def test_residual_over_the_limit_is_a_failure():
    figures = records.trim_statistics([column(1, 0.1e-3), column(2, -0.61e-3, code=0)])
    assert figures["over"] == 1
    assert figures["failures"] == ["seed 2: residual -0.6100 mV at code 0"]


def test_unfinished_and_unsettled_columns_are_failures():
    rows = [column(1, 0.1e-3), column(2, 0.2e-3), column(3, 0.0, calibrated=0),
            column(4, 0.1e-3, predicted=0.1e-3 + 5e-6)]
    figures = records.trim_statistics(rows)
    assert len(figures["failures"]) == 2
    assert figures["sigma"] == pytest.approx(math.sqrt(0.005) * 1e-3, rel=1e-9)


def test_trim_statistics_need_two_calibrated_columns():
    with pytest.raises(records.RecordError):
        records.trim_statistics([column(1, 0.1e-3), column(2, 0.0, calibrated=0)])


# Linearity

def test_straight_line_of_known_points():
    slope, intercept = records.straight_line([0, 1, 2, 3], [1, 3, 5, 7])
    assert (slope, intercept) == (pytest.approx(2.0), pytest.approx(1.0))


def test_linearity_of_a_parabola():
    # y = 4x + 1 mV times (0, 1, 4): the best line leaves +1/3, -2/3 and +1/3 mV
    steps = [0.0, 0.075, 0.150]
    outputs = [4 * x + 1e-3 * k for x, k in zip(steps, (0, 1, 4))]
    figures = records.linearity(steps, outputs)
    assert figures["gain"] == pytest.approx(4 + 2e-3 / 0.075, rel=1e-9)
    assert figures["inl"] == pytest.approx(-2e-3 / 3, rel=1e-9)
    assert figures["inl_pct"] == pytest.approx(2e-3 / 3 / (figures["gain"] * 0.15) * 100)


def test_linearity_leaves_out_steps_beyond_the_span():
    steps = [0.0, 0.05, 0.10, 0.15, 0.30]
    outputs = [4 * x for x in steps[:4]] + [0.9]
    figures = records.linearity(steps, outputs)
    assert figures["gain"] == pytest.approx(4.0)
    assert figures["inl"] == pytest.approx(0.0, abs=1e-12)


def test_falling_output_is_refused():
    with pytest.raises(records.RecordError, match="does not rise"):
        records.linearity([0.0, 0.075, 0.15], [0.0, -0.3, -0.6])


def test_short_sweep_is_refused():
    with pytest.raises(records.RecordError, match="does not cover"):
        records.linearity([0.0, 0.05, 0.10], [0.0, 0.2, 0.4])


def test_swing_ends_where_the_gain_falls():
    steps = [0.05 * k for k in range(8)]
    outputs = [4 * min(x, 0.2) for x in steps]
    assert records.swing_end(steps, outputs) == (pytest.approx(0.2), pytest.approx(0.8))
    assert records.swing_end(steps[::-1], outputs[::-1])[0] == pytest.approx(0.2)


def test_swing_that_never_ends_is_refused():
    with pytest.raises(records.RecordError, match="extend the sweep"):
        records.swing_end([0.0, 0.1, 0.2], [0.0, 0.4, 0.8])


# Largest mismatch

def within(low, high):
    return lambda points: [low <= point <= high for point in points]


@pytest.mark.parametrize("low,high", [(-0.091, 0.173), (-0.173, 0.091)])
def test_search_finds_each_edge(low, high):
    found_high, found_low = records.largest_passing(within(low, high), [0.5, -0.5], 0.001)
    assert high - 0.001 <= found_high <= high
    assert low <= found_low <= low + 0.001


def test_search_that_fails_at_zero_is_refused():
    with pytest.raises(records.RecordError, match="no mismatch"):
        records.largest_passing(within(0.1, 0.2), [0.5, -0.5], 0.001)


def test_search_that_is_not_bracketed_is_refused():
    with pytest.raises(records.RecordError, match="still passes"):
        records.largest_passing(within(-0.6, 0.2), [0.5, -0.5], 0.001)


def test_ibias_limits_from_known_parameters():
    parameters = records.read_parameters(case("records_parameters_tt.svh"), "tt")
    high, low = records.ibias_limits(parameters)
    # code 0 lies 12.8 + 1.024 mV below, code 63 12.4 - 0.961 mV above, at 50 mV per uA
    assert high == pytest.approx((0.6 + 12.8 + 1.024) / 50, rel=1e-9)
    assert low == pytest.approx(-(12.4 - 0.961 + 0.6) / 50, rel=1e-9)


def test_ibias_limits_need_a_rising_level():
    with pytest.raises(records.RecordError):
        records.ibias_limits({"RESET_SLOPE": 4e-4, "RESET_CURVATURE": 0.0,
                              "RESET_IBIAS_SLOPE": -5e4})


# Parameter files and the model bench

def test_parameters_of_a_known_file():
    parameters = records.read_parameters(case("records_parameters_tt.svh"), "tt")
    assert parameters["RESET_IBIAS_SLOPE"] == pytest.approx(5e4)
    assert len(parameters) == 4


def test_parameters_of_another_corner_are_refused():
    with pytest.raises(records.RecordError, match="not the model bench's parameters at ss_hot"):
        records.read_parameters(case("records_parameters_tt.svh"), "ss_hot")


def test_garbled_and_missing_parameters_are_refused():
    with pytest.raises(records.RecordError, match="'4.0e-04 V' is not a number"):
        records.read_parameters(case("records_parameters_garbled.svh"), "tt")
    with pytest.raises(records.RecordError, match="not found"):
        records.read_parameters(case("records_parameters_none.svh"), "tt")


def test_model_bench_figures():
    figures = records.model_bench_figures(case("records_model_tt.log"), "tt")
    assert figures["error_pct"] == pytest.approx(0.0213)
    with pytest.raises(records.RecordError, match="no figures at ff_hot"):
        records.model_bench_figures(case("records_model_tt.log"), "ff_hot")


def test_corner_supplies_of_the_limits_file():
    supplies = records.corner_supplies()
    assert supplies["tt"] == 1.8
    assert supplies["ss_cold"] == 1.7
    assert supplies["ff_hot"] == 1.9


def test_garbled_limits_file_is_refused():
    with pytest.raises(records.RecordError):
        records.corner_supplies(case("records_columns.log"))


def test_unknown_record_is_refused():
    script = os.path.join(HERE, "..", "tools", "records.py")
    result = subprocess.run([sys.executable, script, "spread", "tt"], capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_sources_are_copied_and_named(tmp_path, monkeypatch):
    source = tmp_path / "empty.sv"
    source.write_text("")
    monkeypatch.setattr(records, "SOURCES", [str(source)])
    copies = records.snapshot(str(tmp_path / "copies"))
    assert copies == [str(tmp_path / "copies" / "empty.sv")]
    assert records.fingerprint(copies[0]) == "e3b0c44298"
    monkeypatch.setattr(records, "SOURCES", [str(tmp_path / "none.sv")])
    with pytest.raises(records.RecordError, match="none.sv: not found"):
        records.snapshot(str(tmp_path / "copies"))


def test_record_that_cannot_run_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(records, "RUNS", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        records.main(["records.py", "linearity", "tt"])
    assert "model.log: not found" in str(stop.value.code)
    text = (tmp_path / "linearity.md").read_text()
    assert text.startswith("# Linearity of the held output")
    assert "did not run to its end" in text
    assert "## Figures" not in text
    assert not (tmp_path / "linearity.part.md").exists()


# Noise plot

def white_cds_noise(density, first, last, interval, gain):
    omega = 2 * math.pi * interval
    power = density ** 2 * (2 * (last - first)
                            - 2 * (math.sin(omega * last) - math.sin(omega * first)) / omega)
    return math.sqrt(power) / gain


def test_cumulative_noise_of_a_white_spectrum():
    frequencies = [1.0, 1e3, 1e6]
    totals = plot_noise.cumulative_noise(frequencies, [4e-6] * 3, 1.8e-6, 4.0)
    assert totals[0] == 0.0
    assert totals[1] == pytest.approx(white_cds_noise(4e-6, 1.0, 1e3, 1.8e-6, 4.0), rel=1e-9)
    assert totals[2] == pytest.approx(white_cds_noise(4e-6, 1.0, 1e6, 1.8e-6, 4.0), rel=1e-9)
    # white noise is counted once per sample, so well above 1/dt the total tends to
    # sqrt(2 B) times the input density
    assert totals[2] == pytest.approx(1e-6 * math.sqrt(2e6), rel=0.05)


def test_segment_weights_follow_the_cosine():
    weights = plot_noise.segment_weights([1.0, 1.001, 1e8, 1.0001e8], 1.8e-6)
    low = (2 * math.pi * 1.0005 * 1.8e-6) ** 2
    assert weights[0][1] == pytest.approx(low, rel=1e-3)
    middle = 2 * (1 - math.cos(2 * math.pi * weights[2][0] * 1.8e-6))
    assert weights[2][1] == pytest.approx(middle, abs=0.05)
    with pytest.raises(MeasureError):
        plot_noise.segment_weights([1.0, 1.0], 1.8e-6)


def run_plot(folder, tmp_path):
    script = os.path.join(HERE, "..", "tools", "plot_noise.py")
    return subprocess.run([sys.executable, script, folder, "test", str(tmp_path / "noise.png")],
                          capture_output=True, text=True)


def test_noise_plot_of_a_known_run(tmp_path):
    result = run_plot(case("records_noise"), tmp_path)
    assert result.returncode == 0, result.stderr
    expected = white_cds_noise(4e-6, 1.0, 1e6, 1.8e-6, 4.0) * 1e6
    assert f"vn_uv = {expected:.2f}" in result.stdout
    assert (tmp_path / "noise.png").stat().st_size > 0


@pytest.mark.parametrize("name", ["records_noise_garbled", "records_noise_none"])
def test_noise_plot_refuses_broken_runs(name, tmp_path):
    result = run_plot(case(name), tmp_path)
    assert result.returncode != 0
    assert "plot_noise:" in result.stderr
    assert not (tmp_path / "noise.png").exists()
