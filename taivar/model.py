"""Per-cycle model of the loop: race, charge pump, integrator, low-pass and hold node, PWM and membrane, with the
sequencer's RTL run cycle by cycle in Icarus through cocotb."""

import dataclasses
import json
import math
import os
import sys
from pathlib import Path

import cocotb
import numpy
from cocotb.triggers import ReadOnly, Timer

from taivar import sensor
from taivar import varactor as varactor_equations
from taivar.characterise import ParameterError, characterise, check_parameters, read_parameters

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 1000.0
HALF_NS = 500.0
# Membrane substep, a three-hundredth of its period at 10 kHz
STEP_NS = 50.0
# The race reads the membrane here, near the middle of the ramps at every corner. The membrane moves by less
# than 0.1% of a period in the whole race, so the exact moment does not matter.
SAMPLE_NS = 250.0
COMMON_V = sensor.VTH_V
SETTLE_BAND_FF = 4.0
STEP_FROM_FF, STEP_TO_FF = 280.0, 355.0
STEP_CYCLES = 1000
# The settled value of a run is its mean over this many last cycles.
FINAL_CYCLES = 100
LINEARITY_CYCLES = 400
LINEARITY_POINTS = 9
WAKE_TARGET_FF = 320.0
# Ten of the membrane's decay times at Q of 1.2
MEMBRANE_CYCLES = 400
WAKE_CYCLES = 600
MECHANICS = ("f0", "q", "charge_fraction", "charge_tau", "charge_speedup")
# The noise bandwidth is read over this many cycles of a fixed-seed error of 1 fF rms in each race, after the
# first ones, about ten of the loop's slowest time constants.
NOISE_CYCLES = 4000
NOISE_SKIP_CYCLES = 500
NOISE_SEED = 20261222


def tuning_target_ff(vtune_v):
    """The sense capacitance that the tuning law of the sensor gives for a tuning voltage."""
    if not math.isfinite(vtune_v) or vtune_v <= 0:
        raise ValueError(f"{vtune_v} V is no tuning voltage")
    return vtune_v / sensor.VTH_V * (sensor.REFERENCE_FF + sensor.PARASITIC_FF) - sensor.PARASITIC_FF


# MEMBRANE

@dataclasses.dataclass(frozen=True)
class Membrane:
    """The varactor's own equations, in sense gaps and its normalised velocity, read from its Verilog-A source."""
    varactor: varactor_equations.Varactor
    f0: float
    q: float
    charge_fraction: float
    charge_tau: float
    charge_speedup: float

    @classmethod
    def from_source(cls, path=varactor_equations.SOURCE):
        found = dict(varactor_equations.PARAMETER.findall(Path(path).read_text()))
        if missing := [name for name in MECHANICS if name not in found]:
            raise ValueError(f"{path} has no parameter {', '.join(missing)}")
        return cls(varactor_equations.Varactor.from_source(path),
                   **{name: varactor_equations.number(found[name]) for name in MECHANICS})

    def capacitance_ff(self, position):
        return (self.varactor.c_pad + self.varactor.c_sense / (1 + position)) * 1e15

    def derivatives(self, position, velocity, drive_square, sense_square, stiffness):
        """d(position)/dt and d(velocity)/dt in 1/s, for mean squares of the drive and sense voltages in V^2."""
        v = self.varactor
        omega = 2 * math.pi * self.f0
        pull = (v.compliance * drive_square / (1 - position / v.gap_ratio) ** 2
                - v.compliance * v.gap_ratio * v.c_sense / v.c_drive * sense_square / (1 + position) ** 2)
        return omega * velocity, omega * (pull - stiffness * position - velocity / self.q)

    def advance(self, position, velocity, drive_square, sense_square, stiffness, seconds):
        """One fourth-order Runge-Kutta step under constant mean squares."""
        def slope(y, u):
            return self.derivatives(y, u, drive_square, sense_square, stiffness)
        k1 = slope(position, velocity)
        k2 = slope(position + k1[0] * seconds / 2, velocity + k1[1] * seconds / 2)
        k3 = slope(position + k2[0] * seconds / 2, velocity + k2[1] * seconds / 2)
        k4 = slope(position + k3[0] * seconds, velocity + k3[1] * seconds)
        return (position + seconds / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0]),
                velocity + seconds / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1]))


