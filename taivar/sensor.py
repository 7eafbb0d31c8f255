"""Sensor measurements: the tuning law, the balance capacitance and the trim search."""

import math
import re
from pathlib import Path

from taivar import ngspice

ROOT = Path(__file__).resolve().parent.parent

VTH_V = 0.25
REFERENCE_FF = 319.0  # reference node at code 13 as the race sees it at the typical corner (the capacitor alone is 320 fF)
PARASITIC_FF = 53.0  # the sense node's own capacitance (ramp drain, comparator input, wires), from the typical corner
PAD_FF = 50.0  # sense pad of the bench, a kit parasitic capacitor
TARGETS_FF = (280.0, 320.0, 355.0)
NOMINAL_CODE = 13
TRIM_BITS = 5
TRIM_TEMP_C = 27
TRIM_VDD_V = 1.2
# Two sense capacitances this far either side of the expected balance
SPREAD_FF = 3.0
# Largest number of codes that the search simulates after the nominal one
SEARCH_ROUNDS = 3


# The sense ramp reaches VTH after about 0.5 ns/fF and runs on to CLK fall, 450 ns after its release.
RAMP_NS_PER_FF = 0.5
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
    """Sense capacitance at which UP and DN are equally wide, from (capacitance_ff, up_less_dn_s) pairs.

    The difference grows linearly with the sense capacitance (VTH / I_ramp per farad), so a least-squares
    line through two or three points gives its zero."""
    points = [(float(c), float(d)) for c, d in points]
    if len(points) < 2:
        raise ValueError("a balance needs at least two simulated capacitances")
    if not all(math.isfinite(c) and math.isfinite(d) for c, d in points):
        raise ValueError(f"points {points} are not all finite")
    mean_c = sum(c for c, _ in points) / len(points)
    mean_d = sum(d for _, d in points) / len(points)
    spread = sum((c - mean_c) ** 2 for c, _ in points)
    if spread == 0:
        raise ValueError("the capacitances are all equal")
    slope = sum((c - mean_c) * (d - mean_d) for c, d in points) / spread
    if slope <= 0:
        raise ValueError(f"UP less DN falls with capacitance ({slope:.3g} s/fF): an edge or sign is swapped")
    return mean_c - mean_d / slope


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

BENCH = """* sensor race, {name}
.include {header}
.include {netlist}
.include {root}/spice/taivar_sensor.spice
.options {options}
.param cmems=200f vtune=0.25 trim0=1 trim1=0 trim2=1 trim3=1 trim4=0

* SUPPLIES AND BIAS
vdd VDD 0 {{vdd}}
vss VSS 0 0
ibias_p VBP VSS 0.5u
xbias_p VBP VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibias_n VDD VBN 0.5u
xbias_n VBN VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Bias lines carry the gates of every block in the macro
xdecouple_p VBP VDD cap_cmim w=30u l=30u
xdecouple_n VBN VSS cap_cmim w=30u l=30u

* PINS
vpd pd_source 0 0
rpd pd_source PD 1k
vpdb pdb_source 0 {{vdd}}
rpdb pdb_source PDB 1k
vclock clock_source 0 pulse(0 {{vdd}} 20n 0.2n 0.2n 479.8n 1u)
rclock clock_source CLK 1k
vth threshold_source 0 {vth}
rth threshold_source VTH 1k
vtune tune_source 0 {{vtune}}
rtune tune_source VTUNE 1k
{trims}
* Off-die MEMS and the pad
cmems SENSE VSS {{cmems}}
xpad SENSE VSS cparasitic c={pad}f
* Pad scale of the corner, read by the script
vpad_scale pad_scale 0 {{cap_cpara}}
rpad_scale pad_scale 0 1meg

xsensor VDD VSS VBP VBN PD PDB RAMP_RESET VTH VTUNE SENSE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE_FIRED REFERENCE_FIRED taivar_sensor
xrace VDD VSS VBN PD CLK SENSE_FIRED REFERENCE_FIRED RAMP_RESET UP DN VALID WINDOW taivar_race
xload_up up_load UP VDD VSS sg13g2_inv_1
xload_dn dn_load DN VDD VSS sg13g2_inv_1
xload_valid valid_load VALID VDD VSS sg13g2_inv_1
xload_window window_load WINDOW VDD VSS sg13g2_inv_1

* The operating point at -40 C needs the reset state as a start.
.nodeset v(RAMP_RESET)=1.1 v(SENSE)=0 v(xsensor.reference)=0 v(SENSE_FIRED)=0 v(REFERENCE_FIRED)=0

.control
save v(VDD) v(UP) v(DN) v(SENSE_FIRED) v(REFERENCE_FIRED) v(pad_scale)
{jobs}
.endc
.end
"""

JOB = """alterparam cmems={cmems}f
alterparam vtune={vtune:.6f}
{trims}
reset
tran 0.1n {stop}n 0 0.5n
meas tran supply find v(VDD) at=1n
meas tran up_area integ v(UP) from=0 to={stop}n
meas tran dn_area integ v(DN) from=0 to={stop}n
meas tran sense_high max v(SENSE_FIRED) from=0 to={stop}n
meas tran reference_high max v(REFERENCE_FIRED) from=0 to={stop}n
meas tran scale find v(pad_scale) at=1n
let difference = (up_area - dn_area) / supply
let fired = (sense_high gt supply/2) * (reference_high gt supply/2)
echo "difference{index} = $&difference"
echo "fired{index} = $&fired"
echo "pad_scale{index} = $&scale"
"""

