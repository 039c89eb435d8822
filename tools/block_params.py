#!/usr/bin/env python3
"""Block parameters for the model"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

TOOLS = Path(__file__).resolve().parent
ROOT = TOOLS.parent
sys.path.insert(0, str(TOOLS))

import measure_units  # noqa: E402
import sampling_deck  # noqa: E402

SLOTS = 64
SIDES = "pn"
VREF = 1.5
LSB_V = 2 * VREF / 1024
TAPS = 17

# Sampling path timing in ns. A compact frame keeps the converter's 5 cycles of tracking and the
# 156 ns settling window of each trial, and drops the idle hold that the full sampling deck carries.
FIRST_TRACK_NS = sampling_deck.TRACK_NS
TRACK_LENGTH_NS = sampling_deck.OPEN_NS - sampling_deck.TRACK_NS
HOLD_DELAY_NS = sampling_deck.HOLD_NS - sampling_deck.OPEN_NS
TRIAL_NS = sampling_deck.CLOCK_NS / 2
SHORTEST_FRAME_NS = TRACK_LENGTH_NS + HOLD_DELAY_NS + 2 * TRIAL_NS
FRAME_STEP_NS = TRIAL_NS
FRAME_CHOICES = 9
MARGIN_UNITS = 0.125
READ_EARLY_NS = 10.0
RESET_NS = 100.0
WEIGH_NS = 100.0
SETTLE_HOLD_NS = 50.0
SETTLE_RUN_NS = 250.0
EDGE_NS = sampling_deck.EDGE_NS
MAX_STEP_NS = 20.0

# Error levels for the settling slope, in LSB at the top plates
SETTLE_UPPER_LSB = 2.0
SETTLE_LOWER_LSB = 0.5

# Slow settling tail, fitted where the drivers' own step has long gone and the tail still stands clear of the
# simulator's noise floor
SLOW_START_NS = 30.0
SLOW_FLOOR_LSB = 0.01
SLOW_POINTS = 3

# A tail that decays faster than this is still the drivers' own pole
SLOW_SHORTEST_NS = 10.0

# Dither states read after the half-scale step: small capacitor on tap 11, then the MIM unit on tap 9
DITHER_NS = 100.0
DITHER_CONTROLS = ["dth_s0", "dth_s1", "dth_s2", "dth_s3", "dth_m0", "dth_m1"]
DITHER_PARKED = {"dth_s0", "dth_m0"}

# Sampling error polynomial: terms in (input / VREF), at most this degree, two frames left over for the residual
SAMPLING_TERMS = 4

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


# Log reading

def read_figures(text):
    """Every 'name = value' line of an ngspice log, by lower-case name. An error line fails the run."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise BlockError(f"ngspice reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name in found:
            raise BlockError(f"{name} appears twice in the log")
        found[name] = match.group(2)
    return found


def take(found, name):
    if name not in found:
        raise BlockError(f"{name} missing from the log")
    try:
        value = float(found[name])
    except ValueError:
        raise BlockError(f"{name} reads {found[name]!r}, not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{name} reads {value}")
    return value


# Decks and runs

