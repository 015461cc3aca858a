#!/usr/bin/env python3
import math
import resource
import sys

import numpy as np

import measure
import spice
import tuning
from spice import BenchError

OSCILLATOR = spice.ANALOG / "dorilo_osc.spice"

TARGET_HZ = 4.0e9
FINE_CODE = 512
SUPPLY_STEP_MV = 5.0
MAP_BANDS = 3

# RUN
# Every run has the same step, since the step biases the frequency, and counts the same
# number of whole periods from the first rising crossing after START_S.
MAX_STEP_S = 4e-12  # 60 steps a cycle at 4.2 GHz
MIN_STEPS_PER_CYCLE = 50
# Each run starts from the operating point (see deck). Held at the band's own levels, f is within
# 0.001% of its value 15 ns later and the pushing within 0.00002% per mV from 1 ns on (tt 25 C,
# ss 125 C, ff -40 C). The map runs start from the levels of the run before and may be 0.006% off,
# which only picks the band, so the three runs that give the pushing are all held at the band's own.
START_S = 1.0e-9
CYCLES = 16
WINDOW_S = 7.0e-9  # 16 periods and a guard down to 2.5 GHz, for the first band of the map
SETTLED_SPREAD = 1e-4  # the two halves of the window agree within this share of f
MIN_SWING_V = 0.05


# FIGURES

def whole_periods(time, swing, start, cycles=CYCLES):
    """Frequency in Hz over cycles whole periods from the first rising zero crossing after start.

    The halves of the window must agree within SETTLED_SPREAD, or the tank is still settling.
    """
    time, swing = measure._waveform(time, swing)
    if cycles < 2 or cycles % 2:
        raise ValueError(f"the window needs an even number of cycles, not {cycles!r}")
    after = time >= start
    if not after.any() or float(np.max(np.abs(swing[after]))) < MIN_SWING_V:
        raise ValueError("no oscillation after the start")
    edges = measure.crossings(time, swing, 0.0, 1)
    edges = edges[edges >= start]
    if edges.size < cycles + 1:
        raise ValueError(f"{max(edges.size - 1, 0)} whole periods after {start:g} s, {cycles} needed")
    edges = edges[:cycles + 1]
    half = cycles // 2
    first = half / (edges[half] - edges[0])
    second = half / (edges[-1] - edges[half])
    if abs(second - first) > SETTLED_SPREAD * second:
        raise ValueError(f"frequency still moving: {first / 1e9:.5f} then {second / 1e9:.5f} GHz")
    return cycles / (edges[-1] - edges[0])


def pushing(low_hz, middle_hz, high_hz, step_mv=SUPPLY_STEP_MV):
    """(low side, high side, larger magnitude of the two, signed) in percent of f per mV."""
    values = []
    for name, value in (("low", low_hz), ("middle", middle_hz), ("high", high_hz)):
        if value is None or isinstance(value, bool):
            raise ValueError(f"the {name} frequency is missing")
        number = float(value)
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"the {name} frequency is not a positive number: {value!r}")
        values.append(number)
    if not step_mv > 0:
        raise ValueError(f"the supply step must be positive, not {step_mv!r}")
    low_hz, middle_hz, high_hz = values
    low_side = 100.0 * (middle_hz - low_hz) / middle_hz / step_mv
    high_side = 100.0 * (high_hz - middle_hz) / middle_hz / step_mv
    larger = low_side if abs(low_side) >= abs(high_side) else high_side
    return low_side, high_side, larger


def next_band(measured, target_hz=TARGET_HZ, res_scale=1.0, cap_scale=1.0):
    """The band to map next, from {band: Hz at the fine code}: 1/f is linear in the band code.

    With one band measured the slope comes from the band plan; with more, from the two
    measured bands nearest the target.
    """
    if not measured:
        mid = 0.5 * (1 + tuning.GUESS_SPAN)
        return min(range(tuning.BANDS), key=lambda band: abs(
            math.log(mid * 1e9 * tuning.planned(band, res_scale, cap_scale) / target_hz)))
    if len(measured) == 1:
        (known, hertz), = measured.items()
        scale = hertz / (1e9 * tuning.planned(known, res_scale, cap_scale))
        return min(range(tuning.BANDS), key=lambda band: abs(
            math.log(scale * 1e9 * tuning.planned(band, res_scale, cap_scale) / target_hz)))
    first, second = sorted(measured, key=lambda band: abs(math.log(measured[band] / target_hz)))[:2]
    slope = (1 / measured[second] - 1 / measured[first]) / (second - first)
    if slope <= 0:
        raise ValueError(f"bands {first} and {second} do not fall in frequency with the band code")
    band = first + (1 / target_hz - 1 / measured[first]) / slope
    return int(min(max(round(band), 0), tuning.BANDS - 1))


def nearest_band(measured, target_hz=TARGET_HZ):
    if not measured:
        raise ValueError("no band was measured")
    return min(sorted(measured), key=lambda band: abs(math.log(measured[band] / target_hz)))


# DECK

