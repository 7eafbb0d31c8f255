"""Whole-circuit decks of the macro for the command benches: wake-up, hold and the bad-input runs."""

import math
from pathlib import Path

from taivar import loop, netlist, ngspice

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "build/rtl/sequencer.vvp"
GATES = ROOT / "build/rtl/sequencer_gates.spice"
# XSPICE's trtol of 1 is kept: at ngspice's own 7 one time step spanned both comparator edges of a
# race, so races a few ns apart gave no UP or DN pulse at all.
OPTIONS = "reltol=1e-3 klu"
# Steps of up to 20 ns let the PWM's comparators cross up to 10 ns late on their 0.3 mV/ns ramps, so the duty
# jumped by up to 1% from cycle to cycle and the membrane wandered; 5 ns keeps it within 0.1%.
MAXIMUM_STEP_NS = 5


def deck(title, header, netlist, parameters, stop_us, control, initial="", sequencer=SEQUENCER, options=OPTIONS,
         maximum_step_ns=MAXIMUM_STEP_NS):
    """A deck of the macro with the sources and loads of benches/macro.spice and the sequencer, its RTL through
    d_cosim or, where sequencer is GATES, its kit-cell gate netlist."""
    if not Path(sequencer).is_file():
        raise ngspice.SimulationError(f"the sequencer is not built at {sequencer}")
    if Path(sequencer) == GATES:
        cosim = f".include {GATES}"
    else:
        cosim = ngspice.replace_once((ROOT / "benches/sequencer_cosim.spice").read_text(),
                                     "$ROOT/build/rtl/sequencer.vvp", str(sequencer))
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    bench = (ROOT / "benches/macro.spice").read_text()
    return f"""* {title}
.include {header}
.include {netlist}
.include {ngspice.standard_cells()}
.include {ROOT}/spice/taivar.spice
.include {ROOT}/spice/taivar_sensor.spice
{cosim}
.param {settings}
.options {options}
{bench}
{initial}
.tran 2n {stop_us}u 0 {maximum_step_ns}n
.control
{control}
.endc
.end
"""


def pins(vtune_v, code, coupling_f=0.0, pd_release_us=2.0, pd_again_us=1e6, start_position=None, start_release_us=0.0):
    """Deck parameters for the bench's sources: tuning voltage, trim code, coupling, PD release and PD's return,
    and, when a run starts from a settled state, the membrane's position and the time it is let go (at rest
    and free when start_position is None)."""
    if not pd_release_us < pd_again_us:
        raise ValueError(f"PD returns at {pd_again_us} us, before its release at {pd_release_us} us")
    if start_position is not None and not (math.isfinite(start_position) and start_position > -1):
        raise ValueError(f"a start position of {start_position} sense gaps is no position of the membrane")
    if not (math.isfinite(start_release_us) and start_release_us >= 0):
        raise ValueError(f"the membrane cannot be let go at {start_release_us} us")
    start = {"start_held": 0, "start_position": 0.0, "start_release": 0.0} if start_position is None else \
        {"start_held": 1, "start_position": f"{start_position:.6f}", "start_release": f"{start_release_us}u"}
    return {"vtune_target": f"{vtune_v:.6f}", "pd_release": f"{pd_release_us}u", "pd_again": f"{pd_again_us}u",
            "coupling": coupling_f} | start | loop.trim_bits(code)


def settled_error(first_f, second_f, target_f, lock_s, window_start_us, drift_limit_ff):
    """Capacitance of the last window less the target in fF, and the drift between the two windows in fF.

    The error is nan, which fails its row, when LOCK never rose or rose after the first window began, or when
    the two windows differ by more than drift_limit_ff."""
    for value in (first_f, second_f, target_f):
        if not math.isfinite(value) or not 1e-14 < value < 1e-12:
            raise ValueError(f"a capacitance of {value} F is no sense capacitance (is it in fF?)")
    drift_ff = (second_f - first_f) * 1e15
    locked = lock_s is not None and math.isfinite(lock_s) and lock_s * 1e6 < window_start_us
    error_ff = (second_f - target_f) * 1e15 if locked and abs(drift_ff) <= drift_limit_ff else math.nan
    return error_ff, drift_ff


