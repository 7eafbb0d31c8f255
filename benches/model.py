"""Loop model at the corner: characterises the blocks through the corner's header and netlist, then prints the
target step's settling, the wake-up to LOCK with the sequencer's RTL and the linearity of the settled capacitance."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taivar import characterise, model, sensor  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vddh, temp = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VDDH", "TEMP"))

    # The races run at the nominal code, and the model moves its reference so that the race balances at 320 fF at
    # the corner: a trim without its quantization. The hold bench runs the model at the trim search's own code.
    parameters, simulation_cpu_s = characterise.characterise(folder, header, netlist, vdd, vddh, temp)
    path = folder / "model_parameters.json"
    characterise.write_parameters(parameters, path)
    for name in characterise.SCALARS:
        print(f"{name} = {parameters[name]:.6g}")

    loop = model.Loop(characterise.read_parameters(path))
    race, pwm = loop.race, loop.pwm
    print(f"ramp_ns_per_ff = {race.ns_per_ff:.5f}")
    print(f"ramp_ua = {race.ramp_ua:.4f}")
    print(f"sense_delay_ns = {race.sense_delay_ns:.3f}")
    print(f"reference_delay_ns = {race.reference_delay_ns:.3f}")
    print(f"trim_ff = {race.trim_ff:.3f}")
    print(f"pwm_gain_per_v = {pwm.gain_per_v:.4f}")
    print(f"pwm_gap_pct = {pwm.gap * 100:.3f}")
    for target in sensor.TARGETS_FF:
        settled = loop.settled_state(target)
        print(f"settled_{target:.0f}_ff = {settled['capacitance_ff']:.3f}")
        print(f"settled_{target:.0f}_duty = {settled['duty']:.4f}")

    settle_us, final_ff, trace = model.step_settling(loop)
    # The step's capacitance cycle by cycle, for the datasheet's plot
    rows = [f"{(number + 1) * model.PERIOD_NS / 1000:g} {cycle.capacitance_ff:.4f}" for number, cycle in enumerate(trace)]
    (folder / "model_step.txt").write_text("time_us capacitance_ff\n" + "\n".join(rows) + "\n")
    print(f"step_final_ff = {final_ff:.3f}")
    print(f"settle_us = {settle_us:g}")

    tunings, settled = model.linearity_sweep(loop)
    for vtune, capacitance in zip(tunings, settled):
        print(f"linearity_point = {vtune:.5f} V {capacitance:.3f} fF")
    print(f"linearity_pct = {model.linearity_pct(tunings, settled):.4f}")

    lock_us, release_cycles, _ = model.wake_with_sequencer(path, folder)
    print(f"release_cycles = {release_cycles}")
    print(f"wake_lock_us = {lock_us:g}")

    print(f"simulation_cpu_s = {simulation_cpu_s:.1f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")


if __name__ == "__main__":
    main()
