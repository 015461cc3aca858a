#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import spice
from spice import BenchError

ROOT = spice.ROOT
WRAPPER = ROOT / "benches/cosim/dorilo_ctrl_cosim.sv"
KIT_INVERTER = "INVx1_ASAP7_75t_L"

# LOOP
REFERENCE_HZ = 250e6
PERIOD = 1.0 / REFERENCE_HZ
RATIO = 16
TARGET_HZ = REFERENCE_HZ * RATIO
GATE_PERIOD = 4
# Reference cycles the oscillator runs, after the cycle that enables it, before the first
# pulse. The product waits far longer (bias settle and searches). The tank runs from the
# operating point, so the free run's last period, which sets the preset and the start phase,
# lies 5 to 9 ns after the start, where f is within 0.007% of its settled value.
SETTLE_CYCLES = 1
# 2 ps steps resolve the pulse and the sampler's decision. At 5 ps the pattern's phase step at ss
# read 4.79 degrees against 5.5 and the spur 1.5 dB low; 1 ps agreed with 2 ps within 0.1 dB.
STEPS_PER_CYCLE = 125
LOCK_LIMIT_CYCLES = 20
PAST_LOCK_CYCLES = 20
ACQUIRE_CYCLES = LOCK_LIMIT_CYCLES + PAST_LOCK_CYCLES

# STIMULUS
REFERENCE_EDGE_S = 30e-12
REFERENCE_OHMS = 200
REFERENCE_DELAY_S = 1e-9
RESET_RELEASE_S = 0.5e-9
CONTROL_EDGE_S = 20e-12

# The free-running runs hold injection off with a settle count that cannot end within the run.
HOLD_OFF_SETTLE = 1 << 20

# SEARCH
# The search deck is dorilo_ilcm without the divider, which runs from clk_out and does not
# load the tank, and without the logic: about half the devices of the loop deck.
SEARCH_BANDS = (0, 21, 42, 63)
SEARCH_FINES = (0, 341, 682, 1023)
FINE_MID = 512
BAND_MAX = 63
FINE_MAX = 1023
# From the operating point the tank's frequency is within 0.007% of its value 12 ns later from
# 4 ns on (0.002%, 0.004% and 0.006% at ss, tt and ff, fine 512, search deck of this bench on the
# cells of commit af7c61e): the swing's growth after the kick pulls vreg down by up to 0.4 mV,
# which recovers over about 3 ns.
START_SETTLE_S = 4.0e-9
# The band is only chosen from the band sweep's figures. From the operating point the tank at
# band 0 is within 0.02% from 0.5 ns, and a band step settles within 1 ns (0.0014% at band 21, ss,
# same runs).
BAND_START_S = 0.5e-9
STEP_SETTLE_S = 1.0e-9
# The band sweep's pulse comes at the first reference edge this long after its last window, so
# that band 63, near 1.07 GHz at ss, still crosses once more before the pulse holds node A.
PULSE_AFTER_WINDOW_S = 1.2e-9
# Each fine code runs from its own operating point, because a fine step moves the rails'
# current from the regulator: after a step from 0 to 341 at ss, f was still 0.024% low 6 ns later
# (stepped search deck, cells of commit af7c61e).
BAND_TRIES = 2
STOP_AFTER_WINDOW_S = 0.4e-9  # the fine runs need no pulse; their window needs one more crossing
# The tank runs about 1.5% faster in one half of the reference period than in the other
# (the samplers' clocks load node A and B differently), so every frequency is read over a
# whole reference period.

# PRESET
# The product's counted search leaves the fine code within 0.2% of the target. The preset
# is moved by that much above the searched code, and the tracker must bring the code back
# to the lock point. The sampler decides close to where a pulse does no work, so the lock
# point lies within a few LSB of the searched code.
SEARCH_RESOLUTION = 0.002
PRESET_TOLERANCE = 0.0004
PRESET_RUNS = 6
START_TOLERANCE_DEG = 3.0
START_AIM_DEG = 1.5
# The successive approximation reaches twice its first step, which is set from the gain
# that the search measured so that it reaches this share of f. Once acquired, the tracker
# steps by as many LSB as stay within the dither the fine LSB is allowed (0.02% of f), so
# that it follows the tank's slow drift after start-up.
ACQUIRE_REACH = 0.008
TRACK_STEP = 0.0002

# MEASUREMENT
TOLERANCE_DEG = 5.0
SETTLED_CYCLES = 8
SLOPE_LIMIT_DEG = 0.3
# Phases are read one output cycle after each reference edge, so that no output edge is read
# while the pulse holds node A at zero, and a skipped cycle shows one period of free-running
# drift, as its sampler does, rather than the one and a half of a read at mid-period.
PHASE_OFFSET_CYCLES = 1

# SAMPLER DEAD BAND
# A decision is judged only when the tank's crossing lies outside what the sampler is stated
# to resolve. The sampler decides a few picoseconds before the release, where a pulse does no
# work, so a crossing between that instant and the release may be called either way; and the
# trim leaves a few millivolts of offset either way, turned into time by the tank's slope at its
# crossings in this run. The instants are the balance of the steady one-LSB dither in the runs of
# this bench on the cells of commit be741f9 (tt and ff on that commit, ss on commit 0f88c7c).
# benches/sampler.sp clocks the sampler from a kit inverter with slower edges than pulse_gen's
# strobe and gives an aperture 1.3 to 1.7 ps longer.
APERTURE_RESIDUAL_S = {"tt": -3.2e-12, "ss": -4.7e-12, "ff": -3.4e-12}
TRIM_RESIDUAL_V = {"tt": 6e-3, "ss": 3e-3, "ff": 3e-3}

