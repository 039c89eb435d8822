"""Measurement record tests"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_run  # noqa: E402

SPEC = importlib.util.spec_from_file_location("measurement_agreement", ROOT / "benches" / "measurement_agreement.py")
measurement = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(measurement)


def host_log(frames):
    # ngspice writes its progress without a line end, so record lines follow a line break
    return "".join(f" Reference value :  1e-05\nrecord: {slot} {code}\nhost: frame\n" for slot, code in frames)


def test_known_value_and_sign(tmp_path):
    frames = [(1, 500 + 2 * (k % 2)) for k in range(16)] + [(5, 511 - (k % 2)) for k in range(16)]
    measurement.write_record(host_log(frames), tmp_path / "record.txt")
    values = measurement.slot_values(measurement.read_record(tmp_path / "record.txt"))
    assert values == {1: 2.0, 5: -1.0}


def test_record_keeps_frame_order(tmp_path):
    frames = [(3, 600 + k) for k in range(16)]
    measurement.write_record(host_log(frames), tmp_path / "record.txt")
    assert measurement.read_record(tmp_path / "record.txt") == frames
    assert measurement.slot_values(frames) == {3: 1.0}


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# record\n1 500\n1 50x\n")
    with pytest.raises(model_run.ModelError, match="line 3"):
        measurement.read_record(path)


def test_reference_slot_and_range_fail(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("62 500\n")
    with pytest.raises(model_run.ModelError):
        measurement.read_record(path)
    path.write_text("1 1024\n")
    with pytest.raises(model_run.ModelError):
        measurement.read_record(path)


def test_missing_or_empty_record_fails(tmp_path):
    with pytest.raises(OSError):
        measurement.read_record(tmp_path / "absent.txt")
    measurement.write_record("no record lines here\n", tmp_path / "record.txt")
    with pytest.raises(model_run.ModelError, match="no frames"):
        measurement.read_record(tmp_path / "record.txt")


def test_incomplete_dither_cycle_fails():
    with pytest.raises(model_run.ModelError, match="multiple of 16"):
        measurement.slot_values([(1, 500)] * 15)
