#!/usr/bin/env python3
"""Bench figures

Reads the vectors and scalars that a kavcol bench deck wrote into its run folder
and prints the bench's figures as "name = number" lines. A figure whose
precondition fails is not printed, and the reason goes to standard error.
"""
import math
import os
import subprocess
import sys

CDS_INTERVAL = 1.8e-6
PIX_STEP_MIN = 0.150
DC_OFFSET_MAX = 5e-3


class MeasureError(Exception):
    pass


# Input files

def run_deck(folder, name, text, bench, timeout):
    """Writes a deck into the run folder and runs it in ngspice; fails on any error line."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    print(f"{bench}: running {name}", file=sys.stderr)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout,
                                env=dict(os.environ, ROOT=root))
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {log}")
    for line in open(log):
        if line.lower().startswith("error"):
            raise MeasureError(f"{name}: {line.strip()}, see {log}")


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: not found")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {field!r} is not a number") from None
            if math.isnan(value) or math.isinf(value):
                raise MeasureError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    return columns


def read_scalars(path):
    """name = value lines, as ngspice's print writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: not found")
    values = {}
    for number, line in enumerate(open(path), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise MeasureError(f"{path}:{number}: no '=' in {line.strip()!r}")
        try:
            values[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: {value.strip()!r} is not a number") from None
    return values


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"column {name} missing (have {', '.join(table)})")


def scalar(values, name):
    if name not in values:
        raise MeasureError(f"value {name} missing")
    return values[name]


# Waveform helpers

def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"time {moment:g} outside the record {times[0]:g} to {times[-1]:g}")
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            weight = (moment - times[index - 1]) / span
            return values[index - 1] + weight * (values[index] - values[index - 1])
    return values[-1]


def settle_time(times, values, start, reference, band):
    """Time from start until values stay within band of their value at reference."""
    if not start < reference:
        raise MeasureError("settling window is empty")
    final = value_at(times, values, reference)
    if abs(value_at(times, values, start) - final) <= band:
        raise MeasureError("no step: the signal starts inside the settling band")
    last_outside = start
    for index in range(1, len(times)):
        moment = times[index]
        if moment <= start or times[index - 1] >= reference:
            continue
        if abs(values[index] - final) > band or abs(values[index - 1] - final) > band:
            # last excursion ends where the segment re-enters the band
            previous, current = values[index - 1] - final, values[index] - final
            if abs(current) > band:
                last_outside = min(moment, reference)
            else:
                edge = band if previous > 0 else -band
                fraction = (previous - edge) / (previous - current)
                last_outside = times[index - 1] + fraction * (moment - times[index - 1])
    return last_outside - start


def average(times, values, start, stop):
    if not start < stop:
        raise MeasureError("averaging window is empty")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# Figures

def phase_margin(frequencies, magnitudes_db, phases_deg):
    """Phase margin at the first fall of the loop gain through 0 dB."""
    for index in range(1, len(frequencies)):
        above, below = magnitudes_db[index - 1], magnitudes_db[index]
        if above >= 0 > below:
            fraction = above / (above - below)
            phase = phases_deg[index - 1] + fraction * (phases_deg[index] - phases_deg[index - 1])
            return 180.0 + phase
    raise MeasureError("the loop gain never falls through 0 dB")


def unwrap_degrees(phases):
    result = [phases[0]]
    for phase in phases[1:]:
        step = phase - result[-1]
        step -= 360.0 * round(step / 360.0)
        result.append(result[-1] + step)
    return result


def loop_gain(tv_real, tv_imag, ti_real, ti_imag):
    """Middlebrook's double injection: T = (Tv*Ti - 1) / (Tv + Ti + 2)."""
    tv = complex(tv_real, tv_imag)
    ti = complex(ti_real, ti_imag)
    return (tv * ti - 1) / (tv + ti + 2)