# RACE

class Race:
    """Time from the ramps' release to each comparator's edge, fitted through the corner's races, and the time
    difference that the pump sees. The reference side carries the trim, a reference capacitance in fF."""

    def __init__(self, table, release_ns, window_end_ns, window_ns):
        capacitance = numpy.array(table["capacitance_ff"])
        tuning = numpy.array(table["tuning_v"])
        if numpy.ptp(capacitance) <= 0 or numpy.ptp(tuning) <= 0:
            raise ParameterError("the races do not span the capacitance and the tuning voltage")
        self.sense = numpy.polyfit(capacitance, table["sense_edge_ns"], 2)
        self.reference = numpy.polyfit(tuning, table["reference_edge_ns"], 2)
        self.sense_rms = numpy.polyfit(capacitance, table["sense_rms_v"], 1)
        ramp_ns_per_ff = numpy.polyfit(capacitance, table["sense_cross_ns"], 1)[0]
        if ramp_ns_per_ff <= 0 or numpy.polyval(numpy.polyder(self.sense), capacitance).min() <= 0:
            raise ParameterError("the sense comparator's edge comes earlier with more capacitance")
        if numpy.polyval(numpy.polyder(self.reference), tuning).min() <= 0:
            raise ParameterError("the reference comparator's edge comes earlier with a higher tuning voltage")
        # K_s = VTH / I_ramp: ns per fF, so the ramp current is VTH over it in uA.
        self.ns_per_ff = float(ramp_ns_per_ff)
        self.ramp_ua = sensor.VTH_V / self.ns_per_ff
        self.sense_delay_ns = float(numpy.mean(numpy.subtract(table["sense_edge_ns"], table["sense_cross_ns"])))
        self.reference_delay_ns = float(numpy.mean(numpy.subtract(table["reference_edge_ns"],
                                                                  table["reference_cross_ns"])))
        self.release_ns = release_ns
        self.window_end_ns = window_end_ns
        self.window_ns = window_ns
        self.trim_ff = 0.0

    def sense_edge_ns(self, capacitance_ff):
        return float(numpy.polyval(self.sense, capacitance_ff))

    def reference_edge_ns(self, vtune_v):
        return float(numpy.polyval(self.reference, vtune_v)) + self.trim_ff * vtune_v / self.ramp_ua

    def sense_rms_v(self, capacitance_ff):
        return max(float(numpy.polyval(self.sense_rms, capacitance_ff)), 0.0)

    def race(self, capacitance_ff, vtune_v):
        """(sense less reference edge time in ns as the pump sees it, both fired, within the lock window, and the
        time of the race's end after CLK rise). A race whose comparator has not fired ends at CLK fall."""
        sense = min(self.sense_edge_ns(capacitance_ff), self.window_end_ns)
        reference = min(self.reference_edge_ns(vtune_v), self.window_end_ns)
        valid = max(sense, reference) < self.window_end_ns
        difference = sense - reference
        return difference, valid, valid and abs(difference) < self.window_ns, self.release_ns + max(sense, reference)

    def balance_ff(self, vtune_v, difference_ns=0.0):
        """The sense capacitance at which the race gives this difference."""
        low, high = 100.0, 600.0
        want = self.reference_edge_ns(vtune_v) + difference_ns
        if not self.sense_edge_ns(low) < want < self.sense_edge_ns(high):
            raise ValueError(f"no sense capacitance balances the race at {vtune_v:.4f} V")
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if self.sense_edge_ns(middle) < want else (low, middle)
        return (low + high) / 2

    def trim_at(self, target_ff):
        """Set the reference capacitance so that the race balances at target_ff at its tuning voltage."""
        vtune = sensor.tuning_voltage(target_ff)
        self.trim_ff = 0.0
        self.trim_ff = (self.sense_edge_ns(target_ff) - self.reference_edge_ns(vtune)) * self.ramp_ua / vtune
        return self.trim_ff


