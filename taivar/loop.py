"""Static laws of the loop: the PWM map and the trim code's pins."""

CLOCK_HZ = 1e6
PWM_FOOT_V = 0.1
PWM_SPAN_V = 0.3
TRIM_BITS = 5
TRIM_NOMINAL = 13


def control_voltage(duty):
    """The control voltage that gives this duty, D = (V - 0.1) / 0.3."""
    if not 0 <= duty <= 1:
        raise ValueError(f"a duty of {duty} is outside 0 to 1")
    return PWM_FOOT_V + PWM_SPAN_V * duty


def duty(control_v):
    """The duty that this control voltage asks for, clipped to 0 and 1."""
    return min(max((control_v - PWM_FOOT_V) / PWM_SPAN_V, 0.0), 1.0)


def trim_bits(code):
    """{trim_bit0: 0 or 1, ...}, TRIM0 being the least significant bit."""
    if not isinstance(code, int) or not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"{code!r} is no {TRIM_BITS}-bit trim code")
    return {f"trim_bit{bit}": code >> bit & 1 for bit in range(TRIM_BITS)}
