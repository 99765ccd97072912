#!/usr/bin/env python3
# Loop bench case generator

import os

# two-pole loops: dc gain, first and second pole in Hz
LOOPS = {
    "gain4_shs_closed": (1000.0, 1e3, 20e6),
    "gain4_shs_open": (1000.0, 2e3, 5e6),
    "reset": (1000.0, 1e3, 2e6),
}


def loop_gain(loop, frequency):
    gain, pole1, pole2 = LOOPS[loop]
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def main():
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop_bench")
    os.makedirs(folder, exist_ok=True)
    frequencies = [10 * 10 ** (k / 40) for k in range(8 * 40 + 1)]

    # Both injections carry 2T + 1, for which the double injection gives T exactly.
    for loop in LOOPS:
        for kind, prefix in (("voltage", "tv"), ("current", "ti")):
            rows = [f" frequency         {prefix}_re             {prefix}_im"]
            for f in frequencies:
                ratio = 2 * loop_gain(loop, f) + 1
                rows.append(f" {f:.10e}  {ratio.real:.10e}  {ratio.imag:.10e}")
            with open(os.path.join(folder, f"loop_{loop}_{kind}.dat"), "w") as handle:
                handle.write("\n".join(rows) + "\n")

    with open(os.path.join(folder, "loop.txt"), "w") as handle:
        handle.write("out_minus_reset = 5.2E-06\nswitch_ohm = 1500220000\n"
                     "out_minus_reset_shs_open = 5.2E-06\n")
    print("loop bench case written")


if __name__ == "__main__":
    main()
