"""Netlist handling, kit cells and ngspice runs shared by the benches."""
import os
import re
import subprocess
from pathlib import Path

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


class BenchError(Exception):
    pass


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
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if code != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {code}, see {log}")
    problem = PROBLEM.search(text)
    if problem:
        raise BenchError(f"{deck.name}: {problem.group(0).strip()} (see {log})")
    if stop is not None:
        reached = end_time(text)
        if reached is None:
            raise BenchError(f"{deck.name}: no end_time printed, see {log}")
        if reached < stop * (1 - 1e-6):
            raise BenchError(f"{deck.name}: stopped at {reached:.6g} s, short of {stop:.6g} s")
    return text, cpu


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
