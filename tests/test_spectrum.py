"""Spectrum and linearity tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import spectrum  # noqa: E402

POINTS = 4096
CYCLES = 1019
FULL_SCALE = 512.0
BACKOFF = 10 ** (-1 / 20)


def quantise(values, thresholds=None):
    """Codes of an ideal 10-bit quantiser, or of one with the given transition levels in LSB."""
    if thresholds is None:
        return np.clip(np.floor(values + 512), 0, 1023).astype(np.int64)
    return np.searchsorted(thresholds, values + 512, side="right").astype(np.int64)


def sine(points=POINTS, cycles=CYCLES, amplitude=BACKOFF * FULL_SCALE, harmonic=None, phase=0.3):
    time = np.arange(points)
    values = amplitude * np.sin(2 * math.pi * cycles * time / points + phase)
    if harmonic is not None:
        order, dbc = harmonic
        values += amplitude * 10 ** (dbc / 20) * np.sin(2 * math.pi * order * cycles * time / points + 1.1)
    return values


def ideal_levels():
    return np.arange(1, 1024, dtype=float)


# Spectrum

def test_ideal_quantised_sine():
    # 6.02 * 10 + 1.76 dB less the 1 dB backoff
    metrics = spectrum.sine_metrics(quantise(sine()))
    print(f"ideal 10-bit sine at -1 dBFS: {metrics}")
    assert metrics["cycles"] == CYCLES
    assert metrics["sndr_db"] == pytest.approx(60.96, abs=0.3)
    assert metrics["enob"] == pytest.approx((60.96 - 1.76) / 6.02, abs=0.05)
    assert metrics["sfdr_db"] > 72


def test_half_amplitude_loses_six_db():
    full = spectrum.sine_metrics(quantise(sine()))["sndr_db"]
    half = spectrum.sine_metrics(quantise(sine(amplitude=BACKOFF * FULL_SCALE / 2)))["sndr_db"]
    print(f"SNDR at -1 dBFS {full:.2f} dB, at -7 dBFS {half:.2f} dB")
    assert full - half == pytest.approx(6.02, abs=0.5)


@pytest.mark.parametrize("dbc", [-70, -60])
def test_known_harmonic_sets_sfdr(dbc):
    metrics = spectrum.sine_metrics(quantise(sine(harmonic=(3, dbc))), cycles=CYCLES)
    print(f"third harmonic at {dbc} dBc: SFDR {metrics['sfdr_db']:.2f} dB, THD {metrics['thd_db']:.2f} dB")
    assert metrics["sfdr_db"] == pytest.approx(-dbc, abs=1.0)
    assert metrics["thd_db"] == pytest.approx(dbc, abs=1.0)


def test_harmonic_folds_near_half_rate():
    # 2 x 1901 = 3802 mirrors to 294, and 3 x 1901 = 5703 aliases to 1607
    cycles = 1901
    assert spectrum.harmonic_bins(cycles, POINTS, 3) == [294, 1607]
    codes = quantise(sine(cycles=cycles, harmonic=(3, -65)))
    power = spectrum.power_spectrum(codes)
    spurs = np.delete(np.arange(len(power)), [0, cycles])
    largest = spurs[int(np.argmax(np.delete(power, [0, cycles])))]
    print(f"signal at bin {cycles}, largest spur at bin {largest}")
    assert largest == 1607
    assert spectrum.sine_metrics(codes)["sfdr_db"] == pytest.approx(65, abs=1.0)


def test_power_counts_both_halves():
    # a full-scale sine of amplitude 1 carries 1/2 in one bin after doubling, times N^2 / 4 from the transform
    values = np.sin(2 * math.pi * 5 * np.arange(64) / 64)
    power = spectrum.power_spectrum(values)
    assert power[5] == pytest.approx(2 * (64 / 2) ** 2)
    assert power.sum() == pytest.approx(power[5])


def test_wrong_cycle_count_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sine_metrics(quantise(sine()), cycles=POINTS // 2)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sine_metrics(quantise(sine()), cycles=0)


def test_too_few_points_fail():
    with pytest.raises(spectrum.SpectrumError, match="too few"):
        spectrum.sine_metrics(quantise(sine(points=32, cycles=5)))


def test_constant_codes_fail():
    with pytest.raises(spectrum.SpectrumError, match="no signal"):
        spectrum.sine_metrics(np.full(128, 512))


# Code density

def density_codes(thresholds=None, points=1 << 18):
    # overdriven by 2 %, so both end codes collect the clipped tails
    return quantise(sine(points=points, cycles=65521, amplitude=1.02 * FULL_SCALE), thresholds)


def test_ideal_quantiser_is_linear():
    dnl, inl = spectrum.linearity(density_codes())
    print(f"ideal quantiser: DNL {spectrum.worst(dnl):+.4f}, INL {spectrum.worst(inl):+.4f} LSB")
    assert len(dnl) == 1022 and len(inl) == 1023
    assert np.abs(dnl).max() < 0.05
    assert np.abs(inl).max() < 0.05


def test_missing_code():
    levels = ideal_levels()
    # code 600 never occurs: its upper transition moves down onto its lower one
    levels[600] = levels[599]
    dnl, inl = spectrum.linearity(density_codes(levels))
    print(f"missing code 600: DNL {dnl[599]:+.4f} LSB at code 600, neighbour {dnl[600]:+.4f}")
    assert dnl[599] == -1.0
    assert dnl[600] == pytest.approx(1.0, abs=0.05)
    assert abs(spectrum.worst(dnl)) == pytest.approx(1.0, abs=0.05)


def test_wide_and_narrow_codes_keep_their_signs():
    levels = ideal_levels()
    # code 300 is 1.5 LSB wide and code 301 is 0.5 LSB wide
    levels[300] += 0.5
    dnl, inl = spectrum.linearity(density_codes(levels))
    print(f"code 300 DNL {dnl[299]:+.4f}, code 301 DNL {dnl[300]:+.4f}, INL at 301 {inl[300]:+.4f} LSB")
    assert dnl[299] == pytest.approx(0.5, abs=0.05)
    assert dnl[300] == pytest.approx(-0.5, abs=0.05)
    assert inl[300] == pytest.approx(0.5, abs=0.05)


def test_bow_gives_known_inl():
    # transitions bowed by 2 LSB at mid-scale, zero at both ends
    position = np.arange(1, 1024) / 1024
    levels = ideal_levels() + 2 * 4 * position * (1 - position)
    _, inl = spectrum.linearity(density_codes(levels))
    print(f"bowed transfer: INL {spectrum.worst(inl):+.4f} LSB")
    assert spectrum.worst(inl) == pytest.approx(2.0, abs=0.1)


def test_sine_short_of_the_ends_fails():
    codes = quantise(sine(points=1 << 14, cycles=4093, amplitude=0.9 * FULL_SCALE))
    with pytest.raises(spectrum.SpectrumError, match="end codes"):
        spectrum.linearity(codes)


def test_density_with_too_few_points_fails():
    with pytest.raises(spectrum.SpectrumError, match="too few"):
        spectrum.linearity(density_codes(points=1024))


# Codes files

def run_cli(tmp_path, text, *options):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "tools" / "spectrum.py"), str(path), *options],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_cli_on_a_codes_file(tmp_path):
    codes = quantise(sine())
    result = run_cli(tmp_path, "# ideal sine, 1019 cycles\n" + "\n".join(map(str, codes)) + "\n")
    print(result.stdout)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["sndr_db"] == pytest.approx(60.96, abs=0.3)
    assert found["enob"] == pytest.approx(9.83, abs=0.05)
    assert found["sfdr_db"] > 72


def test_cli_linearity(tmp_path):
    levels = ideal_levels()
    levels[600] = levels[599]
    result = run_cli(tmp_path, "\n".join(map(str, density_codes(levels))) + "\n", "--linearity")
    print(result.stdout)
    assert result.returncode == 0
    assert abs(figures(result.stdout)["dnl_lsb"]) == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("text, message", [
    ("", "no codes"),
    ("# only a comment\n", "no codes"),
    ("512\n513\n12.5\n", "not an integer"),
    ("512\nabc\n", "not an integer"),
    ("512\n1024\n", "outside"),
    ("-1\n512\n", "outside"),
    ("\n".join(["512", "600"] * 10) + "\n", "too few"),
])
def test_cli_refuses_bad_files(tmp_path, text, message):
    result = run_cli(tmp_path, text)
    print(f"{text[:20]!r}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="cannot read"):
        spectrum.read_codes(tmp_path / "absent.txt")
