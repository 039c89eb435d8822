#!/usr/bin/env python3
"""Switching activity of every bit under the sar_logic instance of a VCD."""

import argparse
import re
import sys

TOP_PORTS = {"CLK", "CMP", "UP_P", "UP_N", "TAP", "SAMPLE", "TOP", "CMPCLK", "ORD_RDATA", "ORD_OK"}
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_header(lines):
    """Return the timescale in seconds and the variables of each scope."""
    timescale = None
    scopes = {}
    path = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            text = " ".join(words[1:])
            while "$end" not in text:
                text += " " + next(lines).strip()
            match = re.match(r"\s*(\d+)\s*(\w+)", text)
            timescale = int(match.group(1)) * UNITS[match.group(2)]
        elif words[0] == "$scope":
            path.append(words[2])
            scopes.setdefault(tuple(path), [])
        elif words[0] == "$upscope":
            path.pop()
        elif words[0] == "$var":
            kind, width, code, name = words[1], int(words[2]), words[3], words[4]
            if kind == "parameter":
                continue
            if len(words) > 6 and words[5].startswith("["):
                bounds = words[5].strip("[]").split(":")
                msb = int(bounds[0])
                lsb = int(bounds[-1])
            else:
                msb = lsb = None
            scopes[tuple(path)].append((code, name, width, msb, lsb))
        elif words[0] == "$enddefinitions":
            break
    if timescale is None:
        sys.exit("ERROR vcd_activity: no $timescale in the VCD")
    return timescale, scopes


def find_instance(scopes):
    """Return the scope that holds the ports of sar_logic."""
    found = [path for path, variables in scopes.items()
             if TOP_PORTS <= {name for _, name, _, _, _ in variables}]
    if len(found) != 1:
        sys.exit(f"ERROR vcd_activity: {len(found)} scopes look like sar_logic, expected one")
    return found[0]


def bit_names(instance, scopes):
    """Map each VCD code to the flat names of its bits, as synthesis writes them."""
    names = {}
    for path, variables in scopes.items():
        if path[:len(instance)] != instance:
            continue
        prefix = ".".join(path[len(instance):])
        for code, name, width, msb, lsb in variables:
            flat = f"{prefix}.{name}" if prefix else name
            if msb is None:
                bits = [flat] if width == 1 else [f"{flat}[{i}]" for i in range(width - 1, -1, -1)]
            else:
                step = -1 if msb >= lsb else 1
                bits = [f"{flat}[{i}]" for i in range(msb, lsb + step, step)]
            names.setdefault(code, []).append(bits)
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd")
    parser.add_argument("--out", required=True, help="activity list: name, transitions per second, duty")
    parser.add_argument("--scope-out", required=True, help="file that receives the instance's scope")
    args = parser.parse_args()

    with open(args.vcd) as vcd:
        lines = iter(vcd)
        timescale, scopes = read_header(lines)
        instance = find_instance(scopes)
        names = bit_names(instance, scopes)
        widths = {code: len(bits_list[0]) for code, bits_list in names.items()}

        # Count transitions and time high for every bit
        value = {code: ["x"] * width for code, width in widths.items()}
        since = {code: [0] * width for code, width in widths.items()}
        toggles = {code: [0] * width for code, width in widths.items()}
        high = {code: [0] * width for code, width in widths.items()}
        now = 0
        start = None

        def change(code, bits):
            bits = bits.rjust(widths[code], "0" if bits[0] in "01" else bits[0])[-widths[code]:]
            old = value[code]
            for i, new in enumerate(bits):
                if new == old[i]:
                    continue
                if old[i] == "1":
                    high[code][i] += now - since[code][i]
                if old[i] in "01" and new in "01":
                    toggles[code][i] += 1
                old[i] = new
                since[code][i] = now

        for line in lines:
            line = line.strip()
            if not line or line.startswith("$"):
                continue
            if line[0] == "#":
                now = int(line[1:])
                if start is None:
                    start = now
            elif line[0] in "bB":
                bits, code = line[1:].split()
                if code in widths:
                    change(code, bits.lower())
            elif line[0] in "01xXzZ":
                if line[1:] in widths:
                    change(line[1:], line[0].lower())

    duration = now - (start or 0)
    if duration <= 0:
        sys.exit("ERROR vcd_activity: the VCD spans no time")
    for code, width in widths.items():
        for i in range(width):
            if value[code][i] == "1":
                high[code][i] += now - since[code][i]

    # Write one line per bit name
    count = 0
    with open(args.out, "w") as out:
        for code, bits_list in names.items():
            for i in range(widths[code]):
                per_second = toggles[code][i] / (duration * timescale)
                duty = high[code][i] / duration
                for bits in bits_list:
                    out.write(f"{bits[i]} {per_second:.6g} {duty:.6f}\n")
                    count += 1
    with open(args.scope_out, "w") as out:
        out.write("/".join(instance) + "\n")
    print(f"vcd_activity: {count} bit names under {'/'.join(instance)}, "
          f"{duration * timescale * 1e6:.1f} us")


if __name__ == "__main__":
    main()
