#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_NETLIST = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_L.sp"
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
KIT_INVERTER = "INVx1_ASAP7_75t_L"
WRAPPER = ROOT / "benches/cosim/dorilo_ctrl_cosim.sv"

# LOOP
REFERENCE_HZ = 250e6
RATIO = 16
TARGET_HZ = REFERENCE_HZ * RATIO
GATE_PERIOD = 4
SETTLE_CYCLES = 1
ACQUIRE_CYCLES = 30
CALIBRATION_CYCLES = 10
STEPS_PER_CYCLE = 50

# STIMULUS
REFERENCE_EDGE_S = 30e-12
REFERENCE_OHMS = 200
REFERENCE_DELAY_S = 1e-9
RESET_RELEASE_S = 0.5e-9

# The free-running runs hold injection off with a settle count that cannot end within the run.
HOLD_OFF_SETTLE = 1 << 20

# SEARCH
BAND_MAX = 63
FINE_MAX = 1023
FINE_MID = 512
FINE_FIRST_STEP = 64
FREQUENCY_TOLERANCE = 5e-4
SECANT_ROUNDS = 8

# MEASUREMENT
TOLERANCE_DEG = 5.0
SETTLED_CYCLES = 8
POWER_CYCLES = 8
DECISION_MARGIN_S = 1e-12  # sampler offset budget after trim
# Phases are read half a reference period after each edge, a whole number of output
# cycles, so that no output edge is read while the pulse holds node A at zero.
PHASE_OFFSET_CYCLES = RATIO // 2
# inner nets of dorilo_ilcm
TANK_P = "xdut.a_p"
TANK_N = "xdut.a_n"
RELEASE = "xdut.strobe_release"

# The tank is kicked at time zero so that it runs independently of the reference. A tank
# that started only with osc_en would move with the reference, and its delay would then
# leave the start error where it was.
# A kick of 50 mV about the tank's common mode is enough; a larger one leaves the frequency
# drifting by about 0.4% over the next 50 ns.
START_VOLTS = {TANK_P: 0.325, TANK_N: 0.275}
# The supplies ramp up from zero, because a direct operating point of the whole deck at full
# supply does not converge.
SUPPLY_RAMP_S = 100e-12

# LOGIC PORTS
# The wrapper's bits, most significant first: inputs, then outputs, then flags.
LOGIC_INPUTS = ["clk_ref", "reset_n", "pd_early", "pd_polarity"]
LOGIC_OUTPUTS = (["osc_en", "inj_en", "gate", "w1", "w0", "trim3", "trim2", "trim1", "trim0", "hold"]
                 + [f"band{bit}" for bit in range(5, -1, -1)]
                 + [f"fine{bit}" for bit in range(9, -1, -1)]
                 + ["div_p3", "div_p2", "div_p1", "div_p0", "div_s", "div_sync"])
LOGIC_FLAGS = ["locked", "ratio_error", "fine_limit"]

ILCM_PORTS = (["ref_in", "clk_ref", "clk_out", "div_out", "pd_early", "pd_polarity"]
              + [f"band{bit}" for bit in range(6)]
              + [f"fine{bit}" for bit in range(10)]
              + ["inj_en", "gate", "w0", "w1", "hold", "trim0", "trim1", "trim2", "trim3", "osc_en",
                 "div_p0", "div_p1", "div_p2", "div_p3", "div_s", "div_sync", "vdd_ip", "0"])


class BenchError(Exception):
    pass


# ENVIRONMENT

def environment():
    names = ["HEADER", "NETLIST", "DIR", "CORNER", "TEMP", "VDD", "RES_SCALE", "CAP_SCALE", "WIRE_FF"]
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("missing " + " ".join(missing))
    settings = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ["header", "netlist"]:
        path = Path(settings[name]).resolve()
        if not path.is_file():
            raise BenchError(f"SIGNOFF_{name.upper()} is not a file: {path}")
        settings[name] = path
    settings["dir"] = Path(settings["dir"]).resolve()
    settings["vdd"] = float(settings["vdd"])
    return settings


# KIT CELLS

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


