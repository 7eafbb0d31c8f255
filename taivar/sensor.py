"""Sensor measurements: the tuning law, the balance capacitance, the trim search and the input charge."""

import math
import os
import re
import sys
from pathlib import Path

from taivar import ngspice

ROOT = Path(__file__).resolve().parent.parent

VTH_V = 0.25
# dQ/dV of the sense node's devices at 0.25 V (ramp drain, comparator input, leakage copies), from the input
# charge bench on the schematic at the typical corner
SENSE_DEVICES_FF = 58.4
REFERENCE_FF = 316.5  # reference node at code 13 as the race sees it at the typical corner (the capacitor alone is 320 fF)
# The loop's benches hold the sensor's schematic, which carries no wiring.
PARASITIC_FF = SENSE_DEVICES_FF
PAD_FF = 50.0  # sense pad of the bench, a kit parasitic capacitor
TARGETS_FF = (280.0, 320.0, 355.0)
NOMINAL_CODE = 13
TRIM_BITS = 5
TRIM_TEMP_C = 27
TRIM_VDD_V = 1.2
# Two sense capacitances this far either side of the expected balance
SPREAD_FF = 3.0
# Balance step a code at 320 fF, from the trim benches (2.90 fF at typical in the probe race)
STEP_FF = 3.0
# Largest number of codes that the search simulates after the nominal one
SEARCH_ROUNDS = 3


# The sense ramp reaches VTH after 0.3375 ns/fF (0.74 uA at the typical corner) and runs on to CLK fall,
# 450 ns after its release.
RAMP_NS_PER_FF = 0.3375
RAMP_NS = 450.0
PERIOD_NS = 1000.0


def sense_rms_v(capacitance_ff, threshold_v=VTH_V):
    """Rms voltage of the sense electrode over a clock period, a straight ramp from its release to CLK fall."""
    if not (math.isfinite(capacitance_ff) and capacitance_ff > 0):
        raise ValueError(f"{capacitance_ff} fF is no sense capacitance")
    end_v = threshold_v * RAMP_NS / (RAMP_NS_PER_FF * capacitance_ff)
    return end_v * math.sqrt(RAMP_NS / PERIOD_NS / 3)


def tuning_voltage(target_ff):
    """VTUNE in V that balances the race at a sense capacitance of target_ff (pad included)."""
    if not isinstance(target_ff, (int, float)) or not math.isfinite(target_ff):
        raise ValueError(f"target {target_ff!r} is no number")
    if not 100 <= target_ff <= 600:
        raise ValueError(f"target {target_ff} fF is outside 100 to 600 fF (is it in farads?)")
    return VTH_V * (target_ff + PARASITIC_FF) / (REFERENCE_FF + PARASITIC_FF)


def balance_capacitance(points):
    """Sense capacitance at which a race leaves the integrator where it was, from (capacitance_ff, change) pairs.

    Near the balance the change grows linearly with the sense capacitance (VTH / I_ramp per farad, times
    the pump current), so a least-squares line through two or three points gives its zero."""
    points = [(float(c), float(d)) for c, d in points]
    if len(points) < 2:
        raise ValueError("a balance needs at least two simulated capacitances")
    if not all(math.isfinite(c) and math.isfinite(d) for c, d in points):
        raise ValueError(f"points {points} are not all finite")
    slope, intercept = least_squares(points)
    if slope <= 0:
        raise ValueError(f"the change falls with capacitance ({slope:.3g} a fF): an edge or sign is swapped")
    return -intercept / slope


def least_squares(points):
    """Slope and intercept of the least-squares line through (capacitance_ff, change) pairs of floats."""
    mean_c = sum(c for c, _ in points) / len(points)
    mean_d = sum(d for _, d in points) / len(points)
    spread = sum((c - mean_c) ** 2 for c, _ in points)
    if spread == 0:
        raise ValueError("the capacitances are all equal")
    slope = sum((c - mean_c) * (d - mean_d) for c, d in points) / spread
    return slope, mean_d - slope * mean_c


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    errors = list(errors)
    if not errors:
        raise ValueError("no errors to compare")
    return max(errors, key=abs)


