#!/usr/bin/env python3
"""Unit value case generator"""

import random
import sys

# draw 128 units at the kit's 0.41 % sigma around 2.65 fF, fixed seed
generator = random.Random(20261223)
lines = ["# side index value_fF, written by tests/cases/make_unit_values.py (seed 20261223, sigma 0.41 %)"]
for side in "PN":
    for index in range(64):
        lines.append(f"{side} {index} {2.65 * (1 + 0.0041 * generator.gauss(0, 1)):.6f}")
sys.stdout.write("\n".join(lines) + "\n")
