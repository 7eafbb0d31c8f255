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

The figures below come from the CI run of commit bacd7a7 on this machine, a clean clone running `.ci/run` on 8 cores, which exited 0 in about 33 minutes with 127.3 minutes of CPU over every bench. The CI run of commit 8b8a53d before it gave the same figures but for the noise estimate, which then still took its bandwidth by hand. It ended in SIGNOFF PASS for the loop filter, power and bad-input configurations, and in SIGNOFF OPEN for the macro, the review runs, the sensor block and the drawn sensor. Figures marked "model" come from the loop model, parameterised from block runs on the schematic at the same corner; the others are from the schematic. None of the table's figures is from an extracted layout. The sensor core is drawn and checked on its own, but the loop's benches hold the sensor's schematic, and on the drawn sensor the three balance rows and the untrimmed mismatch row fail and the loop cannot hold its target. The drawing keeps the schematic's fixed capacitor, so its reference node carries 444.50 fF at code 13 at typical against the schematic's 320 fF, more than the trim's span of 72.35 fF can take out (`trim_steps` of `signoff/sensor_layout.toml` in the CI run of commit cf55845, extracted). That follows from these static figures, since no bench races the drawn sensor. `signoff run` writes the whole table to `build/signoff/<configuration>/spec/table.md`, and `doc/datasheet.md` gives every row.

| Specification row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Balance error after trim, 280 fF | within 3 fF | -4.76 fF | fast | missed, pending, and fails on the drawn sensor |
| Balance error after trim, 320 fF | within 3 fF | 0.57 fF | slow | met on the schematic, fails on the drawn sensor |
| Balance error after trim, 355 fF | within 3 fF | 3.48 fF | fast | missed, pending, and fails on the drawn sensor |
| Untrimmed balance error, 20 mismatch samples | within 10 fF | -6.94 fF | typical | met on the schematic, fails on the drawn sensor |
| Step from 280 to 355 fF settled to 4 fF | 400 us (200 us stretch) | 219 us | slow | met by the model; the stretch missed |
| Power-down release to lock, with the sequencer's RTL | 500 us | 116 us | typical | met by the model |
| Settled capacitance against VTUNE, from a straight line | 1% of span | 0.228% | slow | met by the model |
| Settled capacitance after wake-up, whole circuit | within 3 fF | -0.46 fF | typical | met on the schematic, fails on the drawn sensor |
| Settled capacitance while holding, whole circuit | within 3 fF | 0.22 fF at typical | typical | slow and fast not settled, pending, and fails on the drawn sensor |
| Transistors less model, started from the model's settled state | within 2 fF | 0.25 fF at typical | typical | slow and fast not settled, pending |
| Active power, from the hold run | 600 uW | 216.0 uW | typical | met on the schematic |
| Power-down current | 2 uA | 0.829 uA | fast | met on the schematic |
| Integrator amplifier phase margin | 45 deg | 54.5 deg | slow | met on the schematic |
| Bias start-up from PD and from a supply ramp | 50 us | 5.49 us | slow | met on the schematic |
| Capacitance noise, estimated from .noise over the model's loop bandwidth (stretch) | 0.5 fF | 0.284 fF | fast | met on the schematic and the model |
| Sequencer bench, failed checks | 0 | 0 | RTL and gates | met |
| Sequencer reset test, unknown outputs | 0 | 0 | RTL and gates | met |
| Sequencer through the stock flow: routing violations, slack at slow and fast with 5% derate | 0, 0 ns, 0 ns | 0, 0.617 ns, 0.211 ns | routed layout | met |

