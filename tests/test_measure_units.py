"""Unit measurement tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure_units  # noqa: E402

IDEAL = ".param MC_MM_SWITCH=0"
LSB_FF = 2.65
WIRE_FF = 20.0


def known_array(path, values):
    """A cdac_array stand-in of ideal capacitors with the given MSB values in fF."""
    ports = " ".join(f"b{u}" for u in reversed(range(len(values))))
    lines = [f".subckt cdac_array top {ports} bl vss"]
    lines += [f"c{u} top b{u} {value}f" for u, value in enumerate(values)]
    lines += [f"cl top bl {LSB_FF}f", f"cwire top vss {WIRE_FF}f", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def kit_array(path, copies=1):
    """A cdac_array of kit MIM units, each instance with the given m."""
    ports = " ".join(f"b{u}" for u in reversed(range(64)))
    lines = [f".subckt cdac_array top {ports} bl vss"]
    lines += [f"xc{u} top b{u} sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies}" for u in range(64)]
    lines += ["xl top bl sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_known(tmp_path, values):
    netlist = known_array(tmp_path / "known.spice", values)
    return measure_units.measure(netlist, tmp_path / "run", header=IDEAL)


def check_known(shared, held, values):
    """Ratios against C_unit / C_top, and held values against the capacitors, both sides."""
    total = sum(values) + LSB_FF + WIRE_FF
    for side in "PN":
        for u, value in enumerate(values):
            assert shared[side][u] == pytest.approx(value / total, rel=1e-6), f"{side}{u} ratio"
            assert held[side][u] == pytest.approx(value, rel=1e-6), f"{side}{u} held"


def steps(order):
    values = [LSB_FF * (1 + 1e-4 * (u % 9 - 4)) for u in range(64)]
    return values if order == "ascending" else list(reversed(values))


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_resolution_on_known_capacitors(tmp_path, order):
    # steps of 0.01 % must come back at their places, within a hundredth of a step
    print(f"known capacitors in 0.01 % steps, {order} order")
    values = steps(order)
    shared, held, _ = run_known(tmp_path, values)
    check_known(shared, held, values)
    error, _, _ = measure_units.worst_difference_pct(shared, held)
    assert error < 1e-4


@pytest.mark.parametrize("unit", [17, 46])
def test_factor_of_two_is_seen(tmp_path, unit):
    print(f"unit {unit} at twice the others")
    values = [LSB_FF] * 64
    values[unit] = 2 * LSB_FF
    shared, held, _ = run_known(tmp_path, values)
    check_known(shared, held, values)
    for side in "PN":
        assert shared[side][unit] / shared[side][unit - 1] == pytest.approx(2.0, rel=1e-5)


def test_extracted_parasitics(tmp_path):
    # fringe from each bottom plate to the top counts with its unit, bottom-to-bottom and bottom-to-ground do not
    print("ideal capacitors with parasitics as extraction gives them")
    values = steps("ascending")
    ports = " ".join(f"b{u}" for u in reversed(range(64)))
    lines = [f".subckt cdac_array top {ports} bl vss"]
    lines += [f"c{u} top b{u} {value}f" for u, value in enumerate(values)]
    lines += [f"cfringe{u} b{u} top {0.01 * (u % 3)}f" for u in range(64)]
    lines += [f"cside{u} b{u} b{u + 1} 0.2f" for u in range(63)]
    lines += [f"cground{u} b{u} vss 0.5f" for u in range(64)]
    lines += [f"cl top bl {LSB_FF}f", f"cwire top vss {WIRE_FF}f", ".ends"]
    netlist = tmp_path / "extracted.spice"
    netlist.write_text("\n".join(lines) + "\n")
    shared, held, _ = measure_units.measure(netlist, tmp_path / "run", header=IDEAL)
    coupled = [value + 0.01 * (u % 3) for u, value in enumerate(values)]
    check_known(shared, held, coupled)


def test_mismatch_draws_on_kit_units(tmp_path):
    print("kit MIM units with mismatch on, seed 7")
    netlist = kit_array(tmp_path / "kit.spice")
    shared, held, (devices, distinct) = measure_units.measure(
        netlist, tmp_path / "run", header=measure_units.kit_header(seed=7))
    assert devices == distinct == 130
    # the kit's 0.41 % over 128 units, with room for the draw
    assert 0.3 < measure_units.unit_sigma_pct(shared) < 0.55
    error, _, _ = measure_units.worst_difference_pct(shared, held)
    assert error < 0.02


def test_copies_sharing_a_draw_fail(tmp_path):
    print("kit MIM units made with m=2, mismatch on")
    netlist = kit_array(tmp_path / "kit.spice", copies=2)
    with pytest.raises(measure_units.MeasureError, match="share one draw"):
        measure_units.measure(netlist, tmp_path / "run", header=measure_units.kit_header(seed=7))


def test_ideal_capacitors_with_mismatch_on_fail(tmp_path):
    print("ideal capacitors where mismatch is on")
    netlist = known_array(tmp_path / "known.spice", [LSB_FF] * 64)
    with pytest.raises(measure_units.MeasureError, match="MIM devices"):
        measure_units.measure(netlist, tmp_path / "run", header=".param MC_MM_SWITCH=1")


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no array here\n")
    with pytest.raises(measure_units.MeasureError):
        measure_units.measure(netlist, tmp_path / "run", header=IDEAL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(measure_units.MeasureError, match="no netlist"):
        measure_units.measure(tmp_path / "absent.spice", tmp_path / "run", header=IDEAL)


def test_wrong_port_count_fails(tmp_path):
    netlist = known_array(tmp_path / "short.spice", [LSB_FF] * 63)
    with pytest.raises(measure_units.MeasureError):
        measure_units.measure(netlist, tmp_path / "run", header=IDEAL)


def good_log(skip=None, extra=""):
    lines = ["mismatch_on = 0"]
    for side in "pn":
        for u in range(64):
            if (side, u) != skip:
                lines += [f"step_{side}{u} = 2.0e-02", f"held_{side}{u} = 3.975e-15"]
    return "\n".join(lines) + "\n" + extra


def test_parse_reads_both_sides():
    log = good_log().replace("step_n5 = 2.0e-02", "step_n5 = 4.0e-02")
    shared, held, mismatch_on = measure_units.parse_log(log)
    assert shared["N"][5] == pytest.approx(4.0e-2 / 1.5)
    assert shared["P"][5] == pytest.approx(2.0e-2 / 1.5)
    assert held["P"][0] == pytest.approx(2.65)
    assert mismatch_on == 0


def test_missing_measure_fails():
    with pytest.raises(measure_units.MeasureError, match="step_n63"):
        measure_units.parse_log(good_log(skip=("n", 63)))


def test_error_line_fails():
    with pytest.raises(measure_units.MeasureError):
        measure_units.parse_log(good_log(extra="Error: no such vector after_p3\n"))


def test_garbled_value_fails():
    log = good_log(skip=("p", 5)) + "step_p5 = nan\nheld_p5 = 3.975e-15\n"
    with pytest.raises(measure_units.MeasureError):
        measure_units.parse_log(log)


@pytest.mark.parametrize("name", ["step_p9", "held_n9"])
def test_falling_step_fails(name):
    # a step taken on the wrong edge reads negative
    log = good_log().replace(f"{name} = ", f"{name} = -")
    with pytest.raises(measure_units.MeasureError, match="unit 9"):
        measure_units.parse_log(log)


def test_repeated_measure_fails():
    with pytest.raises(measure_units.MeasureError, match="twice"):
        measure_units.parse_log(good_log(extra="step_p0 = 2.0e-02\n"))


def listing(values, copies=None):
    copies = copies or [1] * len(values)
    return "\n".join(f"  {100 + i} : c.xp.xc[{i}].c1 top b{i} c=    {v:.15e}     m=    {m:.15e}"
                     for i, (v, m) in enumerate(zip(values, copies))) + "\n"


def test_draw_check():
    values = [2.65e-15 * (1 + 1e-3 * i) for i in range(130)]
    assert measure_units.check_draws(measure_units.parse_capacitors(listing(values)), 1.0) == (130, 130)

    shared_value = values[:129] + [values[3]]
    with pytest.raises(measure_units.MeasureError, match="distinct"):
        measure_units.check_draws(measure_units.parse_capacitors(listing(shared_value)), 1.0)

    with pytest.raises(measure_units.MeasureError, match="share one draw"):
        measure_units.check_draws(measure_units.parse_capacitors(listing(values, [1] * 129 + [2])), 1.0)

    with pytest.raises(measure_units.MeasureError, match="fewer"):
        measure_units.check_draws(measure_units.parse_capacitors(listing(values[:127])), 1.0)

    # equal values are expected with mismatch off
    assert measure_units.check_draws(measure_units.parse_capacitors(listing([2.65e-15] * 130)), 0.0) == (130, 1)

    with pytest.raises(measure_units.MeasureError, match="neither"):
        measure_units.check_draws({}, 0.5)


def test_listing_without_multiplier():
    # extracted devices carry no m, so ngspice prints none
    values = [2.65e-15 * (1 + 1e-3 * i) for i in range(130)]
    text = "\n".join(f"  3540 : c.xp.x{i}.c1 topp bp{i % 64} c=    {v:.15e}   " for i, v in enumerate(values))
    devices = measure_units.parse_capacitors(text + "\n")
    assert len(devices) == 130
    assert all(copies == 1.0 for _, copies in devices.values())
    assert measure_units.check_draws(devices, 1.0) == (130, 130)


def sets_with(differences):
    """Equal held values, and shared values with the given relative differences on some units."""
    held = {side: [2.65] * 64 for side in "PN"}
    shared = {side: [0.0138] * 64 for side in "PN"}
    for (side, unit), difference in differences.items():
        shared[side][unit] *= 1 + difference
    return shared, held


@pytest.mark.parametrize("first, second", [(("P", 3), ("N", 60)), (("N", 60), ("P", 3))])
def test_worst_difference_picks_the_larger(first, second):
    # the larger difference wins in either order, and its sign does not matter
    shared, held = sets_with({first: 4e-4, second: -1e-4})
    error, side, unit = measure_units.worst_difference_pct(shared, held)
    assert (side, unit) == first
    assert error == pytest.approx(0.04 * 63 / 64, rel=1e-2)

    shared, held = sets_with({first: 1e-4, second: -4e-4})
    error, side, unit = measure_units.worst_difference_pct(shared, held)
    assert (side, unit) == second
    assert error == pytest.approx(0.04 * 63 / 64, rel=1e-2)


def test_scale_between_sets_is_no_error():
    shared, held = sets_with({})
    shared["N"] = [2 * value for value in shared["N"]]
    assert measure_units.worst_difference_pct(shared, held)[0] == pytest.approx(0.0, abs=1e-12)


def test_unit_sigma_known():
    # alternate units at +-0.5 % give a sigma of 0.5 % scaled to the mean
    values = {side: [1.0 + 0.005 * (-1) ** u for u in range(64)] for side in "PN"}
    assert measure_units.unit_sigma_pct(values) == pytest.approx(0.5 * (128 / 127) ** 0.5, rel=1e-6)


def test_short_side_fails():
    shared, held = sets_with({})
    shared["P"] = shared["P"][:63]
    with pytest.raises(measure_units.MeasureError):
        measure_units.worst_difference_pct(shared, held)