# inner nets of dorilo_ilcm
TANK_P = "xdut.a_p"
TANK_N = "xdut.a_n"
PULSE = "xdut.pulse"
RELEASE_STROBE = "xdut.strobe_release"

# The tank is kicked at time zero so that it runs independently of the reference. A tank
# that started only with osc_en would move with the reference, and its delay would then
# leave the start error where it was.
# A kick of 50 mV about the tank's common mode (0.23 V at every corner) is enough. At ss a kick
# of 150 mV left f 0.02% high for 3 ns, and one of 50 mV about 0.30 V 0.014% low at 3 ns.
START_VOLTS = {TANK_P: 0.255, TANK_N: 0.205}
# Every run starts from the operating point with osc_en high and the tank held at START_VOLTS,
# so the bias and the regulator start settled. The divider's TSPC stages leave nets with no
# DC path, on which Newton and gmin stepping failed at ss with a shunt of 10 GOhm on every
# node; 100 MOhm draws under 10 nA a node.
OPERATING_POINT_OPTIONS = "rshunt=1e8 itl1=500"

# LOGIC PORTS
# The wrapper's bits, most significant first: inputs, then outputs, then flags.
LOGIC_INPUTS = ["clk_ref", "reset_n", "pd_early", "pd_polarity"]
LOGIC_OUTPUTS = (["osc_en", "inj_en", "gate", "w1", "w0", "trim3", "trim2", "trim1", "trim0", "hold"]
                 + [f"band{bit}" for bit in range(5, -1, -1)]
                 + [f"fine{bit}" for bit in range(9, -1, -1)]
                 + ["div_p3", "div_p2", "div_p1", "div_p0", "div_s", "div_sync"])
LOGIC_FLAGS = ["locked", "ratio_error", "fine_limit"]
# levels the logic holds while injection is off (width 10, trim 8, ratio 16)
HELD_LEVELS = {"osc_en": 1, "inj_en": 0, "gate": 0, "w0": 0, "w1": 1, "hold": 0,
               "trim0": 0, "trim1": 0, "trim2": 0, "trim3": 1,
               "div_p0": 0, "div_p1": 0, "div_p2": 0, "div_p3": 1, "div_s": 0, "div_sync": 1}

ILCM_PORTS = (["ref_in", "clk_ref", "clk_out", "div_out", "pd_early", "pd_polarity"]
              + [f"band{bit}" for bit in range(6)]
              + [f"fine{bit}" for bit in range(10)]
              + ["inj_en", "gate", "w0", "w1", "hold", "trim0", "trim1", "trim2", "trim3", "osc_en",
                 "div_p0", "div_p1", "div_p2", "div_p3", "div_s", "div_sync", "vdd_ip", "0"])


# TIMING

def reference_edges(ref_delay, count):
    return ref_delay + REFERENCE_EDGE_S / 2 + np.arange(count) * PERIOD


def first_pulse_edge(ref_delay):
    # the sequencer's osc_en rises at the first edge that sees reset released (the pin is high
    # from the start), inj_en SETTLE_CYCLES edges later, and pulse_gen acts on inj_en from the
    # edge after that
    edges = reference_edges(ref_delay, 64)
    released = int(np.searchsorted(edges, RESET_RELEASE_S + REFERENCE_EDGE_S))
    return released + SETTLE_CYCLES + 1


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


# DECK PARTS

def deck_head(settings, title, kit_cells, divider=True):
    analog = settings["analog"]
    lines = [
        title,
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {kit_cells}",
        f".include {analog / 'dorilo_osc.spice'}",
    ]
    if divider:
        lines.append(f".include {analog / 'dorilo_div.spice'}")
    else:
        lines += ["* the search deck leaves the divider out; its clock input keeps a wire load",
                  ".subckt dorilo_div clk p0 p1 p2 p3 s sync out vdd vss",
                  "Cw_clk clk vss {wire_ff*cap_scale*1e-15}",
                  ".ends"]
    lines += [
        f".include {analog / 'dorilo_ilcm.spice'}",
        "",
        "* SUPPLIES",
        f"vdd vdd 0 {settings['vdd']:.4g}",
        f"vip vdd_ip 0 {settings['vdd']:.4g}",
        "",
        "* REFERENCE",
        reference_source(settings["vdd"], settings["ref_delay"]),
        f"rref ref_source ref_in {REFERENCE_OHMS}",
        "",
    ]
    return lines


def reference_source(vdd, ref_delay):
    high = PERIOD / 2 - REFERENCE_EDGE_S
    return (f"vref ref_source 0 pulse(0 {vdd:.4g} {ref_delay:.6e} {REFERENCE_EDGE_S:.3g} "
            f"{REFERENCE_EDGE_S:.3g} {high:.6e} {PERIOD:.6e})")


def deck_tail(stop, wave, probes, options=""):
    step = 1.0 / (TARGET_HZ * STEPS_PER_CYCLE)
    return [
        "",
        "* ILCM AND LOAD",
        "xdut " + " ".join(ILCM_PORTS) + " dorilo_ilcm",
        f"xload 0 vdd clk_out clk_out_load {KIT_INVERTER}",
        ".ic " + " ".join(f"v({node})={volts:.4g}" for node, volts in START_VOLTS.items()),
        "",
        f".options method=trap chgtol=1e-16 {OPERATING_POINT_OPTIONS} {options}".rstrip(),
        f".tran {step:.4g} {stop:.9e} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        "run",
        "let end_time = time[length(time) - 1]",
        "print end_time",
        f"wrdata {wave} " + " ".join(probes),
        ".endc",
        ".end",
    ]


