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

The figures below come from the CI run of commit 8c671d9 on this machine, a clean clone running `.ci/run` on 8 cores, which exited 0 in about 41 minutes with 160.1 minutes of CPU over every bench. It ended in SIGNOFF PASS for the loop filter, power and bad-input configurations, and in SIGNOFF OPEN for the macro, the review runs, the sensor block and the drawn sensor. Every figure is from the schematic. None is from an extracted layout: the sensor core is drawn and checked on its own, but its extracted netlist is not yet in the macro's benches. None is from the loop model, which is not built yet. `signoff run` writes the whole table to `build/signoff/<configuration>/spec/table.md`.

| Specification row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Balance error after trim, 280 fF | within 3 fF | -4.76 fF | fast | missed, pending |
| Balance error after trim, 320 fF | within 3 fF | 0.57 fF | slow | met on the schematic |
| Balance error after trim, 355 fF | within 3 fF | 3.48 fF | fast | missed, pending |
| Untrimmed balance error, 20 mismatch samples | within 10 fF | -6.94 fF | typical | met on the schematic |
| Settled capacitance after wake-up, whole circuit | within 3 fF | -0.46 fF | typical | met on the schematic |
| Settled capacitance while holding, whole circuit | within 3 fF | none | every corner | not settled at any corner, pending |
| Active power, from the hold run | 600 uW | 216.0 uW | typical | met on the schematic |
| Power-down current | 2 uA | 0.829 uA | fast | met on the schematic |
| Integrator amplifier phase margin | 45 deg | 54.5 deg | slow | met on the schematic |
| Bias start-up from PD and from a supply ramp | 50 us | 5.49 us | slow | met on the schematic |
| Capacitance noise, estimated from .noise (stretch) | 0.5 fF | 0.28 fF | fast | met on the schematic |
| Step settling, wake-up to lock, linearity, agreement | see the specification | none | | the loop model is not built, pending |
| Sequencer bench, reset test and flow | see the specification | none | | not built, pending |

- The balance rows come from a deck that holds the bias, sensor, race, pump, integrator and common-mode buffer as wired in the macro. The comparator's input pair runs in triode across the thresholds behind its cascodes, so the charge it draws from the ramp moves with the threshold and the corner and tilts the balance with VTUNE, which the trim at 27 C cannot take out. Input stages that kept the pair saturated took the tilt out, but doubled the comparator's offset and broke the untrimmed mismatch row, so the first-cut stage stays and the outer rows are pending (design notes, "The comparator keeps its first-cut input stage").
- The trim picked codes 13, 4 and 24 at typical, slow and fast, each at least three codes from either end of the range.
- The wake run released the integrator 64 cycles after PD release, raised LOCK 164.5 us after it, and read an error of -0.46 fF with its last two 10 us windows 0.044 fF apart (300 us run, code 13, 216.0 uW, 7.28 s of CPU per simulated us).
- The hold runs start at the race's balance at the corner with a measured drive. Their 20 us windows from 45 to 85 us differed by 0.226, 0.255 and 0.223 fF at typical, slow and fast, against 0.15 fF, so none gave a figure; in the CI run of commit 1859efd, whose balance deck stepped at 3 ns and started the fast run elsewhere, fast had read -1.88 fF. The capacitance still wanders by about 0.5 fF with a period near 80 us, from duty jumps of single cycles whose cause is unknown (design notes, "The hold run after the new start").
- On the macro's own bias every block row of the sensor and the loop filter is met at every corner but the comparator's offset (1.71 mV against 0.8 mV) and its input charge slope, which carry the cause above.

`signoff/pending` lists every row that is not met and every part not yet built, with its reason.

## Bad inputs

Each bad input is one whole-circuit run at the typical corner, in `signoff/misuse.toml`, with the sequencer past its bias wait so that the run stays short. A run ends 8 cycles after LOCK could first have risen, at 26 us, and the run with VTUNE above its range at 36 us, since the loop goes down more slowly there.

| Case | Expected | Result in the CI run of commit 1859efd (schematic, typical), the same in that of 8c671d9 |
|---|---|---|
| VTUNE at 0.15 V, below its range | the loop goes to full drive and LOCK stays low | duty 99.5% at the end, LOCK at most 0.002% of VDD |
| VTUNE at 0.35 V, above its range | the loop goes to no drive and LOCK stays low | duty 1.3% at the end, LOCK at most 0.002% of VDD |
| VTUNE at 0.9 V, above the reference ramp's reach | no race is valid and LOCK stays low | LOCK at most 0.002% of VDD |
| Open SENSE (the varactor unbonded) | the loop saturates at one end with LOCK low | duty 0.9% at the end, LOCK at most 0.002% of VDD |
| PD in the middle of a run, 200 ns after CLK rise with DRIVE high | DRIVE low within a clock period, every bias off | DRIVE at 3.3 V when PD rose and low 6.4 ns later, VBN at 0.0015 mV and VBP 0.018 mV below VDD after 1 us, 0.019 uA from both supplies |
| Any TRIM code | the trim bench searches all codes 0 to 31 | codes 13, 4 and 24 chosen at the three corners (trim bench) |
| Power-up with PD low | the power-on reset clears the sequencer from any state | from a supply at 0.4 V with the flip-flops high and low, LOCK at most 0.02% of VDD and the integrator reset at least 0.998 of VDD at every corner (powerup bench of `signoff/review.toml`) |
| PD release with the sequencer's cells behind their header | the reset outlasts the rail's rise | the integrator reset at least 0.935 of VDD and LOCK at 0 at every corner (pd_release bench of `signoff/review.toml`, kit-cell gates) |

