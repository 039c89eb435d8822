"""Model runner and the ideal model"""

import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import model_run  # noqa: E402


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_run.write_parameters(path, {("vref", 0): 1.5, ("unit_p", 3): 0.0151}, ["corner tt"])
    assert model_run.read_parameters(path) == {("vref", 0): 1.5, ("unit_p", 3): 0.0151}


@pytest.mark.parametrize("text", ["vref 0\n", "vref zero 1.5\n", "vref 0 nan\n", "vref 0 1.5 extra\n"])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(model_run.ModelError):
        model_run.read_parameters(path)


def test_coherent_cycles_are_odd_and_prime_to_the_record():
    cycles = model_run.coherent_cycles(8192, 99.9e3)
    assert cycles == 4091
    assert math.gcd(cycles, 8192) == 1
    assert model_run.coherent_cycles(2048, 10e3) == 101


def test_sine_levels_amplitude_and_sign():
    levels = model_run.sine_levels(64, 1, -6.0206, vref=1.5, phase=0.0)
    assert max(levels) == pytest.approx(0.75, rel=1e-4)
    assert levels[16] > 0 > levels[48]


def test_unit_sigma_draw_keeps_the_mean_and_spreads():
    parameters = {(f"unit_{side}", u): 0.015 for side in "pn" for u in range(64)}
    drawn = model_run.with_unit_sigma(parameters, 0.01, seed=7)
    values = [drawn[("unit_p", u)] / 0.015 - 1 for u in range(64)]
    spread = math.sqrt(sum(value * value for value in values) / 64)
    assert 0.007 < spread < 0.013
    assert drawn == model_run.with_unit_sigma(parameters, 0.01, seed=7)


def test_ideal_model_converts_every_code_centre(tmp_path):
    levels = [(code - 511.5) * model_run.LSB_V for code in range(1024)]
    order = model_run.order_from_units(Path(__file__).parent / "cases" / "unit_values.txt", tmp_path)
    for mode in range(4):
        assert model_run.run(levels, tmp_path, order=order, rot_mode=mode) == list(range(1024))


def test_model_stops_on_a_parameter_file_without_a_unit(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vref 0 1.5\n")
    with pytest.raises(model_run.ModelError):
        model_run.run([0.1], tmp_path, parameters=params)


# Slot measurement

def measurement_parameters(path, sigma, noise_uv, seed=3):
    """A whole parameter file: nominal blocks, units drawn at a relative sigma, the dither cell's plan values."""
    top = 200.0
    unit = 2.65 / top
    draw = random.Random(seed)
    parameters = {("temp_c", 0): 27.0, ("vref", 0): 1.5, ("vcm", 0): 0.75, ("ctop_p", 0): top, ("ctop_n", 0): top}
    for side in "pn":
        for u in range(model_run.SLOTS):
            parameters[(f"unit_{side}", u)] = unit * (1 + sigma * draw.gauss(0.0, 1.0))
        parameters[(f"lsb_{side}", 0)] = unit
    parameters |= {("dither_small_p", 0): 0.78 / top, ("dither_mim_p", 0): unit,
                   ("dither_small_n", 0): 0.0, ("dither_mim_n", 0): 0.0}
    parameters |= {("tap", tap): 1.5 * tap / 16 for tap in range(17)}
    parameters |= {("comparator_noise_uv", 0): noise_uv, ("comparator_offset_mv", 0): -2.0,
                   ("settling_tau_ns", 0): 3.0, ("settling_slow_tau_ns", 0): 30.0,
                   ("settling_slow_fraction", 0): 0.004, ("sampling_low_v", 0): -1.3, ("sampling_high_v", 0): 1.3}
    parameters |= {("sampling_poly_lsb", power): value for power, value in enumerate([0.1, 0.0, 0.0, 0.0])}
    model_run.write_parameters(path, parameters, ["slot measurement test"])
    return parameters


def record_lines(record):
    return [tuple(int(field) for field in line.split()) for line in Path(record).read_text().splitlines()
            if not line.startswith("#")]


def test_record_follows_the_host_procedure(tmp_path):
    params = tmp_path / "params.txt"
    measurement_parameters(params, 0.01, 150.0)
    record = model_run.measure(params, [5, 0, 63], 32, tmp_path)
    lines = record_lines(record)
    print(f"{len(lines)} frames, codes {sorted({code for _, code in lines})}")
    assert [slot for slot, _ in lines] == [5] * 32 + [0] * 32 + [63] * 32
    assert all(480 < code < 540 for _, code in lines)


@pytest.mark.parametrize("noise_uv", [0.0, 150.0])
def test_measured_slots_follow_the_true_sums(tmp_path, noise_uv):
    # Without noise the dither alone must resolve the slots.
    params = tmp_path / "params.txt"
    parameters = measurement_parameters(params, 0.04, noise_uv)
    record = model_run.measure(params, model_run.MEASURED_SLOTS, 512, tmp_path)
    frames = {}
    for slot, code in record_lines(record):
        frames.setdefault(slot, []).append(code)
    measured = [0.0] * model_run.SLOTS
    for slot, codes in frames.items():
        measured[slot] = (sum(codes[1::2]) - sum(codes[0::2])) / (len(codes) / 2)
    true = model_run.slot_sums(parameters)
    error = model_run.slot_error(measured, true)
    biggest = max(model_run.MEASURED_SLOTS, key=lambda slot: true[slot])
    print(f"noise {noise_uv} uV: slot error {error:.4f}, largest slot {biggest} measured {measured[biggest]:+.3f} LSB")
    assert error < 0.15
    assert measured[biggest] == max(measured)


def test_bad_measurements_fail(tmp_path):
    params = tmp_path / "params.txt"
    measurement_parameters(params, 0.01, 150.0)
    for slots, frames in [([62], 32), ([64], 32), ([], 32), ([1], 40), ([1], 0)]:
        with pytest.raises(model_run.ModelError):
            model_run.measure(params, slots, frames, tmp_path)
    result = subprocess.run([str(model_run.HARNESS), f"+measure={tmp_path / 'record.txt'}",
                             f"+slots={tmp_path / 'missing.txt'}", "+frames_per_slot=32"],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0


def test_slot_error_known_answer():
    true = [1.0, 2.0, 3.0, 4.0]
    pattern = [1.0, -1.0, -1.0, 1.0]
    measured = [2 * t + 5 + 0.1 * e for t, e in zip(true, pattern)]
    assert model_run.slot_error(measured, true) == pytest.approx(math.sqrt(4 * 0.05 ** 2 / 5), rel=1e-9)
    assert model_run.slot_error([3 * t - 1 for t in true], true) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(model_run.ModelError):
        model_run.slot_error([-t for t in true], true)
    with pytest.raises(model_run.ModelError):
        model_run.slot_error(true[:3], true)
