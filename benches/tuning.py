#!/usr/bin/env python3
import argparse
import csv
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

import measure
import spice
from spice import BenchError

OSCILLATOR = spice.ANALOG / "dorilo_osc.spice"

BANDS = 64
FINE_TOP = 1023
TARGET_LOW_GHZ = 3.0
TARGET_HIGH_GHZ = 4.5

WINDOW_CYCLES = 2
STEPS_PER_CYCLE = 50
# The two halves of a window (one cycle each) agree within this share of f. At 125 C the start
# leaves a tail with a time constant near 0.3 ns, which a 0.1% test let through as 0.03 to 0.05%.
SETTLED_SPREAD = 0.0002
AMPLITUDE_SPREAD = 0.02  # and within this share of the peak swing
MIN_SWING_V = 0.05  # differential peak on node A
KICK_V = 0.3  # differential start on node A for the first band; later bands start at the swing measured
COMMON_V = 0.23  # common mode of nodes A and B for the first band; later bands start at the levels measured
# Each run starts from the operating point with the tank held near its own swing (see deck). From
# the swing and common modes measured in the band before, f is within 0.02% of its settled value
# in every window that starts 0.75 ns after the start or later (ss, tt and ff at -40 and 125 C,
# bands 0 to 63, both fine codes). From the guesses above the first band needs up to 1.8 ns
# (band 63, ss 125 C), since vreg then starts up to 0.2 mV off and recovers over about 3 ns.
START_TIME = 0.6e-9
FIRST_START_TIME = 2.0e-9
START_CYCLES = 1
RELEASE_EDGE = 25e-12
ABSTOL = 1e-10
VNTOL = 1e-5
MAX_PATIENCE = 4
# Gmin stepping from the first Newton iterate gave a singular-matrix warning in about 1% of the
# operating points (bias core and DAC inverters at -40 C), and so did the plain Newton start in
# about 4%, never both for the same deck; a run whose operating point warns is run again with the
# next options, and the last also moves the held common mode by 1 mV. Each entry is (options,
# shift of the held common modes in V, whether the nodesets of the run before guide Newton).
OPERATING_POINT_TRIES = (("noopiter itl1=500", 0.0, False), ("itl1=500", 0.0, False),
                         ("noopiter itl1=500", 1e-3, False))
# Gmin stepping took about 900 Newton iterations, a third of a band's run. Started from the
# operating point of the band before at the same fine code, with each bank plate taken from the
# last band whose bit there had the same state, plain Newton took 6 (ss -40 C, band 8).
GUIDED_TRY = ("itl1=500", 0.0, True)
PLATE = re.compile(r"^xosc\.xbank_[ab]\.x[pn](\d)$")
# The out_buffer load switches its inner nodes by 0.5 V in 2 to 3 ps at ff -40 C. Steps of 6.5 ps
# and more crossed a whole edge, Newton diverged in the chain (BSIM-CMG has no voltage limiting),
# and the step collapsed to nothing; 4 ps keeps each edge to at least one intermediate point.
MAX_STEP = 4e-12
GUARD_CYCLES = 1  # a window of N cycles needs N + 1 crossings, so up to one cycle more
# Breakpoints every few ps hold the first steps short. From the operating point, full-length steps
# stopped ngspice with "timestep too small" on the bias enable line 9 to 14 ps into the run (ff -40 C,
# bands 29 and 63), and from a zero start on the bias line.
START_GRID = 4e-12
START_GRID_END = 120e-12

# Guesses for the first end band only: the band plan at tt (1.8 to 7.0 GHz) moved by 1/RC.
# Every later window comes from the bands measured at this condition.
PLAN_LOW_GHZ = 1.8
PLAN_HIGH_GHZ = 7.0
GUESS_MARGIN = 0.7
FAR_MARGIN = 0.9  # estimated from bands more than two codes away
NEAR_MARGIN = 0.97
GUESS_SPAN = 1.25  # f at fine 1023 over f at fine 0, before any band is measured

NEXT_STAGES = ("inj_switch", "sampler", "out_buffer")

# FREQUENCY AGAINST SWING
# One more run per condition, in the band that holds the target at the middle of its fine span:
# the inj_switch holds node A shorted through the operating point and a short hold, then a small kick
# starts the tank and the half cycles of its growth give the frequency against the swing.
AM_PM_TARGET_GHZ = {"ss": 4.5}
AM_PM_TARGET_DEFAULT_GHZ = 4.0
AM_PM_FRACTIONS = (0.3, 0.6)
# The operating point already holds the bias and vreg settled: a hold of 0.1 ns gave the same
# figures as one of 1.2 ns in the fourth digit (ss 125 C band 6 fine 800, tt -40 C band 14 fine 512).
AM_PM_HOLD_S = 0.1e-9
AM_PM_KICK_A = 20e-6
AM_PM_KICK_S = 15e-12
AM_PM_CYCLES = 24  # after the kick: growth within about 5 cycles, then a settled tail


class Unsettled(ValueError):
    """No settled window of WINDOW_CYCLES periods in a phase; ghz is the frequency seen, if any,
    and moving tells a phase still settling from one that was too short for its cycles."""

    def __init__(self, message, ghz=None, moving=False):
        super().__init__(message)
        self.ghz = ghz
        self.moving = moving


