#!/usr/bin/env python3
"""Real-number model runs"""

import math
import os
import random
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build" / "model" / "model_harness"
SAMPLE_RATE_HZ = 200e3
FULL_SCALE_CODES = 1024
SLOTS = 64
LSB_V = 3.0 / 1024

# Rotation that the benches and the datasheet use, chosen by the model_sorting bench
RECOMMENDED_ROT_MODE = 2

# Rotation of the transistor conversion bench's host
HOST_ROT_MODE = 2


class ModelError(RuntimeError):
    pass


def read_parameters(path):
    """Parameter file as {(name, index): value}."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ModelError(f"{path}:{number}: expected 'name index value', got {line!r}")
        try:
            key = (fields[0], int(fields[1]))
            value = float(fields[2])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {error}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {fields[0]} {fields[1]} is {value}")
        parameters[key] = value
    return parameters


def write_parameters(path, parameters, comments=()):
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {index} {value:.12g}" for (name, index), value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def unit_ratios(parameters, side):
    return [parameters[(f"unit_{side}", u)] for u in range(SLOTS)]


def with_unit_sigma(parameters, sigma, seed):
    """Copy of the parameters with every MSB unit drawn afresh at a relative sigma, same mean ratio."""
    draw = random.Random(seed)
    changed = dict(parameters)
    for side in "pn":
        mean = sum(unit_ratios(parameters, side)) / SLOTS
        for u in range(SLOTS):
            changed[(f"unit_{side}", u)] = mean * (1.0 + sigma * draw.gauss(0.0, 1.0))
    return changed


def write_unit_values(path, parameters):
    """Unit ratios in the form that tools/order_builder.py reads."""
    lines = ["# side index C_unit/C_top, from the model parameters"]
    for side in "pn":
        lines += [f"{side.upper()} {u} {value:.12e}" for u, value in enumerate(unit_ratios(parameters, side))]
    Path(path).write_text("\n".join(lines) + "\n")


def order_from_units(units, workdir, name="order"):
    """Slot positions from a unit values file, by tools/order_builder.py."""
    order = Path(workdir) / f"{name}.txt"
    result = subprocess.run(["python3", str(ROOT / "tools" / "order_builder.py"), str(units), "--out", str(order)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"order_builder failed: {result.stdout}{result.stderr}")
    return order


def build_order(parameters, workdir, name="order"):
    """Slot positions from the unit ratios of a parameter set."""
    units = Path(workdir) / f"{name}_units.txt"
    write_unit_values(units, parameters)
    return order_from_units(units, workdir, name)


def block_parameters(path, input_hz, workdir):
    """Block simulations of this corner and sample, written as a model parameter file."""
    command = ["python3", str(ROOT / "tools" / "block_params.py"), "--out", str(path), "--input-hz", f"{input_hz:.9g}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(workdir)))
    Path(workdir, "block_params.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not Path(path).is_file():
        raise ModelError(f"block simulations failed ({result.returncode}): {(result.stdout + result.stderr)[-2000:]}")
    return read_parameters(path)


def coherent_cycles(points, target_hz):
    """Odd cycle count nearest below target_hz, prime to the record length."""
    cycles = int(target_hz / SAMPLE_RATE_HZ * points)
    while cycles > 1 and (cycles % 2 == 0 or math.gcd(cycles, points) != 1):
        cycles -= 1
    if cycles < 1:
        raise ModelError(f"no coherent cycle count below {target_hz} Hz for {points} points")
    return cycles


def sine_levels(points, cycles, amplitude_dbfs, vref=1.5, phase=0.3):
    """Differential input at each sampling instant."""
    amplitude = vref * 10 ** (amplitude_dbfs / 20)
    return [amplitude * math.sin(2 * math.pi * cycles * k / points + phase) for k in range(points)]


def run(levels, workdir, parameters=None, order=None, rot_mode=2, seed=1, name="run"):
    """Codes of one model run, one per level."""
    if not HARNESS.is_file():
        raise ModelError(f"no model at {HARNESS}; run make model")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    inputs = workdir / f"{name}_inputs.txt"
    codes = workdir / f"{name}_codes.txt"
    inputs.write_text("".join(f"{level:.9f}\n" for level in levels))
    command = [str(HARNESS), f"+inputs={inputs}", f"+codes={codes}", f"+rot_mode={rot_mode}", f"+model_seed={seed}"]
    if parameters is not None:
        command.append(f"+model_params={Path(parameters).resolve()}")
    if order is not None:
        command.append(f"+order={Path(order).resolve()}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    if result.returncode != 0:
        raise ModelError(f"model run {name} failed ({result.returncode}): {result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = [int(line) for line in codes.read_text().split()]
    if len(values) != len(levels):
        raise ModelError(f"model run {name} wrote {len(values)} codes for {len(levels)} inputs")
    return values
