"""Netlist handling, kit cells and ngspice runs shared by the benches."""
import hashlib
import os
import re
import subprocess
from pathlib import Path
from statistics import NormalDist

ROOT = Path(__file__).resolve().parents[1]
ANALOG = ROOT / "analog"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_NETLIST = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_L.sp"
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"

SIGNOFF_NAMES = ("HEADER", "NETLIST", "DIR", "CORNER", "TEMP", "VDD", "RES_SCALE", "CAP_SCALE", "WIRE_FF")

# ngspice prints these and still exits 0
PROBLEM = re.compile(r"^\s*(error|fatal).*$|^.*(timestep too small|simulation interrupted|aborted"
                     r"|singular matrix|gmin stepping failed|source stepping failed).*$",
                     re.IGNORECASE | re.MULTILINE)


# A singular matrix met in the first Newton iterations of the operating point, or inside gmin or
# source stepping, that the stepping then completes leaves a converged operating point, so it is
# not counted as a problem.
RECOVERED = re.compile(r"^(?:[^\n]*singular matrix[^\n]*\n(?:[ \t]*\n)*)?[ \t]*Note: Starting (dynamic gmin|source) "
                       r"stepping[ \t]*\n(?:(?![^\n]*(?:failed|too small))[^\n]*\n)*?[ \t]*Note: \1 stepping completed[^\n]*$",
                       re.IGNORECASE | re.MULTILINE)

