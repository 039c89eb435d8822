#!/usr/bin/env python3
"""Converter top netlist writer"""

import argparse
import sys
from pathlib import Path

SLOTS = 64
TAPS = 16


def bus(name, width):
    return " ".join(f"{name}{i}" for i in reversed(range(width)))


def dither_selects():
    return f"{bus('DTH_S', 4)} {bus('DTH_M', 2)}"


def analog_core():
    ports = ["VINP VINN VREFP VREFN SAMPLE TOP CMPCLK EN", bus("UP_P", SLOTS), bus("UP_N", SLOTS),
             bus("TAP", TAPS), dither_selects(), "CMP AVDD VSS"]
    lines = [".subckt sortdac_analog " + " ".join(ports), ""]

    # ngspice draws each device's mismatch in the order of the instances, so the comparator comes first:
    # under a mismatch sample its devices then draw what they draw in the comparator decks of the model's
    # block simulations, and the model's comparator offset is that of this comparator.
    lines += ["* comparator, TOPN on the positive input so that CMP high keeps the bit",
              "xcmp TOPN TOPP CMPCLK EN CMP AVDD VSS comparator", ""]

    lines += ["* input switches",
              "xbootp VINP BUSP SAMPLE BOOTP AVDD VSS bootstrap_switch",
              "xbootn VINN BUSN SAMPLE BOOTN AVDD VSS bootstrap_switch", ""]

    lines += ["* wire estimates, BUS and BOOT along 64 drivers a side",
              "cwbusp BUSP VSS 30f", "cwbootp BOOTP VSS 30f",
              "cwbusn BUSN VSS 30f", "cwbootn BOOTN VSS 30f", ""]

    lines += ["* top-plate switches",
              "xtopp TOPP VCM TOP AVDD VSS top_switch",
              "xtopn TOPN VCM TOP AVDD VSS top_switch", ""]

    # slot u drives unit u of both arrays
    for side, tag in (("P", "p"), ("N", "n")):
        lines.append(f"* unit drivers, {side} side")
        for u in range(SLOTS):
            lines.append(f"xdrv{tag}{u} BUS{side} BOOT{side} VREFP VREFN SAMPLE UP_{side}{u} BOT{side}{u} AVDD VSS unit_driver")
        lines.append("")

    lines += ["* capacitor arrays",
              f"xdacp TOPP {bus('BOTP', SLOTS)} BLP VSS cdac_array",
              f"xdacn TOPN {bus('BOTN', SLOTS)} BLN VSS cdac_array", ""]

    # tap 8 of the string is VCM; taps 0 and 16 are the reference pins
    tap = {i: f"T{i}" for i in range(1, TAPS)}
    tap[0], tap[8], tap[16] = "VREFN", "VCM", "VREFP"
    lines += ["* reference string",
              "xstring VREFP VREFN " + " ".join(tap[i] for i in reversed(range(1, TAPS))) + " VSS rstring", ""]

    lines += ["* reference decoupling",
              "xdecap VREFP VREFN VSS ref_decap", ""]

    # the N mux input i is wired to tap 16 - i
    p_inputs = " ".join(tap[i] for i in reversed(range(TAPS)))
    n_inputs = " ".join(tap[TAPS - i] for i in reversed(range(TAPS)))
    lines += ["* LSB tap muxes",
              f"xmuxp {p_inputs} {bus('TAP', TAPS)} BLP AVDD VSS tap_mux",
              f"xmuxn {n_inputs} {bus('TAP', TAPS)} BLN AVDD VSS tap_mux", ""]

    # the P cell steps with DTH_S and DTH_M, the N cell stays on tap 8
    dither_taps = " ".join(tap[i] for i in range(8, 12))
    lines += ["* top-plate dither",
              f"xditherp TOPP {dither_taps} DTH_S0 DTH_S1 DTH_S2 DTH_S3 DTH_M0 DTH_M1 AVDD VSS dither",
              f"xdithern TOPN {dither_taps} AVDD VSS VSS VSS AVDD VSS AVDD VSS dither", ""]

    lines += [".ends sortdac_analog", ""]
    return lines


def macro():
    digital_in = f"CLK RST_N EN {bus('ROT_MODE', 2)} ORD_WE {bus('ORD_ADDR', 6)} {bus('ORD_WDATA', 6)} MEAS"
    digital_out = f"{bus('DOUT', 10)} DVALID {bus('ORD_RDATA', 6)} ORD_OK"
    switches = "SAMPLE TOP CMPCLK"
    units = f"{bus('UP_P', SLOTS)} {bus('UP_N', SLOTS)} {bus('TAP', TAPS)} {dither_selects()}"
    return [
        f".subckt sortdac VINP VINN VREFP VREFN {digital_in} {digital_out} AVDD VSS", "",
        "* SAR logic through d_cosim",
        f"xlogic {digital_in} CMP {switches} {units} {digital_out} AVDD VSS sar_logic", "",
        "* analog core",
        f"xanalog VINP VINN VREFP VREFN {switches} EN {units} CMP AVDD VSS sortdac_analog", "",
        ".ends sortdac", "",
    ]


def wrap(line, width=100):
    """Split a long card into continuation lines."""
    words = line.split(" ")
    out, current = [], words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current += " " + word
    out.append(current)
    return out


def netlist():
    lines = ["* sortdac converter top, written by tools/sortdac_netlist.py", "",
             "* The supply net is AVDD because ngspice replaces a node named like the global",
             "* parameter vdd by {vdd} on any card of more than about 100 nodes.", ""]
    for line in analog_core() + macro():
        lines += wrap(line) if line else [line]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the converter's top-level SPICE netlist.")
    parser.add_argument("--out", default="design/sortdac.spice")
    args = parser.parse_args(argv)
    Path(args.out).write_text(netlist())
    print(f"sortdac_netlist: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
