#!/usr/bin/env python3
"""gm/ID sizing of the column amplifier"""
import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile

BOLTZMANN = 1.380649e-23
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# process, supply (V), temperature (C)
CONDITIONS = {
    "tt": ("tt", 1.8, 27.0),
    "ss_cold": ("ss", 1.7, -20.0),
}

# swept devices: kind, width (um), lengths (um)
DEVICES = [
    ("nfet_01v8", 5.0, (0.5, 1.0, 2.0, 4.0)),
    ("pfet_01v8", 2.0, (0.5, 1.0, 2.0, 4.0, 8.0)),
]
VGS_STEPS = [round(0.25 + 0.025 * step, 3) for step in range(55)]
NOISE_SPAN = (1.0, 1e10, 10)

# amplifier devices: kind, width (um), length (um), drain current (A)
AMPLIFIER = {
    "M1": ("nfet_01v8", 20.0, 1.0, 10.2e-6),
    "M2": ("nfet_01v8", 10.0, 0.5, 10.2e-6),
    "M4": ("pfet_01v8", 24.0, 0.5, 10.2e-6),
    "M3": ("pfet_01v8", 4.0, 4.0, 1.0e-6),
}
LOAD_KIND, _, LOAD_LENGTH, LOAD_UNIT_CURRENT = AMPLIFIER["M3"]

# K keeps rising up to the end of the pfet's strong branch (about 20 S/A) because
# its gamma falls in moderate inversion, so the load units are held to this gate area.
LOAD_UNIT_AREA_LIMIT = 16.0
SWING_ABOVE_RESET = 0.6
SIZING_CONDITION = "ss_cold"

COLUMNS = ["condition", "kind", "w", "l", "vgs", "id", "gm", "gds", "vdsat",
           "gm_id", "id_w", "sth", "gamma", "fco"]

HERE = os.path.dirname(os.path.abspath(__file__))
SWEEP_FILE = os.path.join(HERE, "gmid_sweep.csv")


class SweepError(Exception):
    pass


def instance_name(kind, length):
    return f"{kind[0]}{str(length).replace('.', 'p')}"


def write_deck(condition, devices, vgs_steps):
    """ngspice deck that prints the operating point and drain noise of every device at every gate step.

    devices holds (name, kind, line). The line connects the device from node d_NAME
    to its source rail, and a kind other than nfet or pfet prints no gm.
    """
    process, vdd, temp = CONDITIONS[condition] if isinstance(condition, str) else condition
    lines = [f"gm/ID sweep {process} {vdd} V {temp} C",
             f".lib {MODELS} {process}" if process else "",
             f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vgn gn 0 dc 0 ac 1",
             f"vgp gp 0 dc {vdd}",
             f"vdn dn 0 {vdd / 2}",
             f"vdp dp 0 {vdd / 2}"]
    for name, kind, line in devices:
        rail = "dp" if kind.startswith("pfet") else "dn"
        lines.append(f"vs_{name} {rail} d_{name} 0")
        lines.append(f"h_{name} o_{name} 0 vs_{name} 1")
        lines.append(line)

    # step the gate, print the operating point, then each drain noise spectrum
    lines += [".control", "set num_threads=1", "option sparse"]
    for vgs in vgs_steps:
        lines.append(f"alter vgn dc = {vgs}")
        lines.append(f"alter vgp dc = {vdd - vgs:.4f}")
        lines.append("op")
        for name, kind, _ in devices:
            lines.append(f"let id_{name} = abs(i(vs_{name}))")
            if kind.startswith(("nfet", "pfet")):
                device = f"@m.x{name}.msky130_fd_pr__{kind}"
                lines.append(f"let gm_{name} = abs({device}[gm])")
                lines.append(f"let gds_{name} = abs({device}[gds])")
                lines.append(f"let vdsat_{name} = abs({device}[vdsat])")
            else:
                for quantity in ("gm", "gds", "vdsat"):
                    lines.append(f"let {quantity}_{name} = 0")
            lines.append(f"echo OP {name} {vgs} $&id_{name} $&gm_{name} $&gds_{name} $&vdsat_{name}")
        lines.append("destroy all")
        for name, _, _ in devices:
            start, stop, per_decade = NOISE_SPAN
            lines.append(f"noise v(o_{name}) vgn dec {per_decade} {start:g} {stop:g}")
            lines.append("setplot noise1")
            lines.append(f"echo NOISE {name} {vgs} $&onoise_spectrum")
            if name == devices[0][0] and vgs == vgs_steps[0]:
                lines.append("echo FREQ $&frequency")
            lines.append("destroy all")
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mos_line(name, kind, width, length):
    gate, source = ("gp", "vdd") if kind.startswith("pfet") else ("gn", "0")
    return (f"x{name} d_{name} {gate} {source} {source} sky130_fd_pr__{kind} W={width} L={length} nf=1 "
            f"ad={width * 0.29:g} as={width * 0.29:g} pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g}")