def control_source(name, level_at, vdd):
    """A control pin driven as the logic drives it, through a kit inverter from an inverted source.

    level_at is [(time, 0 or 1), ...] from time zero, whose level also holds at the operating point.
    """
    points = [f"0 {(1 - level_at[0][1]) * vdd:.4g}"]
    for (time, level), (_, previous) in zip(level_at[1:], level_at[:-1]):
        if level != previous:
            points.append(f"{time:.6e} {(1 - previous) * vdd:.4g}")
            points.append(f"{time + CONTROL_EDGE_S:.6e} {(1 - level) * vdd:.4g}")
    return [f"v{name} {name}_inverted 0 pwl({' '.join(points)})",
            f"xout_{name} 0 vdd {name}_inverted {name} {KIT_INVERTER}"]


# LOGIC IMAGE

def reset_levels(band, fine):
    """Level of every logic output and flag at the analog side while reset holds."""
    levels = dict(HELD_LEVELS)
    levels.update({f"band{bit}": level for bit, level in enumerate(bits(band, 6))})
    levels.update({f"fine{bit}": level for bit, level in enumerate(bits(fine, 10))})
    levels.update({name: 0 for name in LOGIC_FLAGS})
    return levels


def true_mask(names, levels):
    """Wrapper mask, MSB first, of the bits driven true: those whose reset level is low."""
    mask = 0
    for name in names:
        mask = (mask << 1) | (1 - levels[name])
    return mask


