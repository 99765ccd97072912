# Bench figure tests

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def exponential_step(tau, size, start, stop, points=4000, sign=1.0):
    times = [start + (stop - start) * k / points for k in range(points + 1)]
    values = [sign * size * (1 - math.exp(-(t - start) / tau)) for t in times]
    return [0.0] + times, [0.0] + values


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_an_exponential(sign):
    times, values = exponential_step(50e-9, 0.6, 1e-6, 3e-6, sign=sign)
    times[0] = 0.0
    settle = measure.settle_time(times, values, 1e-6, 3e-6, 0.6e-3)
    assert settle == pytest.approx(50e-9 * math.log(1000), rel=0.01)


def test_settle_time_needs_a_step():
    times = [0.0, 1e-6, 2e-6]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, [0.5, 0.5, 0.5], 0.5e-6, 2e-6, 1e-3)


def test_average_of_a_ramp():
    times = [k * 1e-7 for k in range(101)]
    values = [t * 1e6 for t in times]
    assert measure.average(times, values, 2e-6, 6e-6) == pytest.approx(4.0, rel=1e-6)


def two_pole_loop(gain, pole1, pole2, frequencies):
    magnitudes, phases = [], []
    for f in frequencies:
        t = gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))
        magnitudes.append(20 * math.log10(abs(t)))
        phases.append(math.degrees(math.atan2(t.imag, t.real)))
    return magnitudes, measure.unwrap_degrees(phases)


def test_phase_margin_of_a_two_pole_loop():
    frequencies = [10 ** (k / 200) for k in range(0, 1801)]
    magnitudes, phases = two_pole_loop(1000.0, 1e3, 10e6, frequencies)
    # crossing near 1 MHz: phase -90 - atan(0.1)
    crossing = next(f for f, m in zip(frequencies, magnitudes) if m < 0)
    expected = 90.0 - math.degrees(math.atan(crossing / 10e6))
    assert measure.phase_margin(frequencies, magnitudes, phases) == pytest.approx(expected, abs=0.3)


def test_phase_margin_needs_a_crossing():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin([1, 10, 100], [40, 30, 20], [0, -10, -20])


def test_double_injection_reduces_to_the_voltage_ratio():
    loop = measure.loop_gain(10.0, 0.0, 1e9, 0.0)
    assert loop.real == pytest.approx(10.0, rel=1e-6)
    # both ratios equal: T = (T^2 - 1) / (2T + 2) = (T - 1) / 2
    assert measure.loop_gain(21.0, 0.0, 21.0, 0.0).real == pytest.approx(10.0)


def test_cds_noise_counts_white_noise_twice():
    frequencies = [10 ** (k / 50) for k in range(0, 8 * 50 + 1)]
    densities = [100e-9] * len(frequencies)
    noise = measure.cds_noise(frequencies, densities, 1.8e-6, 4.0)
    expected = math.sqrt(2 * (100e-9) ** 2 * (frequencies[-1] - frequencies[0])) / 4.0
    assert noise == pytest.approx(expected, rel=0.01)


def test_cds_noise_rejects_slow_noise():
    frequencies = [10 ** (k / 50) for k in range(0, 8 * 50 + 1)]
    densities = [1e-6 if f < 100 else 0.0 for f in frequencies]
    noise = measure.cds_noise(frequencies, densities, 1.8e-6, 1.0)
    plain = math.sqrt(sum((f1 - f0) * 1e-12 for f0, f1 in zip(frequencies, frequencies[1:])
                          if f1 < 100))
    assert noise < plain * 0.01


def test_cds_noise_needs_rising_frequencies():
    with pytest.raises(measure.MeasureError):
        measure.cds_noise([1, 10, 5], [1e-7] * 3, 1.8e-6, 4.0)


def compressing_ramp(knee):
    pix = [1.0 - 0.45 * k / 900 for k in range(901)]
    out, level = [], 0.6
    for index, p in enumerate(pix):
        if index:
            above = level - 0.6
            gain = 4.0 if above < knee else 4.0 - 2.0 * (above - knee)
            level += gain * (pix[index - 1] - p)
        out.append(level)
    return pix, out


def test_swing_finds_the_compression_point():
    pix, out = compressing_ramp(0.7)
    above = measure.swing_above_reset(pix, out, 0.6, 3.88)
    assert above == pytest.approx(0.76, abs=0.01)


def test_swing_without_compression_gives_nothing():
    pix, out = compressing_ramp(5.0)
    assert measure.swing_above_reset(pix, out, 0.6, 3.88) is None


@pytest.mark.parametrize("levels,up,down", [((0.0, 0.010, 0.025), 0.015, 0.010),
                                            ((0.0, 0.015, 0.025), 0.010, 0.015)])
def test_smaller_span_in_both_orders(levels, up, down):
    got_up, got_down, span = measure.smaller_span(*levels)
    assert got_up == pytest.approx(up)
    assert got_down == pytest.approx(down)
    assert span == pytest.approx(0.010)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.dat"))


@pytest.mark.parametrize("name", ["garbled_text.dat", "garbled_nan.dat", "garbled_short.dat"])
def test_garbled_table_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name))


def test_garbled_scalars_fail():
    with pytest.raises(measure.MeasureError):
        measure.read_scalars(os.path.join(CASES, "garbled_scalars.txt"))