# PWM

class Pwm:
    """Duty against the hold node's voltage through the measured points, one line a mode: below 50% the points
    whose duty is below one half, above it the others, changing mode between the two nearest points."""

    def __init__(self, controls, duties):
        points = sorted(zip(controls, duties))
        self.lower = [(v, d) for v, d in points if d < 0.5]
        self.upper = [(v, d) for v, d in points if d >= 0.5]
        if len(self.lower) < 2 or len(self.upper) < 2:
            raise ParameterError("the PWM needs two points in each mode")
        if self.lower[-1][0] >= self.upper[0][0]:
            raise ParameterError("a PWM point below 50% lies above one over 50%")
        for branch in (self.lower, self.upper):
            if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(branch, branch[1:])):
                raise ParameterError("the PWM's duty does not rise with its control voltage")
        self.switch_v = (self.lower[-1][0] + self.upper[0][0]) / 2

    @staticmethod
    def _line(branch, control_v):
        index = 1
        while index < len(branch) - 1 and control_v > branch[index][0]:
            index += 1
        (v0, d0), (v1, d1) = branch[index - 1], branch[index]
        return d0 + (d1 - d0) * (control_v - v0) / (v1 - v0)

    def duty(self, control_v):
        branch = self.lower if control_v < self.switch_v else self.upper
        return min(max(self._line(branch, control_v), 0.0), 1.0)

    @property
    def gap(self):
        return self._line(self.upper, self.switch_v) - self._line(self.lower, self.switch_v)

    @property
    def gain_per_v(self):
        (v0, d0), (v1, d1) = self.lower[0], self.upper[-1]
        return (d1 - d0) / (v1 - v0)

    def control_v(self, duty):
        """The control voltage that gives this duty; a duty inside the gap at the change of mode gets the
        voltage of the change."""
        if not 0 <= duty <= 1:
            raise ValueError(f"a duty of {duty} is outside 0 to 1")
        if self._line(self.lower, self.switch_v) <= duty <= self._line(self.upper, self.switch_v):
            return self.switch_v
        low, high = (-1.0, self.switch_v) if duty < 0.5 else (self.switch_v, 2.0)
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if self.duty(middle) < duty else (low, middle)
        return (low + high) / 2


# LOOP

@dataclasses.dataclass
class State:
    position: float
    velocity: float = 0.0
    offset_v: float = 0.0
    integrator_v: float = COMMON_V
    control_v: float = COMMON_V
    duty: float = 0.0


@dataclasses.dataclass(frozen=True)
class Cycle:
    capacitance_ff: float
    difference_ns: float
    valid: bool
    window: bool
    duty: float
    integrator_v: float


