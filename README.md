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

The figures below come from the CI run of the schematic on this machine at the commit before this one, which changed only the documents and the reasons in the pending list. None is from an extracted layout, since nothing is drawn yet, and none is from the loop model, which is not built yet. `signoff run` writes the whole table to `build/signoff/<configuration>/spec/table.md`.

| Specification row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Balance error after trim, 280 / 320 / 355 fF | within 3 fF | -1.44 / 0.54 / 1.61 fF | fast, slow, fast | met on the schematic |
| Untrimmed balance error, 20 mismatch samples | within 10 fF | -10.6 fF | typical, sample 8 | missed, pending |
| Settled capacitance after wake-up, whole circuit | within 3 fF | none | typical | stops with "timestep too small", pending |
| Settled capacitance while holding, whole circuit | within 3 fF | none | every corner | stops with "timestep too small", pending |
| Active power | 600 uW | none | typical | from the hold run, pending |
| Power-down current | 2 uA | 395 uA (3.06 uA in an earlier run) | fast | missed, pending; no operating point at slow |
| Integrator amplifier phase margin | 45 deg | 60.2 deg | slow | met on the schematic |
| Bias start-up from PD and from a supply ramp | 50 us | 4.9 us | slow | met on the schematic |
| Capacitance noise, estimated from .noise (stretch) | 0.5 fF | 0.12 fF | typical | met on the schematic |
| Step settling, wake-up to lock, linearity, agreement | see the specification | none | | the loop model is not built, pending |
| Sequencer bench, reset test and flow | see the specification | none | | not built, pending |

The trim picked codes 13 at typical, 1 at slow and 28 at fast. `signoff/pending` lists every row that is not met and every part not yet built, with its reason.

The whole circuit is still too slow to simulate in CI: a slice of the wake run took about 120 s of CPU per simulated microsecond at `reltol=1e-4` (design notes), and in CI both the wake and the hold run stop with "timestep too small" within 4 us of their start. Both stand on the pending list, and each has a five-minute time-out.

## Bad inputs

These cases are listed with the runs that cover them. None of them has been run on the whole circuit yet, for the reason above.

| Case | Expected | Result |
|---|---|---|
| VTUNE outside 0.21 to 0.29 V | the loop goes to the reachable end and LOCK stays low | not run yet |
| Open SENSE | the loop saturates at one end with LOCK low | not run yet |
| Any TRIM code | the trim bench searches all codes 0 to 31 | codes 1 to 28 chosen at the three corners (trim bench) |
| PD in the middle of a run | DRIVE low within a clock period, every bias off | not run yet |
| Power-up with PD low | the power-on reset clears the sequencer from any state | met at every corner (powerup bench, schematic) |
| Stopped clock | the sequencer and DRIVE hold their state | a documented limitation, not simulated |

The wake run's time was taken from a 3 us slice, not from the CI log, because no full wake run has finished.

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
