"""Block parameter tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import block_params  # noqa: E402
import measure_units  # noqa: E402
import sampling_deck  # noqa: E402

BlockError = block_params.BlockError


# Log reading

def test_figures_and_errors():
    found = block_params.read_figures("noise_uv = 129.4\nlatch_mv = 0.67\nother text\n")
    assert block_params.take(found, "noise_uv") == 129.4
    with pytest.raises(BlockError, match="missing"):
        block_params.take(found, "offset_mv")
    with pytest.raises(BlockError, match="twice"):
        block_params.read_figures("offset_mv = 1\noffset_mv = 2\n")
    with pytest.raises(BlockError, match="reported"):
        block_params.read_figures("offset_mv = 1\nError: no such vector\n")
    with pytest.raises(BlockError, match="not a number"):
        block_params.take(block_params.read_figures("offset_mv = 1.2.3\n"), "offset_mv")


def test_comparator_figures():
    assert block_params.parse_noise("preamp share uV: 120\nnoise_uv = 129.396\n") == pytest.approx(129.396)
    assert block_params.parse_offset("step 10: overdrive -0.00125 V, CMP 1\noffset_mv = -1.2890625\n") == -1.2890625
    with pytest.raises(BlockError):
        block_params.parse_noise("Error: poly resistor noise is 0.5 of its thermal noise\n")
    with pytest.raises(BlockError):
        block_params.parse_noise("noise_uv = nan\n")
    with pytest.raises(BlockError):
        block_params.parse_noise("noise_uv = -3\n")
    with pytest.raises(BlockError):
        block_params.parse_offset("decisions at the bracket ends: 1 1\nError: trip point outside +-40 mV\n")


def taps_log(voltages):
    return "".join(f"tap_{tap} = {voltage:.12e}\n" for tap, voltage in voltages.items())


def test_taps():
    voltages = {tap: 1.4998 * tap / 16 for tap in range(1, 17)}
    taps = block_params.parse_taps(taps_log(voltages))
    assert len(taps) == 17 and taps[0] == 0.0
    assert taps[8] == pytest.approx(0.7499)
    assert taps[16] == pytest.approx(1.4998)

    swapped = dict(voltages)
    swapped[3], swapped[4] = voltages[4], voltages[3]
    with pytest.raises(BlockError, match="do not rise"):
        block_params.parse_taps(taps_log(swapped))
    del voltages[11]
    with pytest.raises(BlockError, match="tap_11"):
        block_params.parse_taps(taps_log(voltages))


def test_lsb():
    log = "lsb_step_p = 2.0e-02\nlsb_held_p = 3.975e-15\nlsb_step_n = 2.1e-02\nlsb_held_n = 4.2e-15\n"
    ratios, capacitances = block_params.parse_lsb(log)
    assert ratios["P"] == pytest.approx(2.0e-2 / 1.5)
    assert ratios["N"] == pytest.approx(2.1e-2 / 1.5)
    assert capacitances["P"] == pytest.approx(2.65)
    with pytest.raises(BlockError, match="LSB unit N"):
        block_params.parse_lsb(log.replace("lsb_step_n = 2.1e-02", "lsb_step_n = -2.1e-02"))


def test_top_capacitance():
    # 64 units of 2.65 fF and 30 fF more on the plate
    ratios = [2.65 / (64 * 2.65 + 30)] * 64
    assert block_params.top_capacitance(ratios, [2.65] * 64) == pytest.approx(64 * 2.65 + 30)
    with pytest.raises(BlockError, match="apart"):
        block_params.top_capacitance(ratios, [2.65] * 63 + [2.7])
    with pytest.raises(BlockError):
        block_params.top_capacitance(ratios[:63], [2.65] * 63)


# Deck composition

def test_compose_takes_cells_from_the_run(tmp_path):
    deck = block_params.compose("benches/dac_settling.sp", tmp_path / "header.spice", tmp_path / "cells.spice",
                                control=".control\nop\n.endc\n.end")
    lines = deck.splitlines()
    assert lines[0] == "DAC half-scale settling"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert not any("build/netlist" in line for line in lines)
    assert f".include {ROOT / 'benches' / 'dac_side.spice'}" in lines
    assert lines[-4:] == [".control", "op", ".endc", ".end"]
    assert "tran 1n 1290n" not in deck


# Sampling plan

def test_frames_near_half_rate_cover_the_period():
    frames = block_params.plan_frames(99560, 4)
    phases = block_params.phases_deg(99560, 4, frames.period_ns, frames.first_phase_deg)
    print(f"frames {frames.period_ns} ns apart, phases {[round(p, 1) for p in phases]}")
    assert frames.period_ns >= block_params.SHORTEST_FRAME_NS
    assert block_params.smallest_gap_deg(phases) > 60
    assert block_params.margin_units(frames) >= 0.125
    slopes = [frames.slope(frames.instant_ns(k)) for k in range(4)]
    assert min(slopes) < 0 < max(slopes)
    for trial, up_p, up_n in block_params.trials(frames):
        assert up_p - up_n == trial and 63 <= up_p + up_n <= 64


@pytest.mark.parametrize("frequency, count", [(150e3, 4), (0, 4), (99560, 1)])
def test_bad_plans_fail(frequency, count):
    with pytest.raises(BlockError):
        block_params.plan_frames(frequency, count)


def test_schedule_ends_with_the_step_and_the_dither():
    frames = block_params.plan_frames(99560, 7)
    _, segments, reads, step, settled, stop = block_params.schedule(frames)
    for name in block_params.group_names():
        assert (step, settled, True) in segments[f"up_p_{name}"]
        assert (step, settled, False) in segments[f"up_n_{name}"]
    # units 0 to 31 up on both sides before the step, dither parked
    before = {control: parts[-5][2] for control, parts in segments.items()}
    assert before["up_p_u32"] and before["up_n_u32"]
    assert {control for control, high in before.items() if high} == {"up_p_u32", "up_n_u32", "dth_s0", "dth_m0"}
    # the small capacitor and the MIM unit each leave tap 8 once, in that order
    assert block_params.high_intervals(segments["dth_s3"]) == [(settled + 100, settled + 200)]
    assert block_params.high_intervals(segments["dth_m1"]) == [(settled + 200, stop)]
    assert [name for name, _, _ in reads[-3:]] == ["dither_parked", "dither_small", "dither_mim"]
    # every frame opens the top switch at its instant
    topen = block_params.high_intervals(segments["TOPEN"])
    for k in range(frames.count):
        assert any(abs(end + block_params.EDGE_NS / 2 - frames.instant_ns(k)) < 1e-6 for _, end in topen)
    times = [time for _, _, time in reads]
    assert max(times) < stop


def test_high_intervals_merge():
    parts = [(0, 5, False), (5, 7, True), (7, 9, True), (9, 12, False), (12, 13, True)]
    assert block_params.high_intervals(parts) == [(5, 9), (12, 13)]


# Settling

def error_at(time, tau_ns, tail_mv, tail_tau_ns, final):
    """Driver pole from the full step, and a reference tail of the other sign."""
    return final * math.exp(-time / tau_ns) - tail_mv * 1e-3 * math.exp(-time / tail_tau_ns)


def waveform(tau_ns, tail_mv=0.0, tail_tau_ns=30.0, step_ns=100.0, final=1.3):
    lines = []
    for index in range(4000):
        time = index * 0.1
        value = 0.0 if time < step_ns else final - error_at(time - step_ns, tau_ns, tail_mv, tail_tau_ns, final)
        lines.append(f" {time * 1e-9:.12e}  {value:.12e} ")
    return "\n".join(lines) + "\n"


def first_time(level, tau_ns, tail_mv, final=1.3):
    low, high = 0.0, 50.0
    for _ in range(100):
        middle = (low + high) / 2
        if error_at(middle, tau_ns, tail_mv, 30.0, final) > level:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("tau", [1.5, 3.0])
def test_single_pole_settling(tau):
    found, slow_tau, slow_fraction, step, settled, tail = block_params.parse_settling(waveform(tau), 100.0, 399.0)
    print(f"tau {tau} ns read as {found:.4f} ns, within 0.5 LSB after {settled:.2f} ns")
    assert found == pytest.approx(tau, rel=0.01)
    assert (slow_tau, slow_fraction) == (0.0, 0.0)
    assert step == pytest.approx(1.3, rel=1e-6)
    assert settled == pytest.approx(tau * math.log(1024), rel=0.01)
    assert tail <= 0.5


@pytest.mark.parametrize("tail_mv", [2.2, -3.0])
def test_slow_tail_is_fitted_apart(tail_mv):
    # A tail of the other sign (positive tail_mv) crosses the lower level again. One of the same sign, as the
    # circuit shows, holds the error above 0.5 LSB for longer.
    tau = 1.5
    found, slow_tau, slow_fraction, _, settled, tail = block_params.parse_settling(
        waveform(tau, tail_mv=tail_mv), 100.0, 399.0)
    print(f"driver {tau} ns with a {tail_mv} mV tail of 30 ns: tau {found:.3f} ns, slow {slow_tau:.2f} ns "
          f"and {slow_fraction:.6f} of the step, settled {settled:.1f} ns, tail {tail:.3f} LSB")
    assert found == pytest.approx(tau, rel=0.02)
    assert slow_tau == pytest.approx(30.0, rel=0.01)
    assert slow_fraction == pytest.approx(-tail_mv * 1e-3 / 1.3, rel=0.01)
    assert settled > 15


def test_slow_tail_after_a_late_crossing():
    # At the ss corners the drivers' own settling still stands at 30 ns after the step and crosses zero there,
    # with the opposite sign to the slow tail; the tail is fitted from its peak after that crossing.
    tau = 6.0
    found, slow_tau, slow_fraction, _, _, _ = block_params.parse_settling(
        waveform(tau, tail_mv=2.2, tail_tau_ns=40.0), 100.0, 399.0)
    print(f"driver {tau} ns with a 2.2 mV tail of 40 ns: tau {found:.3f} ns, slow {slow_tau:.2f} ns "
          f"and {slow_fraction:.6f} of the step")
    assert slow_tau == pytest.approx(40.0, rel=0.03)
    assert slow_fraction == pytest.approx(-2.2e-3 / 1.3, rel=0.05)
    assert found == pytest.approx(tau, rel=0.05)


def test_settling_failures():
    with pytest.raises(BlockError, match="never falls"):
        block_params.parse_settling(waveform(200.0), 100.0, 399.0)
    with pytest.raises(BlockError, match="not a time"):
        block_params.parse_settling(waveform(1.5) + "1e-9 abc\n", 100.0, 399.0)
    with pytest.raises(BlockError, match="does not reach"):
        block_params.parse_settling(waveform(1.5), 100.0, 500.0)
    with pytest.raises(BlockError, match="fewer than two"):
        block_params.parse_settling("", 100.0, 399.0)


# Sampling error

GROUP_ERRORS = {"u32": 0.004, "u16": -0.002, "u8": 0.001, "u4": 0.0005, "u2": -0.0003, "u1a": 0.0002}


def sampling_log(plan, frames, lag_ns, residuals_lsb, unit_v=0.02, vref=1.4998):
    """Reads of a run whose held values miss the source by the given lag and residuals."""
    weights = {side: {"u1b": 1.0} for side in "pn"}
    lines = []
    for side in "pn":
        weights[side] |= {name: size * (1 + GROUP_ERRORS[name] * (1 if side == "p" else -1))
                          for name, size in sampling_deck.GROUPS}
        lines += [f"{side}_u1b_before = 0.75", f"{side}_u1b_after = {0.75 + unit_v:.12e}"]
        names = block_params.group_names()
        for index, (name, _) in enumerate(sampling_deck.GROUPS):
            lighter = sum(weights[side][group] for group in names[index + 1:])
            lines += [f"{side}_{name}_light = 0.74",
                      f"{side}_{name}_heavy = {0.74 + (weights[side][name] - lighter) * unit_v:.12e}"]
    totals = {side: sum(weights[side].values()) for side in "pn"}
    for k, (_, up_p, up_n) in enumerate(plan):
        source = frames.differential(frames.instant_ns(k))
        slope = frames.slope(frames.instant_ns(k))
        held = source - lag_ns * 1e-9 * slope + residuals_lsb[k] * block_params.LSB_V
        up = sum(weights["p"][name] for name in sampling_deck.binary_groups(up_p))
        down = sum(weights["n"][name] for name in sampling_deck.binary_groups(up_n))
        fraction = ((held / vref + down / totals["n"]) * totals["p"] - up) / weights["p"]["u1b"]
        lines += [f"source_{k} = {source:.12e}", f"before_{k} = {source - slope * 1e-9:.12e}",
                  f"after_{k} = {source + slope * 1e-9:.12e}", f"vref_{k} = {vref}",
                  f"first_{k} = {-fraction * 0.02:.12e}", f"second_{k} = {(1 - fraction) * 0.02:.12e}"]
    return "\n".join(lines) + "\n"


def test_known_sampling_error():
    frames = block_params.plan_frames(99560, 7)
    plan = block_params.trials(frames)
    powers = [0.11, -0.04, 0.03, 0.02]
    residuals = [sum(c * (frames.differential(frames.instant_ns(k)) / 1.5) ** i for i, c in enumerate(powers))
                 for k in range(frames.count)]
    found, lag, left, rms, span = block_params.parse_sampling(sampling_log(plan, frames, 4.0, residuals), plan)
    print(f"error {[round(c, 4) for c in found]} LSB by power, lag {lag:.3f} ns, rms left {rms:.2e} LSB")
    assert lag == pytest.approx(4.0, abs=1e-3)
    assert found == pytest.approx(powers, abs=1e-3)
    assert rms < 1e-4 and max(abs(value) for value in left) < 1e-4
    assert span[0] < 0 < span[1]


def test_lag_alone_leaves_no_error():
    frames = block_params.plan_frames(99560, 7)
    plan = block_params.trials(frames)
    found, lag, _, rms, _ = block_params.parse_sampling(sampling_log(plan, frames, -2.5, [0.0] * 7), plan)
    assert lag == pytest.approx(-2.5, abs=1e-3)
    assert max(abs(value) for value in found) < 1e-4
    assert rms < 1e-5


def test_few_frames_take_offset_and_lag_only():
    frames = block_params.plan_frames(99560, 4)
    plan = block_params.trials(frames)
    found, lag, _, rms, _ = block_params.parse_sampling(sampling_log(plan, frames, 1.0, [0.2] * 4), plan)
    assert found == pytest.approx([0.2, 0.0, 0.0, 0.0], abs=1e-4)
    assert lag == pytest.approx(1.0, abs=1e-3)
    assert rms < 1e-5


def test_sampling_failures():
    frames = block_params.plan_frames(99560, 4)
    plan = block_params.trials(frames)
    log = sampling_log(plan, frames, 4.0, [0.0] * 4)
    with pytest.raises(BlockError, match="first_2"):
        block_params.parse_sampling("\n".join(line for line in log.splitlines()
                                              if not line.startswith("first_2")), plan)
    with pytest.raises(BlockError, match="group u8"):
        block_params.parse_sampling(log.replace("p_u8_light = 0.74", "p_u8_light = 0.64"), plan)
    with pytest.raises(BlockError, match="past its trial"):
        # the one-unit step read the wrong way
        garbled = [line if not line.startswith("second_1 ") else "second_1 = -2.0e-02" for line in log.splitlines()]
        block_params.parse_sampling("\n".join(garbled), plan)


# Runs

def test_lsb_and_taps_on_the_schematics(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
                             for cell in ("cdac_array", "rstring", "ref_decap")))
    header = tmp_path / "header.spice"
    header.write_text(measure_units.kit_header("tt") + "\n.temp 27\n.param vdd=1.8\n")

    print("LSB unit and string taps at tt, mismatch off")
    ratios, capacitances = block_params.parse_lsb(block_params.run_spice(
        "lsb", block_params.lsb_deck(header, cells), tmp_path))
    taps = block_params.parse_taps(block_params.run_spice("taps", block_params.taps_deck(header, cells), tmp_path))
    print(f"LSB ratio {ratios['P']:.6f}, {capacitances['P']:.4f} fF; taps {taps[1]:.5f} ... {taps[16]:.5f} V")
    assert ratios["P"] == pytest.approx(ratios["N"], rel=1e-6)
    assert 2.0 < capacitances["P"] < 3.5
    # 3.75 uA through the 50 Ohm source resistance
    assert taps[16] == pytest.approx(1.5 - 50 * 1.5 / 400e3, abs=1e-4)
    assert taps[8] == pytest.approx(taps[16] / 2, rel=1e-3)


def test_failed_run_writes_no_file(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    header = tmp_path / "header.spice"
    header.write_text(measure_units.kit_header("tt") + "\n")
    out = tmp_path / "model_params.txt"
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    code = block_params.main(["--input-hz", "99560", "--out", str(out), "--header", str(header),
                              "--netlist", str(cells), "--workdir", str(tmp_path / "run")])
    assert code != 0
    assert not out.exists()


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    out = tmp_path / "model_params.txt"
    assert block_params.main(["--input-hz", "99560", "--out", str(out)]) != 0
    assert not out.exists()


def test_parameter_file_format(tmp_path):
    values = {
        "temp_c": -20.0, "vref": 1.4998, "vcm": 0.7499, "ctop": {"P": 257.1, "N": 257.3},
        "units": {"P": [0.0141] * 64, "N": [0.0142] * 64}, "lsb": {"P": 0.0143, "N": 0.0144},
        "taps": [1.4998 * tap / 16 for tap in range(17)], "noise_uv": 129.4, "offset_mv": -1.29,
        "tau_ns": 2.4, "slow_tau_ns": 31.0, "slow_fraction": 0.0038, "dither": (0.0032, 0.011),
        "sampling_poly": [0.1, -0.004, 0.005, 0.01], "sampling_range": (-1.27, 1.28), "frequency_hz": 99560.0,
    }
    path = tmp_path / "params.txt"
    block_params.write_params(path, values, ["corner ss_cold, sample seed 3"])
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        name, index, value = line.split()
        rows.setdefault(name, {})[int(index)] = float(value)
    assert sorted(rows["unit_p"]) == list(range(64)) and sorted(rows["tap"]) == list(range(17))
    assert rows["ctop_n"][0] == 257.3 and rows["lsb_n"][0] == 0.0144
    assert rows["comparator_offset_mv"][0] == -1.29
    assert rows["sampling_frequency_hz"][0] == 99560
    assert rows["sampling_poly_lsb"] == {0: 0.1, 1: -0.004, 2: 0.005, 3: 0.01}
    assert rows["dither_small_p"][0] == 0.0032 and rows["dither_mim_n"][0] == 0
    assert set(rows) == {"temp_c", "vref", "vcm", "ctop_p", "ctop_n", "unit_p", "unit_n", "lsb_p", "lsb_n", "tap",
                         "dither_small_p", "dither_mim_p", "dither_small_n", "dither_mim_n",
                         "comparator_noise_uv", "comparator_offset_mv", "settling_tau_ns", "settling_slow_tau_ns",
                         "settling_slow_fraction", "sampling_poly_lsb", "sampling_low_v", "sampling_high_v",
                         "sampling_frequency_hz"}


# Top plate and dither

def test_circuit_scale_from_the_step():
    values = {"vref": 1.5, "units": {"P": [0.0125] * 32 + [0.0126] * 32, "N": [0.0124] * 32 + [0.0125] * 32}}
    predicted = 1.5 * (32 * 0.0126 + 32 * 0.0124)
    assert block_params.circuit_scale(values, predicted / 1.1) == pytest.approx(1.1, rel=1e-9)
    with pytest.raises(BlockError, match="far from"):
        block_params.circuit_scale(values, predicted / 3)


def test_dither_ratios_from_their_steps():
    taps = [1.5 * tap / 16 for tap in range(17)]
    found = {"dither_parked": "0.2", "dither_small": f"{0.2 + 0.003 * 3 * 1.5 / 16:.12e}",
             "dither_mim": f"{0.2 + 0.011 * 1.5 / 16:.12e}"}
    small, mim = block_params.parse_dither(found, taps)
    assert small == pytest.approx(0.003, rel=1e-6) and mim == pytest.approx(0.011, rel=1e-6)
    # a step of the wrong sign, a small capacitor above the unit, and a missing read
    with pytest.raises(BlockError, match="dither ratios"):
        block_params.parse_dither(found | {"dither_small": "0.199"}, taps)
    with pytest.raises(BlockError, match="dither ratios"):
        block_params.parse_dither(found | {"dither_small": f"{0.2 + 0.02 * 3 * 1.5 / 16:.12e}"}, taps)
    with pytest.raises(BlockError, match="dither_mim"):
        block_params.parse_dither({k: v for k, v in found.items() if k != "dither_mim"}, taps)
