#!/usr/bin/env python3
import math
import re
import resource
import sys

import numpy as np

import measure
import spice
from spice import BenchError

OSCILLATOR = spice.ANALOG / "dorilo_osc.spice"
BIAS = "bias_cgm"
KIT_INVERTER = "INVx1_ASAP7_75t_L"

# RAMP AND ENABLE
RAMP_S = 1e-6
ENABLE_AT_S = 1.2e-6  # the late case: the sequencer raises osc_en 0.2 us after the supply has settled
ENABLE_EDGE_S = 20e-12
HOLD_S = 1e-6  # the run goes on this long after the last change
# With rail_reg on the bias lines, steps of 1 ns left a NaN while the supply ramp passed about 0.27 V
# (tt 25 C), as after the enable edge; 0.2 ns ran through at every corner.
MAX_STEP_S = 0.2e-9
# The enable source holds a point every START_STEP_S for START_WINDOW_S after its edge. Each point
# is a breakpoint, so the step stays short while the bias starts. A long step there can leave a
# NaN in the solution, and ngspice keeps it through every retry until the step is too small.
START_STEP_S = 20e-12
START_WINDOW_S = 30e-9  # the bias and rail_reg settle within about 20 ns of the edge
FINE_CODE = 512

# SETTLING
TOLERANCE = 0.05
FINAL_WINDOW_S = 200e-9
# The current must hold within this share of its mean over the final window, or it has not settled.
STEADY = 0.01
# An inverter pair with no bias current leaks less than 0.1 uA here (tt and ff, -40 to 125 C), and a
# constant-gm bias runs at tens of microamperes, so less than this is a bias that never started.
MIN_BIAS_A = 1e-6

# The bench runs -40 and 125 C itself with .temp, besides the condition's own temperature,
# because each run is short. Under signoff the cold and hot conditions then repeat each other.
TEMPERATURES = (-40.0, 125.0)


# SETTLING FIGURES

def settling(time, current, start=0.0, tolerance=TOLERANCE, window=FINAL_WINDOW_S, steady=STEADY,
             minimum=MIN_BIAS_A):
    """(seconds from start until current stays within tolerance of its final value, final value).

    The final value is the mean over the last window of the record; inside that window the
    current must hold within steady of it, and it must reach minimum, or the bias has not started.
    """
    time, current = measure._waveform(time, current)
    if not time[0] <= start < time[-1] - window:
        raise ValueError(f"start {start:g} s leaves no final window of {window:g} s in the record "
                         f"({time[0]:g} to {time[-1]:g} s)")
    last = time >= time[-1] - window
    if np.count_nonzero(last) < 3:
        raise ValueError(f"only {np.count_nonzero(last)} points in the final window")
    final = float(np.mean(current[last]))
    if final < minimum:
        raise ValueError(f"no bias current: {1e6 * final:.3f} uA at the end, below {1e6 * minimum:.3g} uA")
    spread = float(np.max(np.abs(current[last] - final)))
    if spread > steady * final:
        raise ValueError(f"the bias current has not settled: it moves by {100 * spread / final:.2f}% "
                         f"of {1e6 * final:.3f} uA in the last {1e9 * window:.0f} ns")
    outside = np.nonzero((np.abs(current - final) > tolerance * final) & (time >= start))[0]
    if outside.size == 0:
        return 0.0, final
    index = int(outside[-1])
    if index + 1 >= time.size:
        raise ValueError("the bias current leaves its final band at the end of the record")

    # the instant the current enters the band for good, between the last sample outside and the next
    before, after = current[index], current[index + 1]
    edge = final + math.copysign(tolerance * final, before - final)
    fraction = (edge - before) / (after - before) if after != before else 0.0
    fraction = min(max(fraction, 0.0), 1.0)
    return float(time[index] + fraction * (time[index + 1] - time[index]) - start), final


def worst(times):
    """The longest of {label: seconds}; every entry must be a number."""
    if not times:
        raise ValueError("no settling time to compare")
    for label, value in times.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"settling time at {label} is missing")
    label = max(times, key=lambda key: times[key])
    return label, times[label]


def temperature_label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


# LOAD

def instances(text, parent):
    """(name, nets, cell) of each instance line in parent, and the other element lines."""
    found = []
    others = []
    inside = False
    for line in spice.joined_lines(text):
        fields = spice.strip_comment(line).split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == parent
            if inside:
                ports = [field.lower() for field in fields[2:] if "=" not in field]
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] == "x":
            positional = [field.lower() for field in fields if "=" not in field]
            found.append((positional[0], positional[1:-1], positional[-1]))
        else:
            others.append(fields)
    if not found and not others:
        raise BenchError(f"no subcircuit {parent} in the oscillator netlist")
    return ports, found, others


