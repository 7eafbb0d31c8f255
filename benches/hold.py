"""Whole circuit holding a target after the corner's trim, started from the loop model's settled state at the
corner and trim code, with the control voltage moved to give the model's drive on the corner's own PWM and driver
as a short run with the membrane pinned measures it, and compared with the model once settled."""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import macro, model, ngspice, sensor  # noqa: E402
from taivar.varactor import Varactor  # noqa: E402

PD_RELEASE_US = 1.0
# The membrane is held at its start until the PWM's servo has acquired, 10 to 13 cycles after PD release.
MEMBRANE_RELEASE_US = 16
# The start run reads the drive and the sense electrode over its last cycles, with the membrane still pinned.
START_READ_US = 3
# The run starts where the loop settles, so only what the start run could not measure is left to settle.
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


START = """save v(drive) v(vddh_pin) v(sense)
run
let square = v(drive) * v(drive)
let sense_square = v(sense) * v(sense)
meas tran drive_mean_square avg square from={begin}u to={end}u
meas tran high_mean avg v(vddh_pin) from={begin}u to={end}u
meas tran sense_mean_square avg sense_square from={begin}u to={end}u
let drive_fraction = drive_mean_square / (high_mean * high_mean)
let sense_rms = sqrt(sense_mean_square)
echo "start_drive_square = $&drive_fraction"
echo "start_sense_rms = $&sense_rms"
"""


def start_control(folder, header, netlist, target_ff, start_ff, guess_v, vddh, temp, varactor, code):
    """The drive that holds the membrane at start_ff, the control voltage that gives it, what the guess gave, and
    the sense electrode's rms voltage, from a run of the whole circuit with VTUNE at the target's, the membrane
    pinned at start_ff and the integrator at guess_v.

    The model's PWM comes from a run of the PWM alone, whose drive the whole circuit need not repeat exactly, so
    the guess is run once and moved along the law's slope."""
    start = start_ff * 1e-15
    parameters = macro.pins(sensor.tuning_voltage(target_ff), code, 0.0, PD_RELEASE_US,
                            start_position=varactor.position(start), start_release_us=1e6)
    end = MEMBRANE_RELEASE_US
    text = macro.deck(f"hold start at {target_ff:.0f} fF, trim code {code}", header, netlist, parameters, end,
                      START.format(begin=end - START_READ_US, end=end), initial(guess_v), SEQUENCER, OPTIONS)
    figures = ngspice.run(text, folder, "hold_start", ["start_drive_square", "start_sense_rms"], clamp=True)
    sense_v = figures["start_sense_rms"]
    duty = varactor.duty(start, vddh, temp, sense_v)
    control_v = macro.corrected_control(guess_v, figures["start_drive_square"], duty)
    return duty, control_v, figures["start_drive_square"], sense_v, figures["cpu_s"]


def initial(control_v):
    return (f".ic v(xdut.integrator_out)={control_v} v(xdut.control)={control_v} "
            f"v(xdut.integral)={sensor.VTH_V}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--target-ff", type=float, default=320)
    parser.add_argument("--coupling-ff", type=float, default=0)
    parser.add_argument("--start-only", action="store_true", help="make the start run alone, for a start check")
    parser.add_argument("--trace", action="store_true", help="also write the drive and the hold node")
    parser.add_argument("--code", type=int, help="trim code; the corner's trim search when not given")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vddh, temp = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VDDH", "TEMP"))
    target = arguments.target_ff * 1e-15

    code = sensor.trim_code(header, netlist, folder) if arguments.code is None else arguments.code
    settled, model_cpu_s = model.settled_at_corner(folder, header, netlist, vdd, vddh, temp, arguments.target_ff, code)
    model_ff = settled["capacitance_ff"]
    varactor = Varactor.from_source()
    guess_v = settled["integrator_v"]
    duty, control_v, guess_square, sense_v, start_cpu_s = start_control(
        folder, header, netlist, arguments.target_ff, model_ff, guess_v, vddh, temp, varactor, code)
    stop = SETTLE_US + 2 * WINDOW_US
    first, second = SETTLE_US, SETTLE_US + WINDOW_US
    parameters = macro.pins(sensor.tuning_voltage(arguments.target_ff), code, arguments.coupling_ff * 1e-15,
                            PD_RELEASE_US, start_position=varactor.position(model_ff * 1e-15),
                            start_release_us=MEMBRANE_RELEASE_US)
    print(f"code = {code}")
    print(f"model_ff = {model_ff:.3f}")
    print(f"model_cpu_s = {model_cpu_s:.1f}")
    print(f"drive_duty = {duty:.4f}")
    print(f"guess_control_v = {guess_v:.4f}")
    print(f"guess_drive_square = {guess_square:.4f}")
    print(f"start_control_v = {control_v:.4f}")
    print(f"sense_rms_v = {sense_v:.4f}")
    print(f"start_cpu_s = {start_cpu_s:.1f}")
    if arguments.start_only:
        return

    saved = TRACED if arguments.trace else ""
    text = macro.deck(f"hold at {arguments.target_ff:.0f} fF, trim code {code}", header, netlist, parameters, stop,
                      CONTROL.format(first=first, second=second, stop=stop, saved=saved), initial(control_v), SEQUENCER,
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
    # Like the error, the difference from the model is nan unless the run settled.
    print(f"model_delta_ff = {error_ff + arguments.target_ff - model_ff:.4f}")
    print(f"power_uw = {-(figures['core_a'] * vdd + figures['high_a'] * vddh) * 1e6:.3f}")


if __name__ == "__main__":
    main()
