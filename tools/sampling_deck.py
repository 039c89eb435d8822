#!/usr/bin/env python3
"""Sampling deck writer"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

FRAME_NS = 5000.0
CLOCK_NS = 312.5
EDGE_NS = 0.1
VREF = 1.5
AMPLITUDE = 0.668438
UNIT_V = VREF / 64
LSB_V = 2 * VREF / 1024

# Largest time step in ns
MAX_STEP_NS = 20.0

# Frame timing in ns from the frame's start
TRACK_NS = 437.5
OPEN_NS = 2000.0
HOLD_NS = 2156.25
SECOND_NS = HOLD_NS + CLOCK_NS

# Top-plate reads after each sampling instant, one on each trial
FIRST_READ_NS = 302.5
SECOND_READ_NS = 615.0
TAIL_NS = 781.25

# Group comparisons after the last frame: a top-plate reset, then each pattern held this long
RESET_NS = 100.0
WEIGH_NS = 150.0
READ_EARLY_NS = 2.0

GROUPS = [("u32", 32), ("u16", 16), ("u8", 8), ("u4", 4), ("u2", 2), ("u1a", 1)]
ALL_GROUPS = GROUPS + [("u1b", 1)]
SIDES = "pn"


@dataclass(frozen=True)
class Input:
    bench: str
    title: str
    frames: int
    frequency_hz: float
    first_phase_deg: float
    cover: str


# The 10 kHz frames step by 18 degrees over the peak. The frames near fs/2 take 7 cycles in 15 frames, the
# nearest coherent input below fs/2 that a run of this length can hold, and the first phase puts every sample at
# least an eighth of a unit inside the trials that bracket it, with one 1.6 degrees past the rising zero crossing.
INPUTS = {
    "sampling_error": Input("sampling_error", "Sampling error with a moving input", 7, 10e3, 36.0,
                            "straddle the peak"),
    "sampling_nyquist": Input("sampling_nyquist", "Sampling error with an input near fs/2", 15,
                              7 / (15 * FRAME_NS * 1e-9), 73.6, "cover the whole period"),
}


# leaf cells, in the order of the converter's blocks
LEAVES = ("bootstrap_switch", "top_switch", "unit_driver", "cdac_array", "rstring", "tap_mux", "dither",
          "preamp", "comparator_bias", "bias_decap", "strongarm", "sr_latch", "ref_decap")


def instant_ns(frame):
    return frame * FRAME_NS + OPEN_NS + EDGE_NS / 2


def differential(source, time_ns):
    phase = (2 * math.pi * source.frequency_hz * (time_ns - instant_ns(0)) * 1e-9
             + math.radians(source.first_phase_deg))
    return 2 * AMPLITUDE * math.sin(phase)


def trials(source):
    """Lower trial of each frame as P and N unit counts, near 64 units in all."""
    result = []
    for frame in range(source.frames):
        trial = math.floor(differential(source, instant_ns(frame)) / UNIT_V)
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


def weigh_start_ns(source):
    return instant_ns(source.frames - 1) + TAIL_NS


def weigh_windows(source):
    """Windows after the last frame as (start, end, levels, reads, reset): each group against all smaller groups
    together, and then the smallest group flipped on its own. Each comparison starts with the top plates reset
    to VCM in its first pattern, so that both reads find the plates and the comparator near balance. The N side
    always takes the opposite pattern of the P side. A group that a window leaves out keeps its level of the
    last frame."""
    windows = []
    time = weigh_start_ns(source)
    names = [name for name, _ in ALL_GROUPS]
    for index, (name, _) in enumerate(GROUPS):
        lighter = names[index + 1:]
        heavy = {name: True, **{group: False for group in lighter}}
        light = {name: False, **{group: True for group in lighter}}
        windows += [
            (time, time + RESET_NS, {"p": heavy, "n": light}, [], True),
            (time + RESET_NS, time + RESET_NS + WEIGH_NS, {"p": heavy, "n": light},
             [f"p_{name}_heavy", f"n_{name}_light"], False),
            (time + RESET_NS + WEIGH_NS, time + RESET_NS + 2 * WEIGH_NS, {"p": light, "n": heavy},
             [f"p_{name}_light", f"n_{name}_heavy"], False),
        ]
        time += RESET_NS + 2 * WEIGH_NS
    flip = {"u1b": "flip"}
    windows += [
        (time, time + RESET_NS, {"p": {}, "n": {}}, [], True),
        (time + RESET_NS, time + RESET_NS + WEIGH_NS, {"p": {}, "n": {}}, ["p_u1b_before", "n_u1b_before"], False),
        (time + RESET_NS + WEIGH_NS, time + RESET_NS + 2 * WEIGH_NS, {"p": flip, "n": flip},
         ["p_u1b_after", "n_u1b_after"], False),
    ]
    return windows


def stop_ns(source):
    return weigh_windows(source)[-1][1] + WEIGH_NS


def frame_intervals(source, plan, side, name):
    """Intervals in ns over which a group's control is high in the frames, to the end for None."""
    intervals = []
    for frame, (_, up_p, up_n) in enumerate(plan):
        start = frame * FRAME_NS
        end = None if frame == source.frames - 1 else start + FRAME_NS + TRACK_NS
        count = up_p if side == "p" else up_n
        if name in binary_groups(count):
            intervals.append((start + HOLD_NS, end))
        if side == "p" and name == "u1b":
            intervals.append((start + SECOND_NS, end))
    return intervals


