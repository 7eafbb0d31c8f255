"""Settled capacitance noise at the corner, an estimate from .noise of one ramp and one comparator, integrated over
the loop's noise bandwidth that the loop model gives from block runs at the same corner."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import characterise, model, ngspice, sensor  # noqa: E402

FIGURES = ["comparator_noise_uv", "ramp_noise_pa", "comparator_part_ff", "ramp_part_ff", "c_rms_ff"]


def noise_deck(header, netlist, bandwidth_hz):
    """The .noise deck with the loop's noise bandwidth in place of BANDWIDTH_HZ in its noise run and its sum."""
    text = (ROOT / "benches/noise.sp").read_text()
    if text.count("BANDWIDTH_HZ") != 3:
        raise ValueError("benches/noise.sp does not hold BANDWIDTH_HZ in its comment, its noise run and its sum")
    if not (bandwidth_hz > 0 and bandwidth_hz < 1e6):
        raise ValueError(f"a noise bandwidth of {bandwidth_hz} Hz is not inside the clock's")
    text = text.replace("BANDWIDTH_HZ", f"{bandwidth_hz:.0f}")
    return characterise.deck("capacitance noise", text, header, netlist)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vddh, temp = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VDDH", "TEMP"))

    # The widest bandwidth over the targets, at the highest plant gain
    parameters, _ = characterise.characterise(folder, header, netlist, vdd, vddh, temp)
    loop = model.Loop(parameters)
    bandwidths = {target: model.noise_bandwidth_hz(loop, target) for target in sensor.TARGETS_FF}
    for target, bandwidth in bandwidths.items():
        print(f"bandwidth_{target:.0f}_khz = {bandwidth / 1e3:.3f}")
    bandwidth = max(bandwidths.values())

    figures = ngspice.run(noise_deck(header, netlist, bandwidth), folder, "noise", FIGURES)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, characterise.ParameterError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