def bias_load(oscillator_text, netlist_text):
    """A subcircuit holding what bias_cgm drives inside dorilo_osc, and the nets of the bias instance.

    Returns (text, {bias port: net in dorilo_osc}, ports of the load). The load holds every
    instance that shares a net with the bias outputs, and the wire loads of their local nets.
    """
    cells = spice.subcircuits(netlist_text)
    if BIAS not in cells:
        raise BenchError(f"the netlist has no {BIAS}")
    bias_ports = cells[BIAS]
    for port in ("en", "vdd", "vss"):
        if port not in bias_ports:
            raise BenchError(f"{BIAS} has no port {port} (ports: {' '.join(bias_ports)})")
    ports, found, others = instances(oscillator_text, "dorilo_osc")
    biases = [entry for entry in found if entry[2] == BIAS]
    if len(biases) != 1:
        raise BenchError(f"dorilo_osc holds {len(biases)} instances of {BIAS}, not one")
    name, nets, _ = biases[0]
    if len(nets) != len(bias_ports):
        raise BenchError(f"{name} gives {len(nets)} nets to {BIAS}, which has {len(bias_ports)} ports")
    mapping = dict(zip(bias_ports, nets))
    outputs = {net for port, net in mapping.items() if port not in ("en", "vdd", "vss")}
    driven = [entry for entry in found if entry[2] != BIAS and outputs & set(entry[1])]

    used = set(outputs)
    for _, nets_, cell in driven:
        if cell not in cells:
            raise BenchError(f"{cell}, driven by {BIAS}, is not in the netlist")
        used.update(nets_)
    allowed = {mapping["vdd"], mapping["vss"], mapping["en"]}
    allowed.update(port for port in ports if re.fullmatch(r"(band|fine)\d+", port))
    strange = sorted(net for net in used & set(ports) if net not in allowed)
    if strange:
        raise BenchError(f"what {BIAS} drives also connects to {', '.join(strange)}, which this bench does not drive")
    local = sorted(used - set(ports))
    load_ports = sorted(used & set(ports)) + local
    lines = [f".subckt bias_load {' '.join(load_ports)}"]
    lines += [f"{name_} {' '.join(nets_)} {cell}" for name_, nets_, cell in driven]
    # wire loads of the nets local to the load: the bias outputs carry theirs in the deck, once
    for fields in others:
        if fields[0][0].lower() == "c" and len(fields) >= 4:
            first, second = fields[1].lower(), fields[2].lower()
            if {first, second} <= set(local) | {mapping["vss"]} and not {first, second} & outputs:
                lines.append(" ".join(fields))
    lines.append(".ends")
    return "\n".join(lines) + "\n", mapping, load_ports, outputs


# DECKS

def header_without_temperature(text):
    """The corner header with its .temp lines commented out, so the deck sets its own."""
    return re.sub(r"(?im)^(\s*\.temp\b)", r"* \1", text)


def source(name, plus, points):
    return f"{name} {plus} vss pwl({' '.join(f'{time:.9e} {level:.6g}' for time, level in points)})"


