#!/usr/bin/env python3
"""Sampling deck writer for an input near fs/2"""

import argparse
import math
import sys
from pathlib import Path

FRAMES = 15
CYCLES = 7
FRAME_NS = 5000.0
CLOCK_NS = 312.5
EDGE_NS = 0.1
VREF = 1.5
AMPLITUDE = 0.668438
UNIT_V = VREF / 64

# Frame timing in ns from the frame's start
TRACK_NS = 437.5
OPEN_NS = 2000.0
HOLD_NS = 2156.25
SECOND_NS = HOLD_NS + CLOCK_NS

# Top-plate reads after each sampling instant, one on each trial
FIRST_READ_NS = 302.5
SECOND_READ_NS = 615.0
TAIL_NS = 781.25

# Phase of the first sampling instant, chosen so that every sample lies at least an eighth of a unit inside
# the trials that bracket it, and one sits 1.6 degrees past the rising zero crossing.
FIRST_PHASE_DEG = 73.6

GROUPS = [("u32", 32), ("u16", 16), ("u8", 8), ("u4", 4), ("u2", 2), ("u1a", 1)]


def frequency_hz():
    return CYCLES / (FRAMES * FRAME_NS * 1e-9)


def instant_ns(frame):
    return frame * FRAME_NS + OPEN_NS + EDGE_NS / 2


def differential(time_ns):
    phase = 2 * math.pi * frequency_hz() * (time_ns - instant_ns(0)) * 1e-9 + math.radians(FIRST_PHASE_DEG)
    return 2 * AMPLITUDE * math.sin(phase)


def trials():
    """Lower trial of each frame as P and N unit counts, near 64 units in all."""
    result = []
    for frame in range(FRAMES):
        trial = math.floor(differential(instant_ns(frame)) / UNIT_V)
        up_p = (64 + trial) // 2
        up_n = up_p - trial
        assert 0 <= up_p <= 63 and 0 <= up_n <= 63
        result.append((trial, up_p, up_n))
    return result


def binary_groups(count):
    on = set()
    for name, size in GROUPS:
        if count >= size:
            on.add(name)
            count -= size
    assert count == 0
    return on


def pwl(intervals):
    """A 0 to vdd pulse train with 100 ps edges, high over each (start, end) in ns, to the end for None."""
    points = ["0 0"]
    for start, end in intervals:
        points += [f"{start:.2f}n 0", f"{start + EDGE_NS:.2f}n {{vdd}}"]
        if end is not None:
            points += [f"{end:.2f}n {{vdd}}", f"{end + EDGE_NS:.2f}n 0"]
    return "PWL(" + " ".join(points) + ")"


def unit_sources(plan):
    lines = []
    for side in "pn":
        for name, _ in GROUPS + [("u1b", 1)]:
            intervals = []
            for frame, (_, up_p, up_n) in enumerate(plan):
                start = frame * FRAME_NS
                end = None if frame == FRAMES - 1 else start + FRAME_NS + TRACK_NS
                count = up_p if side == "p" else up_n
                if name in binary_groups(count):
                    intervals.append((start + HOLD_NS, end))
                if side == "p" and name == "u1b":
                    intervals.append((start + SECOND_NS, end))
            lines.append(f"vup{side}{name} up_{side}_{name} 0 {pwl(intervals)}")
    return lines


