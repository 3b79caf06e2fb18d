#!/usr/bin/env python3
"""Writes spice/bias.spice and spice/dac.spice from one unit current source."""

import pathlib
import sys

UNIT = "sg13_lv_nmos w=0.5u l=16u ng=1"      # 8 um2, sigma(I) under 2% at 0.5 uA
SWITCH = "sg13_lv_nmos w=0.5u l=0.13u ng=1"  # drops a few mV at 0.5 uA
BIAS_UNITS = 40
BASE_UNITS = 48
BITS = 6


def unit_lines(name, drain, gate):
    return [
        f"XU{name} s{name} vrefn vss vss {UNIT}",
        f"XS{name} {drain} {gate} s{name} vss {SWITCH}",
    ]


def bias_netlist():
    lines = [
        "* kamphase reference mirror: iref into 40 DAC units, never switched",
        "* written by spice/dac_gen.py",
        "",
        ".subckt bias iref vrefn vdd vss",
        "XRpin iref vrefn vss rsil w=1u l=10u b=0 m=1   $ pin route, 80 ohm",
        "",
        "* DIODE UNITS",
    ]
    for index in range(BIAS_UNITS):
        lines += unit_lines(f"d{index}", "vrefn", "vdd")
    lines += ["", ".ends bias"]
    return "\n".join(lines) + "\n"


def dac_netlist():
    lines = [
        "* kamphase trim DAC: I(ictl) = (48 + code) x 0.5 uA",
        "* written by spice/dac_gen.py",
        "",
        ".subckt dac vrefn ictl trim0 trim1 trim2 trim3 trim4 trim5 vdd vss",
        "",
        "* TRIM INPUT BUFFERS",
    ]
    for bit in range(BITS):
        lines += [
            f"XIN{bit} trimb{bit} trim{bit} vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1",
            f"XIP{bit} trimb{bit} trim{bit} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
            f"XBN{bit} gate{bit} trimb{bit} vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1",
            f"XBP{bit} gate{bit} trimb{bit} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
        ]
    lines += ["", "* BASE UNITS"]
    for index in range(BASE_UNITS):
        lines += unit_lines(f"b{index}", "ictl", "vdd")
    for bit in range(BITS):
        lines += ["", f"* BIT {bit}"]
        for index in range(2 ** bit):
            lines += unit_lines(f"{bit}_{index}", "ictl", f"gate{bit}")
    lines += ["", ".ends dac"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "spice")
    (folder / "bias.spice").write_text(bias_netlist())
    (folder / "dac.spice").write_text(dac_netlist())
