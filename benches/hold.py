"""Whole circuit holding 320 fF after the corner's trim, started at the settled state of the static equations."""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import loop, macro, ngspice, sensor  # noqa: E402
from taivar.varactor import Varactor  # noqa: E402

PD_RELEASE_US = 1.0
# The membrane is held at the target until the PWM's servo and the loop filter have settled around it,
# since with the membrane free from the start the servo's acquisition swung it by 15 fF.
MEMBRANE_RELEASE_US = 30
# The start still misses the settled state by the trim's balance error and the PWM's duty error, a few
# fF that the loop's slow pole of about 85 us takes away.
SETTLE_US = 140
WINDOW_US = 40
# Half a window later the cycle-averaged capacitance may move by this much and no more.
DRIFT_LIMIT_FF = 0.3
SEQUENCER = ROOT / "build/rtl/sequencer_released.vvp"
# Slow and cold, the PWM's powered-down nodes leak too little to fix the operating point with PD high, and
# one teraohm to ground from every node fixes them. On the hold and integrator nodes it draws about 0.25 pA.
OPTIONS = macro.OPTIONS + " rshunt=1e12"

CONTROL = """save v(lock) v(vdd_pin) v(xdut.integrator_out) @nvar[c_total] i(vcore) i(vhigh)
run
wrdata hold_trace.txt @nvar[c_total] v(xdut.integrator_out) v(lock)
let half = v(vdd_pin)[0] / 2
meas tran lock_s when v(lock)=$&half rise=1
meas tran c_first avg @nvar[c_total] from={first}u to={second}u
meas tran c_second avg @nvar[c_total] from={second}u to={stop}u
meas tran v_first avg v(xdut.integrator_out) from={first}u to={second}u
meas tran v_second avg v(xdut.integrator_out) from={second}u to={stop}u
meas tran core_a avg i(vcore) from={second}u to={stop}u
meas tran c_high max @nvar[c_total] from={second}u to={stop}u
meas tran c_low min @nvar[c_total] from={second}u to={stop}u
meas tran high_a avg i(vhigh) from={second}u to={stop}u
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--target-ff", type=float, default=320)
    parser.add_argument("--coupling-ff", type=float, default=0)
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vddh, temp = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VDDH", "TEMP"))
    target = arguments.target_ff * 1e-15

    code = sensor.trim_code(header, netlist, folder)
    varactor = Varactor.from_source()
    duty = varactor.duty(target, vddh, temp, sensor.sense_rms_v(arguments.target_ff))
    control_v = loop.control_voltage(duty)
    stop = SETTLE_US + 2 * WINDOW_US
    first, second = SETTLE_US, SETTLE_US + WINDOW_US
    parameters = macro.pins(sensor.tuning_voltage(arguments.target_ff), code, arguments.coupling_ff * 1e-15,
                            PD_RELEASE_US, start_position=varactor.position(target),
                            start_release_us=MEMBRANE_RELEASE_US)
    initial = (f".ic v(xdut.integrator_out)={control_v} v(xdut.control)={control_v} "
               f"v(xdut.integral)={sensor.VTH_V}")
    text = macro.deck(f"hold at {arguments.target_ff:.0f} fF, trim code {code}", header, netlist, parameters, stop,
                      CONTROL.format(first=first, second=second, stop=stop), initial, SEQUENCER, OPTIONS)
    figures = ngspice.run(text, folder, "hold", ["c_first", "c_second", "v_first", "v_second", "core_a", "high_a",
                                                 "c_high", "c_low"], optional=["lock_s"], clamp=True)

    error_ff, drift_ff = macro.settled_error(figures["c_first"], figures["c_second"], target, figures.get("lock_s"),
                                             first, DRIFT_LIMIT_FF)
    print(f"code = {code}")
    print(f"cpu_s_per_us = {figures['cpu_s'] / stop:.2f}")
    print(f"start_control_v = {control_v:.4f}")
    print(f"drift_ff = {abs(drift_ff):.4f}")
    print(f"ringing_ff = {(figures['c_high'] - figures['c_low']) * 1e15:.4f}")
    print(f"integrator_drift_mv = {abs(figures['v_second'] - figures['v_first']) * 1e3:.4f}")
    print(f"lock_us = {figures.get('lock_s', math.nan) * 1e6:.3f}")
    print(f"error_ff = {error_ff:.4f}")
    print(f"power_uw = {-(figures['core_a'] * vdd + figures['high_a'] * vddh) * 1e6:.3f}")


if __name__ == "__main__":
    main()