def cds_noise(frequencies, densities, interval, gain):
    """Input-referred rms noise of a correlated double sample from an output density in V/sqrt(Hz)."""
    if gain <= 0:
        raise MeasureError("gain must be positive")
    if any(f1 <= f0 for f0, f1 in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    # Integrate the weight exactly on each segment, with the density's mean there,
    # because the cosine turns many times within one segment of a log sweep.
    omega = 2 * math.pi * interval
    power = 0.0
    for f0, f1, d0, d1 in zip(frequencies, frequencies[1:], densities, densities[1:]):
        mean = (d0 * d0 + d1 * d1) / 2
        weight = 2 * (f1 - f0) - 2 * (math.sin(omega * f1) - math.sin(omega * f0)) / omega
        power += mean * weight
    return math.sqrt(power) / gain


def swing_above_reset(pix, out, reset_level, gain_limit, smooth=5):
    """Output above the reset level where the incremental gain -dOUT/dPIX falls below gain_limit."""
    if len(pix) < 2 * smooth + 2:
        raise MeasureError("ramp too short")
    for index in range(smooth, len(pix) - smooth):
        dpix = pix[index + smooth] - pix[index - smooth]
        # judge only where the ramp has begun and moves PIX
        if pix[index - smooth] > pix[0] - 5e-3 or abs(dpix) < 1e-5:
            continue
        gain = -(out[index + smooth] - out[index - smooth]) / dpix
        if out[index] > reset_level and gain < gain_limit:
            return out[index] - reset_level
    return None


def smaller_span(level_low, level_mid, level_high):
    up = level_high - level_mid
    down = level_mid - level_low
    return up, down, min(up, down)


# Benches

def bench_step(folder):
    values = read_scalars(os.path.join(folder, "step.txt"))
    pix_step = scalar(values, "pix_before") - scalar(values, "pix_after")
    print(f"pix_step_mv = {pix_step * 1e3:.3f}")
    if pix_step < PIX_STEP_MIN:
        raise MeasureError(f"PIX moved {pix_step * 1e3:.1f} mV, less than 150 mV")
    cds = scalar(values, "hs_held") - scalar(values, "hr_held")
    print(f"gain = {cds / pix_step:.5f}")
    table = read_table(os.path.join(folder, "step.dat"))
    times = column(table, "time")
    hs = column(table, "v(hs)")
    settle = settle_time(times, hs, scalar(values, "t_step"), scalar(values, "t_ref"), 0.6e-3)
    print(f"settle_ns = {settle * 1e9:.1f}")


def bench_channel(folder):
    values = read_scalars(os.path.join(folder, "channel.txt"))
    pix_step = scalar(values, "pix_before") - scalar(values, "pix_after")
    print(f"pix_step_mv = {pix_step * 1e3:.3f}")
    print(f"trim_code = {scalar(values, 'code'):.0f}")
    table = read_table(os.path.join(folder, "channel.dat"))
    times = column(table, "time")
    startup = settle_time(times, column(table, "g"), scalar(values, "t_supply"),
                          scalar(values, "t_wait_end"), 1e-3)
    print(f"startup_us = {startup * 1e6:.3f}")
    supply = average(times, column(table, "supply_current"), scalar(values, "t_read"),
                     scalar(values, "t_read") + 8e-6)
    print(f"supply_ua = {-supply * 1e6:.3f}")
    if pix_step < PIX_STEP_MIN:
        raise MeasureError(f"PIX moved {pix_step * 1e3:.1f} mV, less than 150 mV")
    tx_high = scalar(values, "tx_high_at_step")
    print(f"tx_high_at_step = {tx_high:.0f}")
    if tx_high != 1:
        raise MeasureError("the pixel stepped outside the read's TX window")
    cds = scalar(values, "hs_held") - scalar(values, "hr_held")
    print(f"cds_v = {cds * PIX_STEP_MIN / pix_step:.5f}")


def loop_margin(folder, mode):
    """Phase margin of one loop state from its two injection files."""
    voltage = read_table(os.path.join(folder, f"loop_{mode}_voltage.dat"))
    current = read_table(os.path.join(folder, f"loop_{mode}_current.dat"))
    frequencies = column(voltage, "frequency")
    if column(current, "frequency") != frequencies:
        raise MeasureError(f"loop {mode}: the two injections have different frequencies")
    gains = [loop_gain(a, b, c, d) for a, b, c, d in zip(
        column(voltage, "tv_re"), column(voltage, "tv_im"),
        column(current, "ti_re"), column(current, "ti_im"))]
    magnitudes = [20 * math.log10(abs(g)) for g in gains]
    phases = unwrap_degrees([math.degrees(math.atan2(g.imag, g.real)) for g in gains])
    # refer the phase to 0 degrees at the lowest frequency
    offset = 360.0 * round(phases[0] / 360.0)
    phases = [p - offset for p in phases]
    return phase_margin(frequencies, magnitudes, phases)


def bench_loop(folder):
    values = read_scalars(os.path.join(folder, "loop.txt"))
    check_dc_offset(values)
    check_dc_offset(values, "out_minus_reset_shs_open")

    # gain-4 loop in both SHS states, the smaller margin is the figure
    closed = loop_margin(folder, "gain4_shs_closed")
    print(f"pm_shs_closed_deg = {closed:.2f}")
    opened = loop_margin(folder, "gain4_shs_open")
    print(f"pm_shs_open_deg = {opened:.2f}")
    print(f"pm_deg = {min(closed, opened):.2f}")

    print(f"pm_reset_deg = {loop_margin(folder, 'reset'):.2f}")


def bench_noise(folder):
    values = read_scalars(os.path.join(folder, "noise.txt"))
    check_dc_offset(values)
    table = read_table(os.path.join(folder, "noise.dat"))
    gain = scalar(values, "gain")
    print(f"gain_hs = {gain:.4f}")
    total = cds_noise(column(table, "frequency"), column(table, "onoise_spectrum"),
                      CDS_INTERVAL, gain)
    print(f"vn_uv = {total * 1e6:.2f}")
    quiet_table = read_table(os.path.join(folder, "noise_quiet.dat"))
    quiet = cds_noise(column(quiet_table, "frequency"), column(quiet_table, "onoise_spectrum"),
                      CDS_INTERVAL, gain)
    print(f"bias_share_pct = {(1 - (quiet / total) ** 2) * 100:.2f}")


def bench_swing(folder):
    values = read_scalars(os.path.join(folder, "swing.txt"))
    table = read_table(os.path.join(folder, "swing.dat"))
    reset_level = scalar(values, "out_reset")
    above = swing_above_reset(column(table, "v(pix)"), column(table, "out"), reset_level, 3.88)
    top = max(column(table, "out")) - reset_level
    print(f"ramp_top_v = {top:.4f}")
    if above is None:
        raise MeasureError("the incremental gain never fell to 3.88 within the ramp")
    print(f"above_reset_v = {above:.4f}")


def bench_range(folder):
    values = read_scalars(os.path.join(folder, "range.txt"))
    up, down, span = smaller_span(scalar(values, "level_0"), scalar(values, "level_32"),
                                  scalar(values, "level_63"))
    print(f"span_up_mv = {up * 1e3:.3f}")
    print(f"span_down_mv = {down * 1e3:.3f}")
    print(f"lsb_mv = {(up + down) / 63 * 1e3:.4f}")
    print(f"span_mv = {span * 1e3:.3f}")


def check_dc_offset(values, name="out_minus_reset"):
    offset = scalar(values, name)
    print(f"{name}_mv = {offset * 1e3:.3f}")
    if abs(offset) > DC_OFFSET_MAX:
        raise MeasureError(f"{name}: V(OUT) is {offset * 1e3:.1f} mV from the reset level, "
                           "over 5 mV")


BENCHES = {"step": bench_step, "channel": bench_channel, "loop": bench_loop,
           "noise": bench_noise, "swing": bench_swing, "range": bench_range}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.exit(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FOLDER]")
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
