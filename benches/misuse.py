"""Whole circuit under a bad input: VTUNE out of range, an open SENSE pin, or PD raised in the middle of a run."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import macro, ngspice, sensor  # noqa: E402

PD_RELEASE_US = 1.0
# The sequencer counts from 2 us, so LOCK could rise from 18 us on, and a run ends once that verdict has had
# 8 cycles to show. Above its range VTUNE takes the loop down more slowly, and its duty was still 7.5% at 26 us.
STOP_US = 26.0
STOP_LATE_US = {"vtune_high": 36.0}
# Duty and LOCK are read over the last cycles of the run.
TAIL_US = 4.0
SEQUENCER = ROOT / "build/rtl/sequencer_released.vvp"
# VTUNE below and above its range, and above the reference ramp's reach at CLK fall
TUNING_V = {"vtune_low": 0.15, "vtune_high": 0.35, "vtune_unreachable": 0.9}
# PD rises 200 ns after CLK rise, in the race. The loop starts at 50% duty and calls for more drive, so DRIVE
# is high there above 50%; drive_at_pd shows that it is.
PD_AGAIN_US = 10.7
PD_STOP_US = 14.0

LOOP = """save v(lock) v(vdd_pin) v(drive) v(vddh_pin)
run
let half = v(vdd_pin)[0] / 2
meas tran lock_peak max v(lock) from={release}u to={stop}u
meas tran drive_mean avg v(drive) from={tail}u to={stop}u
meas tran vddh_mean avg v(vddh_pin) from={tail}u to={stop}u
let lock_fraction = lock_peak / v(vdd_pin)[0]
let duty = drive_mean / vddh_mean
echo "lock_peak_fraction = $&lock_fraction"
echo "duty_end = $&duty"
"""

POWER_DOWN = """save v(drive) v(vddh_pin) v(vdd_pin) v(xdut.vbn) v(xdut.vbp) i(vcore) i(vhigh)
run
let tenth = v(vddh_pin)[0] / 10
meas tran drive_at_pd find v(drive) at={again}u
meas tran drive_after max v(drive) from={settled}u to={stop}u
meas tran drive_low_s when v(drive)=$&tenth fall=last
meas tran vbn_after max v(xdut.vbn) from={settled}u to={stop}u
meas tran vbp_after min v(xdut.vbp) from={settled}u to={stop}u
meas tran core_a avg i(vcore) from={settled}u to={stop}u
meas tran high_a avg i(vhigh) from={settled}u to={stop}u
let drive_low = (drive_low_s - {again}u) * 1e9
let bias_n = vbn_after * 1e3
let bias_p = (v(vdd_pin)[0] - vbp_after) * 1e3
let current = -(core_a + high_a) * 1e6
echo "drive_low_ns = $&drive_low"
echo "drive_after_v = $&drive_after"
echo "vbn_after_mv = $&bias_n"
echo "vdd_less_vbp_after_mv = $&bias_p"
echo "current_after_ua = $&current"
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", choices=[*TUNING_V, "sense_open", "pd_mid_run"])
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    case = arguments.case
    code = sensor.NOMINAL_CODE
    vtune = TUNING_V.get(case, sensor.tuning_voltage(320.0))

    if case == "pd_mid_run":
        stop = PD_STOP_US
        parameters = macro.pins(vtune, code, pd_release_us=PD_RELEASE_US, pd_again_us=PD_AGAIN_US)
        control = POWER_DOWN.format(again=PD_AGAIN_US, settled=PD_AGAIN_US + 1, stop=stop)
        wanted = ["drive_at_pd", "drive_low_ns", "drive_after_v", "vbn_after_mv", "vdd_less_vbp_after_mv", "current_after_ua"]
    else:
        stop = STOP_LATE_US.get(case, STOP_US)
        parameters = macro.pins(vtune, code, pd_release_us=PD_RELEASE_US)
        control = LOOP.format(release=PD_RELEASE_US, tail=stop - TAIL_US, stop=stop)
        wanted = ["lock_peak_fraction", "duty_end"]
    text = macro.deck(f"bad input {case}", header, netlist, parameters, stop, control, sequencer=SEQUENCER)
    if case == "sense_open":
        # The varactor hangs on a node of its own, so SENSE carries only the macro's own capacitance.
        text = ngspice.replace_once(text, "nvar drive sense 0 varactor_model\n",
                                    "nvar drive sense_unbonded 0 varactor_model\nrunbonded sense_unbonded 0 1g\n")
    figures = ngspice.run(text, folder, case, wanted, clamp=True)

    print(f"cpu_s_per_us = {figures['cpu_s'] / stop:.2f}")
    for name in wanted:
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    main()