def compile_logic(settings, tag, band, fine, settle, gains):
    image = settings["dir"] / f"logic_{tag}.vvp"
    levels = reset_levels(band, fine)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources or not WRAPPER.is_file():
        raise BenchError("the RTL or its cosimulation wrapper is missing")
    command = ["iverilog", "-g2012", "-s", "dorilo_ctrl_cosim", "-o", str(image),
               f"-Pdorilo_ctrl_cosim.PRESET_BAND={band}",
               f"-Pdorilo_ctrl_cosim.PRESET_FINE={fine}",
               f"-Pdorilo_ctrl_cosim.SETTLE_CYCLES={settle}",
               f"-Pdorilo_ctrl_cosim.GATE_PERIOD={GATE_PERIOD}",
               f"-Pdorilo_ctrl_cosim.TRACK_GAIN={gains[0]}",
               f"-Pdorilo_ctrl_cosim.ACQUIRE_SHIFT={gains[1]}",
               f"-Pdorilo_ctrl_cosim.RATIO={RATIO}",
               "-Pdorilo_ctrl_cosim.OSC_RUNNING=1",
               f"-Pdorilo_ctrl_cosim.OUTPUTS_TRUE={true_mask(LOGIC_OUTPUTS, levels)}",
               f"-Pdorilo_ctrl_cosim.FLAGS_TRUE={true_mask(LOGIC_FLAGS, levels)}"]
    result = subprocess.run(command + [str(path) for path in sources + [WRAPPER]],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def logic_lines(image, vdd, levels):
    inputs_analog = [f"{name}_inverted" for name in LOGIC_INPUTS]
    inputs_digital = [f"{name}_digital" for name in LOGIC_INPUTS]
    outputs = LOGIC_OUTPUTS + LOGIC_FLAGS

    lines = ["* LOGIC",
             f"vreset reset_n 0 pwl(0 0 {RESET_RELEASE_S:.4g} 0 {RESET_RELEASE_S + REFERENCE_EDGE_S:.4g} "
             f"{vdd:.4g})"]
    for name in LOGIC_INPUTS:
        lines.append(f"xin_{name} 0 vdd {name} {name}_inverted {KIT_INVERTER}")
    lines.append(f"alogic_in [{' '.join(inputs_analog)}] [{' '.join(inputs_digital)}] logic_in")
    lines.append(f"alogic [{' '.join(inputs_digital)}] [{' '.join(f'{name}_digital' for name in outputs)}] logic")
    # The bridges hold every output at digital 0 through the operating point and for the first
    # 10 ps of the run. A bit whose reset level is low is driven true by the wrapper into a bridge
    # that inverts, so that this 0 stands for the reset level at every analog pin.
    for model, level in [("logic_out", 1), ("logic_out_true", 0)]:
        chosen = [name for name in outputs if levels[name] == level]
        if chosen:
            lines.append(f"a{model} [{' '.join(f'{name}_digital' for name in chosen)}] "
                         f"[{' '.join(f'{name}_inverted' for name in chosen)}] {model}")
    for name in outputs:
        lines.append(f"xout_{name} 0 vdd {name}_inverted {name} {KIT_INVERTER}")
    lines += [
        f".model logic_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
        f".model logic_out dac_bridge out_low=0 out_high={vdd:.4g} t_rise=20p t_fall=20p",
        f".model logic_out_true dac_bridge out_low={vdd:.4g} out_high=0 t_rise=20p t_fall=20p",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{image}"] delay=10p',
    ]
    return lines


# RUNS

class Runner:
    def __init__(self, settings):
        self.settings = settings
        self.folder = settings["dir"]
        self.kit_cells = self.folder / "kit_cells.sp"
        self.kit_cells.write_text(spice.kit_cells([KIT_INVERTER], settings["netlist"].read_text())
                                  or "* the netlist already holds the kit inverter\n")
        spice.write_spiceinit(self.folder)
        self.cpu = 0.0
        self.count = 0

    def simulate(self, tag, lines, stop, probes):
        wave = f"{tag}.txt"
        deck = self.folder / f"{tag}.sp"
        deck.write_text("\n".join(lines) + "\n")
        try:
            _, cpu = spice.run(deck, stop)
        except BenchError as error:
            self.cpu += error.cpu_s
            raise
        self.cpu += cpu
        self.count += 1
        print(f"{tag}: {cpu:.1f} CPU s", file=sys.stderr)
        try:
            time, vectors = measure.read_wrdata(self.folder / wave, len(probes))
        except ValueError as error:
            raise BenchError(f"{tag}: {error}") from None
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{tag}: the record stops at {time[-1]:.4g} s, short of {stop:.4g} s")
        return time, dict(zip(probes, vectors))

    def search_run(self, tag, schedule, end, ref_delay, pulse=True):
        """Free-running run of the search deck; schedule is [(time, band, fine), ...] from time zero.

        With pulse, inj_en rises at end, or just after the edge before the pulse's where that is later,
        so one pulse follows at the first reference edge PULSE_AFTER_WINDOW_S after end, and the run
        stops just after its release; without, the run stops at end.
        """
        vdd = self.settings["vdd"]
        settings = dict(self.settings, ref_delay=ref_delay)
        edges = reference_edges(ref_delay, 64)
        pulse_edge = edges[np.searchsorted(edges, end + PULSE_AFTER_WINDOW_S)]
        enable = max(end, pulse_edge - PERIOD + 0.1e-9)
        stop = pulse_edge + 0.4e-9 if pulse else end
        lines = deck_head(settings, f"dorilo loop search at {TARGET_HZ / 1e9:g} GHz, corner "
                          f"{settings['corner']}", self.kit_cells, divider=False)
        lines.append("* CONTROL PINS")
        for bit in range(6):
            lines += control_source(f"band{bit}", [(time, bits(band, 6)[bit]) for time, band, _ in schedule], vdd)
        for bit in range(10):
            lines += control_source(f"fine{bit}", [(time, bits(fine, 10)[bit]) for time, _, fine in schedule], vdd)
        for name, level in HELD_LEVELS.items():
            if name == "inj_en" and pulse:
                lines += control_source(name, [(0.0, 0), (enable, 1)], vdd)
            else:
                lines += control_source(name, [(0.0, level)], vdd)
        for name in ["clk_ref", "pd_early", "pd_polarity"]:
            lines.append(f"xin_{name} 0 vdd {name} {name}_inverted {KIT_INVERTER}")
        probes = ["v(ref_source)", f"v({TANK_P})", f"v({TANK_N})", f"v({PULSE})"]
        # Without the logic's event breakpoints the search deck stalls on its time step at ff
        # unless the relative tolerance is tightened.
        time, waves = self.simulate(tag, lines + deck_tail(stop, f"{tag}.txt", probes, "reltol=1e-4"), stop,
                                    probes)
        return time, waves, pulse_edge

    def loop_run(self, tag, band, fine, settle, gains, ref_delay, stop, probes):
        image = compile_logic(self.settings, tag, band, fine, settle, gains)
        settings = dict(self.settings, ref_delay=ref_delay)
        lines = deck_head(settings, f"dorilo loop at {TARGET_HZ / 1e9:g} GHz, corner {settings['corner']}",
                          self.kit_cells)
        lines += logic_lines(image, settings["vdd"], reset_levels(band, fine))
        return self.simulate(tag, lines + deck_tail(stop, f"{tag}.txt", probes), stop, probes)


def tank(waves):
    return waves[f"v({TANK_P})"] - waves[f"v({TANK_N})"]


def release_after(time, waves, edge, vdd):
    falls = measure.crossings(time, waves[f"v({PULSE})"], vdd / 2, -1)
    falls = falls[(falls > edge) & (falls < edge + PERIOD / 2)]
    if falls.size == 0:
        raise BenchError(f"no pulse after the reference edge at {edge:.4g} s")
    return falls[0]


# FREE-RUNNING SEARCH

def search_windows(count):
    """Code change times and frequency windows (one reference period each) of the band sweep."""
    changes = [0.0]
    windows = [(BAND_START_S, BAND_START_S + PERIOD)]
    for _ in range(count - 1):
        change = windows[-1][1] + 0.05e-9
        changes.append(change)
        windows.append((change + STEP_SETTLE_S, change + STEP_SETTLE_S + PERIOD))
    return changes, windows


def stepped_run(runner, tag, codes):
    """Frequencies of the stepped codes, and the release delay and width of one pulse after them."""
    changes, windows = search_windows(len(codes))
    schedule = [(change, band, fine) for change, (band, fine) in zip(changes, codes)]
    time, waves, pulse_edge = runner.search_run(tag, schedule, windows[-1][1], REFERENCE_DELAY_S)
    try:
        frequencies = [measure.mean_frequency(time, tank(waves), 0.0, start, stop) for start, stop in windows]
        release = release_after(time, waves, pulse_edge, runner.settings["vdd"])
        rise = measure.crossings(time, waves[f"v({PULSE})"], runner.settings["vdd"] / 2, 1)
        rise = rise[(rise > pulse_edge) & (rise < release)]
    except ValueError as error:
        raise BenchError(f"{tag}: {error}") from None
    if rise.size == 0:
        raise BenchError(f"{tag}: the pulse has no rising edge")
    return np.array(frequencies), release - pulse_edge, release - rise[0]


def fine_runs(runner, band, fines=SEARCH_FINES):
    """Frequency at each fine code, each in its own run from the operating point."""
    window = (START_SETTLE_S, START_SETTLE_S + PERIOD)
    frequencies = []
    for fine in fines:
        tag = f"search_b{band}_f{fine}"
        time, waves, _ = runner.search_run(tag, [(0.0, band, fine)], window[1] + STOP_AFTER_WINDOW_S,
                                           REFERENCE_DELAY_S, pulse=False)
        try:
            frequencies.append(measure.mean_frequency(time, tank(waves), 0.0, *window))
        except ValueError as error:
            raise BenchError(f"{tag}: {error}") from None
    return np.array(frequencies)


def choose_band(frequencies, bands=SEARCH_BANDS):
    """Band whose frequency at mid fine is nearest the target; 1/f is close to linear in the band."""
    inverse = 1.0 / np.asarray(frequencies)
    if np.any(np.diff(inverse) <= 0):
        raise BenchError("the frequency does not fall steadily with the band code: "
                         + ", ".join(f"{f / 1e9:.4f}" for f in frequencies))
    if not inverse[0] <= 1.0 / TARGET_HZ <= inverse[-1]:
        raise BenchError(f"{TARGET_HZ / 1e9:g} GHz lies outside bands {bands[0]} to {bands[-1]} "
                         f"({frequencies[-1] / 1e9:.4f} to {frequencies[0] / 1e9:.4f} GHz)")
    return int(round(float(np.interp(1.0 / TARGET_HZ, inverse, bands))))


def fine_fit(frequencies, fines=SEARCH_FINES):
    """Cubic through the searched fine codes: (code for the target, gain in Hz per LSB there)."""
    frequencies = np.asarray(frequencies)
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the frequency does not rise steadily with the fine code: "
                         + ", ".join(f"{f / 1e9:.5f}" for f in frequencies))
    if not frequencies[0] <= TARGET_HZ <= frequencies[-1]:
        return None, None
    poly = np.polynomial.Polynomial.fit(fines, frequencies, len(fines) - 1)
    roots = [root.real for root in (poly - TARGET_HZ).roots()
             if abs(root.imag) < 1e-6 and fines[0] - 1 <= root.real <= fines[-1] + 1]
    if len(roots) != 1:
        raise BenchError("the fitted fine curve crosses the target other than once")
    code = roots[0]
    gain = poly.deriv()(code)
    if gain <= 0:
        raise BenchError("the fitted fine curve does not rise at the target")
    return code, gain


