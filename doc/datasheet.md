# Taivar datasheet

Taivar is an analog macro for IHP SG13G2 that holds an off-die MEMS varactor at a programmed sense capacitance from -40 to 125 C. Each rising edge of the 1 MHz clock races two matched current-charged ramps, one on the varactor's sense electrode up to VTH and one on a trimmed cap_cmim up to VTUNE. Their time difference drives a charge pump into a PI loop filter, whose output sets the duty cycle of a 3.3 V push-pull driver on the varactor's bias electrode. The loop settles where the race is even:

    C_sense + C_par = (C_ref + C_par) * VTUNE / VTH

so the held capacitance is a straight line in VTUNE, set by a capacitor ratio and trimmed once per part. A SystemVerilog sequencer holds the integrator in reset while the bias settles, releases it, and raises LOCK after 16 consecutive valid races closer than the lock window.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V +-10% | core |
| VDDH | supply | 3.3 V +-10% | level shifter and driver |
| CLK | input | core | 1 MHz, 50% |
| PD | input | core | high removes every bias, stops CLK inside, resets the sequencer, drives DRIVE low |
| VTH | analog input | 0.25 V | race threshold and the loop's common mode, no DC current |
| VTUNE | analog input | 0.226 to 0.276 V for 280 to 355 fF | tuning voltage, no DC current, up to 100 kohm of source resistance |
| TRIM[4:0] | input | core | reference trim, code 13 nominal |
| SENSE | analog | 0 to 0.3 V | sense electrode pad, at VSS in power-down |
| DRIVE | output | 0 to VDDH | bias electrode, about 2 pF |
| LOCK | output | core | 16 consecutive valid races within the window |

## Operating conditions

| Condition | Range |
|---|---|
| Core supply | 1.08 to 1.32 V |
| Driver supply | 2.97 to 3.63 V |
| Temperature | -40 to 125 C |
| Sense capacitance, pad included | 280 to 355 fF held; the bench varactor spans about 270 to 365 fF |
| Clock | 1 MHz |

The corners of every run are typical (tt, 1.2 V, 3.3 V, 27 C), slow (ss with wcs passives, 1.08 V, 2.97 V, -40 C) and fast (ff with bcs passives, 1.32 V, 3.63 V, 125 C).

## Results

Every row of the specification, from the CI run of commit bacd7a7 (a clean clone running `.ci/run`). "Model" is the loop model, parameterised from block runs on the schematic at the same corner; "schematic" is the transistor-level schematic; "routed" is the sequencer's layout from the stock OpenROAD flow. Nothing here is from an extracted layout of the analog blocks, and the rows marked so fail on the drawn sensor core (Limitations). The worst corner is named, and the other corners' figures follow where they bear on a limit.

| Row | Limit | Typical | Slow | Fast | View | Status |
|---|---|---|---|---|---|---|
| Balance error after trim, 280 fF | within 3 fF | 0.07 fF | 3.90 fF | -4.76 fF | schematic | missed at slow and fast, and fails on the drawn sensor |
| Balance error after trim, 320 fF | within 3 fF | 0.00 fF | 0.57 fF | -0.31 fF | schematic | met on the schematic, fails on the drawn sensor |
| Balance error after trim, 355 fF | within 3 fF | -0.69 fF | -2.85 fF | 3.48 fF | schematic | missed at fast, and fails on the drawn sensor |
| Untrimmed balance error, 20 mismatch samples | within 10 fF | -6.94 to 4.88 fF | | | schematic | met on the schematic, fails on the drawn sensor |
| Step from 280 to 355 fF, settled to 4 fF | 400 us | 135 us | 219 us | 114 us | model | met |
| The same, stretch | 200 us | 135 us | 219 us | 114 us | model | missed at slow |
| Power-down release to LOCK, with the sequencer's RTL | 500 us | 116 us | 109 us | 112 us | model | met |
| Settled capacitance against VTUNE, from a straight line | 1% of span | 0.216% | 0.228% | 0.098% | model | met |
| Capacitance noise, estimated from .noise over the model's loop bandwidth (stretch) | 0.5 fF rms | 0.194 fF | 0.134 fF | 0.284 fF | schematic and model | met |
| Settled capacitance after wake-up, whole circuit | within 3 fF | -0.46 fF | | | schematic | met on the schematic, fails on the drawn sensor |
| Settled capacitance while holding, whole circuit | within 3 fF | 0.22 fF | not settled | not settled | schematic | open, and fails on the drawn sensor |
| Transistors less model, from the model's settled state | within 2 fF | 0.25 fF | not settled | not settled | schematic and model | open |
| Active power while holding | 600 uW | 216.0 uW | 116.6 uW | 410.2 uW | schematic | met (typical is the row) |
| Power-down current | 2 uA | 0.0051 uA | 0.00098 uA | 0.829 uA | schematic | met |
| Integrator amplifier phase margin | 45 deg | 56.7 deg | 54.5 deg | 59.5 deg | schematic | met |
| Bias start-up, from PD release and from a supply ramp | 50 us | 1.65 and 5.46 us | 1.93 and 5.49 us | 1.30 and 5.34 us | schematic | met |
| Sequencer bench, failed checks | 0 | 0 | | | RTL and gates | met |
| Sequencer reset test, unknown outputs | 0 | 0 | | | RTL and gates | met |
| Sequencer routing violations | 0 | 0 | | | routed | met |
| Sequencer slack, 5% derate | 0 ns | | 0.617 ns | 0.211 ns | routed | met |