class Loop:
    """The loop at one corner. trimmed: the reference moved so that the race balances at 320 fF at the corner, a
    trim without its quantization; otherwise the race as the corner's runs found it at their trim code."""

    def __init__(self, parameters, membrane=None, trimmed=True):
        self.parameters = check_parameters(parameters)
        p = self.parameters
        self.membrane = membrane or Membrane.from_source()
        self.race = Race(p["race"], p["release_ns"], p["window_end_ns"], p["window_ns"])
        if trimmed:
            self.race.trim_at(sensor.TARGETS_FF[1])
        self.pwm = Pwm(p["pwm"]["control_v"], p["pwm"]["duty"])
        self.vddh = p["vddh_v"]
        self.stiffness = self.membrane.varactor.stiffness(p["temp_c"])
        self.lowpass_ns = p["lowpass_kohm"] * p["lowpass_pf"]
        # The pump's steady error against the leakage into the integrator
        self.leakage_ns = -p["integrator_leakage_na"] * PERIOD_NS * 1e-3 / p["integral_up_ua"]

    # Integral and proportional charge of one race, in V on their capacitors
    def integral_step_v(self, difference_ns):
        p = self.parameters
        current = p["integral_up_ua"] if difference_ns > 0 else p["integral_down_ua"]
        return current * difference_ns / p["integrator_pf"] * 1e-3

    def proportional_charge_pc(self, difference_ns):
        p = self.parameters
        current = p["proportional_up_ua"] if difference_ns > 0 else p["proportional_down_ua"]
        return current * difference_ns * 1e-3

    def leakage_step_v(self):
        p = self.parameters
        return p["integrator_leakage_na"] * PERIOD_NS / p["integrator_pf"] * 1e-6

    def _drive_fraction(self, start_ns, end_ns, previous, duty):
        """Share of [start_ns, end_ns) inside one period during which DRIVE is high. Below 50% DRIVE is a pulse
        from CLK fall; above it DRIVE stays high through the race and takes a low gap from CLK fall."""
        high = 0.0
        if start_ns < HALF_NS and previous >= 0.5:
            high += min(end_ns, HALF_NS) - start_ns
        if end_ns > HALF_NS:
            begin = max(start_ns, HALF_NS)
            if duty < 0.5:
                stop = min(end_ns, HALF_NS + duty * PERIOD_NS)
            else:
                begin = max(begin, HALF_NS + (1 - duty) * PERIOD_NS)
                stop = end_ns
            high += max(stop - begin, 0.0)
        return high / (end_ns - start_ns)

    def _move(self, state, start_ns, end_ns, previous, duty, sense_square):
        m = self.membrane
        moment = start_ns
        while moment < end_ns - 1e-9:
            step = min(STEP_NS, end_ns - moment)
            share = self._drive_fraction(moment, moment + step, previous, duty)
            offset = state.offset_v
            drive_square = share * (self.vddh - offset) ** 2 + (1 - share) * offset ** 2
            state.position, state.velocity = m.advance(state.position, state.velocity, drive_square, sense_square,
                                                       self.stiffness, step * 1e-9)
            state.offset_v += (m.charge_fraction * share * self.vddh - offset) * m.charge_speedup / m.charge_tau \
                * step * 1e-9
            moment += step

    def cycle(self, state, vtune_v, integrator_reset=False, racing=True, driving=True, race_error_ff=0.0):
        """One clock period from CLK rise. racing: the bias is up and the ramps run; driving: the PWM has acquired;
        race_error_ff: an error that the race reads on top of the sense capacitance, as its noise would. The state
        is changed in place, and the cycle's figures are returned."""
        previous = state.duty if driving else 0.0
        capacitance = self.membrane.capacitance_ff(state.position)
        sense_square = self.race.sense_rms_v(capacitance) ** 2 if racing else 0.0
        self._move(state, 0.0, SAMPLE_NS, previous, 0.0, sense_square)

        capacitance = self.membrane.capacitance_ff(state.position)
        if racing:
            difference, valid, window, pulse_ns = self.race.race(capacitance + race_error_ff, vtune_v)
        else:
            difference, valid, window, pulse_ns = 0.0, False, False, SAMPLE_NS
        # The low-pass output relaxes towards the integrator until the pump's pulse.
        tau = self.lowpass_ns
        control = state.integrator_v + (state.control_v - state.integrator_v) * math.exp(-pulse_ns / tau)
        if integrator_reset:
            state.integrator_v = COMMON_V
        else:
            state.integrator_v += self.integral_step_v(difference) + self.leakage_step_v()
        # The proportional charge sits on the hold capacitor in series with the low-pass capacitor, until the
        # hold node is shorted to the low-pass output at the next race.
        charge = self.proportional_charge_pc(difference)
        control += charge / self.parameters["lowpass_pf"]
        hold_v = charge / self.parameters["hold_pf"]
        at_fall = state.integrator_v + (control - state.integrator_v) * math.exp(-(HALF_NS - pulse_ns) / tau)
        duty = self.pwm.duty(at_fall + hold_v) if driving else 0.0
        state.control_v = state.integrator_v + (control - state.integrator_v) * math.exp(-(PERIOD_NS - pulse_ns) / tau)

        self._move(state, SAMPLE_NS, PERIOD_NS, previous, duty, sense_square)
        state.duty = duty
        return Cycle(capacitance, difference, valid, window, duty, state.integrator_v)

    def run(self, state, vtune_v, cycles):
        return [self.cycle(state, vtune_v) for _ in range(cycles)]

    # SETTLED STATE

    def settled_state(self, target_ff):
        """The loop's settled state at the tuning voltage of target_ff: the race even but for the leakage, the
        membrane still at the duty that holds the balance, and the integrator where the PWM gives that duty.
        A dict of the capacitance in fF, the membrane position in sense gaps, the duty and the integrator and
        low-pass output voltages."""
        vtune = sensor.tuning_voltage(target_ff)
        balance = self.race.balance_ff(vtune, self.leakage_ns)
        sense_v = self.race.sense_rms_v(balance)
        duty = self.membrane.varactor.duty(balance * 1e-15, self.vddh, self.parameters["temp_c"], sense_v)
        # Each race's proportional charge against the leakage, and the share of it left on the low-pass output
        charge = self.proportional_charge_pc(self.leakage_ns)
        tau = self.lowpass_ns
        pulse_ns = self.race.race(balance, vtune)[3]
        bump = charge / self.parameters["lowpass_pf"] / (1 - math.exp(-PERIOD_NS / tau))
        at_fall = bump * math.exp(-(HALF_NS - pulse_ns) / tau) + charge / self.parameters["hold_pf"]
        integrator_v = self.pwm.control_v(duty) - at_fall
        return {"vtune_v": vtune, "capacitance_ff": balance, "position": self.membrane.varactor.position(balance * 1e-15),
                "duty": duty, "integrator_v": integrator_v,
                "control_v": integrator_v + bump * math.exp(-(PERIOD_NS - pulse_ns) / tau)}

    def settled(self, target_ff):
        """A State at the settled state of target_ff. The membrane is first run at the settled duty, since at rest
        at its static position it would start a ring of about 0.2 fF: the drive's pulse comes late in each period."""
        settled = self.settled_state(target_ff)
        state = State(position=settled["position"], integrator_v=settled["integrator_v"],
                      control_v=settled["control_v"], duty=settled["duty"])
        sense_square = self.race.sense_rms_v(settled["capacitance_ff"]) ** 2
        for _ in range(MEMBRANE_CYCLES):
            self._move(state, 0.0, PERIOD_NS, state.duty, state.duty, sense_square)
        state.offset_v = 0.0
        return state


