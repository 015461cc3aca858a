#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

# MISMATCH ON EVERY TRANSISTOR
SIGMA_VOLTS = 0.010
SEEDS = range(1, 31)

# TANK STAND-IN
# The oscillator does not yet start in every mismatch seed, so antiphase sines behind the tank's
# impedance drive the buffer in place of node A.
FREQUENCY_HZ = 4.5e9
COMMON_MODE_VOLTS = 0.30
AMPLITUDE_VOLTS = {"tt": 0.093, "ss": 0.048, "ff": 0.112}  # single-ended swing of the nominal oscillator at 4.5 GHz
SOURCE_OHMS = 1100  # tank impedance 1/gm, with the gyrator's gm of 0.9 mS
TSPC_CLOCK_FF = 2.0
STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 30
MEASURE_CYCLES = 12

WORKERS = 4
KIT_CELLS = ["INVx4_ASAP7_75t_L"]
TEMPLATE = Path(__file__).with_name("buffer_seed.sp")


# NETLIST WITH OFFSETS

def strip_comment(line):
    return re.split(r"\s\$", line, maxsplit=1)[0].rstrip()


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = strip_comment(lines[-1]) + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_transistor(line):
    fields = strip_comment(line).split()
    return (len(fields) >= 6 and fields[0][0] in "NnMm"
            and re.match(r"[np]mos", fields[5], re.IGNORECASE) is not None)


def seeded_offset(seed, key, sigma=SIGMA_VOLTS):
    if not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed must be a positive integer, got {seed!r}")
    if not key:
        raise ValueError("device key is empty")
    # Each draw is keyed by cell and device, so an edit elsewhere in the netlist leaves these offsets alone.
    sequence = np.random.SeedSequence([seed, zlib.crc32(key.encode())])
    return float(np.random.default_rng(sequence).normal(0.0, sigma))


def with_offsets(text, seed, sigma=SIGMA_VOLTS):
    result = []
    cell = ""
    count = 0
    for line in joined_lines(text):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            cell = fields[1]
        elif fields and fields[0].lower() == ".ends":
            cell = ""
        if is_transistor(line):
            body = strip_comment(line)
            if "delvtrand" in body.lower():
                raise ValueError(f"device already carries an offset: {body}")
            offset = seeded_offset(seed, f"{cell}/{fields[0].lower()}", sigma)
            line = f"{body} delvtrand={offset:.6f}"
            count += 1
        result.append(line)
    if count == 0:
        raise ValueError("no transistor found in the netlist")
    return "\n".join(result) + "\n", count


def kit_cell(text, name):
    lines = text.splitlines()
    chosen = []
    for helper in [f"PM_{name}%", f"{name} "]:
        inside = False
        for line in lines:
            if line.startswith(".subckt " + helper):
                inside = True
            if inside:
                chosen.append(line)
            if inside and line.startswith(".ends"):
                inside = False
    if not chosen:
        raise ValueError(f"kit cell {name} not found")
    renamed = []
    for line in joined_lines("\n".join(chosen)):
        if line[:1] in "Mm" and is_transistor(line):
            line = "N" + re.sub(r"\sW=\S+", "", strip_comment(line)[1:])
        renamed.append(line)
    return "\n".join(renamed) + "\n"


def defines(text, name):
    return re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.IGNORECASE | re.MULTILINE) is not None


# WAVEFORM TO DUTY

def crossings(time, value, level):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    at = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return at[rising], at[~rising]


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
        raise ValueError("output period departs from the input's by more than 2%")
    window = np.asarray(time) >= edges[0]
    level = np.asarray(value)[window]
    if level.min() > 0.1 * vdd or level.max() < 0.9 * vdd:
        raise ValueError("output does not swing from rail to rail")


def spread(duties):
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size < 2 or not np.all(np.isfinite(duties)):
        raise ValueError("two finite duties or more are needed")
    return float(duties.min()), float(duties.max()), float(duties.std(ddof=1))


# SIMULATION

