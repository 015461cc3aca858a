#!/usr/bin/env python3
"""Copy kit standard cells out of the ASAP7 transistor netlist for ngspice.

The kit writes its devices with M, and the OSDI BSIM-CMG model needs them as N.
Each cell's PM_ helper subcircuits come along.
"""
import argparse
import os
import re
import sys
from pathlib import Path

KIT_NETLIST = Path(os.path.expandvars("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp"))


def subcircuits(text):
    text = re.sub(r"\n\+", " ", text)
    text = re.sub(r"(?m)\s\$\S.*$", "", text)
    return {part.split(None, 1)[0].lower(): ".subckt " + part.split("\n.ends", 1)[0] + "\n.ends\n"
            for part in re.split(r"(?i)\n\.subckt\s", "\n" + text)[1:]}


def cell_text(name, found):
    key = name.lower()
    if key not in found:
        raise KeyError(f"{name} is not in {KIT_NETLIST}")
    body = found[key]
    helpers = sorted({match.lower() for match in re.findall(r"(?m)^x\S*\s.*\s(PM_\S+)\s*$", body)})
    parts = [found[helper] for helper in helpers] + [body]
    devices = re.sub(r"(?m)^M(\w+)", r"NM\1", "".join(parts))
    return re.sub(r"(?im)^(NM\S+ .*?) W=\S+", r"\1", devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    found = subcircuits(KIT_NETLIST.read_text())
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        try:
            text = cell_text(name, found)
        except KeyError as error:
            sys.exit(f"kit_cell: {error}")
        (arguments.out / f"{name}.spice").write_text(f"* {name}, copied by tools/kit_cell.py, devices renamed M to N\n" + text)


if __name__ == "__main__":
    main()
