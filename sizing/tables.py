"""Gm/ID and delay tables of the kit's devices, from ngspice sweeps at the typical corner."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"

# DEVICES
# name: (library, polarity, drain-source volts, gate sweep top, lengths in um)
DEVICES = {
    "sg13_lv_nmos": ("cornerMOSlv.lib", 1, 0.6, 1.2, [0.13, 0.5, 1, 2, 4, 10]),
    "sg13_lv_pmos": ("cornerMOSlv.lib", -1, 0.6, 1.2, [0.13, 0.5, 1, 2, 4, 10]),
    "sg13_hv_nmos": ("cornerMOShv.lib", 1, 1.65, 3.3, [0.45, 1, 2, 4]),
    "sg13_hv_pmos": ("cornerMOShv.lib", -1, 1.65, 3.3, [0.4, 1, 2, 4]),
}
WIDTH_UM = 2.0
QUANTITIES = ["ids", "gm", "gds", "cgg"]
LOADS_FF = [2, 5, 10, 20, 50, 100]


def ngspice(deck, folder):
    init = Path(folder, ".spiceinit")
    osdi = Path(os.path.expandvars(OSDI))
    init.write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted(osdi.glob("*.osdi"))))
    path = Path(folder, "deck.sp")
    path.write_text(os.path.expandvars(deck))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    if done.returncode != 0 or "rror" in done.stdout:
        sys.exit(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return done.stdout


def read_columns(path, names):
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        values = [float(word) for word in words]
        if len(values) != 2 * len(names):
            sys.exit(f"{path}: expected {2 * len(names)} columns, got {len(values)}")
        rows.append(dict(zip(["vgs", *names], [values[0], *values[1::2]])))
    if not rows:
        sys.exit(f"{path}: no data")
    return rows


def sweep_device(name, folder):
    library, sign, vds, top, lengths = DEVICES[name]
    table = []
    for length in lengths:
        instance = f"@n.xm1.n{name}"
        saves = " ".join(f"{instance}[{quantity}]" for quantity in QUANTITIES)
        deck = f"""* {name} l={length}u
.lib {MODELS}/{library} mos_tt
vd d 0 {sign * vds}
vg g 0 0
xm1 d g 0 0 {name} w={WIDTH_UM}u l={length}u
.control
save {saves}
dc vg 0 {sign * top} {sign * 0.01}
wrdata sweep.txt {saves}
.endc
.end
"""
        ngspice(deck, folder)
        for row in read_columns(Path(folder, "sweep.txt"), QUANTITIES):
            current = abs(row["ids"])
            if current < 1e-12:
                continue
            gm, gds, cgg = abs(row["gm"]), abs(row["gds"]), abs(row["cgg"])
            table.append({
                "length_um": length,
                "vgs_v": round(abs(row["vgs"]), 4),
                "id_per_um_a": current / WIDTH_UM,
                "gm_id": gm / current,
                "gm_gds": gm / gds if gds else math.inf,
                "ft_hz": gm / (2 * math.pi * cgg) if cgg else 0.0,
                "cgg_per_um_f": cgg / WIDTH_UM,
            })
    return table


def inverter_delays(folder):
    table = []
    for load in LOADS_FF:
        deck = f"""* inverter delay {load} fF
.lib {MODELS}/cornerMOSlv.lib mos_tt
.include {CELLS}
vdd vdd 0 1.2
vin a 0 pulse(0 1.2 1n 50p 50p 4n 10n)
x1 y a vdd 0 sg13g2_inv_1
c1 y 0 {load}f
.tran 1p 12n
.control
run
meas tran fall_s trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran rise_s trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.endc
.end
"""
        text = ngspice(deck, folder)
        found = {}
        for line in text.split("\n"):
            words = line.replace("=", " = ").split()
            if len(words) >= 3 and words[0] in ("fall_s", "rise_s") and words[1] == "=":
                found[words[0]] = float(words[2])
        if len(found) != 2:
            sys.exit(f"inverter delay at {load} fF: measures missing")
        table.append({"load_ff": load, "rise_ps": found["rise_s"] * 1e12, "fall_ps": found["fall_s"] * 1e12})
    return table


def write(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        for row in table:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        for name in DEVICES:
            write(arguments.output / f"{name}.csv", sweep_device(name, folder))
        write(arguments.output / "inverter_delay.csv", inverter_delays(folder))


if __name__ == "__main__":
    main()