def defines(text, name):
    return re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def kit_cell(text, name):
    chosen = []
    for prefix in [f"PM_{name}%", f"{name} "]:
        inside = False
        for line in joined_lines(text):
            if line.startswith(".subckt " + prefix):
                inside = True
            if inside:
                chosen.append(line)
            if inside and line.startswith(".ends"):
                inside = False
    if not any(line.startswith(f".subckt {name} ") for line in chosen):
        raise BenchError(f"kit cell {name} not found in {KIT_NETLIST}")
    renamed = []
    for line in chosen:
        fields = line.split()
        if line[:1] in "Mm" and len(fields) > 5 and re.match(r"[np]mos", fields[5], re.IGNORECASE):
            line = "N" + re.sub(r"\sW=\S+", "", strip_comment(line)[1:])
        renamed.append(line)
    return "\n".join(renamed) + "\n"


def write_kit_cells(settings):
    path = settings["dir"] / "kit_cells.sp"
    if defines(settings["netlist"].read_text(), KIT_INVERTER):
        path.write_text("* the netlist already holds the kit inverter\n")
    else:
        path.write_text(kit_cell(KIT_NETLIST.read_text(), KIT_INVERTER))
    return path


# LOGIC IMAGE

def compile_logic(settings, tag, band, fine, settle):
    image = settings["dir"] / f"logic_{tag}.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources or not WRAPPER.is_file():
        raise BenchError("the RTL or its cosimulation wrapper is missing")
    command = ["iverilog", "-g2012", "-s", "dorilo_ctrl_cosim", "-o", str(image),
               f"-Pdorilo_ctrl_cosim.PRESET_BAND={band}",
               f"-Pdorilo_ctrl_cosim.PRESET_FINE={fine}",
               f"-Pdorilo_ctrl_cosim.SETTLE_CYCLES={settle}",
               f"-Pdorilo_ctrl_cosim.GATE_PERIOD={GATE_PERIOD}",
               f"-Pdorilo_ctrl_cosim.RATIO={RATIO}",
               "-Pdorilo_ctrl_cosim.OSC_RUNNING=1"]
    result = subprocess.run(command + [str(path) for path in sources + [WRAPPER]],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


# DECK

def logic_lines(image, vdd):
    inputs_analog = [f"{name}_inverted" for name in LOGIC_INPUTS]
    inputs_digital = [f"{name}_digital" for name in LOGIC_INPUTS]
    outputs = LOGIC_OUTPUTS + LOGIC_FLAGS
    outputs_digital = [f"{name}_digital" for name in outputs]
    outputs_analog = [f"{name}_inverted" for name in outputs]

    lines = ["* LOGIC"]
    for name in LOGIC_INPUTS:
        lines.append(f"xin_{name} 0 vdd {name} {name}_inverted {KIT_INVERTER}")
    lines.append(f"alogic_in [{' '.join(inputs_analog)}] [{' '.join(inputs_digital)}] logic_in")
    lines.append(f"alogic [{' '.join(inputs_digital)}] [{' '.join(outputs_digital)}] logic")
    lines.append(f"alogic_out [{' '.join(outputs_digital)}] [{' '.join(outputs_analog)}] logic_out")
    for name in outputs:
        lines.append(f"xout_{name} 0 vdd {name}_inverted {name} {KIT_INVERTER}")
    lines += [
        f".model logic_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
        f".model logic_out dac_bridge out_low=0 out_high={vdd:.4g} t_rise=20p t_fall=20p",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{image}"] delay=10p',
    ]
    return lines


def deck_text(settings, analog, kit_cells, image, ref_delay, stop, wave, probes):
    vdd = settings["vdd"]
    period = 1.0 / REFERENCE_HZ
    step = 1.0 / (TARGET_HZ * STEPS_PER_CYCLE)
    high = period / 2 - REFERENCE_EDGE_S
    lines = [
        f"dorilo loop at {TARGET_HZ / 1e9:g} GHz, corner {settings['corner']}",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {kit_cells}",
        f".include {analog / 'dorilo_osc.spice'}",
        f".include {analog / 'dorilo_div.spice'}",
        f".include {analog / 'dorilo_ilcm.spice'}",
        "",
        "* SUPPLIES",
        f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP_S:.3g} {vdd:.4g})",
        f"vip vdd_ip 0 pwl(0 0 {SUPPLY_RAMP_S:.3g} {vdd:.4g})",
        "",
        "* REFERENCE AND RESET",
        f"vref ref_source 0 pulse(0 {vdd:.4g} {ref_delay:.6e} {REFERENCE_EDGE_S:.3g} {REFERENCE_EDGE_S:.3g}"
        f" {high:.6e} {period:.6e})",
        f"rref ref_source ref_in {REFERENCE_OHMS}",
        f"vreset reset_n 0 pwl(0 0 {RESET_RELEASE_S:.4g} 0 {RESET_RELEASE_S + REFERENCE_EDGE_S:.4g} {vdd:.4g})",
        "",
        *logic_lines(image, vdd),
        "",
        "* ILCM AND LOAD",
        "xdut " + " ".join(ILCM_PORTS) + " dorilo_ilcm",
        f"xload 0 vdd clk_out clk_out_load {KIT_INVERTER}",
        ".ic " + " ".join(f"v({node})={volts:.4g}" for node, volts in START_VOLTS.items()),
        "",
        ".options method=trap chgtol=1e-16",
        f".tran {step:.4g} {stop:.9e} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        "run",
        f"wrdata {wave} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SIMULATION

