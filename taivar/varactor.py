"""Static equations of the varactor bench model, read from the parameters of its Verilog-A source."""

import dataclasses
import math
import re
from pathlib import Path

SOURCE = Path(__file__).resolve().parent.parent / "models" / "varactor.va"
NAMES = ("c_pad", "c_sense", "c_drive", "gap_ratio", "compliance", "stiffness_tc1", "stiffness_tc2")
SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", re.M)


class PullIn(ValueError):
    """The drive leaves no stable position short of the drive electrode."""


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpfa]?)", text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1)


@dataclasses.dataclass(frozen=True)
class Varactor:
    c_pad: float
    c_sense: float
    c_drive: float
    gap_ratio: float
    compliance: float
    stiffness_tc1: float
    stiffness_tc2: float

    @classmethod
    def from_source(cls, path=SOURCE):
        found = dict(PARAMETER.findall(Path(path).read_text()))
        if missing := [name for name in NAMES if name not in found]:
            raise ValueError(f"{path} has no parameter {', '.join(missing)}")
        return cls(**{name: number(found[name]) for name in NAMES})

    def stiffness(self, temp_c):
        """Spring stiffness relative to 27 C."""
        change = temp_c - 27
        return 1 + self.stiffness_tc1 * change + self.stiffness_tc2 * change * change

    def displacement(self, mean_square_v, temp_c, sense_v=0.0):
        """Membrane position in sense gaps, away from the sense electrode."""
        for value in (mean_square_v, temp_c, sense_v):
            if not math.isfinite(value):
                raise ValueError(f"{value} is not a finite number")
        if mean_square_v < 0:
            raise ValueError(f"a mean-square drive of {mean_square_v} V^2 is negative")
        spring = self.stiffness(temp_c)
        sense_pull = self.compliance * self.gap_ratio * self.c_sense / self.c_drive * sense_v * sense_v

        def balance(y):
            return spring * y - self.compliance * mean_square_v / (1 - y / self.gap_ratio) ** 2 + sense_pull / (1 + y) ** 2

        # The stable position lies below a third of the drive gap.
        low, high = -0.5, self.gap_ratio / 3
        if balance(high) < 0:
            raise PullIn(f"{mean_square_v:g} V^2 at {temp_c:g} C pulls the membrane in")
        if balance(low) > 0:
            raise PullIn(f"{sense_v:g} V on the sense electrode pulls the membrane in")
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if balance(middle) < 0 else (low, middle)
        return (low + high) / 2

    def capacitance(self, mean_square_v, temp_c, sense_v=0.0):
        """Sense capacitance in farads, pad included."""
        return self.c_pad + self.c_sense / (1 + self.displacement(mean_square_v, temp_c, sense_v))

    def duty_capacitance(self, duty, vddh, temp_c, sense_v=0.0):
        """Sense capacitance under a PWM drive of this duty between 0 and vddh, with sense_v the rms voltage of
        the sense electrode."""
        if not 0 <= duty <= 1:
            raise ValueError(f"a duty of {duty} is outside 0 to 1")
        return self.capacitance(duty * vddh * vddh, temp_c, sense_v)

    def duty(self, capacitance, vddh, temp_c, sense_v=0.0):
        """The duty that holds this sense capacitance."""
        reach = self.duty_capacitance(1, vddh, temp_c, sense_v), self.duty_capacitance(0, vddh, temp_c, sense_v)
        if not reach[0] <= capacitance <= reach[1]:
            raise ValueError(f"{capacitance * 1e15:.1f} fF is out of reach at {vddh:g} V and {temp_c:g} C")
        low, high = 0.0, 1.0
        for _ in range(60):
            middle = (low + high) / 2
            above = self.duty_capacitance(middle, vddh, temp_c, sense_v) > capacitance
            low, high = (middle, high) if above else (low, middle)
        return (low + high) / 2

    def position(self, capacitance):
        """Membrane position in sense gaps at which the sense capacitance, pad included, is this."""
        if not math.isfinite(capacitance) or capacitance <= self.c_pad:
            raise ValueError(f"{capacitance * 1e15:.1f} fF is no sense capacitance above the pad's")
        return self.c_sense / (capacitance - self.c_pad) - 1

    def plant_gain(self, capacitance, vddh, temp_c):
        """Change of sense capacitance per unit duty at this capacitance, in farads (negative)."""
        duty = self.duty(capacitance, vddh, temp_c)
        step = 1e-4
        low, high = max(duty - step, 0.0), min(duty + step, 1.0)
        return (self.duty_capacitance(high, vddh, temp_c) - self.duty_capacitance(low, vddh, temp_c)) / (high - low)