def settled_at_corner(folder, header, netlist, vdd, vddh, temp, target_ff, code):
    """The settled state of Loop.settled_state at target_ff and the CPU seconds of the block runs of the corner,
    made in folder at this trim code, for benches that start the transistor loop where the model settles."""
    parameters, cpu_s = characterise(folder, header, netlist, vdd, vddh, temp, code)
    return Loop(parameters, trimmed=False).settled_state(target_ff), cpu_s


# FIGURES

def settling_us(capacitances_ff, final_ff, band_ff=SETTLE_BAND_FF, period_us=PERIOD_NS / 1000):
    """Time after which every cycle's capacitance stays within band_ff of final_ff."""
    values = list(capacitances_ff)
    if not values or not all(math.isfinite(value) for value in values + [final_ff]):
        raise ValueError("the capacitances are missing or not finite")
    outside = [index for index, value in enumerate(values) if abs(value - final_ff) > band_ff]
    return (outside[-1] + 1) * period_us if outside else 0.0


def linearity_pct(tunings_v, capacitances_ff):
    """Worst distance of the settled capacitances from their least-squares line against the tuning voltage, in
    percent of the line's span over the tuning voltages."""
    if len(tunings_v) != len(capacitances_ff) or len(tunings_v) < 3:
        raise ValueError("linearity needs three or more pairs of tuning voltage and capacitance")
    x = numpy.asarray(tunings_v, dtype=float)
    y = numpy.asarray(capacitances_ff, dtype=float)
    if not numpy.all(numpy.isfinite(x)) or not numpy.all(numpy.isfinite(y)):
        raise ValueError("a tuning voltage or capacitance is not finite")
    slope, intercept = numpy.polyfit(x, y, 1)
    span = abs(slope) * numpy.ptp(x)
    if span <= 1e-9 * float(numpy.max(numpy.abs(y))):
        raise ValueError("the settled capacitance does not move with the tuning voltage")
    return float(numpy.max(numpy.abs(y - (slope * x + intercept))) / span * 100)


