"""Trim code picked at 27 C and nominal supply, then the balance error at the corner's own conditions."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import sensor  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # The search replaces the header's .temp and .param vdd lines with 27 C and 1.2 V.
    code, trimmed = sensor.trim_search(folder, header, netlist)
    print(f"code = {code}")
    print(f"trim_worst_ff = {abs(sensor.worst_error(trimmed)):.3f}")

    # The unmodified header: the corner's own temperature and supply
    centres = [target + error for target, error in zip(sensor.TARGETS_FF, trimmed)]
    errors = sensor.balance_errors(folder, "corner", header, netlist, code, centres)[0]
    for target, error in zip(sensor.TARGETS_FF, errors):
        print(f"error_{target:.0f}_ff = {error:.3f}")


if __name__ == "__main__":
    main()
