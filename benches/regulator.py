#!/usr/bin/env python3
import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

import measure
import spice
import tuning
from spice import BenchError

OSCILLATOR = spice.ANALOG / "dorilo_osc.spice"
REGULATOR = "rail_reg"
FEEDBACK = "fb"
AMPLIFIER_OUTPUT = "v1"  # first-stage output, shorted for AC to read the input pair's transconductance
SUPPLY = "vdd"

# CASES
CORNERS = {
    "tt": {"models": "7nm_TT.pm", "vdd": 0.70, "res_scale": 1.0, "cap_scale": 1.0, "temp": 25.0},
    "ss": {"models": "7nm_SS.pm", "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2, "temp": 125.0},
    "ff": {"models": "7nm_FF.pm", "vdd": 0.735, "res_scale": 0.8, "cap_scale": 0.8, "temp": -40.0},
}
TEMPERATURES = (-40.0, 125.0)
# (band, fine, extra load in Ohm): the rail current is set by the fine code. At the operating point the
# tank rests and the pass device carries 0.66 to 0.72 mA at tt 25 C; the oscillator draws 0.4 to 0.6 mA
# more when the tank oscillates, so the heavy case adds 0.8 mA from vreg for the AC runs.
LOADS = {"least": (63, 0, None), "largest": (0, 1023, None), "heavy": (0, 1023, 750.0)}
DROPOUT_VDD = {"ss": 0.660}  # ss -40 C is also run at this supply, with the largest and the heavy load

# LOOP BREAK AND AC
BREAK_H = 1e3  # passes DC, open above 1 Hz
BREAK_F = 1.0  # passes the stimulus above 1 Hz
AC_START_HZ, AC_STOP_HZ, AC_POINTS = 1e3, 3e10, 20
PSRR_HZ = 1e4  # read as the DC rejection
ZOUT_UPTO_HZ = 5e9

# SETTLING AFTER OSC_EN
ENABLE_AT_S = 0.05e-9
SETTLE_STOP_S = 40e-9
SETTLE_STEP_S = 5e-12
SETTLE_TOLERANCE_V = 0.5e-3
FINAL_WINDOW_S = 4e-9
# vreg carries the tank's ripple; it is averaged over this window before the band is applied
RIPPLE_WINDOW_S = 0.5e-9

# The operating point starts from these levels, or Newton can settle on the bias core's zero state.
NODESETS = {"xosc.xbias.ng": 0.3, "xosc.xbias.pg": 0.45, "xosc.vref": 0.35, "xosc.ibias_n": 0.28, "xosc.vreg": 0.6,
            "xosc.xreg.pg": 0.45, "xosc.xreg.v1": 0.45}
MIN_VREG_V = 0.45

# HEADROOM: voltage across each current-defining element or stack, from the operating point
NODES = ("vdd", "xosc.vref", "xosc.vreg", "xosc.ibias_n", "xosc.xbias.ng", "xosc.xbias.pg", "xosc.xbias.r6",
         "xosc.xreg.tail", "xosc.xreg.da", "xosc.xreg.v1", "xosc.xreg.pg")
HEADROOM = {
    "core_mirror_output": ("vdd", "xosc.xbias.ng"),  # Npb stack and R7
    "core_wide_side": ("xosc.xbias.pg", "xosc.xbias.r6"),  # Nna stack
    "core_resistor": ("xosc.xbias.r6", None),  # R6
    "reference_copy": ("vdd", "xosc.vref"),  # Npc stack and R9
    "line_copy": ("vdd", "xosc.ibias_n"),  # Npl stack and R10
    "amplifier_tail": ("xosc.xreg.tail", None),  # Ntl
    "input_fb": ("xosc.xreg.da", "xosc.xreg.tail"),  # Nia stack
    "input_vref": ("xosc.xreg.v1", "xosc.xreg.tail"),  # Nib stack
    "load_output": ("vdd", "xosc.xreg.v1"),  # Npb stack of rail_reg
    "pass_device": ("vdd", "xosc.vreg"),
}


# FIGURES

def phase_margin(frequency, loop):
    """(unity-gain frequency in Hz, phase margin in degrees) of a complex loop gain, negative feedback
    counted as positive gain (T = -return / injection). The gain must start above 1 and cross it once."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.size != loop.size:
        raise ValueError("the loop gain needs matching frequency and gain vectors of three points or more")
    if not np.all(np.diff(frequency) > 0):
        raise ValueError("frequencies must rise")
    magnitude = np.abs(loop)
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("the loop gain holds a value that is not finite")
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain starts at {magnitude[0]:.3g}, not above 1")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls below 1")
    index = int(below[0])
    if np.any(magnitude[index:] > 1):
        raise ValueError("the loop gain crosses 1 more than once")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * math.floor((phase[0] + 180.0) / 360.0)
    if abs(phase[0]) > 90:
        raise ValueError(f"the loop gain starts at {phase[0]:.0f} degrees: the feedback is positive")
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    unity = math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return unity, 180.0 + crossing


def peak_impedance(frequency, impedance, upto=ZOUT_UPTO_HZ):
    """(largest magnitude in Ohm, its frequency) up to upto."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(impedance, dtype=complex))
    if frequency.size == 0 or frequency.size != magnitude.size:
        raise ValueError("the impedance needs matching frequency and value vectors")
    inside = frequency <= upto
    if not inside.any():
        raise ValueError(f"no impedance point at or below {upto:g} Hz")
    if not np.all(np.isfinite(magnitude[inside])):
        raise ValueError("the impedance holds a value that is not finite")
    index = int(np.argmax(np.where(inside, magnitude, -np.inf)))
    return float(magnitude[index]), float(frequency[index])


def settling_time(time, voltage, start, tolerance=SETTLE_TOLERANCE_V, window=FINAL_WINDOW_S,
                  ripple=RIPPLE_WINDOW_S):
    """(seconds from start until the averaged voltage stays within tolerance of its final value, final value).

    The voltage is averaged over a sliding ripple window first; the final value is the mean over the last
    window, inside which the averaged voltage must hold within tolerance, or it has not settled."""
    time, voltage = measure._waveform(time, voltage)
    if not time[0] <= start < time[-1] - window:
        raise ValueError(f"start {start:g} s leaves no final window of {window:g} s in the record")
    grid = np.arange(time[0] + ripple, time[-1], ripple / 10)
    sampled = np.interp(grid, time, voltage)
    cumulative = np.concatenate(([0.0], np.cumsum(sampled)))
    width = 10
    averaged = (cumulative[width:] - cumulative[:-width]) / width
    centres = grid[width - 1:] - ripple / 2
    last = centres >= time[-1] - window
    if np.count_nonzero(last) < 3:
        raise ValueError("too few points in the final window")
    final = float(np.mean(averaged[last]))
    if np.max(np.abs(averaged[last] - final)) > tolerance:
        raise ValueError(f"the voltage has not settled: it moves by more than {1e3 * tolerance:g} mV "
                         f"in the last {1e9 * window:g} ns")
    outside = np.nonzero((np.abs(averaged - final) > tolerance) & (centres >= start))[0]
    if outside.size == 0:
        return 0.0, final
    return float(centres[int(outside[-1]) + 1] - start), final


def open_loop(netlist_text, regulator=REGULATOR, feedback=FEEDBACK):
    """The netlist with the regulator's loop broken at its feedback node: the divider side becomes
    feedback_return, joined to the amplifier's inputs by a large inductor, and a unit AC source drives
    the inputs through a large capacitor."""
    lines = netlist_text.splitlines()
    inside = False
    divider = gates = 0
    out = []
    for line in lines:
        fields = spice.strip_comment(line).split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == regulator
            if inside and feedback in fields[2:]:
                raise BenchError(f"{feedback} is a port of {regulator}; the loop can't be broken inside it")
        elif keyword.startswith(".ends") and inside:
            if divider == 0 or gates == 0:
                raise BenchError(f"{regulator} has {divider} divider elements and {gates} gates on {feedback}, "
                                 "at least one of each expected")
            out += [f"Lbreak {feedback}_return {feedback} {BREAK_H:g}",
                    f"Cbreak {feedback} {feedback}_drive {BREAK_F:g}",
                    f"Vbreak {feedback}_drive vss dc 0 ac 1"]
            inside = False
        elif inside and keyword[:1] in ("r", "c") and not keyword.startswith("cw_") and feedback in fields[1:3]:
            fields[1:3] = [f"{feedback}_return" if node == feedback else node for node in fields[1:3]]
            line = " ".join(fields)
            divider += 1
        elif inside and keyword[:1] == "n" and len(fields) > 3 and fields[2] == feedback:
            gates += 1
        out.append(line)
    if divider == 0:
        raise BenchError(f"no subcircuit {regulator} with a divider on {feedback} in the netlist")
    return "\n".join(out) + "\n"


def with_output_short(open_text, regulator=REGULATOR, node=AMPLIFIER_OUTPUT):
    """An open-loop netlist with the amplifier's output held for AC by a large capacitor through a
    zero-volt source, whose current over the stimulus is the input pair's transconductance."""
    text, count = re.subn(rf"(?im)^(\.subckt\s+{regulator}\s.*)$",
                          r"\1\nVgm " + node + f" {node}_short 0\nCgm {node}_short vss {BREAK_F:g}", open_text)
    if count != 1:
        raise BenchError(f"the netlist holds {count} subcircuits {regulator}, one expected")
    return text


def with_extra_load(netlist_text, ohm, regulator=REGULATOR, node="vreg"):
    """The netlist with a resistor from the regulator's output to vss, for the oscillating tank's extra
    rail current in the AC runs."""
    text, count = re.subn(rf"(?im)^(\.subckt\s+{regulator}\s.*)$", r"\1\nRextra " + node + f" vss {ohm:g}", netlist_text)
    if count != 1:
        raise BenchError(f"the netlist holds {count} subcircuits {regulator}, one expected")
    return text


def with_current_source(netlist_text, regulator=REGULATOR, node="vreg"):
    """The netlist with a unit AC current source into the regulator's output, for its impedance."""
    text, count = re.subn(rf"(?im)^(\.subckt\s+{regulator}\s.*)$", r"\1\nIzout vss " + node + " dc 0 ac 1", netlist_text)
    if count != 1:
        raise BenchError(f"the netlist holds {count} subcircuits {regulator}, one expected")
    return text


# DECKS

def header(corner, temperature, vdd):
    setting = CORNERS[corner]
    return [f".include {spice.PDK_ROOT / 'asap7/models/ngspice' / setting['models']}",
            f".temp {temperature:g}",
            f".param vdd={vdd:g} res_scale={setting['res_scale']:g} cap_scale={setting['cap_scale']:g} wire_ff=0.15"]


def circuit(load, vdd_ac=0):
    band, fine, extra = LOADS[load]
    bits = " ".join(f"band{k}" for k in range(6))
    codes = " ".join(f"fine{k}" for k in range(10))
    lines = ["* SUPPLY AND CODES",
             "vvss vss 0 0",
             f"vdd vdd vss dc {{vdd}} ac {vdd_ac}"]
    lines += [f"vband{k} band{k} vss {'{vdd}' if band >> k & 1 else 0}" for k in range(6)]
    lines += [f"vfine{k} fine{k} vss {'{vdd}' if fine >> k & 1 else 0}" for k in range(10)]
    return lines, bits, codes, extra


def ac_deck(case, netlist, kind):
    corner, temperature, load, vdd = case
    lines, bits, codes, _ = circuit(load, 1 if kind == "psrr" else 0)
    text = [f"dorilo rail_reg {kind}, {load} load, {corner} {temperature:g} C, vdd {vdd:g} V"] + header(corner, temperature, vdd)
    text += [f".include {netlist}", f".include {OSCILLATOR}", ""] + lines
    text += ["vosc_en osc_en vss {vdd}",
             "",
             "* OSCILLATOR",
             f"xosc a_p a_n b_p b_n {bits} {codes} osc_en vdd vss dorilo_osc", ""]
    # The operating point does not converge with the samplers and the output buffer on the tank, so the
    # AC runs take tuning's capacitors in their place; the tank rests at its balanced point.
    text += tuning.loads(set()) + tuning.control_wires()
    # At ss -40 C and 0.660 V the default 100 iterations gave up in gmin stepping. At ff -40 C gmin
    # stepping warns of a singular matrix on the core's diode stack and then completes (see run_ac).
    text += ["", ".options itl1=500",
             ".nodeset " + " ".join(f"v({node})={value:g}" for node, value in NODESETS.items()), ""]
    probe = {"loop": "-v(xosc.xreg.fb_return)/v(xosc.xreg.fb)", "zout": "v(xosc.vreg)", "psrr": "v(xosc.vreg)",
             "gm": "i(v.xosc.xreg.vgm)/v(xosc.xreg.fb)"}[kind]
    text += [".control",
             "op",
             "print " + " ".join(f"v({node})" for node in NODES) + " i(vdd)",  # the oscillator's current at rest
             f"ac dec {AC_POINTS} {AC_START_HZ:g} {AC_STOP_HZ:g}",
             f"let response = {probe}",
             "let real_part = real(response)",
             "let imag_part = imag(response)",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=9",
             f"wrdata {data_name(case, kind)} real_part imag_part",
             "let end_time = 1",
             "print end_time",
             ".endc",
             ".end"]
    return "\n".join(text) + "\n"


def settle_deck(case, netlist):
    corner, temperature, load, vdd = case
    lines, bits, codes, _ = circuit(load)
    text = [f"dorilo rail_reg settling after osc_en, {load} load, {corner} {temperature:g} C"] + header(corner, temperature, vdd)
    text += [f".include {netlist}", f".include {OSCILLATOR}", ""] + lines
    text += [f"vosc_en osc_en vss pulse(0 {{vdd}} {ENABLE_AT_S:.3e} 25p 25p 1 2)",
             f"vgrid start_grid vss pwl({tuning.start_grid()})",
             "* the oscillator has its own supply source, so its current is read apart from the next stages'",
             "vdd_osc vdd_osc vss {vdd}",
             "",
             "* OSCILLATOR",
             f"xosc a_p a_n b_p b_n {bits} {codes} osc_en vdd_osc vss dorilo_osc", ""]
    text += tuning.loads(case_present(netlist)) + tuning.control_wires()
    text += ["",
             f".ic v(a_p)={tuning.KICK_V:g} v(a_n)=0",
             f".options method=trap abstol={tuning.ABSTOL:g} vntol={tuning.VNTOL:g}",
             f".tran {SETTLE_STEP_S:.4e} {SETTLE_STOP_S:.6e} 0 {SETTLE_STEP_S:.4e} uic",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=9",
             "run",
             f"wrdata {data_name(case, 'settle')} v(xosc.vreg) i(vdd_osc)",
             "let end_time = time[length(time) - 1]",
             "print end_time",
             ".endc",
             ".end"]
    return "\n".join(text) + "\n"


def case_present(netlist):
    return set(spice.subcircuits(Path(netlist).read_text())) & set(tuning.NEXT_STAGES)


def data_name(case, kind):
    corner, temperature, load, vdd = case
    label = f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"
    return f"regulator_{kind}_{corner}_{label}_{load}_{round(vdd * 1000)}mv.dat"


# RUNS

def benign_stop(log):
    """True when every "singular matrix" in an operating point's log is followed by the gmin stepping
    that completes it, and nothing else went wrong: ngspice warns, recovers, and exits 0."""
    problems = [match.group(0) for match in spice.PROBLEM.finditer(log)]
    problems += [match.group(0) for match in spice.ABORT.finditer(log)]
    if not problems or any("singular matrix" not in problem.lower() for problem in problems):
        return False
    tail = log
    while True:
        found = re.search(r"singular matrix", tail, re.IGNORECASE)
        if not found:
            return True
        tail = tail[found.end():]
        done = re.search(r"gmin stepping completed", tail, re.IGNORECASE)
        if not done or re.search(r"singular matrix", tail[:done.start()], re.IGNORECASE):
            return False
        tail = tail[done.end():]


def run_ac(path):
    """Run an AC deck; a singular matrix that gmin stepping recovers from is not a stop."""
    try:
        log, _ = spice.run(path, 1)
    except BenchError:
        log = path.with_suffix(".log").read_text(errors="replace")
        if not benign_stop(log) or spice.end_time(log) is None:
            raise
    return log


def read_complex(path):
    time, (real, imaginary) = measure.read_wrdata(path, 2)
    return time, np.asarray(real) + 1j * np.asarray(imaginary)


def operating_point(log):
    """{node: volts} printed by the AC deck; vreg must show that the bias and the regulator started."""
    voltages = {}
    for node in NODES:
        match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise BenchError(f"the operating point printed no v({node})")
        voltages[node] = float(match.group(1))
    if voltages["xosc.vreg"] < MIN_VREG_V:
        raise BenchError(f"the operating point holds vreg at {voltages['xosc.vreg']:.3f} V: "
                         "the bias or the regulator did not start")
    return voltages


def headroom(voltages):
    """{element: millivolts across it} from the operating point's node voltages."""
    return {name: 1e3 * (voltages[high] - (voltages[low] if low else 0.0)) for name, (high, low) in HEADROOM.items()}


def run_case(case, folder, netlists, settle=True):
    figures = {}
    extra = LOADS[case[2]][2]
    # the input pair's gm is read at the corner's own supply only
    kinds = ("loop", "zout", "psrr", "gm") if case[3] == CORNERS[case[0]]["vdd"] else ("loop", "zout", "psrr")
    for kind in kinds:
        netlist = netlists[kind]
        if extra:
            netlist = folder / f"{netlist.stem}_extra.spice"
            netlist.write_text(with_extra_load(netlists[kind].read_text(), extra))
        path = folder / data_name(case, kind).replace(".dat", ".sp")
        path.write_text(ac_deck(case, netlist, kind))
        log = run_ac(path)
        voltages = operating_point(log)
        figures["vreg_v"], figures["vref_v"] = voltages["xosc.vreg"], voltages["xosc.vref"]
        if kind == "psrr":
            figures.update({f"headroom_{name}_mv": value for name, value in headroom(voltages).items()})
        frequency, response = read_complex(folder / data_name(case, kind))
        if kind == "loop":
            unity, margin = phase_margin(frequency, response)
            figures["unity_mhz"], figures["phase_margin_deg"] = unity / 1e6, float(margin)
            figures["loop_gain_dc"] = float(abs(response[0]))
        elif kind == "zout":
            peak, where = peak_impedance(frequency, response)
            figures["zout_peak_ohm"], figures["zout_peak_mhz"] = peak, where / 1e6
            figures["zout_dc_ohm"] = float(abs(response[0]))
        elif kind == "psrr":
            figures["dvreg_dvdd"] = float(abs(np.interp(PSRR_HZ, frequency, np.abs(response))))
        else:
            figures["gm_input_ms"] = 1e3 * float(np.interp(PSRR_HZ, frequency, np.abs(response)))
    if settle and not extra:
        path = folder / data_name(case, "settle").replace(".dat", ".sp")
        path.write_text(settle_deck(case, netlists["closed"]))
        spice.run(path, SETTLE_STOP_S)
        time, (vreg, current) = measure.read_wrdata(folder / data_name(case, "settle"), 2)
        seconds, final = settling_time(time, vreg, ENABLE_AT_S)
        figures["settle_ns"] = 1e9 * seconds
        figures["vreg_final_v"] = final
        last = np.asarray(time) >= time[-1] - FINAL_WINDOW_S
        figures["oscillator_ma"] = -1e3 * float(np.mean(np.asarray(current)[last]))
    return figures


def cases_for(corner):
    temperatures = sorted({*TEMPERATURES, CORNERS[corner]["temp"]})
    cases = [(corner, temperature, load, CORNERS[corner]["vdd"]) for temperature in temperatures for load in LOADS]
    if corner in DROPOUT_VDD:
        cases += [(corner, -40.0, load, DROPOUT_VDD[corner]) for load in ("largest", "heavy")]
    return cases


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("netlist", type=Path, help="every leaf cell's subcircuit in one file")
    parser.add_argument("corners", nargs="*", default=list(CORNERS), help="tt, ss, ff (default: all)")
    parser.add_argument("--no-settle", action="store_true", help="AC figures only")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    text = arguments.netlist.read_text()
    netlists = {"closed": folder / "closed.spice", "loop": folder / "open_loop.spice", "zout": folder / "zout.spice"}
    netlists["closed"].write_text(text)
    netlists["loop"].write_text(open_loop(text))
    netlists["zout"].write_text(with_current_source(text))
    netlists["psrr"] = netlists["closed"]
    netlists["gm"] = folder / "gm.spice"
    netlists["gm"].write_text(with_output_short(open_loop(text)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    failures = []
    for corner in arguments.corners:
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner!r}")
        for case in cases_for(corner):
            name = f"{case[0]} {case[1]:g} C {case[2]} load vdd {case[3]:g} V"
            try:
                figures = run_case(case, folder, netlists, settle=not arguments.no_settle and case[3] == CORNERS[corner]["vdd"])
            except (BenchError, ValueError) as error:
                failures.append(f"{name}: {error}")
                print(f"{name}: {error}", file=sys.stderr, flush=True)
                continue
            print(f"{name}: " + ", ".join(f"{key}={value:.4g}" for key, value in figures.items()), flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    if failures:
        raise BenchError(f"{len(failures)} cases gave no figures")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"regulator: {error}", file=sys.stderr)
        sys.exit(1)
