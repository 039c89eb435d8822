#!/usr/bin/env python3
"""Sorted unit order builder"""

import argparse
import math
import sys
from pathlib import Path

SLOTS = 64


class OrderError(ValueError):
    pass


def optimised_sequence():
    """Ranks (1 = smallest) in position order: C1, C64, C3, C62, ... C2, C63."""
    sequence = []
    for pair in range(16):
        sequence += [1 + 2 * pair, 64 - 2 * pair]
    for pair in range(16):
        sequence += [32 - 2 * pair, 33 + 2 * pair]
    return sequence


def read_units(path):
    """Read 'side index value' lines into two lists of 64 unit values."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OrderError(f"cannot read {path}: {error.strerror}") from error

    units = {"P": {}, "N": {}}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            raise OrderError(f"line {number}: expected 'side index value', got {line!r}")
        side, index_text, value_text = fields
        if side not in units:
            raise OrderError(f"line {number}: side must be P or N, got {side!r}")
        try:
            index = int(index_text)
            value = float(value_text)
        except ValueError as error:
            raise OrderError(f"line {number}: {error}") from error
        if not 0 <= index < SLOTS:
            raise OrderError(f"line {number}: unit index {index} outside 0 to {SLOTS - 1}")
        if not math.isfinite(value) or value <= 0:
            raise OrderError(f"line {number}: unit value {value_text} is not a finite positive number")
        if index in units[side]:
            raise OrderError(f"line {number}: unit {side}{index} given twice")
        units[side][index] = value

    for side, values in units.items():
        if len(values) != SLOTS:
            raise OrderError(f"side {side} has {len(values)} units, expected {SLOTS}")
    return [units["P"][u] for u in range(SLOTS)], [units["N"][u] for u in range(SLOTS)]


def read_slot_values(path):
    """Read 'slot value' lines into a list of 64 slot values."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OrderError(f"cannot read {path}: {error.strerror}") from error

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise OrderError(f"line {number}: expected 'slot value', got {line!r}")
        try:
            slot = int(fields[0])
            value = float(fields[1])
        except ValueError as error:
            raise OrderError(f"line {number}: {error}") from error
        if not 0 <= slot < SLOTS:
            raise OrderError(f"line {number}: slot {slot} outside 0 to {SLOTS - 1}")
        if not math.isfinite(value):
            raise OrderError(f"line {number}: slot value {fields[1]} is not finite")
        if slot in values:
            raise OrderError(f"line {number}: slot {slot} given twice")
        values[slot] = value

    if len(values) != SLOTS:
        raise OrderError(f"{len(values)} slot values, expected {SLOTS}")
    return [values[slot] for slot in range(SLOTS)]


def place_ranks(ranked):
    """Position of each slot, from the slots listed smallest first."""
    rank = {slot: place + 1 for place, slot in enumerate(ranked)}
    position_of_rank = {r: position for position, r in enumerate(optimised_sequence())}
    return [position_of_rank[rank[slot]] for slot in range(SLOTS)]


def order_from_slot_values(values):
    """Position of each slot from measured slot values of either sign.

    Measured values are sums of integer codes, so exact ties are expected.
    A tie is broken by slot number: the lower slot ranks as the smaller.
    """
    values = list(values)
    if len(values) != SLOTS:
        raise OrderError(f"expected {SLOTS} slot values, got {len(values)}")
    for slot, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise OrderError(f"slot {slot}: value {value!r} is not a number")
        if not math.isfinite(value):
            raise OrderError(f"slot {slot}: value {value!r} is not finite")
    return place_ranks(sorted(range(SLOTS), key=lambda slot: (values[slot], slot)))


def slot_positions(p_values, n_values):
    """Position of each slot in the optimised sequence, from its P + N sum."""
    if len(p_values) != SLOTS or len(n_values) != SLOTS:
        raise OrderError(f"expected {SLOTS} units a side, got {len(p_values)} and {len(n_values)}")
    sums = [p + n for p, n in zip(p_values, n_values)]
    for value in sums:
        if not math.isfinite(value) or value <= 0:
            raise OrderError(f"slot sum {value} is not a finite positive number")

    # rank slots, refusing ties
    # Two unit sums that tie exactly point to a garbled file, not to a measurement.
    ranked = sorted(range(SLOTS), key=lambda slot: sums[slot])
    for lower, upper in zip(ranked, ranked[1:]):
        if sums[lower] == sums[upper]:
            raise OrderError(f"slots {lower} and {upper} tie at {sums[lower]!r}, so the order is not defined")
    return place_ranks(ranked)


def write_positions(path, positions, writer="tools/order_builder.py"):
    lines = [f"# slot position, written by {writer}"]
    lines += [f"{slot} {position}" for slot, position in enumerate(positions)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_svh(path, positions, writer="tools/order_builder.py"):
    body = ", ".join(f"6'd{p}" for p in positions)
    Path(path).write_text(
        f"// Sorted unit order, written by {writer}\n"
        f"localparam logic [5:0] ORDER_POSITION [64] = '{{{body}}};\n"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the sorted, grouped unit order from measured unit values "
                                     "or from measured slot values.")
    parser.add_argument("units", nargs="?", help="unit values, one 'side index value' line a unit (P and N, 0 to 63)")
    parser.add_argument("--slot-values", metavar="FILE",
                        help="slot values instead, one 'slot value' line a slot (0 to 63, either sign); "
                             "an exact tie ranks the lower slot as the smaller")
    parser.add_argument("--out", help="write 'slot position' lines here")
    parser.add_argument("--svh", help="write a SystemVerilog include with ORDER_POSITION here")
    args = parser.parse_args(argv)
    if (args.units is None) == (args.slot_values is None):
        parser.error("give either a unit-value file or --slot-values FILE")

    try:
        if args.slot_values:
            print(f"order_builder: reading slot values from {args.slot_values}")
            positions = order_from_slot_values(read_slot_values(args.slot_values))
        else:
            print(f"order_builder: reading {args.units}")
            p_values, n_values = read_units(args.units)
            positions = slot_positions(p_values, n_values)
    except OrderError as error:
        print(f"order_builder: error: {error}", file=sys.stderr)
        return 2

    if args.out:
        write_positions(args.out, positions)
        print(f"order_builder: wrote {args.out}")
    if args.svh:
        write_svh(args.svh, positions)
        print(f"order_builder: wrote {args.svh}")
    if not args.out and not args.svh:
        for slot, position in enumerate(positions):
            print(f"{slot} {position}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
