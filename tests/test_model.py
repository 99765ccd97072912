# Model bench tests

import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
import model  # noqa: E402
import model_make_cases as case  # noqa: E402
from measure import MeasureError  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_bench")


@pytest.fixture
def bench(tmp_path):
    folder = tmp_path / "bench"
    shutil.copytree(CASE, folder)
    return folder


def test_parameters_of_a_known_bench():
    values = model.parameters(CASE)
    reference_units = 32 + case.HALF_UNITS
    assert values["reset_level"] == pytest.approx(case.level(reference_units), abs=1e-9)
    assert values["reset_slope"] == pytest.approx(
        case.SLOPE + 2 * case.CURVATURE * case.HALF_UNITS, rel=1e-4)
    assert values["reset_curvature"] == pytest.approx(case.CURVATURE, rel=1e-3)
    assert values["half_units"] == pytest.approx(case.HALF_UNITS, rel=1e-4)
    assert values["reset_ibias_slope"] == pytest.approx(case.IBIAS_SLOPE, rel=1e-3)
    assert values["gm1"] == pytest.approx(case.GM1, rel=1e-6)
    assert values["gain_reset"] == pytest.approx(case.GM1 / case.OUTPUT_CONDUCTANCE_RESET, rel=1e-6)
    assert values["gain_top"] == pytest.approx(case.GM1 / case.OUTPUT_CONDUCTANCE_TOP, rel=1e-6)
    assert values["c_out"] == pytest.approx(case.C_OUT, rel=1e-6)
    assert values["cin"] == pytest.approx(case.CIN, rel=1e-6)
    assert values["cf"] == pytest.approx(case.CF, rel=1e-6)
    assert values["cg"] == pytest.approx(case.CG, rel=1e-6)
    assert values["reset_charge"] == pytest.approx(-case.CF * case.RESET_STEP, rel=1e-4)
    assert values["tau"] == pytest.approx(case.TAU, rel=0.01)
    assert values["supply_current"] == pytest.approx(case.SUPPLY_CURRENT, rel=1e-6)


def test_pedestals_follow_the_level():
    values = model.parameters(CASE)
    slope = (case.PEDESTAL_HIGH - case.PEDESTAL_LOW) / case.TOP
    reset_sample = case.RESET_32 + case.RESET_STEP
    expected = case.PEDESTAL_LOW + slope * (values["reset_level"] - reset_sample)
    # within 2 uV, the step's last settling before SHS opens
    assert values["pedestal_reset"] == pytest.approx(expected, abs=2e-6)
    assert values["pedestal_top"] == pytest.approx(expected + slope * model.SWING, abs=2e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_reset_curve_keeps_the_curvature_sign(sign):
    def level(x):
        return 0.62 + 0.3e-3 * x + sign * 1e-6 * x * x

    levels = {name: level(x) for name, x in
              (("reset_0", -32), ("reset_32", 0), ("reset_63", 31), ("reset_32_half", 0.5))}
    levels["reset_32_half_ibias"] = levels["reset_32_half"] - 0.5e-3
    values = model.reset_curve(levels, 10e-9)
    assert values["reset_curvature"] == pytest.approx(sign * 1e-6, rel=1e-6)
    assert values["reset_slope"] == pytest.approx(0.3e-3 + sign * 1e-6, rel=1e-6)
    assert values["half_units"] == pytest.approx(0.5, rel=1e-6)
    assert values["reset_ibias_slope"] == pytest.approx(-50e3, rel=1e-6)


def test_reset_curve_refuses_a_falling_level():
    levels = {"reset_0": 0.63, "reset_32": 0.62, "reset_63": 0.61, "reset_32_half": 0.6198,
              "reset_32_half_ibias": 0.62}
    with pytest.raises(MeasureError, match="does not rise"):
        model.reset_curve(levels, 10e-9)


def test_reset_curve_refuses_a_half_unit_far_from_half():
    levels = {"reset_0": 0.61, "reset_32": 0.62, "reset_63": 0.63,
              "reset_32_half": 0.6203, "reset_32_half_ibias": 0.6203}
    with pytest.raises(MeasureError, match="HALF"):
        model.reset_curve(levels, 10e-9)


def test_missing_level_fails(bench):
    path = bench / "blocks.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("reset_63")))
    with pytest.raises(MeasureError, match="reset_63"):
        model.parameters(str(bench))


@pytest.mark.parametrize("name", ["gate_top.dat", "step.dat", "blocks.txt"])
def test_missing_file_fails(bench, name):
    (bench / name).unlink()
    with pytest.raises(MeasureError, match="not found"):
        model.parameters(str(bench))


def test_garbled_table_fails(bench):
    path = bench / "output_reset.dat"
    lines = path.read_text().splitlines(True)
    lines[2] = lines[2].replace("e-08", "e-0x", 1)
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        model.parameters(str(bench))


def test_wrong_sign_of_gm1_fails(bench):
    path = bench / "gate_reset.dat"
    path.write_text(path.read_text().replace("-2.000000000e-04", "2.000000000e-04"))
    with pytest.raises(MeasureError, match="positive"):
        model.parameters(str(bench))


def test_step_without_a_response_fails(bench):
    path = bench / "step.dat"
    rows = path.read_text().splitlines()
    flat = [rows[0]] + [" ".join([row.split()[0], "6.2e-01", "6.2e-01", "6.2e-01", "1.8e-05"])
                        for row in rows[1:]]
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(MeasureError, match="10 mV fall"):
        model.parameters(str(bench))


@pytest.mark.parametrize("model_cds,expected", [(0.6072, 1.2), (0.5928, 1.2), (0.603, 0.5)])
def test_error_pct_either_side(model_cds, expected):
    assert model.error_pct(model_cds, 0.6) == pytest.approx(expected, rel=1e-6)


def test_error_pct_needs_a_transistor_output():
    with pytest.raises(MeasureError):
        model.error_pct(0.6, 0.0)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_reads_a_pixel_step(tmp_path):
    values = model.parameters(CASE)
    header = model.parameter_header(values, "the test case")
    held = model.run_model(str(tmp_path), header, 0.889, 0.739, 1.8)
    cds = held["hs_held"] - held["hr_held"]
    # gain -Cin/Cf less the loop-gain error, with the pedestals' difference
    rise = case.CIN / case.CF * 0.150
    beta = case.CF / (case.CIN + case.CF + case.CG)
    gain = 1 / (1 / values["gain_reset"] + (1 / values["gain_top"] - 1 / values["gain_reset"])
                * rise / (2 * model.SWING))
    expected = rise * (1 - 1 / (gain * beta))
    expected += (values["pedestal_top"] - values["pedestal_reset"]) * expected / model.SWING
    assert cds == pytest.approx(expected, rel=2e-4)
    assert held["hr_held"] == pytest.approx(
        values["reset_level"] - values["reset_charge"] / case.CF + values["pedestal_reset"],
        abs=20e-6)


def test_bench_outside_signoff_fails():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "model.py")
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_failed_deck_fails_the_bench(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8",
                       SIGNOFF_HEADER=str(tmp_path / "nokit_header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "nokit_cells.spice"))
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "model.py")
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout
    assert "model:" in result.stderr
