#!/usr/bin/env python3
# Model bench case generator

import math
import os

FOLDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "model_bench")

# Reset level quadratic in the units above code 32, and its IBIAS slope
RESET_32 = 0.62
SLOPE = 0.35e-3
CURVATURE = -1.0e-6
HALF_UNITS = 0.53
IBIAS_SLOPE = 50e3

# Amplifier and capacitors
GM1 = 200e-6
OUTPUT_CONDUCTANCE_RESET = 20e-9
OUTPUT_CONDUCTANCE_TOP = 25e-9
C_OUT = 0.6e-12
CIN = 2.0e-12
CF = 0.5e-12
CG = 0.3e-12

# Channel transient
RESET_STEP = 1.3e-3
TAU = 40e-9
SMALL_STEP = 0.04
TOP = 0.6
PEDESTAL_LOW = -0.5e-3
PEDESTAL_HIGH = -0.1e-3
SUPPLY_CURRENT = 18e-6


def level(units):
    x = units - 32
    return RESET_32 + SLOPE * x + CURVATURE * x * x


def output(t):
    if t < 0.5e-6:
        return RESET_32
    value = RESET_32 + RESET_STEP
    if t > 1.4005e-6:
        value += SMALL_STEP * (1 - math.exp(-(t - 1.4005e-6) / TAU))
    if t > 1.7005e-6:
        value += (TOP - SMALL_STEP) * (1 - math.exp(-(t - 1.7005e-6) / TAU))
    return value


def table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def main():
    os.makedirs(FOLDER, exist_ok=True)
    with open(os.path.join(FOLDER, "blocks.txt"), "w") as handle:
        handle.write(f"reset_32_half = {level(32 + HALF_UNITS):.9f}\n")
        handle.write(f"reset_32 = {level(32):.9f}\n")
        handle.write(f"reset_0 = {level(0):.9f}\n")
        handle.write(f"reset_63 = {level(63):.9f}\n")
        handle.write(f"reset_32_half_ibias = {level(32 + HALF_UNITS) + IBIAS_SLOPE * 10e-9:.9f}\n")
        handle.write("ibias_step = 1e-08\n")

    # AC runs at 100 Hz to 1 MHz, one point a decade
    frequencies = [10.0 ** exponent for exponent in range(2, 7)]
    for name, conductance in (("reset", OUTPUT_CONDUCTANCE_RESET), ("top", OUTPUT_CONDUCTANCE_TOP)):
        table(os.path.join(FOLDER, f"output_{name}.dat"), ["frequency", "output_re", "load_im"],
              [(f, -conductance, 2 * math.pi * f * C_OUT) for f in frequencies])
        table(os.path.join(FOLDER, f"gate_{name}.dat"),
              ["frequency", "amplifier_re", "gate_im", "input_im", "feedback_im"],
              [(f, -GM1, 2 * math.pi * f * (CIN + CF + CG), 2 * math.pi * f * CIN,
                2 * math.pi * f * CF) for f in frequencies])

    # SHR holds at 0.9 us and SHS at 2.2 us, each with its pedestal
    rows = []
    for k in range(2301):
        t = k * 1e-9
        out = output(t)
        hr = out if t <= 0.9e-6 else output(0.9e-6) + PEDESTAL_LOW
        hs = out if t <= 2.2e-6 else output(2.2e-6) + PEDESTAL_HIGH
        rows.append((t, out, hr, hs, SUPPLY_CURRENT))
    table(os.path.join(FOLDER, "step.dat"), ["time", "out", "hr", "hs", "supply"], rows)
    print(f"model bench case written to {FOLDER}")


if __name__ == "__main__":
    main()
