#!/usr/bin/env python3
# Step bench case generator

import math
import os

# write a 0.64 V output step with a 50 ns time constant, as the step deck would
folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "step_bench")
os.makedirs(folder, exist_ok=True)
rows = ["time v(hs)"]
for k in range(4001):
    t = k * 1e-9
    v = 0.6 if t < 2.5e-6 else 0.6 + 0.64 * (1 - math.exp(-(t - 2.5e-6) / 50e-9))
    rows.append(f"{t:.6e} {v:.9e}")
with open(os.path.join(folder, "step.dat"), "w") as handle:
    handle.write("\n".join(rows) + "\n")
with open(os.path.join(folder, "step.txt"), "w") as handle:
    handle.write("pix_before = 1.050\npix_after = 0.890\nhr_held = 0.600\nhs_held = 1.240\n"
                 "t_step = 2.5e-6\nt_ref = 3.99e-6\n")
print("step bench case written")