- The outer balance rows miss from a tilt with VTUNE: the comparator's input pair runs in triode across the thresholds and its input charge moves with the threshold and the corner. The model carries the same tilt and settles at 283.3 and 351.7 fF for the 280 and 355 fF targets at slow, and at 275.2 and 359.1 fF at fast.
- The linearity row is judged over the VTUNE of the 280 to 355 fF targets, 0.226 to 0.276 V, which the membrane reaches at every corner.
- The hold runs at slow and fast, and at 280 fF at fast, had windows 0.29, 0.17 and 0.30 fF apart against 0.15 fF, from a start transient of about 0.5 fF, so they gave no figure.

## Trim

On the schematic the reference carries a 5-bit binary trim of about 2.9 fF a code (31 units of cap_cmim in common centroid about the fixed part). The drawn array's steps read -3.39 to 20.82 fF over the corners and are not monotonic, and none of its codes reaches the balance (Limitations). Trim once at 27 C and nominal supply: hold the target of 320 fF and pick the code whose race balances nearest it, searching from code 13. The trim bench does this on transistors (the balance deck races the sensor, race logic, pump and integrator as wired in the macro) and picked codes 13, 4 and 24 at typical, slow and fast, each at least three codes from either end of the range. The tuning law in `taivar/sensor.py` maps a target to VTUNE.

## Power-down and wake-up

PD high removes every bias, clamps PWM and DRIVE low, holds SENSE at VSS, and puts the sequencer's logic behind its own header. On PD release the bias starts within 2 us (5.5 us from a supply ramp), the sequencer holds the integrator in reset for 64 clock cycles and then lets it go, and LOCK rises after 16 consecutive good races.

## Bad inputs

| Case | Behaviour |
|---|---|
| VTUNE below its range | the loop goes to full drive and LOCK stays low |
| VTUNE above its range | the loop goes to no drive and LOCK stays low |
| VTUNE above the reference ramp's reach | no race is valid and LOCK stays low |
| Open SENSE | the loop saturates at one end with LOCK low |
| PD in the middle of a run | DRIVE low within a clock period, every bias off |
| Power-up with PD low | the power-on reset clears the sequencer from any state |

Each is one whole-circuit run at the typical corner in `signoff/misuse.toml` and `signoff/review.toml`, with figures in the README.

## Limitations

- A stopped clock is not simulated. The sequencer and DRIVE then hold their state, and the bench varactor has no pull-in at 3.63 V and 125 C.
- The balance tilts with VTUNE at the slow and fast corners (about 4 fF at 280 and 355 fF), since the comparator's input pair runs in triode across the thresholds and its input charge moves with the threshold. The trim at 27 C cannot take it out, and the 280 and 355 fF balance rows miss at slow and fast.
- The comparator's offset is sigma 1.71 mV against 0.8 mV aimed at. The untrimmed balance over 20 mismatch samples still meets its 10 fF on the schematic.
- The hold runs on transistors at slow and fast do not settle to within 0.15 fF between their two windows in the simulated 85 us, from a start transient of about 0.5 fF, so the whole-circuit hold row and the model's agreement have a figure at typical only.
- The sensor core is drawn and passes DRC and LVS, but the loop's figures are from the sensor's schematic, which carries no estimated wire loads. On the drawn sensor the balance rows and the untrimmed mismatch row fail and the loop cannot hold its target. The drawing keeps the schematic's fixed capacitor, so its reference node carries 444.50 fF at code 13 at typical against the schematic's 320 fF, more than the trim's span of 72.35 fF can take out (bench `trim_steps` of `signoff/sensor_layout.toml` in the CI run of commit cf55845, extracted). No bench races the drawn sensor.
- The capacitance noise is an estimate from .noise, since ngspice has no periodic noise analysis: the stationary noise of one ramp and one comparator at the crossing, integrated over the loop's noise bandwidth from the loop model.

## Plots

![Settled capacitance against VTUNE](linearity.png)

Settled capacitance against VTUNE with its least-squares line, from the loop model at typical in the CI run of commit bacd7a7 (bench `model`), 0.216% of span at most from the line.

![Step and hold](step.png)

Left, the 280 to 355 fF target step from the loop model at typical; right, the transistor hold run at 320 fF at typical started from the model's settled state, the capacitance averaged over each clock period. Both from the CI run of commit bacd7a7 (benches `model` and `hold`, schematic).

![Drawn sensor core](sensor_layout.png)

The drawn sensor core, 181.9 by 201.9 um, from `make doc/sensor_layout.png` on the drawing of the same commit: the two ramps and comparators in common centroid, the reference's cmim array on top.
