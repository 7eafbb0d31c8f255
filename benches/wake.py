"""Whole circuit from power-down through lock at a 320 fF target, with the sequencer RTL through d_cosim."""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import macro, ngspice, sensor  # noqa: E402

TARGET_FF = 320.0
PD_RELEASE_US = 2.0
# The integrator is let go at 66 us with the membrane near 301 fF, at the duty of the common mode, and the
# loop's slow pole of about 70 us settles the windows by here; at 270 us they still moved by 0.19 fF.
STOP_US = 300.0
WINDOW_US = 10.0
# Between the last two windows the cycle-averaged capacitance may move by this much and no more,
# 0.015 fF per us.
DRIFT_LIMIT_FF = 0.15

CONTROL = """save v(lock) v(vdd_pin) v(xdut.integrator_reset) v(xdut.integrator_out) v(xdut.control) @nvar[c_total] i(vcore) i(vhigh)
run
wrdata wake_trace.txt @nvar[c_total] v(xdut.integrator_out) v(xdut.control) v(lock)
let half = v(vdd_pin)[0] / 2
meas tran release_s when v(xdut.integrator_reset)=$&half fall=1 from={release}u
meas tran lock_s when v(lock)=$&half rise=1
meas tran c_first avg @nvar[c_total] from={first}u to={second}u
meas tran c_second avg @nvar[c_total] from={second}u to={stop}u
meas tran core_a avg i(vcore) from={second}u to={stop}u
meas tran high_a avg i(vhigh) from={second}u to={stop}u
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-us", type=float, default=STOP_US)
    parser.add_argument("--code", type=int, help="trim code; the corner's trim search when not given")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vddh = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VDDH"))

    code = sensor.trim_code(header, netlist, folder) if arguments.code is None else arguments.code
    stop = arguments.stop_us
    first, second = stop - 2 * WINDOW_US, stop - WINDOW_US
    parameters = macro.pins(sensor.tuning_voltage(TARGET_FF), code, pd_release_us=PD_RELEASE_US)
    # Power-down clamps the integrator reset low, so it falls once after the 100 ns dip of PD.
    control = CONTROL.format(first=first, second=second, stop=stop, release=PD_RELEASE_US)
    text = macro.deck(f"wake-up at {TARGET_FF:.0f} fF, trim code {code}", header, netlist, parameters, stop, control)
    figures = ngspice.run(text, folder, "wake", ["c_first", "c_second", "core_a", "high_a"],
                          optional=["release_s", "lock_s"], clamp=True)

    error_ff, drift_ff = macro.settled_error(figures["c_first"], figures["c_second"], TARGET_FF * 1e-15,
                                             figures.get("lock_s"), first, DRIFT_LIMIT_FF)
    print(f"code = {code}")
    print(f"cpu_s_per_us = {figures['cpu_s'] / stop:.2f}")
    print(f"time_reversals = {figures['reversals']}")
    print(f"release_cycles = {macro.cycles_after(figures.get('release_s'), PD_RELEASE_US)}")
    print(f"lock_us = {figures.get('lock_s', math.nan) * 1e6 - PD_RELEASE_US:.3f}")
    print(f"drift_ff = {abs(drift_ff):.4f}")
    print(f"error_ff = {error_ff:.4f}")
    print(f"power_uw = {-(figures['core_a'] * vdd + figures['high_a'] * vddh) * 1e6:.3f}")


if __name__ == "__main__":
    main()