def deck(band, offset_mv, settings, stop, data, options=tuning.OPERATING_POINT_TRIES[0][0], shift=0.0):
    bits = " ".join(f"band{k}" for k in range(6))
    fine = " ".join(f"fine{k}" for k in range(10))
    lines = [f"dorilo_osc free run, band {band}, fine {FINE_CODE}, vdd {offset_mv:+g} mV",
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {OSCILLATOR}"]
    if not settings["vdd_defined"]:
        lines.append(f".param vdd={settings['vdd']}")
    lines += ["",
              "* SUPPLY AND CODES",
              "* Only the oscillator's supply pin moves. The codes and osc_en come from the logic,",
              "* which has its own supply, so they stay at the corner's vdd.",
              "vvss vss 0 0",
              f"vdd vdd vss {{vdd+{offset_mv / 1000:.6g}}}",
              "ven osc_en vss {vdd}"]
    lines += [f"vband{k} band{k} vss {'{vdd}' if band >> k & 1 else 0}" for k in range(6)]
    lines += [f"vfine{k} fine{k} vss {'{vdd}' if FINE_CODE >> k & 1 else 0}" for k in range(10)]
    lines += [f"vgrid start_grid vss pwl({tuning.start_grid()})",
              "",
              "* OSCILLATOR",
              f"xosc a_p a_n b_p b_n {bits} {fine} osc_en vdd vss dorilo_osc",
              ""]
    lines += tuning.loads(settings["present"])
    lines += tuning.control_wires()
    kick, common_a, common_b = settings.get("held", (tuning.KICK_V, tuning.COMMON_V, tuning.COMMON_V))
    lines += ["",
              "* START",
              "* from the operating point with the tank held as in the tuning bench, at the swing and",
              "* common modes of the run before",
              tuning.kick_line(kick, common_a + shift, common_b + shift),
              *tuning.held_trims(settings["present"]),
              f".options method=trap abstol={tuning.ABSTOL:g} vntol={tuning.VNTOL:g} {options}",
              f".tran {MAX_STEP_S:.4e} {stop:.6e} 0 {MAX_STEP_S:.4e}"]
    lines += tuning.control_block(data, "swing common_a common_b")
    return "\n".join(lines) + "\n"


def data_name(band, offset_mv, kind="map"):
    return f"supply_{kind}_band{band:02d}_{'m' if offset_mv < 0 else 'p'}{abs(offset_mv):g}mv.dat"


# RUNS

def free_run(band, offset_mv, settings, kind="map"):
    """Frequency in Hz of band at FINE_CODE with the supply moved by offset_mv.

    The run starts from settings["held"] and leaves there the swing and common modes it settled at.
    """
    name = data_name(band, offset_mv, kind)
    path = settings["folder"] / name.replace(".dat", ".sp")
    tag = f"band {band} at vdd {offset_mv:+g} mV"
    start = START_S
    stop = start + WINDOW_S
    try:
        tuning.run_from_operating_point(path, lambda options, shift, guided: deck(band, offset_mv, settings, stop, name,
                                                                                  options, shift),
                                        stop, lambda text: print(text, file=sys.stderr, flush=True))
        time, (swing, common_a, common_b) = measure.read_wrdata(settings["folder"] / name, 3)
        hertz = whole_periods(time, swing, start)
    except (BenchError, ValueError) as error:
        raise BenchError(f"{tag}: {error}") from None
    steps = 1 / (MAX_STEP_S * hertz)
    if steps < MIN_STEPS_PER_CYCLE:
        raise BenchError(f"{tag}: {hertz / 1e9:.4f} GHz leaves {steps:.0f} steps a cycle, "
                         f"fewer than {MIN_STEPS_PER_CYCLE}")
    after = time >= start
    settings["held"] = (float(np.max(np.abs(swing[after]))),
                        tuning.window_mean(time, common_a, start, time[-1]),
                        tuning.window_mean(time, common_b, start, time[-1]))
    print(f"{tag}: {hertz / 1e9:.5f} GHz", file=sys.stderr, flush=True)
    return hertz


def main():
    values = spice.environment()
    folder = values["dir"]
    spice.write_spiceinit(folder)
    netlist_text = values["netlist"].read_text()
    settings = {"header": values["header"], "netlist": values["netlist"], "folder": folder, "vdd": values["vdd"],
                "vdd_defined": spice.header_defines_vdd(values["header"].read_text()),
                "present": set(spice.subcircuits(netlist_text)) & set(tuning.NEXT_STAGES)}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # band map at the corner's supply
        measured = {}
        held = {}
        band = next_band(measured, TARGET_HZ, values["res_scale"], values["cap_scale"])
        while len(measured) < MAP_BANDS and band not in measured:
            measured[band] = free_run(band, 0.0, settings)
            held[band] = settings["held"]
            band = next_band(measured, TARGET_HZ, values["res_scale"], values["cap_scale"])
        band = nearest_band(measured)

        # the corner's supply and the supply moved both ways, each run held at the band's levels
        runs = {}
        for offset in (-SUPPLY_STEP_MV, 0.0, SUPPLY_STEP_MV):
            settings["held"] = held[band]
            runs[offset] = free_run(band, offset, settings, "held")
        low, middle, high = runs[-SUPPLY_STEP_MV], runs[0.0], runs[SUPPLY_STEP_MV]
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")

    low_side, high_side, larger = pushing(low, middle, high)
    print(f"band = {band}")
    print(f"fine = {FINE_CODE}")
    print(f"f_ghz = {middle / 1e9:.5f}")
    print(f"f_low_ghz = {low / 1e9:.5f}")
    print(f"f_high_ghz = {high / 1e9:.5f}")
    print(f"pushing_low_pct_per_mv = {low_side:.4f}")
    print(f"pushing_high_pct_per_mv = {high_side:.4f}")
    print(f"pushing_pct_per_mv = {larger:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