def environment():
    names = ["HEADER", "NETLIST", "DIR", "CORNER", "VDD"]
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SystemExit("missing " + " ".join(missing))
    return {name: os.environ[f"SIGNOFF_{name}"] for name in names}


def write_deck(folder, seed, header, netlist, amplitude):
    text, _ = with_offsets(netlist, seed)
    (folder / f"netlist_{seed:02d}.sp").write_text(text)
    period = 1.0 / FREQUENCY_HZ
    deck = Template(TEMPLATE.read_text()).substitute(
        header=header,
        netlist=f"netlist_{seed:02d}.sp",
        common_mode=COMMON_MODE_VOLTS,
        amplitude=amplitude,
        frequency=FREQUENCY_HZ,
        source_ohms=SOURCE_OHMS,
        tspc_ff=TSPC_CLOCK_FF,
        step=f"{period / STEPS_PER_CYCLE:.4g}",
        stop=f"{period * (SETTLE_CYCLES + MEASURE_CYCLES + 1):.6g}",
        wave=f"buffer_{seed:02d}.txt",
    )
    path = folder / f"buffer_{seed:02d}.sp"
    path.write_text(deck)
    return path


def simulate(folder, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise ValueError(f"ngspice failed, see {log.name}")
    stop = float(re.search(r"^\.tran \S+ (\S+)", deck.read_text(), re.MULTILINE).group(1))
    wave = deck.with_suffix(".txt")
    if not wave.exists():
        raise ValueError(f"{deck.name} wrote no waveform")
    data = np.loadtxt(wave, ndmin=2)
    if data.shape[1] < 2 or data[-1, 0] < stop * (1 - 1e-6):
        raise ValueError(f"{deck.name} stopped short of {stop:.4g} s")
    return data[:, 0], data[:, 1]


def seed_duty(folder, deck, vdd):
    time, out = simulate(folder, deck)
    rising, falling = crossings(time, out, vdd / 2)
    check_clock(time, out, vdd, rising, FREQUENCY_HZ, MEASURE_CYCLES)
    return duty_pct(rising, falling, MEASURE_CYCLES)


def main():
    settings = environment()
    folder = Path(settings["DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nosdi {pdk / 'asap7/models/osdi/bsimcmg.osdi'}\n")

    netlist = Path(settings["NETLIST"]).read_text()
    if not defines(netlist, "out_buffer"):
        raise SystemExit("the netlist holds no out_buffer")
    missing = [name for name in KIT_CELLS if not defines(netlist, name)]
    if missing:
        kit_text = (pdk / "asap7/netlist/asap7sc7p5t_28_L.sp").read_text()
        netlist += "".join(kit_cell(kit_text, name) for name in missing)

    header = str(Path(settings["HEADER"]).resolve())
    vdd = float(settings["VDD"])
    if settings["CORNER"] not in AMPLITUDE_VOLTS:
        raise SystemExit(f"no tank swing known for corner {settings['CORNER']}")
    amplitude = AMPLITUDE_VOLTS[settings["CORNER"]]
    decks = {seed: write_deck(folder, seed, header, netlist, amplitude) for seed in SEEDS}

    def attempt(seed):
        try:
            return seed_duty(folder, decks[seed], vdd)
        except ValueError as error:
            return error

    workers = max(1, min(WORKERS, int(os.environ.get("BUFFER_JOBS", WORKERS))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(SEEDS, pool.map(attempt, SEEDS)))

    failures = [f"seed {seed}: {result}" for seed, result in results.items() if isinstance(result, Exception)]
    with open(folder / "duty.csv", "w") as table:
        table.write("seed,duty_pct\n")
        for seed, result in results.items():
            if not isinstance(result, Exception):
                table.write(f"{seed},{result:.4f}\n")
    if failures:
        sys.stderr.write("\n".join(failures) + "\n")
        return 1

    low, high, sigma = spread(list(results.values()))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"duty_low_pct = {low:.3f}")
    print(f"duty_high_pct = {high:.3f}")
    print(f"duty_sigma_pct = {sigma:.3f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
