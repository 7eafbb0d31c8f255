"""Whole circuit holding 320 fF, started at its settled state after the corner's trim."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import loop, ngspice, sensor  # noqa: E402
from taivar.varactor import Varactor  # noqa: E402

SETTLE_US = 20
WINDOW_US = 40
# Half a window later the cycle-averaged capacitance may move by this much and no more.
DRIFT_LIMIT_FF = 0.3


def deck(header, netlist, code, target_f, control_v, coupling_f):
    parameters = {"vtune_target": sensor.tuning_voltage(target_f * 1e15), "pd_start": 1, "pd_release": "1u", "coupling": coupling_f} | loop.trim_bits(code)
    end = SETTLE_US + 2 * WINDOW_US
    first, second = SETTLE_US, SETTLE_US + WINDOW_US
    cosim = (ROOT / "benches/sequencer_cosim.spice").read_text().replace("$ROOT/build/rtl/sequencer.vvp", str(ROOT / "build/rtl/sequencer_released.vvp"))
    return f"""* hold at {target_f * 1e15:.0f} fF, trim code {code}
.include {header}
.include {netlist}
.include {ngspice.standard_cells()}
.include {ROOT}/spice/taivar.spice
.include {ROOT}/spice/taivar_sensor.spice
{cosim}
.param {' '.join(f'{name}={value}' for name, value in parameters.items())}
.options method=gear reltol=1e-3
.include {ROOT}/benches/macro.spice
.ic v(xdut.integrator_out)={control_v} v(xdut.control)={control_v}
.tran 2n {end}u 0 20n
.control
save v(lock) v(vdd_pin) v(xdut.integrator_out) @nvar[c_total] i(vcore) i(vhigh)
run
let half = v(vdd_pin)[0] / 2
meas tran lock_s when v(lock)=$&half rise=1
meas tran c_first avg @nvar[c_total] from={first}u to={second}u
meas tran c_second avg @nvar[c_total] from={second}u to={end}u
meas tran v_first avg v(xdut.integrator_out) from={first}u to={second}u
meas tran v_second avg v(xdut.integrator_out) from={second}u to={end}u
meas tran core_a avg i(vcore) from={second}u to={end}u
meas tran high_a avg i(vhigh) from={second}u to={end}u
.endc
.end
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
    duty = varactor.duty(target, vddh, temp)
    control_v = loop.control_voltage(duty)
    figures = ngspice.run(deck(header, netlist, code, target, control_v, arguments.coupling_ff * 1e-15), folder, "hold",
                          ["c_first", "c_second", "v_first", "v_second", "core_a", "high_a"], optional=["lock_s"])

    drift_ff = (figures["c_second"] - figures["c_first"]) * 1e15
    error_ff = (figures["c_second"] - target) * 1e15
    print(f"code = {code}")
    print(f"start_control_v = {control_v:.4f}")
    print(f"drift_ff = {abs(drift_ff):.4f}")
    print(f"integrator_drift_mv = {abs(figures['v_second'] - figures['v_first']) * 1e3:.4f}")
    print(f"lock_us = {figures['lock_s'] * 1e6:.3f}" if "lock_s" in figures else "lock_us = nan")
    # A loop that is still moving or never locked has no settled error, so the row reads nan and fails.
    settled = abs(drift_ff) <= DRIFT_LIMIT_FF and "lock_s" in figures
    print(f"error_ff = {error_ff:.4f}" if settled else "error_ff = nan")
    print(f"power_uw = {-(figures['core_a'] * vdd + figures['high_a'] * vddh) * 1e6:.3f}")


if __name__ == "__main__":
    main()
