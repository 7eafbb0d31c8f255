"""The datasheet's plots from the benches of one signoff run: python3 doc/plots.py RUN_FOLDER CORNER, where
RUN_FOLDER holds one folder a bench (build/signoff/taivar/spec after `signoff run signoff/taivar.toml`)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy  # noqa: E402

POINT = re.compile(r"^linearity_point = (\S+) V (\S+) fF$", re.M)


def linearity(run, corner, out):
    text = (run / "model" / corner / "command.log").read_text()
    points = [(float(v), float(c)) for v, c in POINT.findall(text)]
    if len(points) < 3:
        raise SystemExit(f"the model bench at {corner} printed {len(points)} linearity points")
    tuning, settled = numpy.array(points).T
    slope, intercept = numpy.polyfit(tuning, settled, 1)
    figure, axis = plot.subplots(figsize=(5, 3.4), dpi=110)
    axis.plot(tuning, slope * tuning + intercept, color="0.6", label=f"straight line, {slope / 1000:.3f} fF per mV")
    axis.plot(tuning, settled, "o", color="C0", label="settled (model)")
    axis.set_xlabel("VTUNE, V")
    axis.set_ylabel("settled capacitance, fF")
    axis.set_title(f"Settled capacitance against VTUNE, model at {corner}")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "linearity.png")


def step(run, corner, out):
    model = numpy.loadtxt(run / "model" / corner / "model_step.txt", skiprows=1)
    trace = numpy.loadtxt(run / "hold" / corner / "hold_trace.txt")
    time_us, capacitance_ff = trace[:, 0] * 1e6, trace[:, 1] * 1e15
    # One value a clock period, the mean over it
    periods = numpy.arange(0, int(time_us[-1]))
    means = [capacitance_ff[(time_us >= p) & (time_us < p + 1)].mean() for p in periods]
    figure, (left, right) = plot.subplots(1, 2, figsize=(8, 3.2), dpi=110)
    left.plot(model[:, 0], model[:, 1], color="C0")
    left.axhspan(355 - 4, 355 + 4, color="0.85", label="within 4 fF of 355 fF")
    left.set_xlim(0, 500)
    left.legend(fontsize=8, loc="lower right")
    left.set_xlabel("time after the target step, us")
    left.set_ylabel("sense capacitance, fF")
    left.set_title(f"280 to 355 fF step, model at {corner}", fontsize=9)
    right.plot(periods + 0.5, means, color="C1")
    right.set_xlabel("time, us")
    right.set_title(f"hold at 320 fF, transistors at {corner}", fontsize=9)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "step.png")


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, corner = Path(arguments[0]), arguments[1]
    out = Path(__file__).resolve().parent
    linearity(run, corner, out)
    step(run, corner, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
