#!/usr/bin/env python3
import argparse
import csv
import math
import resource
import sys
from pathlib import Path

import numpy as np

import measure
import spice
from spice import BenchError

# OPERATING POINT
REFERENCE_HZ = 250e6
RATIO = 18
TARGET_HZ = REFERENCE_HZ * RATIO
GATE_PERIOD = 4
WIDTH_CODE = (0, 1)  # (w0, w1): code 10, the one the logic drives

# STIMULUS
REFERENCE_EDGE_S = 30e-12
REFERENCE_OHMS = 200
CONTROL_EDGE_S = 20e-12
CONTROL_DELAY_S = 100.37e-12  # logic outputs change about this long after a reference edge, off the step grid
KIT_INVERTER = "INVx1_ASAP7_75t_L"
SAMPLER_TRIM_MID = 8
STEP_S = 2e-12
# ngspice can stop with "timestep too small" when the stop time sits on the step grid
OFF_GRID_S = 0.37e-12

# START
# Every run starts from the operating point with osc_en high, so the bias and vreg start settled,
# and the tank is held apart by its .ic until t = 0. With the tank released 220 mV apart the
# frequency came within 0.012% of its value 8 ns later by 3.5 ns, and within 0.002% by 5.5 ns, while
# vreg moved by 0.16 mV (ss, band 6, fine 0, cells of commit af7c61e).
START_S = 3.5e-9
TANK_START_V = (0.41, 0.19)
FIRST_EDGE_S = START_S + 1.1e-9  # splits the first free window
# An evaluating sampler loads the tank, so the strobes slow it for a moment at every reference edge.
# Free-running frequencies are taken over whole reference periods with the reference running, and
# the settling check compares stretches clear of the edges.
STROBE_CLEAR_S = (50e-12, 600e-12)
# The regulator's operating point needed up to 500 iterations in its own bench.
START_OPTIONS = "itl1=500 rshunt=1e10"
# A run whose gmin stepping fails while source stepping still finds the operating point is repeated
# with 100 MOhm on every node and source stepping alone, and the runs after it start so.
RETRY_START_OPTIONS = "itl1=500 rshunt=1e8 gminsteps=0"

# FREE-RUNNING MAP
MAP_CODES = (0, 512, 1023)
# After a step of half the fine range vreg dips by 0.1 mV and recovers over about 6 ns, and f came
# within 0.012% of its settled value 4.5 ns after the step and within 0.005% after 5.5 ns (ss, band 6,
# fine 0 to 512 and 512 to 1023, cells of commit af7c61e).
MAP_SETTLE_S = 4.5e-9
SETTLED_SPREAD = 3e-4  # stretches of a window must agree this closely
MAP_BANDS_MAX = 4
BAND_FIRST = {"tt": 12, "ss": 4, "ff": 30}  # guesses at 4.5 GHz; tt and ss held it in their maps on vreg
BAND_STEP = 0.035  # rough relative step of one band, to aim the next map
BAND_MAX = 63

# CORRECTION CURVE
# Single pulses a few nanoseconds apart. The first sets the tank's phase, and each later one is
# placed for a target phase error, assuming the last pulse left the tank CURVE_RESET_DEG ahead.
# Each sweep runs out to the polarity flip and is followed by a small error, because a pulse near
# the flip leaves little swing and the next error lands anywhere.
CURVE_TARGETS_DEG = (-10, -30, -50, -65, -80, -95, -110, 5, 20, 40, 60, 75, 90, 105, 120)
REACH_MAX_DEG = 90.0
CURVE_RESET_DEG = 10.0
CURVE_INTERVAL_S = 3.0e-9
CURVE_HIGH_S = 1.2e-9
# The tank's phase before each pulse is fitted just before it. The phase after a pulse is fitted
# just before the next one, where the swing and frequency have settled again, and is carried back
# to the release with the free period.
FIT_BEFORE_S = 1.0e-9
FIT_MARGIN_S = 20e-12
RESIDUAL_BEFORE_S = 2e-12  # V_A left by the switches is read this long before the release
# A sweep whose tank is left far from CURVE_RESET_DEG, after a flip or a strong correction, misplaces
# the pulses that follow it. Where that leaves a gap wider than CURVE_GAP_DEG between unflipped
# points, a second run fills it. Its first pulse is the first run's, and each later one is placed
# from the phase that the pulse before leaves, read off the first run's curve. Every pulse inside a
# gap is followed by one aimed at FILL_RESET_DEG, where the curve is known, so that a wrong estimate
# inside the gap does not carry on to the next.
CURVE_GAP_DEG = 30.0
FILL_SPACING_DEG = 12.0
FILL_RESET_DEG = 0.0
FILL_TARGETS_MAX = 6
# The first pulse lands wherever the free-running tank happens to be. One near the polarity flip
# leaves little swing, and every later pulse of the sweep is then misplaced (at ss with the release
# two inverters after the strobe's tap, the first pulse came at -89.6 degrees and the sweep never
# reached a positive error). A first pulse further than FIRST_TOLERANCE_DEG from FILL_RESET_DEG
# repeats the sweep with every edge moved so that the first error lands there; the tank is free
# running up to the first pulse, so the move places it.
FIRST_TOLERANCE_DEG = 30.0

# LOCKED RUNS
# A run holds lock when the tank's phase half a reference period after each edge repeats within
# HOLD_REPEAT_DEG, one pattern period apart, over CHECK_CYCLES after SETTLE_CYCLES, and its slope
# over the last SLOPE_CYCLES of them stays under HOLD_SLOPE_DEG a cycle. A slip moves the phase by
# 180 degrees, and a tank that is not held drifts.
SETTLE_CYCLES = 8
CHECK_CYCLES = 16
HOLD_REPEAT_DEG = 3.0
SLOPE_CYCLES = 8
HOLD_SLOPE_DEG = 0.3
# The locked runs are timed by their longest step. With steps of 4 ps against 2.5 ps the run took 150
# CPU s against 240, and the trapezoidal rule's own phase lag slowed the tank by 0.06% at fine 384, as
# it does in the run's free window that the detuning is read from: the detuning moved from -0.946 to
# -1.003% and the run's repeat from 1.53 to 3.82 degrees, ringing about the same settled phase to
# within half a degree (ss, band 4, cells of commit f1172c1); at +0.77% both held with no repeat error.
LOCK_STEP_S = 4e-12
SKIP_SLOT = 1  # gated pattern: the first skipped pulse follows the first injected one
BRACKET_PCT = 0.05  # first step from the predicted edge, and the widest bracket kept
LOCK_RUNS_MAX = 5  # a side

