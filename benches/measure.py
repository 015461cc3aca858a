import math

import numpy as np


# INPUT CHECKS

def _series(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value at index {int(np.argmin(np.isfinite(array)))}")
    return array


def _increasing(name, values):
    array = _series(name, values)
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise ValueError(f"{name} is not strictly increasing at index {index + 1}")
    return array


def _number(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _waveform(time, value):
    time = _increasing("time", time)
    value = _series("value", value)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points but value has {value.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    return time, value


def _window(time, start, stop):
    start = _number("start", start)
    stop = _number("stop", stop)
    if not start < stop:
        raise ValueError(f"window start {start:g} is not before stop {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(
            f"window {start:g} to {stop:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)"
        )
    return start, stop


# WRDATA FILES

def read_wrdata(path, count):
    """Read an ngspice wrdata file holding count vectors.

    Both layouts are accepted: a time column before each vector (the default)
    and one shared time column (wr_singlescale). A header line of names
    (wr_vecnames) is skipped. Returns (time, [vector, ...]).
    """
    if count is None or int(count) != count or count < 1:
        raise ValueError(f"vector count must be a positive integer, not {count!r}")
    count = int(count)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows or number != 1:
                raise ValueError(f"{path}:{number}: not numeric: {line.strip()[:60]!r}") from None
    if not rows:
        raise ValueError(f"{path} holds no data")

    width = len(rows[0])
    if width == 2 * count:
        paired = True
    elif width == count + 1:
        paired = False
    else:
        raise ValueError(f"{path} has {width} columns, which fits neither layout for {count} vectors")
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise ValueError(f"{path}: data row {number} has {len(row)} columns, not {width} (truncated?)")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a non-finite value")
    time = _increasing(f"time in {path}", table[:, 0])
    if paired and count > 1:
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], time):
                raise ValueError(f"{path}: time column {column + 1} differs from the first")
        vectors = [table[:, column] for column in range(1, width, 2)]
    else:
        vectors = [table[:, column] for column in range(1, width)]
    return time, vectors


# EDGES AND FREQUENCY

def crossings(time, value, level, direction):
    """Times at which value crosses level, interpolated linearly.

    direction is +1 for rising and -1 for falling crossings. A point exactly
    at level counts as above it.
    """
    time, value = _waveform(time, value)
    level = _number("level", level)
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, not {direction!r}")

    above = value >= level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before = value[index]
    after = value[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start, stop):
    """Mean frequency in Hz from the rising crossings inside start..stop."""
    time, value = _waveform(time, value)
    start, stop = _window(time, start, stop)
    edges = crossings(time, value, level, 1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising crossings of {level:g} in the window, 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


# PHASE

def cycle_phase(ref_edges, out_edges, multiple):
    """Output phase in degrees (0 to 360) after each reference edge.

    The phase is 360 (t_out - t_ref) f_out, where t_out is the first output
    rising edge after the reference edge and f_out is multiple over that
    reference period (the last edge uses the period before it). Reference
    edges past the last output edge get no phase, so index k always belongs
    to reference edge k. A missing output edge inside a reference period
    raises.
    """
    ref_edges = _increasing("reference edges", ref_edges)
    out_edges = _increasing("output edges", out_edges)
    multiple = _number("multiple", multiple)
    if multiple <= 0:
        raise ValueError(f"multiple must be positive, not {multiple:g}")
    if ref_edges.size < 2:
        raise ValueError("at least two reference edges are needed for a period")

    periods = np.diff(ref_edges)
    periods = np.append(periods, periods[-1])
    following = np.searchsorted(out_edges, ref_edges, side="right")
    covered = following < out_edges.size
    if not covered[0]:
        raise ValueError("no output edge follows the first reference edge")
    count = int(np.argmin(covered)) if not covered.all() else covered.size

    delay = out_edges[following[:count]] - ref_edges[:count]
    late = delay >= periods[:count]
    if np.any(late):
        index = int(np.argmax(late))
        raise ValueError(f"no output edge within the reference period after reference edge {index}")
    phase = 360.0 * delay * multiple / periods[:count]
    return np.mod(phase, 360.0)


def wrap(angle):
    """Angle in degrees folded into -180..180."""
    if np.ndim(angle) == 0:
        value = _number("angle", angle)
        return (value + 180.0) % 360.0 - 180.0
    array = _series("angle", angle)
    return np.mod(array + 180.0, 360.0) - 180.0


def settled(phases, count):
    """Circular mean of the last count phases, in degrees 0 to 360."""
    phases = _series("phases", phases)
    if count is None or int(count) != count or count < 1:
        raise ValueError(f"count must be a positive integer, not {count!r}")
    count = int(count)
    if count > phases.size:
        raise ValueError(f"count {count} exceeds the {phases.size} phases given")
    radians = np.radians(phases[-count:])
    sine = np.mean(np.sin(radians))
    cosine = np.mean(np.cos(radians))
    if math.hypot(sine, cosine) < 0.5:
        raise ValueError("the last phases are spread around the circle and have no settled value")
    return math.degrees(math.atan2(sine, cosine)) % 360.0


def flag_cycle(ref_edges, time, flag, level):
    """Index of the reference edge that launched the lock flag's last rise.

    The flag must end high. A flag that is high from the start, or that never
    rises, raises.
    """
    ref_edges = _increasing("reference edges", ref_edges)
    time, flag = _waveform(time, flag)
    level = _number("level", level)
    if flag[0] >= level:
        raise ValueError("the lock flag is high at the start of the record")
    if flag[-1] < level:
        raise ValueError("the lock flag is low at the end of the record (never rises or drops again)")
    rise = crossings(time, flag, level, 1)[-1]
    index = int(np.searchsorted(ref_edges, rise, side="right")) - 1
    if index < 0:
        raise ValueError("the lock flag rises before the first reference edge")
    return index


def pattern_settled(phases, period, count):
    """Settled phase of each position of a pattern that repeats every period cycles.

    Returns one value per phase: the circular mean, over the last count phases, of the
    phases at the same position in the pattern. count must be a whole number of periods.
    """
    phases = _series("phases", phases)
    for name, value in (("period", period), ("count", count)):
        if value is None or int(value) != value or value < 1:
            raise ValueError(f"{name} must be a positive integer, not {value!r}")
    period, count = int(period), int(count)
    if count % period:
        raise ValueError(f"count {count} is not a whole number of periods of {period}")
    if count > phases.size:
        raise ValueError(f"count {count} exceeds the {phases.size} phases given")
    first = phases.size - count
    means = [settled(phases[first + position::period][-count // period:], count // period)
             for position in range(period)]
    return np.array([means[(index - first) % period] for index in range(phases.size)])


def lock_cycles(phases, settled_value, tolerance_deg, enable_index, flag_index):
    """Reference cycles from injection enable until the loop is locked.

    The phase must stay within tolerance_deg of settled_value (one value, or
    one for each phase) from that cycle to the end of the record, and the lock
    flag must be asserted; the count is the larger of the two.
    """
    phases = _series("phases", phases)
    if np.ndim(settled_value) == 0:
        settled_value = _number("settled value", settled_value)
    else:
        settled_value = _series("settled values", settled_value)
        if settled_value.size != phases.size:
            raise ValueError(f"{settled_value.size} settled values for {phases.size} phases")
    tolerance_deg = _number("tolerance", tolerance_deg)
    if tolerance_deg <= 0:
        raise ValueError(f"tolerance must be positive, not {tolerance_deg:g}")
    if flag_index is None:
        raise ValueError("the lock flag never rises")
    for name, index in (("enable index", enable_index), ("flag index", flag_index)):
        if int(index) != index or index < 0:
            raise ValueError(f"{name} must be a non-negative integer, not {index!r}")
    enable_index = int(enable_index)
    flag_index = int(flag_index)
    if enable_index >= phases.size:
        raise ValueError(f"enable index {enable_index} is past the {phases.size} phases")
    if flag_index < enable_index:
        raise ValueError(f"the lock flag rises at cycle {flag_index}, before injection enable at {enable_index}")
    if flag_index >= phases.size:
        raise ValueError(f"the lock flag rises at cycle {flag_index}, past the {phases.size} phases")

    settled_value = np.broadcast_to(settled_value, phases.shape)
    error = np.abs(wrap(phases[enable_index:] - settled_value[enable_index:]))
    outside = np.nonzero(error > tolerance_deg)[0]
    if outside.size and outside[-1] == error.size - 1:
        raise ValueError(
            f"the phase never settles: the last cycle is {error[-1]:.1f} degrees from the settled value"
        )
    phase_cycles = int(outside[-1]) + 1 if outside.size else 0
    return max(phase_cycles, flag_index - enable_index)


# SUPPLY POWER

def power(time, current, volts, start, stop):
    """Mean power in mW delivered by a supply over start..stop.

    current is the ngspice current of the voltage source, i(vsupply), which
    is positive when it flows into the source's positive terminal, so a
    supply that delivers power shows a negative current. A supply that
    absorbs power on average raises, because it points to a reversed source.
    """
    time, current = _waveform(time, current)
    volts = _number("volts", volts)
    if volts <= 0:
        raise ValueError(f"supply voltage must be positive, not {volts:g}")
    start, stop = _window(time, start, stop)

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, current)
    charge = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    milliwatts = -volts * charge / (stop - start) * 1e3
    if milliwatts < 0:
        raise ValueError(f"the supply absorbs {-milliwatts:.3g} mW on average: reversed source?")
    return milliwatts


# TRACKING DECISIONS

def sample_code(time, bits, level, at):
    """Integer code of the bit waveforms (least significant first) at the times in at."""
    if bits is None or len(bits) == 0:
        raise ValueError("no bit waveforms given")
    at = _increasing("sample times", at)
    level = _number("level", level)
    codes = np.zeros(at.size, dtype=int)
    for weight, bit in enumerate(bits):
        time_checked, bit = _waveform(time, bit)
        if at[0] < time_checked[0] or at[-1] > time_checked[-1]:
            raise ValueError("a sample time is outside the record")
        codes += (np.interp(at, time_checked, bit) >= level).astype(int) << weight
    return codes


def tracking_decisions(crossing_times, release_times, change_times, change_steps, window, reach, margin):
    """Count the tracker's decisions and those that moved the wrong way.

    For each release replica time of a skipped cycle, the nearest zero
    crossing of the tank (within reach seconds) tells whether the tank was
    truly early (crossing before the release, fine code must go down) or late.
    The decision is the first fine code change within window seconds after
    the release; a release followed by no change is not a decision. A
    crossing within margin seconds of the release is too close to call and
    never counts as wrong. Returns (decisions, wrong).
    """
    crossing_times = _increasing("crossing times", crossing_times)
    release_times = _increasing("release times", release_times)
    window = _number("window", window)
    reach = _number("reach", reach)
    margin = _number("margin", margin)
    if window <= 0 or reach <= 0:
        raise ValueError("window and reach must be positive")
    if margin < 0 or margin >= reach:
        raise ValueError("margin must be at least zero and less than reach")
    if change_times is None or change_steps is None:
        raise ValueError("fine code changes are missing")
    change_times = np.asarray(change_times, dtype=float)
    change_steps = np.asarray(change_steps, dtype=float)
    if change_times.shape != change_steps.shape or change_times.ndim != 1:
        raise ValueError("change times and steps differ in shape")
    if change_times.size:
        change_times = _increasing("change times", change_times)
        change_steps = _series("change steps", change_steps)
        if np.any(change_steps == 0):
            raise ValueError("a fine code change of zero is not a change")

    decisions = 0
    wrong = 0
    for release in release_times:
        nearest = crossing_times[np.argmin(np.abs(crossing_times - release))]
        if abs(nearest - release) > reach:
            raise ValueError(f"no tank crossing within {reach:g} s of the release at {release:g} s")
        after = np.nonzero((change_times > release) & (change_times <= release + window))[0]
        if after.size == 0:
            continue
        decisions += 1
        if abs(nearest - release) < margin:
            continue
        wanted = -1.0 if nearest < release else 1.0
        if np.sign(change_steps[after[0]]) != wanted:
            wrong += 1
    return decisions, wrong


# RELEASE AND START ERROR

def carried_releases(releases, at, period):
    """Release instant of each cycle that starts at a time in at.

    A cycle with its own pulse takes that pulse's release, the first one within a
    period after its start. A skipped cycle takes the last release before it,
    carried forward by whole reference periods.
    """
    releases = _increasing("releases", releases)
    at = _increasing("cycle starts", at)
    period = _number("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period:g}")
    result = np.empty(at.size)
    for index, start in enumerate(at):
        own = releases[(releases > start) & (releases <= start + period)]
        if own.size:
            result[index] = own[0]
            continue
        before = releases[releases <= start]
        if before.size == 0:
            raise ValueError(f"no release before the cycle that starts at {start:g} s")
        count = math.floor((start - before[-1]) / period) + 1
        result[index] = before[-1] + count * period
    return result


def fold_half_turn(angle):
    """Angle in degrees folded to the nearer of two lock points 180 degrees apart, -90 to 90."""
    if np.ndim(angle) == 0:
        value = _number("angle", angle)
        return (value + 90.0) % 180.0 - 90.0
    array = _series("angle", angle)
    return np.mod(array + 90.0, 180.0) - 90.0


def crossing_phase(crossing_times, at, frequency):
    """Phase in degrees (-180 to 180) of the tank's rising crossing nearest each time in at.

    Positive means the crossing comes after the time; the crossing is read from the
    free-running record and may lie on either side.
    """
    crossing_times = _increasing("crossing times", crossing_times)
    at = _series("times", at)
    frequency = _number("frequency", frequency)
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, not {frequency:g}")
    period = 1.0 / frequency
    result = np.empty(at.size)
    for index, time in enumerate(at):
        nearest = crossing_times[np.argmin(np.abs(crossing_times - time))]
        if abs(nearest - time) > period:
            raise ValueError(f"no crossing within a period of {time:g} s")
        result[index] = wrap(360.0 * (nearest - time) / period)
    return result


def mean_frequency(time, value, level, start, stop):
    """Mean frequency in Hz over exactly start..stop, from the rising crossings.

    The cycle count is read from the phase, which is interpolated linearly between
    crossings, so a window that does not hold a whole number of cycles is weighted
    correctly. The window must have a crossing on each side.
    """
    time, value = _waveform(time, value)
    start, stop = _window(time, start, stop)
    edges = crossings(time, value, level, 1)
    if edges.size < 2 or edges[0] > start or edges[-1] < stop:
        raise ValueError("the window needs a rising crossing on each side")
    count = np.arange(edges.size, dtype=float)
    cycles = np.interp(stop, edges, count) - np.interp(start, edges, count)
    return cycles / (stop - start)


# SETTLING

def phase_slope(phases, count):
    """Phase slope in degrees a cycle over the last count phases, unwrapped.

    The mean of the second half of the window less the mean of the first, over half the
    window: exact for a steady slope, and blind to a pattern that repeats within each half,
    such as the drift of the skipped cycle, which a least-squares line is not.
    """
    phases = _series("phases", phases)
    if count is None or int(count) != count or count < 2 or count % 2:
        raise ValueError(f"count must be an even integer of at least 2, not {count!r}")
    count = int(count)
    if count > phases.size:
        raise ValueError(f"count {count} exceeds the {phases.size} phases given")
    tail = np.degrees(np.unwrap(np.radians(phases[-count:])))
    half = count // 2
    return float((np.mean(tail[half:]) - np.mean(tail[:half])) / half)


# SPECTRUM

def spur_dbc(time, value, start, stop, carrier, pattern, span=0.5):
    """Largest sideband around the carrier at a multiple of the pattern rate, in dBc.

    The record between start and stop must hold a whole number of pattern periods,
    and the carrier must be a multiple of the pattern rate, so that every line falls on
    a bin and no window is needed. Sidebands are taken out to span times the carrier on
    either side. Returns (dBc, offset in Hz of the largest).
    """
    time, value = _waveform(time, value)
    start, stop = _window(time, start, stop)
    carrier = _number("carrier", carrier)
    pattern = _number("pattern rate", pattern)
    span = _number("span", span)
    if carrier <= 0 or pattern <= 0 or not 0 < span < 1:
        raise ValueError("carrier and pattern rate must be positive and span between 0 and 1")
    periods = (stop - start) * pattern
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ValueError(f"the window holds {periods:.4f} pattern periods, not a whole number")
    ratio = carrier / pattern
    if abs(ratio - round(ratio)) > 1e-6:
        raise ValueError(f"the carrier is {ratio:.6f} times the pattern rate, not a whole multiple")
    periods = int(round(periods))
    ratio = int(round(ratio))
    # 64 points a carrier cycle, rounded up to a power of two
    points = int(2 ** math.ceil(math.log2(ratio * periods * 64)))
    grid = start + (stop - start) * np.arange(points) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value)))
    carrier_bin = ratio * periods
    if carrier_bin >= spectrum.size:
        raise ValueError("the carrier lies above the resampled record's Nyquist rate")
    level = spectrum[carrier_bin]
    if level <= 0:
        raise ValueError("no carrier in the record")
    worst = None
    for harmonic in range(1, int(span * ratio) + 1):
        for sign in (-1, 1):
            line = carrier_bin + sign * harmonic * periods
            ratio_db = 20 * math.log10(max(spectrum[line], 1e-300) / level)
            if worst is None or ratio_db > worst[0]:
                worst = (ratio_db, sign * harmonic * pattern)
    return worst


