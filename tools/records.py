#!/usr/bin/env python3
"""Model records"""
import concurrent.futures
import datetime
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "records")
RUNS = os.path.join(ROOT, "doc", "runs")
IMAGES = os.path.join(ROOT, "doc", "img")
LIMITS = os.path.join(ROOT, "signoff", "kavcol.limits.toml")
SOURCES = [os.path.join(ROOT, path) for path in (
    "model/kavcol_channel.sv", "tb/kavcol_record_tb.sv", "rtl/kavcol_control.sv",
    "rtl/kavcol_sar.sv", "rtl/kavcol_sequencer.sv")]

TRIM_LIMIT = 0.6e-3
TRIM_SEEDS = 1000
TRIM_BATCH = 250
SETTLED = 1e-6
WORKERS = 2

# The trimmed level is read about 37.5 us and a read's held outputs about 40.6 us after
# the start, and a column that has not got there by the end is a failure.
TRIM_FINISH = 37900
READ_FINISH = 41600

LINEARITY_SPAN = 0.150
LINEARITY_STEP = 0.005
LINEARITY_TOP = 0.400
SWING_GAIN = 3.88

IBIAS_SEEDS = 20
IBIAS_BRACKET = 0.5
IBIAS_RESOLUTION = 0.001

COLUMN_FIELDS = {
    "seed": int, "point": int, "ibias_mismatch": float, "step_v": float, "calibrated": int,
    "read": int, "code": int, "untrimmed_v": float, "residual_v": float,
    "predicted_v": float, "hr_v": float, "hs_v": float,
}
FINISH_LINE = re.compile(r": \$finish called at \d+ \(1ps\)$")


class RecordError(Exception):
    pass


# Inputs

def corner_supplies(path=LIMITS):
    """Supply of each corner in the limits file."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    supplies = {}
    for corner in limits.get("corner", []):
        if "name" not in corner or not isinstance(corner.get("vdd"), (int, float)):
            raise RecordError(f"{path}: a corner without a name or a supply")
        supplies[corner["name"]] = float(corner["vdd"])
    if not supplies:
        raise RecordError(f"{path}: no corners")
    return supplies


def read_parameters(path, corner):
    """Overrides of the model bench's parameter file, which must be for this corner."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: not found; run make record_parameters")
    lines = open(path).read().splitlines()
    if not lines or not lines[0].endswith(f" at {corner}."):
        raise RecordError(f"{path}: not the model bench's parameters at {corner}")
    if len(lines) < 2 or not lines[1].startswith("`define KAVCOL_MODEL_PARAMETERS"):
        raise RecordError(f"{path}: no KAVCOL_MODEL_PARAMETERS macro")
    values = {}
    for number, line in enumerate(lines[2:], 3):
        match = re.fullmatch(r"\s*\.([A-Z_0-9]+)\(([^()]+)\)(, \\)?", line)
        if not match:
            raise RecordError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {match.group(1)} is {match.group(2)}")
        values[match.group(1)] = value
    if not values:
        raise RecordError(f"{path}: the macro sets no parameter")
    return values


def model_bench_figures(path, corner):
    """Figures that the model bench printed at this corner."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: not found; run make record_parameters")
    for line in open(path):
        if line.startswith(f"model {corner}: "):
            figures = {}
            for item in line.split(": ", 1)[1].split(", "):
                name, equals, value = item.partition("=")
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    raise RecordError(f"{path}: {item.strip()!r} is not a figure") from None
            if "error_pct" not in figures:
                raise RecordError(f"{path}: no error_pct at {corner}")
            return figures
    raise RecordError(f"{path}: the model bench printed no figures at {corner}")


def parse_columns(text, source):
    """One row for each column line that the record testbench printed."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("record: ") or FINISH_LINE.search(line):
            continue
        if not line.startswith("column "):
            raise RecordError(f"{source}:{number}: unparsed line {line.strip()!r}")
        fields = {}
        for item in line.split()[1:]:
            name, equals, value = item.partition("=")
            if not equals or name not in COLUMN_FIELDS:
                raise RecordError(f"{source}:{number}: unknown field {item!r}")
            try:
                fields[name] = COLUMN_FIELDS[name](value)
            except ValueError:
                raise RecordError(f"{source}:{number}: {name} is {value!r}") from None
            if isinstance(fields[name], float) and not math.isfinite(fields[name]):
                raise RecordError(f"{source}:{number}: {name} is {value}")
        missing = [name for name in COLUMN_FIELDS if name not in fields]
        if missing:
            raise RecordError(f"{source}:{number}: no {', '.join(missing)}")
        rows.append(fields)
    if not rows:
        raise RecordError(f"{source}: no column lines")
    return rows


