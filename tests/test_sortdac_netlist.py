"""Converter top netlist tests"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import sortdac_netlist  # noqa: E402


def cards(text):
    """Join continuation lines into whole cards."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def test_committed_netlist_is_current():
    committed = (ROOT / "design" / "sortdac.spice").read_text()
    assert committed == sortdac_netlist.netlist(), "run tools/sortdac_netlist.py and commit design/sortdac.spice"


def test_every_slot_has_a_driver_each_side():
    text = "\n".join(cards(sortdac_netlist.netlist()))
    for side in "PN":
        for u in range(64):
            pattern = rf"^xdrv{side.lower()}{u} BUS{side} BOOT{side} VREFP VREFN SAMPLE UP_{side}{u} BOT{side}{u} AVDD "
            assert re.search(pattern, text, re.MULTILINE), f"driver {side}{u}"


def test_n_tap_mux_is_mirrored():
    card = next(c for c in cards(sortdac_netlist.netlist()) if c.startswith("xmuxn "))
    inputs = card.split()[1:17]
    # input i sits at list place 15 - i and must be tap 16 - i
    assert inputs[15 - 0] == "VREFP"
    assert inputs[15 - 8] == "VCM"
    assert inputs[15 - 1] == "T15"
    assert inputs[15 - 15] == "T1"
    card = next(c for c in cards(sortdac_netlist.netlist()) if c.startswith("xmuxp "))
    inputs = card.split()[1:17]
    assert inputs[15 - 0] == "VREFN" and inputs[15 - 8] == "VCM" and inputs[15 - 15] == "T15"


def test_comparator_draws_first():
    # The first instance of the analog core is the comparator, so that its mismatch draws match those of the
    # comparator decks, and the converter decks place nothing with kit devices ahead of the core.
    analog = cards(sortdac_netlist.netlist())
    start = next(i for i, c in enumerate(analog) if c.startswith(".subckt sortdac_analog "))
    first = next(c for c in analog[start + 1:] if c.startswith(("x", "X")))
    assert first.startswith("xcmp ")
    for deck in ("conversion.sp", "measurement.sp", "power.sp"):
        instances = [c.split()[0] for c in cards((ROOT / "benches" / deck).read_text()) if c.startswith(("x", "X"))]
        ahead = instances[:instances.index(next(i for i in instances if i in ("xanalog", "xdut")))]
        assert set(ahead) <= {"xhost", "xlogic"}, (deck, ahead)


def test_comparator_sense():
    card = next(c for c in cards(sortdac_netlist.netlist()) if c.startswith("xcmp "))
    assert card.split()[1:3] == ["TOPN", "TOPP"]


def test_no_multiplier_on_own_subcircuits():
    for card in cards(sortdac_netlist.netlist()):
        assert not re.search(r"\bm\s*=", card, re.IGNORECASE), card


def test_long_cards_avoid_parameter_names():
    # ngspice substitutes {vdd} for a node named vdd on cards of about 100 nodes or more
    for card in cards(sortdac_netlist.netlist()):
        if len(card.split()) > 90:
            assert "vdd" not in card.lower().split(), card[:60]


def test_dither_cells():
    text = cards(sortdac_netlist.netlist())
    driven = next(c for c in text if c.startswith("xditherp ")).split()
    parked = next(c for c in text if c.startswith("xdithern ")).split()
    assert driven[1:6] == ["TOPP", "VCM", "T9", "T10", "T11"]
    assert driven[6:12] == ["DTH_S0", "DTH_S1", "DTH_S2", "DTH_S3", "DTH_M0", "DTH_M1"]
    assert parked[1:6] == ["TOPN", "VCM", "T9", "T10", "T11"]
    # S0 and M0 high, the rest low: both cells sit on tap 8
    assert parked[6:12] == ["AVDD", "VSS", "VSS", "VSS", "AVDD", "VSS"]


def test_logic_carries_meas_and_dither_selects():
    logic = next(c for c in cards(sortdac_netlist.netlist()) if c.startswith("xlogic ")).split()
    assert logic[logic.index("CMP") - 1] == "MEAS"
    assert logic[logic.index("TAP0") + 1:logic.index("TAP0") + 7] == ["DTH_S3", "DTH_S2", "DTH_S1", "DTH_S0",
                                                                      "DTH_M1", "DTH_M0"]
