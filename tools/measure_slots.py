#!/usr/bin/env python3
"""Slot values from a measurement record"""

import argparse
import sys
from collections import Counter
from collections.abc import Mapping
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import order_builder  # noqa: E402

SLOTS = 64
REFERENCE_SLOT = 62
MEAS_CYCLE = 16
CODE_RANGE = (16, 1007)
FULL_SCALE = (0, 1023)


class RecordError(ValueError):
    pass


def read_record(path):
    """Read 'SLOT CODE' lines into a list of (slot, code) frames in file order."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error

    frames = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"line {number}: expected 'SLOT CODE', got {line!r}")
        try:
            slot, code = int(fields[0]), int(fields[1])
        except ValueError:
            raise RecordError(f"line {number}: slot and code must be integers, got {line!r}") from None
        frames.append((slot, code))
    if not frames:
        raise RecordError(f"{path} holds no frames")
    return frames


def group_frames(record):
    """Codes of each slot in frame order, refusing a slot whose frames are split."""
    if isinstance(record, Mapping):
        return {slot: list(codes) for slot, codes in record.items()}

    codes = {}
    previous = None
    for slot, code in record:
        if slot != previous and slot in codes:
            raise RecordError(f"the frames of slot {slot} are not consecutive")
        codes.setdefault(slot, []).append(code)
        previous = slot
    return codes


def check_codes(slot, codes):
    for frame, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, int):
            raise RecordError(f"slot {slot} frame {frame}: code {code!r} is not an integer")
        if code in FULL_SCALE:
            raise RecordError(f"slot {slot} frame {frame}: code {code} is pinned at the end of the range, "
                              "so the input is not quiet or the offset is out of range")
        if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
            raise RecordError(f"slot {slot} frame {frame}: code {code} is outside {CODE_RANGE[0]} to "
                              f"{CODE_RANGE[1]}, where positions 0 and 62 no longer sit on opposite sides")


def slot_values(record):
    """Value of each of the 64 slots, (sum B - sum A) / (N / 2) in LSB of code, proportional to d_s - d_62.

    The record is a list of (slot, code) frames, or a mapping of slot to its
    codes, with frames in the order A, B, A, B, ... for every slot.
    """
    codes = group_frames(record)

    # check the slots and frame counts
    if REFERENCE_SLOT in codes:
        raise RecordError(f"the record holds frames for the reference slot {REFERENCE_SLOT}")
    unknown = sorted(slot for slot in codes if not (isinstance(slot, int) and 0 <= slot < SLOTS))
    if unknown:
        raise RecordError(f"slot {unknown[0]} is outside 0 to {SLOTS - 1}")
    missing = [slot for slot in range(SLOTS) if slot != REFERENCE_SLOT and slot not in codes]
    if len(missing) == 1:
        raise RecordError(f"slot {missing[0]} has no frames")
    if missing:
        raise RecordError(f"{len(missing)} slots have no frames, the first is slot {missing[0]}")
    if list(codes) != sorted(codes):
        raise RecordError("the slots are not in slot order")

    # Take the commonest frame count as the one that every slot must have.
    counts = Counter(len(slot_codes) for slot_codes in codes.values())
    frames = counts.most_common(1)[0][0]
    odd = [slot for slot, slot_codes in codes.items() if len(slot_codes) != frames]
    if odd:
        raise RecordError(f"slot {odd[0]} has {len(codes[odd[0]])} frames and most slots {frames}, "
                          "so a frame is missing or left over")
    if frames == 0 or frames % MEAS_CYCLE:
        raise RecordError(f"{frames} frames a slot is not a multiple of {MEAS_CYCLE}, "
                          "so the dither cycle is cut short")

    # difference B frames from A frames
    values = [0.0] * SLOTS
    for slot, slot_codes in codes.items():
        check_codes(slot, slot_codes)
        values[slot] = (sum(slot_codes[1::2]) - sum(slot_codes[0::2])) / (frames / 2)
    return values


def count_ties(values):
    ordered = sorted(values)
    return sum(1 for lower, upper in zip(ordered, ordered[1:]) if lower == upper)


def write_values(path, values):
    lines = ["# slot value_lsb, written by tools/measure_slots.py"]
    lines += [f"{slot} {value!r}" for slot, value in enumerate(values)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rank the slots from a measurement record and write their order.")
    parser.add_argument("record", help="measurement record, one 'SLOT CODE' line a frame")
    parser.add_argument("--out", required=True, help="write 'slot position' lines here")
    parser.add_argument("--svh", help="write a SystemVerilog include with ORDER_POSITION here")
    parser.add_argument("--values", help="write 'slot value' lines here, for order_builder.py --slot-values")
    args = parser.parse_args(argv)

    print(f"measure_slots: reading {args.record}")
    try:
        record = read_record(args.record)
        values = slot_values(record)
        positions = order_builder.order_from_slot_values(values)
    except (RecordError, order_builder.OrderError) as error:
        print(f"measure_slots: error: {error}", file=sys.stderr)
        return 2

    frames = len(record) // (SLOTS - 1)
    print(f"measure_slots: {SLOTS - 1} slots of {frames} frames against slot {REFERENCE_SLOT}")
    print(f"measure_slots: slot values from {min(values):+.4f} to {max(values):+.4f} LSB, "
          f"{count_ties(values)} exact ties ranked by slot number")

    writer = "tools/measure_slots.py"
    order_builder.write_positions(args.out, positions, writer)
    print(f"measure_slots: wrote {args.out}")
    if args.svh:
        order_builder.write_svh(args.svh, positions, writer)
        print(f"measure_slots: wrote {args.svh}")
    if args.values:
        write_values(args.values, values)
        print(f"measure_slots: wrote {args.values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
