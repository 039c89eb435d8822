"""Sampling deck near fs/2 tests"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import nyquist_deck  # noqa: E402


def test_committed_deck_is_current():
    committed = (ROOT / "benches" / "sampling_nyquist.sp").read_text()
    assert committed == nyquist_deck.deck(), "run tools/nyquist_deck.py and commit benches/sampling_nyquist.sp"


def test_input_is_coherent_below_half_rate():
    frequency = nyquist_deck.frequency_hz()
    assert frequency == 7 / (15 * 5e-6)
    assert 0.45 * 200e3 < frequency < 0.5 * 200e3
    # fifteen distinct phases, one within 5 degrees of the rising zero crossing
    phases = sorted(math.degrees(2 * math.pi * frequency * (nyquist_deck.instant_ns(k) - nyquist_deck.instant_ns(0)) * 1e-9
                                 + math.radians(nyquist_deck.FIRST_PHASE_DEG)) % 360 for k in range(15))
    assert all(b - a > 20 for a, b in zip(phases, phases[1:]))
    assert phases[0] < 5


def test_trials_bracket_the_input():
    for frame, (trial, up_p, up_n) in enumerate(nyquist_deck.trials()):
        units = nyquist_deck.differential(nyquist_deck.instant_ns(frame)) / nyquist_deck.UNIT_V
        print(f"frame {frame}: {units:+.3f} units, trial {trial}")
        assert up_p - up_n == trial
        assert 63 <= up_p + up_n <= 64
        assert trial + 0.125 < units < trial + 0.875


def test_trials_of_both_signs():
    trials = [trial for trial, _, _ in nyquist_deck.trials()]
    assert min(trials) < -50 and max(trials) > 50


def test_negative_trials_are_bracketed_for_compose():
    line = next(line for line in nyquist_deck.deck().splitlines() if line.startswith("compose trial_units"))
    values = line.split("values ", 1)[1].split()
    assert all(not value.startswith("-") for value in values), line
    assert len(values) == 15
