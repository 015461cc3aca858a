#!/usr/bin/env python3
"""Place a leaf cell's SPICE subcircuit as an xschem schematic and symbol.

The schematic it writes is the cell's source from then on: the generator only
saves typing coordinates. Devices go on a grid with a net label on each pin,
so the drawing has no wires, and each size keeps its reason beside it.
"""
import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("vdd", "vss")
GRID_X, GRID_Y = 260, 140
COLUMNS = 6
DEVICE = re.compile(r"^(N\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_lvt)\s+l=21n\s+nfin=(\d+)\s*$", re.I)
PASSIVE = re.compile(r"^([RC]\w*)\s+(\S+)\s+(\S+)\s+\{([0-9.]+[a-z]*)\*(res|cap)_scale\}\s*$", re.I)
WIRE = re.compile(r"^(Cw_\w+)\s+(\S+)\s+vss\s+\{wire_ff\*cap_scale\*1e-15\}\s*$", re.I)
PIN_OFFSETS = {"fet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
               "two": {"p": (0, -30), "m": (0, 30)}}


class DraftError(ValueError):
    pass


def read_draft(text):
    """The subcircuit's name, ports, and elements in order, with group labels."""
    head, elements, label = None, [], None
    for number, raw in enumerate(text.splitlines(), 1):
        line, _, why = raw.partition(" $ ")
        line, why = line.strip(), why.strip()
        if not line:
            continue
        if line.startswith("*"):
            label = line.lstrip("* ").strip()
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            if head:
                raise DraftError(f"line {number}: a second .subckt")
            words = line.split()
            head = (words[1], words[2:])
            continue
        if lower.startswith(".ends"):
            break
        if head is None:
            raise DraftError(f"line {number}: element before .subckt")
        if match := WIRE.match(line):
            elements.append({"kind": "wire", "name": match[1], "nets": {"p": match[2], "m": "vss"}, "label": None})
        elif match := DEVICE.match(line):
            name, drain, gate, source, bulk, model, fins = match.groups()
            if not why:
                raise DraftError(f"line {number}: {name} has no reason for its size")
            elements.append({"kind": model.lower(), "name": name, "fins": fins, "why": why, "label": label,
                             "nets": {"d": drain, "g": gate, "s": source, "b": bulk}})
        elif match := PASSIVE.match(line):
            name, plus, minus, value, scale = match.groups()
            if not why:
                raise DraftError(f"line {number}: {name} has no reason for its value")
            elements.append({"kind": "res" if scale.lower() == "res" else "cap", "name": name, "value": value,
                             "why": why, "label": label, "nets": {"p": plus, "m": minus}})
        else:
            raise DraftError(f"line {number}: not a form a leaf cell may use: {line}")
        label = None
    if head is None:
        raise DraftError("no .subckt")
    return head[0], head[1], elements


def check_wire_loads(ports, elements):
    """Every local net carries exactly one wire load, and no port does."""
    local = {net for element in elements if element["kind"] != "wire" for net in element["nets"].values()}
    local -= {*ports, *SUPPLIES}
    loaded = [element["nets"]["p"] for element in elements if element["kind"] == "wire"]
    problems = [f"{net} has no wire load" for net in sorted(local - set(loaded))]
    problems += [f"{net} has {loaded.count(net)} wire loads" for net in sorted(set(loaded)) if loaded.count(net) > 1]
    problems += [f"port {net} carries a wire load" for net in sorted(set(loaded) & {*ports, *SUPPLIES})]
    return problems


def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"').replace("{", "(").replace("}", ")") + '"'


def port_direction(net, elements):
    if net in SUPPLIES:
        return "iopin"
    gates_only = all(element["nets"].get("g") == net or net not in element["nets"].values()
                     for element in elements if element["kind"] in ("nmos_lvt", "pmos_lvt"))
    return "ipin" if gates_only else "opin"


def schematic(name, ports, elements, source):
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{name} (first placed by tools/xschem_cell.py; edit here)}} -60 -200 0 0 0.3 0.3 {{}}"]
    for index, port in enumerate(ports):
        kind = port_direction(port, elements)
        lines.append(f"C {{{kind}.sym}} -120 {index * 30} 0 0 {{name=p{index + 1} lab={port}}}")
    labels = 0
    for index, element in enumerate(elements):
        x, y = (index % COLUMNS) * GRID_X, (index // COLUMNS) * GRID_Y
        if element["label"]:
            lines.append(f"T {{{element['label']}}} {x - 20} {y - 60} 0 0 0.25 0.25 {{layer=4}}")
        if element["kind"] in ("nmos_lvt", "pmos_lvt"):
            symbol = "asap7/nfet_lvt.sym" if element["kind"] == "nmos_lvt" else "asap7/pfet_lvt.sym"
            attributes = f"name={element['name']} l=21n nfin={element['fins']} why={quoted(element['why'])}"
            offsets = PIN_OFFSETS["fet"]
        elif element["kind"] == "wire":
            symbol, attributes, offsets = "asap7/wire_load.sym", f"name={element['name']}", PIN_OFFSETS["two"]
        else:
            symbol = f"asap7/{element['kind']}.sym"
            attributes = f"name={element['name']} value={element['value']} why={quoted(element['why'])}"
            offsets = PIN_OFFSETS["two"]
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, (dx, dy) in offsets.items():
            labels += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{labels} lab={element['nets'][pin]}}}")
    return "\n".join(lines) + "\n"


def symbol(name, ports, elements):
    left = [port for port in ports if port_direction(port, elements) == "ipin"]
    right = [port for port in ports if port not in left]
    height = 20 * max(len(left), len(right), 1) + 20
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}", "V {}", "S {}", "E {}",
             f"P 4 5 -60 -20 60 -20 60 {height} -60 {height} -60 -20 {{}}",
             f"T {{@symname}} -40 -40 0 0 0.3 0.3 {{}}", "T {@name} -40 -60 0 0 0.2 0.2 {}"]
    # pins are written in the subcircuit's port order, which sets the netlist's order
    for port in ports:
        on_left = port in left
        row = (left if on_left else right).index(port)
        x, y = (-80 if on_left else 80), row * 20
        direction = "in" if on_left else "inout"
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"L 4 {x} {y} {-60 if on_left else 60} {y} {{}}")
        lines.append(f"T {{{port}}} {-55 if on_left else 55} {y - 6} 0 {0 if on_left else 1} 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("draft", type=Path)
    parser.add_argument("--out", type=Path, default=Path("analog/cells"))
    arguments = parser.parse_args()
    try:
        name, ports, elements = read_draft(arguments.draft.read_text())
    except (OSError, DraftError) as error:
        sys.exit(f"{arguments.draft}: {error}")
    if problems := check_wire_loads(ports, elements):
        sys.exit(f"{arguments.draft}: " + "; ".join(problems))
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / f"{name}.sch").write_text(schematic(name, ports, elements, arguments.draft.name))
    (arguments.out / f"{name}.sym").write_text(symbol(name, ports, elements))
    print(f"{name}: {len(elements)} elements, {len(ports)} ports")


if __name__ == "__main__":
    main()
