"""The sequencer through the stock OpenROAD flow for IHP SG13G2, then its routed design timed at the slow and fast corners.

The flow's configuration and constraints are in flow/. Work and results go to build/sequencer_flow, which each run
starts afresh, so nothing is carried over from an earlier run."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import flow_reports  # noqa: E402

WORK = ROOT / "build/sequencer_flow"
CONFIG = ROOT / "flow/config.mk"
CONSTRAINTS = ROOT / "flow/constraint.sdc"
SLACK_SCRIPT = ROOT / "flow/slack.tcl"
STAGES = "ihp-sg13g2/sequencer/base"

# (Liberty, OpenRCX rules) of each corner, from the kit
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "ihp-sg13g2.max.magic.rules"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "ihp-sg13g2.min.magic.rules"),
}


class FlowError(RuntimeError):
    pass


def kit():
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def run(command, log, environment=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=WORK, stdout=out, stderr=subprocess.STDOUT,
                                env={**os.environ, **(environment or {})})
    if result.returncode != 0:
        raise FlowError(f"{command[0]} stopped with code {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text()


def flow():
    """Runs the stock flow to its final report and GDS."""
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         "NUM_CORES=1", "finish"], WORK / "flow.log")
    # The flow falls back to read_verilog without a word if its front end is not selected.
    reading = read(WORK / "logs" / STAGES / "1_1_yosys_canonicalize.log")
    if "read_slang" not in reading or "read_verilog" in reading:
        raise FlowError("synthesis did not read the RTL with read_slang alone")


def route_violations():
    return flow_reports.route_violations(read(WORK / "logs" / STAGES / "5_2_route.log"),
                                         read(WORK / "reports" / STAGES / "5_route_drc.rpt"))


def slack_ns(corner):
    """Worst setup or hold slack of the routed design at one corner, 5% derate."""
    liberty, rules = CORNERS[corner]
    report = WORK / f"timing_{corner}.rpt"
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(SLACK_SCRIPT)], WORK / f"timing_{corner}.log", {
        "CORNER_LIBERTY": str(kit() / "libs.ref/sg13g2_stdcell/lib" / liberty),
        "CORNER_RCX_RULES": str(kit() / "libs.tech/librelane/openrcx" / rules),
        "CORNER_SPEF": str(WORK / f"timing_{corner}.spef"),
        "CORNER_REPORT": str(report),
        "FLOW_ODB": str(WORK / "results" / STAGES / "6_final.odb"),
        "FLOW_SDC": str(CONSTRAINTS),
    })
    return flow_reports.worst_slack_ns(read(report))


def main():
    try:
        flow()
        violations = route_violations()
        slacks = {corner: slack_ns(corner) for corner in CORNERS}
    except (FlowError, flow_reports.ReportError) as error:
        print(f"sequencer flow failed: {error}", file=sys.stderr)
        sys.exit(1)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        for name in ["flow.log", "timing_slow.rpt", "timing_fast.rpt"]:
            shutil.copy(WORK / name, folder)
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    main()