def search(runner):
    frequencies, release_delay, width = stepped_run(runner, "search_bands",
                                                    [(band, FINE_MID) for band in SEARCH_BANDS])
    band = choose_band(frequencies)
    tried = set()
    for _ in range(BAND_TRIES):
        tried.add(band)
        fines = fine_runs(runner, band)
        code, gain = fine_fit(fines)
        if code is not None:
            return {"band": band, "code": code, "gain": gain, "release_delay": release_delay,
                    "width": width, "band_frequencies": frequencies, "fine_frequencies": fines}
        band = band - 1 if fines[-1] < TARGET_HZ else band + 1
        if band in tried or not 0 <= band <= BAND_MAX:
            break
    raise BenchError(f"no band reaches {TARGET_HZ / 1e9:g} GHz within its fine range near band {band}")


# PRESET AND START PHASE

def preset_code(found):
    """Searched code moved by the counted search's resolution against the lock point."""
    searched = int(round(found["code"]))
    offset = int(round(SEARCH_RESOLUTION * TARGET_HZ / found["gain"]))
    preset = searched + offset
    if not 0 <= preset <= FINE_MAX:
        raise BenchError(f"the preset fine code {preset} lies outside the fine range")
    return searched, preset


def track_gain(gain):
    return max(1, int(TRACK_STEP * TARGET_HZ / gain))


def acquire_shift(gain):
    steps = ACQUIRE_REACH / 2 * TARGET_HZ / gain / track_gain(gain)
    return int(min(max(math.ceil(math.log2(steps)), 0), 9))


def start_phase(time, waves, release):
    """Phase in degrees of the free-running tank's rising crossing nearest the release (+ late).

    The tank's period is read from the two crossings around the release, because the tank
    runs at different speeds in the two halves of the reference period.
    """
    rising = measure.crossings(time, tank(waves), 0.0, 1)
    after = np.nonzero(rising > release)[0]
    if after.size == 0 or after[0] == 0:
        raise BenchError("no tank crossing on each side of the release")
    later, earlier = rising[after[0]], rising[after[0] - 1]
    return measure.wrap(360.0 * (later - release) / (later - earlier))