A stopped clock is a documented limitation and is not simulated: the sequencer and DRIVE hold their state, and the varactor has no pull-in at 3.63 V and 125 C.

## Simulating the whole circuit

Whole-circuit transients on the kit's PSP103 stop at a Newton run-away inside kit cells, which ngspice 45 cannot recover from with OSDI devices. The whole-circuit benches (`wake`, `hold`, `powerdown`, `pd_release` and the bad-input runs) therefore preload `build/simulator/osdi_clamp.so`, built by `make` from `simulator/osdi_clamp.c`. It is a simulator workaround, not part of the design: it bounds the kit transistors' terminal voltages in each Newton iterate to -2 to 5.5 V and their change from one iteration to the next to 0.6 V, and it tells ngspice that it limited, so that no limited iterate is taken as converged. Block benches run without it. `tests/test_clamp.py` runs a kit flip-flop with and without it and finds its edges within 10 ppm, and the power-down run gives the same current with and without it at typical and fast (design notes).

These benches also keep XSPICE's trtol of 1. With ngspice's own 7, one time step held both comparator edges of a race, the race gave no UP or DN pulse, and the loop showed a dead band of several fF that came from the simulator alone, and trtol 2 and 3 still lost races (design notes). They step at 5 ns at most, since steps of up to 20 ns put the PWM's comparator edges up to 10 ns off on their slow ramps and made the duty jump by up to 1% from cycle to cycle (design notes, "The hold run's slow wander came from the time step"). Each whole-circuit bench prints its `cpu_s_per_us`. The wake run needs 300 us, because the integrator is let go 64 us after PD release with the membrane near 301 fF and the loop's slow pole lies near 70 us, so it is the longest bench.

The hold run starts where its loop will settle. It finds the race's balance at the corner with two races of the balance deck, pins the membrane there, and makes a short run of the whole circuit (16 us) with the integrator at the control voltage of the ideal law. That run measures the drive's mean square and the sense electrode's rms voltage, and the control voltage is moved along the law's slope by the drive's error. The hold run itself then pins the membrane for its first 16 us, while the PWM's servo acquires, and reads two 20 us windows from 45 to 85 us.

d_cosim prints "Error: time reversal" when ngspice rejects an analog step just after the sequencer's output changed, since Icarus cannot step back. The benches accept a lead of the digital side under 100 ps, which changes no level that the sequencer samples, and fail on any larger one; the wake run prints their count as `time_reversals`.

`.ci/run` takes its job counts from the machine's core count: the macro's configuration gets one simulation a core, the bad-input runs one for every four cores, and every other configuration one. It prints the CPU time of each configuration and their sum, which CI must keep within 200 minutes, so that a machine of 2 cores finishes within CI's 120. In the CI run of commit 8c671d9 on 8 cores the macro's configuration took 39.3 minutes and the sum was 160.1 minutes of CPU. Its longest parts were these.

| Bench | Corner | Simulated | CPU per simulated us | CPU |
|---|---|---|---|---|
| `wake` | typical | 300 us | 7.28 s | 36.4 min |
| `hold` | each corner | 85 us after a 16 us start run, with the trim search and two balance races | 7.22, 7.41 and 7.03 s | about 14 min each |
| configuration `taivar` | all | | | 99.6 min |
| configuration `review`, with the hold at 280 fF at fast | all | | | 25.2 min |
| bad-input runs | typical | 26 us, 36 us for VTUNE high, 14 us for PD | | 16.6 min for the five |
| configuration `loopfilter` | all | | | 11.0 min |

## Using it

Two commands do all set-up on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | builds the sizing tables, the varactor model, the sequencer and its gate netlist, the Newton limiting for whole-circuit runs and the drawn sensor core, then runs the wake bench, the whole circuit from power-down through lock at the typical corner, and prints its figures; the run takes about 40 minutes of one core |
| `make check` | builds everything and runs the project's tests |

`.ci/run` installs what it needs, runs `make check`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

The project needs `signoff`, the sign-off command of this machine, besides ngspice, OpenVAF, Yosys, Icarus Verilog, gcc, KLayout with a Python that has its `klayout` module in `$PYTHON_EXE`, Magic and Netgen, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. `gdstk`, `cocotb` (which runs the sequencer's RTL under the loop model in Icarus), `numpy` and `matplotlib` (the datasheet's plots) come from PyPI. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Folder | Holds |
|---|---|
| `spice/` | one subcircuit a block, `taivar_<block>`, with the reasons for its sizes beside the devices |
| `benches/` | ngspice decks and command benches |
| `simulator/` | the Newton limiting that the whole-circuit benches preload into ngspice |
| `layout/` | the gdstk script that draws the sensor core from the kit's PCells, and its picture's renderer |
| `models/` | `varactor.va`, the MEMS bench model |
| `rtl/` | `sequencer.sv` |
| `flow/` | the sequencer's configuration and constraints for the stock OpenROAD flow, and its timing script |
| `sizing/` | gm/ID and delay tables from ngspice sweeps |
| `taivar/` | the project's Python: the loop model and its block runs, measurements, whole-circuit decks, netlist checks, gate netlist writer, varactor equations, cycle-by-cycle trace reader, the drawn trim's steps, the flow's report readers |
| `signoff/` | `taivar.toml` with the locked limits, block configurations, the drawn sensor's configuration, the bad-input runs, `pending` |
| `doc/` | datasheet, block ports, design review, design notes, the plots and the script that makes them |
| `tests/` | tests of the project's code, `cases/`, `fixtures/`, `faults/` |