# EDGE GUESS
# With a pulse every period the search starts where the correction curve, iterated, stops holding by
# the same judgement. Near the low edge a late tank rings about its settled phase, because the late
# side of the curve removes about two degrees for each degree of error, so the largest correction
# alone overstates that side.
GUESS_STARTS_DEG = (-40.0, -20.0, 0.0, 20.0, 40.0)  # first errors, about the no-work point
GUESS_STEP_PCT = 0.01
GUESS_MAX_PCT = 5.0


# PHASE FITS

def rising_fit(crossings, start, stop, least=4):
    """Period and a crossing time from the rising crossings inside start..stop (least squares)."""
    crossings = np.asarray(crossings, dtype=float)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < least:
        raise ValueError(f"only {inside.size} rising crossings between {start:.4g} and {stop:.4g} s, {least} needed")
    count = np.arange(inside.size)
    period, first = np.polyfit(count, inside, 1)
    if period <= 0:
        raise ValueError("the crossings do not advance")
    return period, first


def phase_at(period, crossing, time):
    """Phase in degrees (-180..180) of a tank whose rising crossings are crossing + k period, at time."""
    return float(measure.wrap(360.0 * (time - crossing) / period))


def correction(before_deg, after_deg):
    """Phase removed by one pulse, from the tank's phase at the release before and after it."""
    return float(measure.wrap(before_deg - after_deg))


def fold(angle_deg):
    """Angle folded into -90..90, the period of the correction."""
    return float((angle_deg + 90.0) % 180.0 - 90.0)


