#!/usr/bin/env python3
"""Sorted against fixed unit order on the model"""

import argparse
import os
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_run  # noqa: E402
import spectrum  # noqa: E402

POINTS = 2048
AMPLITUDE_DBFS = -1.0
TARGET_HZ = 10e3
SNDR_LIMIT_DB = 58.0
ROT_MODES = (0, 1, 2, 3)


def summary(values):
    return statistics.mean(values), statistics.stdev(values)


def run_seed(parameters, sigma, seed, workdir, cycles, levels, measure_frames=0):
    """SNDR and SFDR of one unit draw, fixed order and sorted order in every ROT_MODE, and with measure_frames
    the order that the model measures for itself."""
    drawn = model_run.with_unit_sigma(parameters, sigma, seed)
    parameters_file = workdir / "drawn_params.txt"
    model_run.write_parameters(parameters_file, drawn, [f"unit sigma {sigma:g}, seed {seed}"])
    order = model_run.build_order(drawn, workdir)

    results = {}
    codes = model_run.run(levels, workdir, parameters_file, None, 0, seed, "fixed")
    results["fixed"] = spectrum.sine_metrics(codes, cycles)
    for mode in ROT_MODES:
        codes = model_run.run(levels, workdir, parameters_file, order, mode, seed, f"sorted_rot{mode}")
        results[f"rot{mode}"] = spectrum.sine_metrics(codes, cycles)

    # Sort by the converter's own measurement
    if measure_frames:
        record = model_run.measure(parameters_file, model_run.MEASURED_SLOTS, measure_frames, workdir, seed)
        measured = model_run.order_from_record(record, workdir)
        mode = model_run.RECOMMENDED_ROT_MODE
        codes = model_run.run(levels, workdir, parameters_file, measured, mode, seed, "measured")
        results["measured"] = spectrum.sine_metrics(codes, cycles)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sorted against fixed unsorted order over seeded unit draws.")
    parser.add_argument("--sigmas", default="1.0", help="unit sigmas in percent, comma-separated")
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--table", help="write one row a sigma and order to this CSV file")
    parser.add_argument("--measure-seeds", type=int, default=0,
                        help="unit sets of the last sigma that also sort by a measurement on the model")
    parser.add_argument("--measure-frames", type=int, default=640, help="frames a slot of that measurement")
    args = parser.parse_args(argv)
    sigmas = [float(value) / 100 for value in args.sigmas.split(",")]

    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_sorting")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cycles = model_run.coherent_cycles(POINTS, TARGET_HZ)
    input_hz = cycles * model_run.SAMPLE_RATE_HZ / POINTS

    rows = []
    try:
        # Take the block parameters of this corner
        print(f"model_sorting: block simulations at {input_hz:.1f} Hz", flush=True)
        parameters = model_run.block_parameters(workdir / "model_params.txt", input_hz, workdir)
        levels = model_run.sine_levels(POINTS, cycles, AMPLITUDE_DBFS, parameters[("vref", 0)])

        for sigma in sigmas:
            # Run every seed in both orders
            runs = []
            for seed in range(1, args.seeds + 1):
                measuring = sigma == sigmas[-1] and seed <= args.measure_seeds
                runs.append(run_seed(parameters, sigma, seed, workdir, cycles, levels,
                                     args.measure_frames if measuring else 0))
                if seed % 50 == 0:
                    print(f"model_sorting: sigma {100 * sigma:g} %, {seed} of {args.seeds} seeds", flush=True)

            # Summarise each order
            fixed_sfdr = summary([run["fixed"]["sfdr_db"] for run in runs])
            for name in ["fixed"] + [f"rot{mode}" for mode in ROT_MODES]:
                sndr = summary([run[name]["sndr_db"] for run in runs])
                sfdr = summary([run[name]["sfdr_db"] for run in runs])
                failures = sum(run[name]["sndr_db"] < SNDR_LIMIT_DB for run in runs)
                rows.append((100 * sigma, name, sndr, sfdr, failures))
                print(f"model_sorting: sigma {100 * sigma:g} % {name}: SNDR {sndr[0]:.2f} +- {sndr[1]:.2f} dB, "
                      f"SFDR {sfdr[0]:.2f} +- {sfdr[1]:.2f} dB, {failures} of {len(runs)} below {SNDR_LIMIT_DB:g} dB")
                if name != "fixed" and sigma == sigmas[-1]:
                    mode = int(name[3:])
                    print(f"sfdr_gain_db_rot{mode} = {sfdr[0] - fixed_sfdr[0]:.3f}")
                    print(f"sfdr_std_ratio_rot{mode} = {sfdr[1] / fixed_sfdr[1]:.4f}")
                    if mode == model_run.RECOMMENDED_ROT_MODE:
                        recommended = (sfdr[0] - fixed_sfdr[0], sfdr[1] / fixed_sfdr[1])

            # Compare the measured order with the exact one on the same unit sets
            measured = [run for run in runs if "measured" in run]
            if measured:
                mode = f"rot{model_run.RECOMMENDED_ROT_MODE}"
                exact_gain = statistics.mean(run[mode]["sfdr_db"] - run["fixed"]["sfdr_db"] for run in measured)
                measured_gain = statistics.mean(run["measured"]["sfdr_db"] - run["fixed"]["sfdr_db"]
                                                for run in measured)
                print(f"model_sorting: sigma {100 * sigma:g} %, {len(measured)} unit sets sorted by a measurement "
                      f"of {args.measure_frames} frames a slot: SFDR gain {measured_gain:.2f} dB, "
                      f"{exact_gain:.2f} dB from exact values", flush=True)
                print(f"sfdr_gain_db_measured = {measured_gain:.3f}")
                print(f"self_sort_gain = {measured_gain / exact_gain:.4f}")
    except (model_run.ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"model_sorting: error: {error}", file=sys.stderr)
        return 2

    if args.table:
        lines = ["unit_sigma_pct,order,sndr_mean_db,sndr_std_db,sfdr_mean_db,sfdr_std_db,sndr_below_58_db"]
        lines += [f"{sigma:g},{name},{sndr[0]:.3f},{sndr[1]:.3f},{sfdr[0]:.3f},{sfdr[1]:.3f},{failures}"
                  for sigma, name, sndr, sfdr, failures in rows]
        Path(args.table).write_text("\n".join(lines) + "\n")
        print(f"model_sorting: wrote {args.table}")

    print(f"sfdr_gain_db = {recommended[0]:.3f}")
    print(f"sfdr_std_ratio = {recommended[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