# BAND TABLE FIGURES

def _frequency(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool):
        raise ValueError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} is not a positive frequency: {value!r}")
    return number


def check_table(table):
    """Return {band: (f at fine 0, f at fine 1023)} after checking every entry."""
    if not table:
        raise ValueError("the band table is empty")
    checked = {}
    for band, pair in table.items():
        if not isinstance(band, int) or isinstance(band, bool) or not 0 <= band < BANDS:
            raise ValueError(f"band {band!r} is not a band number")
        try:
            low, high = pair
        except (TypeError, ValueError):
            raise ValueError(f"band {band} needs two frequencies, got {pair!r}") from None
        low = _frequency(f"band {band} at fine 0", low)
        high = _frequency(f"band {band} at fine {FINE_TOP}", high)
        if not high > low:
            raise ValueError(f"band {band} does not rise with the fine code: {low:g} to {high:g} GHz")
        checked[band] = (low, high)
    return checked


def tuning_range(table):
    table = check_table(table)
    return (min(low for low, _ in table.values()),
            max(high for _, high in table.values()))


def least_overlap(table, window=(TARGET_LOW_GHZ, TARGET_HIGH_GHZ)):
    """Least overlap in percent of the narrower fine span, over neighbours in frequency reaching into window."""
    table = check_table(table)
    if len(table) < 2:
        raise ValueError("overlap needs at least two bands")
    ranges = sorted(table.values(), key=lambda pair: (pair[0] + pair[1]) / 2)
    shares = []
    for lower, upper in zip(ranges, ranges[1:]):
        if min(lower[0], upper[0]) > window[1] or max(lower[1], upper[1]) < window[0]:
            continue
        span = min(lower[1] - lower[0], upper[1] - upper[0])
        shares.append(100.0 * (lower[1] - upper[0]) / span)
    if not shares:
        raise ValueError(f"no pair of adjacent bands reaches into {window[0]:g} to {window[1]:g} GHz")
    return min(shares)


def span_pct(low, high):
    """Fine span as a percentage of the band's centre frequency."""
    return 200.0 * (high - low) / (high + low)


def band_figures(table, need_overlap=True):
    """Range, least overlap and fine spans; without need_overlap a table that has no pair in the
    output range gives an overlap of None."""
    low, high = tuning_range(table)
    spans = {band: span_pct(*pair) for band, pair in check_table(table).items()}
    try:
        overlap = least_overlap(table)
    except ValueError:
        if need_overlap:
            raise
        overlap = None
    return {"low_ghz": low, "high_ghz": high, "overlap_pct": overlap,
            "span_min_pct": min(spans.values()), "spans": spans}


def rail_figures(rails, vdd):
    """Lowest and highest mean rail voltage over every band and code, and the headroom left above the highest."""
    if not rails:
        raise ValueError("no rail voltages")
    values = [_volts("rail voltage", value) for value in rails]
    vdd = _volts("vdd", vdd)
    highest = max(values)
    if highest >= vdd:
        raise ValueError(f"a rail sits at {highest:.4f} V, at or above vdd {vdd:.4f} V")
    return {"rail_min_v": min(values), "rail_max_v": highest, "headroom_mv": 1000.0 * (vdd - highest)}


def _volts(name, value):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{name} is missing or not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} is not a positive voltage: {value!r}")
    return number


# WAVEFORM FIGURES

