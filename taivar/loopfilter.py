"""Duty-cycle figures of the PWM bench, read from the waveforms that the deck writes with wrdata."""

import math
import os
import sys
from pathlib import Path

PERIOD = 1e-6
LAW_START = 0.1
LAW_SPAN = 0.3
NEAR_HALF = 0.015
HOLD_PERIODS = 20


class MeasurementError(ValueError):
    pass


def read_columns(path, names):
    """The wrdata file as {name: [values]} plus 'time', one (time, value) pair of columns a vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number} is not numeric") from None
        if len(values) != 2 * len(names):
            raise MeasurementError(f"{path}:{number} has {len(values)} columns, not {2 * len(names)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds no waveform")
    columns = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names):
        columns[name] = [row[2 * index + 1] for row in rows]
    if any(later <= earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise MeasurementError(f"{path} has time that does not increase")
    return columns


def crossings(time, signal, threshold):
    """Times at which signal crosses threshold, with +1 for a rise and -1 for a fall."""
    found = []
    for index in range(1, len(time)):
        before = signal[index - 1] - threshold
        after = signal[index] - threshold
        if (before < 0) != (after < 0):
            share = before / (before - after)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            found.append((moment, 1 if after >= 0 else -1))
    return found


def steps(time, drive, tolerance=1e-4, least=1.5 * PERIOD):
    """(start, end) of every level of the stepped drive source that lasts at least least seconds."""
    levels = []
    start = time[0]
    level = drive[0]
    for moment, value in zip(time, drive):
        if abs(value - level) > tolerance:
            levels.append((start, previous))
            start = moment
            level = value
        previous = moment
    levels.append((start, time[-1]))
    return [(begin, end) for begin, end in levels if end - begin >= least]


def high_time(edges, begin, end, high_at_begin):
    """Seconds of high level between begin and end, from the edges and the level at begin."""
    total = 0.0
    level = high_at_begin
    moment = begin
    for edge, direction in edges:
        if edge <= begin:
            continue
        if edge >= end:
            break
        if level:
            total += edge - moment
        level = direction > 0
        moment = edge
    if level:
        total += end - moment
    return total


def level_at(time, signal, moment, threshold):
    for index in range(1, len(time)):
        if time[index] >= moment:
            return signal[index] > threshold
    raise MeasurementError(f"no sample at {moment:g} s")


def mean_between(time, signal, begin, end):
    """Time-weighted mean of signal between begin and end."""
    area = 0.0
    for index in range(1, len(time)):
        left = max(time[index - 1], begin)
        right = min(time[index], end)
        if right > left:
            area += 0.5 * (signal[index - 1] + signal[index]) * (right - left)
    return area / (end - begin)


def duty_between(time, pwm, edges, begin, end, threshold):
    return high_time(edges, begin, end, level_at(time, pwm, begin, threshold)) / (end - begin)


def half_spread(time, pwm, control, edges, threshold, hold, period=PERIOD, count=HOLD_PERIODS):
    """Largest less smallest duty over the last count periods of the hold level, which must sit at 50%."""
    begin, end = hold
    if end - begin < (count + 0.5) * period:
        raise MeasurementError(f"the last level lasts {(end - begin) / period:.1f} periods, not {count} and more")
    start = end - count * period
    level = mean_between(time, control, start, end)
    if abs(level - (LAW_START + 0.5 * LAW_SPAN)) > NEAR_HALF:
        raise MeasurementError(f"the held control voltage {level:.4f} V is not at the 50% point")
    duties = [duty_between(time, pwm, edges, start + index * period, start + (index + 1) * period, threshold)
              for index in range(count)]
    return max(duties) - min(duties)


def pwm_figures(columns, period=PERIOD):
    """Worst duty error against (V - 0.1)/0.3, the excess duty jump near 50%, the narrowest pulse, and the
    spread of the duties of the last 20 periods, over which the control is held at the 50% point.

    Each level of the drive source is read over its last period, with V the mean control voltage there.
    """
    time = columns["time"]
    pwm = columns["pwm"]
    high = sorted(pwm)[int(0.99 * (len(pwm) - 1))]
    if high <= 0:
        raise MeasurementError("the PWM output never rises")
    threshold = 0.5 * high
    edges = crossings(time, pwm, threshold)
    points = []
    pulses = []
    levels = steps(time, columns["drive"])
    if not levels:
        raise MeasurementError("no level of the control was found")
    for begin, end in levels:
        window_start = end - period
        if window_start < begin:
            continue
        duty = duty_between(time, pwm, edges, window_start, end, threshold)
        control = mean_between(time, columns["control"], window_start, end)
        law = min(1.0, max(0.0, (control - LAW_START) / LAW_SPAN))
        points.append((control, duty, law))
        inside = [moment for moment, _ in edges if window_start <= moment <= end]
        pulses += [later - earlier for earlier, later in zip(inside, inside[1:])]
    if len(points) < 3:
        raise MeasurementError(f"only {len(points)} control levels were found")
    points.sort()
    error = max(abs(duty - law) for _, duty, law in points)
    half = LAW_START + 0.5 * LAW_SPAN
    near = [point for point in points if abs(point[0] - half) <= NEAR_HALF]
    if len(near) < 2:
        raise MeasurementError("fewer than two control levels lie near the 50% point")
    gap = max(abs((after[1] - before[1]) - (after[2] - before[2])) for before, after in zip(near, near[1:]))
    if not pulses:
        raise MeasurementError("no complete pulse was found")
    spread = half_spread(time, pwm, columns["control"], edges, threshold, levels[-1], period)
    return {
        "duty_error_pct": 100 * error,
        "duty_gap_pct": 100 * gap,
        "least_pulse_ns": 1e9 * min(pulses),
        "half_spread_pct": 100 * spread,
        "levels": len(points),
    }


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "pwm":
        print("usage: python3 -m taivar.loopfilter pwm FILE", file=sys.stderr)
        return 2
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments[1]
    try:
        figures = pwm_figures(read_columns(path, ["pwm", "control", "drive"]))
    except MeasurementError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