def commit_name():
    """Short commit of the working tree, marked when it has local changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git: {error}") from None
    return head + (" with local changes" if status.strip() else "")


# Figures

def trim_statistics(rows, limit=TRIM_LIMIT):
    """Residual and untrimmed offset over the seeds of one corner, in volts.

    A column whose calibration never finished, or whose level had not settled to the
    model's own reset level at its code, is a failure and stays out of the statistics.
    """
    failures = []
    good = []
    for row in rows:
        if not row["calibrated"]:
            failures.append(f"seed {row['seed']}: calibration did not finish")
        elif abs(row["residual_v"] - row["predicted_v"]) > SETTLED:
            failures.append(f"seed {row['seed']}: the level had not settled in the RST phase")
        else:
            good.append(row)
    if len(good) < 2:
        raise RecordError(f"only {len(good)} of {len(rows)} columns calibrated")
    residuals = [row["residual_v"] for row in good]
    untrimmed = [row["untrimmed_v"] for row in good]
    worst = max(good, key=lambda row: abs(row["residual_v"]))
    worst_untrimmed = max(good, key=lambda row: abs(row["untrimmed_v"]))
    over = [f"seed {row['seed']}: residual {row['residual_v'] * 1e3:+.4f} mV at code "
            f"{row['code']}" for row in good if abs(row["residual_v"]) >= limit]
    return {
        "count": len(rows),
        "worst": worst["residual_v"], "worst_seed": worst["seed"],
        "mean": mean(residuals), "sigma": sigma(residuals),
        "untrimmed_sigma": sigma(untrimmed), "untrimmed_mean": mean(untrimmed),
        "untrimmed_worst": worst_untrimmed["untrimmed_v"],
        "untrimmed_worst_seed": worst_untrimmed["seed"],
        "code_low": min(row["code"] for row in good),
        "code_high": max(row["code"] for row in good),
        "failures": failures + over, "over": len(over),
        "residuals": residuals, "untrimmed": untrimmed,
    }


def mean(values):
    return sum(values) / len(values)


def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise RecordError("a spread needs at least two values")
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def straight_line(xs, ys):
    """Least-squares slope and intercept."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise RecordError("a straight line needs at least two points")
    x_mean, y_mean = mean(xs), mean(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise RecordError("a straight line needs two different inputs")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    return slope, y_mean - slope * x_mean


def linearity(steps, outputs, span=LINEARITY_SPAN):
    """Gain, offset and deviation from the best straight line over steps 0 to span.

    The INL is the largest deviation, in volts at the output and in percent of the
    line's output over the span.
    """
    points = [(x, y) for x, y in zip(steps, outputs) if -1e-9 <= x <= span + 1e-9]
    if len(points) < 3 or max(x for x, _ in points) < span - 1e-9:
        raise RecordError(f"the sweep does not cover 0 to {span * 1e3:.0f} mV in three points")
    xs, ys = zip(*points)
    slope, intercept = straight_line(xs, ys)
    deviations = [y - (slope * x + intercept) for x, y in points]
    inl = max(deviations, key=abs)
    full_scale = slope * span
    if full_scale <= 0:
        raise RecordError("the held output does not rise with the pixel step")
    return {"gain": slope, "offset": intercept, "inl": inl,
            "inl_pct": abs(inl) / full_scale * 100, "steps": list(xs),
            "deviations": deviations}


def swing_end(steps, outputs, gain_limit=SWING_GAIN):
    """Last step, and its output, before the incremental gain falls below gain_limit."""
    points = sorted(zip(steps, outputs))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x1 <= x0:
            raise RecordError(f"two points at a step of {x0 * 1e3:.1f} mV")
        if (y1 - y0) / (x1 - x0) < gain_limit:
            return x0, y0
    raise RecordError(f"the incremental gain stays above {gain_limit} up to a step of "
                      f"{points[-1][0] * 1e3:.0f} mV: extend the sweep")


def largest_passing(evaluate, limits, resolution):
    """Largest magnitude, along each signed limit, at which evaluate still passes.

    evaluate takes a list of points and returns one pass or fail for each. Zero must
    pass and every limit must fail, so that each bisection is bracketed.
    """
    if resolution <= 0:
        raise RecordError("the resolution must be positive")
    first = evaluate([0.0] + list(limits))
    if len(first) != len(limits) + 1:
        raise RecordError("the evaluation returned the wrong number of results")
    if not first[0]:
        raise RecordError("fails with no mismatch at all")
    unbracketed = [limit for limit, passed in zip(limits, first[1:]) if passed]
    if unbracketed:
        raise RecordError("still passes at " + ", ".join(f"{x:+g}" for x in unbracketed))
    passing = [0.0] * len(limits)
    failing = list(limits)
    while max(abs(f - p) for p, f in zip(passing, failing)) > resolution:
        middles = [(p + f) / 2 for p, f in zip(passing, failing)]
        for index, passed in enumerate(evaluate(middles)):
            if passed:
                passing[index] = middles[index]
            else:
                failing[index] = middles[index]
    return passing


def ibias_limits(parameters, limit=TRIM_LIMIT):
    """IBIAS mismatch, high and low, at which the mismatch-free channel's trim runs out.

    The code saturates at 0 (IBIAS high) or 63 (IBIAS low), and the residual at that
    code with HALF on reaches the limit.
    """
    try:
        slope = parameters["RESET_SLOPE"]
        curvature = parameters["RESET_CURVATURE"]
        ibias_slope = parameters["RESET_IBIAS_SLOPE"]
    except KeyError as missing:
        raise RecordError(f"no parameter {missing}") from None
    nominal = parameters.get("IBIAS_NOMINAL", 1e-6)
    if ibias_slope <= 0 or slope <= 0:
        raise RecordError("the reset level must rise with IBIAS and with the code")
    bottom = slope * -32 + curvature * 32 ** 2
    top = slope * 31 + curvature * 31 ** 2
    return (limit - bottom) / (ibias_slope * nominal), -(top + limit) / (ibias_slope * nominal)


# Simulation

def snapshot(folder):
    """Copies the model, testbench and logic sources, so that every run of one record
    compiles the same files even if the working tree changes meanwhile."""
    os.makedirs(folder, exist_ok=True)
    copies = []
    for source in SOURCES:
        if not os.path.isfile(source):
            raise RecordError(f"{source}: not found")
        copy = os.path.join(folder, os.path.basename(source))
        shutil.copyfile(source, copy)
        copies.append(copy)
    return copies


def fingerprint(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()[:10]


def run_columns(corner, name, supply, sources, **settings):
    """Compiles and runs the record testbench at one corner; its column rows."""
    folder = os.path.join(BUILD, corner)
    parameters = os.path.join(folder, "kavcol_model_parameters.svh")
    read_parameters(parameters, corner)
    program = os.path.join(folder, name + ".vvp")
    overrides = dict(SUPPLY=f"{supply:.6f}", **settings)
    command = ["iverilog", "-g2012", "-o", program]
    command += [f"-Pkavcol_record_tb.{key}={value}" for key, value in overrides.items()]
    command += [parameters] + sources
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        for step in (command, ["vvp", "-n", program]):
            handle.write(" ".join(step) + "\n")
            handle.flush()
            try:
                result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
            except OSError as error:
                raise RecordError(f"{step[0]}: {error.strerror}") from None
            handle.write(result.stdout + result.stderr)
            if result.returncode != 0:
                raise RecordError(f"{step[0]} failed at {corner}, see {log}")
    rows = parse_columns(result.stdout, log)
    expected = int(settings.get("SEEDS", 1)) * int(settings.get("POINTS", 1))
    if len(rows) != expected:
        raise RecordError(f"{log}: {len(rows)} columns, expected {expected}")
    return rows


def run_jobs(jobs):
    """Runs (label, function) jobs two at a time and returns their results in order."""
    results = [None] * len(jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(timed, function): index for index, (_, function) in enumerate(jobs)}
        try:
            for future in concurrent.futures.as_completed(futures):
                index = futures[future]
                results[index], seconds = future.result()
                print(f"records: {jobs[index][0]} done in {seconds:.0f} s", flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def timed(function):
    start = time.monotonic()
    result = function()
    return result, time.monotonic() - start


# Records

def record_trim(corners, supplies, sources):
    jobs = []
    owners = []
    for corner in corners:
        for first in range(1, TRIM_SEEDS + 1, TRIM_BATCH):
            settings = dict(SEEDS=min(TRIM_BATCH, TRIM_SEEDS - first + 1), FIRST_SEED=first,
                            MISMATCH=1, FINISH=TRIM_FINISH)
            label = f"trim {corner} seeds {first} to {first + settings['SEEDS'] - 1}"
            jobs.append((label, lambda c=corner, f=first, s=settings:
                         run_columns(c, f"trim_{f}", supplies[c], sources, **s)))
            owners.append(corner)
    print(f"records: trim, {len(jobs)} batches of up to {TRIM_BATCH} seeds", flush=True)
    results = run_jobs(jobs)
    statistics = {}
    for corner in corners:
        rows = [row for owner, batch in zip(owners, results) if owner == corner
                for row in batch]
        statistics[corner] = trim_statistics(rows)
        figures = statistics[corner]
        print(f"records: trim {corner}: worst {abs(figures['worst']) * 1e3:.4f} mV, "
              f"sigma {figures['sigma'] * 1e3:.4f} mV", flush=True)

    lines = ["| Corner | Worst \\|residual\\| (mV) | Seed | Mean (mV) | Sigma (mV) | "
             "Untrimmed sigma (mV) | Worst untrimmed (mV) | Codes | Over 0.6 mV |",
             "|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for corner in corners:
        f = statistics[corner]
        lines.append(
            f"| {corner} | {abs(f['worst']) * 1e3:.4f} | {f['worst_seed']} | "
            f"{f['mean'] * 1e3:+.4f} | {f['sigma'] * 1e3:.4f} | {f['untrimmed_sigma'] * 1e3:.4f} | "
            f"{f['untrimmed_worst'] * 1e3:+.3f} | {f['code_low']} to {f['code_high']} | {f['over']} |")
        failures += [f"{corner}, {item}" for item in f["failures"]]
    body = {
        "seeds": f"1 to {TRIM_SEEDS} at every corner, mismatch on, noise off",
        "table": lines,
        "method": (
            "Each seed is one channel model with its own draws of the untrimmed offset "
            "(RESET_OFFSET_SIGMA), the 63 DAC units and the half unit (DAC_UNIT_SIGMA) and the "
            "comparator offset (CMP_OFFSET_SIGMA), calibrated by rtl/kavcol_control.sv in Icarus "
            "with a 10 MHz clock and rst_n released at 1.05 us. The model bench sets none of the "
            "three sigmas, so every corner uses the model's defaults, which come from the "
            "transistor runs at tt. VREF is the model's mismatch-free level at code 32 with HALF "
            "on, as the replica column gives it. The untrimmed offset is the level against VREF "
            "at the end of the power-up wait. The residual is G against VREF 0.9 us into the "
            "first RST phase after READY, as in the transistor trim bench, and "
            + settled_sentence(failures) +
            " Sigma is the sample standard deviation, and the worst residual is the largest "
            "magnitude."),
        "image": ("trim_residual.png", "Residual after trim and untrimmed offset at the five "
                  "corners"),
    }
    return body, failures, lambda path: plot_trim(statistics, path)


def settled_sentence(failures):
    if any("not settled" in item for item in failures):
        return (f"a column whose residual lies more than {SETTLED * 1e6:.0f} uV from the "
                "model's reset level at its final code is listed as a failure.")
    return (f"it agrees within {SETTLED * 1e6:.0f} uV with the model's reset level at the "
            "final code for every seed.")


def record_linearity(corners, supplies, sources):
    points = int(round(LINEARITY_TOP / LINEARITY_STEP)) + 1
    settings = dict(SEEDS=1, MISMATCH=0, POINTS=points, STEP_FIRST="0.0",
                    STEP_INCREMENT=f"{LINEARITY_STEP:.6f}", FINISH=READ_FINISH)
    jobs = [(f"linearity {corner}", lambda c=corner: run_columns(
        c, "linearity", supplies[c], sources, **settings)) for corner in corners]
    print(f"records: linearity, {points} steps from 0 to {LINEARITY_TOP * 1e3:.0f} mV "
          "at each corner", flush=True)
    results = run_jobs(jobs)
    curves = {}
    for corner, rows in zip(corners, results):
        unread = [row["step_v"] for row in rows if not (row["calibrated"] and row["read"])]
        if unread:
            raise RecordError(f"{corner}: no read at steps {unread}")
        rows.sort(key=lambda row: row["step_v"])
        steps = [row["step_v"] for row in rows]
        outputs = [row["hs_v"] - row["hr_v"] for row in rows]
        figures = linearity(steps, outputs)
        figures["swing_step"], figures["swing_output"] = swing_end(steps, outputs)
        figures["all_steps"], figures["outputs"] = steps, outputs
        figures["hr"] = mean([row["hr_v"] for row in rows])
        curves[corner] = figures
        print(f"records: linearity {corner}: gain {figures['gain']:.5f}, "
              f"INL {abs(figures['inl']) * 1e3:.4f} mV", flush=True)

    lines = ["| Corner | Gain | Offset (mV) | INL (mV) | INL (% of full scale) | "
             "Swing ends at step (mV) | HS - HR there (V) | HR (V) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        f = curves[corner]
        lines.append(f"| {corner} | {f['gain']:.5f} | {f['offset'] * 1e3:+.4f} | "
                     f"{f['inl'] * 1e3:+.4f} | {f['inl_pct']:.4f} | "
                     f"{f['swing_step'] * 1e3:.0f} | {f['swing_output']:.4f} | {f['hr']:.4f} |")
    body = {
        "seeds": "none, mismatch and noise off",
        "table": lines,
        "method": (
            f"At each corner the mismatch-free model is calibrated by rtl/kavcol_control.sv and "
            f"then reads one pixel step, from 0 to {LINEARITY_TOP * 1e3:.0f} mV in "
            f"{LINEARITY_STEP * 1e3:.0f} mV steps, applied in the first TX window over 20 ns. "
            "The output is HS - HR after SHS opens. Gain and offset are the least-squares line "
            f"over 0 to {LINEARITY_SPAN * 1e3:.0f} mV, and the INL is the largest deviation "
            "from it at the output, in mV and in percent of the line's output at 150 mV. The "
            f"swing ends where the incremental gain between two steps first falls below "
            f"{SWING_GAIN}. The model's open-loop gain runs from GAIN_RESET at the reset level to "
            "GAIN_TOP 0.6 V above it and is extrapolated beyond, so above 0.6 V the model keeps "
            "its gain until OUT reaches VDD, and the transistors' swing row is the figure that "
            "holds there."),
        "image": ("linearity.png", "Held output against the pixel step, and its deviation from "
                  "the best straight line over 0 to 150 mV"),
    }
    return body, [], lambda path: plot_linearity(curves, path)


def record_ibias(corners, supplies, sources):
    analytic = {}
    for corner in corners:
        parameters = read_parameters(
            os.path.join(BUILD, corner, "kavcol_model_parameters.svh"), corner)
        analytic[corner] = ibias_limits(parameters)

    def search(corner, seeds, mismatch):
        runs = []
        prefix = "ibias_seeds" if mismatch else "ibias_free"

        def run_point(point, number):
            return passes(run_columns(
                corner, f"{prefix}_{number}", supplies[corner], sources, SEEDS=seeds,
                FIRST_SEED=1, MISMATCH=mismatch, IBIAS_FIRST=f"{point:.6f}", FINISH=TRIM_FINISH))

        def evaluate(points):
            jobs = [(f"ibias {corner}, {seeds} columns at {point * 100:+.2f} %",
                     lambda p=point, n=len(runs) + index: run_point(p, n))
                    for index, point in enumerate(points)]
            runs.extend(points)
            return run_jobs(jobs)

        high, low = largest_passing(evaluate, [IBIAS_BRACKET, -IBIAS_BRACKET], IBIAS_RESOLUTION)
        return high, low, len(runs)

    limits = {}
    for corner in corners:
        free = search(corner, 1, 0)
        seeded = search(corner, IBIAS_SEEDS, 1)
        limits[corner] = (free, seeded)
        print(f"records: ibias {corner}: mismatch-free {free[1] * 100:+.1f} % to "
              f"{free[0] * 100:+.1f} %, {IBIAS_SEEDS} seeds {seeded[1] * 100:+.1f} % to "
              f"{seeded[0] * 100:+.1f} %", flush=True)

    lines = ["| Corner | From the parameters (%) | Mismatch-free, through the logic (%) | "
             f"Seeds 1 to {IBIAS_SEEDS}, through the logic (%) | Runs |",
             "|---|---|---|---|---|"]
    failures = []
    for corner in corners:
        (free_high, free_low, free_runs), (seed_high, seed_low, seed_runs) = limits[corner]
        high, low = analytic[corner]
        lines.append(f"| {corner} | {low * 100:+.2f} to {high * 100:+.2f} | "
                     f"{free_low * 100:+.2f} to {free_high * 100:+.2f} | "
                     f"{seed_low * 100:+.2f} to {seed_high * 100:+.2f} | "
                     f"{free_runs} and {seed_runs} |")
        for name, found, expected in (("high", free_high, high), ("low", free_low, low)):
            if abs(found - expected) > 2 * IBIAS_RESOLUTION:
                failures.append(f"{corner}: the search ends at {found * 100:+.2f} % with IBIAS "
                                f"{name}, the parameters give {expected * 100:+.2f} %")
    body = {
        "seeds": f"none, then seeds 1 to {IBIAS_SEEDS} with mismatch on, noise off",
        "table": lines,
        "method": (
            "The mismatch is the channel's IBIAS against the replica's, which sets VREF at the "
            "nominal 1 uA. The model moves its reset level by RESET_IBIAS_SLOPE times the "
            "difference and changes nothing else with IBIAS: it keeps the DAC's step fixed, "
            "while on the transistors the trim DAC is mirrored from IBIAS too, so these limits "
            "overstate what the transistors absorb. A mismatch is absorbed when "
            "calibration by rtl/kavcol_control.sv leaves every column within "
            f"{TRIM_LIMIT * 1e3:.1f} mV of VREF, read as in the trim record. The search "
            f"bisects each direction from 0 and +-{IBIAS_BRACKET * 100:.0f} % to "
            f"{IBIAS_RESOLUTION * 100:.1f} % and gives the largest mismatch that passed. The "
            "first column is the same limit from the parameters alone: the code saturates at "
            "0 or 63, where the level with HALF on reaches the limit. The search must agree "
            f"with it within {2 * IBIAS_RESOLUTION * 100:.1f} %. The seeded limits are "
            "narrower, because part of the trim range already goes to each seed's own offset."),
        "image": None,
    }
    return body, failures, None


def passes(rows, limit=TRIM_LIMIT):
    """True when every column calibrated and ended within the limit of VREF."""
    return all(row["calibrated"] and abs(row["residual_v"]) < limit for row in rows)


# Plots

def plot_trim(statistics, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 2.8), dpi=100)
    for corner, figures in statistics.items():
        left.hist([value * 1e3 for value in figures["residuals"]], bins=40, range=(-0.6, 0.6),
                  histtype="step", label=corner, linewidth=0.9)
        right.hist([value * 1e3 for value in figures["untrimmed"]], bins=40, range=(-6, 6),
                   histtype="step", label=corner, linewidth=0.9)
    left.set_xlabel("residual after trim (mV)")
    right.set_xlabel("untrimmed offset (mV)")
    left.set_ylabel("seeds")
    left.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_linearity(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100)
    for corner, figures in curves.items():
        top.plot([x * 1e3 for x in figures["all_steps"]], figures["outputs"], label=corner,
                 linewidth=0.9)
        bottom.plot([x * 1e3 for x in figures["steps"]],
                    [y * 1e6 for y in figures["deviations"]], label=corner, linewidth=0.9)
    top.axvline(LINEARITY_SPAN * 1e3, color="grey", linestyle="--", linewidth=0.7)
    top.set_xlabel("pixel step (mV)")
    top.set_ylabel("HS - HR (V)")
    top.legend(fontsize=7, ncol=5)
    bottom.set_xlabel("pixel step (mV)")
    bottom.set_ylabel("deviation (uV)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Output

def header(kind, corners, seeds, commit, date):
    return [
        f"# {TITLES[kind]}", "",
        f"Generated by tools/records.py from `make record_{kind}`, which runs "
        f"`python3 tools/records.py {kind} {' '.join(corners)}`.", "",
        "| Item | Value |", "|---|---|",
        f"| Commit | {commit} |",
        f"| Date | {date} |",
        f"| Corners | {', '.join(corners)} |",
        f"| Seeds | {seeds} |",
        "| Parameters | from `signoff sim signoff/kavcol.toml model --corner CORNER --out "
        "build/records/CORNER/signoff` at each corner, kept as "
        "build/records/CORNER/kavcol_model_parameters.svh |",
    ]


def write_atomically(path, write):
    """Writes through a temporary file, so that a failed write leaves the old file whole."""
    stem, extension = os.path.splitext(path)
    temporary = stem + ".part" + extension
    try:
        write(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def write_text(lines):
    def write(path):
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    return write


def main(argv):
    if len(argv) < 3 or argv[1] not in RECORDS:
        sys.exit(f"usage: records.py {{{'|'.join(RECORDS)}}} CORNER...")
    kind, corners = argv[1], argv[2:]
    build, name = RECORDS[kind]
    record_path = os.path.join(RUNS, name)
    started = time.monotonic()
    date = datetime.date.today().isoformat()
    commit = "unknown"
    try:
        commit = commit_name()
        supplies = corner_supplies()
        unknown = [corner for corner in corners if corner not in supplies]
        if unknown:
            raise RecordError(f"no corner {', '.join(unknown)} in {LIMITS}")
        bench = {corner: model_bench_figures(os.path.join(BUILD, corner, "model.log"), corner)
                 for corner in corners}
        sources = snapshot(os.path.join(BUILD, "sources_" + kind))
        body, failures, plot = build(corners, supplies, sources)
        minutes = (time.monotonic() - started) / 60
        lines = header(kind, corners, body["seeds"], commit, date)
        lines += ["| Sources | " + ", ".join(
            f"{os.path.relpath(source, ROOT)} {fingerprint(copy)}"
            for source, copy in zip(SOURCES, sources)) + " (SHA-256, first 10 digits) |"]
        lines += ["| Model bench error_pct | " + ", ".join(
            f"{bench[corner]['error_pct']:.4f} at {corner}" for corner in corners) + " |",
                  f"| Run time | {minutes:.1f} min |", "", "## Figures", ""]
        lines += body["table"] + ["", body["method"], ""]
        if body["image"]:
            image, caption = body["image"]
            write_atomically(os.path.join(IMAGES, image), plot)
            lines += [f"![{caption}](../img/{image})", ""]
        lines += ["## Failures", ""]
        lines += [f"- {item}" for item in failures] if failures else ["None."]
    except Exception as error:  # noqa: BLE001, every failure is written into the record
        reason = str(error) if isinstance(error, RecordError) else repr(error)
        lines = header(kind, corners, "as planned, none finished", commit, date)
        lines += ["", "## Failure", "",
                  f"The record did not run to its end and holds no figures: {reason}"]
        write_atomically(record_path, write_text(lines))
        sys.exit(f"records: {kind}: {reason}")
    write_atomically(record_path, write_text(lines))
    print(f"records: wrote {os.path.relpath(record_path, ROOT)} in {minutes:.1f} min")
    if failures:
        sys.exit(f"records: {kind}: {len(failures)} failures, listed in the record")


RECORDS = {
    "trim": (record_trim, "trim_1000.md"),
    "linearity": (record_linearity, "linearity.md"),
    "ibias": (record_ibias, "ibias_mismatch.md"),
}
TITLES = {
    "trim": f"Trim residual over {TRIM_SEEDS} mismatch seeds",
    "linearity": "Linearity of the held output",
    "ibias": "IBIAS mismatch that the trim absorbs",
}


if __name__ == "__main__":
    main(sys.argv)