def curve_peaks(errors, corrections):
    """Largest correction of each sign that keeps the polarity: (positive, negative as a magnitude).

    A pulse that leaves the tank more than 90 degrees from the release has flipped its polarity, a
    slip of half a cycle, so those points do not count.
    """
    errors = np.asarray(errors, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if errors.size == 0 or errors.size != corrections.size:
        raise ValueError("the correction curve is empty or its columns differ in length")
    if not np.all(np.isfinite(corrections)) or not np.all(np.isfinite(errors)):
        raise ValueError("the correction curve holds a non-finite value")
    folded = np.array([fold(error) for error in errors])
    kept = np.abs(measure.wrap(folded - corrections)) <= 90.0
    positive = corrections[kept & (corrections > 0)]
    negative = corrections[kept & (corrections < 0)]
    if positive.size == 0 or negative.size == 0:
        raise ValueError("the correction curve does not reach both signs")
    return float(positive.max()), float(-negative.min())


def no_work_phase(errors, corrections):
    """Phase error in degrees at which a pulse corrects nothing, from the sign change nearest zero error."""
    order = np.argsort([fold(error) for error in errors])
    errors = np.array([fold(errors[index]) for index in order])
    corrections = np.asarray(corrections, dtype=float)[order]
    changes = [index for index in range(errors.size - 1)
               if corrections[index] <= 0 < corrections[index + 1]]
    if not changes:
        raise ValueError("the correction never changes sign from negative to positive")
    index = min(changes, key=lambda index: abs(errors[index] + errors[index + 1]))
    low, high = corrections[index], corrections[index + 1]
    return float(errors[index] + (errors[index + 1] - errors[index]) * -low / (high - low))


def predicted_edge_pct(peak_deg, reach_deg, skip=True):
    """Detuning in percent that the curve holds on one side.

    With every pulse a pulse must remove one period of drift. With one pulse skipped in GATE_PERIOD
    the pulses share GATE_PERIOD periods of drift, so each removes GATE_PERIOD / (GATE_PERIOD - 1)
    periods, and the pulse after the skip must still see less error than reach_deg, the furthest
    error from the no-work point that the curve corrects without flipping the polarity.
    """
    if peak_deg <= 0 or reach_deg <= 0:
        raise ValueError("the peak correction and the reach must be positive")
    if not skip:
        return 100.0 * min(peak_deg, reach_deg) / (360.0 * RATIO)
    periods = GATE_PERIOD / (GATE_PERIOD - 1)
    return 100.0 * min(peak_deg / periods, reach_deg / 2) / (360.0 * RATIO)


def reach(errors, corrections, no_work_deg):
    """Furthest error on each side of the no-work point up to the first flip: (above, below), in degrees.

    The curve repeats every 180 degrees, so the walk may pass the end of the folded axis. A curve
    whose points never flip on one side is given REACH_MAX_DEG there.
    """
    folded = np.array([fold(error) for error in errors])
    corrections = np.asarray(corrections, dtype=float)
    if folded.size < 2 or folded.size != corrections.size:
        raise ValueError("the correction curve needs at least two points")
    kept = np.abs(measure.wrap(folded - corrections)) <= 90.0
    order = np.argsort(folded)
    points = [(folded[index] + shift, kept[index]) for shift in (-180.0, 0.0, 180.0) for index in order]
    above = [error for error, _ in points if error > no_work_deg]
    below = [error for error, _ in points if error < no_work_deg][::-1]
    result = []
    for side in (above, below):
        furthest = None
        for error in side:
            if not dict(points)[error] or abs(error - no_work_deg) >= 180.0:
                break
            furthest = error
        if furthest is None:
            raise ValueError("the correction curve flips next to the no-work point")
        result.append(min(abs(furthest - no_work_deg), REACH_MAX_DEG))
    return tuple(result)


def kept_curve(errors, corrections):
    """Folded errors and corrections of the unflipped points, in order of error."""
    folded = np.array([fold(error) for error in errors])
    corrections = np.asarray(corrections, dtype=float)
    if folded.size != corrections.size:
        raise ValueError("the correction curve's columns differ in length")
    kept = np.abs(measure.wrap(folded - corrections)) <= 90.0
    order = np.argsort(folded[kept])
    return folded[kept][order], corrections[kept][order]


def iterated_edge_pct(errors, corrections, no_work_deg, side):
    """Largest detuning in percent on one side (+1 high, -1 low) that the iterated curve holds.

    Each period the error grows by one period of drift and the pulse removes the correction
    interpolated between the curve's unflipped points. A detuning holds when, from every first error
    in GUESS_STARTS_DEG, the errors pass the locked runs' check; an error outside the sampled points
    is lost. The first detuning that fails ends the walk.
    """
    points, removed = kept_curve(errors, corrections)
    if points.size < 3:
        raise ValueError("the correction curve keeps fewer than three points")

    def held(drift):
        for start in GUESS_STARTS_DEG:
            error = no_work_deg + start
            errors = []
            for _ in range(SETTLE_CYCLES + CHECK_CYCLES):
                if not points[0] <= error <= points[-1]:
                    return False
                error += drift - float(np.interp(error, points, removed))
                errors.append(error)
            if not holds(*hold_figures(errors, 1)):
                return False
        return True

    edge = 0.0
    while edge + GUESS_STEP_PCT <= GUESS_MAX_PCT and held(side * (edge + GUESS_STEP_PCT) / 100 * 360.0 * RATIO):
        edge += GUESS_STEP_PCT
    return edge


def first_pulse_move(first_error_deg):
    """Degrees of the tank's period to move the sweep's edges by, so that its first error lands at
    FILL_RESET_DEG; zero when it already lies within FIRST_TOLERANCE_DEG of it.

    A later edge meets the tank further on, which raises the error by the same angle. The curve
    repeats every 180 degrees, so the move is folded.
    """
    move = fold(FILL_RESET_DEG - first_error_deg)
    return 0.0 if abs(move) <= FIRST_TOLERANCE_DEG else move


def gap_targets(errors, corrections):
    """Errors that fill every gap wider than CURVE_GAP_DEG between unflipped points, widest gap first."""
    points, _ = kept_curve(errors, corrections)
    gaps = sorted(zip(np.diff(points), points[:-1]), reverse=True)
    targets = []
    for width, low in gaps:
        if width <= CURVE_GAP_DEG:
            break
        count = math.ceil(width / FILL_SPACING_DEG) - 1
        targets += [float(low + width * (index + 1) / (count + 1)) for index in range(count)]
    return targets[:FILL_TARGETS_MAX]


def fill_plan(rows, targets, strobe_deg):
    """Phase shifts in degrees that place the fill run's pulses after its first one, and their errors.

    The first pulse repeats the first run's. The phase a pulse leaves is its error less its correction
    and the strobes' step, with the correction interpolated in the first run's curve, and the next
    error is that phase plus the shift, plus the median miss of the first run's own placements. The
    curve repeats every 180 degrees, so every phase is folded.
    """
    if len(rows) < 2:
        raise ValueError("the first run has too few pulses to plan a fill")
    points, removed = kept_curve([row[0] for row in rows], [row[1] for row in rows])
    left = [fold(row[0]) - row[1] - strobe_deg for row in rows]
    misses = [fold(fold(rows[index + 1][0]) - left[index] - (target - CURVE_RESET_DEG))
              for index, target in enumerate(CURVE_TARGETS_DEG[:len(rows) - 1])]
    miss = float(np.median(misses))
    aims = []
    for target in targets:
        aims += [target, FILL_RESET_DEG]
    shifts, errors = [], []
    phase = left[0]
    for aim in aims[:-1]:
        shifts.append(fold(aim - phase - miss))
        errors.append(aim)
        phase = aim - float(np.interp(aim, points, removed)) - strobe_deg
    return shifts, errors


# LOCK CHECK

def repeat_error(phases, period, first, slots):
    """Largest phase change in degrees between cycle k and cycle k + period, for k = first .. first + slots - 1."""
    phases = np.asarray(phases, dtype=float)
    if first < 0 or slots < 1 or period < 1:
        raise ValueError("the check needs a first cycle, a period and at least one slot")
    if phases.size < first + slots + period:
        raise ValueError(f"{phases.size} phases, {first + slots + period} needed")
    if not np.all(np.isfinite(phases)):
        raise ValueError("a phase is not finite")
    now = phases[first:first + slots]
    later = phases[first + period:first + period + slots]
    return float(np.max(np.abs(measure.wrap(later - now))))


def hold_figures(phases, period, first=SETTLE_CYCLES, cycles=CHECK_CYCLES):
    """(largest repeat error, slope over the last SLOPE_CYCLES) of the cycles first .. first + cycles - 1.

    The slope compares the means of the two halves of the last SLOPE_CYCLES, so the gated pattern,
    which repeats within each half, does not read as drift.
    """
    phases = np.asarray(phases, dtype=float)
    if cycles < SLOPE_CYCLES or cycles <= period:
        raise ValueError(f"{cycles} checked cycles are too few")
    if phases.size < first + cycles:
        raise ValueError(f"{phases.size} phases, {first + cycles} needed")
    window = phases[first:first + cycles]
    repeat = repeat_error(window, period, 0, cycles - period)
    return repeat, measure.phase_slope(window, SLOPE_CYCLES)


def holds(repeat, slope):
    return repeat <= HOLD_REPEAT_DEG and abs(slope) < HOLD_SLOPE_DEG


def settling_cycle(phases, period):
    """First cycle from which every later phase repeats within HOLD_REPEAT_DEG, or None."""
    phases = np.asarray(phases, dtype=float)
    if phases.size <= period or not np.all(np.isfinite(phases)):
        raise ValueError("too few phases, or a phase that is not finite")
    changes = np.abs(measure.wrap(phases[period:] - phases[:-period]))
    outside = np.nonzero(changes > HOLD_REPEAT_DEG)[0]
    if not outside.size:
        return 0
    if outside[-1] == changes.size - 1:
        return None
    return int(outside[-1]) + 1


def bisect_edge(locks, fails):
    """(largest locked detuning below the smallest failing one, smallest failing one).

    Lock near the edge need not be monotonic in the detuning (the pulses can settle into a wide
    orbit beyond a slip), so a lock above the first failure does not count.
    """
    if not locks or not fails:
        raise ValueError("the edge needs a locked and a failing detuning")
    lost = min(fails)
    below = [lock for lock in locks if lock < lost]
    if not below:
        raise ValueError(f"no lock below the first slip at {lost:.3f}%")
    return max(below), lost


def free_frequency(crossings, edges, start, period):
    """(frequency over one reference period from start, frequency clear of the edges).

    Both come from the rising crossings. The stretches between the reference edges, clear of each
    strobe, must agree, or the tank has not settled.
    """
    crossings = np.asarray(crossings, dtype=float)
    stop = start + period
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 7:
        raise ValueError(f"only {inside.size} rising crossings in the free window")
    edges = [edge for edge in edges if start < edge < stop]
    if len(edges) != 1:
        raise ValueError(f"the free window holds {len(edges)} reference edges, not one")
    stretches = [(start, edges[0] - STROBE_CLEAR_S[0]), (edges[0] + STROBE_CLEAR_S[1], stop)]
    clear = []
    for low, high in stretches:
        part = crossings[(crossings >= low) & (crossings <= high)]
        if part.size >= 3:
            clear.append((part.size - 1) / (part[-1] - part[0]))
    if len(clear) < 2:
        raise ValueError("the free window has too few crossings clear of the reference edge")
    if abs(clear[1] - clear[0]) > SETTLED_SPREAD * clear[0]:
        raise ValueError(f"the frequency still moves: {clear[0] / 1e9:.4f} then {clear[1] / 1e9:.4f} GHz")
    clear = float(np.mean(clear))
    # cycles lost across the edge, spread over one reference period
    lost = (inside[-1] - inside[0]) * clear - (inside.size - 1)
    return clear - lost / period, clear


def strobe_phase(whole, clear, period):
    """Phase in degrees that the strobes take from the tank at each reference edge."""
    return 360.0 * period * (clear - whole)


def fine_for(map_codes, map_hz, target_hz):
    """Fine code for target_hz from the measured map, or None outside it.

    The frequency bends over the fine range (about 0.16% of f between fine 0 and 512 at ss on vreg),
    so a quadratic through the three measured points around the target is solved inside the pair
    that brackets it. Two points, or a quadratic without a root in that pair, give a straight line.
    """
    codes = np.asarray(map_codes, dtype=float)
    hz = np.asarray(map_hz, dtype=float)
    if codes.size < 2 or codes.size != hz.size:
        raise ValueError("the map needs at least two codes with a frequency each")
    if np.any(np.diff(hz) <= 0):
        raise ValueError("the frequency does not rise with the fine code")
    if not hz[0] <= target_hz <= hz[-1]:
        return None
    line = float(np.interp(target_hz, hz, codes))
    if codes.size < 3:
        return int(round(line))
    upper = min(max(int(np.searchsorted(hz, target_hz)), 1), codes.size - 1)
    first = min(max(upper - 2, 0), codes.size - 3)
    scale = codes[first + 2] - codes[first]
    curve = np.polyfit((codes[first:first + 3] - codes[first]) / scale, hz[first:first + 3] - target_hz, 2)
    low, high = codes[upper - 1], codes[upper]
    roots = [codes[first] + scale * root.real for root in np.roots(curve) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if low - 1e-6 <= root <= high + 1e-6]
    return int(round(inside[0] if inside else line))


# DECK

def pwl(changes, low, high):
    """PWL text of a logic level that starts at changes[0][1] and steps at the given times."""
    points = [f"0 {high if changes[0][1] else low:.4g}"]
    level = changes[0][1]
    for time, new in changes[1:]:
        if new == level:
            continue
        points.append(f"{time:.6e} {high if level else low:.4g}")
        points.append(f"{time + CONTROL_EDGE_S:.6e} {high if new else low:.4g}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def reference_pwl(edges, high_s, vdd):
    points = ["0 0", "1e-12 0"]
    for edge in edges:
        rise = edge - REFERENCE_EDGE_S / 2
        fall = edge + high_s - REFERENCE_EDGE_S / 2
        points += [f"{rise:.6e} 0", f"{rise + REFERENCE_EDGE_S:.6e} {vdd:.4g}",
                   f"{fall:.6e} {vdd:.4g}", f"{fall + REFERENCE_EDGE_S:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def code_bits(code, width):
    return [code >> bit & 1 for bit in range(width)]


def deck_text(settings, kit, title, band, fine, edges, high_s, controls, stop, wave, step=STEP_S,
              start=START_OPTIONS):
    """fine is a code or a list of (time, code) steps; controls maps each logic input to its (time, level) changes."""
    vdd = settings["vdd"]
    lines = [title,
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {kit}",
             f".include {spice.ANALOG / 'dorilo_osc.spice'}",
             "",
             "* SUPPLY AND CODES",
             "vvss vss 0 0",
             "vdd vdd vss {vdd}",
             "vhigh code_high vss {vdd}",
             "vlow code_low vss 0",
             "ven enable_source vss {vdd}",
             "renable enable_source osc_en {1k*res_scale}"]
    for bit, level in enumerate(code_bits(band, 6)):
        lines.append(f"rband{bit} {'code_high' if level else 'code_low'} band{bit} {{1k*res_scale}}")
    if isinstance(fine, int):
        for bit, level in enumerate(code_bits(fine, 10)):
            lines.append(f"rfine{bit} {'code_high' if level else 'code_low'} fine{bit} {{1k*res_scale}}")
    else:
        for bit in range(10):
            steps = [(time, code >> bit & 1) for time, code in fine]
            lines.append(f"vfine{bit} fine_source{bit} vss {pwl(steps, 0, vdd)}")
            lines.append(f"rfine{bit} fine_source{bit} fine{bit} {{1k*res_scale}}")

    lines += ["",
              "* REFERENCE",
              f"vsource ref_source vss {reference_pwl(edges, high_s, vdd)}",
              f"rsource ref_source ref_in {{{REFERENCE_OHMS}*res_scale}}",
              "xref ref_in ref vdd vss ref_buffer",
              f"xclock vss vdd ref clock_logic {KIT_INVERTER}",
              "",
              "* LOGIC INPUTS",
              "* each source gives the inverted level to a kit inverter"]
    for name in ("inj_en", "gate", "w0", "w1", "hold"):
        inverted = [(time, 1 - level) for time, level in controls[name]]
        lines.append(f"v{name} {name}_n vss {pwl(inverted, 0, vdd)}")
        lines.append(f"x{name} vss vdd {name}_n {name} {KIT_INVERTER}")
    for bit, level in enumerate(code_bits(SAMPLER_TRIM_MID, 4)):
        lines.append(f"xtrim{bit} vss vdd {'code_low' if level else 'code_high'} trim{bit} {KIT_INVERTER}")

    bits = " ".join(f"band{bit}" for bit in range(6))
    fines = " ".join(f"fine{bit}" for bit in range(10))
    lines += ["",
              "* INJECTION PATH AND TANK",
              "xpulse ref inj_en gate w0 w1 hold pulse strobe_release strobe_hold vdd vss pulse_gen",
              f"xosc a_p a_n b_p b_n {bits} {fines} osc_en vdd vss dorilo_osc",
              "xswitch a_p a_n pulse vss inj_switch",
              "",
              "* LOADS",
              "xsample_a strobe_release a_p a_n trim0 trim1 trim2 trim3 pd_early vdd vss sampler",
              "xsample_b strobe_hold b_p b_n vss vss vss vdd pd_polarity vdd vss sampler",
              f"xearly vss vdd pd_early pd_early_n {KIT_INVERTER}",
              f"xpolarity vss vdd pd_polarity pd_polarity_n {KIT_INVERTER}",
              "xbuffer a_p a_n clk_out vdd vss out_buffer",
              "* the divider's first stage",
              "cdivider clk_out vss {1f*cap_scale}",
              "",
              "* WIRE LOADS"]
    local = (["a_p", "a_n", "b_p", "b_n", "pulse", "strobe_release", "strobe_hold", "ref", "clk_out",
              "pd_early", "pd_polarity", "osc_en", "inj_en", "gate", "w0", "w1", "hold"]
             + [f"trim{bit}" for bit in range(4)] + [f"band{bit}" for bit in range(6)]
             + [f"fine{bit}" for bit in range(10)])
    lines += [f"Cw_{net} {net} vss {{wire_ff*cap_scale*1e-15}}" for net in local]

    lines += ["",
              "* START",
              "* from the operating point with osc_en high and the tank held apart, released at t = 0",
              f".ic v(a_p)={TANK_START_V[0]:.4g} v(a_n)={TANK_START_V[1]:.4g}",
              f".options method=trap chgtol=1e-16 {start}",
              f".tran {step:.3g} {stop + OFF_GRID_S:.6e} 0 {step:.3g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=15",
              "run",
              f"wrdata {wave} v(a_p)-v(a_n) v(pulse)",
              "let end_time = time[length(time) - 1]",
              "print end_time",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def retry_for(log_text, step, start):
    """(what changes, step, start options) of the one repeat that a failed run gets, or None.

    A run stopped by a time step gets half the step. A run whose gmin stepping failed while source
    stepping did not gets RETRY_START_OPTIONS, which the runs after it keep.
    """
    text = log_text.lower()
    if "timestep too small" in text:
        return f"steps of {step / 2:.3g} s", step / 2, start
    if "gmin stepping failed" in text and "source stepping failed" not in text and start != RETRY_START_OPTIONS:
        return f"options {RETRY_START_OPTIONS}, as will the runs after it", step, RETRY_START_OPTIONS
    return None


def steady(level):
    return [(0.0, level)]


def width_controls(code=WIDTH_CODE):
    return {"w0": steady(code[0]), "w1": steady(code[1]), "hold": steady(0)}


# RUNS

class Bench:
    def __init__(self, settings):
        self.settings = settings
        self.folder = settings["dir"]
        spice.write_spiceinit(self.folder)
        kit = self.folder / "kit_cells.sp"
        kit.write_text(spice.kit_cells([KIT_INVERTER], settings["netlist"].read_text())
                       or "* the netlist holds the kit inverter\n")
        self.kit = kit
        self.cpu = 0.0
        self.skip = False
        self.width = WIDTH_CODE
        self.start = START_OPTIONS

    def simulate(self, tag, title, band, fine, edges, high_s, controls, stop, step=STEP_S):
        wave = f"{tag}.txt"
        deck = self.folder / f"{tag}.sp"
        deck.write_text(deck_text(self.settings, self.kit, title, band, fine, edges, high_s, controls, stop, wave,
                                  step, self.start))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            spice.run(deck, stop)
        except BenchError as error:
            log = deck.with_suffix(".log")
            retry = retry_for(log.read_text(errors="replace") if log.is_file() else "", step, self.start)
            if retry is None:
                raise
            change, step, self.start = retry
            print(f"{tag}: {error}; repeated with {change}", file=sys.stderr)
            deck.write_text(deck_text(self.settings, self.kit, title, band, fine, edges, high_s, controls, stop,
                                      wave, step, self.start))
            spice.run(deck, stop)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            spent = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
            self.cpu += spent
        print(f"{tag}: {spent:.1f} CPU s", file=sys.stderr)
        time, (tank, pulse) = measure.read_wrdata(self.folder / wave, 2)
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{tag}: the record ends at {time[-1]:.4g} s, short of {stop:.4g} s")
        return time, tank, pulse

    # free-running map of one band, fine code stepped inside one run, reference running
    def map_band(self, band):
        period = 1.0 / REFERENCE_HZ
        steps = [(0.0, MAP_CODES[0])]
        windows = [START_S]
        for code in MAP_CODES[1:]:
            change = windows[-1] + period
            steps.append((change, code))
            windows.append(change + MAP_SETTLE_S)
        stop = windows[-1] + period + 0.05e-9
        # With the edges on the step grid ngspice stopped with "timestep too small" at the third
        # reference edge at ss, and the repeat at half the step cost twice the map.
        edges = [start + FIRST_EDGE_S - START_S + OFF_GRID_S for start in windows]
        off = {"inj_en": steady(0), "gate": steady(0), **width_controls(self.width)}
        time, tank, _ = self.simulate(f"map_band{band:02d}", f"injection bench, free run of band {band}",
                                      band, steps, edges, period / 2, off, stop)
        rising = measure.crossings(time, tank, 0.0, 1)
        return [free_frequency(rising, edges, start, period) for start in windows]

    # single pulses on a free-running tank, one phase error each
    def curve(self, band, fine, frequency, strobe_deg, shifts=None, tag="curve", first_deg=0.0):
        """Rows of pulse_corrections; shifts in degrees place each pulse after the first from the one before.

        first_deg moves every edge later by that much of the tank's period.
        """
        period = 1.0 / frequency
        cycles = round(CURVE_INTERVAL_S / period)
        if shifts is None:
            shifts = [target - CURVE_RESET_DEG for target in CURVE_TARGETS_DEG]
        edges = [START_S + FIT_BEFORE_S + 0.1e-9 + first_deg / 360.0 * period]
        for shift in shifts:
            edges.append(edges[-1] + (cycles + shift / 360.0) * period)
        stop = edges[-1] + CURVE_INTERVAL_S
        controls = {"inj_en": steady(1), "gate": steady(0), **width_controls(self.width)}
        time, tank, pulse = self.simulate(tag, f"injection bench, single pulses at {frequency / 1e9:.4f} GHz",
                                          band, fine, edges, CURVE_HIGH_S, controls, stop)
        return pulse_corrections(time, tank, pulse, self.settings["vdd"], len(edges), strobe_deg, stop)

    # injected run at one fine code
    def locked(self, tag, band, fine, cycles=SETTLE_CYCLES + CHECK_CYCLES):
        """(free-running frequency, phase half a reference period after each injected edge)."""
        period = 1.0 / REFERENCE_HZ
        first = FIRST_EDGE_S + period
        edges = [FIRST_EDGE_S] + [first + period * index for index in range(cycles + 1)]
        gate = [(0.0, 0)]
        for index in range(cycles + 1 if self.skip else 0):
            if index % GATE_PERIOD == SKIP_SLOT - 1:
                gate.append((first + index * period + CONTROL_DELAY_S, 1))
            elif index % GATE_PERIOD == SKIP_SLOT:
                gate.append((first + index * period + CONTROL_DELAY_S, 0))
        controls = {"inj_en": [(0.0, 0), (first - 0.25e-9, 1)], "gate": gate, **width_controls(self.width)}
        stop = first + (cycles - 0.5) * period + 0.3e-9
        pattern = "gated pattern" if self.skip else "a pulse every period"
        time, tank, pulse = self.simulate(tag, f"injection bench, {pattern} at band {band}, fine {fine}",
                                          band, fine, edges, period / 2, controls, stop, LOCK_STEP_S)
        rising = measure.crossings(time, tank, 0.0, 1)
        free, _ = free_frequency(rising, edges, START_S, period)
        injected = first + period * np.arange(cycles)
        phases = measure.cycle_phase(injected + period / 2, rising, RATIO)
        if phases.size < cycles:
            raise BenchError(f"{tag}: the tank stopped before the end of the run")
        return free, phases


def pulse_corrections(time, tank, pulse, vdd, expected, strobe_deg, stop):
    """(phase error, correction, swing before, swing after) for every pulse in the record.

    The phase error is the free-running tank's phase at the release, positive when its rising
    crossing came before the release. The correction is the phase the pulse removed, judged from the
    settled tank before the next pulse (or the end of the record) carried back to the release; the
    strobes' own phase step at the same edge is not counted.
    """
    starts = measure.crossings(time, pulse, vdd / 2, 1)
    releases = measure.crossings(time, pulse, vdd / 2, -1)
    if starts.size != expected or releases.size != expected:
        raise BenchError(f"{starts.size} pulse starts and {releases.size} releases, {expected} expected")
    if np.any(releases <= starts):
        raise BenchError("a release comes before its pulse starts")
    rising = measure.crossings(time, tank, 0.0, 1)
    ends = list(starts[1:]) + [stop]
    fits = [rising_fit(rising, end - FIT_BEFORE_S, end - FIT_MARGIN_S) for end in [starts[0]] + ends]
    rows = []
    for index, release in enumerate(releases):
        error = phase_at(*fits[index], release)
        after = phase_at(*fits[index + 1], release) + strobe_deg
        window_before = (time >= starts[index] - FIT_BEFORE_S) & (time <= starts[index])
        window_after = (time >= ends[index] - FIT_BEFORE_S) & (time <= ends[index])
        swing = float(np.max(np.abs(tank[window_before])))
        held = abs(float(np.interp(release - RESIDUAL_BEFORE_S, time, tank))) / swing
        start_phase = phase_at(*fits[index], starts[index])
        rows.append((error, correction(error, after), swing, float(np.max(np.abs(tank[window_after]))),
                     100.0 * held, start_phase))
    return rows


def collapse_pct(rows):
    """Largest V_A left just before the release, in percent of the swing, over every pulse.

    With V_A shorted the gyrator still drives gm2 V_B into the switches, so the largest share is
    left by pulses that start near a crossing of V_A, where V_B is near its peak.
    """
    if not rows:
        raise ValueError("no pulses")
    return max(row[4] for row in rows)


def read_environment():
    settings = spice.environment()
    if not spice.header_defines_vdd(settings["header"].read_text()):
        raise BenchError("the header sets no vdd")
    return settings


# FLOW

class Tuning:
    """Free-running maps of the measured bands, and the band and fine code for a wanted frequency."""

    def __init__(self, bench, first_band):
        self.bench = bench
        self.maps = {}
        self.clear = {}
        self.extra = {}
        self.next_band = first_band

    def strobe_deg(self, band, fine):
        """Strobe phase step and frequency clear of the edges, at fine, interpolated in the map of band."""
        whole = np.interp(fine, MAP_CODES, self.maps[band])
        clear = np.interp(fine, MAP_CODES, self.clear[band])
        return strobe_phase(whole, clear, 1.0 / REFERENCE_HZ), float(clear)

    def add(self, band, fine, hz):
        """A free-running frequency read in a locked run, at another code of a mapped band."""
        self.extra.setdefault(band, {})[fine] = hz

    def points(self, band, target_hz):
        """The band's map, scaled to the locked run's reading nearest the target where there is one.

        The locked runs take longer steps than the map, and the trapezoidal rule's phase lag slows
        their tank by about 0.06%, so their readings move the map as a whole rather than join it.
        """
        hz = np.asarray(self.maps[band], dtype=float)
        readings = self.extra.get(band)
        if readings:
            nearest = min(readings, key=lambda code: abs(readings[code] - target_hz))
            hz = hz * readings[nearest] / np.polyval(np.polyfit(MAP_CODES, hz, len(MAP_CODES) - 1), nearest)
        return list(MAP_CODES), list(hz)

    def code(self, target_hz):
        for band in sorted(self.maps, key=lambda band: self.centring(band, target_hz)):
            fine = fine_for(*self.points(band, target_hz), target_hz)
            if fine is not None:
                return band, fine
        while len(self.maps) < MAP_BANDS_MAX:
            band = self.band_towards(target_hz)
            measured = self.bench.map_band(band)
            self.maps[band] = [whole for whole, _ in measured]
            self.clear[band] = [clear for _, clear in measured]
            fine = fine_for(MAP_CODES, self.maps[band], target_hz)
            if fine is not None:
                return band, fine
        spans = ", ".join(f"band {band} {hz[0] / 1e9:.4f} to {hz[-1] / 1e9:.4f} GHz" for band, hz in sorted(self.maps.items()))
        raise BenchError(f"no measured band reaches {target_hz / 1e9:.4f} GHz ({spans})")

    def centring(self, band, target_hz):
        low, high = self.maps[band][0], self.maps[band][-1]
        return abs(target_hz - (low + high) / 2) / (high - low)

    def band_towards(self, target_hz):
        # a higher band number adds capacitance and lowers the frequency
        if not self.maps:
            return self.next_band
        above = [band for band, hz in self.maps.items() if hz[0] > target_hz]
        below = [band for band, hz in self.maps.items() if hz[-1] < target_hz]
        if above and below and max(above) + 1 == min(below):
            raise BenchError(f"{target_hz / 1e9:.4f} GHz falls in the gap between bands {max(above)} and {min(below)}")
        nearest = min(self.maps, key=lambda band: abs(math.log(np.mean(self.maps[band]) / target_hz)))
        jump = round(math.log(np.mean(self.maps[nearest]) / target_hz) / BAND_STEP)
        band = nearest + (jump if jump else (1 if nearest in above else -1))
        # a rough step can aim past the end of the plan, whose end band may still reach
        band = min(max(band, 0), BAND_MAX)
        if above and below:
            band = max(above) + 1 if nearest in above else min(below) - 1
        if not 0 <= band <= BAND_MAX or band in self.maps:
            raise BenchError(f"no band left to reach {target_hz / 1e9:.4f} GHz")
        return band


def write_curve(folder, rows):
    path = folder / "correction_curve.csv"
    ordered = sorted(rows, key=lambda row: fold(row[0]))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase_error_deg", "correction_deg", "swing_before_v", "swing_after_v", "held_pct"])
        for error, removed, before, after, held, _ in ordered:
            writer.writerow([f"{fold(error):.2f}", f"{removed:.2f}", f"{before:.4f}", f"{after:.4f}", f"{held:.2f}"])
    return path


def write_locked_runs(folder, log):
    with open(folder / "locked_runs.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "band", "fine", "free_ghz", "detuning_pct", "repeat_error_deg", "slope_deg",
                         "settled_from_cycle", "locked"])
        for tag, band, fine, free, detuning, repeat, slope, settled, held in log:
            writer.writerow([tag, band, fine, f"{free / 1e9:.5f}", f"{detuning:.3f}", f"{repeat:.2f}",
                             f"{slope:.3f}", "" if settled is None else settled, int(held)])


def edge_search(bench, tuning, side, predicted_pct, log):
    """Largest held and smallest lost detuning in percent on one side (+1 high, -1 low).

    The first run is at the predicted edge. Runs then step away from it by BRACKET_PCT, doubling
    the step until a held and a lost run bracket the edge, and halve a bracket wider than about
    BRACKET_PCT.
    """
    locks, fails = [], []
    trial = predicted_pct
    step = BRACKET_PCT
    side_name = "high" if side > 0 else "low"
    lag = GATE_PERIOD if bench.skip else 1

    def bracketed():
        return bool(fails) and any(lock < min(fails) for lock in locks)

    for run in range(LOCK_RUNS_MAX):
        if trial <= 0:
            break
        band, fine = tuning.code(TARGET_HZ * (1 + side * trial / 100))
        tag = f"lock_{side_name}_{run}"
        free, phases = bench.locked(tag, band, fine)
        tuning.add(band, fine, free)
        detuning = 100 * (free / TARGET_HZ - 1) * side
        repeat, slope = hold_figures(phases, lag)
        held = holds(repeat, slope)
        (locks if held else fails).append(detuning)
        log.append((tag, band, fine, free, side * detuning, repeat, slope, settling_cycle(phases, lag), held))
        print(f"{tag}: band {band}, fine {fine}, {side * detuning:+.3f}%, repeat {repeat:.2f} deg, "
              f"slope {slope:+.3f} deg a cycle, {'held' if held else 'lost'}", file=sys.stderr)
        if bracketed():
            held_pct, lost_pct = bisect_edge(locks, fails)
            if lost_pct - held_pct <= 1.2 * BRACKET_PCT:
                break
            trial = (held_pct + lost_pct) / 2
        elif fails:
            trial = min(fails) - step
            step *= 2
        else:
            trial = max(locks) + step
            step *= 2
    if fails and not bracketed():
        raise BenchError(f"no lock on the {side_name} side below {min(fails):.3f}%")
    if not fails:
        raise BenchError(f"the {side_name} side still holds at {max(locks):.3f}%, edge not found")
    held_pct, lost_pct = bisect_edge(locks, fails)
    if lost_pct - held_pct > 1.2 * BRACKET_PCT:
        print(f"{side_name} side: the bracket {held_pct:.3f} to {lost_pct:.3f}% is still wider than "
              f"{BRACKET_PCT}% after {LOCK_RUNS_MAX} runs", file=sys.stderr)
    return held_pct, lost_pct


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gated", action="store_true",
                        help="lock with the gated pattern (one pulse in four skipped) instead of a pulse every period")
    parser.add_argument("--curve-only", action="store_true",
                        help="stop after the correction curve (for the model at every corner)")
    parser.add_argument("--width", choices=["00", "01", "10", "11"], default=None,
                        help="width code w1 w0 (default: the operating code)")
    arguments = parser.parse_args()
    settings = read_environment()
    bench = Bench(settings)
    bench.skip = arguments.gated
    if arguments.width:
        bench.width = (int(arguments.width[1]), int(arguments.width[0]))
    tuning = Tuning(bench, BAND_FIRST.get(settings["corner"], BAND_FIRST["tt"]))

    # correction curve at the target
    band, fine = tuning.code(TARGET_HZ)
    strobe_deg, clear_hz = tuning.strobe_deg(band, fine)
    print(f"strobe_step_deg = {strobe_deg:.2f}")
    rows = bench.curve(band, fine, clear_hz, strobe_deg)
    first_deg = first_pulse_move(rows[0][0])
    if first_deg:
        print(f"first pulse at {rows[0][0]:.1f} deg; sweep repeated with its edges moved by {first_deg:.1f} deg",
              file=sys.stderr)
        rows = bench.curve(band, fine, clear_hz, strobe_deg, tag="curve_aimed", first_deg=first_deg)
    targets = gap_targets([row[0] for row in rows], [row[1] for row in rows])
    if targets:
        shifts, aims = fill_plan(rows, targets, strobe_deg)
        print("curve gaps filled at " + ", ".join(f"{aim:.1f}" for aim in aims) + " deg", file=sys.stderr)
        rows += bench.curve(band, fine, clear_hz, strobe_deg, shifts, "curve_fill", first_deg)[1:]
    write_curve(settings["dir"], rows)
    peak_positive, peak_negative = curve_peaks([row[0] for row in rows], [row[1] for row in rows])
    print(f"correction_peak_positive_deg = {peak_positive:.1f}")
    print(f"correction_peak_negative_deg = {peak_negative:.1f}")
    no_work = no_work_phase([row[0] for row in rows], [row[1] for row in rows])
    print(f"no_work_phase_deg = {no_work:.1f}")
    print(f"no_work_ps = {no_work / 360 / TARGET_HZ * 1e12:.2f}")
    reach_above, reach_below = reach([row[0] for row in rows], [row[1] for row in rows], no_work)
    print(f"collapse_pct = {collapse_pct(rows):.2f}")
    every_pulse = min(predicted_edge_pct(peak_positive, reach_above, False),
                      predicted_edge_pct(peak_negative, reach_below, False))
    print(f"curve_every_pulse_pct = {every_pulse:.3f}")
    if arguments.curve_only:
        print(f"cpu_s = {bench.cpu:.1f}")
        return

    # locked runs at the edges
    # A fast tank gains phase on the release each period, which the positive side of the curve removes.
    print(f"settle_cycles = {SETTLE_CYCLES}")
    guesses = [predicted_edge_pct(peak_positive, reach_above, bench.skip),
               predicted_edge_pct(peak_negative, reach_below, bench.skip)]
    if not bench.skip:
        rows_errors, rows_corrections = [row[0] for row in rows], [row[1] for row in rows]
        iterated = [iterated_edge_pct(rows_errors, rows_corrections, no_work, side) for side in (1, -1)]
        guesses = [found or guess for found, guess in zip(iterated, guesses)]
    print(f"first runs at +{guesses[0]:.3f}% and -{guesses[1]:.3f}%", file=sys.stderr)
    log = []
    try:
        high = edge_search(bench, tuning, 1, guesses[0], log)
        low = edge_search(bench, tuning, -1, guesses[1], log)
    finally:
        write_locked_runs(settings["dir"], log)

    print(f"lock_range_high_pct = {high[0]:.3f}")
    print(f"lock_range_low_pct = {low[0]:.3f}")
    print(f"lock_range_pct = {min(high[0], low[0]):.3f}")
    print(f"lost_high_pct = {high[1]:.3f}")
    print(f"lost_low_pct = {low[1]:.3f}")
    print(f"cpu_s = {bench.cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"injection: {error}", file=sys.stderr)
        sys.exit(1)
