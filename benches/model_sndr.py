#!/usr/bin/env python3
"""Model SNDR near half the sample rate"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_run  # noqa: E402
import spectrum  # noqa: E402

# Input just below fs/2, where the sampling path is worst
POINTS = model_run.NYQUIST_POINTS
TARGET_HZ = model_run.NYQUIST_TARGET_HZ
AMPLITUDE_DBFS = -1.0
FRAMES_PER_SLOT = 4096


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

        # Sort the slots as the converter measures them
        print(f"model_sndr: slot measurement, {FRAMES_PER_SLOT} frames a slot", flush=True)
        record = model_run.measure(parameters_file, model_run.MEASURED_SLOTS, FRAMES_PER_SLOT, workdir, seed)
        orders = {"sine": model_run.order_from_record(record, workdir),
                  "exact": model_run.build_order(parameters, workdir),
                  "fixed": None}

        # Convert the sine in each order
        print(f"model_sndr: {POINTS} points, {cycles} cycles, ROT_MODE {model_run.RECOMMENDED_ROT_MODE}", flush=True)
        levels = model_run.sine_levels(POINTS, cycles, AMPLITUDE_DBFS, parameters[("vref", 0)])
        figures = {}
        for name, order in orders.items():
            mode = 0 if order is None else model_run.RECOMMENDED_ROT_MODE
            codes = model_run.run(levels, workdir, parameters_file, order, mode, seed, name)
            figures[name] = spectrum.sine_metrics(codes, cycles)
    except (model_run.ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"model_sndr: error: {error}", file=sys.stderr)
        return 2

    measured = figures["sine"]
    print(f"sndr_db = {measured['sndr_db']:.3f}")
    print(f"sfdr_db = {measured['sfdr_db']:.3f}")
    print(f"enob = {measured['enob']:.3f}")
    print(f"sndr_exact_order_db = {figures['exact']['sndr_db']:.3f}")
    print(f"sndr_fixed_order_db = {figures['fixed']['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
