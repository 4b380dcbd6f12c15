#!/usr/bin/env python3
"""Loop gain of the whole extracted macro: a command bench of the sign-off.

The macro ties sense to vout at the output array, so its pins offer no break. This script
copies the extracted netlist ($SIGNOFF_NETLIST), moves the two devices that read vout for the
loop (the divider's top rhigh and Cff, whose bottom plate is the divider's head) onto a new
port sense, runs bench/macro_loop.sp in $SIGNOFF_DIR with the break between vout and sense,
and prints the phase margin. It exits non-zero when the netlist does not hold exactly one of
each device on vout, when the simulation fails or prints no figure, or when VOUT at the
operating point lies outside 1.16 to 1.24 V.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "lomita_rail"
BROKEN = "lomita_rail_broken"
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error"
                    r"|transient op failed|unable to find definition|unknown model type|no such command",
                    re.I | re.M)


class LoopError(RuntimeError):
    pass


def break_loop(text):
    """Return the netlist text with subcircuit lomita_rail copied as lomita_rail_broken, whose
    divider head (the one rhigh with a terminal on vout, and Cff: the one cap_cmim from vout to
    a net of the divider) sits on a new last port, sense."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{CELL}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise LoopError(f"expected one .subckt {CELL}, found {len(starts)}")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)]
    if not ends:
        raise LoopError(f".subckt {CELL} has no .ends")
    end = ends[0]
    body = lines[start + 1:end]
    header = lines[start].split()
    if "vout" not in header[2:] or "sense" in header[2:]:
        raise LoopError(f".subckt {CELL} ports {' '.join(header[2:])}: need vout and no sense")
    devices = [(index, line.split()) for index, line in enumerate(body)]
    devices = [(index, fields) for index, fields in devices
               if len(fields) >= 4 and fields[0].upper().startswith("X")]
    # the divider's inner nets: every terminal of an rhigh but the rails (the extraction need not
    # name fb)
    divider = {node for _, fields in devices if "rhigh" in fields[1:] for node in fields[1:3]}
    divider -= {"vin", "vout", "vss"}
    resistors = [index for index, fields in devices if "rhigh" in fields[1:] and "vout" in fields[1:3]]
    # Cff: the one MIM from vout to a divider net other than vout
    capacitors = [index for index, fields in devices
                  if "cap_cmim" in fields[1:] and "vout" in fields[1:3]
                  and any(node != "vout" and node in divider for node in fields[1:3])]
    if len(resistors) != 1 or len(capacitors) != 1:
        raise LoopError(f"expected one rhigh on vout and one cap_cmim from vout to a divider net, found "
                        f"{len(resistors)} and {len(capacitors)}")
    for index in resistors + capacitors:
        fields = body[index].split()
        fields[1:3] = ["sense" if node == "vout" else node for node in fields[1:3]]
        body[index] = " ".join(fields)
    copy = [" ".join([header[0], BROKEN] + header[2:] + ["sense"])] + body + [f".ends {BROKEN}"]
    return "\n".join(lines + copy) + "\n"


def echoed(text, name):
    """The number of the last line 'name = number' of a log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise LoopError(f"the simulation printed no {name}")
    try:
        value = float(found[-1])
    except ValueError as error:
        raise LoopError(f"{name} = {found[-1]} is not a number") from error
    if not math.isfinite(value):
        raise LoopError(f"{name} = {found[-1]} is not finite")
    return value


def check_operating_point(vout):
    """A loop gain read about a VOUT away from regulation (a dead or runaway loop) is no figure."""
    if not 1.16 <= vout <= 1.24:
        raise LoopError(f"VOUT at the operating point is {vout:.4g} V, outside 1.16 to 1.24 V")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        iload = float(os.environ["SIGNOFF_ILOAD"])
    except (KeyError, OSError, ValueError) as error:
        print(f"macro_loop: {error}", file=sys.stderr)
        return 1
    try:
        (folder / "macro.spice").write_text(break_loop(netlist))
        (folder / "header.spice").write_text(header + f".param vdd={vdd:.6g} iload={iload:.6g}\n")
        deck = folder / "macro_loop.sp"
        deck.write_text((ROOT / "bench" / "macro_loop.sp").read_text())
        log = folder / "macro_loop.log"
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
        text = log.read_text()
        failed = FAILED.search(text)
        if status != 0 or failed:
            raise LoopError(f"ngspice {'exit ' + str(status) if status else failed.group(0).strip()} (see {log})")
        figures = {name: echoed(text, name) for name in ("vout_op_v", "pm_deg", "ugf_hz")}
        check_operating_point(figures["vout_op_v"])
    except LoopError as error:
        print(f"macro_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
