"""One race of the balance deck swept through the 280 fF balance at code 13, in steps of the fixed sense capacitor."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import ngspice, sensor, sweep  # noqa: E402

TARGET_FF = 280.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    tune_v = sensor.tuning_voltage(TARGET_FF)

    # COARSE PAIR
    # Two races SPREAD_FF either side of the target place the balance, as balance_errors does.
    jobs = [(TARGET_FF + offset - sensor.PAD_FF, tune_v) for offset in (-sensor.SPREAD_FF, sensor.SPREAD_FF)]
    coarse = sensor.race_differences(folder, "coarse", header, netlist, sensor.NOMINAL_CODE, jobs)
    pad_ff = coarse[0][1]
    balance_ff = sensor.balance_capacitance([(cmems + pad, change) for (cmems, _), (change, pad) in zip(jobs, coarse)])
    print(f"coarse_balance_ff = {balance_ff:.3f}")

    # SWEEP
    jobs = [(capacitance - pad_ff, tune_v) for capacitance in sweep.capacitances(balance_ff)]
    results = sensor.race_differences(folder, "sweep", header, netlist, sensor.NOMINAL_CODE, jobs)
    points = [(cmems + pad, change) for (cmems, _), (change, pad) in zip(jobs, results)]
    for capacitance, change in points:
        print(f"point_ff = {capacitance:.3f}")
        print(f"point_change_uv = {change * 1e6:.3f}")

    slope, _ = sweep.line(points)
    print(f"slope_uv_per_ff = {slope * 1e6:.3f}")
    if slope <= 0:
        print("The change per race falls with capacitance: the sweep has no deviation in fF.", file=sys.stderr)
        sys.exit(1)
    print(f"deviation_ff = {sweep.worst_deviation_ff(points):.4f}")
    print(f"flat_ff = {sweep.widest_flat_ff(points):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