def cycles_after(edge_s, start_us, period_us=1.0):
    """Whole clock periods from start_us until an edge at edge_s, counting a period that has begun."""
    if edge_s is None or not math.isfinite(edge_s):
        return math.nan
    elapsed = edge_s * 1e6 - start_us
    if elapsed < 0:
        raise ValueError(f"the edge at {edge_s * 1e6:.3f} us comes before the start at {start_us} us")
    return math.ceil(elapsed / period_us - 1e-9)


# DRIVE MAP
# The sensor, race, PWM, level shifter and driver as wired in taivar, with the bias, common-mode buffer and
# clock gate, and without the pump, the integrator and the sequencer. The bench feeds the low-pass from a
# source and pins the membrane at the target, so the drive that a control voltage gives, and the sense
# electrode's voltage that pulls on the membrane, are read with the loop open.
DRIVE_KEPT = ("xpd_buffer", "xpd_inverter", "xclock_gate", "xbias", "xcommon", "xsensor", "xrace", "xpwm",
              "xlevelshift", "xdriver")
DRIVE_PORTS = "VDD VSS VDDH CLK PD VTH VTUNE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE DRIVE control"

DRIVE_BENCH = """* drive against control voltage, {title}
.include {header}
.include {netlist}
.include {cells}
.include {root}/spice/taivar_sensor.spice
{circuit}
.options {options}

* SUPPLIES
vcore supply_core 0 {{vdd}}
rcore supply_core vdd_pin 0.5
vhigh supply_high 0 {{vddh}}
rhigh supply_high vddh_pin 0.5

* PINS
vclock clock_source 0 pulse(0 {{vdd}} 0.5u 1n 1n 499n 1u)
rclock clock_source clk_pin 1k
vpd pd_source 0 pwl(0 {{vdd}} {release}u {{vdd}} {release_end}u 0)
rpd pd_source pd_pin 1k
vthreshold vth_source 0 0.25
rthreshold vth_source vth_pin 100k
cthreshold vth_pin 0 100p
vtune vtune_source 0 {vtune}
rtune vtune_source vtune_pin 100k
ctune vtune_pin 0 100p
{trims}
* The low-pass of the macro, fed from a stepped source in place of the integrator
vlevel level 0 pwl({steps})
xlowpass 0 level control taivar_lowpass

xdut vdd_pin 0 vddh_pin clk_pin pd_pin vth_pin vtune_pin trim0 trim1 trim2 trim3 trim4 sense drive control taivar_drive
* The membrane is pinned at the target, so both electrodes have their capacitance there.
nvar drive sense 0 varactor_model
.model varactor_model varactor start_held=1 start_position={position} start_release=1

.tran 2n {stop}u 0 {step}n
.control
save v(drive) v(vddh_pin) v(sense)
run
let square = v(drive) * v(drive)
let sense_square = v(sense) * v(sense)
{measures}
.endc
.end
"""
DRIVE_MEASURE = """meas tran square{index} avg square from={begin}u to={end}u
meas tran high{index} avg v(vddh_pin) from={begin}u to={end}u
meas tran sense{index} avg sense_square from={begin}u to={end}u
let fraction{index} = square{index} / (high{index} * high{index})
let sense_rms{index} = sqrt(sense{index})
echo "drive_square{index} = $&fraction{index}"
echo "sense_rms{index} = $&sense_rms{index}"
"""
DRIVE_RELEASE_US = 1.0
# The PWM's ramp servo acquires from its power-down state before the first level is read.
DRIVE_ACQUIRE_US = 16.0
# Each level stands this long, and its last cycles are read once the low-pass has settled.
DRIVE_LEVEL_US = 4.0
DRIVE_READ_US = 3.0
DRIVE_SPREAD_V = 0.02


