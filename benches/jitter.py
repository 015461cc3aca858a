#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import measure
import spice

ROOT = Path(__file__).resolve().parents[1]
OSCILLATOR = ROOT / "analog" / "dorilo_osc.spice"

# OPERATING POINT
TARGET_HZ = 4.0e9
REFERENCE_HZ = 250e6
RATIO = 16
SKIP_ONE_IN = 4  # one pulse in four is skipped while locked
WIDTH_CODE = (0, 1)  # w0, w1
BAND_FROM_HZ = 10e3
BAND_TO_HZ = 100e6
OFFSET_HZ = 1e6

# START
# Every transient starts from the operating point with osc_en high, so the bias and vreg start
# settled. With node A held 50 mV either side of 0.25 V the rails draw about what the running tank
# draws, so vreg moved by 0.4 mV at most (tt, ss and ff, nominal, band and fine for 4 GHz,
# cells of commit af7c61e), and f was within 0.005% of its final value from 0.6, 2.9 and 3.4 ns at
# ss, tt and ff. Skipping gmin stepping and the 1 ps steps over the first 40 ps follow
# benches/buffer.py, which gives the reasons. The shunt is 100 MOhm on every node, as in the loop
# bench: with 10 GOhm the strobed free run and the realignment run at ff failed their operating
# point (source stepping failed, cells of commit be741f9). 100 MOhm passes 7 nA at 0.7 V.
KICK_V = (0.30, 0.20)  # a_p, a_n held through the operating point
OPERATING_POINT = "itl1=500 rshunt=1e8 gminsteps=0"
BREAKPOINT_S = 1e-12
BREAKPOINTS = 40

# SEARCH RUNS
BANDS = 64
SEARCH_BANDS = (0, 12, 24, 36, 48)
SEARCH_FINE = (0, 341, 682, 1023)
SEGMENT_S = 2.5e-9
WINDOW_S = 1.5e-9
FIRST_SEGMENT_S = 3.0e-9  # f within 0.03% from 1.5 ns at every corner (see START)
SEARCH_STEPS_PER_CYCLE = 40
MIN_AMPLITUDE_V = 0.03
# The tank settles for 1 to 2 ns after a band step; these spreads are enough to choose the
# code, and the kick run measures the frequency itself.
BAND_SPREAD = 0.02
FINE_SPREAD = 0.005

# KICKS
KICK_NODES = ("a_p", "a_n", "b_p", "b_n", "rail1", "rail2")
KICKS_PER_NODE = 7
KICK_SPACING_CYCLES = 5
KICK_SETTLE_CYCLES = 3
KICK_WIDTH_S = 2e-12
KICK_TANK_FRACTION = 0.05  # of the charge swing of a 40 fF node
KICK_RAIL_C = 0.5e-15
TANK_NODE_FARADS = 40e-15
ISF_START_S = 3.0e-9  # f within 0.005% from 3.4 ns at every corner, with the first kick 1.5 ns later
ISF_CLEAN_CYCLES = 6
ISF_STEPS_PER_CYCLE = 50
ISF_HARMONICS = 3
RAIL_HARMONICS = 2

# FROZEN PHASES
PHASES = 8
SENSE_OHMS = 1.0
NOISE_DECADES = 5  # noise points from f0 / 1e5 to f0, one a decade
PAIR_FLOOR = 1e-2  # a pair is run when some source puts this share of the strongest power into both nets

# REALIGNMENT RUN
BETA_DETUNE = 0.003
BETA_PERIODS = 5
BETA_RECOVERY_CYCLES = 12  # the tank amplitude and rails settle for about 3 ns after a pulse
# 2 ps steps at 4 GHz, as in the loop bench, resolve the 16 ps pulse and the fastest edges of
# pulse_gen. At 40 steps a cycle (6.2 ps) the realignment run at ff stopped with "timestep too
# small" 19.3 ns in (cells of commit be741f9, 100 MOhm shunts); 4 ps and 2 ps ran through.
BETA_STEPS_PER_CYCLE = 125

# SUPPLY
# The pushing read from windows 1.5 ns after the operating point agreed within 0.5% with windows
# from 8.5 ns (ss and ff, nominal, cells of commit af7c61e).
SUPPLY_STEP_MV = 5.0  # the two pushing runs sit this far either side of the corner's vdd
SUPPLY_SPREAD = 5e-4
SUPPLY_DENSITY_V = 10e-9  # white, at the core's supply pin: a quiet on-chip branch
SENSITIVITY_DENSITY_V = 1e-6
REFERENCE_OHMS = 200
REFERENCE_EDGE_S = 30e-12

GOLDEN = (math.sqrt(5) - 1) / 2
KIT_INVERTER = "INVx1_ASAP7_75t_L"


class JitterError(Exception):
    pass


# INPUT CHECKS

def _array(name, values, dimensions=1):
    if values is None:
        raise JitterError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise JitterError(f"{name} is not numeric: {error}") from None
    if array.ndim != dimensions:
        raise JitterError(f"{name} must have {dimensions} dimension(s), not shape {array.shape}")
    if array.size == 0:
        raise JitterError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise JitterError(f"{name} holds a non-finite value")
    return array


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise JitterError(f"{name} must be positive and finite, not {value!r}")
    return number


# IMPULSE SENSITIVITY

def kick_response(crossing_times, rising, kick_times, settle_s, guard_s):
    """Phase of each kick and the phase shift it left, from the tank's zero crossings.

    crossing_times holds every zero crossing of the differential tank voltage, rising
    marks the rising ones. The crossings between two kicks lie on one lattice of
    half-period spacing; all segments share the spacing and each has its own offset.
    A crossing within settle_s after a kick (amplitude recovery) or within guard_s of
    a kick is left out. Returns (phases in rad from the rising crossing, phase shifts in
    rad, positive when the tank was advanced, half period, rms fit residual).
    """
    times = _array("crossing times", crossing_times)
    rising = np.asarray(rising, dtype=bool)
    kicks = _array("kick times", kick_times)
    settle_s = float(settle_s)
    guard_s = float(guard_s)
    if rising.shape != times.shape:
        raise JitterError("crossing directions and times differ in length")
    if np.any(np.diff(times) <= 0) or np.any(np.diff(kicks) <= 0):
        raise JitterError("crossing and kick times must increase")
    if kicks[0] <= times[0] or kicks[-1] >= times[-1]:
        raise JitterError("every kick must lie inside the crossing record")

    # A kick next to a crossing can add a crossing pair, so crossings near a kick are
    # dropped and each segment is indexed against the lattice of the one before it.
    segment = np.searchsorted(kicks, times)
    previous_kick = np.where(segment > 0, kicks[np.maximum(segment - 1, 0)], -np.inf)
    next_kick = np.where(segment < kicks.size, kicks[np.minimum(segment, kicks.size - 1)], np.inf)
    used = (times - previous_kick >= max(settle_s, guard_s)) & (next_kick - times >= guard_s)
    counts = np.bincount(segment[used], minlength=kicks.size + 1)
    if np.any(counts < 2):
        bad = int(np.argmax(counts < 2))
        raise JitterError(f"segment {bad} between kicks has {counts[bad]} settled crossings, 2 needed")

    index = np.zeros(times.size, dtype=int)
    offset = half = None
    for part in range(kicks.size + 1):
        chosen = np.nonzero(used & (segment == part))[0]
        if part == 0:
            local = np.arange(chosen.size) + (0 if rising[chosen[0]] else 1)
            half = (times[chosen[-1]] - times[chosen[0]]) / (local[-1] - local[0])
        else:
            local = np.rint((times[chosen] - offset) / half).astype(int)
        if np.any(np.diff(local) <= 0) or np.any((local % 2 == 0) != rising[chosen]):
            raise JitterError(f"the crossings of segment {part} do not alternate in direction")
        index[chosen] = local
        offset = float(np.mean(times[chosen] - local * half))

    rows = int(used.sum())
    matrix = np.zeros((rows, kicks.size + 2))
    matrix[np.arange(rows), segment[used]] = 1.0
    matrix[:, -1] = index[used]
    solution, *_ = np.linalg.lstsq(matrix, times[used], rcond=None)
    offsets, half = solution[:-1], solution[-1]
    if half <= 0:
        raise JitterError("the fitted half period is not positive")
    residual = float(np.sqrt(np.mean((matrix @ solution - times[used]) ** 2)))

    shifts = -math.pi * np.diff(offsets) / half
    phases = 2 * math.pi * np.mod((kicks - offsets[:-1]) / (2 * half), 1.0)
    return phases, shifts, half, residual


