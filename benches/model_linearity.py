#!/usr/bin/env python3
"""Model INL and DNL by code density"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_run  # noqa: E402
import spectrum  # noqa: E402

POINTS = 1 << 19
TARGET_HZ = 10e3

# Overdrive the ends a little, so that every code is hit
AMPLITUDE_DBFS = 0.2


def main(argv=None):
    parser = argparse.ArgumentParser(description="INL and DNL of the model, sorted and fixed order, by code density.")
    parser.add_argument("--table", help="write INL and DNL of every code to this CSV file")
    args = parser.parse_args(argv)

    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_linearity")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    seed = int(os.environ.get("SIGNOFF_SEED") or "1")
    cycles = model_run.coherent_cycles(POINTS, TARGET_HZ)
    input_hz = cycles * model_run.SAMPLE_RATE_HZ / POINTS

    try:
        # Take the block parameters of this corner and sample
        print(f"model_linearity: block simulations at {input_hz:.1f} Hz", flush=True)
        parameters_file = workdir / "model_params.txt"
        parameters = model_run.block_parameters(parameters_file, input_hz, workdir)
        order = model_run.build_order(parameters, workdir)
        levels = model_run.sine_levels(POINTS, cycles, AMPLITUDE_DBFS, parameters[("vref", 0)])

        # Convert in sorted and in fixed order
        results = {}
        for name, order_file, mode in (("sorted", order, model_run.RECOMMENDED_ROT_MODE), ("fixed", None, 0)):
            print(f"model_linearity: {name} order, {POINTS} points", flush=True)
            codes = model_run.run(levels, workdir, parameters_file, order_file, mode, seed, name)
            dnl, inl = spectrum.linearity(codes)
            results[name] = {"dnl": dnl, "inl": inl}
    except (model_run.ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"model_linearity: error: {error}", file=sys.stderr)
        return 2

    if args.table:
        lines = ["code,inl_sorted_lsb,dnl_sorted_lsb,inl_fixed_lsb,dnl_fixed_lsb"]
        # Put the INL of transition c (the lower edge of code c) beside the DNL of code c
        sorted_result, fixed_result = results["sorted"], results["fixed"]
        for code in range(1, len(sorted_result["dnl"]) + 1):
            lines.append(f"{code},{sorted_result['inl'][code - 1]:.4f},{sorted_result['dnl'][code - 1]:.4f},"
                         f"{fixed_result['inl'][code - 1]:.4f},{fixed_result['dnl'][code - 1]:.4f}")
        Path(args.table).write_text("\n".join(lines) + "\n")
        print(f"model_linearity: wrote {args.table}")

    for name, result in results.items():
        print(f"inl_{name}_lsb = {spectrum.worst(result['inl']):.4f}")
        print(f"dnl_{name}_lsb = {spectrum.worst(result['dnl']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
