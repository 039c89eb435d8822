#!/usr/bin/env python3
"""Real-number model runs"""

import fcntl
import hashlib
import math
import os
import random
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build" / "model" / "model_harness"
SAMPLE_RATE_HZ = 200e3
FULL_SCALE_CODES = 1024
SLOTS = 64
LSB_V = 3.0 / 1024
REFERENCE_SLOT = 62
MEASURED_SLOTS = [slot for slot in range(SLOTS) if slot != REFERENCE_SLOT]

# Rotation that the benches and the datasheet use, chosen by the model_sorting bench
RECOMMENDED_ROT_MODE = 2

# Rotation of the transistor conversion bench's host
HOST_ROT_MODE = 2

# Block simulations of the sampling path near fs/2, where it is worst and where its seven frames spread over
# the whole input range. model_sndr converts a sine of this frequency, and the benches on quiet or DC inputs
# take the same block parameters, so that runs of one corner and sample share them (see block_parameters).
NYQUIST_POINTS = 8192
NYQUIST_TARGET_HZ = 99.9e3

# Identical block simulations are made once a CI run, in this folder
BLOCK_CACHE = ROOT / "build" / "block_params_cache"
# Sources that a block simulation reads besides the run's header and netlist
BLOCK_SOURCES = ("tools", "design", "benches")
BLOCK_ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED")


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


def nyquist_input_hz():
    """Frequency of the model_sndr sine, near fs/2."""
    return coherent_cycles(NYQUIST_POINTS, NYQUIST_TARGET_HZ) * SAMPLE_RATE_HZ / NYQUIST_POINTS


def block_key(input_hz):
    """Digest of everything that a block simulation reads: the run's header and netlist without their comment
    lines, the corner and sample, the input frequency and every file under tools/, design/ and benches/."""
    digest = hashlib.sha256()
    for name in BLOCK_ENVIRONMENT:
        digest.update(f"{name}={os.environ.get(name, '')}\n".encode())
    digest.update(f"input_hz={input_hz:.9g}\n".encode())
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise ModelError(f"{name} names no file")
        text = Path(path).read_text()
        digest.update("\n".join(line for line in text.splitlines() if not line.startswith("*")).encode())
    for folder in BLOCK_SOURCES:
        for source in sorted((ROOT / folder).rglob("*")):
            if source.is_file() and "__pycache__" not in source.parts:
                digest.update(str(source.relative_to(ROOT)).encode())
                digest.update(source.read_bytes())
    return digest.hexdigest()[:24]


def block_parameters(path, input_hz, workdir):
    """Block simulations of this corner and sample, written as a model parameter file.

    Benches of one run that need the same block simulations share them: the first makes them under a lock in
    BLOCK_CACHE, and the others wait for it and copy its parameter file, saying so in their block_params.log."""
    entry = BLOCK_CACHE / block_key(input_hz)
    entry.mkdir(parents=True, exist_ok=True)
    log = Path(workdir, "block_params.log")
    with open(entry / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        cached = entry / "model_params.txt"
        if cached.is_file():
            shutil.copyfile(cached, path)
            log.write_text(f"block_params: taken from {entry}, the identical block simulations of "
                           f"{(entry / 'source').read_text().strip()}\n" + (entry / "block_params.log").read_text())
            return read_parameters(path)
        command = ["python3", str(ROOT / "tools" / "block_params.py"), "--out", str(path),
                   "--input-hz", f"{input_hz:.9g}"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=str(workdir)))
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not Path(path).is_file():
            raise ModelError(f"block simulations failed ({result.returncode}): "
                             f"{(result.stdout + result.stderr)[-2000:]}")
        parameters = read_parameters(path)
        shutil.copyfile(log, entry / "block_params.log")
        (entry / "source").write_text(f"{Path(workdir).resolve()}\n")
        shutil.copyfile(path, entry / "model_params.part")
        os.replace(entry / "model_params.part", cached)
        return parameters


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


def measure(parameters, slots, frames_per_slot, workdir, seed=1, name="measure"):
    """Record of a slot measurement on the model, as the host takes it: path of a file of 'slot code' lines."""
    if not HARNESS.is_file():
        raise ModelError(f"no model at {HARNESS}; run make model")
    slots = list(slots)
    if not slots or any(not 0 <= slot < SLOTS or slot == REFERENCE_SLOT for slot in slots):
        raise ModelError(f"slots to measure must lie in 0 to {SLOTS - 1} without {REFERENCE_SLOT}: {slots}")
    if frames_per_slot < 16 or frames_per_slot % 16:
        raise ModelError(f"{frames_per_slot} frames a slot is not a positive multiple of 16")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    slot_list = workdir / f"{name}_slots.txt"
    record = workdir / f"{name}_record.txt"
    slot_list.write_text("".join(f"{slot}\n" for slot in slots))
    command = [str(HARNESS), f"+measure={record}", f"+slots={slot_list}", f"+frames_per_slot={frames_per_slot}",
               f"+model_seed={seed}"]
    if parameters is not None:
        command.append(f"+model_params={Path(parameters).resolve()}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    if result.returncode != 0 or not record.is_file():
        raise ModelError(f"model measurement {name} failed ({result.returncode}): "
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    lines = [line for line in record.read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) != len(slots) * frames_per_slot:
        raise ModelError(f"model measurement {name} recorded {len(lines)} frames, "
                         f"expected {len(slots) * frames_per_slot}")
    return record


def order_from_record(record, workdir, name="measured_order"):
    """Slot positions from a measurement record, by tools/measure_slots.py."""
    order = Path(workdir) / f"{name}.txt"
    result = subprocess.run(["python3", str(ROOT / "tools" / "measure_slots.py"), str(record), "--out", str(order)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"measure_slots failed: {result.stdout}{result.stderr}")
    return order


def slot_sums(parameters):
    """True slot sums C_P + C_N of a parameter set, as ratios to the top plate."""
    return [p + n for p, n in zip(unit_ratios(parameters, "p"), unit_ratios(parameters, "n"))]


def rms_spread(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


def slot_error(measured, true):
    """Rms error of measured slot values after a least-squares gain and offset, over the rms spread of the true
    values. The fit maps the true values onto the measured ones, and the error is read back in true units."""
    if len(measured) != len(true) or len(true) < 3:
        raise ModelError(f"{len(measured)} measured and {len(true)} true values")
    count = len(true)
    mean_true = sum(true) / count
    mean_measured = sum(measured) / count
    spread = sum((t - mean_true) ** 2 for t in true)
    if not spread > 0:
        raise ModelError("the true values do not spread")
    gain = sum((t - mean_true) * (m - mean_measured) for t, m in zip(true, measured)) / spread
    if not gain > 0:
        raise ModelError(f"the measured values follow the true ones with gain {gain}")
    offset = mean_measured - gain * mean_true
    error = sum(((m - offset) / gain - t) ** 2 for t, m in zip(true, measured))
    return math.sqrt(error / spread)