def step_settling(loop, start_ff=STEP_FROM_FF, end_ff=STEP_TO_FF, cycles=STEP_CYCLES):
    """(settling time in us, settled capacitance in fF, cycles) of a target step from the settled state."""
    state = loop.settled(start_ff)
    trace = loop.run(state, sensor.tuning_voltage(end_ff), cycles)
    capacitances = [cycle.capacitance_ff for cycle in trace]
    final = float(numpy.mean(capacitances[-FINAL_CYCLES:]))
    return settling_us(capacitances, final), final, trace


def linearity_sweep(loop, low_ff=STEP_FROM_FF, high_ff=STEP_TO_FF, points=LINEARITY_POINTS,
                    cycles=LINEARITY_CYCLES):
    """(tuning voltages, settled capacitances) of a sweep from low_ff to high_ff, each point run from the last
    one's state and read over its last cycles."""
    tunings = list(numpy.linspace(sensor.tuning_voltage(low_ff), sensor.tuning_voltage(high_ff), points))
    state = loop.settled(tuning_target_ff(tunings[0]))
    settled = []
    for vtune in tunings:
        trace = loop.run(state, vtune, cycles)
        settled.append(float(numpy.mean([cycle.capacitance_ff for cycle in trace[-FINAL_CYCLES:]])))
    return tunings, settled


# NOISE BANDWIDTH

def equivalent_bandwidth_hz(output_rms, input_rms, clock_hz=1e9 / PERIOD_NS):
    """Noise bandwidth of a sampled loop from the rms of its output and of the white error it reads once a cycle:
    output_rms = input_rms * sqrt(2 B / f_clock)."""
    for value in (output_rms, input_rms, clock_hz):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"an rms or clock of {value} is not a positive number")
    return (output_rms / input_rms) ** 2 * clock_hz / 2


def noise_bandwidth_hz(loop, target_ff, cycles=NOISE_CYCLES, skip=NOISE_SKIP_CYCLES, seed=NOISE_SEED):
    """The loop's noise bandwidth at target_ff: the settled loop reads a white error of 1 fF rms in each race, and
    the sense capacitance follows it through the loop."""
    if not 0 <= skip < cycles - 100:
        raise ValueError(f"{cycles} cycles leave too few after the first {skip}")
    errors = numpy.random.default_rng(seed).normal(0.0, 1.0, cycles)
    settled = loop.settled_state(target_ff)
    state = loop.settled(target_ff)
    capacitances = [loop.cycle(state, settled["vtune_v"], race_error_ff=float(error)).capacitance_ff
                    for error in errors]
    return equivalent_bandwidth_hz(float(numpy.std(capacitances[skip:])), float(numpy.std(errors[skip:])))


# WAKE-UP WITH THE SEQUENCER

