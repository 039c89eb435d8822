#!/usr/bin/env python3
"""Slot record case generator"""

import sys

FRAMES = 16
PAIRS = FRAMES // 2

# give slot s the value ((29 s) mod 63 - 31) / 8 LSB, so slots 0 and 63 tie
# and slot 38 ties with the reference slot 62 at zero
lines = [
    "# SLOT CODE, written by tests/cases/make_slot_record.py",
    f"# {FRAMES} frames a slot, A and B alternating, slot s worth ((29 s) mod 63 - 31) / 8 LSB",
]
for slot in range(64):
    if slot == 62:
        continue
    difference = (29 * slot) % 63 - 31
    for pair in range(PAIRS):
        code_a = 509 + (pair + slot) % 5
        code_b = code_a + difference // PAIRS + (1 if pair < difference % PAIRS else 0)
        lines += [f"{slot} {code_a}", f"{slot} {code_b}"]
sys.stdout.write("\n".join(lines) + "\n")
