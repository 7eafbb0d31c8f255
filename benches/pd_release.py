"""Release from power-down with the sequencer's kit cells behind their header: the reset must outlast the rail's
rise, so the integrator stays in reset and LOCK low through the first cycles of the bias wait."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import macro, ngspice, sensor  # noqa: E402

PD_RELEASE_US = 2.0
STOP_US = 8.0

CONTROL = """save v(lock) v(vdd_pin) v(xdut.integrator_reset) v(xdut.logic_supply)
run
meas tran reset_low min v(xdut.integrator_reset) from={start}u to={stop}u
meas tran lock_peak max v(lock) from={release}u to={stop}u
meas tran rail_up when v(xdut.logic_supply)={rail} rise=last
let reset_fraction = reset_low / v(vdd_pin)[0]
let lock_fraction = lock_peak / v(vdd_pin)[0]
let rail_ns = 1e9 * (rail_up - {release}u)
echo "reset_low_fraction = $&reset_fraction"
echo "lock_peak_fraction = $&lock_fraction"
echo "rail_up_ns = $&rail_ns"
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters = macro.pins(sensor.tuning_voltage(320.0), sensor.NOMINAL_CODE, pd_release_us=PD_RELEASE_US)
    # The reset is read from 100 ns after PD release, when the rail is up.
    control = CONTROL.format(start=PD_RELEASE_US + 0.1, stop=STOP_US, release=PD_RELEASE_US, rail=0.9 * vdd)
    # With steps of 20 ns a kit flip-flop's latch flipped between clock edges at slow, with no edge to flip it,
    # and with steps of at most 2 ns it held, so this run steps at 2 ns.
    text = macro.deck("release from power-down, sequencer as kit cells", header, netlist, parameters, STOP_US,
                      control, sequencer=macro.GATES, maximum_step_ns=2)
    found = ngspice.run(text, folder, "pd_release", ["reset_low_fraction", "lock_peak_fraction", "rail_up_ns"],
                        clamp=True)
    for name in ("reset_low_fraction", "lock_peak_fraction", "rail_up_ns"):
        print(f"{name} = {found[name]:.4f}")


if __name__ == "__main__":
    main()