STOP_NS = 420
# A 1 Tohm shunt on every node lets the operating point converge at -40 C; it draws 0.3 pA at 0.3 V.
SOLVER_OPTIONS = ("reltol=1e-4 rshunt=1e12", "reltol=1e-4 rshunt=1e12 xmu=0.4", "method=gear reltol=1e-4 rshunt=1e12",
                  "method=gear rshunt=1e12")
ABORTED = re.compile(r"^.*(timestep too small|simulation\(s\) aborted).*$", re.I | re.M)


def trim_parameters(code):
    check_code(code)
    return {f"trim{bit}": code >> bit & 1 for bit in range(TRIM_BITS)}


def race_deck(name, header, netlist, jobs, options=None):
    """A deck that runs one race per job (cmems_ff, vtune_v, code) and prints UP less DN for each."""
    trims = "\n".join(f"vtrim{bit} trim{bit}_source 0 {{trim{bit}*vdd}}\nrtrim{bit} trim{bit}_source TRIM{bit} 1k"
                      for bit in range(TRIM_BITS))
    runs = []
    for index, (cmems_ff, vtune_v, code) in enumerate(jobs):
        settings = "\n".join(f"alterparam {key}={value}" for key, value in trim_parameters(code).items())
        runs.append(JOB.format(cmems=f"{cmems_ff:.4f}", vtune=vtune_v, trims=settings, stop=STOP_NS, index=index))
    return BENCH.format(name=name, header=header, netlist=netlist, root=ROOT, vth=VTH_V, pad=PAD_FF, trims=trims,
                        jobs="\n".join(runs), options=options or SOLVER_OPTIONS[0])


def race_differences(folder, name, header, netlist, jobs):
    """UP less DN in seconds, and the pad in fF, for each job."""
    wanted = [f"{kind}{index}" for index in range(len(jobs)) for kind in ("difference", "fired", "pad_scale")]
    # Steps of at most 0.5 ns carry the comparators through their edges. A deck that still stops
    # with "timestep too small" is run again with the next integration method.
    problems = []
    for attempt, options in enumerate(SOLVER_OPTIONS):
        try:
            figures = ngspice.run(race_deck(name, header, netlist, jobs, options), folder, f"{name}_{attempt}", wanted)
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
        results.append((figures[f"difference{index}"], PAD_FF * figures[f"pad_scale{index}"]))
    return results


def balance_errors(folder, name, header, netlist, code, centres_ff=None, slopes=None, targets=TARGETS_FF):
    """Balance capacitance less target in fF for each target at one code, and UP less DN per fF.

    Without slopes each target gets two races SPREAD_FF either side of its centre. With slopes (s/fF,
    from two races at another code) one race at the centre is enough, the difference being linear
    in the sense capacitance."""
    centres_ff = list(centres_ff or targets)
    offsets = (0.0,) if slopes else (-SPREAD_FF, SPREAD_FF)
    jobs = [(centre - PAD_FF + offset, tuning_voltage(target), code)
            for target, centre in zip(targets, centres_ff) for offset in offsets]
    results = race_differences(folder, name, header, netlist, jobs)
    errors, found = [], []
    for number, target in enumerate(targets):
        races = [(jobs[index][0] + pad_ff, difference) for index, (difference, pad_ff)
                 in enumerate(results) if index // len(offsets) == number]
        if slopes:
            capacitance, difference = races[0]
            races.append((capacitance + 1.0, difference + slopes[number]))
        errors.append(balance_capacitance(races) - target)
        found.append((races[-1][1] - races[0][1]) / (races[-1][0] - races[0][0]))
    return errors, found


def trim_search(folder, header, netlist):
    """The trim code and its errors, searched at 27 C and nominal supply on the corner's process.

    Two races a target at code 13 give the errors and the slopes, one race at code 21 gives the
    balance step a code, a straight-line model picks the code whose worst error is least, and that
    code is raced once a target; at most SEARCH_ROUNDS codes follow code 13."""
    folder = Path(folder)
    trim_header = folder / "trim_header.spice"
    trim_header.write_text(ngspice.header(header, temp=TRIM_TEMP_C, vdd=TRIM_VDD_V))
    errors, slopes = balance_errors(folder, f"trim{NOMINAL_CODE}", trim_header, netlist, NOMINAL_CODE)
    simulated = {NOMINAL_CODE: errors}
    probe = NOMINAL_CODE + 8
    probe_error = balance_errors(folder, f"trim{probe}", trim_header, netlist, probe, [320.0], slopes[1:2],
                                 targets=(320.0,))[0][0]
    step_ff = (probe_error - errors[1]) / (probe - NOMINAL_CODE)
    if step_ff <= 0:
        raise ngspice.SimulationError(f"a trim code moves the balance by {step_ff:.3g} fF, not upward")
    for _ in range(SEARCH_ROUNDS):
        anchor = best_code(simulated)
        predicted = predicted_errors(simulated[anchor], anchor, step_ff)
        guess = best_code(predicted)
        if guess in simulated:
            break
        centres = [target + error for target, error in zip(TARGETS_FF, predicted[guess])]
        simulated[guess] = balance_errors(folder, f"trim{guess}", trim_header, netlist, guess, centres, slopes)[0]
    code = best_code(simulated)
    return code, simulated[code]


def trim_code(header, netlist, folder):
    """The code picked at 27 C and nominal supply, for benches that start from a trimmed sensor."""
    return trim_search(folder, header, netlist)[0]