def window_mean(time, value, start, stop):
    """Time average of a sampled waveform over start..stop, trapezoidal."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (stop - start))


def phase_figures(time, swing, rails, start, stop, cycles=WINDOW_CYCLES, commons=()):
    """Frequency in GHz, differential peak, mean rail voltages and mean commons over the last cycles periods in start..stop.

    The window ends at the last rising zero crossing of swing before stop. Its two halves must give
    the same frequency within SETTLED_SPREAD and the same peak within AMPLITUDE_SPREAD, otherwise
    Unsettled is raised with the later half's frequency, so that a longer run can be timed from it.
    """
    edges = measure.crossings(time, swing, 0.0, 1)
    time = np.asarray(time, dtype=float)
    swing = np.asarray(swing, dtype=float)
    # the stop time comes back from ngspice rounded in its last digits
    if time[-1] < stop <= time[-1] * (1 + 1e-9):
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")
    if cycles < 2 or cycles % 2:
        raise ValueError(f"the window needs an even number of cycles, not {cycles!r}")
    rails = [np.asarray(rail, dtype=float) for rail in rails]
    commons = [np.asarray(common, dtype=float) for common in commons]
    for rail in rails + commons:
        if rail.shape != time.shape or not np.all(np.isfinite(rail)):
            raise ValueError(f"a rail record has {rail.size} points or a non-finite one, where time has {time.size}")

    inside = (time >= start) & (time <= stop)
    peak = float(np.max(np.abs(swing[inside]))) if inside.any() else 0.0
    if peak < MIN_SWING_V:
        raise ValueError(f"no oscillation: peak {1000 * peak:.1f} mV differential")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise ValueError(f"no oscillation: {edges.size} rising crossings with a peak of {1000 * peak:.1f} mV")
    seen = (edges.size - 1) / (edges[-1] - edges[0]) / 1e9
    if edges.size < cycles + 1:
        raise Unsettled(f"{edges.size - 1} cycles where {cycles} are needed", seen)

    edges = edges[-(cycles + 1):]
    half = cycles // 2
    first = half / (edges[half] - edges[0]) / 1e9
    second = half / (edges[-1] - edges[half]) / 1e9
    if abs(second - first) > SETTLED_SPREAD * second:
        raise Unsettled(f"frequency still moving: {first:.4f} then {second:.4f} GHz", second, moving=True)
    peaks = [float(np.max(np.abs(swing[(time >= begin) & (time <= end)])))
             for begin, end in ((edges[0], edges[half]), (edges[half], edges[-1]))]
    if abs(peaks[1] - peaks[0]) > AMPLITUDE_SPREAD * peaks[1]:
        raise Unsettled(f"amplitude still moving: {1000 * peaks[0]:.1f} then {1000 * peaks[1]:.1f} mV", second,
                        moving=True)
    return {"ghz": cycles / (edges[-1] - edges[0]) / 1e9,
            "peak_v": max(peaks),
            "rails_v": [window_mean(time, rail, edges[0], edges[-1]) for rail in rails],
            "commons_v": [window_mean(time, common, edges[0], edges[-1]) for common in commons]}


# DECKS

def schedule(low_ghz, high_ghz, margin, patience=(1, 1), start_times=(START_TIME, START_TIME)):
    """Times of one band's two runs, at fine 0 and fine 1023, from its estimated frequencies (GHz) there.

    Each run waits its start time and START_CYCLES (times its factor in patience) from the operating
    point, then holds the window and GUARD_CYCLES more at its estimate lowered by margin. Both runs
    take steps of a STEPS_PER_CYCLE-th of the period at fine 1023, with that estimate raised by
    margin, so that both ends of a band are read at the same step.
    """
    if not 0 < margin <= 1 or not 0 < low_ghz < high_ghz or min(patience) < 1 or min(start_times) < 0:
        raise ValueError(f"no timing from {low_ghz!r} to {high_ghz!r} GHz with margin {margin!r}")
    cycles = WINDOW_CYCLES + GUARD_CYCLES
    times = {"max_step": min(MAX_STEP, margin / (high_ghz * 1e9 * STEPS_PER_CYCLE))}
    for name, ghz, factor, start_time in (("low", low_ghz, patience[0], start_times[0]),
                                           ("high", high_ghz, patience[1], start_times[1])):
        start = factor * (start_time + START_CYCLES / (ghz * 1e9))
        stop = start + cycles / (margin * ghz * 1e9)
        # ngspice can abort with "timestep too small" when a breakpoint sits on the step grid,
        # so the stop time is moved off it.
        times[f"{name}_from"] = start
        times[f"{name}_stop"] = round(stop * 1e12) * 1e-12 + 0.37e-12
    return times


def rail_nets(oscillator_text, netlist_text):
    """Nets that supply the gyrator: those on the rail port of every gm_cell instance in dorilo_osc."""
    cells = spice.subcircuits(netlist_text)
    if "gm_cell" not in cells:
        raise BenchError("the netlist has no gm_cell, whose rail port the bench reads")
    if "rail" not in cells["gm_cell"]:
        raise BenchError(f"gm_cell has no port named rail (ports: {' '.join(cells['gm_cell'])})")
    index = cells["gm_cell"].index("rail")
    inside = False
    nets = []
    for line in spice.joined_lines(oscillator_text):
        fields = spice.strip_comment(line).split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "dorilo_osc"
        elif fields[0].lower().startswith(".ends"):
            inside = False
        elif inside and fields[0][0] in "xX":
            positional = [field for field in fields if "=" not in field]
            if positional[-1].lower() == "gm_cell" and len(positional) == len(cells["gm_cell"]) + 2:
                net = positional[1 + index].lower()
                if net not in nets:
                    nets.append(net)
    if not nets:
        raise BenchError("dorilo_osc has no gm_cell instance, so the bench finds no rail net to read")
    return nets


def loads(present, pulse="0"):
    # A missing next stage is replaced by capacitors; all three missing give 1.5 fF on each node of A and 0.5 fF on each node of B.
    lines = ["* NEXT STAGES"]
    local = []
    if "inj_switch" in present:
        lines += [f"vpulse inj_pulse vss {pulse}",
                  "xinj a_p a_n inj_pulse vss inj_switch"]
        local += ["inj_pulse"]
    else:
        lines += ["cinj_a_p a_p vss {0.7f*cap_scale}",
                  "cinj_a_n a_n vss {0.7f*cap_scale}"]
    if "sampler" in present:
        lines += ["vstrobe strobe vss 0",
                  "vtrim trim_mid vss {vdd}",
                  "xsampler_a strobe a_p a_n vss vss vss trim_mid pd_early vdd vss sampler",
                  "xsampler_b strobe b_p b_n vss vss vss trim_mid pd_polarity vdd vss sampler"]
        local += ["strobe", "trim_mid", "pd_early", "pd_polarity"]
    else:
        lines += ["csampler_a_p a_p vss {0.3f*cap_scale}",
                  "csampler_a_n a_n vss {0.3f*cap_scale}",
                  "csampler_b_p b_p vss {0.5f*cap_scale}",
                  "csampler_b_n b_n vss {0.5f*cap_scale}"]
    if "out_buffer" in present:
        lines += ["xbuffer a_p a_n clk_out vdd vss out_buffer",
                  "cdivider clk_out vss {1f*cap_scale}"]
        local += ["clk_out"]
    else:
        lines += ["cbuffer_a_p a_p vss {0.5f*cap_scale}",
                  "cbuffer_a_n a_n vss {0.5f*cap_scale}"]
    lines.append("* WIRE LOADS")
    for net in ["a_p", "a_n", "b_p", "b_n"] + local:
        lines.append(f"Cw_{net} {net} vss {{wire_ff*cap_scale*1e-15}}")
    return lines


def start_grid():
    count = int(round(START_GRID_END / START_GRID))
    return " ".join(f"{k * START_GRID + 0.37e-12:.4e} 0" for k in range(count + 1))


def held_trims(present):
    """.ic lines that hold the samplers' trim plates at 0 V through the operating point.

    With the trim switches off the plates float, and without the hold the operating point failed at
    -40 C with every solver setting tried.
    """
    if "sampler" not in present:
        return []
    plates = " ".join(f"v(xsampler_{side}.trim{bit})=0" for side in "ab" for bit in range(4))
    return [f".ic {plates}"]


def kick_line(kick_v, common_a=COMMON_V, common_b=COMMON_V):
    """.ic line for the tank: node A at kick_v differential around common_a, node B balanced at common_b."""
    return (f".ic v(a_p)={common_a + kick_v / 2:.4g} v(a_n)={common_a - kick_v / 2:.4g}"
            f" v(b_p)={common_b:.4g} v(b_n)={common_b:.4g}")


OPERATING_POINT_TROUBLE = re.compile(r"singular matrix|gmin stepping failed|source stepping failed|transient op failed",
                                     re.IGNORECASE)


def run_from_operating_point(path, text_for, stop, log=None, tries=OPERATING_POINT_TRIES):
    """Write the deck that text_for(options, shift, guided) gives and run it; returns (log text, CPU seconds).

    A run whose operating point warned or failed is written and run again with the next entry of
    tries (see OPERATING_POINT_TRIES).
    """
    cpu = 0.0
    for attempt, (options, shift, guided) in enumerate(tries):
        path.write_text(text_for(options, shift, guided))
        try:
            text, seconds = spice.run(path, stop)
            return text, cpu + seconds
        except BenchError as error:
            cpu += error.cpu_s
            before = path.with_suffix(".log").read_text(errors="replace").split("Initial Transient Solution")[0]
            if attempt == len(tries) - 1 or not OPERATING_POINT_TROUBLE.search(before):
                error.cpu_s = cpu
                raise
            if log:
                log(f"{path.name}: operating point: {error}; run again with {tries[attempt + 1][0]}")


def operating_point(log_text):
    """{node: V} of the subcircuit nodes in the initial transient solution that ngspice prints."""
    if "Initial Transient Solution" not in log_text:
        return {}
    lines = log_text.split("Initial Transient Solution", 1)[1].splitlines()
    header = [index for index, line in enumerate(lines[:8]) if line.split() == ["Node", "Voltage"]]
    if not header:
        return {}
    nodes = {}
    # the table starts after the header line and its underline
    for line in lines[header[0] + 2:]:
        fields = line.split()
        if not fields:
            if nodes:
                break
            continue
        if len(fields) != 2:
            break
        try:
            volts = float(fields[1])
        except ValueError:
            break
        if "." in fields[0] and "#" not in fields[0] and math.isfinite(volts):
            nodes[fields[0].lower()] = volts
    return nodes


def keep_guess(settings, band, code, nodes):
    """Remember a run's operating point as the starting guess of the next run at code."""
    guess = settings.setdefault("guesses", {}).setdefault(code, {"nodes": {}, "plates": {}})
    for node, volts in nodes.items():
        plate = PLATE.match(node)
        if plate:
            guess["plates"][node, band >> int(plate.group(1)) & 1] = volts
        else:
            guess["nodes"][node] = volts


