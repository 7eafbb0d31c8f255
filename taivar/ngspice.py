"""ngspice runs for the command benches, which fail loudly on any error or missing figure."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CLAMP = ROOT / "build/simulator/osdi_clamp.so"
CLAMPED = re.compile(r"^osdi_clamp: limiting the terminals of PSP", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER}|nan|-?inf)\b", re.M | re.I)
# Icarus cannot step back when ngspice rejects an analog step taken after a digital event, so it stays
# ahead of the analog time and d_cosim says so. The sequencer samples levels that stand still for hundreds
# of ns around CLK rise, so a lead under 100 ps changes nothing; a larger one fails the run.
REVERSAL = re.compile(r"^Error: time reversal \((.*?)->(.*?)\) in Icarus Shim VPI!\s*$", re.M)
REVERSAL_LIMIT_S = 100e-12
FAILURE = re.compile(r"^(?:\s*error\b.*|.*(?:simulation\(s\) aborted|timestep too small|no such vector|failed!|could not find|"
                     r"unable to open|undefined parameter|ic on non-existent node).*)$", re.I | re.M)


def standard_cells():
    """The kit's standard-cell netlist, which command benches include beside the cells that signoff gives."""
    path = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise SimulationError(f"the kit's standard cells are not at {path}")
    return path


class SimulationError(RuntimeError):
    pass


SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.M | re.I)


def schematic_path_unless_given(netlist, cell):
    """The cell's schematic in spice/, or None where signoff's netlist already holds the cell, as it holds the
    drawn sensor's extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"signoff's netlist is not at {path}")
    given = {name.lower() for name in SUBCIRCUIT.findall(path.read_text())}
    return None if cell.lower() in given else ROOT / "spice" / f"{cell}.spice"


def schematic_unless_given(netlist, cell):
    """An include of the cell's schematic, or nothing where signoff's netlist already holds the cell."""
    schematic = schematic_path_unless_given(netlist, cell)
    return "" if schematic is None else f".include {schematic}"


def figures(text):
    """{name: [values]} of every line 'name = number' in ngspice's output, names in lower case."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def check(text, wanted, optional=()):
    """The last value of each wanted figure, and of each optional one that a measure found, after making sure
    that the run went through. Only the measures of optional figures may fail."""
    allowed = [re.compile(rf"\b{re.escape(name)}\b", re.I) for name in optional]
    text = REVERSAL.sub(lambda match: "" if reversal_s(match) < REVERSAL_LIMIT_S else match[0], text)
    for problem in FAILURE.finditer(text):
        if not any(pattern.search(problem[0]) for pattern in allowed):
            raise SimulationError(f"ngspice reported: {problem[0].strip()}")
    values = figures(text)
    result = {name: values[name.lower()][-1] for name in optional
              if name.lower() in values and math.isfinite(values[name.lower()][-1])}
    for name in wanted:
        if name.lower() not in values:
            raise SimulationError(f"ngspice printed no figure {name}")
        value = values[name.lower()][-1]
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is {value}")
        result[name] = value
    return result


def reversal_s(match):
    """How far the digital side of d_cosim ran ahead of the analog time, from one reversal message."""
    try:
        digital, analog = float(match[1]), float(match[2])
    except ValueError:
        raise SimulationError(f"unreadable d_cosim message: {match[0].strip()}") from None
    if not digital > analog:
        raise SimulationError(f"a d_cosim time reversal that does not go back: {match[0].strip()}")
    return digital - analog


def clamp_library():
    """The Newton limiting for the kit's OSDI transistors that the whole-circuit benches preload."""
    if not CLAMP.is_file():
        raise SimulationError(f"the OSDI clamp is not built at {CLAMP}; run make")
    return CLAMP


def run(deck, folder, name, wanted, optional=(), clamp=False):
    """Write the deck into folder as name.sp, run it and return the wanted figures, with the CPU seconds
    of the run as cpu_s and the count of d_cosim's time reversals as reversals. The bench's own time-out in signoff bounds the run."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    if clamp:
        environment["LD_PRELOAD"] = str(clamp_library())
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    if clamp and not CLAMPED.search(text):
        raise SimulationError(f"{name}: the OSDI clamp was preloaded but wrapped no transistor model")
    # ngspice prints a stopped transient on stderr, so both streams are checked.
    figures = check(text, wanted, optional)
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    figures["reversals"] = len(REVERSAL.findall(text))
    return figures


def replace_once(text, old, new):
    """text with old replaced by new, where old must stand in it exactly once."""
    count = text.count(old)
    if count != 1:
        raise SimulationError(f"{old!r} stands {count} times in the deck, not once")
    return text.replace(old, new)


def header(path, temp=None, vdd=None):
    """The corner's header from signoff, with its temperature or core supply replaced where given."""
    text = Path(path).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError(f"{path} has {count} .temp lines, not one")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError(f"{path} has {count} .param vdd lines, not one")
    return text