def run_ngspice(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "sweep.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "DONE" not in log:
        raise SweepError("ngspice failed:\n" + log[-2000:])
    return log


def parse_log(log):
    """Operating points and noise spectra (V^2/Hz) keyed by (name, vgs)."""
    points, spectra, frequency = {}, {}, None
    for raw in log.splitlines():
        words = raw.strip().strip('"').split()
        if not words:
            continue
        try:
            if words[0] == "OP":
                values = [float(word) for word in words[3:]]
                if len(values) != 4:
                    raise ValueError("expected four values")
                points[(words[1], float(words[2]))] = dict(zip(("id", "gm", "gds", "vdsat"), values))
            elif words[0] == "NOISE":
                spectra[(words[1], float(words[2]))] = [float(word) ** 2 for word in words[3:]]
            elif words[0] == "FREQ":
                frequency = [float(word) for word in words[1:]]
        except (ValueError, IndexError) as error:
            raise SweepError(f"unreadable ngspice line {raw!r}") from error
    if frequency is None or not spectra:
        raise SweepError("ngspice printed no noise spectrum")
    for key, density in spectra.items():
        if len(density) != len(frequency):
            raise SweepError(f"noise spectrum of {key} has {len(density)} points, expected {len(frequency)}")
    return points, spectra, frequency


def split_spectrum(frequency, density):
    """Thermal density, flicker coefficient and exponent of a spectrum S(f) = T + F / f**ef.

    The exponent comes from the lowest decade and the thermal floor from the minimum
    of the spectrum less its flicker part. Long devices show a rise above about
    1 GHz, so the top of the span is not taken as the floor.
    """
    if len(frequency) != len(density) or len(frequency) < 3:
        raise SweepError("spectrum needs at least three points")
    if any(not (value > 0 and math.isfinite(value)) for value in density):
        raise SweepError("spectrum has a value that is not positive")
    decade = next((index for index, value in enumerate(frequency) if value >= 10 * frequency[0]), None)
    if decade is None:
        raise SweepError("spectrum spans less than a decade")
    lowest = min(range(len(density)), key=lambda index: density[index])
    thermal, coefficient, exponent = density[lowest], 0.0, 1.0

    # refine the floor and the flicker fit a few times, each one removes the other's share
    for _ in range(6):
        first, second = density[0] - thermal, density[decade] - thermal
        if first <= 1e-3 * thermal or second <= 0 or first <= second:
            return density[lowest], 0.0, 1.0
        exponent = math.log(first / second) / math.log(frequency[decade] / frequency[0])
        coefficient = first * frequency[0] ** exponent
        white = [value - coefficient / point ** exponent for point, value in zip(frequency, density)]
        usable = [index for index in range(len(density)) if white[index] >= 0.5 * density[index]]
        if not usable:
            raise SweepError("flicker noise covers the whole spectrum")
        lowest = min(usable, key=lambda index: white[index])
        thermal = white[lowest]
        if not thermal > 0:
            raise SweepError(f"no white floor under the flicker noise near {frequency[lowest]:g} Hz")
    return thermal, coefficient, exponent


def thermal_density(frequency, density):
    return split_spectrum(frequency, density)[0]


def corner_frequency(frequency, density):
    """Frequency where the flicker density equals the thermal one; None without flicker."""
    thermal, coefficient, exponent = split_spectrum(frequency, density)
    if coefficient == 0:
        return None
    return (coefficient / thermal) ** (1 / exponent)


def gamma_gm(thermal, temp_c):
    """gamma*gm from the drain current noise density, S_id = 4kT*gamma*gm."""
    return thermal / (4 * BOLTZMANN * (temp_c + 273.15))


def sweep_condition(condition):
    process, vdd, temp = CONDITIONS[condition]
    devices, sizes = [], {}
    for kind, width, lengths in DEVICES:
        for length in lengths:
            name = instance_name(kind, length)
            devices.append((name, kind, mos_line(name, kind, width, length)))
            sizes[name] = (kind, width, length)
    print(f"gmid: sweeping {len(devices)} devices at {condition}", flush=True)
    points, spectra, frequency = parse_log(run_ngspice(write_deck(condition, devices, VGS_STEPS)))
    rows = []
    for name, (kind, width, length) in sizes.items():
        for vgs in VGS_STEPS:
            point = points.get((name, vgs))
            density = spectra.get((name, vgs))
            if point is None or density is None:
                raise SweepError(f"{condition}: no result for {name} at VGS {vgs}")
            thermal = thermal_density(frequency, density)
            gm = point["gm"]
            rows.append({"condition": condition, "kind": kind, "w": width, "l": length, "vgs": vgs,
                         "id": point["id"], "gm": gm, "gds": point["gds"], "vdsat": point["vdsat"],
                         "gm_id": gm / point["id"], "id_w": point["id"] / width * 1e6,
                         "sth": thermal, "gamma": gamma_gm(thermal, temp) / gm,
                         "fco": corner_frequency(frequency, density) or float("nan")})
    return rows


def write_sweep(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def read_sweep(path):
    """Rows of a sweep file; any missing, garbled or non-finite field is an error."""
    if not os.path.isfile(path):
        raise SweepError(f"sweep file {path} not found (run: make sizing)")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise SweepError(f"{path}: header must be {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(COLUMNS):
                raise SweepError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            row = {"condition": fields[0], "kind": fields[1]}
            for key, text in zip(COLUMNS[2:], fields[2:]):
                try:
                    value = float(text)
                except ValueError:
                    raise SweepError(f"{path}:{number}: {key} is not a number ({text!r})") from None
                # the flicker corner alone may lie outside the swept span
                if not math.isfinite(value) and key != "fco":
                    raise SweepError(f"{path}:{number}: {key} is {text}")
                row[key] = value
            rows.append(row)
    if not rows:
        raise SweepError(f"{path}: no data rows")
    return rows


def select(rows, condition, kind, length):
    chosen = [row for row in rows if row["condition"] == condition and row["kind"] == kind
              and row["l"] == length]
    if not chosen:
        raise SweepError(f"sweep has no {kind} L={length} at {condition}")
    return sorted(chosen, key=lambda row: row["vgs"])


def interpolate(rows, key, at, value):
    """value of row[value] where row[key] equals at, linear between the two nearest sweep points."""
    pairs = sorted((row[key], row[value]) for row in rows)
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= at <= x1 and x1 > x0:
            return y0 + (y1 - y0) * (at - x0) / (x1 - x0)
    raise SweepError(f"{key} = {at:g} lies outside the sweep ({pairs[0][0]:g} to {pairs[-1][0]:g})")


def k_factor(vdd, gmid_input, gmid_load, gamma_n, gamma_p, cascode_headroom=0.0):
    """Dynamic-range factor K of a CS stage with active load (Noise lecture)."""
    swing = vdd - 2 / gmid_input - 2 / gmid_load - cascode_headroom
    if swing <= 0:
        return 0.0
    return swing ** 2 / (1 + gamma_p * gmid_load / (gamma_n * gmid_input))


def best(candidates, scores):
    """Candidate with the largest score."""
    if not candidates or len(candidates) != len(scores):
        raise SweepError("nothing to choose from")
    if any(not math.isfinite(score) for score in scores):
        raise SweepError("a score is not finite")
    index = max(range(len(scores)), key=lambda position: scores[position])
    return candidates[index]


def strong_branch(rows):
    """Top of a sweep, from the highest VGS down to where gm/ID stops rising."""
    start = len(rows) - 1
    while start > 0 and rows[start - 1]["gm_id"] > rows[start]["gm_id"]:
        start -= 1
    return rows[start:]


def device_point(rows, condition, name):
    kind, width, length, current = AMPLIFIER[name]
    branch = select(rows, condition, kind, length)
    density = current / width * 1e6
    return {"gm_id": interpolate(branch, "id_w", density, "gm_id"),
            "vgs": interpolate(branch, "id_w", density, "vgs"),
            "gamma": interpolate(branch, "id_w", density, "gamma"),
            "vdsat": interpolate(branch, "id_w", density, "vdsat"),
            "fco": interpolate(branch, "id_w", density, "fco"),
            "id_w": density}


def choose(rows, condition=SIZING_CONDITION):
    """Load gm/ID for the largest K, the unit width that gives it, and the swing check."""
    _, vdd, _ = CONDITIONS[condition]
    m1, m2, m4 = (device_point(rows, condition, name) for name in ("M1", "M2", "M4"))
    cascode_headroom = 2 / m2["gm_id"] + 2 / m4["gm_id"]
    load = strong_branch(select(rows, condition, LOAD_KIND, LOAD_LENGTH))
    low = min(row["gm_id"] for row in load)
    high = max(row["gm_id"] for row in load)
    candidates = [step / 10 for step in range(math.ceil(low * 10), math.floor(high * 10) + 1)]
    gammas = [interpolate(load, "gm_id", value, "gamma") for value in candidates]
    scores = [k_factor(vdd, m1["gm_id"], value, m1["gamma"], gamma, cascode_headroom)
              for value, gamma in zip(candidates, gammas)]
    areas = [LOAD_UNIT_CURRENT * 1e6 / interpolate(load, "gm_id", value, "id_w") * LOAD_LENGTH
             for value in candidates]
    allowed = [index for index, area in enumerate(areas) if area <= LOAD_UNIT_AREA_LIMIT]
    if not allowed:
        raise SweepError(f"no load gm/ID fits a unit area of {LOAD_UNIT_AREA_LIMIT} um2")
    gmid_load = best([candidates[index] for index in allowed], [scores[index] for index in allowed])
    unlimited = best(candidates, scores)
    density = interpolate(load, "gm_id", gmid_load, "id_w")
    reset = m1["vgs"]
    used = reset + SWING_ABOVE_RESET + 2 / gmid_load + 2 / m4["gm_id"]
    return {"condition": condition, "vdd": vdd, "m1": m1, "m2": m2, "m4": m4,
            "cascode_headroom": cascode_headroom, "candidates": candidates, "scores": scores,
            "gammas": gammas, "gmid_load": gmid_load, "k": scores[candidates.index(gmid_load)],
            "gmid_unlimited": unlimited, "k_unlimited": max(scores),
            "gamma_load": interpolate(load, "gm_id", gmid_load, "gamma"),
            "load_id_w": density, "load_unit_w": LOAD_UNIT_CURRENT / density * 1e6,
            "reset": reset, "swing_top": reset + SWING_ABOVE_RESET, "swing_margin": vdd - used}


def report_devices(rows, condition):
    print(f"gmid: amplifier devices at {condition} (M3 is one of its eight units)")
    for name in AMPLIFIER:
        kind, width, length, current = AMPLIFIER[name]
        point = device_point(rows, condition, name)
        print(f"  {name} {kind} W={width:g} L={length:g} at {current * 1e6:.1f} uA: "
              f"gm/ID {point['gm_id']:.1f} S/A, VGS {point['vgs']:.3f} V, gamma {point['gamma']:.2f}, "
              f"f_co {point['fco'] / 1e3:.0f} kHz")


def report(result):
    print(f"gmid: load choice at {result['condition']} ({result['vdd']} V)")
    print(f"  cascode headroom 2/(gm/ID)2 + 2/(gm/ID)4 = {result['cascode_headroom']:.3f} V")
    print(f"  largest K {result['k_unlimited']:.3f} V^2 at (gm/ID)3 = {result['gmid_unlimited']:.1f} S/A")
    print(f"  load (gm/ID)3 for largest K within {LOAD_UNIT_AREA_LIMIT:g} um2 per unit = "
          f"{result['gmid_load']:.1f} S/A, K = {result['k']:.3f} V^2, gamma_p {result['gamma_load']:.2f}")
    print(f"  load {LOAD_KIND} L={LOAD_LENGTH}: ID/W {result['load_id_w']:.3f} uA/um, "
          f"unit W {result['load_unit_w']:.2f} um for {LOAD_UNIT_CURRENT * 1e6:.1f} uA")
    print(f"  reset level {result['reset']:.3f} V, top of swing {result['swing_top']:.3f} V, "
          f"margin after M3 and M4 saturation {result['swing_margin'] * 1e3:.0f} mV")


def plot(rows, result, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # plot K against the load's gm/ID
    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    axis.plot(result["candidates"], result["scores"], color="tab:blue")
    axis.axvline(result["gmid_load"], color="grey", linestyle="--", label="chosen")
    axis.axvspan(result["gmid_load"], max(result["candidates"]), color="grey", alpha=0.15,
                 label=f"unit above {LOAD_UNIT_AREA_LIMIT:g} µm²")
    axis.legend(fontsize=8)
    axis.set_xlabel("(gm/ID) of the load M3 (S/A)")
    axis.set_ylabel("K (V²)")
    axis.set_title(f"Dynamic-range factor K, {result['condition']}, {result['vdd']} V")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "sizing_k.png"))
    pyplot.close(figure)

    # plot gamma and the flicker corner against gm/ID
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for kind, _, lengths in DEVICES:
        for length in lengths:
            branch = strong_branch(select(rows, SIZING_CONDITION, kind, length))
            style = "-" if kind.startswith("nfet") else "--"
            label = f"{kind[0]} L={length:g}"
            top.plot([row["gm_id"] for row in branch], [row["gamma"] for row in branch], style, label=label)
            bottom.semilogy([row["gm_id"] for row in branch], [row["fco"] for row in branch], style)
    top.set_ylabel("gamma")
    bottom.set_ylabel("f_co (Hz)")
    bottom.set_xlabel("gm/ID (S/A)")
    top.set_title(f"nfet_01v8 (solid), pfet_01v8 (dashed), {SIZING_CONDITION}", fontsize=9)
    top.legend(fontsize=6, ncol=3)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "sizing_gamma_fco.png"))
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID sweep and load choice for kavcol_amp")
    parser.add_argument("step", choices=["sweep", "choose", "all"])
    parser.add_argument("--sweep-file", default=SWEEP_FILE)
    parser.add_argument("--plots", default=None, help="folder for the PNG plots")
    arguments = parser.parse_args(argv)
    try:
        if arguments.step in ("sweep", "all"):
            rows = []
            for condition in CONDITIONS:
                rows += sweep_condition(condition)
            write_sweep(rows, arguments.sweep_file)
            print(f"gmid: wrote {len(rows)} rows to {arguments.sweep_file}")
        if arguments.step in ("choose", "all"):
            rows = read_sweep(arguments.sweep_file)
            for condition in CONDITIONS:
                report_devices(rows, condition)
            result = choose(rows)
            report(result)
            if arguments.plots:
                plot(rows, result, arguments.plots)
                print(f"gmid: plots in {arguments.plots}")
    except SweepError as error:
        sys.exit(f"gmid: {error}")


if __name__ == "__main__":
    main()