def wake_timing(parameters, cycle_index):
    """(racing, driving) in the cycle whose CLK rise comes cycle_index + 1 periods after PD release."""
    moment_us = (cycle_index + 1) * PERIOD_NS / 1000
    racing = moment_us >= parameters["bias_startup_us"]
    return racing, racing and moment_us >= parameters["bias_startup_us"] + parameters["pwm_acquire_us"]


@cocotb.test()
async def wake(dut):
    """PD release at time zero, CLK rising one period later and every period after. Each period the model
    races with the integrator reset that the sequencer gives, and hands it VALID and WINDOW before the next
    rise. Writes the cycle of LOCK's rise and of the integrator's release."""
    parameters = read_parameters(os.environ["TAIVAR_MODEL_PARAMETERS"])
    loop = Loop(parameters, trimmed=os.environ["TAIVAR_MODEL_TRIMMED"] == "1")
    state = State(position=0.0)
    vtune = sensor.tuning_voltage(WAKE_TARGET_FF)
    half = int(HALF_NS)
    dut.clk.value = 0
    dut.valid.value = 0
    dut.window.value = 0
    dut.pd.value = 0
    await Timer(10, unit="ns")
    dut.pd.value = 1
    await Timer(half, unit="ns")
    dut.pd.value = 0
    await Timer(half, unit="ns")
    released, locked, trace = None, None, []
    for index in range(WAKE_CYCLES):
        await Timer(half, unit="ns")
        dut.clk.value = 1
        await ReadOnly()
        reset = int(dut.integrator_reset.value)
        lock = int(dut.lock.value)
        if released is None and not reset:
            released = index
        if locked is None and lock:
            locked = index
            break
        racing, driving = wake_timing(parameters, index)
        cycle = loop.cycle(state, vtune, integrator_reset=bool(reset), racing=racing, driving=driving)
        trace.append(cycle.capacitance_ff)
        await Timer(half, unit="ns")
        dut.clk.value = 0
        dut.valid.value = int(cycle.valid)
        dut.window.value = int(cycle.window)
    result = {"lock_cycle": locked, "release_cycle": released, "capacitance_ff": trace}
    Path(os.environ["TAIVAR_MODEL_RESULT"]).write_text(json.dumps(result))


def wake_with_sequencer(parameter_path, folder, trimmed=True):
    """Run the wake-up with the sequencer's RTL in Icarus and return (lock time in us from PD release, release
    cycles, capacitance trace), the loop trimmed as Loop takes it. The lock time is nan when LOCK never rose."""
    from cocotb_tools.runner import get_results, get_runner
    folder = Path(folder)
    result_path = folder / "wake_result.json"
    result_path.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = folder / "sequencer_build"
    runner.build(sources=[ROOT / "rtl/sequencer.sv"], hdl_toplevel="taivar_sequencer", build_dir=build,
                 always=True, log_file=folder / "sequencer_build.log")
    environment = {"TAIVAR_MODEL_PARAMETERS": str(Path(parameter_path).resolve()),
                   "TAIVAR_MODEL_RESULT": str(result_path.resolve()), "TAIVAR_MODEL_TRIMMED": "1" if trimmed else "0"}
    # The runner hands its own sys.path to the simulator's Python, which must import this module.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    results = runner.test(test_module="taivar.model", testcase="wake", hdl_toplevel="taivar_sequencer",
                          build_dir=build, test_dir=folder, extra_env=environment, log_file=folder / "sequencer.log")
    tests, failed = get_results(results)
    if tests != 1 or failed or not result_path.is_file():
        raise RuntimeError(f"the wake-up with the sequencer failed; see {folder / 'sequencer.log'}")
    result = json.loads(result_path.read_text())
    lock_us = math.nan if result["lock_cycle"] is None else (result["lock_cycle"] + 1) * PERIOD_NS / 1000
    # Cycles count CLK rises from PD release, the first being cycle 1, as the transistor wake run counts them.
    release = None if result["release_cycle"] is None else result["release_cycle"] + 1
    return lock_us, release, result["capacitance_ff"]