def best_code(errors_by_code):
    """The code whose largest |error| is least; a tie goes to the code nearer nominal."""
    if not errors_by_code:
        raise ValueError("no codes to choose from")
    for code in errors_by_code:
        check_code(code)
    return min(errors_by_code, key=lambda code: (abs(worst_error(errors_by_code[code])), abs(code - NOMINAL_CODE)))


def predicted_errors(errors, code, step_ff, targets=TARGETS_FF):
    """Errors at every code, moved from those simulated at code by step_ff of balance a code at 320 fF.

    A code moves the reference capacitance, and the balance moves with it in proportion to VTUNE."""
    reference = tuning_voltage(320.0)
    return {other: [error + (other - code) * step_ff * tuning_voltage(target) / reference
                    for error, target in zip(errors, targets)]
            for other in range(2 ** TRIM_BITS)}


def check_code(code):
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"{code!r} is no {TRIM_BITS}-bit trim code")
    return code


# SIMULATION

# The blocks of taivar.spice that a race drives, without the sequencer with its supply and clamps, the
# power-on reset, the PWM and the actuator drive. The bench releases the integrator's reset itself.
DROPPED = ("xpwm", "xlevelshift", "xdriver", "xpoweron", "xreset_gate", "xsequencer", "xlock_buffer",
           "xlogic_header", "xlogic_decoupling", "xlogic_discharge", "xreset_delay", "xreset_delay_capacitor",
           "xlock_clamp", "xreset_clamp")
PORTS = "VDD VSS CLK PD VTH VTUNE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE integrator_reset"
# The PWM's hold node on the proportional pump, 0.85 pF shorted to CONTROL for 25 ns each cycle
HOLD = """chold proportional control 0.85p
rhold proportional control 1meg"""


def balance_circuit(text):
    """The subcircuit taivar_balance: the instances of taivar in text but those of DROPPED, and the wire loads
    on the nets that they still reach, with the PWM's hold node in place of the PWM."""
    lines = text.split("\n")
    starts = [number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", "taivar"]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} subcircuits named taivar, not one")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.strip().lower().startswith(".ends"):
            break
        body.append(line)
    else:
        raise ValueError("the subcircuit taivar has no .ends")
    instances = [line for line in body if line.strip() and not line.strip().startswith("*")]
    names = {line.split()[0].lower() for line in instances}
    missing = [name for name in DROPPED + ("xintegrator", "xpump", "xcommon", "xbias", "xsensor", "xrace")
               if name not in names]
    if missing:
        raise ValueError(f"taivar has no instance {', '.join(missing)}")
    wire = re.compile(r"^xw\d+\s", re.I)
    kept = [line for line in instances if line.split()[0].lower() not in DROPPED and not wire.match(line)]
    nets = {word.lower() for line in kept for word in line.split()[1:-1] if "=" not in word}
    nets |= {word.lower() for word in PORTS.split()}
    wires = [line for line in instances if wire.match(line) and line.split()[1].lower() in nets]
    if "integrator_reset" not in nets or "proportional" not in nets:
        raise ValueError("taivar's integrator reset or proportional pump output is not wired")
    return "\n".join([f".subckt taivar_balance {PORTS}", *kept, HOLD, *wires, ".ends taivar_balance"])


