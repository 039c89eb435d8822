#!/usr/bin/env python3
"""Slot measurement on transistors against the model"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_run  # noqa: E402

DECK = ROOT / "benches" / "measurement.sp"
RECORD = "measurement_record.txt"
REFERENCE_SLOT = 62
RECORD_LINE = re.compile(r"^record: (\d+) (\d+)\s*$")


def transistor_deck(header, netlist):
    """The measurement deck on this run's header and cells, with its own includes inlined."""
    lines = ["* measurement deck for measurement agreement", f".include {header}", f".include {netlist}"]
    for line in DECK.read_text().splitlines()[1:]:
        match = re.match(r"^\.include\s+((?:design|benches)/\S+)\s*$", line)
        if match:
            lines += (ROOT / match.group(1)).read_text().replace("$ROOT", str(ROOT)).splitlines()
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def write_record(log, path):
    """The host's record lines, written as a record file in frame order."""
    frames = [match.groups() for match in map(RECORD_LINE.match, log.splitlines()) if match]
    lines = ["# sortdac measurement record on transistors: SLOT CODE, one line a frame, A and B frames alternating",
             f"# reference slot {REFERENCE_SLOT}"]
    Path(path).write_text("\n".join(lines + [f"{slot} {code}" for slot, code in frames]) + "\n")


def read_record(path):
    """Frames of a record as (slot, code) pairs, in file order."""
    frames = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or not all(re.fullmatch(r"-?\d+", word) for word in words):
            raise model_run.ModelError(f"{path} line {number}: expected 'SLOT CODE', found {line!r}")
        slot, code = int(words[0]), int(words[1])
        if not 0 <= slot < model_run.SLOTS or slot == REFERENCE_SLOT or not 0 <= code < 1024:
            raise model_run.ModelError(f"{path} line {number}: slot {slot} or code {code} out of range")
        frames.append((slot, code))
    if not frames:
        raise model_run.ModelError(f"{path} holds no frames")
    return frames


def slot_values(frames):
    """(sum of B codes - sum of A codes) / (N / 2) of each slot, A and B alternating from A."""
    codes = {}
    for slot, code in frames:
        codes.setdefault(slot, []).append(code)
    values = {}
    for slot, run in codes.items():
        if len(run) % 16:
            raise model_run.ModelError(f"slot {slot} has {len(run)} frames, not a multiple of 16")
        values[slot] = (sum(run[1::2]) - sum(run[0::2])) / (len(run) / 2)
    return values


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "measurement_agreement")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("measurement_agreement: error: SIGNOFF_HEADER and SIGNOFF_NETLIST must name this run's models and cells",
              file=sys.stderr)
        return 2

    try:
        # Run the measurement frames on transistors
        deck = workdir / "measurement.sp"
        deck.write_text(transistor_deck(header, netlist))
        print(f"measurement_agreement: running ngspice on {deck}", flush=True)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (workdir / "measurement.log").write_text(log)
        if result.returncode != 0:
            raise model_run.ModelError(f"ngspice exited with {result.returncode}")
        errors = [line.strip() for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
        if errors:
            raise model_run.ModelError(f"ngspice reported: {errors[0]}")

        # Keep the host's codes as a record, then read it back
        write_record(log, workdir / RECORD)
        frames = read_record(workdir / RECORD)
        transistor = slot_values(frames)
        print(f"measurement_agreement: {len(frames)} frames in {workdir / RECORD}")
        for slot, value in sorted(transistor.items()):
            print(f"measurement_agreement: slot {slot}: transistors {value:+.4f} LSB against slot {REFERENCE_SLOT}")
        print(f"transistor_frames = {len(frames)}")

        # Measure the same frames on the model, with the block parameters of this sample
        # The transistor run is a noiseless transient, so the model's comparator noise and kT/C are set to
        # zero (comparator_noise_uv 0, temp_c at 0 K, which only the kT/C term reads).
        parameters = workdir / "model_params.txt"
        print("measurement_agreement: block simulations", flush=True)
        model_run.block_parameters(parameters, model_run.nyquist_input_hz(), workdir)
        quiet = model_run.read_parameters(parameters)
        quiet[("comparator_noise_uv", 0)] = 0.0
        quiet[("temp_c", 0)] = -273.15
        quiet_parameters = workdir / "model_params_quiet.txt"
        model_run.write_parameters(quiet_parameters, quiet,
                                   ["block parameters of this sample with the noise sources at zero"])
        seed = int(os.environ.get("SIGNOFF_SEED") or "1")
        slots = sorted(transistor)
        frames_per_slot = len(frames) // len(slots)
        record = model_run.measure(quiet_parameters, slots, frames_per_slot, workdir, seed=seed)
        model_frames = read_record(record)
    except (model_run.ModelError, OSError) as error:
        print(f"measurement_agreement: error: {error}", file=sys.stderr)
        return 2

    # Compare frame by frame, then slot by slot
    if [slot for slot, _ in model_frames] != [slot for slot, _ in frames]:
        print("measurement_agreement: error: the model's record does not take the slots in the transistors' order",
              file=sys.stderr)
        return 2
    code_diff = 0
    for index, ((slot, ours), (_, theirs)) in enumerate(zip(model_frames, frames)):
        kind = "B" if index % 2 else "A"
        print(f"measurement_agreement: frame {index} ({kind}) slot {slot}: model {ours}, transistors {theirs}")
        code_diff = max(code_diff, abs(ours - theirs))
    model = slot_values(model_frames)
    worst = 0.0
    for slot in slots:
        print(f"measurement_agreement: slot {slot}: model {model[slot]:+.4f}, transistors {transistor[slot]:+.4f} LSB")
        worst = max(worst, abs(model[slot] - transistor[slot]))
    print(f"code_diff_lsb = {code_diff}")
    print(f"value_diff_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