def fit_isf(phases, values, harmonics):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of a periodic function sampled at phases."""
    phases = _array("phases", phases)
    values = _array("values", values)
    if phases.shape != values.shape:
        raise JitterError("phases and values differ in length")
    if int(harmonics) != harmonics or harmonics < 0:
        raise JitterError(f"harmonic count must be a whole number, not {harmonics!r}")
    columns = 2 * int(harmonics) + 1
    if phases.size < columns + 2:
        raise JitterError(f"{phases.size} samples are too few for {harmonics} harmonics")
    matrix = _fourier_matrix(phases, int(harmonics))
    if np.linalg.matrix_rank(matrix) < columns:
        raise JitterError("the sample phases do not spread over the cycle")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def _fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    return np.stack(columns, axis=1)


def isf_value(coefficients, phases):
    coefficients = _array("coefficients", coefficients)
    if coefficients.size % 2 != 1:
        raise JitterError("ISF coefficients must be c0 and cosine-sine pairs")
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    return _fourier_matrix(phases, coefficients.size // 2) @ coefficients


def isf_rms(coefficients):
    coefficients = _array("coefficients", coefficients)
    return math.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(coefficients[1:] ** 2))


# NOISE OF THE FROZEN PHASES

def cross_spectra(singles, pairs, nodes):
    """Real cross-spectral matrices of each noise source into the held nodes.

    singles[n] holds the power each source puts into node n alone (shape sources x
    frequencies), pairs[(n, m)] the power it puts into the sum of nodes n and m. The
    cross term follows from |a + b|^2 = |a|^2 + |b|^2 + 2 Re(a b*).
    """
    count = len(nodes)
    if count == 0:
        raise JitterError("no held nodes")
    first = _array(f"noise into {nodes[0]}", singles.get(nodes[0]), 2)
    matrix = np.zeros(first.shape + (count, count))
    for i, node in enumerate(nodes):
        power = _array(f"noise into {node}", singles.get(node), 2)
        if power.shape != first.shape:
            raise JitterError(f"noise into {node} has shape {power.shape}, not {first.shape}")
        matrix[..., i, i] = power
    for i in range(count):
        for j in range(i + 1, count):
            key = (nodes[i], nodes[j])
            power = pairs.get(key, pairs.get((nodes[j], nodes[i])))
            power = _array(f"noise into {nodes[i]} + {nodes[j]}", power, 2)
            if power.shape != first.shape:
                raise JitterError(f"noise into {key} has the wrong shape")
            cross = 0.5 * (power - matrix[..., i, i] - matrix[..., j, j])
            # a real pair cannot correlate beyond one
            limit = np.sqrt(matrix[..., i, i] * matrix[..., j, j])
            cross = np.clip(cross, -limit, limit)
            matrix[..., i, j] = cross
            matrix[..., j, i] = cross
    return matrix


def weighted_power(matrix, weights):
    """Power of sum_n w_n i_n for each source: w' C w."""
    weights = _array("weights", weights)
    return np.einsum("...nm,n,m->...", matrix, weights, weights)


def signed_vectors(matrices):
    """A real transfer vector per phase for one rank-one source, with one sign over the phases.

    matrices has shape phases x nodes x nodes. The vector at each phase is the column of
    its strongest node scaled to length; its sign is chosen to agree with the strongest
    phase's vector, or with its neighbour's when nearly orthogonal to it.
    """
    matrices = np.asarray(matrices, dtype=float)
    count = matrices.shape[0]
    vectors = np.zeros(matrices.shape[:2])
    for k in range(count):
        diagonal = np.diag(matrices[k])
        strongest = int(np.argmax(diagonal))
        if diagonal[strongest] > 0:
            vectors[k] = matrices[k][:, strongest] / math.sqrt(diagonal[strongest])
    norms = np.linalg.norm(vectors, axis=1)
    anchor = int(np.argmax(norms))
    if norms[anchor] == 0:
        return vectors
    home = int(np.argmax(np.abs(vectors[anchor])))
    if vectors[anchor, home] < 0:
        vectors[anchor] = -vectors[anchor]
    for step in range(1, count):
        for k in ((anchor + step) % count, (anchor - step) % count):
            neighbour = vectors[(k - 1) % count] if k == (anchor + step) % count else vectors[(k + 1) % count]
            reference = vectors[anchor]
            dot = vectors[k] @ reference
            if abs(dot) < 0.3 * norms[k] * norms[anchor]:
                dot = vectors[k] @ neighbour
            if dot < 0:
                vectors[k] = -vectors[k]
    return vectors


def coherent_rate(matrices, weights):
    """Low-frequency phase-rate amplitude of one source: mean over phases of w_k . v_k."""
    weights = np.asarray(weights, dtype=float)
    vectors = signed_vectors(matrices)
    return float(np.mean(np.sum(weights * vectors, axis=1)))


# SPECTRA AND JITTER

