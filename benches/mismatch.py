"""Untrimmed balance error at code 13 on one mismatch sample."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import sensor  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for error in sensor.balance_errors(folder, "mismatch", header, netlist, sensor.NOMINAL_CODE)[0]:
        print(f"error_ff = {error:.3f}")


if __name__ == "__main__":
    main()
