"""Sampling deck tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import sampling_deck  # noqa: E402

NYQUIST = sampling_deck.INPUTS["sampling_nyquist"]
SLOW = sampling_deck.INPUTS["sampling_error"]


@pytest.mark.parametrize("bench", sorted(sampling_deck.INPUTS))
def test_committed_deck_is_current(bench):
    committed = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert committed == sampling_deck.deck(sampling_deck.INPUTS[bench]), \
        f"run tools/sampling_deck.py and commit benches/{bench}.sp"


def test_input_near_half_rate_is_coherent():
    frequency = NYQUIST.frequency_hz
    assert frequency == 7 / (15 * 5e-6)
    assert 0.45 * 200e3 < frequency < 0.5 * 200e3

    # fifteen distinct phases, one within 5 degrees of the rising zero crossing
    phases = sorted(math.degrees(2 * math.pi * frequency
                                 * (sampling_deck.instant_ns(k) - sampling_deck.instant_ns(0)) * 1e-9
                                 + math.radians(NYQUIST.first_phase_deg)) % 360 for k in range(15))
    assert all(b - a > 20 for a, b in zip(phases, phases[1:]))
    assert phases[0] < 5


@pytest.mark.parametrize("source, margin", [(NYQUIST, 0.125), (SLOW, 0.0)])
def test_trials_bracket_the_input(source, margin):
    for frame, (trial, up_p, up_n) in enumerate(sampling_deck.trials(source)):
        units = sampling_deck.differential(source, sampling_deck.instant_ns(frame)) / sampling_deck.UNIT_V
        print(f"{source.bench} frame {frame}: {units:+.3f} units, trial {trial}")
        assert up_p - up_n == trial
        assert 63 <= up_p + up_n <= 64
        assert trial + margin < units < trial + 1 - margin


def test_trials_of_both_signs_near_half_rate():
    trials = [trial for trial, _, _ in sampling_deck.trials(NYQUIST)]
    assert min(trials) < -50 and max(trials) > 50


def test_weight_sum_known_trial():
    # 33 units: 48 on the P side and 15 on the N side
    assert sampling_deck.weight_sum("p", 48) == "p_u32 + p_u16"
    assert sampling_deck.weight_sum("n", 15) == "n_u8 + n_u4 + n_u2 + n_u1a"
    assert sampling_deck.weight_sum("n", 60) == "n_u32 + n_u16 + n_u8 + n_u4"
    assert sampling_deck.weight_sum("p", 0) == "0"


def level(intervals, time_ns):
    return any(start <= time_ns and (end is None or time_ns < end) for start, end in intervals)


@pytest.mark.parametrize("source", [NYQUIST, SLOW])
def test_weighing_windows(source):
    plan = sampling_deck.trials(source)
    windows = sampling_deck.weigh_windows(source)
    start = sampling_deck.weigh_start_ns(source)
    assert windows[0][0] == start
    assert all(a[1] == b[0] for a, b in zip(windows, windows[1:]))
    assert windows[-1][1] < sampling_deck.stop_ns(source)

    names = [name for name, _ in sampling_deck.ALL_GROUPS]
    held = {side: {name: level(sampling_deck.high_intervals(source, plan, side, name), start - 1) for name in names}
            for side in "pn"}
    reads = []
    for window_start, window_end, levels, window_reads, _ in windows:
        middle = (window_start + window_end) / 2
        reads += window_reads
        for side in "pn":
            for name in names:
                now = level(sampling_deck.high_intervals(source, plan, side, name), middle)
                wanted = levels[side].get(name, held[side][name])
                if wanted == "flip":
                    wanted = not held[side][name]
                assert now == wanted, (window_reads, side, name)

        # the N side takes the opposite pattern, and a heavy read sees its group on and every smaller one off
        assert {name: not value for name, value in levels["p"].items() if value != "flip"} == \
            {name: value for name, value in levels["n"].items() if value != "flip"}
        for read in window_reads:
            side, group, kind = read.split("_")
            if kind in ("heavy", "light"):
                smaller = names[names.index(group) + 1:]
                assert levels[side][group] is (kind == "heavy")
                assert all(levels[side][g] is (kind == "light") for g in smaller)

    # the top plates are reset once before each comparison and never while a read is due
    resets = [window for window in windows if window[4]]
    assert len(resets) == 7 and all(not window[3] for window in resets)
    for earlier, later in zip(windows, windows[1:]):
        if earlier[4]:
            assert later[2] == earlier[2]

    # every group of both sides is read heavy and light once, and the smallest before and after its flip
    expected = {f"{side}_{name}_{kind}" for side in "pn" for name, _ in sampling_deck.GROUPS
                for kind in ("heavy", "light")}
    expected |= {f"{side}_u1b_{kind}" for side in "pn" for kind in ("before", "after")}
    assert len(reads) == len(expected) and set(reads) == expected

    # the last frame's levels come back for the end of the run
    for side in "pn":
        for name in names:
            assert level(sampling_deck.high_intervals(source, plan, side, name),
                         sampling_deck.stop_ns(source) - 1) == held[side][name]


def test_held_value_reads_every_group():
    text = sampling_deck.deck(NYQUIST)
    for side in "pn":
        assert f"let {side}_step = abs({side}_u1b_after - {side}_u1b_before)" in text
        for name, _ in sampling_deck.GROUPS:
            assert f"({side}_{name}_heavy - {side}_{name}_light) / {side}_step" in text
    assert text.count("let held_") == 15