BENCH = """* sensor balance through the loop filter, {name}
.include {header}
.include {netlist}
.include {cells}
{sensor}
{circuit}
.options {options}
.param {code}

* SUPPLIES
vdd VDD 0 {{vdd}}
vss VSS 0 0

* PINS
vpd pd_source 0 0
rpd pd_source PD 1k
vclock clock_source 0 pulse(0 {{vdd}} {clock}n 0.2n 0.2n {high}n {period}n)
rclock clock_source CLK 1k
vth threshold_source 0 {vth}
rth threshold_source VTH 1k
vtune tune_source 0 0.25
rtune tune_source VTUNE 1k
{trims}
* The sequencer's reset, released before the first race
vreset reset_source 0 pwl(0 {{vdd}} {release}n {{vdd}} {release_end}n 0)
rreset reset_source integrator_reset 1k

* Off-die MEMS and the pad
cmems SENSE VSS 200f
xpad SENSE VSS cparasitic c={pad}f
* Pad scale of the corner, read by the script
vpad_scale pad_scale 0 {{cap_cpara}}
rpad_scale pad_scale 0 1meg

xdut VDD VSS CLK PD VTH VTUNE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE integrator_reset taivar_balance

* The operating point at -40 C needs the reset state as a start. The bias lines and the
* loop filter's levels spare it the gmin stepping, which took 900 iterations.
.nodeset v(xdut.ramp_reset)={{vdd}} v(SENSE)=0 v(xdut.xsensor.reference)=0
.nodeset v(xdut.sense_fired)=0 v(xdut.reference_fired)=0
.nodeset v(xdut.vbp)={{vdd-0.48}} v(xdut.vbn)=0.31 v(xdut.pdb)={{vdd}} v(xdut.pd_buffered)=0 v(xdut.clock)=0
.nodeset v(xdut.common)={vth} v(xdut.integral)={vth} v(xdut.integrator_out)={vth}
.nodeset v(xdut.control)={vth} v(xdut.proportional)={vth}

.control
save v(VDD) v(xdut.integrator_out) v(xdut.integral) v(xdut.sense_fired) v(xdut.reference_fired) v(pad_scale)
{jobs}
.endc
.end
"""

JOB = """alter cmems = {cmems}f
alter vtune = {vtune:.6f}
tran 0.1n {stop}n 0 {step}n
meas tran supply find v(VDD) at=1n
let held = v(xdut.integrator_out) - v(xdut.integral)
meas tran before find held at={before}n
meas tran after find held at={after}n
meas tran sense_high max v(xdut.sense_fired) from={before}n to={after}n
meas tran reference_high max v(xdut.reference_fired) from={before}n to={after}n
meas tran scale find v(pad_scale) at=1n
let change = after - before
let fired = (sense_high gt supply/2) * (reference_high gt supply/2)
echo "change{index} = $&change"
echo "fired{index} = $&fired"
echo "pad_scale{index} = $&scale"
"""

# TIMING
# The integrator's reset is released at the start. Its output less its virtual ground, the voltage on
# the integrating capacitor, is read before the ramps' release and again once the ringing that CLK fall
# starts in the amplifiers has settled, 130 ns after it. Readings nearer the edges moved the balance
# by up to 0.15 fF.
RELEASE_NS = 2.0
CLOCK_NS = 20.0
BEFORE_NS = CLOCK_NS + 45.0
AFTER_NS = CLOCK_NS + PERIOD_NS / 2 + 130.0
STOP_NS = AFTER_NS + 2.0
# Once the sensor's blocks lost their wire loads, steps of 3 ns put a staircase of about 50 uV every 0.6 fF into a
# sweep through the balance, and 1 ns steps give a straight line. reltol of 3e-4 moved the balance by 0.2 fF.
STEP_NS = 1.0
# A 1 Tohm shunt on every node lets the operating point converge at -40 C; it draws 0.3 pA at 0.3 V.
SOLVER_OPTIONS = ("reltol=1e-4 rshunt=1e12", "reltol=1e-4 rshunt=1e12 xmu=0.4", "method=gear reltol=1e-4 rshunt=1e12",
                  "method=gear rshunt=1e12")
ABORTED = re.compile(r"^.*(timestep too small|simulation\(s\) aborted).*$", re.I | re.M)


def trim_parameters(code):
    check_code(code)
    return {f"trim{bit}": code >> bit & 1 for bit in range(TRIM_BITS)}


