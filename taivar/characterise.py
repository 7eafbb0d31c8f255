"""Block runs at the corner that parameterise the loop model, and the parameter file that they fill."""

import json
import math
import re
from pathlib import Path

from taivar import loop, loopfilter, ngspice

ROOT = Path(__file__).resolve().parent.parent

# Every figure that the model reads, with its unit. A parameter file that lacks one, or holds one that is not a
# finite number of the right sign, is refused.
SCALARS = {
    "vdd_v": "V", "vddh_v": "V", "temp_c": "C",
    "release_ns": "ns", "window_end_ns": "ns", "window_ns": "ns",
    "integral_up_ua": "uA", "integral_down_ua": "uA", "proportional_up_ua": "uA", "proportional_down_ua": "uA",
    "integrator_leakage_na": "nA",
    "integrator_pf": "pF", "hold_pf": "pF", "lowpass_pf": "pF", "lowpass_kohm": "kohm",
    "bias_startup_us": "us", "pwm_acquire_us": "us",
}
SIGNED = {"integrator_leakage_na"}
CURVES = {
    "race": ("capacitance_ff", "tuning_v", "sense_edge_ns", "reference_edge_ns", "sense_cross_ns",
             "reference_cross_ns", "sense_rms_v"),
    "pwm": ("control_v", "duty"),
}


class ParameterError(ValueError):
    pass


# PARAMETER FILE

def check_parameters(parameters):
    """The parameters, after making sure that every figure is there and is a finite number of the right sign."""
    if not isinstance(parameters, dict):
        raise ParameterError("the parameters are not a table of names")
    for name in SCALARS:
        value = parameters.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"parameter {name} is {value!r}, not a finite number")
        if name not in SIGNED and name != "temp_c" and value <= 0:
            raise ParameterError(f"parameter {name} is {value}, not positive")
    for curve, columns in CURVES.items():
        table = parameters.get(curve)
        if not isinstance(table, dict):
            raise ParameterError(f"the {curve} table is missing")
        lengths = set()
        for column in columns:
            values = table.get(column)
            if not isinstance(values, list) or not values:
                raise ParameterError(f"column {column} of the {curve} table is missing")
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                       for value in values):
                raise ParameterError(f"column {column} of the {curve} table holds a value that is no finite number")
            lengths.add(len(values))
        if len(lengths) != 1 or lengths.pop() < 3:
            raise ParameterError(f"the {curve} table's columns are of unequal length or shorter than 3")
    return parameters


