#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

import measure
import spice

# MISMATCH ON EVERY TRANSISTOR
# Every transistor of the oscillator (bias_cgm and rail_reg included), the output buffer and their
# loads carries a threshold offset of 10 mV sigma, drawn per device per instance path
# (benches/spice.py), for the fixed seeds 1 to 30. The offsets of the regulator's amplifier and of the
# reference move vreg, and with it f by about 0.3% per mV, which the band search takes in.
SIGMA_VOLTS = 0.010
SEEDS = tuple(range(1, 31))

TARGET_HZ = 4.5e9
TOLERANCE = 0.005  # the duty run must sit within 0.5% of the target frequency
FINE_TOP = 1023
BANDS = 64
MIN_AMPLITUDE_V = 0.03  # single-ended, below it the tank is taken as stopped
SETTLED = 0.003  # the two halves of a frequency window agree to 0.3%
PLAN_SETTLED = 0.02

# SEARCH TIMING
# Every run starts from the operating point with osc_en high, so the bias and vreg start settled and
# only the tank grows from its kick. At ss 125 C (cells of commit af7c61e, seeds 0, 10, 19 and 22)
# f came within 0.1% of its value 6 ns on by 1.5 ns, within 0.3% by 0.9 ns after a fine step from 0
# to 1023, and within 0.3% by 0.5 ns after a band step, which moved vreg by 0.05 mV at most. The
# fine step moves vreg by 0.6 to 2.3 mV, the most in the seeds whose vreg sits 15 to 20 mV under vdd.
# A first window still moving is measured again with the start and the windows doubled.
START_S = 1.5e-9
FINE_SETTLE_S = 1.5e-9
BAND_SETTLE_S = 0.4e-9
PLAN_SETTLE_S = 1.0e-9
WINDOW_CYCLES = 5

# TIME STEP
# Steps of 1/25 of the fastest band's period stopped ngspice with "timestep too small" at the bias
# node, at tt band 0 (6.9 GHz, 6.3 ps) and ff band 0 (10 GHz, 4 ps).
SEARCH_STEPS = 40  # per cycle of the fastest band a run can visit
MAX_STEP_S = 4.0e-12
MIN_STEP_S = 1.0e-12

# NOMINAL BAND PLAN
PLAN_BANDS = (0, 6, 12, 24, 40, 63)
PLAN_WINDOW_S = 2.0e-9  # band 0; longer in the slower bands
PLAN_TOP_HZ = 10e9  # above band 0 at tt; divided by res_scale and cap_scale, it sets the plan run's step
TOP_MARGIN = 1.2  # fine span and mismatch above a band's nominal mid-scale frequency
PLAN_FINE = 512

# SEARCH PER SEED
CANDIDATES = 3
SEARCHES = 3
REFINEMENTS = 2

# DUTY RUN
# From the operating point each self-biased stage of out_buffer must move its mean input off its
# dc trip point, and the first (500 kOhm) does so with a time constant of about 1.4 ns at ss. Over
# seven seeds at ss 125 C (cells of commit af7c61e) the duty of eight cycles was within 0.15% of its
# final value from 4 ns and within 0.07% from 5 ns. A run still moving is repeated with the settle
# doubled.
DUTY_STEPS = 60
DUTY_SETTLE_S = 4.5e-9
DUTY_CYCLES = 10
DUTY_SETTLED = 0.2  # percent between the two halves of the window
DUTY_EXTENSIONS = 2

OSCILLATOR = spice.ANALOG / "dorilo_osc.spice"
DIVIDER_CLOCK_FF = 0.5  # gates of div_counter on the oscillator clock
COUNTER_FF = 1.0  # twelve counter clock gates on the prescaler output
KIT = ["INVx1_ASAP7_75t_L"]
CELLS = ["bias_cgm", "rail_reg", "gm_cell", "fine_dac", "neg_res", "cap_bank", "inj_switch", "sampler", "tspc_23", "out_buffer"]
SOURCE_NETS = ["vdd", "vss", "code_high", "code_low", "osc_en"] + [f"band{k}" for k in range(6)] + [f"fine{k}" for k in range(10)]