def drive_circuit(text):
    """The subcircuit taivar_drive: the blocks of taivar in text that turn a control voltage into DRIVE."""
    dropped = []
    for statement in netlist.statements(text):
        words = statement.split()
        if words[0].lower().startswith("x") and not netlist.WIRE.match(statement):
            dropped.append(words[0].lower())
    dropped = tuple(name for name in dict.fromkeys(dropped) if name not in DRIVE_KEPT)
    circuit, nets = netlist.part(text, "taivar", "taivar_drive", dropped, DRIVE_PORTS, DRIVE_KEPT)
    if "control" not in nets or "ramp_reset" not in nets or "sense_fired" not in nets:
        raise ValueError("taivar's PWM has no control input or ramp reset")
    return circuit


def drive_levels(guess_v, spread_v=DRIVE_SPREAD_V):
    """Three control voltages around a guess, below, at and above it."""
    if not (math.isfinite(guess_v) and loop.PWM_FOOT_V <= guess_v <= loop.PWM_FOOT_V + loop.PWM_SPAN_V):
        raise ValueError(f"a control voltage of {guess_v} V is outside the PWM's range")
    return [guess_v - spread_v, guess_v, guess_v + spread_v]


def drive_deck(title, header, netlist_path, position, levels, vtune_v, code, options=OPTIONS):
    """A deck that steps the low-pass input through levels and prints for each the mean square of DRIVE over
    VDDH squared, drive_square0 to drive_squareN, and the rms voltage of SENSE, sense_rms0 to sense_rmsN."""
    times, measures, edges = [], [], []
    start = DRIVE_ACQUIRE_US - DRIVE_LEVEL_US
    for index, level in enumerate(levels):
        begin = start + index * DRIVE_LEVEL_US
        edges.append(f"{begin:g}u {level:.6f} {begin + 0.001:g}u {level:.6f}" if index == 0 else
                     f"{begin:g}u {levels[index - 1]:.6f} {begin + 0.001:g}u {level:.6f}")
        end = begin + DRIVE_LEVEL_US
        measures.append(DRIVE_MEASURE.format(index=index, begin=f"{end - DRIVE_READ_US:g}", end=f"{end:g}"))
    steps = f"0 {levels[0]:.6f} " + " ".join(edges)
    stop = start + len(levels) * DRIVE_LEVEL_US
    circuit = drive_circuit((ROOT / "spice/taivar.spice").read_text())
    trims = "\n".join(f"vtrim{bit} trim{bit}_source 0 {{vdd * {value}}}\nrtrim{bit} trim{bit}_source trim{bit} 1k"
                       for bit, value in enumerate(loop.trim_bits(code).values()))
    return DRIVE_BENCH.format(title=title, header=header, netlist=netlist_path, cells=ngspice.standard_cells(),
                              root=ROOT, circuit=circuit, options=options, vtune=f"{vtune_v:.6f}", trims=trims,
                              release=DRIVE_RELEASE_US, release_end=f"{DRIVE_RELEASE_US + 0.001:g}", steps=steps,
                              position=f"{position:.6f}", stop=f"{stop:g}", step=MAXIMUM_STEP_NS, measures="".join(measures)), stop


def control_for(levels, squares, wanted):
    """The control voltage whose drive has the wanted mean square over VDDH squared, by straight lines between
    the measured levels. The drive must grow with the control voltage and the wanted value lie between two
    measured levels."""
    points = sorted(zip(levels, squares))
    if len(points) < 2 or not all(math.isfinite(value) for point in points for value in point):
        raise ValueError(f"levels {levels} and drives {squares} are no drive map")
    if not 0 <= wanted <= 1:
        raise ValueError(f"a drive of {wanted} of VDDH squared is outside 0 to 1")
    if any(later[1] <= earlier[1] for earlier, later in zip(points, points[1:])):
        raise ValueError(f"the drive does not grow with the control voltage: {points}")
    for (low_v, low), (high_v, high) in zip(points, points[1:]):
        if low <= wanted <= high:
            return low_v + (wanted - low) * (high_v - low_v) / (high - low)
    raise ValueError(f"a drive of {wanted:.4f} lies outside the measured {points[0][1]:.4f} to {points[-1][1]:.4f}")