def nodeset_lines(settings, band, code):
    """.nodeset lines from the guess kept at code, with the bank plates of this band's bit states."""
    guess = settings.get("guesses", {}).get(code)
    if not guess:
        return []
    values = dict(guess["nodes"])
    for (node, state), volts in guess["plates"].items():
        if band >> int(PLATE.match(node).group(1)) & 1 == state:
            values[node] = volts
    pairs = [f"v({node})={volts:.6g}" for node, volts in sorted(values.items())]
    return [".nodeset " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]


def data_name(band, code):
    return f"tuning_band_{band:02d}_fine{code}.dat"


def control_wires():
    """Wire loads on osc_en and the code lines."""
    wire = "{wire_ff*cap_scale*1e-15}"
    return ([f"Cw_osc_en osc_en vss {wire}"] + [f"Cw_band{k} band{k} vss {wire}" for k in range(6)]
            + [f"Cw_fine{k} fine{k} vss {wire}" for k in range(10)])


def control_block(data, vectors="swing"):
    """The .control block: run, write the tank swing (and vectors) to data, print the end time."""
    return ["",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            "run",
            "let swing = v(a_p) - v(a_n)",
            "let common_a = (v(a_p) + v(a_n)) / 2",
            "let common_b = (v(b_p) + v(b_n)) / 2",
            f"wrdata {data} {vectors}",
            "let end_time = time[length(time) - 1]",
            "print end_time",
            ".endc",
            ".end"]


