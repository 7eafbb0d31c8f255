"""Power-down current from both supplies, whole circuit with the sequencer as its kit-cell gate netlist.

The deck is benches/powerdown.spice. It runs with the project's Newton limiting for the kit's OSDI transistors,
since at the slow corner the operating point with PD high ran to NaN without it."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import macro, ngspice  # noqa: E402

GATES = macro.GATES
# Clamped outputs and the logic rail in power-down: RAMP_RESET high, the rest low
LEVELS = ["lock_v", "integrator_reset_v", "ramp_reset_v", "pwm_v", "drive_v", "logic_supply_v"]


def deck(header, netlist):
    """The power-down deck of the corner, with the macro, its sensor and the sequencer's gates."""
    if not GATES.is_file():
        raise ngspice.SimulationError(f"the sequencer's gate netlist is not built at {GATES}")
    return f"""* Taivar power-down current, whole circuit with the sequencer as kit cells
.include {header}
.include {netlist}
.include {ngspice.standard_cells()}
.include {ROOT}/spice/taivar.spice
{ngspice.schematic_unless_given(netlist, "taivar_sensor")}
.include {GATES}
{(ROOT / "benches/powerdown.spice").read_text()}
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    found = ngspice.run(deck(header, netlist), folder, "powerdown", ["current_ua", "core_ua", "high_ua"] + LEVELS,
                        clamp=True)
    print(f"core_ua = {found['core_ua']:.5f}")
    print(f"high_ua = {found['high_ua']:.5f}")
    for name in LEVELS:
        print(f"{name} = {found[name]:.4f}")
    print(f"current_ua = {found['current_ua']:.5f}")


if __name__ == "__main__":
    main()
