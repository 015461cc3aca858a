#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import spice
from spice import BenchError

DECK = Path(__file__).with_name("reband.sp")
STOP_S = 26e-9
FIGURES = ("f_before_ghz", "f_after_ghz", "f_next_ghz", "f_settled_ghz", "reband_error_pct",
           "next_pulse_error_pct")

# CASES
# At ff the deck needs a 2 ps step: at 4 ps ngspice stopped 9 ps into the start with
# "timestep too small".
CORNERS = {
    "ss": {"models": "7nm_SS.pm", "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2, "temp": 125, "step": "4p"},
    "ff": {"models": "7nm_FF.pm", "vdd": 0.735, "res_scale": 0.8, "cap_scale": 0.8, "temp": -40, "step": "2p"},
}
CASES = {
    "ss_8_7": ("ss", 8, 7, 567),  # bit 3 off, bits 0 to 2 on
    "ff_32_31": ("ff", 32, 31, 512),  # bit 5 off, bits 0 to 4 on
    "ff_48_47": ("ff", 48, 47, 512),  # bit 4 off, bits 0 to 3 on
}


def replace_line(text, start, new):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    if len(found) != 1:
        raise BenchError(f"{DECK.name} has {len(found)} lines starting {start!r}, one expected")
    lines[found[0]] = new
    return "\n".join(lines) + "\n"


def case_deck(name):
    corner, band_from, band_to, fine = CASES[name]
    setting = CORNERS[corner]
    text = DECK.read_text()
    lines = text.splitlines()
    lines[0] = f"{lines[0].split(',')[0]}, band {band_from} to {band_to} at {corner} {setting['temp']} C"
    text = "\n".join(lines) + "\n"
    text = replace_line(text, ".include /opt/pdk/asap7/models/ngspice/",
                        f".include {spice.PDK_ROOT / 'asap7/models/ngspice' / setting['models']}")
    for folder in ("build/netlist/", "analog/"):
        text = "\n".join(f".include {spice.ROOT / line.split()[1]}" if line.startswith(f".include {folder}") else line
                         for line in text.splitlines()) + "\n"
    text = replace_line(text, ".param vdd=", f".param vdd={setting['vdd']} res_scale={setting['res_scale']} "
                                             f"cap_scale={setting['cap_scale']} wire_ff=0.15")
    text = replace_line(text, ".param band_from=", f".param band_from={band_from} band_to={band_to} fine={fine} change=8n")
    text = replace_line(text, ".temp ", f".temp {setting['temp']}")
    text = replace_line(text, ".tran ", f".tran {setting['step']} 26.00037n 0 {setting['step']}")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("cases", nargs="*", help="cases to run (default: every one): " + ", ".join(CASES))
    arguments = parser.parse_args()
    unknown = [name for name in arguments.cases if name not in CASES]
    if unknown:
        raise BenchError("unknown case " + ", ".join(unknown))
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    for name in arguments.cases or CASES:
        deck = folder / f"reband_{name}.sp"
        deck.write_text(case_deck(name))
        text, cpu = spice.run(deck, STOP_S)
        values = spice.measures(text, FIGURES)
        print(f"{name}: " + " ".join(f"{figure} = {values[figure]:.4f}" for figure in FIGURES) + f" cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"reband: {error}", file=sys.stderr)
        sys.exit(1)