def race_deck(name, header, netlist, code, jobs, options=None):
    """A deck that runs one race per job (cmems_ff, vtune_v) at one trim code through the loop filter, and
    prints the integrator output's change over each."""
    trims = "\n".join(f"vtrim{bit} trim{bit}_source 0 {{trim{bit}*vdd}}\nrtrim{bit} trim{bit}_source TRIM{bit} 1k"
                      for bit in range(TRIM_BITS))
    settings = " ".join(f"{key}={value}" for key, value in trim_parameters(code).items())
    runs = [JOB.format(cmems=f"{cmems_ff:.4f}", vtune=vtune_v, stop=f"{STOP_NS:g}", step=f"{STEP_NS:g}",
                       before=f"{BEFORE_NS:g}", after=f"{AFTER_NS:g}", index=index)
            for index, (cmems_ff, vtune_v) in enumerate(jobs)]
    circuit = balance_circuit((ROOT / "spice/taivar.spice").read_text())
    return BENCH.format(name=name, header=header, netlist=netlist, cells=ngspice.standard_cells(),
                        sensor=ngspice.schematic_unless_given(netlist, "taivar_sensor"),
                        circuit=circuit, code=settings, vth=VTH_V, pad=PAD_FF, trims=trims, clock=f"{CLOCK_NS:g}",
                        high=f"{PERIOD_NS / 2 - 0.2:g}", period=f"{PERIOD_NS:g}", release=f"{RELEASE_NS:g}",
                        release_end=f"{RELEASE_NS + 0.2:g}", jobs="\n".join(runs), options=options or SOLVER_OPTIONS[0])


def race_differences(folder, name, header, netlist, code, jobs):
    """The integrator output's change over the race in V, and the pad in fF, for each job."""
    wanted = [f"{kind}{index}" for index in range(len(jobs)) for kind in ("change", "fired", "pad_scale")]
    # A deck that stops with "timestep too small" is run again with the next integration method.
    problems = []
    for attempt, options in enumerate(SOLVER_OPTIONS):
        try:
            deck = race_deck(name, header, netlist, code, jobs, options)
            figures = ngspice.run(deck, folder, f"{name}_{attempt}", wanted)
        except ngspice.SimulationError as error:
            problems.append(str(error))
            continue
        # ngspice writes a stopped transient to stderr, which the figures do not show
        if problem := ABORTED.search((Path(folder) / f"{name}_{attempt}.log").read_text()):
            problems.append(problem[0].strip())
            continue
        break
    else:
        raise ngspice.SimulationError(f"{name}: no solver setting finished: {'; '.join(problems)}")
    results = []
    for index, job in enumerate(jobs):
        if figures[f"fired{index}"] != 1:
            raise ngspice.SimulationError(f"{name}: a comparator did not fire in race {index} {job}")
        results.append((figures[f"change{index}"], PAD_FF * figures[f"pad_scale{index}"]))
    return results


def balance_errors(folder, name, header, netlist, code, centres_ff=None, slopes=None, targets=TARGETS_FF):
    """Balance capacitance less target in fF for each target at one code, and the integrator's change per fF.

    With slopes (V/fF, from races at another code) one race a target at its centre is enough, the change
    being linear in the sense capacitance near the balance. Without them the middle target is raced
    SPREAD_FF either side of its centre, and its balance and slope move the other centres, which then get
    one race each. The middle target gets a third race at its balance when that lies more than SPREAD_FF
    beyond the first two."""
    return balances(folder, name, header, netlist, code, centres_ff, slopes, targets)[:2]


