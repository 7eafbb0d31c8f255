import pytest

from taivar.loopfilter import MeasurementError, pwm_figures, read_columns

PERIOD = 1e-6
STEP = 1e-9


def law(control):
    return (control - 0.1) / 0.3


STEADY = [0.5] * 22


def record(levels, duty_of=law, periods=2, hold=STEADY, hold_level=0.25):
    """A PWM that makes duty_of(V) at each control level V, then the duties of hold, one a period, with
    the control at hold_level: high from CLK fall for D below 50%, otherwise high but for a gap from
    CLK fall. Samples every nanosecond."""
    cycles = [(level, duty_of(level)) for level in levels for _ in range(periods)]
    cycles += [(hold_level, duty) for duty in hold]
    time, pwm, control, drive = [], [], [], []
    moment = 0.0
    for level, duty in cycles:
        for sample in range(int(round(PERIOD / STEP))):
            phase = sample * STEP
            if duty < 0.5:
                on = 0.5 * PERIOD <= phase < 0.5 * PERIOD + duty * PERIOD
            else:
                on = not (0.5 * PERIOD <= phase < 0.5 * PERIOD + (1 - duty) * PERIOD)
            time.append(moment)
            pwm.append(1.2 if on else 0.0)
            control.append(level)
            drive.append(level)
            moment += STEP
    return {"time": time, "pwm": pwm, "control": control, "drive": drive}


SWEEP = [0.115, 0.16, 0.2, 0.245, 0.249, 0.251, 0.255, 0.3, 0.34, 0.385]


def test_exact_law_has_no_error():
    figures = pwm_figures(record(SWEEP))
    assert figures["duty_error_pct"] < 0.2
    assert figures["duty_gap_pct"] < 0.2
    # the hold is read as a level too
    assert figures["levels"] == len(SWEEP) + 1


def test_least_pulse_is_the_narrower_end():
    figures = pwm_figures(record(SWEEP))
    assert figures["least_pulse_ns"] == pytest.approx(1000 * law(0.115), abs=2)


def test_least_pulse_counts_low_gaps():
    figures = pwm_figures(record([0.2, 0.245, 0.249, 0.251, 0.255, 0.394]))
    assert figures["least_pulse_ns"] == pytest.approx(1000 * (1 - law(0.394)), abs=2)


def test_duty_of_half_the_law_is_caught():
    figures = pwm_figures(record(SWEEP, duty_of=lambda level: 0.5 * law(level)))
    assert figures["duty_error_pct"] == pytest.approx(100 * 0.5 * law(0.385), abs=0.3)


def test_inverted_duty_is_caught():
    figures = pwm_figures(record(SWEEP, duty_of=lambda level: 1 - law(level)))
    assert figures["duty_error_pct"] > 80


def test_offset_of_two_percent_is_read():
    figures = pwm_figures(record(SWEEP, duty_of=lambda level: law(level) + 0.02))
    assert figures["duty_error_pct"] == pytest.approx(2.0, abs=0.2)


@pytest.mark.parametrize("jump", [0.03, -0.03])
def test_jump_through_half_is_caught_either_way(jump):
    def duty_of(level):
        return law(level) + (jump if level > 0.25 else 0.0)
    figures = pwm_figures(record(SWEEP, duty_of=duty_of))
    assert figures["duty_gap_pct"] == pytest.approx(3.0, abs=0.3)


@pytest.mark.parametrize("where", [0.16, 0.34])
def test_worst_error_is_found_in_either_order(where):
    def duty_of(level):
        return law(level) + (0.05 if level == where else 0.01)
    forward = pwm_figures(record(SWEEP, duty_of=duty_of))
    backward = pwm_figures(record(list(reversed(SWEEP)), duty_of=duty_of))
    assert forward["duty_error_pct"] == pytest.approx(5.0, abs=0.2)
    assert backward["duty_error_pct"] == pytest.approx(5.0, abs=0.2)


def test_steady_hold_has_no_spread():
    assert pwm_figures(record(SWEEP))["half_spread_pct"] < 0.2


def test_flip_of_mode_is_caught():
    figures = pwm_figures(record(SWEEP, hold=[0.3, 0.7] * 11))
    assert figures["half_spread_pct"] == pytest.approx(40.0, abs=0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_is_largest_less_smallest_in_either_order(order):
    hold = [0.5] * 22
    hold[5] = 0.53
    hold[17] = 0.48
    figures = pwm_figures(record(SWEEP, hold=hold[::order]))
    assert figures["half_spread_pct"] == pytest.approx(5.0, abs=0.3)


def test_spread_reads_the_last_twenty_periods():
    hold = [0.5] * 22
    hold[0] = 0.7
    assert pwm_figures(record(SWEEP, hold=hold))["half_spread_pct"] < 0.2


def test_missing_hold_fails():
    with pytest.raises(MeasurementError):
        pwm_figures(record(SWEEP, hold=[]))


def test_short_hold_fails():
    with pytest.raises(MeasurementError):
        pwm_figures(record(SWEEP, hold=[0.5] * 12))


def test_hold_away_from_half_fails():
    with pytest.raises(MeasurementError):
        pwm_figures(record(SWEEP, hold=[law(0.3)] * 22, hold_level=0.3))


def test_flat_output_fails():
    flat = record(SWEEP)
    flat["pwm"] = [0.0] * len(flat["pwm"])
    with pytest.raises(MeasurementError):
        pwm_figures(flat)


def test_too_few_levels_fail():
    with pytest.raises(MeasurementError):
        pwm_figures(record([0.2, 0.3]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "pwm.txt", ["pwm", "control", "drive"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pwm.txt"
    path.write_text("0 1.2 0 0.2 0 0.2\n1e-9 1.2 1e-9 oops 1e-9 0.2\n")
    with pytest.raises(MeasurementError):
        read_columns(path, ["pwm", "control", "drive"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "pwm.txt"
    path.write_text("0 1.2 0 0.2 0 0.2\n1e-9 1.2 1e-9 0.2\n")
    with pytest.raises(MeasurementError):
        read_columns(path, ["pwm", "control", "drive"])


def test_file_is_read_in_wrdata_order(tmp_path):
    path = tmp_path / "pwm.txt"
    path.write_text("0 1.2 0 0.21 0 0.22\n1e-9 0.0 1e-9 0.23 1e-9 0.24\n")
    columns = read_columns(path, ["pwm", "control", "drive"])
    assert columns["time"] == [0.0, 1e-9]
    assert columns["pwm"] == [1.2, 0.0]
    assert columns["control"] == [0.21, 0.23]
    assert columns["drive"] == [0.22, 0.24]
