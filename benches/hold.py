"""Whole circuit holding a target after the corner's trim, started at the control voltage that gives the
target's drive on the corner's own PWM and driver."""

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
# The membrane is held at the target until the PWM's servo has acquired, as in the drive map.
MEMBRANE_RELEASE_US = macro.DRIVE_ACQUIRE_US
# From the measured start only the trim's balance error is left, which the loop's slow pole takes away.
SETTLE_US = 45
WINDOW_US = 20
# Half a window later the cycle-averaged capacitance may move by this much and no more, 0.015 fF per us.
DRIFT_LIMIT_FF = 0.15
SEQUENCER = ROOT / "build/rtl/sequencer_released.vvp"
# Slow and cold, the PWM's powered-down nodes leak too little to fix the operating point with PD high, and
# one teraohm to ground from every node fixes them. On the hold and integrator nodes it draws about 0.25 pA.
OPTIONS = macro.OPTIONS + " rshunt=1e12"

CONTROL = """save v(lock) v(vdd_pin) v(xdut.integrator_out) @nvar[c_total] i(vcore) i(vhigh) {saved}
run
wrdata hold_trace.txt @nvar[c_total] v(xdut.integrator_out) v(lock) {saved}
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
# Nodes that a traced run also writes, for reading the duty and the hold node cycle by cycle
TRACED = "v(drive) v(vddh_pin) v(xdut.proportional) v(xdut.control)"


def start_control(folder, header, netlist, target_ff, vddh, temp, varactor, code):
    """The drive the target needs, and the control voltage that gives it on the corner's own sensor, PWM and
    driver, with the three levels and drives of the map and the sense electrode's rms voltage."""
    target = target_ff * 1e-15
    guess = varactor.duty(target, vddh, temp, sensor.sense_rms_v(target_ff))
    levels = macro.drive_levels(loop.control_voltage(guess))
    deck, _ = macro.drive_deck(f"{target_ff:.0f} fF", header, netlist, varactor.position(target), levels,
                               sensor.tuning_voltage(target_ff), code, OPTIONS)
    names = [f"{kind}{index}" for index in range(len(levels)) for kind in ("drive_square", "sense_rms")]
    figures = ngspice.run(deck, folder, "drive_map", names, clamp=True)
    squares = [figures[f"drive_square{index}"] for index in range(len(levels))]
    sense_v = sum(figures[f"sense_rms{index}"] for index in range(len(levels))) / len(levels)
    duty = varactor.duty(target, vddh, temp, sense_v)
    return duty, macro.control_for(levels, squares, duty), levels, squares, sense_v, figures["cpu_s"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--target-ff", type=float, default=320)
    parser.add_argument("--coupling-ff", type=float, default=0)
    parser.add_argument("--stop-us", type=float, help="end the run here and judge nothing, for a start check")
    parser.add_argument("--trace", action="store_true", help="also write the drive and the hold node")
    parser.add_argument("--code", type=int, help="trim code; the corner's trim search when not given")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vddh, temp = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VDDH", "TEMP"))
    target = arguments.target_ff * 1e-15

    code = sensor.trim_code(header, netlist, folder) if arguments.code is None else arguments.code
    varactor = Varactor.from_source()
    duty, control_v, levels, squares, sense_v, map_cpu_s = start_control(folder, header, netlist, arguments.target_ff,
                                                                         vddh, temp, varactor, code)
    stop = SETTLE_US + 2 * WINDOW_US
    first, second = SETTLE_US, SETTLE_US + WINDOW_US
    parameters = macro.pins(sensor.tuning_voltage(arguments.target_ff), code, arguments.coupling_ff * 1e-15,
                            PD_RELEASE_US, start_position=varactor.position(target),
                            start_release_us=MEMBRANE_RELEASE_US)
    initial = (f".ic v(xdut.integrator_out)={control_v} v(xdut.control)={control_v} "
               f"v(xdut.integral)={sensor.VTH_V}")
    print(f"code = {code}")
    print(f"drive_duty = {duty:.4f}")
    print(f"law_control_v = {loop.control_voltage(duty):.4f}")
    print(f"start_control_v = {control_v:.4f}")
    print(f"sense_rms_v = {sense_v:.4f}")
    print(f"drive_map_cpu_s = {map_cpu_s:.1f}")
    for level, square in zip(levels, squares):
        print(f"* drive map: {level:.4f} V gives {square:.4f} of VDDH squared")
    if arguments.stop_us:
        control = "save v(lock)\nrun\nmeas tran lock_end find v(lock) at={stop}u\n".format(stop=arguments.stop_us)
        text = macro.deck(f"hold start at {arguments.target_ff:.0f} fF, trim code {code}", header, netlist,
                          parameters, arguments.stop_us, control, initial, SEQUENCER, OPTIONS)
        figures = ngspice.run(text, folder, "hold_start", ["lock_end"], clamp=True)
        print(f"started_us = {arguments.stop_us:g}")
        print(f"start_cpu_s = {figures['cpu_s']:.1f}")
        return

    saved = TRACED if arguments.trace else ""
    text = macro.deck(f"hold at {arguments.target_ff:.0f} fF, trim code {code}", header, netlist, parameters, stop,
                      CONTROL.format(first=first, second=second, stop=stop, saved=saved), initial, SEQUENCER,
                      OPTIONS)
    figures = ngspice.run(text, folder, "hold", ["c_first", "c_second", "v_first", "v_second", "core_a", "high_a",
                                                 "c_high", "c_low"], optional=["lock_s"], clamp=True)

    error_ff, drift_ff = macro.settled_error(figures["c_first"], figures["c_second"], target, figures.get("lock_s"),
                                             first, DRIFT_LIMIT_FF)
    print(f"cpu_s_per_us = {figures['cpu_s'] / stop:.2f}")
    print(f"drift_ff = {abs(drift_ff):.4f}")
    print(f"ringing_ff = {(figures['c_high'] - figures['c_low']) * 1e15:.4f}")
    print(f"integrator_drift_mv = {abs(figures['v_second'] - figures['v_first']) * 1e3:.4f}")
    print(f"lock_us = {figures.get('lock_s', math.nan) * 1e6:.3f}")
    print(f"error_ff = {error_ff:.4f}")
    print(f"power_uw = {-(figures['core_a'] * vdd + figures['high_a'] * vddh) * 1e6:.3f}")


if __name__ == "__main__":
    main()
