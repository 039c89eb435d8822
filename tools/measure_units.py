#!/usr/bin/env python3
"""Unit capacitor measurement"""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

SLOTS = 64
SIDES = "pn"
SLOT_NS = 8.0
RISE_NS = 1.0
GRID_NS = 0.1
VCM = 0.75
VREF = 1.5

# Slot timing inside each phase, in ns from the slot's start
RESET_OPEN_NS = 1.0
BEFORE_NS = 2.0
STEP_UP_NS = 2.5
AFTER_NS = 5.0
STEP_DOWN_NS = 5.5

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

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*((?:step|held)_[pn]\d+|mismatch_on)\s*=\s*({NUMBER})\s*$")
MIM_LISTING = re.compile(rf"^\s*\d+\s*:\s*(c\.x[pn]\.\S+\.c1)\s+\S+\s+\S+\s+c=\s*({NUMBER})(?:\s+m=\s*({NUMBER}))?\s*$")


class MeasureError(RuntimeError):
    pass


def kit_header(process="tt", seed=None):
    """Model lines for a hand run at one process corner, nominal R and C, mismatch on when a seed is given."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise MeasureError(f"no sky130A combined models under PDK_ROOT ({kit})")
    mismatch = 0 if seed is None else 1
    lines = [
        f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    lines += [f".include {kit / name.format(fet=process)}" for name in KIT_INCLUDES]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def grid(time_ns):
    return round(time_ns / GRID_NS)


def slot_start_ns(phase, unit):
    return (phase * SLOTS + unit) * SLOT_NS


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {value:g}" for time, value in points) + ")"


def build_deck(header, netlist):
    """One transient in two phases on the same sample.

    Phase 0 resets each top plate to VCM, lets it float and steps one bottom plate from VREFN to VREFP.
    Phase 1 holds the top plates at VCM and integrates the charge of the same steps.
    """
    lines = ["* unit capacitor measurement by charge sharing", header, f".include {netlist}", ""]

    # Place both arrays, each top plate on a reset switch and a charge meter
    for side in SIDES:
        bottoms = " ".join(f"b{side}{u}" for u in reversed(range(SLOTS)))
        lines.append(f"x{side} top{side} {bottoms} bl{side} 0 cdac_array")
        lines.append(f"sreset{side} top{side} meter{side} reset 0 reset_switch")
        lines.append(f"vmeter{side} meter{side} common 0")
        lines.append(f"vbl{side} bl{side} 0 0")
        # Integrate the meter current on 1 fF, so that the held charge reads as a voltage
        lines.append(f"fcharge{side} 0 charge{side} vmeter{side} 1")
        lines.append(f"ccharge{side} charge{side} 0 1f")
        lines.append(f"rcharge{side} charge{side} 0 1e21")
    lines.append(f"vcommon common 0 {VCM}")
    lines.append(".model reset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e16")

    # Reset in every slot of phase 0 and hold through phase 1
    reset = [(0.0, 1.0)]
    for u in range(SLOTS):
        start = slot_start_ns(0, u)
        reset += [(start + RESET_OPEN_NS, 1.0), (start + RESET_OPEN_NS + 0.1, 0.0),
                  (start + SLOT_NS - 0.2, 0.0), (start + SLOT_NS - 0.1, 1.0)]
    lines.append(f"vreset reset 0 {pwl(reset)}")

    # Step unit u alike in both phases, P and N together
    for u in range(SLOTS):
        points = [(0.0, 0.0)]
        for phase in range(2):
            start = slot_start_ns(phase, u)
            points += [(start + STEP_UP_NS, 0.0), (start + STEP_UP_NS + RISE_NS, VREF),
                       (start + STEP_DOWN_NS, VREF), (start + STEP_DOWN_NS + RISE_NS, 0.0)]
        for side in SIDES:
            lines.append(f"vb{side}{u} b{side}{u} 0 {pwl(points)}")

    # Read back the kit's mismatch switch
    lines.append("vmismatch mismatch 0 {MC_MM_SWITCH}")
    lines.append("rmismatch mismatch 0 1")

    # Sample the waveforms on the uniform grid of linearize, since meas rounds to seven digits.
    stop = slot_start_ns(2, 0)
    lines += ["", ".option reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-20 method=trap",
              ".save v(topp) v(topn) v(chargep) v(chargen) v(mismatch)",
              ".control", "set num_threads=1", f"tran {GRID_NS:g}n {stop:g}n",
              "linearize v(topp) v(topn) v(chargep) v(chargen) v(mismatch)", "set numdgt=12",
              f"let mismatch_on = v(mismatch)[{grid(1.0)}]", "print mismatch_on"]
    for u in range(SLOTS):
        share = slot_start_ns(0, u)
        held = slot_start_ns(1, u)
        for side in SIDES:
            lines += [
                f"let step_{side}{u} = v(top{side})[{grid(share + AFTER_NS)}] - v(top{side})[{grid(share + BEFORE_NS)}]",
                f"let held_{side}{u} = (v(charge{side})[{grid(held + AFTER_NS)}] - v(charge{side})[{grid(held + BEFORE_NS)}]) * 1f",
                f"print step_{side}{u}",
                f"print held_{side}{u}",
            ]
    lines += ["listing e", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_measures(text):
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise MeasureError(f"ngspice reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            if match.group(1) in found:
                raise MeasureError(f"measure {match.group(1)} appears twice in the ngspice log")
            found[match.group(1)] = float(match.group(2))
    return found


def take(found, name):
    if name not in found:
        raise MeasureError(f"measure {name} missing from the ngspice log")
    value = found[name]
    if not math.isfinite(value):
        raise MeasureError(f"measure {name} gave {value}")
    return value


def parse_log(text):
    """Charge-sharing ratios and held capacitances (fF) of every unit, from the ngspice log."""
    found = parse_measures(text)
    shared = {"P": [], "N": []}
    held = {"P": [], "N": []}
    for side in SIDES:
        for u in range(SLOTS):
            step = take(found, f"step_{side}{u}")
            if not step > 0:
                raise MeasureError(f"top plate {side.upper()} moved by {step} V for a rising step of unit {u}")
            shared[side.upper()].append(step / VREF)

            charge = take(found, f"held_{side}{u}")
            if not charge > 0:
                raise MeasureError(f"held top plate {side.upper()} gave {charge} C for a rising step of unit {u}")
            held[side.upper()].append(charge / VREF * 1e15)
    return shared, held, take(found, "mismatch_on")


def parse_capacitors(text):
    """Value and multiplier of every kit MIM device in the expanded listing."""
    devices = {}
    for line in text.splitlines():
        match = MIM_LISTING.match(line)
        if match:
            # An extracted device line carries no m, which ngspice then leaves out of the listing.
            copies = float(match.group(3)) if match.group(3) is not None else 1.0
            devices[match.group(1)] = (float(match.group(2)), copies)
    return devices


def check_draws(devices, mismatch_on):
    """With mismatch on, the 128 units must be kit MIM devices, each with a draw of its own."""
    if mismatch_on not in (0.0, 1.0):
        raise MeasureError(f"the kit's mismatch switch reads {mismatch_on}, neither 0 nor 1")
    distinct = len({value for value, _ in devices.values()})
    if mismatch_on:
        if len(devices) < 2 * SLOTS:
            raise MeasureError(f"mismatch is on but the listing holds {len(devices)} MIM devices, "
                               f"fewer than the {2 * SLOTS} units")
        shared_by_copies = [name for name, (_, copies) in devices.items() if copies != 1]
        if shared_by_copies:
            raise MeasureError(f"{shared_by_copies[0]} and {len(shared_by_copies) - 1} more carry m other than 1, "
                               "so their copies share one draw")
        if distinct != len(devices):
            raise MeasureError(f"{len(devices)} MIM devices hold only {distinct} distinct values, "
                               "so some share a draw")
    return len(devices), distinct


def scaled(values):
    mean = sum(values) / len(values)
    return [value / mean for value in values]


def unit_sigma_pct(values):
    """Sample sigma of all 128 units, each side scaled to its own mean, in percent."""
    pooled = scaled(values["P"]) + scaled(values["N"])
    return 100 * statistics.stdev(pooled)


def worst_difference_pct(shared, held):
    """Largest difference over the units between two sets, each side of each set scaled to its mean."""
    worst = None
    for side in "PN":
        if len(shared[side]) != SLOTS or len(held[side]) != SLOTS:
            raise MeasureError(f"side {side} has {len(shared[side])} and {len(held[side])} units, expected {SLOTS}")
        for u, (a, b) in enumerate(zip(scaled(shared[side]), scaled(held[side]))):
            difference = 100 * abs(a - b)
            if worst is None or difference > worst[0]:
                worst = (difference, side, u)
    return worst


def run_ngspice(netlist, workdir, header=None):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"no netlist at {netlist}")
    if header is None:
        signoff_header = os.environ.get("SIGNOFF_HEADER")
        header = f".include {signoff_header}" if signoff_header else kit_header()
    deck = workdir / "measure_units.sp"
    deck.write_text(build_deck(header, netlist.resolve()))
    print(f"measure_units: running ngspice on {deck}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "measure_units.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}")
    return log


def measure(netlist, workdir, header=None):
    """Charge-sharing ratios C_unit / C_top of both arrays, the held capacitances (fF) and the draw counts."""
    log = run_ngspice(netlist, workdir, header)
    shared, held, mismatch_on = parse_log(log)
    draws = check_draws(parse_capacitors(log), mismatch_on)
    return shared, held, draws


def write_values(path, values):
    lines = ["# side index C_unit/C_top, charge sharing, written by tools/measure_units.py"]
    for side in "PN":
        lines += [f"{side} {u} {value:.9e}" for u, value in enumerate(values[side])]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the 128 MSB units of two cdac_array instances by charge sharing.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", "build/netlist/cdac_array.spice"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/measure_units"))
    parser.add_argument("--out", required=True, help="unit values file for tools/order_builder.py")
    args = parser.parse_args(argv)

    try:
        shared, held, (devices, distinct) = measure(args.netlist, args.workdir)
        sigma = unit_sigma_pct(shared)
        error, side, unit = worst_difference_pct(shared, held)
    except MeasureError as error:
        print(f"measure_units: error: {error}", file=sys.stderr)
        return 2

    write_values(args.out, shared)
    print(f"measure_units: {devices} MIM devices in the listing, {distinct} distinct values")
    for name in "PN":
        ratios = shared[name]
        mean = sum(ratios) / len(ratios)
        print(f"measure_units: side {name} mean C_unit/C_top {mean:.6e}, held mean {sum(held[name]) / SLOTS:.5f} fF")
    print(f"measure_units: largest difference at {side}{unit}")
    print(f"measure_units: wrote {args.out}")
    print(f"unit_sigma_pct = {sigma:.5g}")
    print(f"error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