def deck(case, temperature, settings):
    vdd = settings["vdd"]
    ramp = [(0.0, 0.0), (RAMP_S, vdd)]
    if case == "late":
        stop = ENABLE_AT_S + HOLD_S
        edge_end = ENABLE_AT_S + ENABLE_EDGE_S
        enable = ramp + [(ENABLE_AT_S, vdd), (edge_end, 0.0)]
        enable += [(edge_end + step * START_STEP_S, 0.0)
                   for step in range(1, round(START_WINDOW_S / START_STEP_S) + 1)]
    else:
        stop = RAMP_S + HOLD_S
        enable = [(0.0, 0.0), (stop, 0.0)]
    mapping, load_ports, outputs = settings["mapping"], settings["load_ports"], settings["outputs"]
    nets = {mapping["vdd"]: "vdd", mapping["vss"]: "vss", mapping["en"]: "en"}
    for port in load_ports:
        match = re.fullmatch(r"fine(\d+)", port)
        if match:
            nets[port] = "code_high" if FINE_CODE >> int(match.group(1)) & 1 else "vss"
        elif re.fullmatch(r"band\d+", port):
            nets[port] = "vss"
    bias_nets = [nets.get(net, net) for net in (mapping[port] for port in settings["bias_ports"])]
    bias_nets[settings["bias_ports"].index("vdd")] = "vdd_bias"

    lines = [f"dorilo bias start-up, {'osc_en raised after the supply' if case == 'late' else 'en following the supply'}, "
             f"{temperature:g} C",
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {settings['kit']}",
             f".include {settings['load']}",
             f".temp {temperature:g}"]
    if not settings["vdd_defined"]:
        lines.append(f".param vdd={vdd}")
    lines += ["",
              "* SUPPLY RAMP",
              "* bias_cgm, its load and the enable inverter each have their own source, so the bias",
              "* current is read alone",
              "vvss vss 0 0",
              source("vdd_bias", "vdd_bias", ramp),
              source("vdd_load", "vdd", ramp),
              source("vdd_logic", "vdd_logic", ramp),
              source("vcode", "code_high", ramp),
              "",
              "* ENABLE",
              "* en comes from a kit inverter on the ramping supply. Its input is held low when en",
              "* follows the supply, and falls at the sequencer's edge in the late case. The points",
              "* after that edge keep en_n low and each is a breakpoint, so the step stays short while",
              "* the bias starts.",
              source("ven", "en_n", enable),
              f"xenable vss vdd_logic en_n en {KIT_INVERTER}",
              "",
              "* BIAS AND WHAT IT DRIVES",
              f"xbias {' '.join(bias_nets)} {BIAS}",
              f"xload {' '.join(nets.get(net, net) for net in load_ports)} bias_load",
              "",
              "* WIRE LOADS"]
    for net in sorted(outputs | {"en", "en_n"}):
        lines.append(f"Cw_{net} {net} vss {{wire_ff*cap_scale*1e-15}}")
    lines += ["",
              "* Trap, as the oscillator benches: gear stopped with a NaN 4.4 ns after the enable edge at",
              "* ff -40 C even with 20 ps steps. An earlier bias_cgm rang from step to step under trap; the",
              "* steadiness check on the final window would catch that again.",
              ".options method=trap",
              f".tran {MAX_STEP_S:.3g} {stop:.6e} 0 {MAX_STEP_S:.3g}",
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              "run",
              "let bias_current = -i(vdd_bias)",
              f"wrdata {data_name(case, temperature)} bias_current v(en)",
              "let end_time = time[length(time) - 1]",
              "print end_time",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", stop


def data_name(case, temperature):
    return f"startup_{case}_{temperature_label(temperature)}.dat"


# RUNS

def run_case(case, temperature, settings):
    """(settling seconds, final current) of one case at one temperature."""
    text, stop = deck(case, temperature, settings)
    path = settings["folder"] / f"startup_{case}_{temperature_label(temperature)}.sp"
    path.write_text(text)
    tag = f"{case} at {temperature:g} C"
    try:
        spice.run(path, stop)
        time, (current, _) = measure.read_wrdata(settings["folder"] / data_name(case, temperature), 2)
        return settling(time, current, ENABLE_AT_S if case == "late" else 0.0)
    except (BenchError, ValueError) as error:
        raise BenchError(f"{tag}: {error}") from None


def main():
    values = spice.environment()
    folder = values["dir"]
    spice.write_spiceinit(folder)
    netlist_text = values["netlist"].read_text()
    header_text = values["header"].read_text()
    header = folder / "header_no_temp.spice"
    header.write_text(header_without_temperature(header_text))
    kit = folder / "kit_cells.spice"
    kit.write_text(spice.kit_cells([KIT_INVERTER], netlist_text) or "* the netlist holds the kit inverter\n")
    load_text, mapping, load_ports, outputs = bias_load(OSCILLATOR.read_text(), netlist_text)
    load = folder / "bias_load.spice"
    load.write_text(load_text)
    settings = {"header": header, "netlist": values["netlist"], "kit": kit, "load": load, "folder": folder,
                "vdd": values["vdd"], "vdd_defined": spice.header_defines_vdd(header_text),
                "mapping": mapping, "load_ports": load_ports, "outputs": outputs,
                "bias_ports": spice.subcircuits(netlist_text)[BIAS]}

    temperatures = [values["temp"]] + [temperature for temperature in TEMPERATURES if temperature != values["temp"]]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = {}
    failures = []
    for case in ("supply", "late"):
        for temperature in temperatures:
            try:
                results[case, temperature] = run_case(case, temperature, settings)
            except BenchError as error:
                failures.append(str(error))
                print(error, file=sys.stderr, flush=True)
                continue
            seconds, final = results[case, temperature]
            print(f"{case} at {temperature:g} C: {1e9 * seconds:.1f} ns to within 5% of {1e6 * final:.2f} uA",
                  file=sys.stderr, flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    if failures:
        raise BenchError("the bench gives no figures: " + "; ".join(failures))

    for case, prefix in (("supply", "startup"), ("late", "enable")):
        times = {temperature: results[case, temperature][0] for temperature in temperatures}
        _, longest = worst(times)
        print(f"{prefix}_ns = {1e9 * longest:.1f}")
        for temperature in TEMPERATURES:
            print(f"{prefix}_ns_{temperature_label(temperature)} = {1e9 * times[temperature]:.1f}")
    print(f"bias_ua = {1e6 * results['supply', values['temp']][1]:.3f}")
    for temperature in TEMPERATURES:
        print(f"bias_ua_{temperature_label(temperature)} = {1e6 * results['supply', temperature][1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