def offset_grid(low=BAND_FROM_HZ, high=BAND_TO_HZ, points_per_decade=40):
    low = _positive("lowest offset", low)
    high = _positive("highest offset", high)
    if not high > low:
        raise JitterError("the highest offset must exceed the lowest")
    count = int(math.ceil(points_per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def phase_spectrum(offsets, white_rate, flicker_offsets, flicker_rate):
    """Single-sided phase spectrum S_phi in rad^2/Hz.

    white_rate is the white phase-rate density in (rad/s)^2/Hz, flicker_rate the
    flicker part at flicker_offsets; the flicker is interpolated as a power law.
    """
    offsets = _array("offsets", offsets)
    if white_rate < 0:
        raise JitterError("the white phase-rate density is negative")
    rate = np.full(offsets.shape, float(white_rate))
    if flicker_offsets is not None:
        rate = rate + power_law(flicker_offsets, flicker_rate, offsets)
    return rate / (2 * math.pi * offsets) ** 2


def power_law(frequencies, values, at):
    """Log-log interpolation, extended by the end slopes; zeros stay zero."""
    frequencies = _array("frequencies", frequencies)
    values = _array("values", values)
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise JitterError("frequencies must be positive and increasing")
    if np.any(values < 0):
        raise JitterError("a power density is negative")
    at = np.asarray(at, dtype=float)
    if np.all(values == 0):
        return np.zeros_like(at)
    floor = values[values > 0].min() * 1e-30
    logs = np.log10(np.maximum(values, floor))
    x = np.log10(frequencies)
    result = np.interp(np.log10(at), x, logs)
    if x.size >= 2:
        low = np.log10(at) < x[0]
        high = np.log10(at) > x[-1]
        slope_low = (logs[1] - logs[0]) / (x[1] - x[0])
        slope_high = (logs[-1] - logs[-2]) / (x[-1] - x[-2])
        result[low] = logs[0] + slope_low * (np.log10(at[low]) - x[0])
        result[high] = logs[-1] + slope_high * (np.log10(at[high]) - x[-1])
    return 10 ** result


def dbc(spectrum):
    """L(f) in dBc/Hz from the single-sided phase spectrum."""
    spectrum = _array("phase spectrum", spectrum)
    if np.any(spectrum <= 0):
        raise JitterError("a phase spectrum must be positive")
    return 10 * np.log10(spectrum / 2)


def rms_jitter(offsets, spectrum, carrier_hz, low=BAND_FROM_HZ, high=BAND_TO_HZ):
    """rms jitter in seconds of a single-sided phase spectrum integrated from low to high."""
    offsets = _array("offsets", offsets)
    spectrum = _array("phase spectrum", spectrum)
    carrier_hz = _positive("carrier", carrier_hz)
    if offsets.shape != spectrum.shape:
        raise JitterError("offsets and spectrum differ in length")
    if np.any(np.diff(offsets) <= 0):
        raise JitterError("offsets must increase")
    if np.any(spectrum < 0):
        raise JitterError("a phase spectrum is negative")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise JitterError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    inside = (offsets >= low * (1 - 1e-9)) & (offsets <= high * (1 + 1e-9))
    return math.sqrt(power_law_integral(offsets[inside], spectrum[inside])) / (2 * math.pi * carrier_hz)


def power_law_integral(frequencies, values):
    """Integral of a density taken as a power law between neighbouring points (exact for f^k)."""
    lower, upper = frequencies[:-1], frequencies[1:]
    first, second = values[:-1], values[1:]
    ratio = upper / lower
    total = 0.0
    for f1, s1, s2, r in zip(lower, first, second, ratio):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * f1 * (r - 1)
            continue
        k = math.log(s2 / s1) / math.log(r)
        if abs(k + 1) < 1e-9:
            total += s1 * f1 * math.log(r)
        else:
            total += s1 * f1 * (r ** (k + 1) - 1) / (k + 1)
    return total


def pulse_pattern(beta, ratio=RATIO, skip_one_in=SKIP_ONE_IN):
    """Per-cycle factor on the phase error over one pattern: 1 - beta at a pulse, 1 elsewhere.

    Cycle 0 of every reference period carries the pulse; the last period of the
    pattern is skipped. skip_one_in 0 means no pulse is skipped.
    """
    if not 0 < beta < 2:
        raise JitterError(f"the realignment factor must lie between 0 and 2, not {beta!r}")
    if int(ratio) != ratio or ratio < 1:
        raise JitterError(f"the ratio must be a positive whole number, not {ratio!r}")
    if int(skip_one_in) != skip_one_in or skip_one_in == 1 or skip_one_in < 0:
        raise JitterError(f"the skip pattern must be 0 or a whole number of at least 2, not {skip_one_in!r}")
    periods = max(int(skip_one_in), 1)
    factors = np.ones(periods * int(ratio))
    for period in range(periods):
        if skip_one_in and period == periods - 1:
            continue
        factors[period * int(ratio)] = 1.0 - beta
    return factors


def injection_shaping(offsets, beta, carrier_hz, ratio=RATIO, skip_one_in=SKIP_ONE_IN):
    """Time-averaged power transfers of the injection: (oscillator, reference).

    The phase error is a periodically time-varying system sampled once a cycle,
    e[k] = c[k] (e[k-1] + w[k]), with c from pulse_pattern. The time-averaged output
    spectrum of such a system is the mean, over the input's position in the pattern, of
    the energy spectrum of the impulse response. The oscillator factor is relative to the
    free-running phase spectrum. The reference factor applies to the reference timing
    spectrum (an edge sequence at carrier / ratio) referred to output phase; it is 1 at dc.
    """
    offsets = _array("offsets", offsets)
    carrier_hz = _positive("carrier", carrier_hz)
    factors = pulse_pattern(beta, ratio, skip_one_in)
    length = factors.size
    step = 1 / carrier_hz
    z = np.exp(-2j * math.pi * offsets * step)
    tail = 1 / (1 - np.prod(factors) * z ** length)
    powers = z[:, None] ** np.arange(length)[None, :]

    oscillator = np.zeros(offsets.shape)
    reference = np.zeros(offsets.shape)
    pulses = 0
    for start in range(length):
        rolled = np.roll(factors, -start)
        response = np.cumprod(rolled)
        oscillator += np.abs(powers @ response * tail) ** 2
        if factors[start] != 1.0:
            pulses += 1
            after = (1 - factors[start]) * np.concatenate([[1.0], np.cumprod(rolled[1:])])
            reference += np.abs(powers @ after * tail) ** 2
    oscillator *= (2 * math.pi * offsets * step) ** 2 / length
    reference /= ratio * length
    return oscillator, reference


def supply_jitter(offsets, carrier_hz, beta, pushing_hz_per_v, density_v):
    """rms jitter in seconds from white supply noise of density_v (V/rtHz, single-sided).

    The supply moves the frequency by pushing_hz_per_v, so the free-running phase takes
    S_phi = (K S_v) / f^2 with K squared, and the injection shapes it as it shapes the
    oscillator's own noise.
    """
    offsets = _array("offsets", offsets)
    carrier_hz = _positive("carrier", carrier_hz)
    density_v = _positive("supply noise density", density_v)
    try:
        pushing_hz_per_v = float(pushing_hz_per_v)
    except (TypeError, ValueError):
        raise JitterError(f"the pushing is not a number: {pushing_hz_per_v!r}") from None
    if not math.isfinite(pushing_hz_per_v):
        raise JitterError("the pushing is not finite")
    rate = (2 * math.pi * pushing_hz_per_v * density_v) ** 2
    high_pass, _ = injection_shaping(offsets, beta, carrier_hz)
    return rms_jitter(offsets, phase_spectrum(offsets, rate, None, None) * high_pass, carrier_hz)


def pushing_slope(low_hz, high_hz, step_v):
    """Hz per volt from two frequencies step_v below and above a supply (central difference)."""
    low_hz = _positive("frequency below", low_hz)
    high_hz = _positive("frequency above", high_hz)
    step_v = _positive("supply step", step_v)
    return (high_hz - low_hz) / (2 * step_v)


def realignment_factor(before, after):
    """beta from the tank's lattice offset against each release, before and after the pulse.

    after = u0 + (1 - beta) (before - u0); both in seconds, folded to the nearer crossing.
    beta above 1 means the pulse overshoots and the error changes sign.
    """
    before = _array("offsets before the pulses", before)
    after = _array("offsets after the pulses", after)
    if before.shape != after.shape or before.size < 3:
        raise JitterError("at least three pulses with offsets before and after are needed")
    spread = np.ptp(before)
    if spread <= 0:
        raise JitterError("the offsets before the pulses do not differ, so beta is not defined")
    slope, _ = np.polyfit(before, after, 1)
    beta = 1.0 - slope
    if not 0 < beta < 2:
        raise JitterError(f"the realignment factor {beta:.3f} does not converge (0 < beta < 2)")
    return float(beta)


def edge_timing(white_current, flicker_current, flicker_offsets, current, window_s, edge_hz, offsets):
    """Single-sided timing spectrum (s^2/Hz) of an edge at the offsets.

    A node is charged by current for window_s before it switches; the noise current
    integrated over the window moves the edge by q / current. White noise gives an
    edge variance of S window / 2, spread evenly to edge_hz / 2 by the sampling; the
    flicker at an offset moves every edge alike.
    """
    current = _positive("switching current", current)
    window_s = _positive("switching window", window_s)
    edge_hz = _positive("edge rate", edge_hz)
    offsets = _array("offsets", offsets)
    if white_current < 0:
        raise JitterError("white noise current density is negative")
    variance = white_current * window_s / 2 / current ** 2
    timing = np.full(offsets.shape, variance * 2 / edge_hz)
    if flicker_offsets is not None:
        timing = timing + power_law(flicker_offsets, flicker_current, offsets) * (window_s / current) ** 2
    return timing


# RAW FILES

def read_raw(path):
    """Vectors of an ASCII ngspice raw file of one real plot: {name: array}.

    A name can repeat (the OSDI model lists some noise parts twice); repeats get a
    #2, #3 suffix.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise JitterError(f"cannot read {path}: {error}") from None
    lines = text.splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = next(i for i, line in enumerate(lines) if line.startswith("Variables:"))
        values_at = next(i for i, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError, IndexError):
        raise JitterError(f"{path} is not an ASCII raw file") from None
    names = []
    seen = {}
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise JitterError(f"{path}: garbled variable line {line!r}")
        name = fields[1]
        seen[name] = seen.get(name, 0) + 1
        names.append(name if seen[name] == 1 else f"{name}#{seen[name]}")
    if len(names) != count:
        raise JitterError(f"{path} lists {len(names)} variables, not {count}")
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != (count + 1) * points:
        raise JitterError(f"{path} holds {len(tokens)} values, not {count + 1} x {points}")
    try:
        numbers = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise JitterError(f"{path}: a value is not a number") from None
    table = numbers
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path} holds a non-finite value")
    return {name: table[:, i] for i, name in enumerate(names)}


def source_noise(vectors):
    """Per source: (total power, flicker power) arrays over frequency, from onoise_ vectors in V/rtHz."""
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"
             and "#" not in name}
    sources = {}
    for name in names:
        if "_" in name[len("onoise_"):] and name.rsplit("_", 1)[0] in names:
            continue
        total = vectors[name] ** 2
        flicker = vectors.get(f"{name}_1overf")
        sources[name[len("onoise_"):]] = (total, flicker ** 2 if flicker is not None else np.zeros_like(total))
    if not sources:
        raise JitterError("the noise run lists no source; it needs a summary count")
    return sources


# NETLIST TEXT

def element_nets(fields):
    kind = fields[0][0].lower()
    if kind in "nm":
        return fields[1:5]
    if kind in "rclvidb":
        return fields[1:3]
    if kind in "eg":
        return fields[1:5]
    if kind == "x":
        nodes = [field for field in fields[1:] if "=" not in field]
        return nodes[:-1]
    raise JitterError(f"element kind {fields[0]!r} is not handled")


def subcircuit_block(text, name):
    lines = spice.joined_lines(text)
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"^\s*\.subckt\s+{re.escape(name)}\s", line, re.I)), None)
    if start is None:
        raise JitterError(f"subcircuit {name} is not defined")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"^\s*\.ends", lines[i], re.I)), None)
    if end is None:
        raise JitterError(f"subcircuit {name} has no .ends")
    return lines[start:end + 1]


def probed(text, name):
    """The subcircuit with every inner net added to its ports, as (text, ports, inner nets)."""
    block = subcircuit_block(text, name)
    header = spice.strip_comment(block[0]).split()
    ports = [field for field in header[2:] if "=" not in field]
    inner = []
    for line in block[1:-1]:
        body = spice.strip_comment(line).strip()
        if not body or body[0] in "*.":
            continue
        for net in element_nets(body.split()):
            if net not in ports and net not in inner and net != "0":
                inner.append(net)
    lines = [f".subckt {name}_probed {' '.join(ports + inner)}"] + block[1:-1] + [f".ends {name}_probed"]
    return "\n".join(lines) + "\n", ports, inner


STEPPING_WARNING = re.compile(r"warning:\s*(singular matrix|(dynamic |true |spice3 )?gmin stepping failed"
                              r"|source stepping failed)", re.IGNORECASE)
STEPPING_DONE = re.compile(r"gmin stepping completed|source stepping completed|transient op finished successfully",
                           re.IGNORECASE)


def stepping_recovered(log):
    """True when every problem in an ngspice log is a stepping method that failed on its way to an
    operating point, and each operating point that began stepping was found."""
    problems = [match.group(0) for match in spice.PROBLEM.finditer(log)]
    if not problems or not all(STEPPING_WARNING.search(line) for line in problems):
        return False
    started = len(re.findall(r"starting (dynamic gmin|source) stepping", log, re.IGNORECASE))
    first = len(re.findall(r"starting dynamic gmin stepping", log, re.IGNORECASE)) or started
    return len(STEPPING_DONE.findall(log)) >= first


def instance_names(text, parent, cell):
    """Names of the instances of cell inside parent, in lower case."""
    names = []
    for line in subcircuit_block(text, parent)[1:-1]:
        fields = spice.strip_comment(line).split()
        if fields and fields[0][0].lower() == "x" and fields[-1].lower() == cell:
            names.append(fields[0].lower())
    if not names:
        raise JitterError(f"{parent} holds no {cell}")
    return names


def port_nets(text, parent, cell, port):
    """Nets on one port of every instance of cell inside parent."""
    ports = spice.subcircuits(text).get(cell)
    if ports is None or port not in ports:
        raise JitterError(f"{cell} has no port {port}")
    nets = []
    for line in subcircuit_block(text, parent)[1:-1]:
        fields = spice.strip_comment(line).split()
        if fields and fields[0][0].lower() == "x" and fields[-1].lower() == cell:
            net = element_nets(fields)[ports.index(port)]
            if net not in nets:
                nets.append(net)
    if not nets:
        raise JitterError(f"{parent} holds no {cell}")
    return nets


# DECKS

class Bench:
    """Decks and runs at one corner, with the CPU seconds of every ngspice run."""

    def __init__(self, settings):
        self.settings = settings
        self.folder = settings["dir"]
        self.cpu = 0.0
        header_text = settings["header"].read_text()
        self.vdd_defined = spice.header_defines_vdd(header_text)
        netlist_text = settings["netlist"].read_text()
        cells = spice.subcircuits(netlist_text)
        needed = ["bias_cgm", "rail_reg", "gm_cell", "fine_dac", "neg_res", "cap_bank", "inj_switch",
                  "sampler", "out_buffer", "ref_buffer", "pulse_gen"]
        missing = [cell for cell in needed if cell not in cells]
        if missing:
            raise JitterError("SIGNOFF_NETLIST lacks " + ", ".join(missing))
        oscillator_text = OSCILLATOR.read_text()
        whole = oscillator_text + netlist_text
        self.rails = port_nets(whole, "dorilo_osc", "gm_cell", "rail")
        if len(self.rails) != 2:
            raise JitterError(f"expected two gm_cell rails in dorilo_osc, found {self.rails}")
        probes = []
        self.inner = {}
        self.ports = {}
        for name, text in (("dorilo_osc", whole), ("out_buffer", netlist_text), ("sampler", netlist_text),
                           ("ref_buffer", netlist_text), ("pulse_gen", netlist_text)):
            block, ports, inner = probed(text, name)
            probes.append(block)
            self.inner[name] = inner
            self.ports[name] = ports
        # inner nets of the bias and the regulator, read by their instance paths in the transients
        self.core_nets = [f"xosc.{instance}.{net}" for cell in ("bias_cgm", "rail_reg")
                          for instance in instance_names(whole, "dorilo_osc", cell)
                          for net in probed(netlist_text, cell)[2]]
        self.probe_file = self.folder / "probed.spice"
        self.probe_file.write_text("\n".join(probes))
        spice.write_spiceinit(self.folder)
        self.kit_file = self.folder / "kit_cells.spice"
        self.kit_file.write_text(spice.kit_cells([KIT_INVERTER], netlist_text))

    # COMMON LINES

    def head(self, title, supply_mv=0.0):
        lines = [title,
                 f".include {self.settings['header']}",
                 f".include {self.settings['netlist']}",
                 f".include {self.probe_file}",
                 f".include {self.kit_file}"]
        if not self.vdd_defined:
            lines.append(f".param vdd={self.settings['vdd']}")
        supply = f"{{vdd+{supply_mv / 1000:.6g}}}" if supply_mv else "{vdd}"
        return lines + ["", "* SUPPLY", "vvss vss 0 0", f"vdd vdd vss {supply}"]

    def codes(self, schedule, transient=True):
        """Band and fine bits through 1 kOhm from sources stepped by schedule [(time, band, fine)]."""
        vdd = self.settings["vdd"]
        lines = ["", "* CODES", "ven enable_source vss dc {vdd}", "renable enable_source osc_en 1k"]
        bits = [(f"band{k}", 0, k) for k in range(6)] + [(f"fine{k}", 1, k) for k in range(10)]
        for net, field, bit in bits:
            levels = [vdd if entry[1 + field] >> bit & 1 else 0.0 for entry in schedule]
            if len(schedule) == 1 or not transient:
                lines.append(f"v{net} {net}_source vss dc {levels[0]:g}")
            else:
                points = [f"0 {levels[0]:g}"]
                for (start, *_), before, after in zip(schedule[1:], levels, levels[1:]):
                    points.append(f"{start:.6e} {before:g} {start + 25e-12:.6e} {after:g}")
                lines.append(f"v{net} {net}_source vss pwl({' '.join(points)})")
            lines.append(f"r{net} {net}_source {net} 1k")
        return lines

    def oscillator(self):
        inner = " ".join(f"osc_{net}" for net in self.inner["dorilo_osc"])
        bits = " ".join(f"band{k}" for k in range(6)) + " " + " ".join(f"fine{k}" for k in range(10))
        return ["", "* OSCILLATOR",
                f"xosc a_p a_n b_p b_n {bits} osc_en vdd vss {inner} dorilo_osc_probed"]

    def loads(self, injection=False):
        buffer_inner = " ".join(f"buf_{net}" for net in self.inner["out_buffer"])
        lines = ["", "* NEXT STAGES"]
        release, hold = ("strobe_release", "strobe_hold") if injection else ("strobe", "strobe")
        if not injection:
            lines += ["rpulse vss pulse 1k", "rstrobe vss strobe 1k"]
        lines += ["xinj a_p a_n pulse vss inj_switch"]
        for name, clock, inputs, output in (("sa", release, ("a_p", "a_n"), "pd_early"),
                                            ("sb", hold, ("b_p", "b_n"), "pd_polarity")):
            nets = {"clk": clock, "inp": inputs[0], "inn": inputs[1], "t0": "vss", "t1": "vss", "t2": "vss",
                    "t3": "trim_mid", "q": output, "vdd": "vdd", "vss": "vss"}
            lines.append(self.instance(f"xsampler_{name[1]}", "sampler", nets, f"{name}_"))
        lines += ["rtrim vdd trim_mid 1k",
                  f"xbuffer a_p a_n clk_out vdd vss {buffer_inner} out_buffer_probed",
                  "cdivider clk_out vss {1f*cap_scale}",
                  "", "* WIRE LOADS"]
        nets = ["a_p", "a_n", "b_p", "b_n", "pulse", "trim_mid", "pd_early", "pd_polarity", "clk_out", "osc_en"]
        nets += ["strobe_release", "strobe_hold"] if injection else ["strobe"]
        nets += [f"band{k}" for k in range(6)] + [f"fine{k}" for k in range(10)]
        lines += [f"Cw_{net} {net} vss {{wire_ff*cap_scale*1e-15}}" for net in nets]
        return lines

    def transient(self, name, lines, stop, max_step, vectors, options=()):
        """Run a transient deck; returns (time, {vector: values})."""
        data = f"{name}.data"
        # With the default charge tolerance the first time steps can stall on the few-femtofarad
        # nets (pulse_gen, or the oscillator at ff with steps near 4 ps).
        held = " ".join(f"{k * BREAKPOINT_S:.3e} 0" for k in range(BREAKPOINTS + 1))
        lines = lines + list(options) + ["", f".options chgtol=1e-16 {OPERATING_POINT}", "", "* START",
                         "* From the operating point with osc_en high, so the bias and vreg start settled.",
                         "* Node A and the blend node of out_buffer are held through the operating point",
                         "* and released at time zero. The points of the breakpoint source only hold the",
                         "* step down while the tank is released.",
                         f".ic v(a_p)={KICK_V[0]:g} v(a_n)={KICK_V[1]:g} v(buf_z)=0",
                         f"vbreak breakpoints vss pwl({held})",
                         "rbreak breakpoints vss 1k",
                         f".tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}",
                         "", ".control", "run",
                         "set wr_singlescale",
                         f"wrdata {data} {' '.join(vectors)}",
                         "let end_time = time[length(time) - 1]",
                         "print end_time", ".endc", ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        try:
            _, cpu = spice.run(deck, stop)
        except spice.BenchError as error:
            self.cpu += error.cpu_s
            raise JitterError(str(error)) from None
        self.cpu += cpu
        try:
            time, columns = measure.read_wrdata(self.folder / data, len(vectors))
        except ValueError as error:
            raise JitterError(str(error)) from None
        return time, dict(zip(vectors, columns))

    # FREE RUNS

    def free_run(self, name, codes, spread, supply_mv=0.0):
        """Frequency and single-ended amplitude at each (band, fine), one transient with the codes stepped.

        supply_mv moves the supply pin alone; the codes and osc_en stay at the corner's vdd.
        """
        schedule = []
        start = 0.0
        for index, (band, fine) in enumerate(codes):
            schedule.append((start, band, fine))
            start += FIRST_SEGMENT_S if index == 0 else SEGMENT_S
        stop = start
        # steps sized for 8 GHz, above every band that 4 GHz can need
        max_step = 1 / (SEARCH_STEPS_PER_CYCLE * 8e9)
        lines = (self.head(f"dorilo_osc free run, {name}", supply_mv) + self.codes(schedule) + self.oscillator()
                 + self.loads())
        time, waves = self.transient(name, lines, stop, max_step, ["v(a_p)", "v(a_n)"])
        tank = waves["v(a_p)"] - waves["v(a_n)"]
        results = []
        for index, (segment_start, band, fine) in enumerate(schedule):
            end = schedule[index + 1][0] if index + 1 < len(schedule) else stop
            begin = end - WINDOW_S
            inside = (time >= begin) & (time <= end)
            swing = float(np.ptp(tank[inside])) / 4
            if swing < MIN_AMPLITUDE_V:
                results.append((band, fine, None, swing))
                continue
            edges = np.sort(np.concatenate([measure.crossings(time[inside], tank[inside], 0.0, 1),
                                            measure.crossings(time[inside], tank[inside], 0.0, -1)]))
            if edges.size < 5:
                # below about 1.7 GHz: far from the target, kept out of the interpolation
                results.append((band, fine, None, swing))
                continue
            middle = edges.size // 2
            first = middle / (2 * (edges[middle] - edges[0]))
            second = (edges.size - 1 - middle) / (2 * (edges[-1] - edges[middle]))
            if abs(second - first) > spread * first:
                raise JitterError(f"band {band} fine {fine}: still settling, {first / 1e9:.4f} "
                                  f"then {second / 1e9:.4f} GHz")
            results.append((band, fine, (edges.size - 1) / (2 * (edges[-1] - edges[0])), swing))
        return results

    def search(self):
        """Band and fine code nearest TARGET_HZ, with the frequency and swing measured there."""
        measured = self.free_run("search_bands", [(band, 512) for band in SEARCH_BANDS], BAND_SPREAD)
        running = [(band, hertz) for band, _, hertz, _ in measured if hertz is not None]
        silent = [band for band, _, hertz, swing in measured if hertz is None and swing < MIN_AMPLITUDE_V]
        if silent:
            print(f"bands without oscillation in the search: {silent}", file=sys.stderr)
        if len(running) < 2:
            raise JitterError("fewer than two search bands oscillate")
        bands = np.array([band for band, _ in running], dtype=float)
        inverse = np.array([hertz ** -2 for _, hertz in running])
        if np.any(np.diff(inverse) <= 0):
            raise JitterError("the search bands do not fall in frequency with the band code")
        if not inverse[0] <= TARGET_HZ ** -2 <= inverse[-1]:
            raise JitterError(f"{TARGET_HZ / 1e9:g} GHz lies outside the searched bands")
        band = int(round(np.interp(TARGET_HZ ** -2, inverse, bands)))
        tried = set()
        for _ in range(3):
            tried.add(band)
            table = self.free_run(f"search_fine_{band:02d}", [(band, fine) for fine in SEARCH_FINE], FINE_SPREAD)
            if any(hertz is None for *_, hertz, _ in table):
                raise JitterError(f"band {band} does not oscillate at every fine code")
            frequencies = np.array([hertz for *_, hertz, _ in table])
            if np.any(np.diff(frequencies) <= 0):
                raise JitterError(f"band {band}: frequency does not rise with the fine code")
            if frequencies[0] > TARGET_HZ:
                band += 1
            elif frequencies[-1] < TARGET_HZ:
                band -= 1
            else:
                fine = int(round(np.interp(TARGET_HZ, frequencies, SEARCH_FINE)))
                swing = float(np.interp(fine, SEARCH_FINE, [entry[3] for entry in table]))
                return band, fine, swing
            if band in tried or not 0 <= band < BANDS:
                break
        raise JitterError(f"no fine code reaches {TARGET_HZ / 1e9:g} GHz near band {band}")

    # SUPPLY PUSHING

    def pushing(self, band, fine):
        """Frequencies in Hz at (band, fine) with the supply SUPPLY_STEP_MV below and above the corner's vdd."""
        found = []
        for sign, side in ((-1, "low"), (1, "high")):
            (_, _, hertz, _), = self.free_run(f"supply_{side}", [(band, fine)], SUPPLY_SPREAD,
                                              sign * SUPPLY_STEP_MV)
            if hertz is None:
                raise JitterError(f"band {band} fine {fine} does not oscillate at vdd {sign * SUPPLY_STEP_MV:+g} mV")
            found.append(hertz)
        return tuple(found)

    # IMPULSE SENSITIVITY

    def kick_nets(self):
        return {"a_p": "a_p", "a_n": "a_n", "b_p": "b_p", "b_n": "b_n",
                "rail1": f"osc_{self.rails[0]}", "rail2": f"osc_{self.rails[1]}"}

    def isf(self, band, fine, swing):
        """Kicks on every held node in one transient: ISF fits and the waveforms of a clean cycle."""
        period = 1 / TARGET_HZ
        first = ISF_START_S + ISF_CLEAN_CYCLES * period
        count = KICKS_PER_NODE * len(KICK_NODES)
        kicks = []
        for j in range(count):
            node = KICK_NODES[j % len(KICK_NODES)]
            round_number = j // len(KICK_NODES)
            sign = 1.0 if round_number % 2 == 0 else -1.0
            charge = KICK_RAIL_C if node.startswith("rail") else KICK_TANK_FRACTION * TANK_NODE_FARADS * swing
            time = first + (j * KICK_SPACING_CYCLES + (GOLDEN * j) % 1.0) * period
            kicks.append((time, node, sign * charge))
        stop = kicks[-1][0] + (KICK_SPACING_CYCLES + 1) * period

        nets = self.kick_nets()
        lines = self.head(f"dorilo_osc impulse sensitivity, band {band} fine {fine}")
        lines += self.codes([(0.0, band, fine)]) + self.oscillator() + self.loads()
        lines += ["", "* KICKS", f"* triangles of {KICK_WIDTH_S * 1e12:g} ps carrying the charge into the node"]
        half = KICK_WIDTH_S / 2
        for node in KICK_NODES:
            points = ["0 0"]
            for time, kicked, charge in kicks:
                if kicked == node:
                    points.append(f"{time - half:.6e} 0 {time:.6e} {2 * charge / KICK_WIDTH_S:.6e} {time + half:.6e} 0")
            lines.append(f"ikick_{node} vss {nets[node]} pwl({' '.join(points)})")
        held = [f"v({nets[node]})" for node in KICK_NODES]
        others = ["v(clk_out)"] + [f"v({net})" for net in self.guess_nets() if f"v({net})" not in held]
        time, waves = self.transient("isf", lines, stop, period / ISF_STEPS_PER_CYCLE, held + others)

        tank = waves["v(a_p)"] - waves["v(a_n)"]
        up = measure.crossings(time, tank, 0.0, 1)
        down = measure.crossings(time, tank, 0.0, -1)
        edges = np.concatenate([up, down])
        order = np.argsort(edges)
        edges = edges[order]
        rising = np.concatenate([np.ones(up.size, bool), np.zeros(down.size, bool)])[order]
        start = edges >= ISF_START_S
        kick_times = np.array([kick[0] for kick in kicks])
        phases, shifts, half_period, residual = kick_response(
            edges[start], rising[start], kick_times, KICK_SETTLE_CYCLES * period, 2 * KICK_WIDTH_S)
        charges = np.array([kick[2] for kick in kicks])
        sensitivity = shifts / charges
        nodes = np.array([kick[1] for kick in kicks])

        # the antiphase node of A or B is the same node half a cycle on
        fits = {}
        for first_node, second_node in (("a_p", "a_n"), ("b_p", "b_n")):
            x = np.concatenate([phases[nodes == first_node], phases[nodes == second_node] + math.pi])
            y = np.concatenate([sensitivity[nodes == first_node], sensitivity[nodes == second_node]])
            fits[first_node] = fit_isf(x, y, ISF_HARMONICS)
        for rail in ("rail1", "rail2"):
            fits[rail] = fit_isf(phases[nodes == rail], sensitivity[nodes == rail], RAIL_HARMONICS)

        frequency = 1 / (2 * half_period)
        clean = (up > ISF_START_S) & (up < kick_times[0] - period)
        if np.count_nonzero(clean) < 2:
            raise JitterError("the clean window before the kicks holds fewer than two rising crossings")
        cycle_start = up[clean][-2]
        points = {"kicks": (nodes, phases, sensitivity), "residual_s": residual}
        return frequency, fits, cycle_start, time, waves, points

    # FROZEN PHASES

    def guess_nets(self):
        """Inner nets whose transient values seed the operating points of the frozen decks."""
        return ([f"osc_{net}" for net in self.inner["dorilo_osc"]] + self.core_nets
                + [f"buf_{net}" for net in self.inner["out_buffer"]]
                + [f"{name}_{net}" for name in ("sa", "sb") for net in self.inner["sampler"]])

    def nodesets(self, time, waves, instant):
        # Without a starting point every operating point needs gmin stepping: the samplers'
        # latches, the self-biased buffer and the bias core all resist plain Newton steps. Gmin
        # stepping is still needed with it; the nets of bias_cgm and rail_reg spare it most of the
        # singular matrices that it met at ff on its way.
        values = [f"v({net})={float(np.interp(instant, time, waves[f'v({net})'])):.5f}"
                  for net in self.guess_nets()]
        return ["", "* STARTING POINT"] + [f".nodeset {value}" for value in values]

    def hold_lines(self, values, sensed):
        """Hold nets at values; sensed nets through 1 Ohm without noise, the rest directly."""
        lines = ["", "* HELD NETS"]
        for net, volts in values.items():
            tag = net.replace(".", "_")
            if net in sensed:
                lines += [f"vhold_{tag} hold_{tag} vss dc {volts:.6f}",
                          f"rsense_{tag} {net} hold_{tag} {SENSE_OHMS:g} noisy=0"]
            else:
                lines.append(f"vhold_{tag} {net} vss dc {volts:.6f}")
        return lines

    def noise_runs(self, name, lines, cases, frequencies):
        """One deck, one noise run per (tag, alterations, output); returns {tag: raw vectors}."""
        start, stop = frequencies[0], frequencies[-1]
        decades = round(math.log10(stop / start))
        control = ["", "* INPUT FOR THE NOISE ANALYSIS", "vac noise_in vss dc 0 ac 1",
                   "rac noise_in vss 1k noisy=0", "",
                   "* Without a shunt on every net the operating point fails: the nets behind the",
                   "* bank's open switches and the samplers' idle nets float at dc.",
                   ".options rshunt=1e10",
                   "", ".control", "set filetype=ascii"]
        for index, (tag, alterations, output) in enumerate(cases):
            control += [f"alter {element} dc = {volts:.6f}" for element, volts in alterations]
            if output.startswith("v(") and "," in output:
                control += ["op", f"let sense_{index} = {output.replace(',', ') - v(')}",
                            f"print sense_{index}"]
            control += [f"noise {output} vac dec 1 {start:.6e} {stop * 1.001:.6e} 1",
                        f"setplot noise{2 * index + 1}",
                        f"write {name}_{tag}.raw"]
        control += ["let end_time = 1", "print end_time", ".endc", ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines + control) + "\n")
        try:
            log, cpu = spice.run(deck)
        except spice.BenchError as error:
            # A stepping method that fails on its way to an operating point is logged even when
            # the next method converges; such a run is kept, and its raw files are checked below.
            log = deck.with_suffix(".log").read_text(errors="replace")
            if "exited with" in str(error) or not stepping_recovered(log):
                raise JitterError(str(error)) from None
            cpu = error.cpu_s
        self.cpu += cpu
        self.sense = {}
        for match in re.finditer(r"^sense_(\d+)\s*=\s*([-+0-9.eE]+)", log, re.M):
            self.sense[cases[int(match.group(1))][0]] = float(match.group(2)) / SENSE_OHMS
        results = {}
        for tag, _, _ in cases:
            path = self.folder / f"{name}_{tag}.raw"
            vectors = read_raw(path)
            path.unlink()
            if vectors["frequency"].size != decades + 1:
                raise JitterError(f"{name}_{tag}: {vectors['frequency'].size} noise points, not {decades + 1}")
            results[tag] = vectors
        return results

    def tank_noise(self, band, fine, frequency, fits, cycle_start, time, waves):
        """Noise into the held tank and rail nets at PHASES points of one clean cycle."""
        nets = self.kick_nets()
        phases = 2 * math.pi * np.arange(PHASES) / PHASES
        instants = cycle_start + phases / (2 * math.pi * frequency)
        values = [{nets[node]: float(np.interp(t, time, waves[f"v({nets[node]})"])) for node in KICK_NODES}
                  for t in instants]
        frequencies = frequency * 10.0 ** np.arange(-NOISE_DECADES, 1)

        lines = self.head(f"dorilo_osc noise at frozen phases, band {band} fine {fine}")
        lines += self.codes([(0.0, band, fine)], transient=False) + self.oscillator() + self.loads()
        lines += self.hold_lines(values[0], set(nets.values()))
        lines += self.nodesets(time, waves, instants[0])
        lines += ["", "* PAIR SUMS"]
        outputs = {node: f"v({nets[node]},hold_{nets[node]})" for node in KICK_NODES}
        pairs = [(first, second) for i, first in enumerate(KICK_NODES) for second in KICK_NODES[i + 1:]]
        for first, second in pairs:
            one, two = nets[first], nets[second]
            lines.append(f"bpair_{first}_{second} pair_{first}_{second} vss "
                         f"v = v({one}) - v(hold_{one}) + v({two}) - v(hold_{two})")

        # Singles first; a pair is run only where some source reaches both of its nets.
        cases = []
        for k, held in enumerate(values):
            cases += [(f"{k:02d}_{node}", [(f"vhold_{net}", volts) for net, volts in held.items()] if i == 0 else [],
                       outputs[node]) for i, node in enumerate(KICK_NODES)]
        raw = self.noise_runs("tank_noise", lines, cases, frequencies)
        singles = [{node: source_noise(raw[f"{k:02d}_{node}"]) for node in KICK_NODES} for k in range(PHASES)]
        needed = shared_pairs(singles, pairs)
        cases = []
        for k, held in enumerate(values):
            cases += [(f"{k:02d}_{first}_{second}",
                       [(f"vhold_{net}", volts) for net, volts in held.items()] if i == 0 else [],
                       f"v(pair_{first}_{second})") for i, (first, second) in enumerate(needed)]
        raw = self.noise_runs("tank_pairs", lines, cases, frequencies) if cases else {}
        self.pairs_run = len(needed)
        pair_tables = []
        for k in range(PHASES):
            table = {}
            for first, second in pairs:
                if (first, second) in needed:
                    table[(first, second)] = source_noise(raw[f"{k:02d}_{first}_{second}"])
                else:
                    table[(first, second)] = uncorrelated(singles[k][first], singles[k][second])
            pair_tables.append(table)
        return phases, frequencies, singles, pair_tables


    # EDGES

    def edge_noise(self, name, lines, nets, time, waves, instants, frequencies):
        """Noise current and charging current of each switching net, frozen at its crossing.

        lines hold the block with every net of nets brought out; instants is [(net, time)].
        Returns [(net, white A^2/Hz, flicker A^2/Hz at frequencies, current A, window s)].
        """
        vdd = self.settings["vdd"]
        cases = []
        held = {}
        for k, (net, instant) in enumerate(instants):
            values = {other: float(np.interp(instant, time, waves[f"v({other})"])) for other in nets}
            if not held:
                held = values
            alterations = [(f"vhold_{other}", volts) for other, volts in values.items()]
            cases.append((f"{k:02d}", alterations, f"v({net},hold_{net})"))
        deck = lines + self.hold_lines(held, set(net for net, _ in instants))
        raw = self.noise_runs(name, deck, cases, frequencies)
        results = []
        for k, (net, instant) in enumerate(instants):
            vectors = raw[f"{k:02d}"]
            total = vectors["onoise_spectrum"] ** 2 / SENSE_OHMS ** 2
            flicker = sum(power for _, power in source_noise(vectors).values()) / SENSE_OHMS ** 2
            slope = abs(float(np.interp(instant, time, np.gradient(waves[f"v({net})"], time))))
            current = abs(self.sense.get(f"{k:02d}", 0.0))
            if slope <= 0 or current <= 0:
                raise JitterError(f"{name}: {net} has no charging current or slope at its crossing")
            results.append((net, float(total[-1] - flicker[-1]), flicker, current, vdd / 2 / slope))
        return results

    def buffer_edges(self, time, waves, cycle_start, frequency):
        """Switching nets of out_buffer over one clean cycle of the impulse-sensitivity run."""
        nets = ["a_p", "a_n", "clk_out"] + [f"buf_{net}" for net in self.inner["out_buffer"]]
        instants = switching(time, waves, [net for net in nets if net not in ("a_p", "a_n")],
                             cycle_start, cycle_start + 1 / frequency, self.settings["vdd"])
        lines = self.head("out_buffer noise at its switching instants")
        lines += ["", "* BLOCK",
                  f"xbuffer a_p a_n clk_out vdd vss {' '.join(nets[3:])} out_buffer_probed",
                  "cdivider clk_out vss {1f*cap_scale}"]
        frequencies = frequency * 10.0 ** np.arange(-NOISE_DECADES, 1)
        return self.edge_noise("buffer_edges", lines, nets, time, waves, instants, frequencies), frequencies

    def reference_edges(self, time, waves, edge, release):
        """Switching nets of ref_buffer and pulse_gen between a reference edge and its release."""
        blocks = ["ref_in", "clk_ref", "pulse", "strobe_release", "strobe_hold", "inj_en", "gate", "w0", "w1",
                  "hold"]
        inner = [f"ref_{net}" for net in self.inner["ref_buffer"]] + [f"pg_{net}" for net in self.inner["pulse_gen"]]
        recorded = [net for net in blocks + inner if f"v({net})" in waves]
        instants = switching(time, waves, recorded, edge - 50e-12, release + 1e-12, self.settings["vdd"])
        nets = ["a_p", "a_n"] + recorded
        lines = self.head("ref_buffer and pulse_gen noise at their switching instants")
        lines += ["", "* BLOCKS",
                  *self.reference_path(),
                  "xinj a_p a_n pulse vss inj_switch",
                  "rref_source vss ref_in {200*res_scale}"]
        frequencies = REFERENCE_HZ * 10.0 ** np.arange(-NOISE_DECADES + 1, 1)
        return self.edge_noise("reference_edges", lines, nets, time, waves, instants, frequencies), frequencies

    # REALIGNMENT

    def reference_path(self):
        """ref_buffer and pulse_gen with their inner nets probed under ref_ and pg_."""
        return [self.instance("xref", "ref_buffer", {"in": "ref_in", "out": "clk_ref", "vdd": "vdd", "vss": "vss"},
                              "ref_"),
                self.instance("xpulse", "pulse_gen",
                              {"ref": "clk_ref", "en": "inj_en", "gate": "gate", "w0": "w0", "w1": "w1",
                               "hold": "hold", "pulse": "pulse", "strobe_release": "strobe_release",
                               "strobe_hold": "strobe_hold", "vdd": "vdd", "vss": "vss"}, "pg_")]

    def instance(self, name, cell, nets, prefix):
        """An instance of a probed cell, ports by name and inner nets under prefix."""
        missing = [port for port in self.ports[cell] if port not in nets]
        if missing:
            raise JitterError(f"{cell} has ports this bench does not drive: {missing}")
        inner = [f"{prefix}{net}" for net in self.inner[cell]]
        return f"{name} {' '.join(nets[port] for port in self.ports[cell])} {' '.join(inner)} {cell}_probed"

    def reference_deck(self, name, band, fine, reference_period, periods, first, stop, enable_at):
        """Tank, injection, samplers and reference path; pulses follow the locked pattern once enabled."""
        edges = first + reference_period * np.arange(periods)
        gate_from = edges[SKIP_ONE_IN - 2] + 0.1e-9 if periods >= SKIP_ONE_IN else 2 * stop
        gate_to = edges[SKIP_ONE_IN - 1] + 0.1e-9 if periods >= SKIP_ONE_IN else 3 * stop
        high = reference_period / 2 - REFERENCE_EDGE_S

        lines = self.head(f"dorilo_osc {name.replace('_', ' ')}, band {band} fine {fine}")
        lines += self.codes([(0.0, band, fine)]) + self.oscillator() + self.loads(injection=True)
        lines += ["", "* REFERENCE PATH",
                  f"vref ref_source vss pulse(0 {{vdd}} {first - REFERENCE_EDGE_S / 2:.6e} "
                  f"{REFERENCE_EDGE_S:.3e} {REFERENCE_EDGE_S:.3e} {high:.6e} {reference_period:.6e})",
                  f"rref ref_source ref_in {{{REFERENCE_OHMS}*res_scale}}",
                  *self.reference_path(),
                  f"xclock vss vdd clk_ref clk_logic {KIT_INVERTER}",
                  "", "* CONTROLS",
                  "* the sources give the inverted level",
                  f"ven_n inj_en_n vss pwl(0 {{vdd}} {enable_at:.6e} {{vdd}} {enable_at + 20e-12:.6e} 0)",
                  f"vgate_n gate_n vss pwl(0 {{vdd}} {gate_from:.6e} {{vdd}} {gate_from + 20e-12:.6e} 0 "
                  f"{gate_to:.6e} 0 {gate_to + 20e-12:.6e} {{vdd}})",
                  f"xen vss vdd inj_en_n inj_en {KIT_INVERTER}",
                  f"xgate vss vdd gate_n gate {KIT_INVERTER}",
                  f"rw0 {'vdd' if WIDTH_CODE[0] else 'vss'} w0 1k",
                  f"rw1 {'vdd' if WIDTH_CODE[1] else 'vss'} w1 1k",
                  "rhold vss hold 1k"]
        lines += [f"Cw_{net} {net} vss {{wire_ff*cap_scale*1e-15}}"
                  for net in ("ref_in", "clk_ref", "clk_logic", "inj_en", "inj_en_n", "gate", "gate_n",
                              "w0", "w1", "hold")]
        path_nets = ["ref_in", "clk_ref", "pulse", "strobe_release", "strobe_hold", "inj_en", "gate", "w0", "w1",
                     "hold"]
        path_nets += [f"ref_{net}" for net in self.inner["ref_buffer"]]
        path_nets += [f"pg_{net}" for net in self.inner["pulse_gen"]]
        vectors = ["v(a_p)", "v(a_n)"] + [f"v({net})" for net in path_nets]
        period = reference_period / RATIO
        time, waves = self.transient(name, lines, stop, period / BETA_STEPS_PER_CYCLE, vectors)
        return edges, time, waves

    def realignment_run(self, band, fine, frequency):
        """beta from pulses with the locked pattern, started on the lock point.

        The samplers load the tank while their strobes are high, so a first run measures
        the mean frequency over a whole reference period, and with one pulse at its end
        the delay from the reference edge to the release. The second run places its first
        release on a crossing of the free-running tank, with the reference just off the
        mean frequency, so the phase error grows from zero towards its locked value.
        """
        period = 1 / frequency
        reference_period = RATIO * period
        first = ISF_START_S + 4 * period
        edges, time, waves = self.reference_deck("strobed_free_run", band, fine, reference_period, 2, first,
                                                 first + reference_period + 0.5e-9,
                                                 first + reference_period / 2 + 0.1e-9)
        half_vdd = self.settings["vdd"] / 2
        releases = measure.crossings(time, waves["v(pulse)"], half_vdd, -1)
        if releases.size != 1:
            raise JitterError(f"the strobed free run made {releases.size} pulses, not 1")
        delay = float(releases[0] - edges[1])
        crossings, _ = tank_crossings(time, waves["v(a_p)"] - waves["v(a_n)"], ISF_START_S)
        mean = mean_frequency(crossings, edges[0] - 0.1e-9, edges[1] - 0.1e-9)
        aligned = crossings[crossings < edges[0]][-1] - delay

        reference_period = RATIO / (mean * (1 + BETA_DETUNE))
        stop = aligned + (BETA_PERIODS - 1) * reference_period + 4.0e-9
        edges, time, waves = self.reference_deck("realignment", band, fine, reference_period, BETA_PERIODS,
                                                 aligned, stop, aligned - reference_period / 2 + 0.1e-9)
        starts = measure.crossings(time, waves["v(pulse)"], half_vdd, 1)
        releases = measure.crossings(time, waves["v(pulse)"], half_vdd, -1)
        skipped = np.arange(BETA_PERIODS) % SKIP_ONE_IN == SKIP_ONE_IN - 1
        if releases.size != np.count_nonzero(~skipped) or starts.size != releases.size:
            raise JitterError(f"the realignment run made {releases.size} pulses, not {np.count_nonzero(~skipped)}")
        # A skipped edge still strobes the samplers, which moves the tank, so it bounds a segment too.
        bounds = np.sort(np.concatenate([releases, edges[skipped] + delay]))
        crossings, rising = tank_crossings(time, waves["v(a_p)"] - waves["v(a_n)"], ISF_START_S)
        width = float(np.max(releases - starts))
        phases, shifts, half, _ = kick_response(crossings, rising, bounds, BETA_RECOVERY_CYCLES / mean,
                                                width + 20e-12)
        pulse = np.isin(bounds, releases)
        before = np.mod(phases * half / math.pi + half / 2, half) - half / 2
        after = before + shifts * half / math.pi
        self.realignment_offsets = (before[pulse], after[pulse])
        beta = realignment_factor(before[pulse][1:], after[pulse][1:])
        return beta, mean, time, waves, edges, releases

def switching(time, waves, nets, start, stop, vdd):
    """(net, time) of each crossing of vdd / 2 inside start..stop by a net that swings rail to rail."""
    inside = (time >= start) & (time <= stop)
    instants = []
    for net in nets:
        wave = waves[f"v({net})"]
        if np.ptp(wave[inside]) < 0.8 * vdd:
            continue
        for direction in (1, -1):
            found = measure.crossings(time[inside], wave[inside], vdd / 2, direction)
            if found.size:
                instants.append((net, float(found[-1])))
    if not instants:
        raise JitterError("no net switches in the window")
    return instants


def tank_crossings(time, tank, start):
    """Zero crossings of the tank after start, in order, with a mark on the rising ones."""
    up = measure.crossings(time, tank, 0.0, 1)
    down = measure.crossings(time, tank, 0.0, -1)
    crossings = np.concatenate([up, down])
    order = np.argsort(crossings)
    rising = np.concatenate([np.ones(up.size, bool), np.zeros(down.size, bool)])[order]
    crossings = crossings[order]
    keep = crossings >= start
    return crossings[keep], rising[keep]


def mean_frequency(crossings, start, stop):
    """Mean frequency between two instants from the half cycles counted, ends interpolated."""
    crossings = _array("crossings", crossings)
    if not crossings[0] < start < stop < crossings[-1]:
        raise JitterError("the window for the mean frequency lies outside the crossings")
    index = np.arange(crossings.size)
    position = np.interp([start, stop], crossings, index)
    return float((position[1] - position[0]) / (2 * (stop - start)))

def shared_pairs(singles, pairs, floor=PAIR_FLOOR):
    """Pairs of held nets into both of which some source puts a share of the strongest power."""
    strongest = max(float(np.max(power[0])) for phase in singles for table in phase.values()
                    for power in table.values())
    needed = []
    for first, second in pairs:
        for phase in singles:
            one, two = phase[first], phase[second]
            if any(np.max(np.sqrt(one[source][0] * two[source][0])) >= floor * strongest
                   for source in one.keys() & two.keys()):
                needed.append((first, second))
                break
    return needed


def uncorrelated(first, second):
    """Pair table of two nets that share no source: the powers add."""
    table = {}
    for source in first.keys() | second.keys():
        parts = [entry[source] for entry in (first, second) if source in entry]
        table[source] = (sum(part[0] for part in parts), sum(part[1] for part in parts))
    return table


def noise_tables(raw, pairs):
    """Single-node and pair-sum noise tables of every phase from the raw vectors."""
    singles = []
    pair_tables = []
    for k in range(PHASES):
        singles.append({node: source_noise(raw[f"{k:02d}_{node}"]) for node in KICK_NODES})
        pair_tables.append({(first, second): source_noise(raw[f"{k:02d}_{first}_{second}"])
                            for first, second in pairs})
    return singles, pair_tables


def isf_of_node(fits, node, phases):
    """h(x) in rad/C of a held node; a_n and b_n follow a_p and b_p half a cycle later."""
    if node in ("a_n", "b_n"):
        return isf_value(fits[node.replace("_n", "_p")], np.asarray(phases) + math.pi)
    return isf_value(fits[node], phases)


def group_of(source):
    """Block of a noise source from its instance path (n.xosc.xgm1.n1 is in gm_cell)."""
    path = source.split(".")[1:]
    if not path:
        return "other"
    if path[0] == "xosc" and len(path) > 1:
        inner = path[1]
        for prefix, group in (("xgm", "gm_cell"), ("xneg", "neg_res"), ("xbank", "cap_bank"),
                              ("xdac", "fine_dac"), ("xbias", "bias_cgm"), ("xreg", "rail_reg")):
            if inner.startswith(prefix):
                return group
        return "oscillator, other"
    for prefix, group in (("xbuffer", "out_buffer load"), ("xsampler", "samplers"), ("xinj", "inj_switch")):
        if path[0].startswith(prefix):
            return group
    return "other"


def oscillator_noise(fits, phases, singles, pairs, nodes, frequencies):
    """Phase-rate densities of the free-running tank by source.

    singles[k][n] and pairs[k][(n, m)] map source -> (total power, flicker power) over
    frequencies for phase k. Returns {source: (white rate, flicker rates at frequencies)}
    in (rad/s)^2/Hz; the white rate is taken at the last frequency (the carrier).
    """
    sources = sorted(set().union(*[set(singles[k][nodes[0]]) for k in range(len(phases))]))
    weights = np.stack([[float(isf_of_node(fits, node, phase)[0]) for node in nodes] for phase in phases])
    results = {}
    for source in sources:
        totals = []
        flickers = []
        for k in range(len(phases)):
            def table(entry, part):
                return np.array([entry.get(source, (np.zeros(len(frequencies)),) * 2)[part]])
            single_total = {n: table(singles[k][n], 0) for n in nodes}
            single_flicker = {n: table(singles[k][n], 1) for n in nodes}
            pair_total = {key: table(value, 0) for key, value in pairs[k].items()}
            pair_flicker = {key: table(value, 1) for key, value in pairs[k].items()}
            totals.append(cross_spectra(single_total, pair_total, nodes)[0])
            flickers.append(cross_spectra(single_flicker, pair_flicker, nodes)[0])
        totals = np.array(totals)      # phases x frequencies x nodes x nodes
        flickers = np.array(flickers)
        white = totals[:, -1] - flickers[:, -1]
        white_rate = float(np.mean([weighted_power(white[k], weights[k]) for k in range(len(phases))]))
        flicker_rate = np.array([coherent_rate(flickers[:, j], weights) ** 2 for j in range(len(frequencies))])
        results[source] = (max(white_rate, 0.0), flicker_rate)
    return results


def edge_spectrum(edges, frequencies, edge_hz, offsets):
    """Timing spectrum (s^2/Hz) of a chain of switching nets: each net's instants averaged, nets summed."""
    by_net = {}
    for net, white, flicker, current, window in edges:
        timing = edge_timing(white, flicker[:-1], frequencies[:-1], current, window, edge_hz, offsets)
        by_net.setdefault(net, []).append(timing)
    if not by_net:
        raise JitterError("no switching net to sum")
    return sum(np.mean(timings, axis=0) for timings in by_net.values())


# BUDGET

def budget(offsets, carrier_hz, beta, oscillator_rates, noise_frequencies, reference_timing, buffer_timing):
    """Phase spectra by source, shaped, and their rms jitter over the band."""
    white = sum(rate for rate, _ in oscillator_rates.values())
    flicker = sum(rates for _, rates in oscillator_rates.values())
    free = phase_spectrum(offsets, white, noise_frequencies[:-1], flicker[:-1])
    high_pass, low_pass = injection_shaping(offsets, beta, carrier_hz)
    scale = (2 * math.pi * carrier_hz) ** 2
    spectra = {"oscillator free-running": free,
               "oscillator": free * high_pass,
               "reference path": scale * reference_timing * low_pass,
               "out_buffer": scale * buffer_timing}
    spectra["total"] = spectra["oscillator"] + spectra["reference path"] + spectra["out_buffer"]
    jitter = {name: rms_jitter(offsets, spectrum, carrier_hz) for name, spectrum in spectra.items()
              if name != "oscillator free-running"}
    return spectra, jitter


def plot(path, offsets, spectra, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    styles = {"oscillator free-running": (":", 1.2), "oscillator": ("-", 3.0), "reference path": ("-.", 1.2),
              "out_buffer": ("--", 1.2), "total": ("-", 1.2)}
    labels = {"oscillator": "oscillator, realigned"}
    for name, spectrum in spectra.items():
        style, width = styles.get(name, ("-", 1.2))
        axes.semilogx(offsets, dbc(spectrum), style, label=labels.get(name, name), linewidth=width,
                      color="black" if name == "total" else None)
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"dorilo phase noise by source, {corner} (estimate)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path, help="write a PNG of phase noise by source to this path")
    arguments = parser.parse_args()

    try:
        settings = spice.environment()
    except spice.BenchError as error:
        raise JitterError(str(error)) from None
    bench = Bench(settings)

    steps = {}
    band, fine, swing = bench.search()
    steps["search"] = bench.cpu
    frequency, fits, cycle_start, time, waves, points = bench.isf(band, fine, swing)
    steps["kicks"] = bench.cpu
    phases, frequencies, singles, pairs = bench.tank_noise(band, fine, frequency, fits, cycle_start, time, waves)
    rates = oscillator_noise(fits, phases, singles, pairs, list(KICK_NODES), frequencies)
    buffer, buffer_frequencies = bench.buffer_edges(time, waves, cycle_start, frequency)
    steps["noise"] = bench.cpu
    beta, mean, time, waves, edges, releases = bench.realignment_run(band, fine, frequency)
    reference, reference_frequencies = bench.reference_edges(time, waves, edges[0], releases[0])
    steps["realignment"] = bench.cpu
    low_hz, high_hz = bench.pushing(band, fine)
    steps["supply"] = bench.cpu

    offsets = offset_grid()
    reference_timing = edge_spectrum(reference, reference_frequencies, REFERENCE_HZ, offsets)
    buffer_timing = edge_spectrum(buffer, buffer_frequencies, frequency, offsets)
    spectra, jitter = budget(offsets, frequency, beta, rates, frequencies, reference_timing, buffer_timing)

    # The supply stays out of the total, which keeps its meaning; it has its own lines.
    pushing_hz_per_v = pushing_slope(low_hz, high_hz, SUPPLY_STEP_MV / 1000)
    supply_per_uv = supply_jitter(offsets, frequency, beta, pushing_hz_per_v, SENSITIVITY_DENSITY_V)
    supply = supply_jitter(offsets, frequency, beta, pushing_hz_per_v, SUPPLY_DENSITY_V)

    white = sum(rate for rate, _ in rates.values())
    flicker = sum(values for _, values in rates.values())
    one_megahertz = dbc(phase_spectrum(np.array([OFFSET_HZ]), white, frequencies[:-1], flicker[:-1]))[0]
    groups = {}
    for source, (rate, _) in rates.items():
        groups[group_of(source)] = groups.get(group_of(source), 0.0) + rate

    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"f_osc_ghz = {frequency / 1e9:.5f}")
    print(f"swing_v = {swing:.4f}")
    print(f"isf_rms_a_per_fc = {isf_rms(fits['a_p']) * 1e-15:.4f}")
    print(f"isf_rms_b_per_fc = {isf_rms(fits['b_p']) * 1e-15:.4f}")
    print(f"isf_dc_rail1_per_fc = {fits['rail1'][0] * 1e-15:.4f}")
    print(f"isf_dc_rail2_per_fc = {fits['rail2'][0] * 1e-15:.4f}")
    print(f"noise_pairs = {bench.pairs_run}")
    print(f"kick_fit_residual_fs = {points['residual_s'] * 1e15:.2f}")
    print(f"beta = {beta:.4f}")
    print(f"f_mean_strobed_ghz = {mean / 1e9:.5f}")
    for group, rate in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"white_share_{re.sub(r'[^a-z0-9]+', '_', group)}_pct = {100 * rate / white:.1f}")
    print(f"pn_1mhz_dbc = {one_megahertz:.2f}")
    print(f"jitter_osc_ps = {jitter['oscillator'] * 1e12:.4f}")
    print(f"jitter_ref_ps = {jitter['reference path'] * 1e12:.4f}")
    print(f"jitter_buffer_ps = {jitter['out_buffer'] * 1e12:.4f}")
    print(f"jitter_ps = {jitter['total'] * 1e12:.4f}")
    print(f"pushing_pct_per_mv = {100 * pushing_hz_per_v * 1e-3 / (0.5 * (low_hz + high_hz)):.4f}")
    print(f"supply_ps_per_uv = {supply_per_uv * 1e12:.3f}")
    print(f"supply_jitter_ps = {supply * 1e12:.4f}")
    print(f"jitter_with_supply_ps = {math.hypot(jitter['total'], supply) * 1e12:.4f}")
    before = 0.0
    for step, total in steps.items():
        print(f"cpu_{step}_s = {total - before:.1f}")
        before = total
    print(f"cpu_s = {bench.cpu:.1f}")
    if arguments.plot:
        plot(arguments.plot, offsets, spectra, settings["corner"])


if __name__ == "__main__":
    try:
        main()
    except (JitterError, spice.BenchError, ValueError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
