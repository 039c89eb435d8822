"""Unit measurement tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure_units  # noqa: E402

def known_array(path, values):
    """A cdac_array stand-in of ideal capacitors with the given MSB values in fF."""
    ports = " ".join(f"b{u}" for u in reversed(range(64)))
    lines = [f".subckt cdac_array top {ports} bl vss"]
    lines += [f"c{u} top b{u} {value}f" for u, value in enumerate(values)]
    lines += ["cl top bl 2.65f", "cwire top vss 20f", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_resolution_on_known_capacitors(tmp_path):
    # steps of 0.01 % around 2.65 fF must come back within 0.01 %
    values = [2.65 * (1 + 1e-4 * (u % 9 - 4)) for u in range(64)]
    netlist = known_array(tmp_path / "known.spice", values)
    measured = measure_units.measure(netlist, tmp_path / "run", header="* ideal capacitors only")
    for side in "PN":
        for u, value in enumerate(values):
            error = abs(measured[side][u] - value) / value
            assert error < 1e-4, f"{side}{u}: {measured[side][u]} fF against {value} fF"


def test_factor_of_two_is_seen(tmp_path):
    values = [2.65] * 64
    values[17] = 5.30
    netlist = known_array(tmp_path / "known.spice", values)
    measured = measure_units.measure(netlist, tmp_path / "run", header="* ideal capacitors only")
    assert measured["P"][17] == pytest.approx(5.30, rel=1e-4)
    assert measured["P"][16] == pytest.approx(2.65, rel=1e-4)


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no array here\n")
    with pytest.raises(measure_units.MeasureError):
        measure_units.measure(netlist, tmp_path / "run", header="* none")


def test_missing_measure_fails():
    log = "\n".join(f"qp_{u} = 2.65e-15" for u in range(64)) + "\n"
    log += "\n".join(f"qn_{u} = 2.65e-15" for u in range(63)) + "\n"
    with pytest.raises(measure_units.MeasureError, match="qn_63"):
        measure_units.parse_log(log)


def test_error_line_fails():
    log = "\n".join(f"q{s}_{u} = 2.65e-15" for s in "pn" for u in range(64))
    with pytest.raises(measure_units.MeasureError):
        measure_units.parse_log(log + "\nError: measure qp_3 failed\n")


def test_garbled_value_fails():
    log = "\n".join(f"q{s}_{u} = 2.65e-15" for s in "pn" for u in range(64) if (s, u) != ("p", 5))
    with pytest.raises(measure_units.MeasureError):
        measure_units.parse_log(log + "\nqp_5 = nan\n")
