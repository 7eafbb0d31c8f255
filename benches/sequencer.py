import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/sequencer.sv"
GATES_JSON = ROOT / "build/rtl/sequencer.json"
BENCH = ROOT / "benches/sequencer_bench.sv"
RESET = ROOT / "benches/sequencer_reset.sv"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

BENCH_FIGURES = ("checks", "failures")
BENCH_END = "sequencer bench finished"
RESET_FIGURES = ("unknown_before_reset", "reset_unknowns")
RESET_END = "sequencer reset test finished"
# Both outputs of both copies in the reset test
OUTPUTS = 4


class BenchError(Exception):
    pass


# OUTPUT OF THE BENCHES

def read_figures(text, names, end):
    lines = [line.strip() for line in text.splitlines()]
    if end not in lines:
        raise BenchError(f"the simulation stopped before '{end}'")
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+)\s*=\s*(.*)", line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} reads '{value}', not a count")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return figures


def totals(results, names):
    if not results:
        raise BenchError("no netlist was simulated")
    return {name: sum(figures[name] for figures in results.values()) for name in names}


# ICARUS

def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True, cwd=log.parent)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise BenchError(f"{command[0]} ended with code {result.returncode} ({log}):\n{tail}")
    return result.stdout


def simulate(folder, name, bench, top, sources, warnings=True):
    image = folder / f"{name}.vvp"
    flags = ["-Wall"] if warnings else []
    run(["iverilog", "-g2012", *flags, "-s", top, "-o", str(image), str(bench), *map(str, sources)],
        folder / f"{name}_compile.log")
    return run(["vvp", "-n", str(image)], folder / f"{name}.log")


def check_netlist(folder, name, sources, warnings=True):
    bench = read_figures(simulate(folder, f"{name}_bench", BENCH, "sequencer_bench", sources, warnings),
                         BENCH_FIGURES, BENCH_END)
    if bench["checks"] == 0:
        raise BenchError(f"the bench on the {name} netlist compared nothing")
    reset = read_figures(simulate(folder, f"{name}_reset", RESET, "sequencer_reset", sources, warnings),
                         RESET_FIGURES, RESET_END)
    if reset["unknown_before_reset"] != OUTPUTS:
        raise BenchError(f"{OUTPUTS - reset['unknown_before_reset']} outputs of the {name} netlist were known "
                         "before PD, so the reset test cannot show that PD clears them")
    return bench, reset


# GATE NETLIST

def gate_sources(folder):
    if not GATES_JSON.exists():
        raise BenchError(f"{GATES_JSON.relative_to(ROOT)} is missing, run make rtl")
    if GATES_JSON.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{GATES_JSON.relative_to(ROOT)} is older than the RTL, run make rtl")
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    netlist = folder / "sequencer_gates.v"
    run(["yosys", "-q", "-p", f"read_json {GATES_JSON}; write_verilog -noattr {netlist}"],
        folder / "gates_yosys.log")
    return [netlist, *(models / name for name in CELL_MODELS)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    folder = parser.parse_args().folder
    if folder is None:
        raise BenchError("no run folder: give --folder or run under signoff")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # The kit's cell models draw many "sorry" messages on their timing paths, so they are compiled
    # without -Wall; the messages stay in the compile log.
    netlists = {"rtl": ([RTL], True), "gates": (gate_sources(folder), False)}
    benches, resets = {}, {}
    for name, (sources, warnings) in netlists.items():
        benches[name], resets[name] = check_netlist(folder, name, sources, warnings)
        print(f"{name}: {benches[name]['failures']} failed of {benches[name]['checks']} checks, "
              f"{resets[name]['reset_unknowns']} outputs unknown after reset")

    bench, reset = totals(benches, BENCH_FIGURES), totals(resets, ("reset_unknowns",))
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