def deck():
    plan = trials()
    frequency = frequency_hz()
    phase_at_zero = math.degrees(math.radians(FIRST_PHASE_DEG)
                                 - 2 * math.pi * frequency * instant_ns(0) * 1e-9) % 360
    sample = [(frame * FRAME_NS + TRACK_NS, frame * FRAME_NS + HOLD_NS) for frame in range(FRAMES)]
    topen = [(frame * FRAME_NS + TRACK_NS, frame * FRAME_NS + OPEN_NS) for frame in range(FRAMES)]
    stop_us = (instant_ns(FRAMES - 1) + TAIL_NS) / 1000

    lines = [
        "Sampling error with an input near fs/2",
        "* Written by tools/nyquist_deck.py",
        "",
        "* Feed the supply and the reference",
        "vsupply supply 0 {vdd}",
        "rsupply supply VDD 1",
        "csupply VDD 0 1n",
        "vreference reference 0 1.5",
        "rreference reference VREFP 50",
        "creference VREFP 0 100p",
        "",
        "* Decouple the reference on chip, as the converter top does",
        "xdecap VREFP 0 0 ref_decap",
        "",
        f"* Drive a -1 dBFS sine of {CYCLES} cycles in {FRAMES} frames ({frequency / 1e3:.4f} kHz) through the source resistance",
        f"* The sampling instants step by {360 * CYCLES / FRAMES:.3f} degrees from {FIRST_PHASE_DEG} degrees, so they cover the whole period.",
        f"vinp inp_source 0 SIN(0.75 {AMPLITUDE} {frequency:.6f} 0 0 {phase_at_zero:.4f})",
        "rinp inp_source VINP 1k",
        f"vinn inn_source 0 SIN(0.75 -{AMPLITUDE} {frequency:.6f} 0 0 {phase_at_zero:.4f})",
        "rinn inn_source VINN 1k",
        "",
        "* Stand in for the logic's bridge outputs, with 100 ps edges",
        "* Each frame holds a trial just below the input from the fall of SAMPLE, and one more P unit from the next",
        "* clock edge brackets the input from above.",
        f"vsample SAMPLE 0 {pwl(sample)}",
        f"vtopen TOPEN 0 {pwl(topen)}",
    ]
    lines += unit_sources(plan)
    lines += [
        "vclock CMPCLK 0 0",
        "ven EN 0 {vdd}",
        "",
        "* Take the common mode from the resistor string",
        "xstring VREFP 0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0 rstring",
        "",
        "* Hold the LSB units on tap 8 through the tap muxes",
        "vselon selon 0 {vdd}",
        "vseloff seloff 0 0",
        "xmuxp T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0",
        "+ seloff seloff seloff seloff seloff seloff seloff selon seloff seloff seloff seloff seloff seloff seloff seloff",
        "+ BLP VDD 0 tap_mux",
        "xmuxn T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREFP",
        "+ seloff seloff seloff seloff seloff seloff seloff selon seloff seloff seloff seloff seloff seloff seloff seloff",
        "+ BLN VDD 0 tap_mux",
        "",
        "* Build both sides of the sampling path",
        ".include benches/dac_side.spice",
        "xbootp VINP BUSP SAMPLE BOOTP VDD 0 bootstrap_switch",
        "xbootn VINN BUSN SAMPLE BOOTN VDD 0 bootstrap_switch",
        "xtopp TOPP T8 TOPEN VDD 0 top_switch",
        "xtopn TOPN T8 TOPEN VDD 0 top_switch",
    ]
    for side in "pn":
        upper = side.upper()
        names = []
        for name, size in [("u1b", 1), ("u1a", 1), ("u2", 2), ("u4", 4), ("u8", 8), ("u16", 16), ("u32", 32)]:
            names += [f"up_{side}_{name}"] * size
        lines.append(f"xside{side} BUS{upper} BOOT{upper} VREFP 0 SAMPLE")
        lines += ["+ " + " ".join(names[i:i + 16]) for i in range(0, 64, 16)]
        lines.append(f"+ TOP{upper} BL{upper} VDD 0 dac_side")
    trial_list = " ".join(str(trial) if trial >= 0 else f"({trial})" for trial, _, _ in plan)
    lines += [
        "",
        "* Load the top plates with the comparator, held in reset",
        ".include design/comparator.spice",
        "xcomparator TOPN TOPP CMPCLK EN CMP VDD 0 comparator",
        "",
        ".options method=gear",
        ".save v(TOPP) v(TOPN) v(inp_source) v(inn_source)",
        "",
        ".control",
        "set num_threads=1",
        f"tran 5n {stop_us:.4f}u",
        "let diff = v(TOPP) - v(TOPN)",
        "let source = v(inp_source) - v(inn_source)",
        "",
        "* List each frame's lower trial in units, P minus N",
        f"compose trial_units values {trial_list}",
        "",
        "* Find each held value where the two trials cross zero, then fit the linear lag of the track RC",
        "* The frames cover the period with slopes of both signs, so the fit leaves the offset in the error.",
        "let error_slope = 0",
        "let slope_slope = 0",
        "let pass = 0",
        "let worst = 0",
        "while pass < 2",
        "  let frame = 0",
        f"  while frame < {FRAMES}",
        f"    let instant = {instant_ns(0):.2f}n + {FRAME_NS:g}n * frame",
        "    let before = instant - 1n",
        "    let after = instant + 1n",
        f"    let first_read = instant + {FIRST_READ_NS:g}n",
        f"    let second_read = instant + {SECOND_READ_NS:g}n",
        "    meas tran held_source find source at=$&instant",
        "    meas tran source_before find source at=$&before",
        "    meas tran source_after find source at=$&after",
        "    meas tran first_diff find diff at=$&first_read",
        "    meas tran second_diff find diff at=$&second_read",
        "    let held = (trial_units[frame] + first_diff / (first_diff - second_diff)) * 1.5 / 64",
        "    let error = held - held_source",
        "    let slope = (source_after - source_before) / 2n",
        "    if pass = 0",
        "      let error_slope = error_slope + error * slope",
        "      let slope_slope = slope_slope + slope * slope",
        "    else",
        "      let residual = (error + lag * slope) / 2.93e-3",
        "      echo \"frame $&frame: source $&held_source V, held $&held V, error after lag $&residual LSB\"",
        "      if abs(residual) > worst",
        "        let worst = abs(residual)",
        "      end",
        "    end",
        "    let frame = frame + 1",
        "  end",
        "  let lag = -error_slope / slope_slope",
        "  let pass = pass + 1",
        "end",
        "let lag_ns = lag * 1e9",
        f"let input_khz = {frequency / 1e3:.4f}",
        "echo \"input_khz = $&input_khz\"",
        "echo \"lag_ns = $&lag_ns\"",
        "echo \"error_lsb = $&worst\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sampling deck for a coherent input near fs/2.")
    parser.add_argument("--out", default="benches/sampling_nyquist.sp")
    args = parser.parse_args(argv)
    for frame, (trial, up_p, up_n) in enumerate(trials()):
        value = differential(instant_ns(frame)) / UNIT_V
        print(f"nyquist_deck: frame {frame} input {value:+.3f} units, trial {trial} ({up_p} P, {up_n} N units)")
    Path(args.out).write_text(deck())
    print(f"nyquist_deck: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
