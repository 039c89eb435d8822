"""Slot measurement tool tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure_slots  # noqa: E402
import order_builder  # noqa: E402

CASE = ROOT / "tests" / "cases" / "slot_record.txt"
FRAMES = 16


def known_values():
    values = [((29 * slot) % 63 - 31) / 8 for slot in range(64)]
    values[62] = 0.0
    return values


def case_lines():
    return [line for line in CASE.read_text().splitlines() if not line.startswith("#")]


def run_tool(*args):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "measure_slots.py"), *map(str, args)],
        capture_output=True, text=True,
    )


def test_case_file_is_current():
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_slot_record.py")],
                            capture_output=True, text=True, check=True)
    assert result.stdout == CASE.read_text()


def test_known_record_values():
    values = measure_slots.slot_values(measure_slots.read_record(CASE))
    assert values == known_values()
    assert values[1] == -0.25
    assert values[5] == -1.5
    assert values[13] == 3.875


def test_sign_follows_b_frames():
    # B codes two above A in every pair, so the slot's value is +2
    record = {slot: [500, 502] * (FRAMES // 2) for slot in range(64) if slot != 62}
    record[7] = [502, 500] * (FRAMES // 2)
    values = measure_slots.slot_values(record)
    assert values[0] == 2.0
    assert values[7] == -2.0
    assert values[62] == 0.0


def test_ties_ranked_by_slot_number():
    positions = order_builder.order_from_slot_values(known_values())
    assert sorted(positions) == list(range(64))
    # slots 0 and 63 tie at the smallest value, slots 38 and 62 at zero
    assert positions[0] == 0 and positions[63] == 62
    assert positions[38] == 33 and positions[62] == 31
    assert positions[13] == 1


def test_cli_writes_order(tmp_path):
    out = tmp_path / "order.txt"
    svh = tmp_path / "order.svh"
    values_file = tmp_path / "values.txt"
    result = run_tool(CASE, "--out", out, "--svh", svh, "--values", values_file)
    assert result.returncode == 0, result.stderr
    assert "2 exact ties" in result.stdout
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    assert [int(position) for _, position in rows] == order_builder.order_from_slot_values(known_values())
    assert "ORDER_POSITION [64] = '{6'd0," in svh.read_text()
    assert order_builder.read_slot_values(values_file) == known_values()


def drop_slot(lines, slot):
    return [line for line in lines if int(line.split()[0]) != slot]


def replace_line(lines, index, text):
    return lines[:index] + [text] + lines[index + 1:]


GARBLED = {
    "slot with more frames": (lambda lines: lines[:FRAMES] + lines[:FRAMES] + lines[FRAMES:],
                              "slot 0 has 32 frames"),
    "frames not a multiple of 16": (lambda lines: [line for index, line in enumerate(lines) if index % FRAMES < 8],
                                    "not a multiple of 16"),
    "missing slot": (lambda lines: drop_slot(lines, 7), "slot 7 has no frames"),
    "frames for the reference slot": (lambda lines: lines[:62 * FRAMES] + ["62 511", "62 512"] * (FRAMES // 2)
                                      + lines[62 * FRAMES:], "reference slot 62"),
    "missing frame": (lambda lines: lines[:40] + lines[41:], "slot 2 has 15 frames"),
    "split slot": (lambda lines: lines[FRAMES // 2:FRAMES] + lines[FRAMES:2 * FRAMES] + lines[:FRAMES // 2]
                   + lines[2 * FRAMES:], "not consecutive"),
    "slots out of order": (lambda lines: lines[FRAMES:2 * FRAMES] + lines[:FRAMES] + lines[2 * FRAMES:],
                           "slot order"),
    "code pinned at 1023": (lambda lines: replace_line(lines, 100, lines[100].split()[0] + " 1023"), "pinned"),
    "code pinned at 0": (lambda lines: replace_line(lines, 200, lines[200].split()[0] + " 0"), "pinned"),
    "code outside the exchange range": (lambda lines: replace_line(lines, 300, lines[300].split()[0] + " 1010"),
                                        "outside 16 to 1007"),
    "slot out of range": (lambda lines: [line.replace("63 ", "64 ", 1) if line.startswith("63 ") else line
                                         for line in lines], "slot 64"),
    "text": (lambda lines: replace_line(lines, 5, "0 five"), "integers"),
    "fractional code": (lambda lines: replace_line(lines, 5, "0 511.5"), "integers"),
    "not a number": (lambda lines: replace_line(lines, 5, "0 nan"), "integers"),
    "infinite": (lambda lines: replace_line(lines, 5, "0 inf"), "integers"),
    "three fields": (lambda lines: replace_line(lines, 5, "0 511 1"), "expected 'SLOT CODE'"),
    "empty": (lambda lines: [], "no frames"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_record_fails(tmp_path, case):
    garble, reason = GARBLED[case]
    record = tmp_path / "record.txt"
    record.write_text("\n".join(garble(case_lines())) + "\n")
    out = tmp_path / "order.txt"
    result = run_tool(record, "--out", out)
    assert result.returncode != 0
    assert "error" in result.stderr and reason in result.stderr, result.stderr
    assert not out.exists()


def test_missing_record_fails(tmp_path):
    out = tmp_path / "order.txt"
    result = run_tool(tmp_path / "absent.txt", "--out", out)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("code", [511.5, float("nan"), "511", None])
def test_garbled_code_in_memory_fails(code):
    record = {slot: [511, 512] * (FRAMES // 2) for slot in range(64) if slot != 62}
    record[9][3] = code
    with pytest.raises(measure_slots.RecordError):
        measure_slots.slot_values(record)