def run_bench(bench, folder):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
    return subprocess.run([sys.executable, script, bench, folder], capture_output=True, text=True)


def test_step_bench_prints_its_figures():
    result = run_bench("step", os.path.join(CASES, "step_bench"))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain"]) == pytest.approx(0.640 / 0.160, rel=1e-4)
    assert float(figures["settle_ns"]) == pytest.approx(50 * math.log(1000), rel=0.02)


def test_step_bench_refuses_a_small_pixel_step(tmp_path):
    source = os.path.join(CASES, "step_bench")
    for name in os.listdir(source):
        text = open(os.path.join(source, name)).read()
        if name == "step.txt":
            text = text.replace("pix_after = 0.890", "pix_after = 0.910")
        (tmp_path / name).write_text(text)
    result = run_bench("step", str(tmp_path))
    assert result.returncode != 0
    assert "gain" not in result.stdout


def write_channel_case(folder, tx_high):
    """A channel run: G settles with a 1 us time constant, 18 uA drawn over the first read."""
    rows = ["time g supply_current out hold_reset hold_signal"]
    for k in range(3541):
        t = k * 10e-9
        current = -18e-6 if 27.30e-6 <= t <= 35.31e-6 else -36e-6
        rows.append(f"{t:.6e} {0.6 * (1 - math.exp(-t / 1e-6)):.9e} {current:.6e} 0.6 0.6 1.2")
    (folder / "channel.dat").write_text("\n".join(rows) + "\n")
    (folder / "channel.txt").write_text(
        f"code = 32\nready = 1.8\ntx_high_at_step = {tx_high}\npix_before = 0.889\n"
        "pix_after = 0.739\nhr_held = 0.620\nhs_held = 1.220\nvref = 0.622\n"
        "t_supply = 0\nt_wait_end = 10.95e-6\nt_read = 27.303e-6\n")


def test_channel_bench_prints_its_figures(tmp_path):
    write_channel_case(tmp_path, 1)
    result = run_bench("channel", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["cds_v"]) == pytest.approx(0.600, rel=1e-4)
    assert float(figures["supply_ua"]) == pytest.approx(18.0, rel=1e-4)
    assert float(figures["startup_us"]) == pytest.approx(math.log(600), rel=0.01)
    assert figures["tx_high_at_step"] == "1"


def test_channel_bench_refuses_a_step_outside_tx(tmp_path):
    write_channel_case(tmp_path, 0)
    result = run_bench("channel", str(tmp_path))
    assert result.returncode != 0
    assert "cds_v" not in result.stdout
    assert "TX" in result.stderr


def test_unknown_bench_fails():
    assert run_bench("nosuch", CASES).returncode != 0


def two_pole_margin(gain, pole1, pole2):
    """Phase margin of gain / ((1 + s/pole1)(1 + s/pole2)) from its crossing frequency."""
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180.0 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


LOOP_CASE = os.path.join(CASES, "loop_bench")
sys.path.insert(0, CASES)
import make_loop_bench  # noqa: E402

MARGINS = {loop: two_pole_margin(*poles) for loop, poles in make_loop_bench.LOOPS.items()}


def copy_loop_case(folder, swap=False, leave_out=None):
    """The loop case in folder, with the two SHS states swapped or one file left out."""
    states = {"gain4_shs_closed": "gain4_shs_open", "gain4_shs_open": "gain4_shs_closed"}
    for name in os.listdir(LOOP_CASE):
        target = name
        if swap:
            for state, other in states.items():
                if name.startswith(f"loop_{state}_"):
                    target = name.replace(state, other)
        if target != leave_out:
            (folder / target).write_text(open(os.path.join(LOOP_CASE, name)).read())


def test_loop_case_margins_differ():
    print("known margins:", {loop: round(pm, 2) for loop, pm in MARGINS.items()})
    assert MARGINS["gain4_shs_open"] < MARGINS["gain4_shs_closed"] - 10


@pytest.mark.parametrize("smaller", ["open", "closed"])
def test_loop_bench_takes_the_smaller_margin(tmp_path, smaller):
    copy_loop_case(tmp_path, swap=(smaller == "closed"))
    result = run_bench("loop", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    low, high = MARGINS["gain4_shs_open"], MARGINS["gain4_shs_closed"]
    closed, opened = (low, high) if smaller == "closed" else (high, low)
    assert float(figures["pm_shs_closed_deg"]) == pytest.approx(closed, abs=0.3)
    assert float(figures["pm_shs_open_deg"]) == pytest.approx(opened, abs=0.3)
    assert float(figures["pm_deg"]) == pytest.approx(low, abs=0.3)
    assert float(figures["pm_reset_deg"]) == pytest.approx(MARGINS["reset"], abs=0.3)


@pytest.mark.parametrize("missing", ["loop_gain4_shs_closed_voltage.dat",
                                     "loop_gain4_shs_closed_current.dat",
                                     "loop_gain4_shs_open_voltage.dat",
                                     "loop_gain4_shs_open_current.dat"])
def test_loop_bench_needs_both_states(tmp_path, missing):
    copy_loop_case(tmp_path, leave_out=missing)
    result = run_bench("loop", str(tmp_path))
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
    assert missing in result.stderr