# why ngspice gave up, ahead of any other error line
ABORT = re.compile(r"^.*(timestep too small|singular matrix|gmin stepping failed|source stepping failed"
                   r"|simulation interrupted|aborted).*$", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    cpu_s = 0.0  # CPU seconds of the run that failed, where there was one


# ENVIRONMENT

def environment(names=SIGNOFF_NAMES):
    """The SIGNOFF_ variables a command bench runs under, with paths resolved and numbers parsed."""
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("environment lacks " + " ".join(missing))
    settings = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("header", "netlist"):
        if name in settings:
            path = Path(settings[name]).resolve()
            if not path.is_file():
                raise BenchError(f"SIGNOFF_{name.upper()} is not a file: {path}")
            settings[name] = path
    if "dir" in settings:
        settings["dir"] = Path(settings["dir"]).resolve()
        settings["dir"].mkdir(parents=True, exist_ok=True)
    for name in ("temp", "vdd", "res_scale", "cap_scale", "wire_ff"):
        if name in settings:
            try:
                settings[name] = float(settings[name])
            except ValueError:
                raise BenchError(f"SIGNOFF_{name.upper()} is not a number: {settings[name]!r}") from None
    return settings


def write_spiceinit(folder):
    # one thread a run: signoff already runs the conditions side by side
    path = Path(folder) / ".spiceinit"
    path.write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {OSDI}\n")
    return path


def header_defines_vdd(header_text):
    return re.search(r"^\s*\.param\b.*\bvdd\s*=", header_text, re.MULTILINE | re.IGNORECASE) is not None


# NETLIST TEXT

def strip_comment(line):
    return re.split(r"\s\$", line, maxsplit=1)[0].rstrip()


def joined_lines(text):
    """Lines with '+' continuations folded in and any end-of-line comment dropped from the folded line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = strip_comment(lines[-1]) + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def defines(text, name):
    return re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def subcircuits(text):
    """{name: ports} of every .subckt in the text, names in lower case."""
    found = {}
    for line in joined_lines(text):
        fields = strip_comment(line).split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            found[fields[1].lower()] = [field for field in fields[2:] if "=" not in field]
    return found


def is_transistor(line):
    fields = strip_comment(line).split()
    return (len(fields) >= 6 and fields[0][0] in "NnMm"
            and re.match(r"[np]mos", fields[5], re.IGNORECASE) is not None)


# KIT CELLS

def kit_cell(name, kit_text=None):
    """One ASAP7 standard cell with its PM_ helpers, devices renamed M to N for the OSDI model."""
    if kit_text is None:
        try:
            kit_text = KIT_NETLIST.read_text()
        except OSError as error:
            raise BenchError(f"cannot read the kit netlist: {error}") from None
    chosen = []
    for prefix in (f"PM_{name}%", f"{name} "):
        inside = False
        for line in joined_lines(kit_text):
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
        if line[:1] in "Mm" and is_transistor(line):
            line = "N" + re.sub(r"\sW=\S+", "", strip_comment(line)[1:])
        renamed.append(line)
    return "\n".join(renamed) + "\n"


def kit_cells(names, netlist_text=""):
    """The kit cells that netlist_text does not define yet, as one text."""
    missing = [name for name in names if not defines(netlist_text, name)]
    if not missing:
        return ""
    try:
        kit_text = KIT_NETLIST.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit netlist: {error}") from None
    return "".join(kit_cell(name, kit_text) for name in missing)


# RUNS

def run(deck, stop=None):
    """Run one deck in its folder; returns (log text, CPU seconds).

    Fails on a non-zero exit, an error line, and, given stop, a run that did not reach it
    (ngspice can give up on a time step and still exit 0). The deck must print end_time for that.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    try:
        reason = abort_reason(text)
        if code != 0:
            told = f": {reason}" if reason else ""
            raise BenchError(f"{deck.name}: ngspice exited with {code}{told} (see {log})")
        if reason:
            raise BenchError(f"{deck.name}: {reason} (see {log})")
        if stop is not None:
            reached = end_time(text)
            if reached is None:
                raise BenchError(f"{deck.name}: no end_time printed, see {log}")
            if reached < stop * (1 - 1e-6):
                raise BenchError(f"{deck.name}: stopped at {reached:.6g} s, short of {stop:.6g} s")
    except BenchError as error:
        error.cpu_s = cpu
        raise
    return text, cpu


def abort_reason(text):
    """The log line that says why ngspice stopped, with the time it stopped where the line gives
    it, else its first error line, else None."""
    text = RECOVERED.sub("", text)
    found = ABORT.search(text) or PROBLEM.search(text)
    if not found:
        return None
    # the transient's progress lines run into the abort line without a newline
    line = re.sub(r"reference value\s*:\s*[-+0-9.]+(?:e[-+]?[0-9]+)?", "", found.group(0), flags=re.IGNORECASE)
    return " ".join(line.split())


def end_time(text):
    match = None
    for match in re.finditer(r"^\s*end_time\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        pass
    return float(match.group(1)) if match else None


def measures(text, names):
    """Values printed as 'name = number' by meas or print; every name must be there and finite."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("ngspice gave no value for " + ", ".join(missing))
    for name, value in values.items():
        if value != value or value in (float("inf"), float("-inf")):
            raise BenchError(f"{name} is not finite")
    return values


# MISMATCH
# Every transistor gets a threshold offset drawn from (seed, instance path), so an edit elsewhere in
# the circuit leaves the other draws alone. Each instance of a cell becomes its own copy of the
# subcircuit, with the offsets written on its device lines, and keeps its instance name, so node
# names such as xosc.rail1 read as before. A positive delvtrand is a stronger device of either type
# (it acts as a gate overdrive, in volts).

SIGMA_VOLTS = 0.010
KIT_MODELS = re.compile(r"^[np]mos_(lvt|rvt|slvt|sram)$", re.IGNORECASE)
EXTRACTION_OHMS = 100.0  # smaller plain-number resistors are a kit cell's extraction; their nets count as one
GROUND_NETS = {"0", "gnd"}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def offset_volts(seed, key, sigma=SIGMA_VOLTS):
    """A normal draw that depends only on the seed and the device key."""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
        raise BenchError(f"seed must be a positive integer, got {seed!r}")
    if not key:
        raise BenchError("device key is empty")
    digest = hashlib.sha256(f"{seed}/{key.lower()}".encode()).digest()
    uniform = (int.from_bytes(digest[:8], "big") + 0.5) / 2.0 ** 64
    return sigma * NormalDist().inv_cdf(uniform)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


class _Cell:
    def __init__(self, header):
        fields = strip_comment(header).split()
        self.header = strip_comment(header)
        self.name = fields[1].lower()
        self.ports = []
        for field in fields[2:]:
            if "=" in field or field.lower() == "params:":
                break
            self.ports.append(field.lower())
        self.lines = []


def _positional(fields):
    return [field for field in fields if "=" not in field and field.lower() != "params:"]


def _instance_parts(fields, cells, where):
    """Nets and cell of an X line; the cell is the last field that is not a parameter."""
    positional = _positional(fields)
    if len(positional) < 2:
        raise BenchError(f"{where}: instance without a subcircuit: {' '.join(fields)}")
    cell = positional[-1].lower()
    if cell not in cells:
        raise BenchError(f"{where}: unknown subcircuit {positional[-1]}")
    nets = [net.lower() for net in positional[1:-1]]
    if len(nets) != len(cells[cell].ports):
        raise BenchError(f"{where}: {fields[0]} gives {len(nets)} nets to {cell}, which has {len(cells[cell].ports)} ports")
    return nets, cell


def _transistor_parts(fields, where):
    """Drain, gate, source and model of an N line; fails on a line that is not a kit transistor."""
    positional = _positional(fields)
    if any("delvtrand" in field.lower() for field in fields):
        raise BenchError(f"{where}: device already carries an offset: {' '.join(fields)}")
    if len(positional) < 6 or not KIT_MODELS.match(positional[5]):
        if any(KIT_MODELS.match(field) for field in positional[1:5]):
            raise BenchError(f"{where}: device line misses a node: {' '.join(fields)}")
        raise BenchError(f"{where}: device without a kit transistor model: {' '.join(fields)}")
    return [net.lower() for net in positional[1:4]], positional[5].lower()


def _parse(text):
    cells = {}
    top = []
    current = None
    globals_ = set(GROUND_NETS)
    for number, line in enumerate(joined_lines(text), 1):
        fields = strip_comment(line).split()
        if not fields or fields[0].startswith("*"):
            (current.lines if current else top).append(line)
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"line {number}: .subckt {fields[1]} inside {current.name}")
            if len(fields) < 2:
                raise BenchError(f"line {number}: .subckt without a name")
            current = _Cell(line)
            if current.name in cells:
                raise BenchError(f"line {number}: subcircuit {fields[1]} defined twice")
            continue
        if keyword == ".ends":
            if current is None:
                raise BenchError(f"line {number}: .ends outside a subcircuit")
            cells[current.name] = current
            current = None
            continue
        if keyword == ".global":
            globals_.update(field.lower() for field in fields[1:])
        (current.lines if current else top).append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current.name} has no .ends")
    return cells, top, globals_


class _Nets:
    """Union of nets joined by extraction resistors."""

    def __init__(self):
        self.parent = {}

    def root(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.root(first), self.root(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


def _walk(cells, lines, path, mapping, globals_, nets, devices, stack, seen=None):
    """Collect every transistor below these lines as (path, drain, gate, source, model) on flat nets.

    seen, when given, collects the flat name of every net on a transistor, resistor or capacitor.
    """

    def flat(net):
        if net in globals_:
            return net
        if net in mapping:
            return mapping[net]
        return f"{path}.{net}" if path else net

    where = path or "top level"
    for line in lines:
        fields = strip_comment(line).split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        letter = fields[0][0].lower()
        name = fields[0].lower()
        full = f"{path}.{name}" if path else name
        if letter == "x":
            child_nets, cell = _instance_parts(fields, cells, where)
            if cell in stack:
                raise BenchError(f"{where}: subcircuit {cell} instantiates itself")
            child = dict(zip(cells[cell].ports, (flat(net) for net in child_nets)))
            _walk(cells, cells[cell].lines, full, child, globals_, nets, devices, stack + [cell], seen)
        elif letter == "m":
            positional = _positional(fields)
            if any(KIT_MODELS.match(field) for field in positional[1:]):
                raise BenchError(f"{where}: M device {fields[0]} with a kit model; the OSDI model needs N devices")
            raise BenchError(f"{where}: M device {fields[0]} without a known model")
        elif letter == "n":
            (drain, gate, source), model = _transistor_parts(fields, where)
            devices.append((full, flat(drain), flat(gate), flat(source), model))
            if seen is not None:
                seen.update(flat(net.lower()) for net in _positional(fields)[1:5])
        elif letter in "rc":
            positional = _positional(fields)
            if len(positional) < 4:
                raise BenchError(f"{where}: {fields[0]} misses a node or its value: {' '.join(fields)}")
            value = spice_number(positional[3])
            if letter == "r" and value is not None and abs(value) < EXTRACTION_OHMS:
                nets.join(flat(positional[1].lower()), flat(positional[2].lower()))
            if seen is not None:
                seen.update(flat(net.lower()) for net in positional[1:3])


def draws(text, seed, sigma=SIGMA_VOLTS):
    """{device path: offset volts} for every transistor instantiated from the top level of text.

    Parallel copies (same model, gate, and drain and source in either order, on flat nets) share
    the draw of the first copy by path, so a device has sigma whatever its size or split.
    """
    cells, top, globals_ = _parse(text)
    nets = _Nets()
    devices = []
    _walk(cells, top, "", {}, globals_, nets, devices, [])
    if not devices:
        raise BenchError("no transistor is instantiated from the top level")
    groups = {}
    for full, drain, gate, source, model in devices:
        signature = (model, nets.root(gate), frozenset((nets.root(drain), nets.root(source))))
        groups.setdefault(signature, []).append(full)
    offsets = {}
    for members in groups.values():
        value = offset_volts(seed, min(members), sigma)
        offsets.update((member, value) for member in members)
    return offsets


def flat_nets(text):
    """Every net below the top level of text as ngspice names it (xosc.rail1), ground left out."""
    cells, top, globals_ = _parse(text)
    seen = set()
    _walk(cells, top, "", {}, globals_, _Nets(), [], [], seen)
    return sorted(seen - GROUND_NETS)


def with_offsets(text, seed, sigma=SIGMA_VOLTS):
    """(text, {device path: offset}) with every instance of a cell holding transistors made its own copy.

    text holds the subcircuits and the top-level lines (instances, sources, loads) of one circuit.
    """
    offsets = draws(text, seed, sigma)
    cells, top, _ = _parse(text)
    copies = []
    count = 0

    def has_transistors(cell, seen=()):
        for line in cells[cell].lines:
            fields = strip_comment(line).split()
            if not fields:
                continue
            if fields[0][0] in "Nn" and not fields[0].startswith("*"):
                return True
            if fields[0][0] in "Xx":
                _, child = _instance_parts(fields, cells, cell)
                if child not in seen and has_transistors(child, seen + (cell,)):
                    return True
        return False

    holding = {name for name in cells if has_transistors(name)}

    def rewrite(lines, path):
        nonlocal count
        result = []
        for line in lines:
            fields = strip_comment(line).split()
            if not fields or fields[0].startswith(("*", ".")):
                result.append(line)
                continue
            letter = fields[0][0].lower()
            full = f"{path}.{fields[0].lower()}" if path else fields[0].lower()
            if letter == "n":
                result.append(f"{strip_comment(line)} delvtrand={offsets[full]:.6f}")
            elif letter == "x":
                _, cell = _instance_parts(fields, cells, path)
                if cell in holding:
                    count += 1
                    copy = f"{cell}_i{count}"
                    copies.append((full, cell, copy, rewrite(cells[cell].lines, full)))
                    body = strip_comment(line).split()
                    index = max(k for k, field in enumerate(body) if field.lower() == cell)
                    body[index] = copy
                    result.append(" ".join(body))
                else:
                    result.append(line)
            else:
                result.append(line)
        return result

    top_lines = rewrite(top, "")
    out = []
    for name in sorted(set(cells) - holding):
        cell = cells[name]
        out += [cell.header, *cell.lines, ".ends"]
    for full, cell, copy, lines in copies:
        header = cells[cell].header.split()
        out += [f"* {cell} as {full}", " ".join([".subckt", copy] + header[2:]), *lines, ".ends"]
    out += top_lines
    return "\n".join(out) + "\n", offsets