def high_intervals(source, plan, side, name):
    """Intervals in ns over which a group's control is high, the weighing windows included."""
    intervals = frame_intervals(source, plan, side, name)
    weigh = weigh_start_ns(source)
    held = bool(intervals) and intervals[-1][1] is None
    if held:
        intervals[-1] = (intervals[-1][0], weigh)

    # Follow the windows, then hold the last frame's level to the end
    segments = []
    for start, end, levels, _, _ in weigh_windows(source):
        level = levels[side].get(name, held)
        segments.append((start, end, (not held) if level == "flip" else level))
    segments.append((stop_ns(source) - WEIGH_NS, None, held))
    for start, end, level in segments:
        if not level:
            continue
        if intervals and intervals[-1][1] == start:
            intervals[-1] = (intervals[-1][0], end)
        else:
            intervals.append((start, end))
    return intervals


def pwl(intervals):
    """A 0 to vdd pulse train with 100 ps edges, high over each (start, end) in ns, to the end for None."""
    points = ["0 0"]
    for start, end in intervals:
        points += [f"{start:.2f}n 0", f"{start + EDGE_NS:.2f}n {{vdd}}"]
        if end is not None:
            points += [f"{end:.2f}n {{vdd}}", f"{end + EDGE_NS:.2f}n 0"]
    return "PWL(" + " ".join(points) + ")"


def weight_sum(side, count):
    """Measured weights of the groups that a trial turns on at one side."""
    names = [name for name, _ in GROUPS]
    on = sorted(binary_groups(count), key=names.index)
    return " + ".join(f"{side}_{name}" for name in on) or "0"


