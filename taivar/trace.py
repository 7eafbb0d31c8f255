"""Cycle-by-cycle figures of a traced hold run: the drive's duty and the hold node in each clock period."""

import sys

from taivar.loopfilter import MeasurementError, crossings, high_time, level_at, mean_between, read_columns

PERIOD = 1e-6
# The hold node is read in the low half, after the race's pump pulses and before its short at the next race.
HOLD_PHASE = 0.75


def cycles(columns, start, period=PERIOD):
    """(cycle start, duty of DRIVE, hold node, sense capacitance) for each whole period from start on."""
    time = columns["time"]
    if not time[0] <= start < time[-1] - period:
        raise MeasurementError(f"the trace from {time[0]:g} to {time[-1]:g} s holds no period after {start:g} s")
    above = [drive - high / 2 for drive, high in zip(columns["drive"], columns["high"])]
    edges = crossings(time, above, 0.0)
    rows = []
    begin = start
    while begin + period <= time[-1]:
        high = level_at(time, above, begin, 0.0)
        duty = high_time(edges, begin, begin + period, high) / period
        hold = level_value(time, columns["hold"], begin + HOLD_PHASE * period)
        capacitance = mean_between(time, columns["capacitance"], begin, begin + period)
        rows.append((begin, duty, hold, capacitance))
        begin += period
    return rows


def level_value(time, signal, moment):
    """signal at moment, by a straight line between the samples around it."""
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return signal[index - 1] + share * (signal[index] - signal[index - 1])
    raise MeasurementError(f"no sample at {moment:g} s")


def main(arguments):
    path, start = arguments[0], float(arguments[1])
    columns = read_columns(path, ["capacitance", "integrator", "lock", "drive", "high", "hold", "control"])
    print("cycle_us duty hold_v capacitance_ff")
    for begin, duty, hold, capacitance in cycles(columns, start):
        print(f"{begin * 1e6:.1f} {duty:.5f} {hold:.5f} {capacitance * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
