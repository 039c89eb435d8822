"""StrongARM noise from the decisions of the seeded transient check"""

import os
import re
import sys
from math import sqrt
from pathlib import Path
from statistics import NormalDist

CYCLES = 400


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    found = re.findall(r"^overdrive_mv = ([-+0-9.eE]+)", log, re.MULTILINE)
    if not found:
        sys.exit("Error: the deck printed no overdrive")
    overdrive = float(found[-1])

    # skip the sample at t = 0, then one sample a cycle
    rows = [line.split() for line in (folder / "decisions.txt").read_text().splitlines() if line.strip()]
    decided = [float(row[1]) > 0.5 for row in rows[1:]]
    if len(decided) < 2 * CYCLES:
        sys.exit(f"Error: {len(decided)} decisions, {2 * CYCLES} expected")
    positive = sum(decided[:CYCLES]) / CYCLES
    negative = sum(decided[CYCLES:2 * CYCLES]) / CYCLES
    print(f"high decisions: {positive:.3f} at +{overdrive:.4g} mV, {negative:.3f} at -{overdrive:.4g} mV")

    # report any memory of the previous decision within each half
    for name, half in (("+", decided[:CYCLES]), ("-", decided[CYCLES:2 * CYCLES])):
        after_high = [now for before, now in zip(half, half[1:]) if before]
        after_low = [now for before, now in zip(half, half[1:]) if not before]
        if after_high and after_low:
            print(f"at {name}: high after high {sum(after_high) / len(after_high):.3f} ({len(after_high)}),"
                  f" high after low {sum(after_low) / len(after_low):.3f} ({len(after_low)})")
    if not 0 < negative < positive < 1:
        sys.exit("Error: the decisions do not resolve the noise")

    # fit a Gaussian to both fractions, then a 95 % interval from their binomial spread
    unit = NormalDist()
    z_positive = unit.inv_cdf(positive)
    z_negative = unit.inv_cdf(negative)
    spread = z_positive - z_negative
    sigma = 2 * overdrive / spread
    offset = -overdrive * (z_positive + z_negative) / spread
    variance = sum(p * (1 - p) / (CYCLES * unit.pdf(z) ** 2)
                   for p, z in ((positive, z_positive), (negative, z_negative)))
    margin = 1.96 * sigma * sqrt(variance) / spread
    print(f"offset_mv = {offset:.4g}")
    print(f"measured_mv = {sigma:.4g}")
    print(f"measured_low_mv = {sigma - margin:.4g}")
    print(f"measured_high_mv = {sigma + margin:.4g}")


if __name__ == "__main__":
    main()