def compose(bench, header, netlist, control=None):
    """A bench deck under this run's models and cells, with its own control block when one is given."""
    lines = (ROOT / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = match.group(1).strip("\"'")
            # The run's netlist holds every listed cell, with the extracted array.
            if path.startswith("build/netlist/"):
                continue
            line = f".include {ROOT / path}"
        body.append(line)
    if control is not None:
        starts = [i for i, line in enumerate(body) if line.strip().lower() == ".control"]
        if len(starts) != 1:
            raise BlockError(f"{bench} has {len(starts)} control blocks, expected one")
        body = body[:starts[0]] + control.splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_spice(name, text, workdir):
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(text)
    print(f"block_params: {name}: running ngspice on {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode} on {deck}")
    return log


# Unit values

def unit_values(header, netlist, workdir):
    """Charge-sharing ratios of the 128 units and the top-plate capacitance of each side in fF."""
    shared, held, _ = measure_units.measure(netlist, workdir, header=f".include {header}")
    return shared, {side: top_capacitance(shared[side], held[side], side) for side in "PN"}


def top_capacitance(ratios, held_ff, side="P"):
    """C_top from each unit's held charge over its ratio. The 64 estimates must agree."""
    if len(ratios) != SLOTS or len(held_ff) != SLOTS:
        raise BlockError(f"side {side} has {len(ratios)} ratios and {len(held_ff)} held values")
    estimates = [held / ratio for held, ratio in zip(held_ff, ratios)]
    mean = sum(estimates) / SLOTS
    spread = max(abs(value / mean - 1) for value in estimates)
    if spread > 1e-3:
        raise BlockError(f"side {side}: the units give top-plate capacitances {100 * spread:.3f} % apart")
    return mean


def lsb_deck(header, netlist):
    """Both arrays with every MSB bottom plate grounded. Slot 0 steps BL with the top plate floating
    after a reset to VCM, and slot 1 steps it with the top plate held, to read the charge."""
    slot = measure_units.SLOT_NS
    lines = ["* LSB unit measurement by charge sharing", f".include {header}", f".include {netlist}", ""]
    for side in SIDES:
        grounds = " ".join(["0"] * SLOTS)
        lines += [
            f"x{side} top{side} {grounds} bl{side} 0 cdac_array",
            f"sreset{side} top{side} meter{side} reset 0 reset_switch",
            f"vmeter{side} meter{side} common 0",
            f"fcharge{side} 0 charge{side} vmeter{side} 1",
            f"ccharge{side} charge{side} 0 1f",
            f"rcharge{side} charge{side} 0 1e21",
        ]
    open_ns = measure_units.RESET_OPEN_NS
    reset = [(0.0, 1.0), (open_ns, 1.0), (open_ns + 0.1, 0.0), (slot - 0.2, 0.0), (slot - 0.1, 1.0)]
    step = [(0.0, 0.0)]
    for start in (0.0, slot):
        step += [(start + measure_units.STEP_UP_NS, 0.0),
                 (start + measure_units.STEP_UP_NS + measure_units.RISE_NS, VREF),
                 (start + measure_units.STEP_DOWN_NS, VREF),
                 (start + measure_units.STEP_DOWN_NS + measure_units.RISE_NS, 0.0)]
    lines += [
        f"vcommon common 0 {measure_units.VCM}",
        f"vreset reset 0 {measure_units.pwl(reset)}",
        f"vstep blp 0 {measure_units.pwl(step)}",
        "vstepn bln blp 0",
        ".model reset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e16",
    ]
    before, after = measure_units.BEFORE_NS, measure_units.AFTER_NS
    grid = measure_units.grid
    lines += [
        "", ".option reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-20 method=trap",
        ".save v(topp) v(topn) v(chargep) v(chargen)",
        ".control", "set num_threads=1", f"tran {measure_units.GRID_NS:g}n {2 * slot:g}n",
        "linearize v(topp) v(topn) v(chargep) v(chargen)", "set numdgt=12",
    ]
    for side in SIDES:
        lines += [
            f"let lsb_step_{side} = v(top{side})[{grid(after)}] - v(top{side})[{grid(before)}]",
            f"let lsb_held_{side} = (v(charge{side})[{grid(slot + after)}]"
            f" - v(charge{side})[{grid(slot + before)}]) * 1f",
            f"print lsb_step_{side}", f"print lsb_held_{side}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_lsb(text):
    """Ratio C_LSB / C_top and C_LSB in fF of each side."""
    found = read_figures(text)
    ratios, capacitances = {}, {}
    for side in SIDES:
        step = take(found, f"lsb_step_{side}")
        held = take(found, f"lsb_held_{side}")
        if not (step > 0 and held > 0):
            raise BlockError(f"LSB unit {side.upper()} gave a step of {step} V and a charge of {held} C")
        ratios[side.upper()] = step / VREF
        capacitances[side.upper()] = held / VREF * 1e15
    return ratios, capacitances


# Resistor string

def taps_deck(header, netlist):
    lines = [
        "* resistor string taps", f".include {header}", f".include {netlist}", "",
        "vreference reference 0 1.5",
        "rreference reference VREFP 50",
        "creference VREFP 0 100p",
        "xdecap VREFP 0 0 ref_decap",
        "xstring VREFP 0 " + " ".join(f"T{tap}" for tap in range(15, 0, -1)) + " 0 rstring",
        "", ".control", "set num_threads=1", "op", "set numdgt=12",
    ]
    for tap in range(1, TAPS - 1):
        lines += [f"let tap_{tap} = v(T{tap})", f"print tap_{tap}"]
    lines += ["let tap_16 = v(VREFP)", "print tap_16", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_taps(text):
    """Tap voltages 0 to 16. Tap 0 is VREFN, which every bench grounds."""
    found = read_figures(text)
    taps = [0.0] + [take(found, f"tap_{tap}") for tap in range(1, TAPS)]
    if any(upper <= lower for lower, upper in zip(taps, taps[1:])):
        raise BlockError(f"string taps do not rise from VREFN to VREFP: {taps}")
    if abs(taps[-1] - VREF) > 0.01:
        raise BlockError(f"VREFP reads {taps[-1]} V from a 1.5 V source")
    return taps


# Comparator

def parse_noise(text):
    noise = take(read_figures(text), "noise_uv")
    if not noise > 0:
        raise BlockError(f"comparator noise reads {noise} uV")
    return noise


def parse_offset(text):
    """Trip point in mV: CMP goes high once V(INP) - V(INN) exceeds it."""
    return take(read_figures(text), "offset_mv")


# Sampling path: frames, group weighing and the half-scale step in one run

@dataclass(frozen=True)
class Frames:
    frequency_hz: float
    count: int
    period_ns: float
    first_phase_deg: float

    def track_ns(self, frame):
        return FIRST_TRACK_NS + frame * self.period_ns

    def instant_ns(self, frame):
        return self.track_ns(frame) + TRACK_LENGTH_NS + EDGE_NS / 2

    def hold_ns(self, frame):
        return self.track_ns(frame) + TRACK_LENGTH_NS + HOLD_DELAY_NS

    def differential(self, time_ns):
        phase = (2 * math.pi * self.frequency_hz * (time_ns - self.instant_ns(0)) * 1e-9
                 + math.radians(self.first_phase_deg))
        return 2 * sampling_deck.AMPLITUDE * math.sin(phase)

    def slope(self, time_ns):
        phase = (2 * math.pi * self.frequency_hz * (time_ns - self.instant_ns(0)) * 1e-9
                 + math.radians(self.first_phase_deg))
        return 2 * sampling_deck.AMPLITUDE * 2 * math.pi * self.frequency_hz * math.cos(phase)


def phases_deg(frequency_hz, count, period_ns, first_phase_deg=0.0):
    return [(first_phase_deg + 360 * frequency_hz * frame * period_ns * 1e-9) % 360 for frame in range(count)]


def smallest_gap_deg(phases):
    ordered = sorted(phases)
    gaps = [b - a for a, b in zip(ordered, ordered[1:])] + [360 - ordered[-1] + ordered[0]]
    return min(gaps)


def margin_units(frames):
    """Distance of the closest sample to a trial boundary, in units."""
    worst = 1.0
    for frame in range(frames.count):
        units = frames.differential(frames.instant_ns(frame)) / sampling_deck.UNIT_V
        worst = min(worst, units - math.floor(units), math.ceil(units) - units)
    return worst


def plan_frames(frequency_hz, count):
    """Frame spacing that spreads the sampling phases over the period, then the first phase that keeps every
    sample farthest inside its two trials, with slopes of both signs so that the lag fit keeps the offset."""
    if count < 2:
        raise BlockError(f"{count} frames cannot separate lag from offset")
    if not 0 < frequency_hz < 100e3:
        raise BlockError(f"input of {frequency_hz} Hz is outside 0 to fs/2")
    periods = [SHORTEST_FRAME_NS + step * FRAME_STEP_NS for step in range(FRAME_CHOICES)]
    period = max(periods, key=lambda value: (round(smallest_gap_deg(phases_deg(frequency_hz, count, value)), 3),
                                              -value))
    best = None
    for tenth in range(3600):
        frames = Frames(frequency_hz, count, period, tenth / 10)
        slopes = [frames.slope(frames.instant_ns(frame)) for frame in range(count)]
        if not (min(slopes) < 0 < max(slopes)):
            continue
        margin = margin_units(frames)
        if best is None or margin > best[0]:
            best = (margin, frames)
    if best is None:
        raise BlockError(f"no first phase gives slopes of both signs in {count} frames at {frequency_hz} Hz")
    if best[0] < MARGIN_UNITS:
        raise BlockError(f"no first phase keeps every sample {MARGIN_UNITS} units inside its trials at "
                         f"{frequency_hz} Hz")
    return best[1]


def trials(frames):
    """Lower trial of each frame as (trial, P units, N units), near 64 units in all."""
    result = []
    for frame in range(frames.count):
        trial = math.floor(frames.differential(frames.instant_ns(frame)) / sampling_deck.UNIT_V)
        up_p = (64 + trial) // 2
        up_n = up_p - trial
        if not (0 <= up_p <= 63 and 0 <= up_n <= 63):
            raise BlockError(f"frame {frame}: trial {trial} needs {up_p} P and {up_n} N units")
        result.append((trial, up_p, up_n))
    return result


def group_names():
    return [name for name, _ in sampling_deck.ALL_GROUPS]


def schedule(frames):
    """Level segments (start, end, high) of every control, the reads as (name, node, time) and the step time."""
    plan = trials(frames)
    controls = ["SAMPLE", "TOPEN"] + [f"up_{side}_{name}" for side in SIDES for name in group_names()]
    controls += DITHER_CONTROLS
    segments = {control: [] for control in controls}
    reads = []

    def hold(start, end, levels, topen):
        for control in controls:
            segments[control].append((start, end, levels.get(control, control in DITHER_PARKED)))
        segments["TOPEN"][-1] = (start, end, topen)

    # Track, hold one trial, then one more P unit
    for frame, (_, up_p, up_n) in enumerate(plan):
        track = frames.track_ns(frame)
        topen_end = track + TRACK_LENGTH_NS
        held = frames.hold_ns(frame)
        second = held + TRIAL_NS
        end = track + frames.period_ns
        trial = {f"up_p_{name}": True for name in sampling_deck.binary_groups(up_p)}
        trial |= {f"up_n_{name}": True for name in sampling_deck.binary_groups(up_n)}
        hold(track, topen_end, {"SAMPLE": True}, True)
        hold(topen_end, held, {"SAMPLE": True}, False)
        hold(held, second, trial, False)
        hold(second, end, trial | {"up_p_u1b": True}, False)
        instant = frames.instant_ns(frame)
        reads += [(f"source_{frame}", "source", instant), (f"before_{frame}", "source", instant - 1),
                  (f"after_{frame}", "source", instant + 1), (f"vref_{frame}", "vref", second - READ_EARLY_NS),
                  (f"first_{frame}", "diff", second - READ_EARLY_NS),
                  (f"second_{frame}", "diff", end - READ_EARLY_NS)]
    last = {control for control in controls if segments[control][-1][2]}

    # Weigh each group against all smaller groups together, each time from a top-plate reset
    time = frames.track_ns(frames.count)
    names = group_names()
    for index, (name, _) in enumerate(sampling_deck.GROUPS):
        lighter = names[index + 1:]
        heavy = {name: True} | {group: False for group in lighter}
        light = {name: False} | {group: True for group in lighter}
        for first, second, tag_p, tag_n in [(heavy, light, "heavy", "light"), (light, heavy, "light", "heavy")]:
            levels = {control: True for control in last}
            levels |= {f"up_p_{group}": level for group, level in first.items()}
            levels |= {f"up_n_{group}": level for group, level in second.items()}
            if tag_p == "heavy":
                hold(time, time + RESET_NS, levels, True)
                time += RESET_NS
            hold(time, time + WEIGH_NS, levels, False)
            time += WEIGH_NS
            reads += [(f"p_{name}_{tag_p}", "TOPP", time - READ_EARLY_NS),
                      (f"n_{name}_{tag_n}", "TOPN", time - READ_EARLY_NS)]

    # Flip the smallest group on its own for the step of one unit
    levels = {control: True for control in last}
    hold(time, time + RESET_NS, levels, True)
    time += RESET_NS
    hold(time, time + WEIGH_NS, levels, False)
    time += WEIGH_NS
    reads += [("p_u1b_before", "TOPP", time - READ_EARLY_NS), ("n_u1b_before", "TOPN", time - READ_EARLY_NS)]
    for side in SIDES:
        control = f"up_{side}_u1b"
        levels[control] = control not in last
    hold(time, time + WEIGH_NS, levels, False)
    time += WEIGH_NS
    reads += [("p_u1b_after", "TOPP", time - READ_EARLY_NS), ("n_u1b_after", "TOPN", time - READ_EARLY_NS)]

    # Half-scale step: 32 units rise on P and fall on N, from a reset with units 0 to 31 up on both sides
    before = {"up_p_u32": True, "up_n_u32": True}
    hold(time, time + RESET_NS, before, True)
    time += RESET_NS
    hold(time, time + SETTLE_HOLD_NS, before, False)
    time += SETTLE_HOLD_NS
    step = time
    stepped = {f"up_p_{name}": True for name in names}
    hold(time, time + SETTLE_RUN_NS, stepped, False)
    time += SETTLE_RUN_NS
    settled = time

    # Step the P plate's dither from its parked state, one capacitor at a time
    for name, selects in [("parked", {}), ("small", {"dth_s0": False, "dth_s3": True}),
                          ("mim", {"dth_m0": False, "dth_m1": True})]:
        hold(time, time + DITHER_NS, stepped | selects, False)
        time += DITHER_NS
        reads.append((f"dither_{name}", "diff", time - READ_EARLY_NS))
    return plan, segments, reads, step, settled, time


def high_intervals(segments):
    """Merge level segments into (start, end) intervals of a high level."""
    intervals = []
    for start, end, level in segments:
        if not level:
            continue
        if intervals and abs(intervals[-1][1] - start) < 1e-9:
            intervals[-1] = (intervals[-1][0], end)
        else:
            intervals.append((start, end))
    return intervals


def sampling_path_deck(header, netlist, frames):
    """The deck, the trial plan and the times in ns of the half-scale step and of the end of its run."""
    plan, segments, reads, step, settled, stop = schedule(frames)
    phase_at_zero = (frames.first_phase_deg
                     - 360 * frames.frequency_hz * frames.instant_ns(0) * 1e-9) % 360
    amplitude = sampling_deck.AMPLITUDE
    lines = [
        "* sampling path: compact frames, group weighing and the half-scale step",
        f".include {header}", f".include {netlist}", "",
        "* supply and reference",
        "vsupply supply 0 {vdd}", "rsupply supply VDD 1", "csupply VDD 0 1n",
        "vreference reference 0 1.5", "rreference reference VREFP 50", "creference VREFP 0 100p",
        "xdecap VREFP 0 0 ref_decap", "",
        f"* -1 dBFS sine of {frames.frequency_hz:.3f} Hz, {frames.count} frames {frames.period_ns:g} ns apart",
        f"vinp inp_source 0 SIN(0.75 {amplitude} {frames.frequency_hz:.6f} 0 0 {phase_at_zero:.4f})",
        "rinp inp_source VINP 1k",
        f"vinn inn_source 0 SIN(0.75 -{amplitude} {frames.frequency_hz:.6f} 0 0 {phase_at_zero:.4f})",
        "rinn inn_source VINN 1k", "",
        "* logic outputs with 100 ps edges",
    ]
    for control, parts in segments.items():
        # Leave the last interval open, so that the pulse train holds to the end of the run.
        intervals = [(start, None if abs(end - stop) < 1e-9 else end) for start, end in high_intervals(parts)]
        source = f"v{control.lower().replace('_', '')}"
        lines.append(f"{source} {control} 0 {sampling_deck.pwl(intervals)}")
    lines += [
        "vclock CMPCLK 0 0", "ven EN 0 {vdd}", "",
        "* common mode from the string, LSB units on tap 8",
        "xstring VREFP 0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0 rstring",
        "vselon selon 0 {vdd}", "vseloff seloff 0 0",
        "xmuxp T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0",
        "+ seloff seloff seloff seloff seloff seloff seloff selon seloff seloff seloff seloff seloff seloff seloff seloff",
        "+ BLP VDD 0 tap_mux",
        "xmuxn T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREFP",
        "+ seloff seloff seloff seloff seloff seloff seloff selon seloff seloff seloff seloff seloff seloff seloff seloff",
        "+ BLN VDD 0 tap_mux", "",
        "* both sides of the sampling path",
        f".include {ROOT / 'benches' / 'dac_side.spice'}",
        "xbootp VINP BUSP SAMPLE BOOTP VDD 0 bootstrap_switch",
        "xbootn VINN BUSN SAMPLE BOOTN VDD 0 bootstrap_switch",
        "xtopp TOPP T8 TOPEN VDD 0 top_switch",
        "xtopn TOPN T8 TOPEN VDD 0 top_switch", "",
        "* dither cells, the N one parked on tap 8",
        "xditherp TOPP T8 T9 T10 T11 dth_s0 dth_s1 dth_s2 dth_s3 dth_m0 dth_m1 VDD 0 dither",
        "xdithern TOPN T8 T9 T10 T11 selon seloff seloff seloff selon seloff VDD 0 dither",
    ]
    for side in SIDES:
        upper = side.upper()
        names = []
        for name, size in reversed(sampling_deck.ALL_GROUPS):
            names += [f"up_{side}_{name}"] * size
        lines.append(f"xside{side} BUS{upper} BOOT{upper} VREFP 0 SAMPLE")
        lines += ["+ " + " ".join(names[i:i + 16]) for i in range(0, SLOTS, 16)]
        lines.append(f"+ TOP{upper} BL{upper} VDD 0 dac_side")
    lines += [
        "", "* comparator held in reset as the top-plate load",
        f".include {ROOT / 'design' / 'comparator.spice'}",
        "xcomparator TOPN TOPP CMPCLK EN CMP VDD 0 comparator", "",
        ".options method=gear",
        ".save v(TOPP) v(TOPN) v(inp_source) v(inn_source) v(VREFP)",
        ".control", "set num_threads=1",
        f"tran 5n {stop:.2f}n 0 {MAX_STEP_NS:g}n",
        "let diff = v(TOPP) - v(TOPN)",
        "let source = v(inp_source) - v(inn_source)",
        "let vref = v(VREFP)",
    ]
    for name, node, time in reads:
        vector = node if node in ("diff", "source", "vref") else f"v({node})"
        lines.append(f"meas tran m_{name} find {vector} at={time:.2f}n")
    lines += ["set numdgt=12"]
    for name, _, _ in reads:
        lines += [f"let {name} = m_{name}", f"print {name}"]
    lines += ["wrdata settling.txt diff", ".endc", ".end", ""]
    return plan, "\n".join(lines), step + EDGE_NS / 2, settled


def read_waveform(text):
    """Time and value columns as ngspice's wrdata writes them, times rising."""
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = (float(field) for field in fields)
        except ValueError:
            raise BlockError(f"waveform line {number}: {line.strip()!r} is not a time and a value") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise BlockError(f"waveform line {number} holds {line.strip()!r}")
        if points and time * 1e9 <= points[-1][0]:
            raise BlockError(f"waveform line {number}: time {time} does not rise")
        points.append((time * 1e9, value))
    if len(points) < 2:
        raise BlockError("the waveform holds fewer than two points")
    return points


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise BlockError(f"the waveform does not reach {time} ns")


def crossing(a, b, level):
    (t0, d0), (t1, d1) = a, b
    return t0 + (t1 - t0) * (level - d0) / (d1 - d0)


def slow_tail(error, step_ns, initial):
    """Slow term of the settling as (time constant in ns, fraction of the step). The fraction is positive when
    the tail has the sign of the error just after the step. The tail is what stands after the last zero
    crossing of the error from SLOW_START_NS on, among the points above SLOW_FLOOR_LSB; at the ss corners the
    drivers' own settling still crosses zero there, with the opposite sign to the tail. ln|error| is fitted
    from the tail's peak until it falls under SLOW_FLOOR_LSB. A tail that never stands above the floor, or
    that decays within SLOW_SHORTEST_NS, gives (0, 0)."""
    lsb = abs(initial) / 512
    floor = SLOW_FLOOR_LSB * lsb
    points = [(time - step_ns, value) for time, value in error if time - step_ns >= SLOW_START_NS]
    standing = [index for index, (_, value) in enumerate(points) if abs(value) >= floor]
    if not standing:
        return 0.0, 0.0
    points = points[:standing[-1] + 1]
    crossings = [index + 1 for index in range(len(points) - 1) if (points[index][1] > 0) != (points[index + 1][1] > 0)]
    tail = points[crossings[-1] if crossings else 0:]
    peak = max(range(len(tail)), key=lambda index: abs(tail[index][1]))
    window = []
    for time, value in tail[peak:]:
        if abs(value) < floor:
            break
        window.append((time, value))
    if len(window) < SLOW_POINTS:
        return 0.0, 0.0
    count = len(window)
    mean_time = sum(time for time, _ in window) / count
    mean_log = sum(math.log(abs(value)) for _, value in window) / count
    slope = (sum((time - mean_time) * (math.log(abs(value)) - mean_log) for time, value in window)
             / sum((time - mean_time) ** 2 for time, _ in window))
    if not slope < 0:
        raise BlockError(f"the settling tail grows (slope {slope} per ns)")
    if -1 / slope < SLOW_SHORTEST_NS:
        return 0.0, 0.0
    amplitude = math.copysign(math.exp(mean_log - slope * mean_time), window[0][1])
    return -1 / slope, amplitude / initial


def parse_settling(text, step_ns, stop_ns):
    """Driver time constant in ns, from the slope of ln|error| between two levels of the half-scale step, once
    the slow tail is taken off, and the slow tail's time constant and fraction of the step.

    The reference recovers more slowly after the step, and its tail can cross the lower level again. The
    lower level is therefore taken at its first crossing after the last crossing of the upper one. Also
    returned: the step in V, the time to stay within 0.5 LSB in ns and the largest error after the lower
    crossing in LSB."""
    points = read_waveform(text)
    before = value_at(points, step_ns - 5)
    final = value_at(points, stop_ns - 5)
    step = abs(final - before)
    if not step > 0.5:
        raise BlockError(f"the half-scale step moved the top plates by {step} V")
    lsb = step / 512
    upper, lower = SETTLE_UPPER_LSB * lsb, SETTLE_LOWER_LSB * lsb
    signed = [(time, value - final) for time, value in points if step_ns <= time <= stop_ns]
    slow_tau, slow_fraction = slow_tail(signed, step_ns, before - final)

    def slow(time):
        return 0.0 if slow_tau <= 0 else slow_fraction * (before - final) * math.exp(-(time - step_ns) / slow_tau)

    error = [(time, abs(value - slow(time))) for time, value in signed]
    above = [i for i, (_, value) in enumerate(error[:-1]) if value >= upper]
    if not above or error[0][1] < upper:
        raise BlockError("the error after the step never reaches the upper level")
    last = above[-1]
    upper_at = crossing(error[last], error[last + 1], upper)
    lower_index = next((i for i in range(last, len(error) - 1)
                        if error[i][1] >= lower > error[i + 1][1]), None)
    if lower_index is None:
        raise BlockError(f"the error never falls below {SETTLE_LOWER_LSB} LSB after the step")
    lower_at = crossing(error[lower_index], error[lower_index + 1], lower)
    total = [(time, abs(value)) for time, value in signed]
    settled_index = max(i for i in range(len(total) - 1) if total[i][1] >= lower)
    settled_at = crossing(total[settled_index], total[settled_index + 1], lower)
    tail = max(value for time, value in total if time >= lower_at)

    tau = (lower_at - upper_at) / math.log(SETTLE_UPPER_LSB / SETTLE_LOWER_LSB)
    return tau, slow_tau, slow_fraction, step, settled_at - step_ns, tail / lsb


def group_weights(found, side):
    """Weights of the groups in steps of the smallest, each weighed against all smaller groups together."""
    step = abs(take(found, f"{side}_u1b_after") - take(found, f"{side}_u1b_before"))
    if not step > 0:
        raise BlockError(f"side {side.upper()}: the smallest group moved the top plate by {step} V")
    names = group_names()
    weights = {"u1b": 1.0}
    for index in range(len(sampling_deck.GROUPS) - 1, -1, -1):
        name, size = sampling_deck.GROUPS[index]
        lighter = sum(weights[group] for group in names[index + 1:])
        weight = lighter + (take(found, f"{side}_{name}_heavy") - take(found, f"{side}_{name}_light")) / step
        if abs(weight / size - 1) > 0.05:
            raise BlockError(f"side {side.upper()}: group {name} weighs {weight:.4f} units")
        weights[name] = weight
    return weights


def least_squares(rows, targets):
    """Coefficients that fit the rows to the targets, by the normal equations."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-12 * max(1.0, max(abs(value) for value in matrix[column])):
            raise BlockError("the sampling frames cannot separate the error's terms")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
            vector[row] -= factor * vector[column]
    solution = [0.0] * size
    for row in range(size - 1, -1, -1):
        solution[row] = (vector[row] - sum(matrix[row][j] * solution[j] for j in range(row + 1, size))) / matrix[row][row]
    return solution


def sampling_degree(count):
    """Highest power of the input that the frames can carry, with two frames left over."""
    return max(0, min(SAMPLING_TERMS - 1, count - 4))


def parse_sampling(text, plan):
    """Sampling error of the frames, fitted as a polynomial of the input together with the lag.

    Returns the polynomial's coefficients in LSB of (input / VREF) to the power of their index, the lag in ns,
    the residual of each frame in LSB, the rms residual and the range of the frames' inputs in V."""
    found = read_figures(text)
    weights = {side: group_weights(found, side) for side in SIDES}
    totals = {side: sum(weights[side].values()) for side in SIDES}
    errors, slopes, inputs = [], [], []
    for frame, (_, up_p, up_n) in enumerate(plan):
        first = take(found, f"first_{frame}")
        second = take(found, f"second_{frame}")
        if first == second:
            raise BlockError(f"frame {frame}: the two trials read the same")
        fraction = first / (first - second)
        if not -0.5 < fraction < 1.5:
            raise BlockError(f"frame {frame}: the input lies {fraction:.3f} units past its trial")
        up = sum(weights["p"][name] for name in sampling_deck.binary_groups(up_p))
        down = sum(weights["n"][name] for name in sampling_deck.binary_groups(up_n))
        held = take(found, f"vref_{frame}") * ((up + fraction * weights["p"]["u1b"]) / totals["p"]
                                              - down / totals["n"])
        source = take(found, f"source_{frame}")
        errors.append((held - source) / LSB_V)
        inputs.append(source)
        slopes.append((take(found, f"after_{frame}") - take(found, f"before_{frame}")) / 2e-9)
    if len(plan) < 2:
        raise BlockError(f"{len(plan)} frames cannot separate lag from offset")

    # Fit the lag and the powers of the input together
    degree = sampling_degree(len(plan))
    rows = [[slope / LSB_V * 1e-9] + [(value / VREF) ** power for power in range(degree + 1)]
            for slope, value in zip(slopes, inputs)]
    solution = least_squares(rows, errors)
    lag_ns = -solution[0]
    coefficients = solution[1:] + [0.0] * (SAMPLING_TERMS - 1 - degree)
    residuals = [error - sum(c * r for c, r in zip(solution, row)) for error, row in zip(errors, rows)]
    rms = math.sqrt(sum(r * r for r in residuals) / len(residuals))
    return coefficients, lag_ns, residuals, rms, (min(inputs), max(inputs))


# Top-plate capacitance and dither

def circuit_scale(values, step_v):
    """Top-plate capacitance of the circuit over that of the array alone, from the half-scale step.

    The step raises units 32 to 63 on P and lowers units 0 to 31 on N. Charge sharing on the array alone
    misses the comparator, the top switches and the dither cells on the plates, so the step comes out short."""
    units = values["units"]
    predicted = values["vref"] * (sum(units["P"][32:]) + sum(units["N"][:32]))
    if not 0.5 < predicted / step_v < 2:
        raise BlockError(f"the half-scale step of {step_v} V is far from the {predicted} V that the units give")
    return predicted / step_v


def parse_dither(found, taps):
    """Ratios to the top plate of the P plate's small dither capacitor and MIM unit, from their steps."""
    parked = take(found, "dither_parked")
    small = (take(found, "dither_small") - parked) / (taps[11] - taps[8])
    mim = (take(found, "dither_mim") - parked) / (taps[9] - taps[8])
    if not (0 < small < mim):
        raise BlockError(f"dither ratios read {small} (small) and {mim} (MIM unit)")
    return small, mim


# Parameter file

def write_params(path, values, notes):
    lines = [f"# {note}" for note in notes]
    lines += [
        f"temp_c 0 {values['temp_c']:g}",
        f"vref 0 {values['vref']:.9g}",
        f"vcm 0 {values['vcm']:.9g}",
        f"ctop_p 0 {values['ctop']['P']:.6f}",
        f"ctop_n 0 {values['ctop']['N']:.6f}",
    ]
    for side in "PN":
        lines += [f"unit_{side.lower()} {u} {ratio:.9e}" for u, ratio in enumerate(values["units"][side])]
    lines += [f"lsb_{side.lower()} 0 {values['lsb'][side]:.9e}" for side in "PN"]
    # The N plate's cell is parked for good, so it only adds to that plate's capacitance.
    lines += [
        f"dither_small_p 0 {values['dither'][0]:.9e}",
        f"dither_mim_p 0 {values['dither'][1]:.9e}",
        "dither_small_n 0 0",
        "dither_mim_n 0 0",
    ]
    lines += [f"tap {tap} {voltage:.9f}" for tap, voltage in enumerate(values["taps"])]
    lines += [
        f"comparator_noise_uv 0 {values['noise_uv']:.6g}",
        f"comparator_offset_mv 0 {values['offset_mv']:.6g}",
        f"settling_tau_ns 0 {values['tau_ns']:.6g}",
        f"settling_slow_tau_ns 0 {values['slow_tau_ns']:.6g}",
        f"settling_slow_fraction 0 {values['slow_fraction']:.6g}",
    ]
    lines += [f"sampling_poly_lsb {power} {value:.6g}" for power, value in enumerate(values["sampling_poly"])]
    lines += [
        f"sampling_low_v 0 {values['sampling_range'][0]:.6g}",
        f"sampling_high_v 0 {values['sampling_range'][1]:.6g}",
        f"sampling_frequency_hz 0 {values['frequency_hz']:.9g}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the blocks at one corner and sample and write the "
                                                 "model's parameter file.")
    parser.add_argument("--input-hz", type=float, required=True, help="input frequency of the model run")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--frames", type=int, default=7, help="frames of the sampling run")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/block_params"))
    args = parser.parse_args(argv)

    if not args.header or not args.netlist:
        print("block_params: error: give --header and --netlist, or run under signoff", file=sys.stderr)
        return 2
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    start = child_seconds()
    seconds = {}
    values = {"temp_c": float(os.environ.get("SIGNOFF_TEMP", "nan")), "frequency_hz": args.input_hz}

    def timed(part, action):
        before = child_seconds()
        result = action()
        seconds[part] = child_seconds() - before
        print(f"block_params: {part}: {seconds[part]:.1f} CPU-s", flush=True)
        return result

    try:
        if not math.isfinite(values["temp_c"]):
            raise BlockError("SIGNOFF_TEMP is not set")
        for path in (header, netlist):
            if not path.is_file():
                raise BlockError(f"no file at {path}")
        frames = plan_frames(args.input_hz, args.frames)

        values["units"], values["ctop"] = timed("units", lambda: unit_values(header, netlist, workdir))
        values["lsb"], lsb_ff = timed("lsb", lambda: parse_lsb(run_spice("lsb", lsb_deck(header, netlist), workdir)))
        values["taps"] = timed("taps", lambda: parse_taps(run_spice("taps", taps_deck(header, netlist), workdir)))
        values["vref"] = values["taps"][-1] - values["taps"][0]
        values["vcm"] = values["taps"][8]
        values["noise_uv"] = timed("comparator_noise", lambda: parse_noise(run_spice(
            "comparator_noise", compose("benches/comparator_noise.sp", header, netlist), workdir)))
        values["offset_mv"] = timed("comparator_offset", lambda: parse_offset(run_spice(
            "comparator_offset", compose("benches/comparator_offset.sp", header, netlist), workdir)))

        plan, deck, step_ns, stop_ns = sampling_path_deck(header, netlist, frames)
        (workdir / "settling.txt").unlink(missing_ok=True)
        log = timed("sampling_path", lambda: run_spice("sampling_path", deck, workdir))
        waveform = (workdir / "settling.txt").read_text()
        values["tau_ns"], values["slow_tau_ns"], values["slow_fraction"], step_v, settle_ns, tail_lsb = \
            parse_settling(waveform, step_ns, stop_ns)
        values["sampling_poly"], lag_ns, residuals, residual_rms, values["sampling_range"] = parse_sampling(log, plan)
        values["dither"] = parse_dither(read_figures(log), values["taps"])

        # Refer every ratio to the circuit's top plate
        scale = circuit_scale(values, step_v)
        values["ctop"] = {side: value * scale for side, value in values["ctop"].items()}
        values["units"] = {side: [ratio / scale for ratio in ratios] for side, ratios in values["units"].items()}
        values["lsb"] = {side: ratio / scale for side, ratio in values["lsb"].items()}
    except (BlockError, measure_units.MeasureError, OSError) as error:
        print(f"block_params: error: {error}", file=sys.stderr)
        return 2

    total = child_seconds() - start + sum(resource.getrusage(resource.RUSAGE_SELF)[:2])
    notes = [
        "model parameters written by tools/block_params.py",
        f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, sample seed {os.environ.get('SIGNOFF_SEED') or 'none'}"
        f" (mismatch {'on' if os.environ.get('SIGNOFF_SEED') else 'off'})",
        "CPU seconds: " + ", ".join(f"{part} {value:.1f}" for part, value in seconds.items()) + f", total {total:.1f}",
        f"LSB units {lsb_ff['P']:.4f} fF (P) and {lsb_ff['N']:.4f} fF (N), measured by charge sharing",
        f"half-scale step {step_v:.4f} V at the top plates, within 0.5 LSB {settle_ns:.2f} ns after the edge, "
        f"tail up to {tail_lsb:.3f} LSB after the drivers settle, slow part {values['slow_fraction']:.5f} of the "
        f"step with {values['slow_tau_ns']:.2f} ns",
        f"top plates {scale:.4f} times the array's own capacitance (comparator, top switches, dither cells), "
        f"from the half-scale step",
        f"dither ratios {values['dither'][0]:.6f} (small capacitor) and {values['dither'][1]:.6f} (MIM unit), "
        f"{values['dither'][0] * values['ctop']['P']:.4f} fF and {values['dither'][1] * values['ctop']['P']:.4f} fF",
        f"sampling: {frames.count} frames {frames.period_ns:g} ns apart from {frames.first_phase_deg:.1f} degrees, "
        f"lag {lag_ns:.4f} ns, error " + " ".join(f"{value:+.4f}" for value in values["sampling_poly"])
        + " LSB by power of the input, residuals " + " ".join(f"{value:+.4f}" for value in residuals) + " LSB",
    ]
    write_params(args.out, values, notes)
    for note in notes[1:]:
        print(f"block_params: {note}")
    print(f"block_params: wrote {args.out}")
    print(f"cpu_s = {total:.1f}")
    print(f"settling_tau_ns = {values['tau_ns']:.4g}")
    print(f"settling_slow_tau_ns = {values['slow_tau_ns']:.4g}")
    print(f"sampling_residual_lsb = {residual_rms:.4g}")
    print(f"top_scale = {scale:.4f}")
    print(f"comparator_offset_mv = {values['offset_mv']:.4g}")
    print(f"comparator_noise_uv = {values['noise_uv']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
