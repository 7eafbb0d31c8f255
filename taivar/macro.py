"""Whole-circuit decks of the macro for the command benches: wake-up, hold and the bad-input runs."""

import math
from pathlib import Path

from taivar import loop, ngspice

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "build/rtl/sequencer.vvp"
GATES = ROOT / "build/rtl/sequencer_gates.spice"
# XSPICE's trtol of 1 is kept: at ngspice's own 7 one time step spanned both comparator edges of a
# race, so races a few ns apart gave no UP or DN pulse at all.
OPTIONS = "reltol=1e-3 klu"
# Steps of up to 20 ns let the PWM's comparators cross up to 10 ns late on their 0.3 mV/ns ramps, so the duty
# jumped by up to 1% from cycle to cycle and the membrane wandered; 5 ns keeps it within 0.1%.
MAXIMUM_STEP_NS = 5


def deck(title, header, netlist, parameters, stop_us, control, initial="", sequencer=SEQUENCER, options=OPTIONS,
         maximum_step_ns=MAXIMUM_STEP_NS):
    """A deck of the macro with the sources and loads of benches/macro.spice and the sequencer, its RTL through
    d_cosim or, where sequencer is GATES, its kit-cell gate netlist."""
    if not Path(sequencer).is_file():
        raise ngspice.SimulationError(f"the sequencer is not built at {sequencer}")
    if Path(sequencer) == GATES:
        cosim = f".include {GATES}"
    else:
        cosim = ngspice.replace_once((ROOT / "benches/sequencer_cosim.spice").read_text(),
                                     "$ROOT/build/rtl/sequencer.vvp", str(sequencer))
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    bench = (ROOT / "benches/macro.spice").read_text()
    return f"""* {title}
.include {header}
.include {netlist}
.include {ngspice.standard_cells()}
.include {ROOT}/spice/taivar.spice
{ngspice.schematic_unless_given(netlist, "taivar_sensor")}
{cosim}
.param {settings}
.options {options}
{bench}
{initial}
.tran 2n {stop_us}u 0 {maximum_step_ns}n
.control
{control}
.endc
.end
"""


def pins(vtune_v, code, coupling_f=0.0, pd_release_us=2.0, pd_again_us=1e6, start_position=None, start_release_us=0.0):
    """Deck parameters for the bench's sources: tuning voltage, trim code, coupling, PD release and PD's return,
    and, when a run starts from a settled state, the membrane's position and the time it is let go (at rest
    and free when start_position is None)."""
    if not pd_release_us < pd_again_us:
        raise ValueError(f"PD returns at {pd_again_us} us, before its release at {pd_release_us} us")
    if start_position is not None and not (math.isfinite(start_position) and start_position > -1):
        raise ValueError(f"a start position of {start_position} sense gaps is no position of the membrane")
    if not (math.isfinite(start_release_us) and start_release_us >= 0):
        raise ValueError(f"the membrane cannot be let go at {start_release_us} us")
    start = {"start_held": 0, "start_position": 0.0, "start_release": 0.0} if start_position is None else \
        {"start_held": 1, "start_position": f"{start_position:.6f}", "start_release": f"{start_release_us}u"}
    return {"vtune_target": f"{vtune_v:.6f}", "pd_release": f"{pd_release_us}u", "pd_again": f"{pd_again_us}u",
            "coupling": coupling_f} | start | loop.trim_bits(code)


def settled_error(first_f, second_f, target_f, lock_s, window_start_us, drift_limit_ff):
    """Capacitance of the last window less the target in fF, and the drift between the two windows in fF.

    The error is nan, which fails its row, when LOCK never rose or rose after the first window began, or when
    the two windows differ by more than drift_limit_ff."""
    for value in (first_f, second_f, target_f):
        if not math.isfinite(value) or not 1e-14 < value < 1e-12:
            raise ValueError(f"a capacitance of {value} F is no sense capacitance (is it in fF?)")
    drift_ff = (second_f - first_f) * 1e15
    locked = lock_s is not None and math.isfinite(lock_s) and lock_s * 1e6 < window_start_us
    error_ff = (second_f - target_f) * 1e15 if locked and abs(drift_ff) <= drift_limit_ff else math.nan
    return error_ff, drift_ff


def cycles_after(edge_s, start_us, period_us=1.0):
    """Whole clock periods from start_us until an edge at edge_s, counting a period that has begun."""
    if edge_s is None or not math.isfinite(edge_s):
        return math.nan
    elapsed = edge_s * 1e6 - start_us
    if elapsed < 0:
        raise ValueError(f"the edge at {edge_s * 1e6:.3f} us comes before the start at {start_us} us")
    return math.ceil(elapsed / period_us - 1e-9)


def corrected_control(control_v, measured, wanted):
    """The control voltage that moves the drive's mean square over VDDH squared from measured to wanted, on the
    PWM law's slope of 1 / 0.3 V."""
    for value in (control_v, measured, wanted):
        if not math.isfinite(value):
            raise ValueError(f"{value} is not a finite number")
    if not (0 <= measured <= 1 and 0 <= wanted <= 1):
        raise ValueError(f"drives of {measured} and {wanted} of VDDH squared are not both between 0 and 1")
    corrected = control_v + (wanted - measured) * loop.PWM_SPAN_V
    if not loop.PWM_FOOT_V <= corrected <= loop.PWM_FOOT_V + loop.PWM_SPAN_V:
        raise ValueError(f"a control voltage of {corrected:.4f} V is outside the PWM's range")
    return corrected
