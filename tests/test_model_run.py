"""Model runner and the ideal model"""

import math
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