def free_runs(runner, found, band, fine, start_deg):
    """Free-running runs of the loop deck at the preset, moving the reference until the tank meets
    the first release start_deg from its crossing; returns the last run's record and delay."""
    vdd = runner.settings["vdd"]
    ref_delay = REFERENCE_DELAY_S
    aimed = TARGET_HZ * (1 + SEARCH_RESOLUTION)
    previous = None
    for run in range(PRESET_RUNS):
        enable = first_pulse_edge(ref_delay)
        edges = reference_edges(ref_delay, enable + 1)
        release = edges[enable] + found["release_delay"]
        stop = release + 0.5e-9
        time, waves = runner.loop_run(f"free_{run}", band, fine, HOLD_OFF_SETTLE, (1, 0), ref_delay, stop,
                                      ["v(ref_source)", f"v({TANK_P})", f"v({TANK_N})"])
        try:
            frequency = measure.mean_frequency(time, tank(waves), 0.0, edges[enable - 1], edges[enable])
        except ValueError as error:
            raise BenchError(f"free run {run}: {error}") from None
        error_deg = start_phase(time, waves, release)
        offset = frequency / aimed - 1
        print(f"free run {run}: fine {fine}, {frequency / 1e9:.5f} GHz ({offset * 100:+.3f}% from the aimed "
              f"preset), start {error_deg:+.2f} deg at reference delay {ref_delay * 1e9:.4f} ns", file=sys.stderr)
        miss = measure.wrap(error_deg - start_deg)
        if abs(offset) <= PRESET_TOLERANCE and abs(miss) <= START_AIM_DEG:
            return {"time": time, "waves": waves, "ref_delay": ref_delay, "fine": fine,
                    "frequency": frequency, "vdd": vdd}
        if abs(offset) > PRESET_TOLERANCE:
            # the gain between the last two codes of this deck, once there are two
            if previous is not None and previous[0] != fine:
                gain = (frequency - previous[1]) / (fine - previous[0])
                if gain > 0:
                    found = dict(found, gain=gain)
            previous = (fine, frequency)
            step = int(round(-offset * aimed / found["gain"]))
            fine += step
            if not 0 <= fine <= FINE_MAX:
                raise BenchError(f"the preset fine code {fine} lies outside the fine range")
            # the new code runs from the start, so the tank meets the release earlier by about
            # the frequency change times the time to the release
            miss -= 360.0 * step * found["gain"] * release
        # A later reference moves the release later, so the tank's crossing comes earlier against
        # it by the shift, to within 1% (the tank's half-period load moves with the reference).
        ref_delay += measure.wrap(miss) / 360.0 / frequency
    raise BenchError(f"the preset and start phase did not converge in {PRESET_RUNS} free runs")


# ACQUIRE

def acquire_probes():
    return (["v(ref_source)", "v(clk_ref)", "v(clk_out)", f"v({TANK_P})", f"v({TANK_N})", f"v({PULSE})",
             f"v({RELEASE_STROBE})", "v(locked)", "v(inj_en)", "v(gate)", "v(pd_early)", "v(pd_polarity)"]
            + [f"v(fine{bit})" for bit in range(10)] + ["i(vip)"])


def acquire(runner, band, fine, gains, ref_delay):
    enable = first_pulse_edge(ref_delay)
    count = enable + ACQUIRE_CYCLES + 1
    stop = reference_edges(ref_delay, count)[-1] + PERIOD / 2 + 0.3e-9
    time, waves = runner.loop_run("acquire", band, fine, SETTLE_CYCLES, gains, ref_delay, stop, acquire_probes())
    return time, waves, enable


def tank_slope(time, value, crossings):
    slope = np.gradient(value, time)
    return float(np.median(np.abs(np.interp(crossings, time, slope))))


