# Taivar

Taivar is an analog macro for IHP SG13G2 that holds an off-die MEMS varactor at a programmed sense capacitance from -40 to 125 C. Each rising edge of the 1 MHz clock starts a race between two matched current-charged ramps. One charges the varactor's sense electrode to the threshold VTH, the other charges a trimmed cap_cmim to the tuning voltage VTUNE. Their time difference drives a charge pump into a PI loop filter, whose output sets the duty cycle of a 3.3 V push-pull driver on the varactor's bias electrode. The loop settles where the race is even, so the held capacitance is a straight line in VTUNE.

```
CLK --> race logic <-- comparator <-- sense ramp ---- SENSE (MEMS sense electrode)
           |       <-- comparator <-- reference ramp ---- trimmed cap_cmim (TRIM[4:0])
        UP/DN, VALID, WINDOW
           v
      charge pump --integral--> integrator (OTA, cmim) --> RC low-pass --+
           |                                                             hold cap --> PWM --> level shifter --> HV driver --> DRIVE
           +--proportional--------------------------------------------------^
      sequencer (SystemVerilog): wait, release, lock --> LOCK       bias (self-biased, PD) feeds every block
```

RESULTS_TABLE

## Using it

Two commands do all set-up on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | builds the sizing tables, the varactor model, the sequencer and its gate netlist, then runs the whole circuit from power-down to lock at the typical corner and prints its figures |
| `make check` | builds everything and runs the project's tests |

`.ci/run` installs what it needs, runs `make check`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

The project needs `signoff`, the sign-off command of this machine, besides ngspice, OpenVAF, Yosys and Icarus Verilog, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Folder | Holds |
|---|---|
| `spice/` | one subcircuit a block, `taivar_<block>`, with the reasons for its sizes beside the devices |
| `benches/` | ngspice decks and command benches |
| `models/` | `varactor.va`, the MEMS bench model |
| `rtl/` | `sequencer.sv` |
| `sizing/` | gm/ID and delay tables from ngspice sweeps |
| `taivar/` | the project's Python: measurements, gate netlist writer, varactor equations |
| `signoff/` | `taivar.toml` with the locked limits, block configurations, `pending` |
| `doc/` | block ports, design review, design notes |
| `tests/` | tests of the project's code, `cases/`, `fixtures/`, `faults/` |
