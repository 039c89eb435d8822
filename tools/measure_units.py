#!/usr/bin/env python3
"""Unit capacitor measurement"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SLOTS = 64
STEP_NS = 4.0
RISE_NS = 0.5
STEP_V = 1.0

KIT_INCLUDES = [
    "continuous/parameters_fet_{fet}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{fet}.spice",
    "corners/{fet}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

MEASURE = re.compile(r"^\s*(q[pn]_\d+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\b")


class MeasureError(RuntimeError):
    pass


def kit_header(process="tt"):
    """Model lines for a hand run at one process corner, nominal R and C."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise MeasureError(f"no sky130A combined models under PDK_ROOT ({kit})")
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    lines += [f".include {kit / name.format(fet=process)}" for name in KIT_INCLUDES]
    return "\n".join(lines)


def step_time_ns(unit):
    return (unit + 1) * STEP_NS


def build_deck(header, netlist):
    """One transient: each bottom plate steps by 1 V in turn, each top plate held at 0 V."""
    lines = ["* unit capacitor measurement", header, f".include {netlist}", ""]

    # arrays with top plates on meter sources
    for side in "pn":
        bottoms = " ".join(f"b{side}{u}" for u in reversed(range(SLOTS)))
        lines.append(f"x{side} top{side} {bottoms} bl{side} 0 cdac_array")
        lines.append(f"vtop{side} top{side} 0 0")
        lines.append(f"vbl{side} bl{side} 0 0")

    # staggered bottom-plate steps, P then N in the same slot
    for side in "pn":
        for u in range(SLOTS):
            start = step_time_ns(u) + (STEP_NS / 2 if side == "n" else 0.0)
            lines.append(f"vb{side}{u} b{side}{u} 0 pwl(0 0 {start}n 0 {start + RISE_NS}n {STEP_V})")

    stop = step_time_ns(SLOTS) + STEP_NS
    lines += ["", ".option reltol=1e-6 abstol=1e-16 chgtol=1e-20", ".control", "set num_threads=1",
              f"tran 5p {stop}n"]
    for side in "pn":
        for u in range(SLOTS):
            start = step_time_ns(u) + (STEP_NS / 2 if side == "n" else 0.0)
            lines.append(f"meas tran q{side}_{u} integ i(vtop{side}) from={start - 0.5}n to={start + 1.5}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_log(text):
    """Unit values in fF from the measure lines; any error or gap fails."""
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise MeasureError(f"ngspice reported: {line.strip()}")
    charges = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            charges[match.group(1)] = float(match.group(2))

    values = {"P": [], "N": []}
    for side in "pn":
        for u in range(SLOTS):
            name = f"q{side}_{u}"
            if name not in charges:
                raise MeasureError(f"measure {name} missing from the ngspice log")
            farad = abs(charges[name]) / STEP_V
            if not farad > 0:
                raise MeasureError(f"measure {name} gave {charges[name]}, not a charge")
            values[side.upper()].append(farad * 1e15)
    return values


def measure(netlist, workdir, header=None):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if header is None:
        signoff_header = os.environ.get("SIGNOFF_HEADER")
        header = f".include {signoff_header}" if signoff_header else kit_header()
    deck = workdir / "measure_units.sp"
    deck.write_text(build_deck(header, Path(netlist).resolve()))
    print(f"measure_units: running ngspice on {deck.name}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "measure_units.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}")
    return parse_log(log)


def write_values(path, values):
    lines = ["# side index value_fF, written by tools/measure_units.py"]
    for side in "PN":
        lines += [f"{side} {u} {value:.7f}" for u, value in enumerate(values[side])]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the 128 MSB units of two cdac_array instances by charge.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", "build/netlist/cdac_array.spice"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/measure_units"))
    parser.add_argument("--out", required=True, help="unit values file for tools/order_builder.py")
    args = parser.parse_args(argv)

    try:
        values = measure(args.netlist, args.workdir)
    except MeasureError as error:
        print(f"measure_units: error: {error}", file=sys.stderr)
        return 2
    write_values(args.out, values)
    for side in "PN":
        unit = values[side]
        mean = sum(unit) / len(unit)
        print(f"measure_units: side {side} mean {mean:.5f} fF, span {min(unit):.5f} to {max(unit):.5f} fF")
    print(f"measure_units: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