def deck(band, code, times, settings, options=OPERATING_POINT_TRIES[0][0], shift=0.0, guided=False):
    bits = " ".join(f"band{k}" for k in range(6))
    fine = " ".join(f"fine{k}" for k in range(10))
    lines = [f"dorilo_osc tuning, band {band}, fine {code}",
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {settings['oscillator']}"]
    if not settings["vdd_defined"]:
        lines.append(f".param vdd={settings['vdd']}")

    lines += ["",
              "* SUPPLY AND CODES",
              "* Every code and control line is driven straight from a source. Through 1 kOhm into a",
              "* few fF of gate these nodes had sub-ps time constants, on which ngspice stopped with",
              "* \"timestep too small\" in the first picoseconds of the run.",
              "vvss vss 0 0",
              "vdd vdd vss {vdd}",
              "ven osc_en vss {vdd}"]
    lines += [f"vband{k} band{k} vss {'{vdd}' if band >> k & 1 else 0}" for k in range(6)]
    lines += [f"vfine{k} fine{k} vss {'{vdd}' if code >> k & 1 else 0}" for k in range(10)]
    lines += [f"vgrid start_grid vss pwl({start_grid()})"]

    lines += ["",
              "* OSCILLATOR",
              f"xosc a_p a_n b_p b_n {bits} {fine} osc_en vdd vss dorilo_osc",
              ""]
    lines += loads(settings["present"])
    lines += control_wires()

    kick, common_a, common_b = settings.get("held", {}).get(code, (KICK_V, COMMON_V, COMMON_V))
    stop = times["low_stop" if code == 0 else "high_stop"]
    rails = " ".join(f"v(xosc.{net})" for net in settings["rails"])
    lines += ["",
              "* START",
              "* The run starts from the operating point with osc_en high, so the bias and vreg are",
              "* settled at time zero; from a zero start with osc_en rising vreg needed 11 to 16 ns.",
              "* Through the operating point node A is held apart by the swing and node B balanced, each",
              "* at its common mode, a point of the settled cycle, and both are let go at time zero.",
              "* Held at the levels measured in the band before, the tank draws about its settled rail",
              "* current, so vreg moves by less than 0.05 mV after time zero; from the guesses of the",
              "* first band it moved by up to 0.2 mV.",
              kick_line(kick, common_a + shift, common_b + shift),
              *held_trims(settings["present"]),
              *(nodeset_lines(settings, band, code) if guided else []),
              "* An absolute current tolerance of 100 pA, against the default 1 pA, halves the Newton",
              "* iterations a step and moves no frequency in the fifth digit; the rail and tank currents",
              "* are tens of microamperes. The idle fine DAC cells sit about 1 uV above vss, and with the",
              "* default 1 uV voltage tolerance Newton failed on the bias line at fine 0 until ngspice",
              "* stopped with \"timestep too small\"; 10 uV removed those aborts.",
              f".options method=trap abstol={ABSTOL:g} vntol={VNTOL:g} {options}",
              f".tran {times['max_step']:.4e} {stop:.6e} 0 {times['max_step']:.4e}"]
    lines += control_block(data_name(band, code), f"swing common_a common_b {rails}")
    return "\n".join(lines) + "\n"


def am_pm_data_name():
    return "am_pm.dat"


def am_pm_deck(band, fine, ghz, settings, options=OPERATING_POINT_TRIES[0][0]):
    """Free run of one band and fine code from a small kick, after the tank is held still."""
    step = 1.0 / (ghz * 1e9 * STEPS_PER_CYCLE)
    kick_at = AM_PM_HOLD_S + 30e-12
    stop = round((kick_at + AM_PM_CYCLES / (ghz * 1e9)) * 1e12) * 1e-12 + 0.37e-12
    bits = " ".join(f"band{k}" for k in range(6))
    fines = " ".join(f"fine{k}" for k in range(10))
    lines = [f"dorilo_osc frequency against swing, band {band}, fine {fine}",
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {settings['oscillator']}"]
    if not settings["vdd_defined"]:
        lines.append(f".param vdd={settings['vdd']}")
    lines += ["",
              "* SUPPLY AND CODES",
              "vvss vss 0 0",
              "vdd vdd vss {vdd}",
              "ven osc_en vss {vdd}"]
    lines += [f"vband{k} band{k} vss {'{vdd}' if band >> k & 1 else 0}" for k in range(6)]
    lines += [f"vfine{k} fine{k} vss {'{vdd}' if fine >> k & 1 else 0}" for k in range(10)]
    lines += [f"vgrid start_grid vss pwl({start_grid()})",
              "",
              "* OSCILLATOR",
              f"xosc a_p a_n b_p b_n {bits} {fines} osc_en vdd vss dorilo_osc",
              ""]
    hold = f"pwl(0 {{vdd}} {AM_PM_HOLD_S:.4e} {{vdd}} {AM_PM_HOLD_S + RELEASE_EDGE:.4e} 0)"
    lines += loads(settings["present"], hold)
    lines += control_wires()
    lines += ["",
              "* START",
              f"ikick a_n a_p pulse(0 {AM_PM_KICK_A:g} {kick_at:.4e} 5p 5p {AM_PM_KICK_S:.3g} 1)",
              *held_trims(settings["present"]),
              f".options method=trap abstol={ABSTOL:g} vntol={VNTOL:g} {options}",
              f".tran {step:.4e} {stop:.6e} 0 {step:.4e}"]
    lines += control_block(am_pm_data_name())
    return "\n".join(lines) + "\n", kick_at, stop


def am_pm_code(table, ghz):
    """(band, fine) that holds ghz nearest the middle of its fine span, fine linear in f, or None."""
    table = check_table(table)
    holding = [band for band, (low, high) in table.items() if low <= ghz <= high]
    if not holding:
        return None
    band = min(holding, key=lambda band: abs(ghz - sum(table[band]) / 2) / (table[band][1] - table[band][0]))
    low, high = table[band]
    return band, int(round(FINE_TOP * (ghz - low) / (high - low)))


def run_am_pm(band, fine, ghz, settings):
    """Settled frequency (GHz), settled swing (V) and {fraction: shift in %} of one band and fine code."""
    _, kick_at, stop = am_pm_deck(band, fine, ghz, settings)
    path = settings["folder"] / "am_pm.sp"
    try:
        _, cpu = run_from_operating_point(path, lambda options, shift, guided: am_pm_deck(band, fine, ghz, settings, options)[0],
                                          stop, settings.get("log"))
        time, (swing,) = measure.read_wrdata(settings["folder"] / am_pm_data_name(), 1)
        settled_hz, settled_v, shifts = measure.swing_frequency(time, swing, kick_at, AM_PM_FRACTIONS)
    except (BenchError, ValueError) as error:
        raise BenchError(f"frequency against swing, band {band}, fine {fine}: {error}") from None
    return settled_hz / 1e9, settled_v, shifts, cpu


# BAND ESTIMATES
# Both banks switch together, so f = gm / C follows 1 / (C0 + k * band): 1/f is linear in the band
# code. A band is estimated from the two nearest measured bands, so that a run of bands measured
# in order extrapolates from its last two.

def estimate(table, band):
    """(f at fine 0, f at fine 1023) in GHz for band from the measured bands, or None with fewer than two
    or where the two nearest extrapolate to no frequency (a band plan that is not monotonic)."""
    if band in table:
        return table[band]
    if len(table) < 2:
        return None
    first, second = sorted(sorted(table), key=lambda other: abs(other - band))[:2]
    outside = not min(first, second) < band < max(first, second)
    pair = []
    for end in range(2):
        inverse_first, inverse_second = 1.0 / table[first][end], 1.0 / table[second][end]
        slope = (inverse_second - inverse_first) / (second - first)
        inverse = inverse_first + slope * (band - first)
        if inverse <= 0:
            return None
        # a pair whose slope differs from the end bands' by more than twice, or in sign, lies on a
        # fold of the plan, and does not extrapolate (the sound plans stay within 0.9 to 1.4 of it)
        if outside and 0 in table and BANDS - 1 in table:
            whole = (1.0 / table[BANDS - 1][end] - 1.0 / table[0][end]) / (BANDS - 1)
            if whole == 0 or not 0.5 <= slope / whole <= 2.0:
                return None
        pair.append(1.0 / inverse)
    return tuple(pair)


def planned(band, res_scale, cap_scale):
    """f at fine 0 in the band plan, 1/f linear in the band code, moved by 1/RC."""
    inverse = 1.0 / PLAN_HIGH_GHZ + (1.0 / PLAN_LOW_GHZ - 1.0 / PLAN_HIGH_GHZ) * band / (BANDS - 1)
    return 1.0 / inverse / (res_scale * cap_scale)


def guess(table, band, res_scale, cap_scale):
    """(f at fine 0, f at fine 1023, margin) that time a band's run."""
    estimated = estimate(table, band)
    if estimated is not None:
        near = min(abs(other - band) for other in table)
        return estimated[0], estimated[1], NEAR_MARGIN if near <= 2 else FAR_MARGIN
    low = planned(band, res_scale, cap_scale)
    if not table:
        return low, GUESS_SPAN * low, GUESS_MARGIN
    known = min(sorted(table), key=lambda other: abs(other - band))
    measured_low, measured_high = table[known]
    low *= measured_low / planned(known, res_scale, cap_scale)
    return low, low * measured_high / measured_low, GUESS_MARGIN


# BAND SELECTION
# The lowest and highest frequencies come from the end bands, since the band code moves the
# frequency monotonically, and the overlap only from bands that reach into the output range.
# So the bench measures both end bands, then the run of bands estimated to reach into the output
# range, and widens that run one band at a time until a measured band lies wholly above the range
# and another wholly below it.

def first_bands(table, res_scale=1.0, cap_scale=1.0):
    """The inner bands whose estimated range reaches into the output range, with one more on each side."""
    reaching = []
    nearest = None
    for band in range(1, BANDS - 1):
        low, high, _ = guess(table, band, res_scale, cap_scale)
        if low <= TARGET_HIGH_GHZ and high >= TARGET_LOW_GHZ:
            reaching.append(band)
        distance = max(low - TARGET_HIGH_GHZ, TARGET_LOW_GHZ - high)
        if nearest is None or distance < nearest[0]:
            nearest = (distance, band)
    if not reaching:
        reaching = [nearest[1]]
    return list(range(max(1, reaching[0] - 1), min(BANDS - 2, reaching[-1] + 1) + 1))


def more_bands(table):
    """The next bands to measure, or none once the measured run brackets the output range."""
    inner = sorted(band for band in table if 0 < band < BANDS - 1)
    if not inner:
        return []
    first, last = inner[0], inner[-1]
    if any(band not in table for band in range(first, last + 1)):
        raise ValueError(f"the measured bands {first} to {last} have a gap")
    extra = []
    if table[first][0] <= TARGET_HIGH_GHZ and first > 1:
        extra.append(first - 1)
    if table[last][1] >= TARGET_LOW_GHZ and last < BANDS - 2:
        extra.append(last + 1)
    return extra


# RUNS

def run_band(band, low_ghz, high_ghz, margin, settings, patience=(1, 1)):
    """Two transients, at fine 0 and fine 1023; returns (figures at 0, at 1023, CPU s).

    A window that misses the settled cycles raises Unsettled, with the fine code in code; a band
    that does not oscillate, or a run that fails, raises BenchError.
    """
    held = settings.get("held", {})
    times = schedule(low_ghz, high_ghz, margin, patience,
                     tuple(START_TIME if code in held else FIRST_START_TIME for code in (0, FINE_TOP)))
    results = []
    cpu = 0.0
    for code, start, stop in ((0, times["low_from"], times["low_stop"]),
                              (FINE_TOP, times["high_from"], times["high_stop"])):
        path = settings["folder"] / f"tuning_band_{band:02d}_fine{code}.sp"
        tries = ((GUIDED_TRY,) if code in settings.get("guesses", {}) else ()) + OPERATING_POINT_TRIES
        try:
            text, seconds = run_from_operating_point(
                path, lambda options, shift, guided: deck(band, code, times, settings, options, shift, guided), stop,
                settings.get("log"), tries)
            cpu += seconds
            keep_guess(settings, band, code, operating_point(text))
            time, vectors = measure.read_wrdata(settings["folder"] / data_name(band, code),
                                                3 + len(settings["rails"]))
        except (BenchError, ValueError) as error:
            raise BenchError(f"band {band} at fine {code}: {error}") from None
        try:
            results.append(phase_figures(time, vectors[0], vectors[3:], start, stop, commons=vectors[1:3]))
        except Unsettled as error:
            error.args = (f"band {band} at fine {code}: {error}",)
            error.code = code
            raise
        except ValueError as error:
            raise BenchError(f"band {band} at fine {code}: {error}") from None
    return results[0], results[1], cpu


def measure_band(band, table, settings, log):
    """Figures of one band, timed from the bands measured before it.

    A window that missed the settled cycles is run once more, timed from the frequency it saw
    and waiting twice as long, and the later bands then wait as long too (settings["patience"]);
    a run whose steps came out too long for the band's frequency is run once more at its
    measured frequencies. Later bands start from the swing and common modes measured at each fine
    code (settings["held"]).
    """
    low, high, margin = guess(table, band, settings["res_scale"], settings["cap_scale"])
    patience = settings.get("patience", (1, 1))
    try:
        fine_low, fine_high, cpu = run_band(band, low, high, margin, settings, patience)
    except Unsettled as error:
        log(f"{error}; run again")
        phase = 0 if error.code == 0 else 1
        if error.ghz is not None:
            if phase == 0:
                low = error.ghz
            else:
                high = error.ghz
            high = max(high, 1.05 * low)
        margin *= 0.9
        patience = tuple(min(2 * factor, MAX_PATIENCE) if index == phase else factor
                         for index, factor in enumerate(patience))
        try:
            fine_low, fine_high, cpu = run_band(band, low, high, margin, settings, patience)
        except Unsettled as again:
            raise BenchError(str(again)) from None
        # a condition that settles slowly does so in every band, so the later bands wait as long
        if error.moving:
            settings["patience"] = patience

    # a guess far below the band leaves too few steps a cycle, so the band is run again at its measure
    steps = 1.0 / (schedule(low, high, margin)["max_step"] * fine_high["ghz"] * 1e9)
    if steps < 0.9 * STEPS_PER_CYCLE:
        log(f"band {band}: {steps:.0f} steps a cycle at fine {FINE_TOP}; run again")
        try:
            fine_low, fine_high, cpu = run_band(band, fine_low["ghz"], fine_high["ghz"], NEAR_MARGIN, settings,
                                                patience)
        except Unsettled as again:
            raise BenchError(str(again)) from None
    settings["held"] = {code: (figures["peak_v"], *figures["commons_v"])
                        for code, figures in ((0, fine_low), (FINE_TOP, fine_high))}
    rails = fine_low["rails_v"] + fine_high["rails_v"]
    log(f"band {band:2d}: {fine_low['ghz']:.4f} to {fine_high['ghz']:.4f} GHz, "
        f"peak {fine_low['peak_v']:.3f} and {fine_high['peak_v']:.3f} V, "
        f"rails {min(rails):.3f} to {max(rails):.3f} V, {cpu:.1f} s")
    return fine_low, fine_high


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bands", type=int, nargs="*", default=[],
                        help="measure these bands only (default: the end bands and the bands around the output range)")
    parser.add_argument("--oscillator", type=Path, default=OSCILLATOR, help="dorilo_osc netlist to include")
    arguments = parser.parse_args()
    for band in arguments.bands:
        if not 0 <= band < BANDS:
            raise BenchError(f"band {band} is not a band number")

    values = spice.environment()
    folder = values["dir"]
    spice.write_spiceinit(folder)
    netlist_text = values["netlist"].read_text()
    oscillator = arguments.oscillator.resolve()
    settings = {
        "header": values["header"],
        "netlist": values["netlist"],
        "oscillator": oscillator,
        "folder": folder,
        "present": set(spice.subcircuits(netlist_text)) & set(NEXT_STAGES),
        "rails": rail_nets(oscillator.read_text(), netlist_text),
        "res_scale": values["res_scale"],
        "cap_scale": values["cap_scale"],
        "vdd_defined": spice.header_defines_vdd(values["header"].read_text()),
        "vdd": values["vdd"],
    }

    def log(text):
        print(text, file=sys.stderr, flush=True)

    settings["log"] = log

    table = {}
    rails = {}
    failures = {}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def measure_some(bands):
        for band in bands:
            try:
                low, high = measure_band(band, table, settings, log)
            except BenchError as error:
                log(str(error))
                failures[band] = str(error)
                continue
            table[band] = (low["ghz"], high["ghz"])
            rails[band] = low["rails_v"] + high["rails_v"]

    # A failed band stops the widening but not the bands already planned, so that one run
    # shows every band that fails.
    if arguments.bands:
        measure_some(sorted(set(arguments.bands)))
    else:
        measure_some([BANDS - 1, 0])
        if table:
            measure_some(first_bands(table, settings["res_scale"], settings["cap_scale"]))
        while table and not failures:
            todo = more_bands(table)
            if not todo:
                break
            measure_some(todo)

    # A chosen set of bands may not hold the target; the whole plan must.
    swing = None
    target = AM_PM_TARGET_GHZ.get(values["corner"], AM_PM_TARGET_DEFAULT_GHZ)
    code = am_pm_code(table, target) if table and not failures else None
    if code is not None:
        swing = run_am_pm(*code, target, settings)
        log(f"frequency against swing: band {code[0]}, fine {code[1]}, {swing[0]:.4f} GHz, "
            f"{1000 * swing[1]:.1f} mV single-ended, {swing[3]:.1f} s")
    elif table and not failures:
        if not arguments.bands:
            raise BenchError(f"no measured band holds {target:g} GHz for the frequency against swing")
        log(f"no measured band holds {target:g} GHz: no frequency against swing")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        rail_names = [f"{net}_fine{code}_v" for code in (0, FINE_TOP) for net in settings["rails"]]
        writer.writerow(["band", "f_fine0_ghz", f"f_fine{FINE_TOP}_ghz", *rail_names])
        for band in sorted(table):
            writer.writerow([band, f"{table[band][0]:.5f}", f"{table[band][1]:.5f}",
                             *(f"{value:.4f}" for value in rails[band])])

    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    if failures:
        raise BenchError("the bench gives no figures: " + "; ".join(reason for _, reason in sorted(failures.items())))
    if not table:
        raise BenchError("no band was measured")

    # chosen bands give an overlap only as a run of neighbouring codes
    contiguous = sorted(table) == list(range(min(table), max(table) + 1))
    figures = band_figures(table, need_overlap=not arguments.bands)
    if arguments.bands and not contiguous:
        figures["overlap_pct"] = None
    supply = rail_figures([value for values in rails.values() for value in values], settings["vdd"])
    print(f"low_ghz = {figures['low_ghz']:.4f}")
    print(f"high_ghz = {figures['high_ghz']:.4f}")
    if figures["overlap_pct"] is not None:
        print(f"overlap_pct = {figures['overlap_pct']:.2f}")
    print(f"rail_min_v = {supply['rail_min_v']:.4f}")
    print(f"rail_max_v = {supply['rail_max_v']:.4f}")
    print(f"headroom_mv = {supply['headroom_mv']:.1f}")
    for band, span in sorted(figures["spans"].items()):
        print(f"span_pct_band{band:02d} = {span:.3f}")
    print(f"span_min_pct = {figures['span_min_pct']:.3f}")
    if swing is not None:
        settled_ghz, settled_v, shifts, _ = swing
        print(f"am_pm_ghz = {settled_ghz:.4f}")
        print(f"am_pm_swing_mv = {1000 * settled_v:.1f}")
        for fraction, shift in sorted(shifts.items()):
            print(f"am_pm_{round(100 * fraction)}_pct = {shift:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