def figures(settings, time, waves, predicted_enable, free):
    vdd = settings["vdd"]
    half = vdd / 2
    output_period = PERIOD / RATIO

    # The flag and inj_en are read from the first reference edge on, after the logic's first
    # values have replaced what the bridges held at the operating point.
    edges = measure.crossings(time, waves["v(ref_source)"], half, 1)
    outputs = measure.crossings(time, waves["v(clk_out)"], half, 1)
    awake = time >= edges[0]
    enables = measure.crossings(time[awake], waves["v(inj_en)"][awake], half, 1)
    if enables.size != 1:
        raise ValueError(f"inj_en rises {enables.size} times")
    enable = int(np.searchsorted(edges, enables[0]))
    if enable != predicted_enable:
        raise ValueError(f"the first pulse follows edge {enable}, but the delay was set for edge {predicted_enable}")

    # PHASE AND LOCK
    # Once locked, the phase repeats with the gating pattern: the cycle after a skipped pulse
    # carries a period of free-running drift. Each cycle is held to the settled phase of its
    # own place in the pattern; the pattern's own spread is the spur's business.
    phases = measure.cycle_phase(edges + PHASE_OFFSET_CYCLES * output_period, outputs, RATIO)
    settled = measure.pattern_settled(phases, GATE_PERIOD, SETTLED_CYCLES)
    spread = float(np.ptp(measure.wrap(settled[-GATE_PERIOD:] - settled[-1])))
    slope = measure.phase_slope(phases, SETTLED_CYCLES)
    flag = measure.flag_cycle(edges, time[awake], waves["v(locked)"][awake], half)
    cycles = measure.lock_cycles(phases, settled, TOLERANCE_DEG, enable, flag)
    past_lock = phases.size - 1 - (enable + cycles)

    # START ERROR
    # The first release against the free-running tank's crossing, read in the free run at the
    # same codes and delay, whose tank must match this one's up to the pulse.
    pulse = waves[f"v({PULSE})"]
    rises = measure.crossings(time, pulse, half, 1)
    releases = measure.crossings(time, pulse, half, -1)
    releases = releases[releases > edges[enable]]
    first = releases[0]
    if first > edges[enable] + PERIOD / 2:
        raise ValueError("no pulse after the enable edge")
    start = rises[rises > edges[enable]][0]
    before = measure.crossings(time, tank(waves), 0.0, 1)
    before = before[(before > START_SETTLE_S) & (before < start)]
    reference = measure.crossings(free["time"], tank(free["waves"]), 0.0, 1)
    reference = reference[(reference > START_SETTLE_S) & (reference < start)]
    if before.size < 8 or before.size != reference.size:
        raise ValueError("the tank crossings before the first pulse do not match the free run's")
    mismatch = float(np.max(np.abs(before - reference)))
    if mismatch > 0.5e-12:
        raise ValueError(f"the tank before the first pulse departs from the free run by {mismatch * 1e12:.2f} ps")
    start_error = start_phase(free["time"], free["waves"], first)

    # SUPPLY POWER AND SPUR over the locked tail, a whole number of pattern periods
    first_steady = enable + cycles
    periods = (edges.size - 1 - first_steady) // GATE_PERIOD
    if periods < 1:
        raise ValueError("no whole pattern period after the reported lock")
    window = (edges[edges.size - 1 - periods * GATE_PERIOD], edges[edges.size - 1])
    power = measure.power(time, waves["i(vip)"], vdd, *window)
    spur, spur_offset = measure.spur_dbc(time, waves["v(clk_out)"], window[0], window[1], TARGET_HZ,
                                         REFERENCE_HZ / GATE_PERIOD)

    # TRACKER DECISIONS
    # gate high in cycle k skips the pulse of edge k + 1, whose release is carried from the
    # last pulse; the decision moves the fine code after edge k + 2
    middles = edges[:-1] + PERIOD / 2
    gated = np.interp(middles, time, waves["v(gate)"]) >= half
    skipped = np.array([index + 1 for index in np.nonzero(gated)[0] if enable <= index + 1 < edges.size - 1])
    if skipped.size == 0:
        raise ValueError("no skipped cycle")
    inferred = measure.carried_releases(releases, edges[skipped], PERIOD)
    strobes = measure.crossings(time, waves[f"v({RELEASE_STROBE})"], half, 1)
    strobe_times = np.array([strobes[(strobes > edges[index])][0] for index in skipped])
    crossings = np.sort(np.concatenate([measure.crossings(time, tank(waves), 0.0, 1),
                                        measure.crossings(time, tank(waves), 0.0, -1)]))
    aperture = APERTURE_RESIDUAL_S.get(settings["corner"])
    trim = TRIM_RESIDUAL_V.get(settings["corner"])
    if aperture is None or trim is None:
        raise ValueError(f"no sampler dead band stated for corner {settings['corner']}")
    trim /= tank_slope(time, tank(waves), crossings)
    dead_band = (min(aperture, 0.0) - trim, max(aperture, 0.0) + trim)
    codes = measure.sample_code(time, [waves[f"v(fine{bit})"] for bit in range(10)], half, middles)
    moved = np.nonzero(np.diff(codes))[0] + 1
    change_times, change_steps = middles[moved], np.diff(codes)[moved - 1]
    window_s = 1.5 * PERIOD
    # the dead band as a margin about its middle
    middle = (dead_band[0] + dead_band[1]) / 2
    decisions, wrong = measure.tracking_decisions(crossings, inferred + middle, change_times, change_steps,
                                                  window_s, output_period / 2, dead_band[1] - middle)
    _, wrong_strobe = measure.tracking_decisions(crossings, strobe_times, change_times, change_steps,
                                                 window_s, output_period / 2, 1e-12)
    rows = []
    for index, release, strobe in zip(skipped, inferred, strobe_times):
        nearest = crossings[np.argmin(np.abs(crossings - release))]
        after = np.nonzero((change_times > release) & (change_times <= release + window_s))[0]
        step = int(change_steps[after[0]]) if after.size else 0
        rows.append((int(index), (nearest - release) * 1e12, (nearest - strobe) * 1e12, step))

    # decisions of both signs in the steady window
    inside = (change_times >= window[0]) & (change_times <= window[1])
    ups = int(np.sum(change_steps[inside] > 0))
    downs = int(np.sum(change_steps[inside] < 0))

    return {
        "lock_cycles": cycles,
        "past_lock": past_lock,
        "slope": slope,
        "start_error_deg": start_error,
        "power_mw": power,
        "spur_dbc": spur,
        "spur_offset": spur_offset,
        "window": window,
        "decisions": decisions,
        "wrong_decisions": wrong,
        "wrong_against_strobe": wrong_strobe,
        "dead_band": dead_band,
        "decision_rows": rows,
        "steady_ups": ups,
        "steady_downs": downs,
        "settled_deg": settled[-1],
        "pattern_spread_deg": spread,
        "enable_edge": enable,
        "flag_edge": flag,
        "phases": phases,
        "codes": codes,
        "final_code": int(codes[-1]),
    }


def check(result, start_deg, searched, preset):
    problems = []
    if abs(measure.wrap(result["start_error_deg"] - start_deg)) > START_TOLERANCE_DEG:
        problems.append(f"the start error is {result['start_error_deg']:.1f} degrees, not {start_deg:g} "
                        f"+- {START_TOLERANCE_DEG:g}")
    if result["past_lock"] < PAST_LOCK_CYCLES:
        problems.append(f"the run ends {result['past_lock']} cycles after the reported lock, "
                        f"not {PAST_LOCK_CYCLES}")
    if abs(result["slope"]) > SLOPE_LIMIT_DEG:
        problems.append(f"the phase still moves by {result['slope']:.2f} degrees a cycle over the last "
                        f"{SETTLED_CYCLES} cycles")
    if result["wrong_decisions"]:
        problems.append(f"{result['wrong_decisions']} of {result['decisions']} tracker decisions have the "
                        f"wrong sign outside the dead band ({result['dead_band'][0] * 1e12:+.1f} to "
                        f"{result['dead_band'][1] * 1e12:+.1f} ps from the release)")
    if not (result["steady_ups"] and result["steady_downs"]):
        problems.append(f"the steady window holds {result['steady_ups']} raising and {result['steady_downs']} "
                        "lowering decisions, not both")
    if abs(result["final_code"] - searched) > abs(preset - searched) / 2:
        problems.append(f"the tracker ends at fine {result['final_code']}, more than half the way from the "
                        f"searched code {searched} to the preset {preset}")
    return problems


