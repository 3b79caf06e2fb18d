#!/usr/bin/env python3
import pathlib
import sys

# DEVICES
UNIT = "sg13_lv_nmos w=0.5u l=16u ng=1"
SWITCH = "sg13_lv_nmos w=0.5u l=0.13u ng=1"
BUFFER_N = "sg13_lv_nmos w=0.5u l=0.13u ng=1"
BUFFER_P = "sg13_lv_pmos w=1u l=0.13u ng=1"

# The first instance of each kind carries the reason for its size.
UNIT_NOTE = "8 um2 gives sigma(I) of 1.1 to 1.4%, and the long L holds 0.5 uA down to 0.43 V"
SWITCH_NOTE = "drops 13 mV at 0.5 uA, ss, -20 C, and every unit has the same one"
BUFFER_NOTE = "static input, so near minimum size"

# COUNTS
BIAS_UNITS = 40
BASE_UNITS = 48
BITS = 6
UNITS_PER_BIT = [2 ** bit for bit in range(BITS)]


def annotate(line, note):
    return f"{line}   $ {note}" if note else line


def unit_lines(name, drain, gate, first=False):
    return [
        annotate(f"XU{name} s{name} vrefn vss vss {UNIT}", UNIT_NOTE if first else ""),
        annotate(f"XS{name} {drain} {gate} s{name} vss {SWITCH}", SWITCH_NOTE if first else ""),
    ]


def bias_netlist():
    lines = [
        "* kamphase reference mirror: iref into 40 DAC units, never switched",
        "* written by spice/dac_gen.py",
        "",
        ".subckt bias iref vrefn vdd vss",
        "XRpin iref vrefn vss rsil w=1u l=10u b=0 m=1   $ pin route, 78 ohm",
        "",
        "* DIODE UNITS",
    ]
    for index in range(BIAS_UNITS):
        lines += unit_lines(f"d{index}", "vrefn", "vdd", first=index == 0)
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
        note = BUFFER_NOTE if bit == 0 else ""
        lines += [
            annotate(f"XIN{bit} trimb{bit} trim{bit} vss vss {BUFFER_N}", note),
            annotate(f"XIP{bit} trimb{bit} trim{bit} vdd vdd {BUFFER_P}", note),
            f"XBN{bit} gate{bit} trimb{bit} vss vss {BUFFER_N}",
            f"XBP{bit} gate{bit} trimb{bit} vdd vdd {BUFFER_P}",
        ]

    lines += ["", "* BASE UNITS"]
    for index in range(BASE_UNITS):
        lines += unit_lines(f"b{index}", "ictl", "vdd", first=index == 0)

    for bit in range(BITS):
        lines += ["", f"* BIT {bit}"]
        for index in range(UNITS_PER_BIT[bit]):
            lines += unit_lines(f"{bit}_{index}", "ictl", f"gate{bit}")
    lines += ["", ".ends dac"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
    (folder / "bias.spice").write_text(bias_netlist())
    (folder / "dac.spice").write_text(dac_netlist())
