#!/usr/bin/env python3
"""Slot measurement on the model"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import measure_slots  # noqa: E402
import model_run  # noqa: E402

FRAMES_PER_SLOT = 4096

# The inputs are quiet, so the block simulations are those of model_sndr at the same corner and sample, which
# the two benches share.
SAMPLING_HZ = model_run.nyquist_input_hz()


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_self_measure")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    seed = int(os.environ.get("SIGNOFF_SEED") or "1")

    try:
        # Take the block parameters of this corner and sample
        print("model_self_measure: block simulations", flush=True)
        parameters_file = workdir / "model_params.txt"
        parameters = model_run.block_parameters(parameters_file, SAMPLING_HZ, workdir)

        # Measure every slot against the reference slot
        slots = model_run.MEASURED_SLOTS
        print(f"model_self_measure: {len(slots)} slots, {FRAMES_PER_SLOT} frames a slot", flush=True)
        record = model_run.measure(parameters_file, slots, FRAMES_PER_SLOT, workdir, seed)
        measured = measure_slots.slot_values(measure_slots.read_record(record))

        # Compare with the slot sums of the block parameters
        true = model_run.slot_sums(parameters)
        error = model_run.slot_error(measured, true)
    except (model_run.ModelError, ValueError, OSError) as error:
        print(f"model_self_measure: error: {error}", file=sys.stderr)
        return 2

    spread = model_run.rms_spread(true) / (sum(true) / len(true))
    print(f"model_self_measure: slot sums spread {100 * spread:.3f} % rms, "
          f"measured values {min(measured):+.3f} to {max(measured):+.3f} LSB")
    print(f"slot_error = {error:.4f}")
    print(f"frames = {len(slots) * FRAMES_PER_SLOT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
