#!/usr/bin/env python3
"""Type out ldo_cout.spice, the 100 pF output capacitor array, one instance a unit."""

import sys
from pathlib import Path

UNITS = 25
SIDE_UM = 52


def netlist():
    lines = [
        "* ldo_cout",
        "* typed out by ip/ldo_cout.py; edit that script, not this file",
        "",
        ".subckt ldo_cout vout vss",
        "",
        "* output capacitor array",
        f"* {UNITS} units of {SIDE_UM}u x {SIDE_UM}u cmim, 4.06 pF each: 101.5 pF typical, 91 pF at bcs",
    ]
    lines += [f"XC{unit} vout vss cap_cmim w={SIDE_UM}u l={SIDE_UM}u" for unit in range(1, UNITS + 1)]
    lines += ["", ".ends ldo_cout"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("ldo_cout.spice")
    target.write_text(netlist())
    print(f"wrote {target}")
