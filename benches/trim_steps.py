"""Reference capacitance of the drawn sensor at each trim code, from its extracted netlist, and the code steps."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import trim_steps  # noqa: E402


def main():
    scale = trim_steps.cmim_scale(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    network = trim_steps.read_network(os.environ["SIGNOFF_NETLIST"], cmim_scale=scale)
    values = trim_steps.code_capacitances_ff(network)
    for code, value in enumerate(values):
        print(f"code {code:2d}: {value:.2f} fF")
    (low, low_code), (high, high_code) = trim_steps.step_extremes(values)
    print(f"smallest step into code {low_code}, largest into code {high_code}")
    print(f"trim_step_min_ff = {low:.3f}")
    print(f"trim_step_max_ff = {high:.3f}")
    print(f"trim_span_ff = {values[-1] - values[0]:.3f}")
    print(f"trim_reference_13_ff = {values[13]:.3f}")


if __name__ == "__main__":
    main()