# MAIN

def main():
    # CI runs the bench without options, so the environment can set the start for a whole sign-off run
    parser = argparse.ArgumentParser()
    parser.add_argument("--start-deg", type=float, default=float(os.environ.get("LOOP_START_DEG", "90")),
                        help="start error at the first pulse, tank crossing after the release (+90 or -90); "
                        "default LOOP_START_DEG or 90")
    parser.add_argument("--analog", type=Path, default=spice.ANALOG)
    parser.add_argument("--settle-cycles", type=int, default=os.environ.get("LOOP_SETTLE_CYCLES"),
                        help="reference cycles before the first pulse (default LOOP_SETTLE_CYCLES, else 1)")
    options = parser.parse_args()
    if abs(abs(options.start_deg) - 90.0) > 1e-9:
        raise BenchError("--start-deg must be 90 or -90")

    settings = spice.environment()
    global SETTLE_CYCLES
    if options.settle_cycles is not None:
        SETTLE_CYCLES = options.settle_cycles
    if not 1 <= SETTLE_CYCLES <= 40:
        raise BenchError("--settle-cycles must be 1 to 40")
    analog = options.analog.resolve()
    for name in ["dorilo_osc.spice", "dorilo_div.spice", "dorilo_ilcm.spice"]:
        if not (analog / name).is_file():
            raise BenchError(f"missing {analog / name}")
    settings["analog"] = analog
    print(f"start {options.start_deg:+g} deg, {SETTLE_CYCLES} settle cycles", file=sys.stderr)
    runner = Runner(settings)
    try:
        run(runner, settings, options)
    except (BenchError, ValueError):
        # the CPU spent so far, also when the bench fails
        print(f"cpu_s = {runner.cpu:.1f}")
        raise


def run(runner, settings, options):
    try:
        found = search(runner)
        searched, preset = preset_code(found)
        gains = (track_gain(found["gain"]), acquire_shift(found["gain"]))
        print(f"band {found['band']}, searched fine {searched}, preset {preset}, gain "
              f"{found['gain'] / 1e3:.1f} kHz per LSB, first step {gains[0] << gains[1]}, tracking step "
              f"{gains[0]}, release "
              f"{found['release_delay'] * 1e12:.1f} ps after the reference edge, width {found['width'] * 1e12:.1f} ps",
              file=sys.stderr)
        free = free_runs(runner, found, found["band"], preset, options.start_deg)
        # the loop deck's own searched code, should its frequency differ from the search deck's
        searched += free["fine"] - preset
        time, waves, enable = acquire(runner, found["band"], free["fine"], gains, free["ref_delay"])
        result = figures(settings, time, waves, enable, free)
    except ValueError as error:
        raise BenchError(str(error)) from None

    folder = runner.folder
    with open(folder / "phases.csv", "w") as output:
        output.write("edge,phase_deg,fine\n")
        for index, phase in enumerate(result["phases"]):
            fine = result["codes"][index] if index < result["codes"].size else ""
            output.write(f"{index},{phase:.3f},{fine}\n")
    with open(folder / "decisions.csv", "w") as output:
        output.write("skipped_edge,crossing_minus_release_ps,crossing_minus_strobe_ps,fine_step\n")
        for row in result["decision_rows"]:
            output.write(f"{row[0]},{row[1]:.2f},{row[2]:.2f},{row[3]}\n")
    print(f"reference delay {free['ref_delay'] * 1e9:.4f} ns, first pulse at edge {result['enable_edge']}, "
          f"lock flag at edge {result['flag_edge']}, settled phase {result['settled_deg']:.1f} deg, final fine "
          f"{result['final_code']}, steady window {result['window'][0] * 1e9:.2f} to {result['window'][1] * 1e9:.2f} "
          f"ns, largest sideband at {result['spur_offset'] / 1e6:+.1f} MHz, dead band "
          f"{result['dead_band'][0] * 1e12:+.1f} to {result['dead_band'][1] * 1e12:+.1f} ps, {runner.count} runs",
          file=sys.stderr)

    print(f"lock_cycles = {result['lock_cycles']}")
    print(f"start_error_deg = {result['start_error_deg']:.2f}")
    print(f"start_folded_deg = {measure.fold_half_turn(result['start_error_deg']):.2f}")
    print(f"phase_slope_deg = {result['slope']:.3f}")
    print(f"pattern_spread_deg = {result['pattern_spread_deg']:.2f}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    print(f"power_mw = {result['power_mw']:.4f}")
    print(f"preset_offset_pct = {(free['frequency'] / TARGET_HZ - 1) * 100:.3f}")
    print(f"gain_khz_per_lsb = {found['gain'] / 1e3:.2f}")
    print(f"decisions = {result['decisions']}")
    print(f"wrong_decisions = {result['wrong_decisions']}")
    print(f"wrong_against_strobe = {result['wrong_against_strobe']}")
    problems = check(result, options.start_deg, searched, free["fine"])
    if problems:
        raise BenchError("; ".join(problems))
    print(f"cpu_s = {runner.cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