# START
# The operating point of out_buffer's chain fails in source and gmin stepping, at tt and ff without
# mismatch too, unless the blend node z is held through it. Gmin stepping is skipped, because where
# it fails ngspice logs a failure even when source stepping then converges. The first 40 ps take
# steps of 1 ps, because at ff the kick's release stopped ngspice with "timestep too small" at
# xosc.xbias.enb with 4 ps steps.
# A kick of 50 mV charges out_buffer's input capacitors less than a larger one: with 0.45 and
# 0.15 V the duty was still 1.3% off at 3 ns against 0.02% (ss, nominal).
KICK_V = (0.325, 0.275)  # a_p, a_n held through the operating point
OPERATING_POINT = "itl1=500 rshunt=1e10 gminsteps=0"
BREAKPOINT_S = 1e-12
BREAKPOINTS = 40


# WAVEFORM TO DUTY

def duty_pct(rising, falling, cycles):
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if cycles < 1:
        raise ValueError("at least one cycle is needed")
    if rising.size < cycles + 1:
        raise ValueError(f"{rising.size} rising crossings, {cycles + 1} needed")
    edges = rising[-(cycles + 1):]
    high = 0.0
    for start, end in zip(edges[:-1], edges[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling crossings between rising crossings at {start:.4g} and {end:.4g} s")
        high += inside[0] - start
    return 100.0 * high / (edges[-1] - edges[0])


def check_clock(time, value, vdd, rising, reference_hz, cycles):
    edges = np.asarray(rising, dtype=float)[-(cycles + 1):]
    periods = np.diff(edges)
    if np.any(np.abs(periods * reference_hz - 1.0) > 0.02):
        raise ValueError("output period departs from the tank's by more than 2%")
    window = np.asarray(time) >= edges[0]
    level = np.asarray(value)[window]
    if level.min() > 0.1 * vdd or level.max() < 0.9 * vdd:
        raise ValueError("output does not swing from rail to rail")


def spread(duties):
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size < 2 or not np.all(np.isfinite(duties)):
        raise ValueError("two finite duties or more are needed")
    return float(duties.min()), float(duties.max()), float(duties.std(ddof=1))


# TANK FREQUENCY

def window_frequency(time, positive, negative, start, stop, settled=SETTLED, least_edges=5):
    """Tank frequency in Hz over start..stop; the tank must swing and its period must have settled."""
    time = np.asarray(time, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside) or time[0] > start or time[-1] < stop:
        raise ValueError(f"the record does not cover {start:.4g} to {stop:.4g} s")
    swing = max(np.ptp(positive[inside]), np.ptp(negative[inside])) / 2
    if swing < MIN_AMPLITUDE_V:
        raise ValueError(f"no oscillation: {1e3 * swing:.1f} mV single-ended swing")
    edges = measure.crossings(time, positive - negative, 0.0, 1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least_edges:
        rate = f", about {1e-9 * (edges.size - 1) / (edges[-1] - edges[0]):.2f} GHz" if edges.size > 1 else ""
        raise ValueError(f"{edges.size} rising crossings in the window, {least_edges} needed{rate}")
    periods = np.diff(edges)
    half = periods.size // 2
    first, second = periods[:half].mean(), periods[-half:].mean()
    if abs(first / second - 1.0) > settled:
        raise ValueError(f"frequency still moving: {1e-9 / first:.4f} then {1e-9 / second:.4f} GHz")
    return (edges.size - 1) / (edges[-1] - edges[0])


# BAND AND FINE CODE

def band_estimate(table, target):
    """Band whose fine mid-scale lands nearest the target, from 1/f^2 linear in the band code."""
    bands = np.array(sorted(table), dtype=float)
    if bands.size < 2:
        raise ValueError("the band plan needs two bands or more")
    inverse = np.array([table[int(band)] ** -2 for band in bands])
    if np.any(np.diff(inverse) <= 0):
        raise ValueError("frequency does not fall with the band code")
    wanted = target ** -2
    if wanted > inverse[-1]:
        band = bands[-1] + (wanted - inverse[-1]) * (bands[-1] - bands[-2]) / (inverse[-1] - inverse[-2])
    else:
        band = float(np.interp(wanted, inverse, bands))
    return int(np.clip(round(band), 0, BANDS - 1))


def choose(spans, target):
    """(band, fine code) for the target from {band: (f at fine 0, f at fine 1023)}.

    The band holding the target nearest the middle of its fine span wins, and the fine code is
    interpolated in frequency. Without such a band, the answer is the direction to search next:
    'higher' for bands above the measured ones in frequency, 'lower' for bands below.
    """
    if not spans:
        raise ValueError("no band was measured")
    best = None
    for band, (low, high) in spans.items():
        if not high > low:
            raise ValueError(f"band {band} does not rise with the fine code: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
        place = (target - low) / (high - low)
        if 0.0 <= place <= 1.0 and (best is None or abs(place - 0.5) < abs(best[1] - 0.5)):
            best = (band, place)
    if best is not None:
        return best[0], int(round(best[1] * FINE_TOP))
    if all(high < target for _, high in spans.values()):
        return "higher", None
    if all(low > target for low, _ in spans.values()):
        return "lower", None
    above = max(band for band, (low, _) in spans.items() if low > target)
    below = min(band for band, (_, high) in spans.items() if high < target)
    if below - above > 1:
        # Unmeasured bands lie between the last band above the target and the first below it; the
        # search goes on next to the nearer of the two.
        near_above = spans[above][0] / target < target / spans[below][1]
        return ("after" if near_above else "before", above, below), None
    listed = ", ".join(f"band {band} {low / 1e9:.3f} to {high / 1e9:.3f}" for band, (low, high) in sorted(spans.items()))
    raise ValueError(f"{target / 1e9:.3f} GHz falls between the fine spans of adjacent bands ({listed} GHz)")


def next_bands(spans, direction, count=CANDIDATES):
    """Bands beyond the measured ones, or between two of them; band 0 is the highest in frequency."""
    if isinstance(direction, tuple):
        side, above, below = direction
        if side == "after":
            return list(range(above + 1, min(below, above + 1 + count)))
        return list(range(max(above + 1, below - count), below))
    if direction == "higher":
        first = min(spans)
        return list(range(max(0, first - count), first))
    last = max(spans)
    return list(range(last + 1, min(BANDS, last + 1 + count)))


def bend_of(code, measured, low, high):
    """Bow of a band's fine curve, k in s = x + k x (1 - x), from one point near the middle of its span.

    x is the code as a share of the fine range and s the frequency as a share of the band's span.
    Near either end the point says nothing of the bow, and None is returned.
    """
    place = code / FINE_TOP
    if not 0.1 <= place <= 0.9 or not high > low:
        return None
    return ((measured - low) / (high - low) - place) / (place * (1.0 - place))


def bent_code(code, bend):
    """Fine code whose frequency is the one that code gives on a straight line, on a curve of that bow."""
    share = code / FINE_TOP
    if abs(bend) < 1e-9:
        place = share
    else:
        # bend x^2 - (1 + bend) x + share = 0, the root inside the fine range
        place = ((1.0 + bend) - np.sqrt((1.0 + bend) ** 2 - 4.0 * bend * share)) / (2.0 * bend)
    return int(np.clip(round(place * FINE_TOP), 0, FINE_TOP))


def refine(code, measured, target, low, high):
    """Next fine code from one measured point and the fine ends of its band (secant on the near side)."""
    if measured < target:
        other_code, other = FINE_TOP, high
    else:
        other_code, other = 0, low
    if other == measured:
        return code
    step = (target - measured) * (other_code - code) / (other - measured)
    return int(np.clip(round(code + step), 0, FINE_TOP))


# CIRCUIT

def circuit(netlist_text, kit_text=""):
    """The oscillator with its loads and the buffer, as subcircuits and top-level lines."""
    bits = " ".join(f"band{k}" for k in range(6)) + " " + " ".join(f"fine{k}" for k in range(10))
    top = ["* OSCILLATOR AND ITS LOADS",
           f"xosc a_p a_n b_p b_n {bits} osc_en vdd vss dorilo_osc",
           "* the injection switch is held off and the samplers wait in reset at the mid trim code",
           "rpulse code_low inj_pulse 1k",
           "xinj a_p a_n inj_pulse vss inj_switch",
           "rstrobe code_low strobe 1k",
           "xsample_a strobe a_p a_n code_low code_low code_low code_high pd_early vdd vss sampler",
           "xsample_b strobe b_p b_n code_low code_low code_low code_high pd_polarity vdd vss sampler",
           "",
           "* BUFFER, DIVIDER INPUT AND PORT",
           "xbuffer a_p a_n clk_out vdd vss out_buffer",
           "xprescaler clk_out code_low clk2 vdd vss tspc_23",
           f"cclock clk_out vss {{{DIVIDER_CLOCK_FF}f*cap_scale}}",
           f"ccounter clk2 vss {{{COUNTER_FF}f*cap_scale}}",
           f"xport vss vdd clk_out port_y {KIT[0]}",
           "",
           "* WIRE LOADS"]
    for net in ["a_p", "a_n", "b_p", "b_n", "inj_pulse", "strobe", "pd_early", "pd_polarity", "clk_out", "clk2",
                "port_y"] + SOURCE_NETS[2:]:
        top.append(f"Cw_{net} {net} vss {{wire_ff*cap_scale*1e-15}}")
    return netlist_text + "\n" + OSCILLATOR.read_text() + "\n" + kit_text + "\n".join(top) + "\n"


def code_sources(steps, vdd):
    """Supply and PWL sources for the band and fine bits; steps is [(time, band, fine)] from time 0."""
    # points on the constant low code are only breakpoints, which hold the step down while the tank
    # is released
    held = " ".join(f"{k * BREAKPOINT_S:.3e} 0" for k in range(BREAKPOINTS + 1))
    lines = ["vvss vss 0 0", "vdd vdd vss {vdd}", "vhigh code_high vss {vdd}", f"vlow code_low vss pwl({held})",
             "ven osc_en vss {vdd}"]
    for name, count, index in (("band", 6, 1), ("fine", 10, 2)):
        for k in range(count):
            points = []
            last = None
            for step in steps:
                level = vdd if step[index] >> k & 1 else 0.0
                if last is None:
                    points.append(f"0 {level:g}")
                elif level != last:
                    points += [f"{step[0]:.6e} {last:g}", f"{step[0] + 25e-12:.6e} {level:g}"]
                last = level
            lines.append(f"v{name}{k} {name}{k} vss pwl({' '.join(points)})")
    return lines


def deck(title, header, circuit_file, sources, stop, step, wave):
    lines = [title, f".include {header}", f".include {circuit_file}", "", "* CODES", *sources, "",
             "* START",
             "* From the operating point with osc_en high, so the bias and vreg start settled. Node A and",
             "* the blend node of out_buffer are held through the operating point and released at time zero.",
             f".ic v(a_p)={KICK_V[0]:g} v(a_n)={KICK_V[1]:g} v(xbuffer.z)=0",
             "", f".options method=trap {OPERATING_POINT}",
             f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             ".control",
             "save v(a_p) v(a_n) v(clk_out) i(vdd)",
             "run",
             f"wrdata {wave} v(a_p) v(a_n) v(clk_out) i(vdd)",
             "let end_time = time[length(time) - 1]",
             "print end_time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

class Seed:
    """Runs of one seed at one corner: searches for band and fine code, then the duty run."""

    def __init__(self, seed, folder, settings, text, target):
        self.seed = seed
        self.folder = folder
        self.header = settings["header"]
        self.vdd = settings["vdd"]
        self.settings = settings
        self.target = target
        self.cpu = 0.0
        self.runs = 0
        name = f"s{seed:02d}" if seed else "nominal"
        self.name = name
        if seed:
            text, _ = spice.with_offsets(text, seed, SIGMA_VOLTS)
        self.circuit = folder / f"circuit_{name}.sp"
        self.circuit.write_text(text)

    def simulate(self, steps, stop, steps_per_cycle, top_hz=None):
        self.runs += 1
        stem = f"{self.name}_run{self.runs}"
        # At ff and -40 C, 4 ps steps stopped ngspice with "timestep too small" in bands near 3 GHz,
        # so the longest step shrinks with res_scale times cap_scale (2.6 ps at ff).
        longest = MAX_STEP_S * min(1.0, self.settings["res_scale"] * self.settings["cap_scale"])
        step = min(1.0 / (max(self.target, top_hz or 0.0) * steps_per_cycle), longest)
        # breakpoints kept off the step grid, where ngspice can stop with "timestep too small"
        stop = float(f"{stop + 0.37e-12:.6e}")
        path = self.folder / f"{stem}.sp"
        while True:
            path.write_text(deck(f"dorilo_osc and out_buffer, {self.name}, run {self.runs}", self.header,
                                 self.circuit.name, code_sources(steps, self.vdd), stop, step, f"{stem}.txt"))
            try:
                _, cpu = spice.run(path, stop)
                self.cpu += cpu
                break
            except spice.BenchError as error:
                self.cpu += getattr(error, "cpu_s", 0.0)
                # A seed faster than its band's nominal frequency can still meet "timestep too small",
                # so the run is repeated with half the step, down to 1 ps.
                log = path.with_suffix(".log")
                text = log.read_text(errors="replace").lower()
                if "timestep too small" not in text or step < MIN_STEP_S * 1.5:
                    raise
                log.rename(log.with_suffix(f".{step * 1e12:.1f}ps.log"))
                step /= 2
        time, (positive, negative, out, current) = measure.read_wrdata(self.folder / f"{stem}.txt", 4)
        return time, positive, negative, out, current

    def spans(self, bands, top_hz=None, stretch=1):
        """{band: (f at fine 0, f at fine 1023)} for a run of adjacent bands.

        Every band is measured at fine 0 and the middle one also at fine 1023; the others take its
        ratio, since the fine code scales the gyrator's gm whatever the band. The duty run measures
        the frequency it lands on and refines the fine code from there.
        """
        middle = bands[len(bands) // 2]
        order = [band for band in bands if band != middle] + [middle]
        window = WINDOW_CYCLES / self.target * stretch
        steps, windows = [], []
        now = 0.0
        for index, (band, fine) in enumerate([(band, 0) for band in order] + [(middle, FINE_TOP)]):
            if index == 0:
                settle = START_S * stretch
            else:
                # the amplitude settles for longer after a jump of several bands, or a step that
                # toggles several bank bits (33 to 31 kicks the tank as hard as a jump of 6 bands)
                previous = steps[-1][1]
                jump = max(abs(band - previous), bin(band ^ previous).count("1"))
                settle = FINE_SETTLE_S if fine else BAND_SETTLE_S * min(jump, 4)
            steps.append((now, band, fine))
            windows.append((band, fine, now + settle, now + settle + window))
            now += settle + window
        time, positive, negative, _, _ = self.simulate(steps, now, SEARCH_STEPS, top_hz)
        low, high = {}, None
        for band, fine, start, stop in windows:
            try:
                frequency = window_frequency(time, positive, negative, start, stop, least_edges=4)
            except ValueError as error:
                raise spice.BenchError(f"{self.name}: band {band} fine {fine}: {error}") from None
            if fine:
                high = frequency
            else:
                low[band] = frequency
        ratio = high / low[middle]
        return {band: (frequency, frequency * ratio) for band, frequency in low.items()}

    def plan(self, bands):
        """{band: f at fine mid-scale}, for the nominal band plan."""
        steps, windows = [], []
        now = 0.0
        for band in bands:
            settle = START_S if not steps else PLAN_SETTLE_S
            steps.append((now, band, PLAN_FINE))
            window = PLAN_WINDOW_S * (1 + band / 40)
            windows.append((band, now + settle, now + settle + window))
            now += settle + window
        top = PLAN_TOP_HZ / (self.settings["res_scale"] * self.settings["cap_scale"])
        time, positive, negative, _, _ = self.simulate(steps, now, SEARCH_STEPS, top)
        table = {}
        for band, start, stop in windows:
            try:
                table[band] = window_frequency(time, positive, negative, start, stop, PLAN_SETTLED, 3)
            except ValueError as error:
                raise spice.BenchError(f"{self.name}: band {band} at fine {PLAN_FINE}: {error}") from None
        return table

    def measured(self, bands, plan, first_run):
        top = top_frequency(plan, bands) if plan else None
        try:
            return self.spans(bands, top)
        except spice.BenchError as error:
            # A slow start can leave the first window still moving, and a seed far below the
            # target can cross too few times in a window sized for it; the same bands are
            # measured again with the start and the windows doubled.
            if not first_run or not ("still moving" in str(error) or "rising crossings" in str(error)):
                raise
            return self.spans(bands, top, 2)

    def search(self, first, plan=None, known=None):
        """(band, fine code, spans) reaching the target, or a BenchError saying why not.

        known holds spans already measured, which stand in for the first run. When no measured band
        holds the target, the next run is centred by the nominal band plan scaled to this seed's
        measured frequency, or else takes the bands next to the measured ones.
        """
        spans = dict(known or {})
        bands = sorted(first)
        for attempt in range(SEARCHES):
            if attempt or not known:
                spans.update(self.measured(bands, plan, attempt == 0))
            try:
                choice, fine = choose(spans, self.target)
            except ValueError as error:
                raise spice.BenchError(f"{self.name}: {error}") from None
            if fine is not None:
                return choice, fine, spans
            bands = recentred(spans, plan, self.target, choice) if plan and isinstance(choice, str) else []
            if not bands or set(bands) <= set(spans):
                bands = next_bands(spans, choice)
            if not bands:
                edge = "band 0 at fine 1023" if choice == "higher" else f"band {BANDS - 1} at fine 0"
                raise spice.BenchError(f"{self.name}: cannot reach {self.target / 1e9:.3f} GHz, {edge} is as far as it goes")
        raise spice.BenchError(f"{self.name}: no band reaches {self.target / 1e9:.3f} GHz after {SEARCHES} searches")

    def duty(self, band, fine, spans, vdd):
        """(duty %, tank frequency Hz) at the target, the fine code refined from the measured frequency."""
        low, high = spans[band]
        window = DUTY_CYCLES / self.target
        extensions = 0
        attempt = 0
        while attempt <= REFINEMENTS:
            settle = DUTY_SETTLE_S * 2 ** extensions
            stop = settle + window * 1.05
            time, positive, negative, out, _ = self.simulate([(0.0, band, fine)], stop, DUTY_STEPS)
            try:
                frequency = window_frequency(time, positive, negative, settle, stop)
            except ValueError as error:
                if "still moving" not in str(error) or extensions == DUTY_EXTENSIONS:
                    raise
                extensions += 1
                continue
            if abs(frequency / self.target - 1.0) <= TOLERANCE:
                rising = measure.crossings(time, out, vdd / 2, 1)
                falling = measure.crossings(time, out, vdd / 2, -1)
                rising = rising[rising > settle]
                falling = falling[falling > settle]
                cycles = DUTY_CYCLES - 2
                check_clock(time, out, vdd, rising, frequency, cycles)
                duty = duty_pct(rising, falling, cycles)
                early = duty_pct(rising[:-(cycles // 2)], falling, cycles // 2)
                late = duty_pct(rising, falling, cycles // 2)
                if abs(late - early) <= DUTY_SETTLED:
                    return duty, frequency, fine
                if extensions == DUTY_EXTENSIONS:
                    raise spice.BenchError(f"{self.name}: duty still moving, {early:.3f}% then {late:.3f}%")
                extensions += 1
                continue
            fine = refine(fine, frequency, self.target, low, high)
            attempt += 1
        raise spice.BenchError(f"{self.name}: band {band} fine {fine} runs at {frequency / 1e9:.4f} GHz, "
                               f"more than {100 * TOLERANCE:g}% from the target after {REFINEMENTS} refinements")


def top_frequency(plan, bands):
    """A bound on the frequency of these bands under mismatch, from the nominal plan, to size the step."""
    known = sorted(plan)
    inverse = float(np.interp(min(bands), known, [plan[band] ** -2 for band in known]))
    return TOP_MARGIN * inverse ** -0.5


def recentred(spans, plan, target, direction):
    """Candidate bands from the nominal plan scaled by this seed's frequency in its measured bands."""
    bands = sorted(plan)
    inverse = np.array([plan[band] ** -2 for band in bands])
    ratios = []
    for band, (low, high) in spans.items():
        nominal = float(np.interp(band, bands, inverse)) ** -0.5
        ratios.append(np.sqrt(low * high) / nominal)
    scaled = {band: frequency * float(np.mean(ratios)) for band, frequency in plan.items()}
    centre = band_estimate(scaled, target)
    if direction == "higher":
        centre = min(centre, min(spans) - 1 - CANDIDATES // 2)
    else:
        centre = max(centre, max(spans) + 1 + CANDIDATES // 2)
    low = min(max(0, centre - CANDIDATES // 2), BANDS - CANDIDATES)
    return [band for band in range(low, low + CANDIDATES) if band not in spans]


def first_bands(plan, target):
    centre = band_estimate(plan, target)
    low = min(max(0, centre - CANDIDATES // 2), BANDS - CANDIDATES)
    return list(range(low, low + CANDIDATES))


def prepare(settings):
    netlist = settings["netlist"].read_text()
    missing = [cell for cell in CELLS if not spice.defines(netlist, cell)]
    if missing:
        raise spice.BenchError("the netlist lacks " + ", ".join(missing))
    folder = settings["dir"]
    spice.write_spiceinit(folder)
    return circuit(netlist, spice.kit_cells(KIT, netlist))


# MAIN

def duty_bench(settings):
    text = prepare(settings)
    folder = settings["dir"]
    nominal = Seed(0, folder, settings, text, TARGET_HZ)
    plan = nominal.plan(PLAN_BANDS)
    first = first_bands(plan, TARGET_HZ)
    print("nominal band plan at fine 512: " + ", ".join(f"band {band} {frequency / 1e9:.3f} GHz"
                                                        for band, frequency in sorted(plan.items())), flush=True)
    cpu = nominal.cpu
    results, failures = {}, []
    # The first duty run of a seed takes its fine code from a straight line between the band's fine
    # ends, and the fine curve bows above that line: in the middle of the span it landed 0.6 to 0.9%
    # above the target at ss, past the tolerance, so that most seeds needed a second duty run. Each
    # seed's code is bent by the median bow of the seeds before it, read from their last duty runs.
    bends = []
    with open(folder / "duty.csv", "w") as table:
        table.write("seed,band,fine,frequency_ghz,duty_pct,runs,cpu_s\n")
        for seed in SEEDS:
            runner = Seed(seed, folder, settings, text, TARGET_HZ)
            try:
                band, fine, spans = runner.search(first, plan)
                if bends:
                    fine = bent_code(fine, float(np.median(bends)))
                duty, frequency, fine = runner.duty(band, fine, spans, settings["vdd"])
                bend = bend_of(fine, frequency, *spans[band])
                if bend is not None:
                    bends.append(bend)
                results[seed] = duty
                table.write(f"{seed},{band},{fine},{frequency / 1e9:.4f},{duty:.3f},{runner.runs},{runner.cpu:.1f}\n")
            except (spice.BenchError, ValueError) as error:
                failures.append(f"seed {seed}: {error}")
                table.write(f"{seed},,,,failed,{runner.runs},{runner.cpu:.1f}\n")
            table.flush()
            cpu += runner.cpu
    print(f"cpu_s = {cpu:.1f}")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    low, high, sigma = spread(list(results.values()))
    print(f"duty_low_pct = {low:.3f}")
    print(f"duty_high_pct = {high:.3f}")
    print(f"duty_sigma_pct = {sigma:.3f}")
    return 0


# REACH AT THE OTHER CORNERS
# Each seed must oscillate and some band must hold the target inside its fine span: 4.5 GHz at tt,
# 3.0 and 4.5 GHz at ff. The corners are the locked ones at their own temperatures.

CORNERS = {
    "tt": {"models": "7nm_TT.pm", "temp": 25, "vdd": 0.70, "scale": 1.0, "targets": (4.5e9,)},
    "ff": {"models": "7nm_FF.pm", "temp": -40, "vdd": 0.735, "scale": 0.8, "targets": (3.0e9, 4.5e9)},
}
WIRE_FF = 0.15


def corner_settings(corner, folder, netlist):
    values = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(f"* {corner}\n.include {spice.PDK_ROOT / 'asap7/models/ngspice' / values['models']}\n"
                      f".option seed=1 method=trap\n.temp {values['temp']}\n.param vdd={values['vdd']}\n"
                      f".param res_scale={values['scale']}\n.param cap_scale={values['scale']}\n"
                      f".param wire_ff={WIRE_FF}\n")
    return {"header": header, "netlist": netlist, "dir": folder, "corner": corner, "vdd": values["vdd"],
            "res_scale": values["scale"], "cap_scale": values["scale"]}


def reach(settings, targets, seeds):
    """{target: {seed: (band, fine code, f at fine 0, f at fine 1023) or the reason it failed}}, CPU seconds.

    One run per seed measures the candidate bands of every target together; a target that none of
    them holds gets its own searches.
    """
    text = prepare(settings)
    nominal = Seed(0, settings["dir"], settings, text, min(targets))
    plan = nominal.plan(PLAN_BANDS)
    firsts = {target: first_bands(plan, target) for target in targets}
    together = sorted(set().union(*firsts.values()))
    cpu = nominal.cpu
    found = {target: {} for target in targets}
    for seed in seeds:
        runner = Seed(seed, settings["dir"], settings, text, min(targets))
        try:
            known = runner.measured(together, plan, True)
        except (spice.BenchError, ValueError) as error:
            known = str(error).split(": ", 1)[-1]
        for target in targets:
            if isinstance(known, str):
                found[target][seed] = known
                continue
            runner.target = target
            try:
                band, fine, spans = runner.search(firsts[target], plan, known)
                found[target][seed] = (band, fine) + spans[band]
            except (spice.BenchError, ValueError) as error:
                found[target][seed] = str(error).split(": ", 1)[-1]
        cpu += runner.cpu
    return found, cpu


def table(results, cpu, commit, seeds):
    lines = ["# Oscillation and reach under mismatch", "",
             "This file is generated by `make mismatch` (benches/buffer.py --reach); do not edit it by hand.",
             f"It was made from commit {commit} on the schematic netlists (pre-layout), with a 10 mV sigma threshold "
             f"offset on every transistor of the oscillator, its loads and the output buffer, drawn per device per "
             f"instance path, for seeds {seeds[0]} to {seeds[-1]}. The CPU time was {cpu:.0f} s.", "",
             "A seed reaches a target when it oscillates and some band holds the target inside its fine span. "
             "The fine span of each band comes from its measured frequency at fine code 0 and the ratio "
             "between fine codes 1023 and 0 measured in the middle band of the search.", ""]
    lines += ["| corner | target (GHz) | seeds reaching | failing seeds |", "|---|---|---|---|"]
    for (corner, target), found in results.items():
        failing = [seed for seed, value in found.items() if isinstance(value, str)]
        lines.append(f"| {corner} | {target / 1e9:.1f} | {len(found) - len(failing)} of {len(found)} | "
                     f"{', '.join(str(seed) for seed in failing) or 'none'} |")
    for (corner, target), found in results.items():
        lines += ["", f"## {corner}, {target / 1e9:.1f} GHz", "",
                  "| seed | band | fine code | band at fine 0 (GHz) | band at fine 1023 (GHz) | failure |",
                  "|---|---|---|---|---|---|"]
        for seed, value in found.items():
            if isinstance(value, str):
                lines.append(f"| {seed} | | | | | {value} |")
            else:
                band, fine, low, high = value
                lines.append(f"| {seed} | {band} | {fine} | {low / 1e9:.3f} | {high / 1e9:.3f} | |")
    return "\n".join(lines) + "\n"


def reach_table(arguments):
    netlist = Path(arguments.netlist).resolve()
    seeds = tuple(arguments.seeds) if arguments.seeds else SEEDS
    results, cpu = {}, 0.0
    for corner in arguments.corners:
        targets = CORNERS[corner]["targets"]
        folder = Path(arguments.folder).resolve() / corner
        found, used = reach(corner_settings(corner, folder, netlist), targets, seeds)
        cpu += used
        for target in targets:
            results[(corner, target)] = found[target]
            print(f"{corner} {target / 1e9:.1f} GHz: {sum(not isinstance(v, str) for v in found[target].values())} "
                  f"of {len(seeds)} seeds reach", flush=True)
    Path(arguments.out).write_text(table(results, cpu, arguments.commit, seeds))
    print(f"cpu_s = {cpu:.1f}")
    return 0 if all(not isinstance(v, str) for found in results.values() for v in found.values()) else 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, nargs="*", help="run these seeds only (a design aid, not the row)")
    parser.add_argument("--reach", action="store_true", help="oscillation and reach at tt and ff, written as a table")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--netlist", default="build/mismatch/netlist.sp", help="leaf cells for --reach")
    parser.add_argument("--folder", default="build/mismatch", help="run folder for --reach")
    parser.add_argument("--out", default="doc/mismatch.md")
    parser.add_argument("--commit", default="unknown")
    arguments = parser.parse_args()
    if arguments.reach:
        return reach_table(arguments)
    global SEEDS
    if arguments.seeds:
        SEEDS = tuple(arguments.seeds)
    return duty_bench(spice.environment())


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, ValueError, OSError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
