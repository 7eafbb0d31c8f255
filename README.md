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

## Results

RESULTS_PLACEHOLDER

## Bad inputs

Each bad input is one whole-circuit run at the typical corner, in `signoff/misuse.toml`, with the sequencer past its bias wait so that the run stays short.

BAD_INPUTS_PLACEHOLDER

A stopped clock is a documented limitation and is not simulated: the sequencer and DRIVE hold their state, and the varactor has no pull-in at 3.63 V and 125 C.

## Simulating the whole circuit

Whole-circuit transients on the kit's PSP103 stop at a Newton run-away inside kit cells, which ngspice 45 cannot recover from with OSDI devices. The whole-circuit benches (`wake`, `hold` and the bad-input runs) therefore preload `build/simulator/osdi_clamp.so`, built by `make` from `simulator/osdi_clamp.c`. It is a simulator workaround, not part of the design: it bounds the kit transistors' terminal voltages in each Newton iterate to -2 to 5.5 V and their change from one iteration to the next to 0.6 V, and it tells ngspice that it limited, so that no limited iterate is taken as converged. Block benches run without it. `tests/test_clamp.py` runs a kit flip-flop with and without it and finds its edges within 10 ppm.

These benches also keep XSPICE's trtol of 1. With ngspice's own 7, one time step held both comparator edges of a race, the race gave no UP or DN pulse, and the loop showed a dead band of several fF that came from the simulator alone (design notes). At trtol 1 the whole circuit costs 15 to 24 s of CPU per simulated microsecond at typical, and each whole-circuit bench prints its `cpu_s_per_us`.

BENCH_TIMES_PLACEHOLDER

## Using it

Two commands do all set-up on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | builds the sizing tables, the varactor model, the sequencer and its gate netlist and the Newton limiting for whole-circuit runs, then runs the whole circuit from power-down through lock at the typical corner and prints its figures (about three hours) |
| `make check` | builds everything and runs the project's tests |

`.ci/run` installs what it needs, runs `make check`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

The project needs `signoff`, the sign-off command of this machine, besides ngspice, OpenVAF, Yosys, Icarus Verilog and gcc, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Folder | Holds |
|---|---|
| `spice/` | one subcircuit a block, `taivar_<block>`, with the reasons for its sizes beside the devices |
| `benches/` | ngspice decks and command benches |
| `simulator/` | the Newton limiting that the whole-circuit benches preload into ngspice |
| `models/` | `varactor.va`, the MEMS bench model |
| `rtl/` | `sequencer.sv` |
| `sizing/` | gm/ID and delay tables from ngspice sweeps |
| `taivar/` | the project's Python: measurements, whole-circuit decks, netlist checks, gate netlist writer, varactor equations |
| `signoff/` | `taivar.toml` with the locked limits, block configurations, the bad-input runs, `pending` |
| `doc/` | block ports, design review, design notes |
| `tests/` | tests of the project's code, `cases/`, `fixtures/`, `faults/` |
