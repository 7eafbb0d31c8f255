"""Whole-circuit decks of the macro for the command benches: wake-up, hold and the bad-input runs."""

from pathlib import Path

from taivar import loop, ngspice

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "build/rtl/sequencer.vvp"
# XSPICE cuts trtol to 1 in any deck with d_cosim; 7 is ngspice's own default.
OPTIONS = "method=gear reltol=1e-3 xtrtol=7 klu"


def deck(title, header, netlist, parameters, stop_us, control, initial="", sequencer=SEQUENCER, options=OPTIONS):
    """A deck of the macro in benches/macro.spice with the sequencer RTL through d_cosim."""
    if not Path(sequencer).is_file():
        raise ngspice.SimulationError(f"the sequencer is not built at {sequencer}")
    cosim = (ROOT / "benches/sequencer_cosim.spice").read_text().replace("$ROOT/build/rtl/sequencer.vvp", str(sequencer))
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    return f"""* {title}
.include {header}
.include {netlist}
.include {ngspice.standard_cells()}
.include {ROOT}/spice/taivar.spice
.include {ROOT}/spice/taivar_sensor.spice
{cosim}
.param {settings}
.options {options}
.include {ROOT}/benches/macro.spice
{initial}
.tran 2n {stop_us}u 0 20n
.control
{control}
.endc
.end
"""


def pins(vtune_v, code, coupling_f=0.0, pd_release_us=2.0):
    """Deck parameters for the bench's sources: tuning voltage, trim code, coupling and PD timing."""
    return {"vtune_target": f"{vtune_v:.6f}", "pd_release": f"{pd_release_us}u", "coupling": coupling_f} | loop.trim_bits(code)
