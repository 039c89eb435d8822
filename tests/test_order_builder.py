"""Order builder tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import order_builder  # noqa: E402

# slot u has rank u + 1, so slot u lands where C(u + 1) stands in the sequence
ASCENDING_POSITIONS = [
    0, 62, 2, 60, 4, 58, 6, 56, 8, 54, 10, 52, 12, 50, 14, 48,
    16, 46, 18, 44, 20, 42, 22, 40, 24, 38, 26, 36, 28, 34, 30, 32,
    33, 31, 35, 29, 37, 27, 39, 25, 41, 23, 43, 21, 45, 19, 47, 17,
    49, 15, 51, 13, 53, 11, 55, 9, 57, 7, 59, 5, 61, 3, 63, 1,
]

# slot u has rank 64 - u
DESCENDING_POSITIONS = [
    1, 63, 3, 61, 5, 59, 7, 57, 9, 55, 11, 53, 13, 51, 15, 49,
    17, 47, 19, 45, 21, 43, 23, 41, 25, 39, 27, 37, 29, 35, 31, 33,
    32, 30, 34, 28, 36, 26, 38, 24, 40, 22, 42, 20, 44, 18, 46, 16,
    48, 14, 50, 12, 52, 10, 54, 8, 56, 6, 58, 4, 60, 2, 62, 0,
]


def unit_file(tmp_path, p_values, n_values, extra=""):
    lines = [f"P {u} {v!r}" for u, v in enumerate(p_values)]
    lines += [f"N {u} {v!r}" for u, v in enumerate(n_values)]
    path = tmp_path / "units.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run_builder(*args):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "order_builder.py"), *map(str, args)],
        capture_output=True, text=True,
    )


def test_sequence_matches_published_order():
    sequence = order_builder.optimised_sequence()
    assert sequence[:6] == [1, 64, 3, 62, 5, 60]
    assert sequence[30:36] == [31, 34, 32, 33, 30, 35]
    assert sequence[-4:] == [4, 61, 2, 63]
    assert sorted(sequence) == list(range(1, 65))


def test_ascending_sums():
    p_values = [2.60 + 0.001 * u for u in range(64)]
    n_values = [2.65 + 0.0005 * u for u in range(64)]
    assert order_builder.slot_positions(p_values, n_values) == ASCENDING_POSITIONS


def test_descending_sums():
    p_values = [2.70 - 0.001 * u for u in range(64)]
    n_values = [2.65 - 0.0002 * u for u in range(64)]
    assert order_builder.slot_positions(p_values, n_values) == DESCENDING_POSITIONS


def test_rank_uses_slot_sum_not_one_side():
    # P alone rises with u, but N falls faster, so the sums fall
    p_values = [2.60 + 0.001 * u for u in range(64)]
    n_values = [2.80 - 0.003 * u for u in range(64)]
    assert order_builder.slot_positions(p_values, n_values) == DESCENDING_POSITIONS


def test_cli_writes_both_outputs(tmp_path):
    path = unit_file(tmp_path, [2.60 + 0.001 * u for u in range(64)], [2.65] * 64)
    result = run_builder(path, "--out", tmp_path / "order.txt", "--svh", tmp_path / "order.svh")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in (tmp_path / "order.txt").read_text().splitlines() if not line.startswith("#")]
    assert [int(position) for _, position in rows] == ASCENDING_POSITIONS
    svh = (tmp_path / "order.svh").read_text()
    assert "ORDER_POSITION [64] = '{6'd0, 6'd62, 6'd2," in svh
    assert svh.rstrip().endswith("6'd63, 6'd1};")


GARBLED = {
    "tie": lambda p, n: (p[:5] + [p[4]] + p[6:], n[:5] + [n[4]] + n[6:]),
    "nan": lambda p, n: (p[:3] + [math.nan] + p[4:], n),
    "infinite": lambda p, n: (p, n[:7] + [math.inf] + n[8:]),
    "negative": lambda p, n: (p[:9] + [-2.65] + p[10:], n),
    "zero": lambda p, n: (p, n[:1] + [0.0] + n[2:]),
    "short": lambda p, n: (p[:63], n),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_values_fail(tmp_path, case):
    p_values = [2.60 + 0.001 * u for u in range(64)]
    n_values = [2.65 + 0.0005 * u for u in range(64)]
    p_values, n_values = GARBLED[case](p_values, n_values)
    path = unit_file(tmp_path, p_values, n_values)
    out = tmp_path / "order.txt"
    result = run_builder(path, "--out", out)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("extra", ["P 64 2.65\n", "P 3 2.65\n", "Q 1 2.65\n", "P 1 2.65 fF\n", "P one 2.65\n", "P 1 big\n"])
def test_garbled_lines_fail(tmp_path, extra):
    path = unit_file(tmp_path, [2.60 + 0.001 * u for u in range(64)], [2.65] * 64, extra)
    out = tmp_path / "order.svh"
    result = run_builder(path, "--svh", out)
    assert result.returncode != 0
    assert not out.exists()


def test_missing_and_empty_files_fail(tmp_path):
    assert run_builder(tmp_path / "absent.txt").returncode != 0
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert run_builder(empty).returncode != 0


def test_case_file_builds_a_permutation():
    p_values, n_values = order_builder.read_units(ROOT / "tests" / "cases" / "unit_values.txt")
    positions = order_builder.slot_positions(p_values, n_values)
    assert sorted(positions) == list(range(64))
    assert positions != list(range(64))


def slot_value_file(tmp_path, values, extra=""):
    path = tmp_path / "slot_values.txt"
    path.write_text("\n".join(f"{slot} {value!r}" for slot, value in enumerate(values)) + "\n" + extra)
    return path


def test_slot_values_of_either_sign():
    assert order_builder.order_from_slot_values([-3.0 + 0.1 * s for s in range(64)]) == ASCENDING_POSITIONS
    assert order_builder.order_from_slot_values([3.0 - 0.1 * s for s in range(64)]) == DESCENDING_POSITIONS


def test_slot_value_ties_rank_lower_slot_first():
    assert order_builder.order_from_slot_values([0] * 64) == ASCENDING_POSITIONS
    # slots 10 and 11 tie inside a falling set, so slot 10 ranks as the smaller
    values = [3.0 - 0.1 * s for s in range(64)]
    values[10] = values[11]
    positions = order_builder.order_from_slot_values(values)
    assert positions[10] == DESCENDING_POSITIONS[11]
    assert positions[11] == DESCENDING_POSITIONS[10]
    assert positions[:10] == DESCENDING_POSITIONS[:10]


@pytest.mark.parametrize("values", [
    [0.5] * 63, [0.5] * 65, [0.5] * 20 + [math.nan] + [0.5] * 43, [0.5] * 63 + [-math.inf],
    [0.5] * 63 + ["0.5"], [0.5] * 63 + [True],
])
def test_garbled_slot_values_fail(values):
    with pytest.raises(order_builder.OrderError):
        order_builder.order_from_slot_values(values)


def test_cli_slot_values(tmp_path):
    path = slot_value_file(tmp_path, [1.0 - 0.25 * s for s in range(64)])
    out = tmp_path / "order.txt"
    result = run_builder("--slot-values", path, "--out", out)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    assert [int(position) for _, position in rows] == DESCENDING_POSITIONS


@pytest.mark.parametrize("extra", ["64 0.5\n", "3 0.5\n", "5\n", "5 0.5 0.5\n", "x 0.5\n", "5 nan\n", "5 -inf\n"])
def test_garbled_slot_value_lines_fail(tmp_path, extra):
    path = slot_value_file(tmp_path, [0.1 * s for s in range(64)], extra)
    out = tmp_path / "order.txt"
    result = run_builder("--slot-values", path, "--out", out)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not out.exists()


def test_slot_value_file_missing_a_slot_fails(tmp_path):
    path = slot_value_file(tmp_path, [0.1 * s for s in range(63)])
    result = run_builder("--slot-values", path, "--out", tmp_path / "order.txt")
    assert result.returncode != 0
    assert "63 slot values" in result.stderr


def test_cli_takes_one_input(tmp_path):
    units = unit_file(tmp_path, [2.60 + 0.001 * u for u in range(64)], [2.65] * 64)
    slots = slot_value_file(tmp_path, [0.1 * s for s in range(64)])
    assert run_builder(units, "--slot-values", slots).returncode != 0
    assert run_builder().returncode != 0
