#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSCILLATOR = ROOT / "analog" / "dorilo_osc.spice"

BANDS = 64
FINE_TOP = 1023
WINDOW_CYCLES = 10
TARGET_LOW_GHZ = 3.0
TARGET_HIGH_GHZ = 4.5
MIN_AMPLITUDE_V = 0.05
SETTLED_SPREAD = 0.002
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
               "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE",
               "SIGNOFF_WIRE_FF")
MEASURES = ("low_start", "low_middle", "low_end", "low_peak",
            "high_start", "high_middle", "high_end", "high_peak", "end_time")
NEXT_STAGES = ("inj_switch", "sampler", "out_buffer")


# BAND TABLE FIGURES

def _frequency(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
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
        if not isinstance(band, int) or isinstance(band, bool) or band < 0:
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


def band_figures(table):
    low, high = tuning_range(table)
    return {"low_ghz": low, "high_ghz": high, "overlap_pct": least_overlap(table)}


# NGSPICE OUTPUT

def parse_measures(text, names=MEASURES):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError("ngspice gave no value for " + ", ".join(missing))
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return values


def window_frequency(start, middle, end, cycles=WINDOW_CYCLES):
    """Frequency in GHz from crossing times over cycles periods; the two halves must agree."""
    start, middle, end = (float(value) for value in (start, middle, end))
    if not start < middle < end:
        raise ValueError(f"crossing times out of order: {start:g}, {middle:g}, {end:g}")
    half = cycles / 2
    first, second = half / (middle - start), half / (end - middle)
    if abs(second - first) > SETTLED_SPREAD * first:
        raise ValueError(f"frequency still moving: {first / 1e9:.4f} then {second / 1e9:.4f} GHz")
    return cycles / (end - start) / 1e9


# DECKS

def estimate_ghz(band, res_scale, cap_scale):
    # Rough fit of the band plan at tt, fine mid-scale; it only sizes windows and steps.
    return 1.0 / (0.147 + 0.00505 * band) / (res_scale * cap_scale)


def timing(band, res_scale, cap_scale):
    guess = estimate_ghz(band, res_scale, cap_scale) * 1e9
    slow = 1.0 / (0.75 * guess)
    fast = 1.0 / (1.3 * guess)
    low_from = 2.5e-9 + 8 * slow
    step_at = low_from + (WINDOW_CYCLES + 1.5) * slow
    high_from = step_at + 1.0e-9 + 3 * slow
    stop = high_from + (WINDOW_CYCLES + 1.5) * slow
    times = {"low_from": low_from, "step_at": step_at, "high_from": high_from, "stop": stop}
    times = {name: round(value * 1e12) * 1e-12 for name, value in times.items()}
    # ngspice can abort with "timestep too small" when a breakpoint (the fine step or the stop time)
    # sits on the step grid, so both are moved off it.
    times["step_at"] += 0.37e-12
    times["stop"] += 0.37e-12
    # Steps above 2 ps let ngspice stop with "timestep too small" during start-up in the low bands.
    times["max_step"] = min(2e-12, fast / 50)
    return times


def cells_in(netlist_text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}


def loads(present):
    # A missing next stage is replaced by capacitors; all three missing give 1.5 fF on each node of A and 0.5 fF on each node of B.
    lines = ["* NEXT STAGES"]
    local = []
    if "inj_switch" in present:
        lines += ["rpulse code_low inj_pulse 1k",
                  "xinj a_p a_n inj_pulse vss inj_switch"]
        local += ["inj_pulse"]
    else:
        lines += ["cinj_a_p a_p vss {0.7f*cap_scale}",
                  "cinj_a_n a_n vss {0.7f*cap_scale}"]
    if "sampler" in present:
        lines += ["rstrobe code_low strobe 1k",
                  "rtrim code_high trim_mid 1k",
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


def deck(band, header, netlist, present, res_scale, cap_scale, vdd_defined, vdd):
    times = timing(band, res_scale, cap_scale)
    bits = " ".join(f"band{k}" for k in range(6))
    fine = " ".join(f"fine{k}" for k in range(10))
    lines = [f"dorilo_osc tuning, band {band}",
             f".include {header}",
             f".include {netlist}",
             f".include {OSCILLATOR}"]
    if not vdd_defined:
        lines.append(f".param vdd={vdd}")
    lines += ["",
              "* SUPPLY AND CODES",
              "vvss vss 0 0",
              "vdd vdd vss {vdd}",
              "vhigh code_high vss {vdd}",
              "vlow code_low vss 0",
              "ven enable_source vss pulse(0 {vdd} 0.2n 25p 25p 1 2)",
              "renable enable_source osc_en 1k"]
    for k in range(6):
        level = "code_high" if band >> k & 1 else "code_low"
        lines.append(f"rband{k} {level} band{k} 1k")
    lines.append(f"vfine fine_source vss pwl(0 0 {times['step_at']:.6e} 0 {times['step_at'] + 25e-12:.6e} {{vdd}})")
    for k in range(10):
        lines.append(f"rfine{k} fine_source fine{k} 1k")
    lines += ["",
              "* OSCILLATOR",
              f"xosc a_p a_n b_p b_n {bits} {fine} osc_en vdd vss dorilo_osc",
              ""]
    lines += loads(present)
    wire = "{wire_ff*cap_scale*1e-15}"
    lines += [f"Cw_code_high code_high vss {wire}", f"Cw_code_low code_low vss {wire}",
              f"Cw_osc_en osc_en vss {wire}", f"Cw_fine_source fine_source vss {wire}",
              f"Cw_enable_source enable_source vss {wire}"]
    lines += [f"Cw_band{k} band{k} vss {wire}" for k in range(6)]
    lines += [f"Cw_fine{k} fine{k} vss {wire}" for k in range(10)]
    low_to = times["step_at"]
    high_to = times["stop"]
    lines += ["",
              "* START",
              "* The run starts from zero with uic because the operating point with the bias off",
              "* leaves node A to leakage and can fail to converge. The offset on node A survives",
              "* until the bias runs, since nothing drives node A while osc_en is low.",
              ".ic v(a_p)=0.05 v(a_n)=0",
              ".options method=trap",
              f".tran {times['max_step']:.3e} {times['stop']:.6e} 0 {times['max_step']:.3e} uic",
              "",
              ".control",
              "run",
              "let va = v(a_p) - v(a_n)"]
    half = WINDOW_CYCLES // 2
    for phase, start, stop in (("low", times["low_from"], low_to), ("high", times["high_from"], high_to)):
        lines += [f"meas tran {phase}_start when va=0 rise=1 from={start:.6e}",
                  f"meas tran {phase}_middle when va=0 rise={1 + half} from={start:.6e}",
                  f"meas tran {phase}_end when va=0 rise={1 + WINDOW_CYCLES} from={start:.6e}",
                  f"meas tran {phase}_peak max va from={start:.6e} to={stop:.6e}"]
    lines += ["let end_time = time[length(time) - 1]",
              "print end_time",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", times


# BAND SELECTION
# The lowest and highest frequencies come from the end bands, since the band code moves the
# frequency monotonically, and the overlap only from bands that reach into the output range.
# So the bench measures both end bands and the run of bands around the output range, and widens
# that run until a measured band lies wholly above it and another wholly below it.

def first_bands(res_scale, cap_scale):
    near = [band for band in range(BANDS)
            if 0.9 * TARGET_LOW_GHZ <= estimate_ghz(band, res_scale, cap_scale) <= 1.1 * TARGET_HIGH_GHZ]
    if not near:
        near = [min(range(BANDS), key=lambda band: abs(estimate_ghz(band, res_scale, cap_scale) - TARGET_LOW_GHZ))]
    return sorted({0, BANDS - 1, *range(min(near), max(near) + 1)})


def more_bands(table):
    """The bands to measure next, or none once the measured run brackets the output range."""
    inner = sorted(band for band in table if 0 < band < BANDS - 1)
    if not inner:
        return []
    first, last = inner[0], inner[-1]
    if any(band not in table for band in range(first, last + 1)):
        raise ValueError(f"the measured bands {first} to {last} have a gap")
    extra = []
    if table[first][0] <= TARGET_HIGH_GHZ and first > 1:
        extra += [band for band in range(max(1, first - 4), first)]
    if table[last][1] >= TARGET_LOW_GHZ and last < BANDS - 2:
        extra += [band for band in range(last + 1, min(BANDS - 1, last + 5))]
    return extra


# RUNS

def run_band(band, folder, settings):
    text, times = deck(band, **settings)
    path = folder / f"tuning_band_{band:02d}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"tuning_band_{band:02d}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"band {band}: ngspice exited with {result.returncode}")
    if re.search(r"measure .* failed|error", log, re.I):
        raise RuntimeError(f"band {band}: ngspice reported an error or a failed measure")
    values = parse_measures(result.stdout)
    if values["end_time"] < times["stop"] - 0.1e-12:
        raise RuntimeError(f"band {band}: stopped at {values['end_time']:.6e} s of {times['stop']:.6e} s")
    for phase in ("low", "high"):
        if values[f"{phase}_peak"] < MIN_AMPLITUDE_V:
            raise RuntimeError(f"band {band}: no oscillation at fine {'0' if phase == 'low' else FINE_TOP}")
        if values[f"{phase}_end"] > (times["step_at"] if phase == "low" else times["stop"]):
            raise RuntimeError(f"band {band}: window at fine {phase} runs past its phase")
    low = window_frequency(values["low_start"], values["low_middle"], values["low_end"])
    high = window_frequency(values["high_start"], values["high_middle"], values["high_end"])
    return band, low, high


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise RuntimeError("environment lacks " + ", ".join(missing))
    values = {name: os.environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise RuntimeError(f"{name} is not a file: {values[name]}")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4, choices=range(1, 5))
    parser.add_argument("--bands", type=int, nargs="*", default=[],
                        help="measure these bands only (default: the end bands and every band near the output range)")
    arguments = parser.parse_args()

    values = environment()
    folder = Path(values["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")

    header = Path(values["SIGNOFF_HEADER"]).resolve()
    netlist = Path(values["SIGNOFF_NETLIST"]).resolve()
    header_text = header.read_text()
    settings = {
        "header": header,
        "netlist": netlist,
        "present": cells_in(netlist.read_text()) & set(NEXT_STAGES),
        "res_scale": float(values["SIGNOFF_RES_SCALE"]),
        "cap_scale": float(values["SIGNOFF_CAP_SCALE"]),
        "vdd_defined": re.search(r"^\s*\.param\b.*\bvdd\s*=", header_text, re.M | re.I) is not None,
        "vdd": float(values["SIGNOFF_VDD"]),
    }

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = {}
    failures = []
    wanted = set(arguments.bands) if arguments.bands else None
    todo = sorted(wanted) if wanted else first_bands(settings["res_scale"], settings["cap_scale"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        while todo and not failures:
            jobs = [pool.submit(run_band, band, folder, settings) for band in todo]
            for job in concurrent.futures.as_completed(jobs):
                try:
                    band, low, high = job.result()
                    table[band] = (low, high)
                except (RuntimeError, ValueError) as error:
                    failures.append(str(error))
            todo = [] if wanted or failures else more_bands(table)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_fine0_ghz", f"f_fine{FINE_TOP}_ghz"])
        for band in sorted(table):
            writer.writerow([band, f"{table[band][0]:.5f}", f"{table[band][1]:.5f}"])

    if failures:
        for failure in sorted(failures):
            print(failure, file=sys.stderr)
        sys.exit(1)

    figures = band_figures(table)
    print(f"low_ghz = {figures['low_ghz']:.4f}")
    print(f"high_ghz = {figures['high_ghz']:.4f}")
    print(f"overlap_pct = {figures['overlap_pct']:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