def balances(folder, name, header, netlist, code, centres_ff=None, slopes=None, targets=TARGETS_FF, pad_ff=PAD_FF):
    """balance_errors with the pad in fF as the races found it, given the pad that the centres assume."""
    centres_ff = [float(centre) for centre in (centres_ff or targets)]
    if len(centres_ff) != len(targets):
        raise ValueError(f"{len(centres_ff)} centres for {len(targets)} targets")
    if slopes:
        jobs = [(centre - pad_ff, tuning_voltage(target)) for target, centre in zip(targets, centres_ff)]
        results = race_differences(folder, name, header, netlist, code, jobs)
        errors = [extrapolated(cmems + pad, change, slope) - target for (cmems, _), (change, pad), slope, target
                  in zip(jobs, results, slopes, targets)]
        return errors, list(slopes), results[0][1]
    middle = len(targets) // 2
    jobs = [(centres_ff[middle] + offset - pad_ff, tuning_voltage(targets[middle]))
            for offset in (-SPREAD_FF, SPREAD_FF)]
    first = race_differences(folder, name, header, netlist, code, jobs)
    pad_ff = first[0][1]
    races = [(cmems + pad, change) for (cmems, _), (change, pad) in zip(jobs, first)]
    balance = balance_capacitance(races)
    slope = (races[1][1] - races[0][1]) / (races[1][0] - races[0][0])
    shift = (balance - centres_ff[middle]) / tuning_voltage(targets[middle])
    others = [number for number in range(len(targets)) if number != middle]
    jobs = [(centres_ff[number] + shift * tuning_voltage(targets[number]) - pad_ff, tuning_voltage(targets[number]))
            for number in others]
    far = not races[0][0] - SPREAD_FF <= balance <= races[1][0] + SPREAD_FF
    if far:
        jobs.append((balance - pad_ff, tuning_voltage(targets[middle])))
    results = race_differences(folder, f"{name}_more", header, netlist, code, jobs) if jobs else []
    errors = [0.0] * len(targets)
    for number, (cmems, _), (change, pad) in zip(others, jobs, results):
        errors[number] = extrapolated(cmems + pad, change, slope) - targets[number]
    if far:
        (cmems, _), (change, pad) = jobs[-1], results[-1]
        nearest = min(races, key=lambda race: abs(race[0] - cmems - pad))
        balance = balance_capacitance([nearest, (cmems + pad, change)])
    errors[middle] = balance - targets[middle]
    return errors, [slope] * len(targets), pad_ff


def extrapolated(capacitance_ff, change, slope):
    """Balance capacitance from one race and the change per fF."""
    return balance_capacitance([(capacitance_ff, change), (capacitance_ff + 1.0, change + slope)])


def trim_search(folder, header, netlist):
    """The trim code and its errors, searched at 27 C and nominal supply on the corner's process.

    Four or five races at code 13 give its errors and the slope, and one race at code 21 the balance
    step a code. Each round then races the best code of a straight-line model at 320 fF alone, the
    other targets following the errors of code 13 in proportion to VTUNE, until the model's best code
    has been raced; at most SEARCH_ROUNDS codes follow code 13. The code picked is raced at the other
    two targets last."""
    folder = Path(folder)
    trim_header = folder / "trim_header.spice"
    trim_header.write_text(ngspice.header(header, temp=TRIM_TEMP_C, vdd=TRIM_VDD_V))
    nominal, slopes, pad_ff = balances(folder, f"trim{NOMINAL_CODE}", trim_header, netlist, NOMINAL_CODE)
    middle = len(TARGETS_FF) // 2

    def modelled(error):
        return [nominal[number] + (error - nominal[middle]) * tuning_voltage(target) / tuning_voltage(320.0)
                for number, target in enumerate(TARGETS_FF)]

    def race(code, centre):
        return balances(folder, f"trim{code}", trim_header, netlist, code, [centre], slopes[middle:middle + 1],
                        (320.0,), pad_ff)[0][0]

    probe = NOMINAL_CODE + 8
    # The probe races near its expected balance, since the change per fF is only linear near it.
    raced = {NOMINAL_CODE: nominal[middle], probe: race(probe, 320.0 + nominal[middle] + 8 * STEP_FF)}
    step_ff = (raced[probe] - raced[NOMINAL_CODE]) / (probe - NOMINAL_CODE)
    if step_ff <= 0:
        raise ngspice.SimulationError(f"a trim code moves the balance by {step_ff:.3g} fF, not upward")
    for _ in range(SEARCH_ROUNDS):
        anchor = best_code({code: modelled(error) for code, error in raced.items()})
        guess = best_code(predicted_errors(modelled(raced[anchor]), anchor, step_ff))
        if guess in raced:
            break
        raced[guess] = race(guess, 320.0 + predicted_errors(modelled(raced[anchor]), anchor, step_ff)[guess][middle])
    code = best_code({code: modelled(error) for code, error in raced.items()})
    if code == NOMINAL_CODE:
        return code, nominal
    others = [number for number in range(len(TARGETS_FF)) if number != middle]
    targets = [TARGETS_FF[number] for number in others]
    centres = [TARGETS_FF[number] + modelled(raced[code])[number] for number in others]
    found = balances(folder, f"trim{code}_targets", trim_header, netlist, code, centres,
                     [slopes[number] for number in others], targets, pad_ff)[0]
    errors = [raced[code]] * len(TARGETS_FF)
    for number, error in zip(others, found):
        errors[number] = error
    return code, errors


