"""Supply ramp with PD low: the power-on reset must clear the sequencer's gate netlist from any state.
The 64-cycle wait that follows is the RTL's, and the whole-circuit wake run shows it, so the run stops at 30 us."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import macro, ngspice  # noqa: E402

GATES = macro.GATES
RAMP_US = 10
RUN_US = 30
# The supply starts at 0.4 V, where the flip-flops already hold their start state, as after a brown-out.
# From 0 V their state bled away in the first nanoseconds, before the ramp could meet it.
START_V = 0.4


def flip_flops(text):
    """Instance names of the sequencer's flip-flops in its gate netlist."""
    found = re.findall(r"(?m)^(x\w+) .* sg13g2_dfrb\w*$", text)
    if not found:
        raise ngspice.SimulationError(f"{GATES} holds no flip-flop")
    return found


def deck(header, netlist, level):
    """Each slave latch (net5, which Q follows) starts at level, 0 V or the starting supply."""
    starts = " ".join(f"v(xsequencer.{name}.net5)={level}" for name in flip_flops(GATES.read_text()))
    return f"""* supply ramp from {START_V} V, slave latches starting at {level} V
.include {header}
.include {netlist}
.include {ngspice.standard_cells()}
.include {GATES}
.options method=gear reltol=1e-4
vcore vdd 0 pwl(0 {START_V} {RAMP_US}u {{vdd}})
vclock clock_source 0 pulse(0 {{vdd}} 0.5u 1n 1n 499n 1u)
rclock clock_source clock_in 1k
xclock_buffer clock clock_in vdd 0 sg13g2_buf_1
rpd pd 0 1k
vvalid valid_source 0 {{vdd}}
rvalid valid_source valid 1k
vwindow window_source 0 {{vdd}}
rwindow window_source window 1k
xpoweron vdd 0 poweron_reset taivar_poweron
xreset_gate sequencer_reset pd poweron_reset vdd 0 sg13g2_or2_1
xsequencer vdd 0 clock sequencer_reset valid window integrator_reset lock taivar_sequencer
xreset_load reset_load integrator_reset vdd 0 sg13g2_buf_1
xlock_load lock_load lock vdd 0 sg13g2_buf_1
.ic {starts}
.tran 5n {RUN_US}u uic
.control
save v(vdd) v(lock) v(integrator_reset)
run
meas tran lock_peak max v(lock) from={RAMP_US}u to={RUN_US}u
meas tran reset_low min v(integrator_reset) from={RAMP_US}u to={RUN_US}u
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    lock_peaks, reset_lows = [], []
    for level in (0.0, START_V):
        found = ngspice.run(deck(header, netlist, level), folder, f"powerup_{level:g}", ["lock_peak", "reset_low"])
        lock_peaks.append(found["lock_peak"] / vdd)
        reset_lows.append(found["reset_low"] / vdd)
    print(f"lock_peak_fraction = {max(lock_peaks):.4f}")
    print(f"reset_low_fraction = {min(reset_lows):.4f}")


if __name__ == "__main__":
    main()