def write_parameters(parameters, path):
    Path(path).write_text(json.dumps(check_parameters(parameters), indent=1, sort_keys=True) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file at {path}")
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise ParameterError(f"{path} is not a parameter file: {problem}") from None
    return check_parameters(parameters)


# NETLIST TEXT

CMIM = re.compile(r"\bcap_cmim\b.*?\bw\s*=\s*(\S+).*?\bl\s*=\s*(\S+)", re.I)


def instance_line(text, subcircuit, instance):
    """The line of one instance inside one subcircuit of a netlist, continuation lines joined."""
    lines = text.replace("\n+", " ").split("\n")
    inside = False
    found = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == instance.lower():
            found.append(line)
    if len(found) != 1:
        raise ParameterError(f"{len(found)} instances {instance} in {subcircuit}, not one")
    return found[0]


def cmim_size(text, subcircuit, instance):
    """(w, l) of a cap_cmim instance as drawn, in the netlist's own words (such as 93.4u)."""
    match = CMIM.search(instance_line(text, subcircuit, instance))
    if not match:
        raise ParameterError(f"{instance} in {subcircuit} is no cap_cmim with w and l")
    return match[1], match[2]


# DECKS

def deck(title, body, header, netlist, extra=()):
    """A deck from a bench's own text (its title line dropped) that includes the corner's header and netlist."""
    includes = [header, netlist, ngspice.standard_cells(), *extra]
    lines = body.split("\n", 1)[1] if "\n" in body else ""
    text = "\n".join([f"* {title}", *(f".include {path}" for path in includes), lines.replace("$ROOT", str(ROOT))])
    return text


def bench_deck(title, name, header, netlist, extra=()):
    return deck(title, (ROOT / "benches" / name).read_text(), header, netlist, extra)


CAPACITORS = """* loop model capacitors
* Each capacitor as drawn takes 1 uA from 0.1 us; the low-pass output also relaxes through its resistor.
xintegrator_capacitor integrator 0 cap_cmim w={integrator_w} l={integrator_l}
iintegrator 0 integrator pulse(0 1u 0.1u 1n 1n 10u 20u)
xhold_capacitor hold 0 cap_cmim w={hold_w} l={hold_l}
ihold 0 hold pulse(0 1u 0.1u 1n 1n 10u 20u)
xlowpass 0 0 lowpass taivar_lowpass
ilowpass 0 lowpass pulse(0 1u 0.1u 1n 1n 10u 20u)
.options method=gear reltol=1e-4
.control
tran 2n 8.1u 0 5n
meas tran integrator_start find v(integrator) at=0.2u
meas tran integrator_end find v(integrator) at=1.2u
meas tran hold_start find v(hold) at=0.2u
meas tran hold_end find v(hold) at=1.2u
meas tran lowpass_start find v(lowpass) at=0.15u
meas tran lowpass_early find v(lowpass) at=0.2u
meas tran lowpass_end find v(lowpass) at=8.1u
let integrator_pf = 1e-6 * 1e-6 / (integrator_end - integrator_start) * 1e12
let hold_pf = 1e-6 * 1e-6 / (hold_end - hold_start) * 1e12
let lowpass_kohm = lowpass_end / 1e-6 / 1e3
echo "integrator_pf = $&integrator_pf"
echo "hold_pf = $&hold_pf"
echo "lowpass_kohm = $&lowpass_kohm"
echo "lowpass_start_v = $&lowpass_start"
echo "lowpass_early_v = $&lowpass_early"
.endc
.end
"""


def race_body(code):
    """The race deck with its trim pins at this code."""
    bits = " ".join(f"{name}={value}" for name, value in loop.trim_bits(code).items())
    return ngspice.replace_once((ROOT / "benches/model_race.sp").read_text(),
                                ".param trim_bit0=1 trim_bit1=0 trim_bit2=1 trim_bit3=1 trim_bit4=0", f".param {bits}")


def lowpass_capacitance_pf(resistance_kohm, start_v, early_v, span_s=50e-9, current_a=1e-6):
    """The low-pass capacitor from its voltage 50 ns apart early in a 1 uA charge: dV = (I - V / R) dt / C."""
    mean_v = (start_v + early_v) / 2
    rise_v = early_v - start_v
    if rise_v <= 0:
        raise ParameterError(f"the low-pass output fell from {start_v} to {early_v} V under a charging current")
    return (current_a - mean_v / (resistance_kohm * 1e3)) * span_s / rise_v * 1e12


def characterise(folder, header, netlist, vdd, vddh, temp, code=loop.TRIM_NOMINAL):
    """Run every block deck at the corner, the races at this trim code, and return the model's parameters and the
    CPU seconds spent."""
    folder = Path(folder)
    text = Path(netlist).read_text()
    # The drawn sensor comes in the netlist; where it is not drawn, its schematic is included.
    schematic = ngspice.schematic_path_unless_given(netlist, "taivar_sensor")
    sensor_cell = [] if schematic is None else [schematic]
    cpu_s = 0.0
    parameters = {"vdd_v": vdd, "vddh_v": vddh, "temp_c": temp}

    # RACE
    race_names = ["race_capacitance_ff", "race_tuning_v", "release_ns", "window_end_ns", "sense_cross_ns",
                  "sense_edge_ns", "reference_cross_ns", "reference_edge_ns", "sense_rms_v"]
    figures = ngspice.run(deck(f"loop model races at trim code {code}", race_body(code), header, netlist, sensor_cell),
                          folder, "model_race", race_names)
    cpu_s += figures["cpu_s"]
    printed = ngspice.figures((folder / "model_race.log").read_text())
    columns = {name: printed[name] for name in race_names}
    if len({len(values) for values in columns.values()}) != 1 or len(columns["sense_edge_ns"]) < 3:
        raise ParameterError("the race deck printed an unequal or too short set of races")
    parameters["release_ns"] = max(columns["release_ns"])
    parameters["window_end_ns"] = min(columns["window_end_ns"])
    parameters["race"] = {
        "capacitance_ff": columns["race_capacitance_ff"], "tuning_v": columns["race_tuning_v"],
        "sense_edge_ns": columns["sense_edge_ns"], "reference_edge_ns": columns["reference_edge_ns"],
        "sense_cross_ns": columns["sense_cross_ns"], "reference_cross_ns": columns["reference_cross_ns"],
        "sense_rms_v": columns["sense_rms_v"],
    }

    # WINDOW THRESHOLD
    figures = ngspice.run(bench_deck("race logic", "race.sp", header, netlist), folder, "model_window",
                          ["window_ns", "reset_delay_ns"])
    cpu_s += figures["cpu_s"]
    parameters["window_ns"] = figures["window_ns"]

    # CHARGE PUMP
    figures = ngspice.run(bench_deck("charge pump", "chargepump.sp", header, netlist), folder, "model_pump",
                          ["up_ua", "down_ua", "proportional_up_ua", "proportional_down_ua", "idle_charge"])
    cpu_s += figures["cpu_s"]
    parameters["integral_up_ua"] = figures["up_ua"]
    parameters["integral_down_ua"] = figures["down_ua"]
    parameters["proportional_up_ua"] = figures["proportional_up_ua"]
    parameters["proportional_down_ua"] = figures["proportional_down_ua"]
    # The ammeter reads current into the virtual ground over 2 us; out of it is positive here, as UP's.
    parameters["integrator_leakage_na"] = -figures["idle_charge"] / 2e-6 * 1e9

    # CAPACITORS
    integrator_w, integrator_l = cmim_size(text, "taivar_integrator", "xcint")
    hold_w, hold_l = cmim_size(text, "taivar_pwm", "xh1")
    body = CAPACITORS.format(integrator_w=integrator_w, integrator_l=integrator_l, hold_w=hold_w, hold_l=hold_l)
    figures = ngspice.run(deck("loop model capacitors", body, header, netlist), folder, "model_capacitors",
                          ["integrator_pf", "hold_pf", "lowpass_kohm", "lowpass_start_v", "lowpass_early_v"])
    cpu_s += figures["cpu_s"]
    parameters["integrator_pf"] = figures["integrator_pf"]
    parameters["hold_pf"] = figures["hold_pf"]
    parameters["lowpass_kohm"] = figures["lowpass_kohm"]
    parameters["lowpass_pf"] = lowpass_capacitance_pf(figures["lowpass_kohm"], figures["lowpass_start_v"],
                                                      figures["lowpass_early_v"])

    # PWM
    figures = ngspice.run(bench_deck("loop model PWM", "model_pwm.sp", header, netlist), folder, "model_pwm", [])
    cpu_s += figures["cpu_s"]
    controls, duties, acquire_us = pwm_points(loopfilter.read_columns(folder / "model_pwm.txt",
                                                                       ["pwm", "control", "drive"]))
    parameters["pwm"] = {"control_v": controls, "duty": duties}
    parameters["pwm_acquire_us"] = acquire_us

    # BIAS
    figures = ngspice.run(bench_deck("bias start-up", "bias.sp", header, netlist), folder, "model_bias",
                          ["startup_us"])
    cpu_s += figures["cpu_s"]
    # The deck prints the release from power-down first and the supply ramp second.
    parameters["bias_startup_us"] = ngspice.figures((folder / "model_bias.log").read_text())["startup_us"][0]
    return check_parameters(parameters), cpu_s


ACQUIRED = 0.005


def pwm_points(columns, period=loopfilter.PERIOD):
    """(control voltages, duties) of each level after the first, read over its last period, and the time from the
    start until the duty of the first level stays within 0.5% of its last period's."""
    time, pwm = columns["time"], columns["pwm"]
    high = sorted(pwm)[int(0.99 * (len(pwm) - 1))]
    if high <= 0:
        raise ParameterError("the PWM output never rises")
    threshold = high / 2
    edges = loopfilter.crossings(time, pwm, threshold)
    levels = loopfilter.steps(time, columns["drive"])
    if len(levels) < 4:
        raise ParameterError(f"{len(levels)} control levels were found, not 4 or more")
    points = []
    for begin, end in levels[1:]:
        start = end - period
        duty = loopfilter.duty_between(time, pwm, edges, start, end, threshold)
        points.append((loopfilter.mean_between(time, columns["control"], start, end), duty))
    points.sort()
    begin, end = levels[0]
    cycles = int((end - begin) / period)
    duties = [loopfilter.duty_between(time, pwm, edges, begin + index * period, begin + (index + 1) * period,
                                      threshold) for index in range(cycles)]
    final = duties[-1]
    late = [index for index, duty in enumerate(duties) if abs(duty - final) > ACQUIRED]
    acquire_us = (late[-1] + 1 if late else 0) * period * 1e6 + 1
    return [control for control, _ in points], [duty for _, duty in points], acquire_us
