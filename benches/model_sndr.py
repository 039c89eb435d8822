#!/usr/bin/env python3
"""Model SNDR near half the sample rate"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_run  # noqa: E402
import spectrum  # noqa: E402

POINTS = 8192
AMPLITUDE_DBFS = -1.0

# Input just below fs/2, where the sampling path is worst
TARGET_HZ = 99.9e3


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_sndr")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    seed = int(os.environ.get("SIGNOFF_SEED") or "1")
    cycles = model_run.coherent_cycles(POINTS, TARGET_HZ)
    input_hz = cycles * model_run.SAMPLE_RATE_HZ / POINTS

    try:
        # Take the block parameters of this corner and sample
        print(f"model_sndr: block simulations at {input_hz:.1f} Hz", flush=True)
        parameters_file = workdir / "model_params.txt"
        parameters = model_run.block_parameters(parameters_file, input_hz, workdir)

        # Sort the measured units
        order = model_run.build_order(parameters, workdir)

        # Convert the sine
        print(f"model_sndr: {POINTS} points, {cycles} cycles, ROT_MODE {model_run.RECOMMENDED_ROT_MODE}", flush=True)
        levels = model_run.sine_levels(POINTS, cycles, AMPLITUDE_DBFS, parameters[("vref", 0)])
        codes = model_run.run(levels, workdir, parameters_file, order, model_run.RECOMMENDED_ROT_MODE, seed, "sine")
        figures = spectrum.sine_metrics(codes, cycles)
    except (model_run.ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"model_sndr: error: {error}", file=sys.stderr)
        return 2

    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"enob = {figures['enob']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