def simulate(folder, deck_path, wave):
    log = deck_path.with_suffix(".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"{deck_path.name}: ngspice exited with {process.returncode}, see {log}")
    problem = re.search(r"^\s*(error|fatal).*$|^.*(timestep too small|simulation interrupted|aborted).*$",
                        text, re.IGNORECASE | re.MULTILINE)
    if problem:
        raise BenchError(f"{deck_path.name}: {problem.group(0).strip()} (see {log})")
    path = folder / wave
    if not path.is_file():
        raise BenchError(f"{deck_path.name}: no waveform written")
    return path, cpu


def read_run(path, probes, stop):
    try:
        time, vectors = measure.read_wrdata(path, len(probes))
    except ValueError as error:
        raise BenchError(str(error)) from None
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path.name}: the run stopped at {time[-1]:.4g} s, short of {stop:.4g} s")
    return time, dict(zip(probes, vectors))


class Runner:
    def __init__(self, settings, analog, jobs):
        self.settings = settings
        self.analog = analog
        self.jobs = jobs
        self.folder = settings["dir"]
        self.kit_cells = write_kit_cells(settings)
        self.cpu = 0.0
        self.count = 0
        self.lock = threading.Lock()

    def run(self, tag, band, fine, settle, ref_delay, stop, probes):
        image = compile_logic(self.settings, tag, band, fine, settle)
        wave = f"{tag}.txt"
        deck = self.folder / f"{tag}.sp"
        deck.write_text(deck_text(self.settings, self.analog, self.kit_cells, image,
                                  ref_delay, stop, wave, probes))
        path, cpu = simulate(self.folder, deck, wave)
        with self.lock:
            self.cpu += cpu
            self.count += 1
        return read_run(path, probes, stop)

    def parallel(self, function, items):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(function, items))


# TIMING

def reference_edges(ref_delay, count):
    return ref_delay + REFERENCE_EDGE_S / 2 + np.arange(count) / REFERENCE_HZ


def first_pulse_edge(ref_delay):
    # osc_en rises at the first edge that sees reset released, inj_en SETTLE_CYCLES edges later,
    # and pulse_gen acts on inj_en from the edge after that
    edges = reference_edges(ref_delay, 64)
    released = int(np.searchsorted(edges, RESET_RELEASE_S + REFERENCE_EDGE_S))
    return released + SETTLE_CYCLES + 1


# FREE-RUNNING SEARCH

# The tank starts from its .ic at time zero and reaches full swing within about 3 ns.
FREE_SETTLE_S = 4.5e-9
FREE_TAIL_S = 1e-9
FREE_PROBES = ["v(ref_source)", "v(clk_out)", f"v({TANK_P})", f"v({TANK_N})", f"v({RELEASE})"]