# FREQUENCY AGAINST SWING

def half_cycles(time, value):
    """Frequency and single-ended peak of every half cycle of a differential swing.

    A half cycle runs from one zero crossing to the next, in either direction. Returns arrays
    (mid time, frequency in Hz, peak in V), where the peak is half the largest differential value
    inside the half cycle, the single-ended swing of a balanced pair.
    """
    time, value = _waveform(time, value)
    edges = np.sort(np.concatenate((crossings(time, value, 0.0, 1), crossings(time, value, 0.0, -1))))
    if edges.size < 2:
        raise ValueError(f"{edges.size} zero crossings, at least 2 needed for a half cycle")
    middles = 0.5 * (edges[1:] + edges[:-1])
    hertz = 0.5 / np.diff(edges)
    peaks = np.empty(middles.size)
    for index, (begin, end) in enumerate(zip(edges[:-1], edges[1:])):
        inside = (time > begin) & (time < end)
        peaks[index] = 0.5 * float(np.max(np.abs(value[inside]))) if inside.any() else 0.0
    return middles, hertz, peaks


def swing_frequency(time, value, start, fractions, settled_count=6, frequency_spread=0.002, swing_spread=0.02):
    """Frequency at fractions of the settled swing against the settled frequency, in percent.

    The record must hold an oscillation that grows from a small start after start and settles:
    the last settled_count half cycles give the settled frequency and swing, and must agree within
    frequency_spread and swing_spread of their means. For each fraction, the frequency is
    interpolated in swing between the last half cycle of the growth below that share of the
    settled swing and the first one at or above it. Returns (settled Hz, settled single-ended
    swing in V, {fraction: percent}).
    """
    time, value = _waveform(time, value)
    start = _number("start", start)
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")
    if settled_count is None or int(settled_count) != settled_count or settled_count < 2:
        raise ValueError(f"settled_count must be an integer of at least 2, not {settled_count!r}")
    settled_count = int(settled_count)
    fractions = [_number("fraction", fraction) for fraction in fractions]
    if not fractions or any(not 0 < fraction < 1 for fraction in fractions):
        raise ValueError(f"every fraction must lie between 0 and 1, not {fractions!r}")

    inside = time >= start
    middles, hertz, peaks = half_cycles(time[inside], value[inside])
    if hertz.size < settled_count + 2:
        raise ValueError(f"{hertz.size} half cycles after the start, {settled_count + 2} needed")
    settled_hz = float(np.mean(hertz[-settled_count:]))
    settled_v = float(np.mean(peaks[-settled_count:]))
    if settled_v <= 0:
        raise ValueError("no swing at the end of the record")
    if np.ptp(hertz[-settled_count:]) > frequency_spread * settled_hz:
        raise ValueError(f"the frequency has not settled: the last half cycles span "
                         f"{100 * np.ptp(hertz[-settled_count:]) / settled_hz:.3f}% of f")
    if np.ptp(peaks[-settled_count:]) > swing_spread * settled_v:
        raise ValueError(f"the swing has not settled: the last half cycles span "
                         f"{100 * np.ptp(peaks[-settled_count:]) / settled_v:.2f}% of the swing")

    grown = np.nonzero(peaks >= 0.9 * settled_v)[0]
    growth = int(grown[0]) + 1
    if np.any(np.diff(peaks[:growth]) <= 0):
        raise ValueError("the swing does not grow steadily from the start to 90% of its settled value")
    shifts = {}
    for fraction in fractions:
        level = fraction * settled_v
        above = int(np.argmax(peaks[:growth] >= level))
        if above == 0:
            raise ValueError(f"the record starts at {100 * peaks[0] / settled_v:.0f}% of the settled swing, "
                             f"above {100 * fraction:.0f}%")
        low, high = peaks[above - 1], peaks[above]
        hz = hertz[above - 1] + (hertz[above] - hertz[above - 1]) * (level - low) / (high - low)
        shifts[fraction] = 100.0 * (hz / settled_hz - 1.0)
    return settled_hz, settled_v, shifts