- The balance rows come from a deck that holds the bias, sensor, race, pump, integrator and common-mode buffer as wired in the macro. The comparator's input pair runs in triode across the thresholds behind its cascodes, so the charge it draws from the ramp moves with the threshold and the corner and tilts the balance with VTUNE, which the trim at 27 C cannot take out. Input stages that kept the pair saturated took the tilt out, but doubled the comparator's offset and broke the untrimmed mismatch row, so the first-cut stage stays and the outer rows are pending (design notes, "The comparator keeps its first-cut input stage").
- The trim picked codes 13, 4 and 24 at typical, slow and fast, each at least three codes from either end of the range.
- The model's step settled in 135, 219 and 114 us at typical, slow and fast, its wake-up locked 116, 109 and 112 us after PD release with the integrator let go at the 64th CLK rise, and its settled capacitance lay within 0.216, 0.228 and 0.098% of span of a straight line in VTUNE. The model moves its reference so that the race balances at 320 fF at each corner, a trim without its quantization, and carries the comparator's tilt: it settles at 283.3 and 351.7 fF for the 280 and 355 fF targets at slow, and 275.2 and 359.1 fF at fast.
- The wake run released the integrator 64 cycles after PD release, raised LOCK 164.5 us after it, and read an error of -0.46 fF with its last two 10 us windows 0.044 fF apart (300 us run, code 13, 5.10 s of CPU per simulated us).
- The hold runs start from the loop model's settled state at the corner's trim code. At typical the 20 us windows from 45 to 85 us differed by 0.047 fF and read 0.22 fF above the target and 0.25 fF above the model's 319.96 fF. At slow and fast they differed by 0.291 and 0.166 fF against 0.15 fF, and the hold at 280 fF at fast by 0.297 fF, so those runs gave no figure. When the membrane is let go the capacitance dips by about 0.5 fF and recovers at the loop's slow pole (design notes, "The hold run from the model's settled state").
- Four faults are planted and caught: the amplifier's Miller capacitor at a tenth (`ota_stability`, 31.3 deg at fast), the integral pump's source at a quarter of its width (`step_settling`, the model's step 411 to 681 us), the lock count one too long in the RTL (`sequencer_bench`, 5022 failed checks) and a dummy's drain strapped to the live finger beside it in the drawn sensor (LVS).
- On the macro's own bias every block row of the sensor and the loop filter is met at every corner but the comparator's offset (1.71 mV against 0.8 mV) and its input charge slope, which carry the cause above.
- The drawn sensor passes DRC and LVS and its ramp race takes 184.8, 285.7 and 118.2 ns at typical, slow and fast on its extracted netlist against 300 ns (pending, since its bench also runs the race logic and bias, which are not drawn). Its trim steps read -3.39 to 20.82 fF against 2 to 4 fF, since an off bit puts its bottom-plate wiring on the reference node, and three drawings of the array have not brought the steps within the rows. The balance and untrimmed mismatch rows fail on it, since its reference node, 444.50 fF at code 13 at typical against 320 fF, lies beyond the trim's reach (design notes, "The drawn reference lies above the balance").
- The capacitance noise is an estimate from .noise of one ramp and one comparator on the macro's own bias, integrated over the loop's noise bandwidth, which the loop model gives from block runs at the same corner: the model reads a white error of 1 fF rms in each race and the capacitance follows it through the loop. The widest bandwidth, at 355 fF, was 12.8, 7.7 and 21.8 kHz at typical, slow and fast, and the estimate 0.194, 0.134 and 0.284 fF.

## Bad inputs

Each bad input is one whole-circuit run at the typical corner, in `signoff/misuse.toml`, with the sequencer past its bias wait so that the run stays short. A run ends 8 cycles after LOCK could first have risen, at 26 us, and the run with VTUNE above its range at 36 us, since the loop goes down more slowly there.

| Case | Expected | Result in the CI run of commit bacd7a7 (schematic, typical) |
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

The hold run starts where its loop will settle. It runs the loop model's block runs at the corner and the trim search's code inside the bench, pins the membrane at the model's settled capacitance, and makes a short run of the whole circuit (16 us) with the integrator at the model's control voltage. That run measures the drive's mean square and the sense electrode's rms voltage, and the control voltage is moved along the law's slope by the drive's error, since the model's PWM map comes from the PWM alone, without the driver's edges. The hold run itself then pins the membrane for its first 16 us, while the PWM's servo acquires, reads two 20 us windows from 45 to 85 us, and prints the last window less the model's settled capacitance as `model_delta_ff`.

d_cosim prints "Error: time reversal" when ngspice rejects an analog step just after the sequencer's output changed, since Icarus cannot step back. The benches accept a lead of the digital side under 100 ps, which changes no level that the sequencer samples, and fail on any larger one; the wake run prints their count as `time_reversals`.

`.ci/run` takes its job counts from the machine's core count. The macro's configuration runs with all cores but a quarter, beside one chain of the other configurations that takes the rest, so that no more simulations run than there are cores: with every configuration side by side, up to 15 simulations on 8 cores, the same hold run was charged up to half as much CPU again. It prints the CPU time of each configuration and their sum, which CI must keep within 200 minutes, so that a machine of 2 cores finishes within CI's 120. In the CI run of commit bacd7a7 on 8 cores the macro's configuration took 32.2 minutes and the sum was 127.3 minutes of CPU (200.8 minutes in that of 9aae5ea, before the chain). Its longest parts were these.

| Bench | Corner | Simulated | CPU per simulated us | CPU |
|---|---|---|---|---|
| `wake` | typical | 300 us | 5.10 s | 25.5 min |
| `hold` | each corner | 85 us after a 16 us start run, with the trim search and the model's block runs | 4.95, 5.19 and 4.81 s | about 11 min each |
| `model` | each corner, and again under its planted fault | the blocks' runs, then the model in Python and the sequencer's RTL in Icarus | | about 2 min each |
| `noise` | each corner | the model's blocks' runs, 4,000 cycles of the model, then .noise | | about 2 min each |
| configuration `taivar` | all | | | 85.5 min |
| configuration `review`, with the hold at 280 fF at fast | all | | | 18.9 min |
| bad-input runs | typical | 26 us, 36 us for VTUNE high, 14 us for PD | | 10.1 min for the five |
| configuration `loopfilter` | all | | | 8.2 min |

## Using it

Two commands do all set-up on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | builds the sizing tables, the varactor model, the sequencer and its gate netlist, the Newton limiting for whole-circuit runs and the drawn sensor core, then runs the wake bench, the whole circuit from power-down through lock at the typical corner, and prints its figures; the run takes about 30 minutes of one core |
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