def free_run(runner, band, fine, ref_delay=REFERENCE_DELAY_S):
    enable = first_pulse_edge(ref_delay)
    stop = reference_edges(ref_delay, enable + 1)[-1] + FREE_TAIL_S
    time, waves = runner.run(f"free_b{band}_f{fine}", band, fine, HOLD_OFF_SETTLE, ref_delay, stop, FREE_PROBES)
    half = runner.settings["vdd"] / 2
    try:
        frequency = measure.frequency(time, waves["v(clk_out)"], half, FREE_SETTLE_S, stop)
    except ValueError as error:
        raise BenchError(f"band {band} fine {fine}: {error}") from None
    return {"band": band, "fine": fine, "frequency": frequency, "time": time, "waves": waves,
            "ref_delay": ref_delay}


def band_search(runner):
    results = {}
    low, high = 0, BAND_MAX
    while high - low > 1:
        points = sorted({low + (high - low) * (i + 1) // (runner.jobs + 1) for i in range(runner.jobs)}
                        - {low, high})
        for result in runner.parallel(lambda band: free_run(runner, band, FINE_MID), points):
            results[result["band"]] = result
        for band in points:
            if results[band]["frequency"] >= TARGET_HZ:
                low = max(low, band)
            else:
                high = min(high, band)
    missing = [band for band in (low, high) if band not in results]
    for result in runner.parallel(lambda band: free_run(runner, band, FINE_MID), missing):
        results[result["band"]] = result
    if results[low]["frequency"] < TARGET_HZ:
        raise BenchError(f"band {low} runs at {results[low]['frequency'] / 1e9:.4f} GHz, below the target")
    if results[high]["frequency"] > TARGET_HZ:
        raise BenchError(f"band {high} runs at {results[high]['frequency'] / 1e9:.4f} GHz, above the target")
    return min((results[low], results[high]), key=lambda result: abs(result["frequency"] - TARGET_HZ))


def fine_search(runner, start):
    if abs(start["frequency"] / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE:
        return start
    tried = {start["fine"]: start}
    previous = start
    step = FINE_FIRST_STEP if start["frequency"] < TARGET_HZ else -FINE_FIRST_STEP
    current = free_run(runner, start["band"], start["fine"] + step)
    tried[current["fine"]] = current
    for _ in range(SECANT_ROUNDS):
        if abs(current["frequency"] / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE:
            return current
        slope = (current["frequency"] - previous["frequency"]) / (current["fine"] - previous["fine"])
        if slope <= 0:
            raise BenchError(f"band {start['band']}: frequency does not rise with the fine code")
        fine = current["fine"] + round((TARGET_HZ - current["frequency"]) / slope)
        fine = min(max(fine, 0), FINE_MAX)
        if fine in tried:
            break
        previous, current = current, free_run(runner, start["band"], fine)
        tried[fine] = current
    best = min(tried.values(), key=lambda result: abs(result["frequency"] - TARGET_HZ))
    if abs(best["frequency"] / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"band {best['band']}: the closest fine code {best['fine']} runs at "
                         f"{best['frequency'] / 1e9:.5f} GHz")
    return best


# START PHASE

def start_delay(runner, preset, start_deg):
    time, waves = preset["time"], preset["waves"]
    ref_delay = preset["ref_delay"]
    enable = first_pulse_edge(ref_delay)
    edge = reference_edges(ref_delay, enable + 1)[enable]
    tank = waves[f"v({TANK_P})"] - waves[f"v({TANK_N})"]
    try:
        releases = measure.crossings(time, waves[f"v({RELEASE})"], runner.settings["vdd"] / 2, 1)
        rising = measure.crossings(time, tank, 0.0, 1)
    except ValueError as error:
        raise BenchError(str(error)) from None
    releases = releases[releases > edge]
    if releases.size == 0 or rising.size == 0:
        raise BenchError("no release replica or tank crossing in the free-running run")
    release = releases[0]
    crossing = rising[np.argmin(np.abs(rising - release))]
    period = 1.0 / preset["frequency"]
    # positive error: the tank's rising crossing comes after the release
    error_deg = measure.wrap(360.0 * (crossing - release) / period)
    shift = ((error_deg - start_deg) / 360.0 * period) % period
    return ref_delay + shift


# LOCK POINT

def lock_point_delay(runner, preset, ref_delay, start_deg):
    """Shift the reference so that the tank meets the first pulse start_deg from its lock point.

    The free-running run puts the crossing at the release replica, but the tank settles a little
    away from that point. A short injected run finds the lock point, and because the tank runs
    from time zero whatever the reference does, moving the reference moves the start error alone.
    """
    enable = first_pulse_edge(ref_delay)
    count = enable + CALIBRATION_CYCLES + 1
    stop = reference_edges(ref_delay, count)[-1]
    time, waves = runner.run("lock_point", preset["band"], preset["fine"], SETTLE_CYCLES, ref_delay, stop,
                             ["v(ref_source)", "v(clk_out)", "v(gate)"])
    half = runner.settings["vdd"] / 2
    period = 1.0 / REFERENCE_HZ
    try:
        edges = measure.crossings(time, waves["v(ref_source)"], half, 1)
        outputs = measure.crossings(time, waves["v(clk_out)"], half, 1)
        phases = measure.cycle_phase(edges + PHASE_OFFSET_CYCLES * period / RATIO, outputs, RATIO)
    except ValueError as error:
        raise BenchError(f"lock point run: {error}") from None
    # only cycles whose own pulse fired: a skipped cycle shows the free-running drift
    middles = edges[:-1] + period / 2
    skipped = {index + 1 for index in np.nonzero(np.interp(middles, time, waves["v(gate)"]) >= half)[0]}
    pulsed = [index for index in range(enable + 2, len(phases)) if index not in skipped]
    if len(pulsed) < 3:
        raise BenchError("lock point run: too few pulsed cycles")
    lock = measure.settled(np.array([phases[index] for index in pulsed]), len(pulsed))
    start_error = measure.wrap(phases[enable - 1] - lock)
    shift = ((start_error - start_deg) / 360.0 * period / RATIO) % (period / RATIO)
    return ref_delay + shift


# ACQUIRE

def acquire_probes():
    return (["v(ref_source)", "v(clk_out)", f"v({TANK_P})", f"v({TANK_N})", f"v({RELEASE})",
             "v(locked)", "v(inj_en)", "v(gate)"]
            + [f"v(fine{bit})" for bit in range(10)] + ["i(vip)"])


def acquire(runner, preset, ref_delay):
    enable = first_pulse_edge(ref_delay)
    count = enable + ACQUIRE_CYCLES + 1
    stop = reference_edges(ref_delay, count)[-1]
    probes = acquire_probes()
    time, waves = runner.run("acquire", preset["band"], preset["fine"], SETTLE_CYCLES, ref_delay, stop, probes)
    return time, waves, enable


def figures(settings, time, waves, predicted_enable):
    vdd = settings["vdd"]
    half = vdd / 2
    period = 1.0 / REFERENCE_HZ
    output_period = period / RATIO

    # The bridges hold every logic output low at the operating point, and the wrapper drives
    # them inverted, so inj_en and the flag read high until the logic's first values arrive.
    edges = measure.crossings(time, waves["v(ref_source)"], half, 1)
    outputs = measure.crossings(time, waves["v(clk_out)"], half, 1)
    awake = time >= edges[0]
    enables = measure.crossings(time[awake], waves["v(inj_en)"][awake], half, 1)
    if enables.size != 1:
        raise ValueError(f"inj_en rises {enables.size} times")
    enable = int(np.searchsorted(edges, enables[0]))
    if enable != predicted_enable:
        raise ValueError(f"the first pulse follows edge {enable}, but the delay was set for edge {predicted_enable}")

    # phase and lock
    phases = measure.cycle_phase(edges + PHASE_OFFSET_CYCLES * output_period, outputs, RATIO)
    settled = measure.settled(phases, SETTLED_CYCLES)
    flag = measure.flag_cycle(edges, time[awake], waves["v(locked)"][awake], half)
    cycles = measure.lock_cycles(phases, settled, TOLERANCE_DEG, enable, flag)
    # the last free-running phase, read half a period before the first pulse
    start_error = measure.wrap(phases[enable - 1] - settled)

    # supply power
    power = measure.power(time, waves["i(vip)"], vdd, time[-1] - POWER_CYCLES * period, time[-1])

    # tracker decisions
    # gate high in cycle k skips the pulse of edge k + 1, and the decision is read in that cycle
    tank = waves[f"v({TANK_P})"] - waves[f"v({TANK_N})"]
    crossings = np.sort(np.concatenate([measure.crossings(time, tank, 0.0, 1),
                                        measure.crossings(time, tank, 0.0, -1)]))
    releases = measure.crossings(time, waves[f"v({RELEASE})"], half, 1)
    middles = edges[:-1] + period / 2
    gated = np.interp(middles, time, waves["v(gate)"]) >= half
    skipped = [index + 1 for index in np.nonzero(gated)[0] if index + 1 >= enable and index + 1 < edges.size]
    skipped_releases = []
    for index in skipped:
        after = releases[releases > edges[index]]
        if after.size == 0 or after[0] > edges[index] + period / 2:
            raise ValueError(f"no release replica after reference edge {index}")
        skipped_releases.append(after[0])
    codes = measure.sample_code(time, [waves[f"v(fine{bit})"] for bit in range(10)], half, middles)
    moved = np.nonzero(np.diff(codes))[0] + 1
    decisions, wrong = measure.tracking_decisions(
        crossings, skipped_releases, middles[moved], np.diff(codes)[moved - 1],
        GATE_PERIOD * period, output_period / 2, DECISION_MARGIN_S)

    return {
        "lock_cycles": cycles,
        "start_error_deg": start_error,
        "power_mw": power,
        "decisions": decisions,
        "wrong_decisions": wrong,
        "settled_deg": settled,
        "enable_edge": enable,
        "flag_edge": flag,
        "phases": phases,
        "codes": codes,
    }


def start_matches(start_error, start_deg):
    # the tank may settle on either polarity, so a start error is also met 180 degrees away
    return min(abs(measure.wrap(start_error - start_deg)), abs(measure.wrap(start_error - start_deg - 180))) <= 15.0


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start-deg", type=float, default=90.0)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--analog", type=Path, default=ROOT / "analog")
    options = parser.parse_args()
    if not 1 <= options.jobs <= 4:
        raise BenchError("--jobs must be 1 to 4")

    settings = environment()
    settings["dir"].mkdir(parents=True, exist_ok=True)
    (settings["dir"] / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nosdi {OSDI}\n")
    analog = options.analog.resolve()
    for name in ["dorilo_osc.spice", "dorilo_div.spice", "dorilo_ilcm.spice"]:
        if not (analog / name).is_file():
            raise BenchError(f"missing {analog / name}")

    runner = Runner(settings, analog, options.jobs)
    coarse = band_search(runner)
    preset = fine_search(runner, coarse)
    print(f"preset band {preset['band']} fine {preset['fine']} at {preset['frequency'] / 1e9:.5f} GHz",
          file=sys.stderr)

    ref_delay = start_delay(runner, preset, options.start_deg)
    ref_delay = lock_point_delay(runner, preset, ref_delay, options.start_deg)
    time, waves, enable = acquire(runner, preset, ref_delay)
    try:
        result = figures(settings, time, waves, enable)
    except ValueError as error:
        raise BenchError(str(error)) from None

    table = settings["dir"] / "phases.csv"
    with open(table, "w") as output:
        output.write("edge,phase_deg,fine\n")
        for index, phase in enumerate(result["phases"]):
            fine = result["codes"][index] if index < result["codes"].size else ""
            output.write(f"{index},{phase:.3f},{fine}\n")
    print(f"reference delay {ref_delay * 1e9:.4f} ns, first pulse at edge {result['enable_edge']}, "
          f"lock flag at edge {result['flag_edge']}, settled phase {result['settled_deg']:.1f} deg, "
          f"{runner.count} runs", file=sys.stderr)

    print(f"lock_cycles = {result['lock_cycles']}")
    print(f"start_error_deg = {result['start_error_deg']:.2f}")
    print(f"power_mw = {result['power_mw']:.4f}")
    print(f"decisions = {result['decisions']}")
    print(f"wrong_decisions = {result['wrong_decisions']}")
    print(f"cpu_s = {runner.cpu:.1f}")
    if not start_matches(result["start_error_deg"], options.start_deg):
        raise BenchError(f"the start error is {result['start_error_deg']:.1f} degrees, "
                         f"not the {options.start_deg:g} asked for")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
