#!/usr/bin/env python3
"""Model against transistors on the eight DC inputs"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_run  # noqa: E402

CODES = [31, 170, 341, 500, 523, 683, 854, 992]
DECK = ROOT / "benches" / "conversion.sp"
HOST_UNITS = ROOT / "tests" / "cases" / "unit_values.txt"
# The sampling path's deck needs a moving input to tell lag from error, so the DC inputs take the error that
# block_params fits near fs/2, whose frames spread over the whole input range; the benches of one corner and
# sample share those block simulations with model_sndr.
SAMPLING_HZ = model_run.nyquist_input_hz()

CODE_LINE = re.compile(r"^code_(\d+)\s*=\s*([-+0-9.eE]+)\s*$")


def transistor_deck(header, netlist):
    """The conversion deck on this corner's header and cells, with its own includes inlined."""
    lines = [f"* conversion deck for model agreement", f".include {header}", f".include {netlist}"]
    body = DECK.read_text().splitlines()[1:]
    for line in body:
        match = re.match(r"^\.include\s+((?:design|benches)/\S+)\s*$", line)
        if match:
            lines += (ROOT / match.group(1)).read_text().replace("$ROOT", str(ROOT)).splitlines()
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
        if line.strip() == ".control":
            lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def parse_codes(text):
    """Transistor code of each DC input from the ngspice log."""
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "error_lsb" not in line:
            raise model_run.ModelError(f"ngspice reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = CODE_LINE.match(line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    missing = [code for code in CODES if code not in found]
    if missing:
        raise model_run.ModelError(f"the conversion log holds no code for inputs {missing}")
    return [int(round(found[code])) for code in CODES]


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_agreement")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("model_agreement: error: SIGNOFF_HEADER and SIGNOFF_NETLIST must name this run's models and cells",
              file=sys.stderr)
        return 2

    try:
        # Take the block parameters of this corner
        parameters = workdir / "model_params.txt"
        print("model_agreement: block simulations", flush=True)
        block = model_run.block_parameters(parameters, SAMPLING_HZ, workdir)

        # Convert the eight inputs on transistors
        deck = workdir / "conversion.sp"
        deck.write_text(transistor_deck(header, netlist))
        print(f"model_agreement: running ngspice on {deck}", flush=True)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (workdir / "conversion.log").write_text(log)
        if result.returncode != 0:
            raise model_run.ModelError(f"ngspice exited with {result.returncode}")
        transistor = parse_codes(log)

        # Convert the same inputs on the model, with the host's order and rotation
        order = model_run.order_from_units(HOST_UNITS, workdir)
        levels = [(code - 511.5) * model_run.LSB_V for code in CODES]
        seed = int(os.environ.get("SIGNOFF_SEED") or "1")
        model = model_run.run(levels, workdir, parameters, order, rot_mode=model_run.HOST_ROT_MODE, seed=seed,
                              name="agreement")
    except (model_run.ModelError, OSError) as error:
        print(f"model_agreement: error: {error}", file=sys.stderr)
        return 2

    # Compare code by code
    for code, ours, theirs in zip(CODES, model, transistor):
        print(f"model_agreement: input {code}: model {ours}, transistors {theirs}")
    # The sample's comparator offset, drawn by the same devices as the converter deck's comparator, shows that
    # mismatch acts where the code difference comes out the same in every sample
    print(f"comparator_offset_mv = {block[('comparator_offset_mv', 0)]:.4f}")
    print(f"code_diff_lsb = {max(abs(a - b) for a, b in zip(model, transistor))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