def trim_code(header, netlist, folder):
    """The code picked at 27 C and nominal supply, for benches that start from a trimmed sensor."""
    return trim_search(folder, header, netlist)[0]


# INPUT CHARGE

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def printed_figures(text, names):
    """The values that a deck printed as "name = number", a list for each of names, in the order printed."""
    figures = {name: [] for name in names}
    for name, value in PRINTED.findall(text):
        if name in figures:
            try:
                figures[name].append(float(value))
            except ValueError:
                raise ValueError(f"{name} = {value} is no number") from None
    missing = [name for name, values in figures.items() if not values]
    if missing:
        raise ValueError(f"nothing was printed for {', '.join(missing)}")
    return figures


def charge_slopes(thresholds_v, crossings_ns, current_ua, capacitor_ff):
    """dQ/dV in fF of the sense node at the middle of each pair of thresholds, from the times at which copies
    charged by current_ua into capacitor_ff cross them, listed low and high in turn.

    The charge to a threshold is I t less C V, so its slope between a pair is I dt / dV less C."""
    values = [*thresholds_v, *crossings_ns, current_ua, capacitor_ff]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("the thresholds, crossings, current and capacitor are not all finite numbers")
    if len(thresholds_v) != len(crossings_ns) or not thresholds_v or len(thresholds_v) % 2:
        raise ValueError(f"{len(thresholds_v)} thresholds and {len(crossings_ns)} crossings do not make pairs")
    if current_ua <= 0 or capacitor_ff <= 0:
        raise ValueError(f"{current_ua} uA into {capacitor_ff} fF charges nothing")
    slopes = []
    for index in range(0, len(thresholds_v), 2):
        (low_v, high_v), (low_ns, high_ns) = thresholds_v[index:index + 2], crossings_ns[index:index + 2]
        if high_v <= low_v:
            raise ValueError(f"thresholds {low_v} and {high_v} V are not low then high")
        if high_ns <= low_ns:
            raise ValueError(f"the {high_v} V crossing at {high_ns} ns is not later than {low_v} V at {low_ns} ns: "
                             "an edge is swapped")
        slopes.append(((low_v + high_v) / 2, current_ua * (high_ns - low_ns) / (high_v - low_v) - capacitor_ff))
    return slopes


def charge_figures(text, parasitic_ff=SENSE_DEVICES_FF):
    """Lines "charge_slope_ff" and "charge_slope_error_ff" (dQ/dV less the devices' share of the law's parasitic)
    for each threshold of a run log of the input charge bench."""
    figures = printed_figures(text, ("threshold_v", "crossing_ns", "charge_current_ua", "charge_capacitor_ff"))
    if len(figures["charge_current_ua"]) != 1 or len(figures["charge_capacitor_ff"]) != 1:
        raise ValueError("the charging current and capacitor were not printed once each")
    slopes = charge_slopes(figures["threshold_v"], figures["crossing_ns"], figures["charge_current_ua"][0],
                           figures["charge_capacitor_ff"][0])
    lines = [f"charge_slope_ff = {slope:.4f}" for _, slope in slopes]
    lines += [f"charge_slope_error_ff = {slope - parasitic_ff:.4f}" for _, slope in slopes]
    return lines


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "charge":
        print("usage: python3 -m taivar.sensor charge RUN_LOG", file=sys.stderr)
        return 2
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments[1]
    try:
        lines = charge_figures(path.read_text())
    except (OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