def deck(source):
    plan = trials(source)
    phase_at_zero = math.degrees(math.radians(source.first_phase_deg)
                                 - 2 * math.pi * source.frequency_hz * instant_ns(0) * 1e-9) % 360
    step_deg = 360 * source.frequency_hz * FRAME_NS * 1e-9
    sample = [(frame * FRAME_NS + TRACK_NS, frame * FRAME_NS + HOLD_NS) for frame in range(source.frames)]
    topen = [(frame * FRAME_NS + TRACK_NS, frame * FRAME_NS + OPEN_NS) for frame in range(source.frames)]
    topen += [(start, end) for start, end, _, _, reset in weigh_windows(source) if reset]

    lines = [
        source.title,
        "* Written by tools/sampling_deck.py",
        "",
        "* Take every leaf from its schematic",
        "* signoff replaces a cell that its configuration lists, so a line here counts only where the",
        "* configuration leaves that cell out.",
        *[f".include build/netlist/{cell}.spice" for cell in LEAVES],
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
        f"* Drive a -1 dBFS sine of {source.frequency_hz / 1e3:.4f} kHz through the source resistance",
        f"* The {source.frames} sampling instants step by {step_deg:.3f} degrees from {source.first_phase_deg} degrees, "
        f"so they {source.cover}.",
        f"vinp inp_source 0 SIN(0.75 {AMPLITUDE} {source.frequency_hz:.6f} 0 0 {phase_at_zero:.4f})",
        "rinp inp_source VINP 1k",
        f"vinn inn_source 0 SIN(0.75 -{AMPLITUDE} {source.frequency_hz:.6f} 0 0 {phase_at_zero:.4f})",
        "rinn inn_source VINN 1k",
        "",
        "* Stand in for the logic's bridge outputs, with 100 ps edges",
        "* Each frame holds a trial just below the input from the fall of SAMPLE, and one more P unit from the next",
        "* clock edge brackets the input from above. After the last frame each group is weighed against all smaller",
        "* groups together, each time from a top-plate reset, so that the run knows its own weights.",
        f"vsample SAMPLE 0 {pwl(sample)}",
        f"vtopen TOPEN 0 {pwl(topen)}",
    ]
    for side in SIDES:
        for name, _ in ALL_GROUPS:
            lines.append(f"vup{side}{name} up_{side}_{name} 0 {pwl(high_intervals(source, plan, side, name))}")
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
        "",
        "* Park a dither cell on each top plate on tap 8, as the converter does in conversion frames",
        "xditherp TOPP T8 T9 T10 T11 VDD 0 0 0 VDD 0 VDD 0 dither",
        "xdithern TOPN T8 T9 T10 T11 VDD 0 0 0 VDD 0 VDD 0 dither",
    ]
    for side in SIDES:
        upper = side.upper()
        names = []
        for name, size in [("u1b", 1), ("u1a", 1), ("u2", 2), ("u4", 4), ("u8", 8), ("u16", 16), ("u32", 32)]:
            names += [f"up_{side}_{name}"] * size
        lines.append(f"xside{side} BUS{upper} BOOT{upper} VREFP 0 SAMPLE")
        lines += ["+ " + " ".join(names[i:i + 16]) for i in range(0, 64, 16)]
        lines.append(f"+ TOP{upper} BL{upper} VDD 0 dac_side")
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
        "* Steps of at most 20 ns, as in the block parameters' sampling path deck; with the default of the 5 ns",
        "* print step the two sampling decks took 2.0 and 2.3 times as long at tt, and their figures moved by 0.001 LSB or less",
        f"tran 5n {stop_ns(source) / 1000:.4f}u 0 {MAX_STEP_NS:g}n",
        "let diff = v(TOPP) - v(TOPN)",
        "let source = v(inp_source) - v(inn_source)",
        "",
        "* Weigh each group against all smaller groups together, in steps of the smallest group",
        "* The drawn array's units differ by their wiring, so nominal weights would read as sampling error.",
        "* Each comparison starts from a top-plate reset in its first pattern, so both reads find the comparator near",
        "* balance, where it holds no overload charge.",
    ]
    for start, end, _, reads, _ in weigh_windows(source):
        for read in reads:
            lines.append(f"meas tran {read} find v(TOP{read[0].upper()}) at={end - READ_EARLY_NS:.2f}n")
    names = [name for name, _ in ALL_GROUPS]
    for side in SIDES:
        lines += [f"let {side}_step = abs({side}_u1b_after - {side}_u1b_before)", f"let {side}_u1b = 1"]
        for index in range(len(GROUPS) - 1, -1, -1):
            name = names[index]
            lighter = " + ".join(f"{side}_{group}" for group in names[index + 1:])
            lines.append(f"let {side}_{name} = {lighter} + ({side}_{name}_heavy - {side}_{name}_light) / {side}_step")
        lines.append(f"let total_{side} = " + " + ".join(f"{side}_{name}" for name in names))
    lines += [
        "let weight_p_u32 = 64 * p_u32 / total_p",
        "let weight_n_u32 = 64 * n_u32 / total_n",
        "let weight_p_u1b = 64 / total_p",
        "echo \"weights in units: u32 P $&weight_p_u32, u32 N $&weight_n_u32, u1b P $&weight_p_u1b\"",
        "",
        "* Find each held value where the two trials cross zero",
    ]
    for frame, (_, up_p, up_n) in enumerate(plan):
        instant = instant_ns(frame)
        lines += [
            f"meas tran source_{frame} find source at={instant:.2f}n",
            f"meas tran before_{frame} find source at={instant - 1:.2f}n",
            f"meas tran after_{frame} find source at={instant + 1:.2f}n",
            f"meas tran first_{frame} find diff at={instant + FIRST_READ_NS:.2f}n",
            f"meas tran second_{frame} find diff at={instant + SECOND_READ_NS:.2f}n",
            f"let fraction_{frame} = first_{frame} / (first_{frame} - second_{frame})",
            f"let held_{frame} = {VREF} * (({weight_sum('p', up_p)} + fraction_{frame} * p_u1b) / total_p"
            f" - ({weight_sum('n', up_n)}) / total_n)",
            f"let error_{frame} = held_{frame} - source_{frame}",
            f"let slope_{frame} = (after_{frame} - before_{frame}) / 2n",
        ]
    frames = range(source.frames)
    lines += [
        "",
        "* Fit the linear lag of the track RC",
        f"* The frames {source.cover} with slopes of both signs, so the fit leaves the offset in the error.",
        "let lag = -(" + " + ".join(f"error_{k} * slope_{k}" for k in frames) + ") / ("
        + " + ".join(f"slope_{k} * slope_{k}" for k in frames) + ")",
        "let worst = 0",
    ]
    for frame in frames:
        lines += [
            f"let residual = (error_{frame} + lag * slope_{frame}) / {LSB_V:.6g}",
            f"echo \"frame {frame}: source $&source_{frame} V, held $&held_{frame} V, error after lag $&residual LSB\"",
            "if abs(residual) > worst",
            "  let worst = abs(residual)",
            "end",
        ]
    lines += [
        "let lag_ns = lag * 1e9",
        f"let input_khz = {source.frequency_hz / 1e3:.4f}",
        "echo \"input_khz = $&input_khz\"",
        "echo \"lag_ns = $&lag_ns\"",
        "echo \"error_lsb = $&worst\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sampling decks.")
    parser.add_argument("--benches", default="benches", help="folder of the decks")
    args = parser.parse_args(argv)
    for source in INPUTS.values():
        for frame, (trial, up_p, up_n) in enumerate(trials(source)):
            value = differential(source, instant_ns(frame)) / UNIT_V
            print(f"sampling_deck: {source.bench} frame {frame} input {value:+.3f} units, "
                  f"trial {trial} ({up_p} P, {up_n} N units)")
        path = Path(args.benches) / f"{source.bench}.sp"
        path.write_text(deck(source))
        print(f"sampling_deck: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
