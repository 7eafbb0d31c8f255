# Design notes

Each entry is a failure met while designing, with its cause and the fix.

## Sequencer through d_cosim counted extra clock edges

The wake-up wait ended after 54 clock cycles instead of 64 in a whole-circuit run, and LOCK rose 13 cycles after release instead of 16. The adc_bridge in front of d_cosim had separate low and high thresholds, so a clock edge that fell inside one analog time step passed through X. Verilog counts both 0 to X and X to 1 as rising edges, so an edge that was resolved in two steps clocked the sequencer twice. The bridge now has one threshold at half the supply, and the run gives 64 and 16 cycles, the same as Icarus alone.

## Varactor charging offset started at its steady state

In ngspice's OSDI, `analysis("static")` is false at a transient's initial operating point, so the dielectric charging offset began at its final value instead of zero. The model now also holds the offset at zero while `$abstime` is zero.

## Bias currents rang after settling

The unit currents of the bias bench rang by about 10% while every node voltage stood still. This was the trapezoidal integrator ringing on branch currents, and the bench now uses `method=gear`.

## Bias power-down current at 125 C

The bias drew 50 nA in power-down at the fast corner. The l=1u start-up device and the wide cut switches leaked, and short-channel, narrower devices brought it to 19 nA.

## Bias unit current

The first rppd resistor of 22 um gave units near 0.7 uA. A 27 um resistor sets the PMOS unit at 0.51 uA at typical.

## Power-on reset never rose on slow supply ramps

The first power-on reset was a starved RC delay. At the fast corner with a 100 us ramp the delay followed VDD and RESET never rose. A supply detector that clears the delay was added.

## Power-on detector fired at 0.2 V when hot

Its weak PMOS pull-up lost to the detecting NMOS in subthreshold at 125 C, so the detector fired near 0.2 V and the self-cut latch locked. A resistor pull-up, linear in VDD, and a charge chain gated by the detector replaced it.

## Power-on reset leaned high on 1 ms ramps at 125 C

A long-channel discharge diode charged the delay node, and the release inverter leaned high by tens of mV. A short-channel diode, a stronger clearing device and a release inverter with the wider pull-down fixed it. Resizing then took the standby current at the fast corner from 96 to 34 nA.

## The whole circuit is too slow to simulate in CI

A 20 us slice of the wake run was timed before its first full run. The schematic of the whole macro holds 680 PSP transistors, 248 of them in the PWM block and 175 in the race logic, and each Newton iteration costs about 8 ms. With `reltol=1e-4` the run takes about 3000 time points and 120 s of CPU for each simulated microsecond, so a 100 us hold run takes over three hours. With `reltol=1e-3` it is about four times faster, but the loop started at its settled state stops with "timestep too small" 0.7 us after power-down release. The loop's whole-circuit rows therefore stand on the pending list. The fix is in the circuits, not in the benches: the PWM block's 33 kit cells and the race block's 20 kit cells are the first to be cut, and the edges that set the time step are to be counted block by block.

## The whole loop has no operating point with PD low

Started at its settled state with PD low, the macro found no operating point, by gmin or source stepping or a transient one. The cause was two nets of `taivar.spice` named `pd` and `lock`, which ngspice folds into the ports `PD` and `LOCK`. The PD input buffer then drove its own input and latched against the bench's source, and the LOCK buffer fed its output back to its input. The nets are now `pd_buffered` and `lock_sequencer`, and a test of the project's netlists fails on any net that differs from a port of its subcircuit only by case, with a planted netlist in `tests/cases/` that it must catch. The power-down bench at the fast corner fell from 395 uA to 2.60 uA with the rename (`signoff sim signoff/taivar.toml powerdown --corner fast`, schematic). The whole-circuit benches still take their operating point with PD high, which is the macro's state at power-up.

## A held start made the varactor model crawl

To start the hold run at its settled state, the varactor model got a parameter that held the membrane at a given position during the operating point, written as a conditional contribution on `analysis("static")` and `$abstime`. Any transient with the model then slowed by more than a thousand times after its first 2 us, and a version that scaled a holding term instead kept the membrane held during the transient. The parameter was taken out again. The hold run starts from the membrane's own operating point, and the loop pulls it to the target.

## Comparator offset sets the untrimmed mismatch

Twenty mismatch samples of the sensor gave balance errors from -10.6 to 6.9 fF, a sigma of 4.3 fF against the 2.5 fF budget. The comparators' offset sigma is 1.44 mV against 0.8 mV, while the ramps match within 0.31% sigma, so the offset dominates. The input pair (16/0.5 um) was kept small because a larger pair loads the ramps with a charge that moves with temperature; the fix is a larger pair with the ramps' share of its capacitance matched on both sides.

## Loop filter blocks

- A single w=32u l=4u finger on VBP carried 3.1 uA instead of 8 uA, by the narrow-width effect. Current sources now repeat the unit's 2 um finger with `ng`.
- The first two-stage amplifier gave 54.8 dB at the fast corner, since LV NMOS has an Early voltage near 2.5 V at low drain voltage. A self-cascode went into triode at 125 C because its short top device has the higher threshold. A folded-cascode first stage with a PMOS second stage gives 77 to 82 dB.
- The AC benches' operating point fell back to a transient with the output at the rail, because the idle pump's hold node has no DC path. They close a 1 GH DC loop and use `rshunt`.
- The COMMON follower lost phase margin (41 deg) and rang by 77 mV with the PWM's switched ramp capacitors on COMMON. The PWM now takes COMMON through 20 kohm and 4 pF, and the margin is 55 to 61 deg.
- Ramp current through the PWM reset switch moved the reset level, and the falling ramp's kick drew charge from COMMON. The ramp current is steered away while the ramp is held, and the kick takes its charge from a reservoir recharged in the high half.
- Comparator input charge moved a 0.2 pF hold node by about 20 mV. The hold node is now 0.9 pF behind a follower, with a 4.4 uA proportional pump, and the bias lines into the PWM have local RC filters against edges coupled through VBP and VBN.
- The PWM servo's pump switches leaked about 12 nA at 125 C and left a standing 50 ns servo error. The switches now sit at the current sources' sources.
- The charge pump gave under 1 uA through a w=4u power-down switch and the N-mirror's drain difference. A w=10u switch, 2.2 units and l=16u sinks give 1.04 to 1.10 uA with at most 2.2% mismatch.
- The first PWM bench stopped with "timestep too small" at random times, at nodes on the PD and CLK nets, and at slow and fast the duty error near 50% was 1.7 to 2.5%, from 20 to 50 ns of comparator delay that differed between a ramp's main comparator and its servo comparator. The PWM was redrawn (see the note on the PWM of fewer devices).

## Sensor blocks

- A single finger wider than about 10 um carries far less current than its width says (32 um gave 3 uA instead of 8 uA). Every finger is now at most 10 um, set with `ng`, and mirrors use 2 um fingers.
- A `*` after an instance line is no comment in ngspice and broke subcircuit lines without parameters. Inline comments use `$`.
- Early comparators took 12 to 28 ns. The pair's drain capacitance slowed the resistor-loaded first stage, and the high-gain stages followed the slow ramp with a delay of gain times C over gm. A cascode with its gate at VSS, a transimpedance inverter and matched gain inverters bring the delay to 4 to 4.8 ns.
- Mismatched trip points gave several mV of offset, from the kit inverter's trip point and from the transconductor pair's headroom at the fast corner. A third matched inverter and a strong NMOS that pulls the balance point down to the mirror's diode voltage fixed it.
- The comparator's input capacitance is about 270 fF far below the threshold, where the pair is in triode, and about 100 fF near the crossing, and it moves with temperature. The charge to threshold then differs between VTH and VTUNE, and a 27 C trim left +5.0 fF at 355 fF at the fast corner with a 24 um2 pair. Cutting the pair to 8 um2 passes the trim rows, at the cost of the offset row (see the comparator offset note above).
- With 151 fF of sense-node parasitic the race took 307 ns at 400 fF. After the pair was cut the parasitic is 53 fF and the race takes 240 to 244 ns.
- A minimum LV NMOS trim switch leaks about 1.2 nA at 125 C, 0.53 nA when stacked. Each bit has one stacked switch, and a copy of the five off switches sits on SENSE so that both ramps lose the same current.
- Each off trim bit left about 1 fF on TOP, so the step from code 15 to 16 was 4.9 fF. Each bit's units are enlarged by 1 fF over 2^k, and the steps are now 1.7 to 2.3 fF.
- The sensor's operating point failed at -40 C, and its transients stopped with "timestep too small" at comparator edges. A `.nodeset` at the reset state, `rshunt`, a 0.5 ns maximum step, wire loads on PD and PDB and decoupling on the bench's bias lines fixed most runs, and a run that still stops is repeated with the next of four settings.

## Power-down current is not unique

The power-down bench gave 3.06 uA at the fast corner in one run and 395 uA in the CI run of the same circuit, and at the slow corner it found no operating point. Some block had more than one state with PD high. It was the PD input buffer latched against its source through the merged `pd` net (see the note on the operating point with PD low). After the rename the bench gives 2.60 uA at the fast corner, which is the kit cells' leakage, and the slow corner still finds no operating point.

## Whole-circuit transients stopped at a Newton run-away

Every whole-circuit transient stopped with "timestep too small" within 4 us of power-down release. At a digital edge the Newton iterates of kit cells' internal nodes grew from volts to 1e4 V and on to NaN within one step, because the kit's PSP103 has no `$limit` and ngspice 45 evaluates OSDI devices from the last iterate, also after a rejected step. We could not cure it in the circuit or with solver options, so the whole-circuit benches preload `build/simulator/osdi_clamp.so`, built from `simulator/osdi_clamp.c`. It wraps the evaluation of the kit's PSP descriptors, bounds each terminal voltage of an iterate to -2 to 5.5 V and its change from the last iteration to 0.6 V, writes the bounded iterate back and reports limiting, so that ngspice never takes a limited iterate as converged. Converged solutions are not touched, since the macro's nodes stay within -0.4 to 4 V and a converged iterate does not move. This is a simulator workaround, not part of the design. Block benches run without it. The test `tests/test_clamp.py` runs a kit flip-flop with and without it and finds the same edges within 10 ppm.

On a 6 us slice of the wake run at the typical corner (PD released at 2 us), the bounds alone took 124 s of CPU, with 12,132 Newton iterations for 1,331 accepted time points. The step limit cut it to 90 s. Trapezoidal integration in place of Gear cut it to 46 s with 4,956 iterations, and the slice's mean capacitance moved by 0.007 fF. These figures were taken with `xtrtol=7`, which the whole-circuit benches later dropped (see the note on coarse time steps), and the benches use trapezoidal integration with `reltol=1e-3` and KLU. A try at skipping the evaluation of transistors whose terminals had not moved broke convergence at a 0.1 uV tolerance and saved 5% at 1 nV, so it was dropped.

## The flip-flop test picked either state

The first clamp test ran a kit flip-flop without a reset. With the step limit its operating point came out in the other state, so every edge moved by half a period. A bistable operating point is the circuit's own choice, not an error of the limit, and the test now resets the flip-flop first.

## The power-down check hit DRIVE low

The first run of PD in the middle of a run raised PD 200 ns after CLK fall, when DRIVE had already ended a short pulse, and DRIVE's last fall came 62 ns before PD. PD then rose 20 ns after CLK fall, where DRIVE is high at any duty from 2 to 50%, and the bench prints DRIVE at the PD edge with a row that it be high. With the new PWM the loop was above 50% there, in its low gap after CLK fall, and the row failed in CI (DRIVE at 0.4 uV). PD now rises 200 ns after CLK rise, in the race, where DRIVE is high above 50%; a scratch run read 3.3 V at the PD edge and DRIVE low 6.5 ns later (typical, schematic).

## Race logic from kit cells cost time and leakage

The race block held 175 transistors, 170 of them in 20 kit cells (six delay gates for the window, two latches and a flip-flop), and they leaked 602 nA in power-down at the fast corner. It is now 51 transistors of its own: the ramp release as before, UP and DN as a NAND and a NOR each, a clocked VALID latch, and a window that discharges a 26 fF cmim node through a current limiter while UP or DN is high. The race rows hold at every corner (window 2.07, 2.39 and 2.32 ns at typical, slow and fast, `signoff sim signoff/sensor.toml race`, schematic), the block leaks 46 nA at the fast corner, and its bench runs in 9.7 s of CPU instead of 35.9 s.

## The window threshold fell when the edges came early

In the first cut of the new window, long-channel NMOS switches discharged the timing node and the WINDOW latch read that node directly. At the fast corner the node drooped by 0.58 V/us, because long-channel LV NMOS leaks 13 to 19 nA per 0.15 um at 125 C, and near the threshold it sat at mid-rail, where the latch's unclocked PMOS overpowered the keeper and cleared WINDOW. With the edges 400 ns before CLK fall the threshold fell from 1.89 to 1.43 ns. Short-channel switches now sit under one long-channel limiter, and an inverter turns the node into a logic level before the latch. The threshold moves by at most 0.05 ns with an early race.

## A long-channel keeper leaked 18 nA

The VALID keeper's NMOS (w=0.15u, l=1u) leaked 18 nA at 125 C, where a short device leaks 2.2 nA. A short keeper would fight the latch's write, so its low side has a second short NMOS that lets it pull down only while RAMP_RESET is high.

## Scratch decks kept the fast corner's supply

signoff writes `.param vdd` and `vddh` once more after `.endc` in each `run.sp`, so a copy of a fast run used as a template for other corners ran every corner at 1.32 V. In one version of the new race block the slow window threshold read 2.18 ns there and 2.86 ns at 1.08 V. Figures are taken from `signoff sim` runs only.

## Coarse time steps hid the race

The first wake run that finished held the first-cut race logic and stopped at 200 us, 52 us after LOCK, with the capacitance still moving by 4.6 fF between its last two windows. A 400 us run with the new race logic (`signoff sim signoff/taivar.toml wake --corner tt`, schematic) read -1.53 fF, but its integrator moved in rare steps of 1.6 to 1.8 mV, about 20 ns of pump current, and stood still for 20 to 30 us between them while the capacitance sat 2 to 5 fF below the target. A run with a fixed 315 fF in place of the varactor, where the trim bench puts the balance at 320 fF, showed why. With `xtrtol=7` one 20 ns time step held both comparators' edges in every cycle, so the race gave no UP or DN pulse and the loop had a dead band of several fF that came from the simulator alone. With XSPICE's trtol of 1 the step fell to 34 ps at the edges, the edges came 2.3 to 2.9 ns apart (2.5 ns is expected at 0.5 ns/fF), and the integrator moved 0.09 to 0.29 mV a cycle. trtol 3, and 7 with `chgtol=1e-16`, did not separate the edges. The whole-circuit benches therefore keep trtol 1, at 23.6 s of CPU per simulated us against 7.2 s, and the -1.53 fF of the 400 us run is void. The wake run at this cost needs about three hours, so its row stays open until the cost comes down.

A later check on the new PWM ran the macro with a fixed 315 fF and the integrator released for 14 us at the typical corner (scratch runs of `signoff sim`, schematic) and read the UP less DN time of cycles 6 to 13.

| Options | UP less DN, ns, cycles 6 to 13 | CPU per simulated us |
|---|---|---|
| trtol 1, reltol 1e-3 | -2.67 -2.32 -2.43 -2.33 -2.40 -2.53 -3.40 -2.98 | 12.9 s |
| trtol 2 | -2.25 -6.14 -4.32 0 -2.13 -5.49 0 -3.80 | 9.2 s |
| trtol 3 | 0 0 -6.75 0 0 0 0 0 | 7.0 s |
| trtol 1, reltol 2e-3 | 0 0 -2.72 -6.21 0 0 -6.23 -4.00 | 9.2 s |
| trtol 2, chgtol 1e-13 | 0 in every cycle | 5.3 s |

Only trtol 1 with reltol 1e-3 resolves every race, so the whole-circuit benches keep it, and the cost has to come out of the circuit and the run's length.

## PWM of fewer devices

The first PWM held 248 devices, 33 of them kit cells, and its bench stopped on too small a time step at the typical and slow corners. In the whole circuit it cost 24.9 s of CPU per simulated us on a 10 us slice of the wake run at typical (scratch run, schematic). The PWM is now 98 transistors of its own, with no kit cell: two matched ramp currents into two auto-zeroed inverter comparators, an offset plate that gives both comparators 0.15 V of ramp at CLK fall, a follower step between the hold node and the reference that picks the rising or falling law, and a servo that holds the second comparator's edge at CLK rise. The same slice costs 14.1 s per simulated us. `signoff sim signoff/loopfilter.toml pwm` (schematic, ideal 0.5 uA bias as before) gives a duty error of 0.64, 1.25 and 0.44%, a gap through 50% of 0.077, 0.11 and 0.54%, and a narrowest pulse of 21.3, 29.0 and 22.9 ns at typical, slow and fast. Design failures met on the way are in the comments beside the devices. Scratch decks made while designing, which fed the PWM from `taivar_bias`, showed its servo ringing with a period of two cycles at the fast corner. A version with a slower servo pump (l=2u, 4 pF) missed the bench's rows (gap 1.47% at typical, duty error 3.02% and gap 3.35% at fast), so it was not taken, and the PWM on the macro's own bias is still open.

## The proportional gain sat near the membrane's resonance

The pump's proportional output was four times its integral output onto the 0.85 pF hold node, so Kp was near 1.1 at 320 fF typical and 2.0 at 355 fF fast, and by hand analysis the loop crossed near the membrane's resonance with 33 deg at 355 fF fast. The proportional mirror is now twice the integral one, 2.2 uA, for Kp near 0.55 at 320 fF typical and 1.0 at 355 fF fast. A continuous approximation with 0.75 us of loop delay, evaluated by a scratch script that the project does not keep, gives 51 deg at 355 fF fast with Q 1, and 39 deg with Q 1.2; the loop model is to set the gains over the corners. The chargepump bench gives 2.17 and 2.15 uA for the proportional up and down currents at typical (`signoff sim signoff/loopfilter.toml chargepump`, schematic).

With the proportional path fast, the loop's slow pole sits at Ki / (1 + Kp) a cycle, about 85 us at 320 fF typical, so the last fF after wake-up takes long. A 250 us wake run at typical with code 13 (scratch run of `signoff sim`, schematic) released the integrator 64 cycles after PD release, raised LOCK at 199.5 us, and read 317.7 and 318.4 fF over its last two 20 us windows, still 0.72 fF apart. The integral gain cannot rise much to shorten this, since by the same approximation Ki 1.5 times larger leaves 36 deg at 355 fF fast.

## d_cosim's time reversal

The same run ended with two messages "Error: time reversal (6.5500791e-05->6.550078808e-05) in Icarus Shim VPI!", one at the integrator's release and one at LOCK. ngspice rejected an analog step taken just after the sequencer's output changed, and Icarus, which cannot step back, stayed 2.9 ps ahead of the analog time. The sequencer samples levels that stand still for hundreds of ns around CLK rise, so the whole-circuit benches accept a lead under 100 ps and fail on any larger one or on a message they cannot read (`taivar/ngspice.py`, `tests/test_ngspice.py`). The wake run prints the count as `time_reversals`.

## The hold run at slow found no operating point

With the PWM of 98 transistors, the hold run at the slow corner stopped at its operating point with PD high in the CI run of commit c471e4b ("Transient op failed, timestep too small"), as the powerdown bench at slow already did. At -40 C the powered-down nodes of the new PWM leak too little to fix their levels, which its own bench meets with `rshunt=1e12`. A scratch hold run at slow with the same option reached its 100 us stop time (schematic, 13.1 s of CPU per simulated us, windows 17.8 fF apart since the membrane starts at rest). One teraohm to ground moves the hold and integrator nodes by about 0.25 pA, against 150 pA of leakage budget. The hold bench now runs with it at every corner.

## The power-down run at slow found no operating point

The powerdown bench at the slow corner stopped at its operating point with PD high ("Timestep too small", node values of NaN in the pump and the common-mode buffer), with or without `rshunt=1e12`. The Newton iterates ran away as in the whole-circuit transients, since the bench ran as a plain deck without the project's Newton limiting. The bench is now a command bench, `benches/powerdown.py` with the deck `benches/powerdown.spice`, that preloads the OSDI clamp. Scratch runs of `signoff sim signoff/taivar.toml powerdown` (schematic) read 0.0015 uA at slow, 0.0102 uA at typical and 1.7948 uA at fast. The last two are the figures that the plain deck gave in the CI run of commit c471e4b (0.010 and 1.79 uA), so the workaround leaves a block figure unchanged.

## The CI run took over an hour

The CI run of commit c471e4b took 70 minutes, over the 60 minutes aimed at, because the wake run is one transient of 280 us at 12.9 s of CPU per simulated us. We looked for the cost on one 10 us slice of the wake deck at typical (PD released at 2 us, integrator still held, scratch runs of `signoff sim`, schematic). Counts of Newton iterations do not depend on the machine's load, so they are compared, not seconds.

| Change on the slice | Newton iterations | Accepted and rejected time points |
|---|---|---|
| none | 19,365 | 3,194 and 1,138 |
| no maximum step (20 ns in the benches) | 28,285 | 7,249 and 1,146 |
| maximum step 50, 10 and 5 ns | 19,947, 20,361 and 23,769 | |
| Gear integration | 28,144 | 4,899 and 1,897 |
| abstol 1e-10 | 20,054 | 3,254 and 1,200 |
| itl4 6 and 30 | 19,365 both | 3,194 and 1,138 both |
| clamp step 1.0, 1.5 and 3.0 V, not 0.6 V | 20,531, 20,800 and 23,447 | |
| driver without its gate buffer pair | 19,346 | 3,179 and 1,142 |
| level shifter input held low (driver idle) | 17,472 | 2,699 and 948 |
| sensor ramps held in reset | 14,645 | 2,711 and 863 |
| PWM's clock held low (PWM, level shifter and driver idle) | 12,296 | 2,091 and 669 |
| race clock held low (no ramp, no race, PWM idle) | 6,270 | 1,361 and 349 |

- No solver option helps. Since itl4 of 6 changes nothing, no time point needs more than 6 iterations, so the rejected points come from the step control, not from Newton failures.
- The cost lies in the PWM (about 27% of the iterations) and the sensor's ramps and comparators (about 24%), and less in the driver (about 10%). Each comparator's chain of five stages switches twice a cycle. The driver without its buffer pair saved nothing, since other nodes set the time steps at its edges, so it was not taken.
- The same slice cost 9.9 s of CPU per simulated us alone on the machine and 11.6 s with three or seven like runs beside it.

The wake run now ends at 270 us, and it runs at the nominal trim code 13, which the trim bench picks at typical, since its own trim search cost a minute at the start of the longest bench. Its windows are 10 us long and may differ by 0.15 fF, the same 0.015 fF per us that the 20 us windows allowed. On the trace of the CI run of commit c471e4b, the 10 us windows before 270 us read 318.62 and 318.64 fF. `.ci/run` gives the macro's configuration eight simulations at a time, not five. Signoff starts its runs in the order of the rows in the locked limits, so the trim and mismatch runs come before the wake run, and with five slots the wake run began 3.5 minutes after the configuration. The circuit's own cure is still open: a PWM and sensor comparators with fewer stages that switch each cycle.

## The sequencer's kit cells leaked most of the power-down current

Of the 1.79 uA that the macro drew in power-down at the fast corner, about 1.4 uA was the sequencer's 40 kit cells, eight of them flip-flops. They now sit on a rail behind a PD-driven PMOS header (w=4u) with 2 pF of decoupling, and power-down clamps LOCK and the integrator reset low. A clamp to VDD would have forward-biased the output buffer's PMOS drain into the dead rail and powered the cells from it, so both clamps are NMOS. The flip-flops come up in any state when the rail rises, so the sequencer's reset now lets go about 14 ns after PD, through 100 kohm and 0.2 pF, once the rail is up. The 10 ns dip of PD that the whole-circuit decks use to give the sequencer's asynchronous reset its edge no longer passed that delay, so the dip is now 100 ns. With the rail left floating in power-down, the hold run at slow found no operating point with PD high (NaN iterates in the first CI run of this design, which was stopped), while the same deck without the header converged in 10 s, so power-down now grounds the rail through a small NMOS, and the operating point converged in 2.4 s. Scratch runs then read 0.0047, 0.00094 and 0.796 uA at typical, slow and fast. In the `pd_release` run at slow with 20 ns steps, a kit flip-flop's latch flipped 260 ns after a clock edge, with no edge to flip it, and the integrator's release came 63 cycles early. Steps of at most 2 ns keep it, so that run steps at 2 ns; the wake, hold and bad-input runs take the sequencer through d_cosim and have no kit flip-flop. Scratch runs of `signoff sim signoff/taivar.toml powerdown` (schematic) read 0.0047 uA at typical and 0.795 uA at fast, against 0.010 and 1.79 uA before, with LOCK, the integrator reset, PWM and DRIVE at 0 V, RAMP_RESET at VDD and the rail at 15 to 18 mV.

## The power-up bench lost its start state

The power-up bench held VDD at 0 for 1 us with the flip-flops' slave latches set by `uic`, so the state bled away before the ramp began and the power-on reset met flip-flops that were all alike. The supply now starts at 0.4 V, where the latches hold what they are given, as after a brown-out, and ramps to VDD in 10 us.

## Trim at the crossed corners

The fast MOS corner with worst-case passives (ff, 1.32 V, 125 C, res and cap wcs) and the slow MOS corner with best-case passives (ss, 1.08 V, -40 C, res and cap bcs) were run once each through `trim` (scratch runs of `signoff sim` with a configuration holding the two corners, schematic, the balance deck of the sensor and race on an ideal bias).

| Corner | Code | Worst error at 27 C | Error at 280 / 320 / 355 fF |
|---|---|---|---|
| fast MOS, wcs passives | 1 | 3.13 fF | -2.53 / 0.95 / 3.85 fF |
| slow MOS, bcs passives | 28 | 1.56 fF | 1.60 / -0.20 / -2.44 fF |

The fast crossing misses at 355 fF by 0.85 fF, and its code sits one step from the end of the range. Its errors spread over 6.4 fF across the targets, a slope that the trim, which shifts the balance, cannot take out.

After the CI run of commit e9b3d7f both crossings were run once more, through the balance deck that holds the loop filter, and through `hold` (scratch runs of `signoff sim`, schematic).

| Corner | Code | Worst error at 27 C | Error at 280 / 320 / 355 fF | Hold: windows apart, error, power |
|---|---|---|---|---|
| fast MOS, wcs passives | 1 | 2.42 fF | -3.93 / 1.42 / 5.32 fF | 0.27 fF, 1.42 fF, 336.5 uW |
| slow MOS, bcs passives | 29 | 2.11 fF | 4.03 / 2.00 / 0.11 fF | 0.34 fF, no figure, 138.4 uW |

Both crossings miss the outer balance rows by the tilt that the macro's bias brings. The hold run settled at the fast crossing, and at the slow crossing its windows differed by just over 0.3 fF.

With the blocks of the second landing (the ramp of 1.5 units, the race with a reset delay, the PWM's servo on the ramp current, the pump of 3.6 units and the wider trim step) and the first-cut comparator, both crossings were run once more (scratch runs of `signoff sim` with a configuration holding them, schematic, the sensor's blocks still with their wire loads, the hold run starting at the target with a measured drive and 20 us windows).

| Corner | Code | Worst at 27 C | Error at 280 / 320 / 355 fF | Hold: windows apart, error, power |
|---|---|---|---|---|
| fast MOS, wcs passives | 3 | 1.99 fF | -5.17 / -0.16 / 4.60 fF | 0.285 fF, no figure, 340.5 uW |
| slow MOS, bcs passives | 25 | 1.08 fF | 3.95 / 0.63 / -2.19 fF | 0.419 fF, no figure, 140.3 uW |

The trim codes now sit three codes from either end of the range, and the tilt is the comparator's input charge (Design review, R22). With the saturated input stage of the second landing the same crossings had read within 1 fF at every target (see "A wider trim step").

## The sensor's block benches on the macro's own bias

The sensor's block benches took an ideal 0.5 uA bias. They now take `macro_bias` (`benches/macro_bias.spice`), which is `taivar_bias` with the macro's whole gate load, and the race bench steps its main run at 1 ns, since 10 ns moved the release delay by up to 4 ns. The macro's unit is 0.51, 0.32 and 0.85 uA at typical, slow and fast. Scratch runs of `signoff sim signoff/sensor.toml` (schematic) read these figures, with the misses in bold.

| Row | Ideal bias, tt / slow / fast | Macro's bias, tt / slow / fast |
|---|---|---|
| ramp race time, ns (300) | 239.9 / 243.8 / 241.6 | 235.9 / **371.6** / 149.0 |
| ramp match sigma, % (0.4) | 0.306 / 0.353 / 0.286 | 0.387 / **0.520** / 0.295 |
| comparator delay, ns (5) | 4.04 / 4.64 / 4.76 | 3.96 / **5.40** / 3.31 |
| comparator delay difference, ns (0.3) | 0.196 / 0.227 / 0.187 | 0.171 / 0.165 / 0.201 |
| comparator offset sigma, mV (0.8) | **1.44 / 1.35 / 1.96** | **1.71 / 1.67 / 2.23** |
| release delay, ns (35 to 80), 1 ns step | 51.0 / 51.6 / 51.4 | 52.9 / **81.75 / 33.8** |
| window, ns (1.5 to 3) | 2.07 / 2.39 / 2.32 | 2.07 / 2.39 / 2.32 |

The common cause is the constant-gm bias, whose unit spreads 2.7 times over the corners. In a scratch copy of the blocks, three changes met every row but the offset at all three corners: a ramp source of 1.5 units (w=18u l=24u ng=6), a third comparator inverter of half the width (xp3 w=0.15u, xn3 w=0.75u), and in the race a wider, longer trip inverter (w=3u l=0.5u) with a smaller timing capacitor (2.5 um square). They are not in the blocks yet. The larger ramp current changes K_s, the loop's gains and the sense electrode's voltage, so it waits for the loop to be set again, and the rows stand on the pending list.

## The balance deck holds the loop filter

The trim and mismatch benches build their deck from the `taivar` subcircuit itself: every instance but the PWM, the level shifter and driver, the power-on reset and the sequencer, with the wire loads of the nets that remain. The bias is `taivar_bias` loaded by the blocks it feeds in the macro, SENSE carries a fixed capacitor and the pad, and the bench releases the integrator's reset at 2 ns. A 0.85 pF capacitor on 1 Mohm to CONTROL stands in for the PWM's hold node on the proportional pump. Each race runs from the operating point through CLK fall. The deck reads the voltage on the 12 pF integrating capacitor, the integrator output less its virtual ground, 45 ns after CLK rise and 130 ns after CLK fall, and the balance is where that change is zero.

- The virtual ground moves by up to 0.5 mV at the CLK edges while COMMON and the amplifiers ring, so the output alone moved the balance by several fF. The capacitor's own voltage stands within about 1 uV outside the race.
- Readings nearer the edges moved the balance by up to 0.15 fF. Leakage over the rest of the period moved the integrator by 1.2 uV at the fast corner, 0.03 fF, and is left out.
- Steps of 3 ns agree with 0.5 ns within 0.02 fF, and reltol 5e-5 with 1e-4 within 0.03 fF. At 1.5e-4 the balance moved by 0.3 fF, so reltol stays at 1e-4.
- Nodesets on the bias lines and the loop filter find the operating point in about 60 iterations, against 900 with gmin stepping.
- A race costs 6 to 9 s of CPU. To stay near the benches' cost, only the middle target is raced twice, 3 fF either side of its centre. Its balance and slope place one race for each other target, and a third race goes to the middle one when its balance lies more than 3 fF beyond the pair. The trim search races one target a code, and the other two only at the code it picks.

Trim at each corner (`signoff sim signoff/taivar.toml trim --corner C`, schematic), first deck and new deck. Errors are in fF, CPU in s for the whole bench.

| Corner | Code | Worst at 27 C | 280 fF | 320 fF | 355 fF | CPU |
|---|---|---|---|---|---|---|
| typical, first deck | 13 | 0.24 | -0.22 | 0.06 | -0.22 | 95 (wall) |
| typical, new deck | 13 | 0.25 | -0.15 | 0.21 | 0.22 | 76 |
| slow, first deck | 1 | 0.79 | 1.41 | 0.70 | -0.62 | 115 (wall) |
| slow, new deck | 1 | 1.70 | 3.08 | 0.74 | -1.88 | 130 |
| fast, first deck | 28 | 0.27 | -1.58 | 0.25 | 1.50 | 124 (wall) |
| fast, new deck | 28 | 2.15 | -4.45 | 0.22 | 4.76 | 129 |

The 20 mismatch samples at typical (`signoff sim signoff/taivar.toml mismatch --corner tt`) read -10.63 to 6.79 fF, sigma 4.25 fF, at 43 s of CPU a sample with the first deck, and -5.90 to 5.14 fF, sigma 3.16 fF, at 34 s with the new one. The new deck holds more devices, so a sample's draws differ from the first deck's and only the spread compares.

- The macro's own bias tilts the balance with VTUNE. At the fast corner and code 28, pairs of races read -1.40 and 1.81 fF at 280 and 355 fF with the first deck's ideal 0.5 uA bias in the new deck, and -4.92 and 5.25 fF with `taivar_bias`. The error at 320 fF stays small, so this is a gain error that a trim at 27 C cannot take out, and it grows with the unit current. The 280 fF row misses at slow and both outer rows at fast. The fix is still open: comparators whose delay moves less with the ramp current and the input slope, or a second trim for the gain.
- The race and pump have a dead band of about 1 fF. At typical, 280 fF and code 13, every race from 229.0 to 229.8 fF (with the 50 fF pad) moved the integrator by the same 0.2 uV, with 0.5 ns steps and trtol 1 as well, while 0.5 fF below the band the change was -50 uV. At the fast corner, 320 fF and code 28, the band runs from about 275.0 to 276.0 fF at -6.2 uV. Edges less than about 0.5 ns apart give no pump charge, and the loop rests at the edge of the band that the sign of the background picks. The benches' figures can sit anywhere in the band, so they carry about 0.5 fF of this. The first deck saw it too: its mismatch samples 5, 13 and 20 read -3.00, -3.00 and 3.00 fF, where one race of the pair fell in the band. A race logic that raises UP and DN together for a short fixed time in every race, as a phase detector's reset delay does, would make the pump linear through zero.

## The hold run did not settle

The hold row asks for the capacitance while the loop holds 320 fF, read once two 40 us windows agree within 0.3 fF. These are the attempts so far (schematic).

1. The CI run of commit c471e4b started the integrator at the control voltage of the static equations, with the membrane at rest. The windows from 20 to 100 us differed by 26.6 fF at typical and 33.8 fF at fast, and slow found no operating point.
2. The varactor model now takes `start_held`, `start_position` and `start_release`, which pin the membrane for the operating point, since ngspice takes no `.ic` on a model's internal node. The hold run started with the membrane at the target, the integrator at the control voltage that holds it against the drive and the sense electrode's pull (`sensor.sense_rms_v`), the virtual ground at VTH, and windows from 140 to 220 us (scratch runs of `signoff sim signoff/taivar.toml hold`). The membrane was free from the start, and the PWM's servo, which acquires in about 15 cycles after power-down, swung it to 335 to 340 fF within 25 us. The loop then rang at about 10 kHz with a decay time near 50 us, and the windows differed by 0.77 fF at typical and 0.65 fF at slow, so those two read nothing. Fast read 1.01 fF with the windows 0.07 fF apart. LOCK rose 103.5, 106.5 and 52.5 us after the start.
3. The varactor model holds the membrane at the target until `start_release`, 30 us into the run, while the PWM's servo and the loop filter settle around it. In the CI run of commit e9b3d7f (schematic) the capacitance stood at 320.00 fF until then, rose to 322.4, 321.4 and 324.2 fF at typical, slow and fast within 40 us of the release, and then hunted by about 0.5 fF with a period near 70 us. The windows from 140 to 220 us differed by 0.37, 0.02 and 0.83 fF, so only slow gave a figure, 0.76 fF. LOCK rose 17.5, 33.5 and 17.5 us after the start.

The rise after the release is the PWM's and the driver's error against the ideal duty law that sets the start, and the loop takes it out with its slow pole. The hunting that remains is as large as the dead band of about 1 fF that the balance deck found in the race and pump, where edges less than about 0.5 ns apart give no charge. An integral loop with a dead band hunts across it, so the drift between windows likely comes from the race logic, not from the start, though no run has shown that yet. The next attempt is a race logic that raises UP and DN together for a short fixed time in every race, so the pump is linear through zero.

## The loop filter's block benches on the macro's own bias

The loop filter's benches (`ota`, `common`, `chargepump`, `pwm`) now take `macro_bias` too; the low-pass takes no bias. Scratch runs of `signoff sim signoff/loopfilter.toml` (schematic) read these changes, with the misses in bold; every other row keeps its figure within a few percent.

| Row | Ideal bias, tt / slow / fast | Macro's bias, tt / slow / fast |
|---|---|---|
| amplifier gain-bandwidth, MHz (5) | 6.36 / 7.04 / 5.50 | 6.48 / **4.999** / 8.31 |
| pump up and down current, uA (1) | 1.08 / 1.05 / 1.11 | 1.09 / **0.67** / 1.83 |
| PWM duty error, % (2) | 0.64 / 1.25 / 0.44 | 0.66 / **8.58** / **19.45** |
| PWM gap through 50%, % (1) | 0.08 / 0.11 / 0.54 | 0.08 / **8.23** / **20.41** |

- The amplifier's tail carries 3.2 uA at slow. 1.0 pF of compensation in place of 1.15 pF gave 5.71 to 9.49 MHz and at least 53.5 deg in a scratch copy.
- 2.2 units cannot give 1 uA on a 0.32 uA unit. Ki and Kp depend on the pump current over the ramp current, so 3.6 integral units with a 19.6 pF integrating capacitor keep them and gave 1.09 uA at slow.
- The PWM's servo pumps run from the bias lines, so their gain is 0.16 a cycle at slow, where the servo has not acquired by 30 us, and near 0.9 at fast, where it rings with a period of two cycles: the servo edge alternates between -5 and +8.5 ns around CLK rise, the duty moves by 1% each cycle, and near 50% the mode flips. Pumps fed from a copy of the ramp current, which the servo holds steady, acquired in about 8 cycles at slow and held the edge within 0.3 mV of gate at fast, and with the two changes above met every row at all three corners in a scratch copy.
- Near 50% the mode can flip between two cycles even on the ideal bias, one window reading about 70% and the next 30%. The bench reads the second period of each step, so its figure there depends on where a flip falls.

These changes move the loop's gains, the PWM's start and the whole-circuit runs, so they are not in the blocks yet, and the rows stand on the pending list.

## The CI run is under an hour

The CI run of commit e9b3d7f took 55.5 minutes on 8 cores, against 70 for commit c471e4b. The wake run began 2 minutes after the start, against 3.5, ran 270 us at 11.7 s of CPU per simulated us and took 53.6 minutes. The hold runs of 220 us took 44.6 to 47.3 minutes each beside it.

## A race logic without the dead band

After the CI run of commit e9b3d7f we swept one race of the balance deck through the 280 fF balance at typical and code 13, in steps of 0.2 fF of the fixed sense capacitor, with the race logic as it is and with a scratch copy in which UP and DN end at a delayed AND of both comparators, not at the other comparator (a NAND and three inverters, two of them l=1u). So each race now raises both for a short time, and only their difference is left on the integrator (scratch runs of `signoff sim` with a configuration whose cells came from the two copies, schematic).

| Fixed capacitor, fF | 228.6 | 228.8 | 229.0 | 229.4 | 229.8 | 230.0 | 230.2 | 230.4 |
|---|---|---|---|---|---|---|---|---|
| Change a race, present logic, uV | -37.1 | -22.4 | 0.22 | 0.22 | 0.23 | 0.23 | 7.5 | 16.7 |
| Change a race, delayed AND, uV | -51.3 | -43.3 | -32.2 | -15.4 | 3.8 | 13.0 | 23.1 | 30.4 |

The present logic leaves 1.2 fF where a race moves the integrator by nothing, and the delayed AND makes the change a straight line of about 47 uV per fF through zero. It is not in the block yet. The race bench on the scratch copy (`signoff sim` of the sensor configuration with its cells, schematic) shows what it costs there.

| Race row (limit) | Present logic, tt / slow / fast | Delayed AND, tt / slow / fast |
|---|---|---|
| both high when the edges come together, ns (1) | 0 / 0 / 0 | 0.84 / 1.08 / 0.91 |
| UP and DN width less the edge difference, ns (0.3) | 0.08 / 0.13 / 0.06 | 0.94 / 1.07 / 0.89 |
| window threshold, ns (1.5 to 3) | 2.07 / 2.39 / 2.32 | 1.05 / 1.23 / 1.25 |

The time both are high has to come down below about 0.5 ns, and the window's timing node, which discharges while UP or DN is high, has to count the difference only, or take the time both are high into its capacitor. The width row would then read the difference of UP and DN, which is what reaches the integrator.

## The loop filter set for the macro's own bias

The fixes that the scratch copies found (see the loop filter's block benches on the macro's own bias) are now in the blocks, and the pump is set for the sensor's ramp of 1.5 units. The figures below come from `signoff sim signoff/loopfilter.toml BENCH --corner C` (schematic, `macro_bias`).

- PWM servo. The pumps copy the ramp current. Two fingers of the ramp source (90 nA) feed an NMOS diode, and the late sink and, through a PMOS diode, the early source each carry three times that, 270 nA or six ramp currents, onto the 3 pF gate. The copies have their own header, so the early pump's current leaves the ramp rail alone. VBN no longer enters the PWM. From the power-down state the duty at 50% came within 0.5% of its final value in 10 to 13 cycles at every corner, against no acquisition by 30 us at slow before.
- Change of mode at a held control. The PWM bench now holds 0.25 V for 22 cycles after the sweep and prints the spread of the last 20 duties, `half_spread_pct`. Its first run at typical read 19.8%: after 19 cycles in the upper mode one cycle read 30.2%, and the mode stayed low after it. A scratch run that held 0.25 V for 50 us at typical found the servo's edge 0.1 to 3 ns after CLK rise, moving from cycle to cycle, and the output comparator's edge in the upper mode up to 2 ns after the servo's, against a flag window of about 4 ns. The window is now 120 kohm and 0.1 pF, about 8 ns or 2.4 mV of control, and the output stays open about 17 ns past CLK rise (250 kohm), so that a late first edge still reaches it. The spread is then 0.47% at typical. A DRIVE edge near 50% may now come up to about 17 ns after CLK rise, still inside the ramps' reset.
- The servo's edge at typical still wanders by about 3 ns between cycles around a point just after CLK rise, so the duty at a held 50% moves by up to 0.5% from cycle to cycle, against 0.03% at fast and 0.11% at slow. No run has shown the cause yet.
- Pump. The integral source and the sinks' PMOS reference are 3.6 VBP units, the proportional source 5.4 units, and the proportional sink 1.5 times the integral sink, all copying the pump's own reference. The sinks' power-down switch is w=8u for the 13 units it carries. The PWM's hold capacitor stays at 0.85 pF.
- Integrator. The integrating capacitor is 13.1 pF (cap_cmim, 93.4 um square), 12 pF times 3.6 / 2.2 over 1.5, so Ki stays where it was.
- Amplifier. The compensation capacitor is 1.0 pF (25.8 um square) in place of 1.15 pF.

| Pump current, uA | tt | slow | fast |
|---|---|---|---|
| integral up / down | 1.80 / 1.82 | 1.11 / 1.13 | 3.00 / 3.05 |
| proportional up / down, 5.8 units | 2.91 / 2.88 | 1.81 / 1.77 | 4.88 / 4.81 |
| proportional up / down, 5.4 units | 2.73 / 2.79 | 1.69 / 1.76 | 4.57 / 4.56 |

With the ramp at 1.5 units of 0.51, 0.32 and 0.85 uA, the pump's currents are 2.33 to 2.37 ramp currents on the integral path and 3.73 to 3.80 on the proportional one. By the loop budget's formulas, with 13.1 pF, 0.85 pF and the measured currents:

| Target, plant gain | Ki tt / slow / fast | Kp tt / slow / fast |
|---|---|---|
| 320 fF typical, 128 fF per unit duty | 0.0193 / 0.0189 / 0.0193 | 0.475 / 0.468 / 0.476 |
| 355 fF at 27 C, 172 | 0.0259 / 0.0255 / 0.0260 | 0.638 / 0.628 / 0.640 |
| 355 fF fast, 232 | 0.0349 / 0.0343 / 0.0350 | 0.861 / 0.848 / 0.864 |

These take the capacitors at their typical value and the first cut's 5.8 proportional units. The fast corner's cmim is 10% low, so there the hold node is about 0.77 pF, and Kp at 355 fF fast was about 0.96, above the budget's 0.9, with Ki near 0.039. The proportional source is therefore 5.4 units, and the pump bench reads the currents in the second line of the table above (`signoff sim signoff/loopfilter.toml chargepump`, schematic). Kp is then about 0.45 at 320 fF typical and 0.90 at 355 fF fast with the fast cmim. By a continuous approximation of the sampled loop (a zero-order hold of the duty, 0.75 us of delay, the low-pass on the integral path), Kp 0.89 and Ki 0.036 at 355 fF fast cross near 10.3 kHz with 49 deg at Q 1, 63 deg at Q 0.8 and 37 deg at Q 1.2, and Kp 0.45 with Ki 0.0193 at 320 fF typical crosses near 3.9 kHz with more than 90 deg. Ki 1.3 times larger would leave 39 deg at 355 fF fast and Q 1, so Ki stays, and the slow pole (1 + Kp) / Ki is about 75 us at 320 fF typical. The loop model is to confirm these over the corners.

| Row (limit) | tt | slow | fast |
|---|---|---|---|
| ota_gain, dB (60) | 80.58 | 83.35 | 75.19 |
| ota_gbw, MHz (5) | 7.42 | 5.72 | 9.50 |
| ota_phase_margin, deg (45) | 56.72 | 54.42 | 59.51 |
| common_vth_current, nA (1) | 0.0103 | 0.0021 | 0.0563 |
| common_offset, mV (2) | 0.034 | 0.040 | 0.143 |
| common_phase_margin, deg (45) | 56.61 | 54.07 | 58.75 |
| pump_up_current, uA (1) | 1.80 | 1.11 | 3.00 |
| pump_down_current, uA (1) | 1.82 | 1.13 | 3.05 |
| pump_match, % (5) | 1.12 | 1.96 | 1.41 |
| pump_pulse_match, % (5) | 1.19 | 1.98 | 1.54 |
| pump_leakage, nA (0.15) | 0.0003 | 0.0002 | 0.058 |
| pump_up_raises_control, mV (0 and more) | 271.6 | 151.3 | 504.9 |
| pump_down_lowers_control, mV (0 and more) | 271.7 | 152.1 | 507.8 |
| integrator_reset, mV (2) | 0.13 | 0.20 | 0.03 |
| lowpass_pole, kHz (100 to 300) | 178.1 | 148.8 | 215.3 |
| pwm_duty_error, % (2) | 0.61 | 1.27 | 0.50 |
| pwm_duty_gap, % (1) | 0.15 | 0.25 | 0.12 |
| pwm_least_pulse, ns (30) | 21.4 | 29.8 | 23.1 |
| pwm_half_spread, % (1) | 0.47 | 0.11 | 0.03 |

The narrowest pulse at slow, 29.8 ns, has little margin; it was 29.0 ns on the ideal bias. The larger pump and integrating capacitor change the balance deck's and the hold run's circuit, which have not been run again.

## The race logic with a reset delay

The race block now works as a phase detector with a reset path. UP rises at REFERENCE_FIRED and DN at SENSE_FIRED while CLK is high, and both end together a short delay after the second edge, so only their difference reaches the pump. A race whose other comparator never fires still ends at CLK fall. The reset path is a NAND of both comparators into 29 kohm of rppd and 4 fF of cmim, read by one inverter that drives the NORs of UP and DN. WINDOW's timing node discharges through two branches, UP gated by the sense side's NAND and DN by the reference side's NAND. Each NAND is the other pulse's complement one gate early, so the node counts UP xor DN, and a tie discharges nothing.

The width row now reads |(UP width - DN width) - edge difference| for both orders, since both pulses end together and the pump sees their difference. The overlap row reads the time both are high from the crossings of UP and DN when both edges come together. Its integral of a 0/1 probe over the bench's 1 ns steps missed the 0.3 to 0.5 ns pulse by up to 0.13 ns (0.59 ns against 0.46 ns from the crossings at slow in one version).

Race rows from `signoff sim signoff/sensor.toml race --corner C` (schematic, macro's own bias).

| Row (limit) | Typical | Slow | Fast |
|---|---|---|---|
| window threshold, ns (1.5 to 3) | 2.16 | 2.45 | 2.43 |
| width error, ns (0.3) | 0.0036 | 0.010 | 0.001 |
| both high at a tie, ns (1) | 0.347 | 0.492 | 0.292 |
| release delay, ns (35 to 80) | 57.09 | 71.67 | 43.94 |
| flags wrong (0) | 0 | 0 | 0 |

The bench costs 11 to 13 s of CPU a corner.

Attempts on the reset delay, each read from the race bench at the three corners (schematic).

1. A NAND and three inverters of two stacked short devices each: both high for 0.27, 0.66 and 0.23 ns at typical, slow and fast, by the integral measure of the time. Stacked short devices are slow when slow and cold, where their threshold is high and the supply 1.08 V.
2. The same NAND, an inverter, 28 kohm and 10 fF, and two inverters: 0.69, 1.34 and 0.51 ns. Each gate that reads the slow RC edge spreads like a gate, about twice from fast to slow.
3. The NAND drives the rppd itself and one inverter reads it. A w=3u l=0.13u PMOS in that inverter gave a flat delay but leaked 30 nA more in power-down at the fast corner, so it is w=2u l=0.18u, and 29 kohm sets the figures above.

Stage delays at a tie in a scratch copy of the typical run (10 ps steps, schematic): NAND 98 ps, RC 239 ps, inverter 143 ps, NOR 49 ps, against 189 ps for UP's own rise, so the second edge ends both pulses after 0.53 ns at typical, 0.74 ns at slow and 0.43 ns at fast. The block's power-down current at the fast corner, in a scratch deck on the race bench's fast run (schematic), rose from 45.5 to 60.6 nA, 5 nA of it from the release delay below.

Attempts on the release delay, CLK rise to the ramps' release in ns at typical, slow and fast, race bench (schematic).

| Timing node | Typical | Slow | Fast |
|---|---|---|---|
| before: 30 fF cmim, trip inverter w=0.3u l=1u | 52.9 | 81.75 | 33.8 |
| 9 fF cmim, trip inverter w=3u l=0.5u | 57.1 | 78.99 | 40.2 |
| the same, PMOS w=4u and NMOS w=2u | 48.2 | 67.8 | 33.2 |
| the same, PMOS w=2u and NMOS w=4u | 65.7 | 89.9 | 47.0 |
| 6 fF cmim, PMOS gate w=2u l=1u, trip inverter PMOS w=1u and NMOS w=2u, l=0.5u | 57.2 | 71.7 | 43.9 |

The wider trip inverter that a scratch copy had tried (73.7 and 40.2 ns there) left 1 ns of margin at slow here, and its variants all spread about twice against the 2.3 that the row allows. A PMOS gate on the timing node takes charge only once the node lies |Vt| below VDD, so it holds more at fast, with the lower threshold and higher supply, than at slow. It brought the spread to 1.6 against the bias unit's 2.7. One version with a w=4u PMOS gate and a smaller trip inverter stopped at slow with "timestep too small" at node pd, and it was not taken.

The balance deck's sweep (`signoff sim signoff/review.toml balance_sweep --corner tt`, schematic, code 13, 280 fF target) places the balance at 279.89 fF from a coarse pair 3 fF either side, then races 12 points 0.2 fF apart through it. The integrator's change per race is in the table.

| Sense capacitance, fF | 278.79 | 278.99 | 279.19 | 279.39 | 279.59 | 279.79 | 279.99 | 280.19 | 280.39 | 280.59 | 280.79 | 280.99 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Change, uV | -42.38 | -35.00 | -20.53 | -16.42 | -7.44 | 3.94 | 11.59 | 20.50 | 32.70 | 35.58 | 44.02 | 55.32 |

The least-squares slope is 44.0 uV per fF, the worst point lies 0.088 fF from the line, and no step is flat, where the logic before held the change at 0.2 uV over 1.2 fF. Neighbouring steps alternate between about 3 and 14 uV, which looks like time-step noise of the 3 ns steps rather than the circuit. The run cost 65.5 s of CPU for 14 races. The trim bench at typical (`signoff sim signoff/taivar.toml trim --corner tt`, schematic) picks code 13 with -0.27, 0.10 and 0.17 fF at 280, 320 and 355 fF, in 55 s of CPU.

## The comparator's input pair left triode

The cascodes with their gates at VSS held the pair's drains near 0.5 to 0.6 V, so the pair ran in triode across the thresholds at the fast corner and the ramp saw its whole gate (Design review, R22). The cascodes are gone. The pair now works into NMOS diode loads in weak inversion, with a cross-coupled pair of five eighths of the diode for gain, and drops at most 0.263 V at the fast corner's whole tail (0.290 V at typical, 0.384 V at slow, where the PMOS threshold is near 0.5 V). The attempts, all `signoff sim signoff/sensor.toml comparator` and `offset` (schematic), delay at tt / slow / fast:

| Input stage | Delay, ns | Static offset at fast | Note |
|---|---|---|---|
| rppd loads of 7.5 kohm, pair 32u/0.5u | 3.73 / 5.26 / -10.0 | | the transconductor's pair went into triode with its gates at 0.05 to 0.11 V |
| the same, transconductor 16u/0.5u, mirror 4u/2u | 13.7 / 8.93 / 33.1 | | the mirror's diode voltage left the inverter's trip point |
| diode loads 16u/1u, cross-coupled 8u/1u | 5.04 / 6.56 / 1.05 | | |
| diode loads 16u/1u, cross-coupled 12u/1u | 6.23 / 7.78 / 2.97 | | more gain, a slower first stage |
| diode loads 8u/0.5u, cross-coupled 6u/0.5u | 4.58 / 5.83 / 2.64 | | |
| the same, cross-coupled 7u | 5.73 / 7.69 / 3.76 | | the gain boost costs bandwidth |
| the same, cross-coupled 4u | 4.01 / 5.47 / 1.34 | -2.3 mV | |
| the same with 4u, transconductor tail 24 units, mirror 2.2u/2u | 4.11 / 5.48 / 1.54 | -2.1 mV | the first stage crosses 1.2 ns after the input at slow, as before |
| and 88 kohm of feedback in place of 44 kohm | 3.79 / 4.87 / 1.67 | -1.7 mV | delay difference 0.307 ns at fast, from the static offset at the rows' slopes |
| and cross-coupled 5u, transconductor l=0.4u, pair l=0.35u | 3.81 / 4.84 / 1.82 | -1.6 mV | every row but the offset |

A pair of l=0.5u read dQ/dV of 39.6 fF at 0.21 V at the fast corner, where its source sits only 0.12 V above the loads; the shorter pair's higher threshold took that to 35.5 fF. The third inverter is at half width (xp3 0.15u, xn3 0.75u), and the transconductor has 24 units with the first tail at 40, 39.1 uA in all at typical.

The offset is worse. Its sigma over 20 samples is 2.23, 2.25 and 2.08 mV at typical, slow and fast, against 1.71 mV before, and the small diode loads set it. With loads of 16u/1u and cross-coupled 10u/1u it fell to 1.40 mV at typical, but the delay rose to 5.87 and 9.21 ns at typical and slow. An offset within 0.8 mV needs loads of a larger area with less capacitance than the delay allows here, so the row stays open.

The untrimmed mismatch got worse. Twenty samples at typical (`signoff sim signoff/taivar.toml mismatch --corner tt`, schematic) read -16.39 to 11.58 fF, sigma 6.38 fF, 8 of 60 errors beyond 10 fF, against -5.90 to 5.14 fF and 3.16 fF before. With loads of 12u/0.75u, cross-coupled 7.5u/0.75u, a first tail of 48 units and a transconductor of 16, the offset was 1.66 mV, the delay 4.68 / 6.28 / 2.29 ns, and the mismatch run read -12.10 to 8.49 fF, sigma 4.47 fF, 6 of 60 beyond 10 fF. So the offset is not the whole cause. The faster ramp turns each ns of delay mismatch into 1.5 times as many fF, and the run does not show how much of the spread that is. The blocks keep the smaller loads, which meet every delay row, and the mismatch row is open.

## The input charge bench

The comparator bench drives its input from a voltage, which cannot show the charge the input draws. The input charge bench charges six copies of the sense node (the ramp with its source off, the comparator, the five leakage copies and the 5 fF wire) from 0.5 uA into 300 fF, and each copy crosses a threshold 10 mV below or above 0.21, 0.25 and 0.29 V. The charge absorbed up to the crossing is I t less C V, and only its slope in the threshold enters the balance, since a constant charge is the same on both ramps. So the post script takes dQ/dV as I dt / dV less 300 fF for each pair. The slope of the node at the crossing would read more: while the tail stops following the input, half of the pair's gate charge moves, but it moves by the same amount at every threshold.

| Corner | dQ/dV at 0.21 / 0.25 / 0.29 V, fF | Less the tuning law's 29.9 fF |
|---|---|---|
| tt | 30.55 / 29.90 / 29.55 | 0.65 / 0.00 / -0.35 |
| slow | 30.75 / 30.55 / 30.38 | 0.85 / 0.65 / 0.48 |
| fast | 35.45 / 32.25 / 30.80 | 5.55 / 2.35 / 0.90 |

The old comparator read 43 fF at typical, 89 fF at fast and 14 fF at slow (Design review, R22). The tuning law's parasitic is now 29.9 fF, the typical figure at 0.25 V. The bench takes 12 to 16 s of CPU.

## The ramp of 1.5 units

The ramp source is w=18u l=24u ng=6, 0.74 uA at typical, so the race takes 0.3375 ns/fF there. On the macro's own bias (`signoff sim signoff/sensor.toml ramp` and `ramp_match`, schematic) the race at 400 fF takes 152.7, 241.9 and 93.8 ns at typical, slow and fast, and the match sigma is 0.209, 0.281 and 0.162%. The larger current moves K_s, so the pump and the loop's gains are to be set again. The sense electrode also ramps higher: at typical and 320 fF the ramp would reach 1.04 V by CLK fall, near the source's headroom.

## Balance after trim with the new input stage

`signoff sim signoff/taivar.toml trim` (schematic), errors in fF:

| Corner | Code | Worst at 27 C | 280 fF | 320 fF | 355 fF | CPU, s |
|---|---|---|---|---|---|---|
| tt, reference 319.0 fF | 13 | 0.54 | 0.38 | 0.33 | 0.46 | 23 |
| tt, reference 319.3 fF | 13 | 0.08 | 0.11 | 0.02 | 0.11 | 21 |
| slow, reference 319.0 fF | 0 | 1.36 | -1.59 | -1.63 | -1.64 | 63 |
| fast, reference 319.0 fF | 28 | 0.32 | 0.52 | 0.21 | 0.99 | 44 |
| slow, reference 319.3 fF | 1 | 1.35 | 0.61 | 0.85 | 0.98 | 49 |
| fast, reference 319.3 fF | 28 | 0.36 | 0.47 | -0.04 | 0.35 | 60 |

The tilt with VTUNE is gone: the three errors of a corner lie within 0.8 fF, against -4.45 to 4.76 fF at fast before. The reference node as the race sees it at code 13 moved to 319.3 fF, and the law now uses that. At slow the search picks code 0 or 1, one step from the end of the range, and leaves up to 1.6 fF. With 30 fF of parasitic in place of 53 fF the cmim's share of the reference is larger, so its spread needs more trim range downward.

## The hold run's slow wander came from the time step

The hold run's capacitance wandered by about 0.5 fF with a period of 70 to 85 us, at every corner, also while the integrator stood still (Design review, R23). We traced one hold run at typical with the new PWM (`benches/hold.py --trace`, scratch run of `signoff sim`, schematic, still with the first-cut race and comparator) and read the drive's duty and the hold node cycle by cycle (`python3 -m taivar.trace`). The hold node stood within 0.1 mV from cycle to cycle, but the duty jumped between about 0.292 and 0.315 in no fixed pattern, so the source was in the PWM and not in the pump's proportional pulses. The capacitance wandered from 319.68 to 320.33 fF.

The PWM with its level shifter and driver, fed a fixed control voltage of 0.1987 V through the low-pass and with no race, showed the same jumps (scratch runs at typical, 38 cycles read, schematic).

| Largest step | Duty, mean | Spread of the cycles' duties | CPU for 52 us |
|---|---|---|---|
| 20 ns | 0.312 | 1.9% | about 40 s |
| 10 ns | 0.317 | 1.1% | 61 s |
| 5 ns | 0.3186 | 0.09% | 70 s |
| 2 ns | 0.3216 | 0.27% (one cycle in three at 0.3195) | |

The PWM's comparators cross on ramps of 0.3 mV/ns, and a time step of up to 20 ns put their edges up to 10 ns off, a different amount in each cycle. The whole-circuit decks now step at 5 ns at most. On the wake run at typical this costs 7.63 s of CPU per simulated us with the present blocks.

## The hold run's start

The hold run starts with the membrane pinned at the target, the integrator at a control voltage, and the membrane let go 16 us in, once the PWM's servo has acquired. The first attempts took that control voltage from the ideal law D = (V - 0.1) / 0.3 and the static equations, and the loop then spent its slow pole of 70 to 90 us taking out the start error. We tried three other starts (scratch runs of `signoff sim` at typical, schematic, 320 fF, code 13, windows from 45 to 65 and 65 to 85 us unless said).

| Start | Control, V | Windows apart, fF | Error, fF |
|---|---|---|---|
| ideal law, first-cut blocks, 40 us windows from 140 to 220 us (CI run of commit e9b3d7f) | | 0.37 | none |
| a drive map of the PWM, level shifter and driver alone, 20 ns steps, first-cut race and comparator | 0.1987 | 0.127 | 0.27 |
| the same map, 5 ns steps, present blocks | 0.2040 | 0.886 | none |
| the map with the sensor racing, for the sense electrode's own rms voltage | 0.2007 | 0.655 | none |
| a run of the whole circuit with the membrane pinned, read over its last 3 us and moved on the law's slope | 0.1969 | 0.039 | 0.026 |

The map of the PWM alone put the start 1 to 2 fF off, because the PWM gave about 1.4% more duty in the whole circuit than alone at the same hold node voltage, which no run has explained. So the hold bench now makes a short run of the whole deck itself, with the membrane pinned at the target for 16 us and the integrator at the law's guess, reads the drive's mean square and the sense electrode's rms voltage over its last 3 us, and moves the control voltage by the difference along the law's slope. At typical the law's guess of 0.1967 V gave 0.3102 of VDDH squared against 0.3108 needed. The short run costs about 106 s of CPU, and the hold run is now 85 us long, against 220 us before.

## The time base stays the constant-gm unit

The constant-gm unit spreads 2.7 times over the corners, and it sets the ramps, the pump, the release delay and the PWM's servo (Design review, R26). We kept it as the time base and sized each timing block for the whole spread, rather than deriving the timing currents from the clock (I = C VTH f). The block fixes had met their rows in scratch copies, they leave the bias and its start-up as they are, and a clock-referenced unit would need its ripple filtered and would start only with CLK, so LOCK and the bias start-up would depend on the clock being there. The cost is that K_s = VTH / I_ramp still spreads with the unit, so the 3 ns lock window spans about 2.7 times as many fF at the fast corner as at the slow one, and the loop's gains depend on current ratios (pump over ramp), not on the unit itself. The blocks now hold a ramp of 1.5 units, a comparator whose third inverter is half as wide, a race whose release trips on a wider, longer inverter with a smaller timing capacitor, an amplifier with 1.0 pF of compensation, and a pump of 3.6 integral units into 13.1 pF, with the figures in the sections above.

## What spreads the untrimmed balance

The 20 mismatch samples at typical (`signoff sim signoff/taivar.toml mismatch --corner tt`, schematic) read -16.53 to 11.74 fF, sigma 6.48 fF, 8 of 60 errors beyond 10 fF, in 395 s of CPU. A scratch copy of the bench that also timed each comparator, from its input crossing its threshold to its output at half supply, in every race of the same 20 samples, split each error into the comparators' part, the delay difference over the ramp's 0.338 ns/fF, and the rest (ramps, reference capacitor, race logic, pump).

| Part of the error, 60 values | Sigma, fF |
|---|---|
| whole error | 6.42 |
| comparators' delay difference | 6.23 |
| the rest | 0.76, mean -0.18 |

The comparators carry all of it. The two worst samples (-14.7 and -16.0 fF at 320 fF) are delay differences of 4.9 and 5.2 ns. A scratch bench of eight comparators a sample on the macro's bias, each timed on a 2.1 mV/ns ramp like the sense node's and then swept for its static offset, gave over 160 comparators a delay sigma of 1.17 ns, 2.45 mV at that slope, against a static offset sigma of 2.45 mV, with a correlation of 0.9994. So the spread is the static offset, not delay mismatch, and the ramps, the faster ramp and the reference capacitor add little. The sensor's 40 comparators read 1.49 ns each, 27% above the bench's 1.17 ns, which 40 samples explain only at about 1% odds; no run has shown another cause.

Scratch offset runs with the kit's mismatch switched off (`mm_ok=0`) on one group of devices at a time, 60 samples at typical, split the comparator's 2.68 mV.

| Devices | Share of the input offset, mV |
|---|---|
| diode and cross-coupled loads, 8u/0.5u and 5u/0.5u | 2.33 |
| input pair, 32u/0.35u | 0.80 |
| transconductor's pair, 6u/0.4u | 0.68 |
| transconductor's mirror, 2.2u/2u | 0.74 |
| the rest | 0.30 |

At 1.4 fF per mV and two comparators, the untrimmed row needs an offset sigma near 1.2 mV for the 3.2 fF aimed at, so the loads have to fall about fourfold and the transconductor about twofold.

## Attempts on the comparator's offset

Scratch copies of the comparator, 60 offset samples at typical and the comparator bench at every corner (`signoff sim` of a scratch configuration on the project's benches, schematic). Delays are at 1 mV/ns in ns, the difference is the row's worst, and the input charge is the input charge bench's dQ/dV at 0.21 to 0.29 V, run to 480 ns since a larger pair charges slower.

| Change from the present block | Offset sigma, mV | Delay tt / slow / fast | Difference tt / slow / fast | dQ/dV at fast, fF |
|---|---|---|---|---|
| none | 2.68 | 3.81 / 4.84 / 1.82 | 0.06 / 0.02 / 0.14 | 30.8 to 35.5 |
| pair 64u | 2.31 | 3.84 / **5.15** / 2.21 | 0.19 / **0.32** / 0.06 | |
| loads twice the area, l=0.7u | 2.00 | 4.78 / **6.75** / 2.70 | 0.09 / 0.07 / **0.33** | |
| transconductor 12u, mirror 4.4u | 2.59 | **5.22** / **5.85** / **5.89** | **0.39** / **0.37** / **0.42** | |
| feedback 176 kohm | 2.67 | 3.82 / 4.84 / 1.81 | 0.02 / 0.07 / 0.12 | |
| 2.1 kohm rppd under each side's loads, 176 kohm, first tail 48 units | 1.85 | 3.81 / 4.81 / 3.09 | 0.04 / 0.02 / 0.18 | |
| 4.2 kohm rppd, no cross-coupled pair, pair 64u, 176 kohm, 48 units | 1.69 | 3.25 / 4.29 / 2.21 | 0.09 / 0.28 / 0.01 | **57 to 84** with pair 32u |
| 6.2 kohm rppd, the same | 1.41 | 3.30 / 4.32 / 2.50 | 0.23 / **0.33** / 0.26 | **177 to 213** |
| 2.7 kohm rhigh, cross-coupled 3u, 176 kohm, 48 units | 1.87 | 3.36 / 4.39 / 2.29 | 0.17 / **0.31** / 0.04 | **35.9 to 52.2** |
| pair 48u, 176 kohm, 48 units | 2.42 | 3.77 / 4.79 / 2.23 | 0.01 / 0.09 / 0.15 | **38.0 to 46.0** (tt 36.0 to 37.4) |
| loads 3u/3u, no cross-coupled pair, pair 64u | 1.35 | 4.22 at tt | | pair in triode at every corner, loads at 0.45 to 0.50 V |

- Larger loads cut the offset as the square root of their area, and their gate capacitance slows the first stage in proportion, so the slow corner's delay row fails first.
- A resistor under the loads cuts their share by 1 + gm R without adding capacitance, and the feedback of 176 kohm frees 3.8 uA at typical for a first tail of 48 units. But the resistor carries the whole tail while the input is below its threshold, 34 uA at the fast corner, and its drop puts the input pair into triode there, which brings back the threshold-dependent input charge of Design review, R22. rhigh, which falls by a third at the fast corner, did not leave enough.
- A wider pair lowers its own gate-source voltage and leaves less headroom at the fast corner too.

None of these meets every comparator row, so the block stays as it was and `balance_mismatch` is open. With the wider trim step below, the mismatch run read -16.28 to 12.10 fF, sigma 6.46 fF, 8 of 60 beyond 10 fF, in 323 s of CPU (schematic). The fast corner's headroom for the input pair's drains, about 0.28 V from source to drain at 0.21 V with the whole tail, is what bounds every load that matches better. The next candidates are a first-stage tail that does not grow 2.7 times over the corners, which would let a resistor under the loads stay small at the fast corner, or an input stage whose drains are held down by a folded cascode so that loads of rppd can sit near the supply.

## Resistor loads at the input pair's drains

We tried rppd loads straight at the pair's drains, with the diode and cross-coupled loads removed and the rest of the block as it is. At 13 kohm the transconductor's pair stays out of triode: at balance with 0.21 V on both inputs the drains sit at 0.123, 0.083 and 0.190 V at typical, slow and fast, and the transconductor's tail 0.45, 0.50 and 0.38 V above them, with the mirror's diode at 0.40 to 0.42 V (scratch operating points on the macro's bias, schematic). Every delay row and the current row meet, and the offset falls, but the input charge at the fast corner fails by far. Figures from `signoff sim signoff/sensor.toml` (schematic), delays at 1 mV/ns in ns, the difference the row's worst, dQ/dV at 0.21 / 0.25 / 0.29 V in fF:

| Loads | Delay tt / slow / fast | Difference tt / slow / fast | Current at tt, uA | dQ/dV at tt | dQ/dV at fast | Offset sigma at tt, 20 samples, mV |
|---|---|---|---|---|---|---|
| diode 8u/0.5u, cross-coupled 5u/0.5u (the block, tt runs here, the rest from the sections above) | 3.81 / 4.84 / 1.82 | 0.07 / 0.02 / 0.14 | 39.15 | 30.55 / 29.90 / 29.55 | 35.45 / 32.25 / 30.80 | 2.23 |
| rppd 1u/50u, 13 kohm | 3.32 / 4.34 / 1.57 | 0.02 / 0.02 / 0.22 | 38.99 | within -0.80 to 0.23 of 29.9 | **71.6 / 58.0 / 45.9** | 1.69 |
| rppd 1u/62u, 16 kohm | 3.31 / 4.33 / 2.28 | 0.004 / 0.013 / 0.026 | 39.11 | 30.68 / 29.65 / 29.28 | **101.1 / 91.7 / 78.8** | 1.52 |

- At the fast corner the bench's last copy (0.30 V) did not cross by 240 ns, so these fast figures come from the bench run to 280 ns. The slow corner read within -0.35 to -0.18 fF of 29.9 fF at 13 kohm.
- The input charge grows with the resistor. While the input is below its threshold the resistor carries the whole tail, about 34 uA at fast, so the drain rises to 0.38 V at 13 kohm and 0.46 V at 16 kohm, and the pair is in triode until the input nears the threshold. The diode loads drop only logarithmically with that current. This is the same headroom that stopped the resistor under the loads in the attempts above.
- The offset falls less than the split of the offset predicted. At 13 kohm the first stage's gain is near 2.5 at typical, lower than that of the diode and cross-coupled loads, so the transconductor's pair and mirror weigh more at the input, and 1.69 mV is about the pair's 0.8 mV with 1.5 mV from the second stage. 16 kohm brought 1.52 mV.
- Neither meets the input charge row at fast, so the mismatch run was not made and the block stays as it was.

A resistor load needs its drain held down when the whole tail flows, for example a clamp or a diode in parallel with the resistor that takes over above the balance current, or a tail that does not grow 2.7 times over the corners. The offset then still needs a second stage of about half its present offset, a transconductor pair and mirror of about four times their area, which the delay margin at slow (4.33 ns against 5 ns) may allow.

## A wider trim step

At the slow corner the trim search picked code 0 or 1, since the cmim's share of the reference grew when the parasitic fell to 30 fF and the wcs cmim is 10% high. By the cmim's own law (1.5 fF/um2 and 40 aF/um of edge, 10% either way at wcs and bcs) the reference needs 28.4 fF less at wcs and 34.7 fF more at bcs. Code 13 with three codes of margin below then needs a step of at least 2.84 fF, against about 2.4 fF before. Each bit's units now carry 1.25 times their former weight and still 1 fF over it, 4.02, 3.52, 3.25, 3.14 and 3.08 fF, and the fixed part is 13.425 um square so that code 13 stays at 319.3 fF. The trim search's probe race at code 21 reads a step of 2.90 fF at typical, so the nearest code leaves at most 1.45 fF, inside the 1.5 fF of quantization that the architecture budgets, and `STEP_FF` is now 3.0.

`signoff sim signoff/taivar.toml trim --corner C`, and the crossed corners through a scratch configuration holding them (schematic), errors in fF:

| Corner | Code | Worst at 27 C | 280 fF | 320 fF | 355 fF | CPU, s |
|---|---|---|---|---|---|---|
| tt | 13 | 0.13 | -0.14 | 0.01 | 0.10 | 50 |
| slow | 3 | 0.79 | -0.92 | -0.98 | -0.70 | 61 |
| fast | 25 | 0.68 | -0.34 | 0.33 | 0.98 | 62 |
| fast MOS, wcs passives | 3 | 0.76 | -0.99 | -0.55 | -0.26 | 43 |
| slow MOS, bcs passives | 25 | 0.53 | 0.26 | 0.12 | 0.41 | 46 |

Every corner now leaves at least three codes to either end. A first try with units 1.3 times their former weight stepped by 3.07 fF (a scratch sweep of code 21 put its balance at 344 fF), over the quantization budget, and read -0.28 fF at 320 fF at typical, so the units went back to 1.25 times and the fixed part up by 0.2 fF. The crossed corners' errors spread by 0.7 fF at most across the targets, where the old input stage spread them by 6.4 fF. `REFERENCE_FF` and `PARASITIC_FF` keep their values, since typical reads 0.01 fF at 320 fF and the comparator is unchanged.

## The comparator keeps its first-cut input stage

No input stage that we tried met both the flat input charge and the untrimmed mismatch. The stages that kept the input pair saturated at the fast corner (NMOS diode loads with a cross-coupled pair) put 2.2 to 2.7 mV of offset on each comparator and left `balance_mismatch` at sigma 6.4 fF with 8 of 60 errors beyond 10 fF, and every stage that matched better (larger loads, resistors under the loads, rppd loads at the drains, a wider pair) either missed a delay row at slow or let the pair's drain rise into triode at the fast corner's full tail, so the input charge came back. The sections above give each attempt with its figures. `balance_mismatch` was met in CI before and must stay met, so the comparator is the first cut's again (cascodes with their gates at VSS, rppd loads), with its third inverter at half width for the slow corner's delay, and R22 stays open.

With it, scratch runs of `signoff sim` (schematic, macro_bias, the ramp of 1.5 units and the wider trim step) read:

| Row (limit) | tt | slow | fast |
|---|---|---|---|
| comparator delay, ns (5) | 3.83 | 4.89 | 3.01 |
| delay difference, ns (0.3) | 0.096 | 0.149 | 0.197 |
| comparator current at tt, uA (40) | 38.93 | | |
| offset sigma, 20 samples, mV (0.8) | 1.71 | | |
| input charge dQ/dV at 0.21 / 0.25 / 0.29 V, fF | 66.2 / 59.45 / 48.4 | 26 to 40 | 100.4 to 108.9 |
| ramp race time at 400 fF, ns (300) | | 259.4 | |

The tuning law's parasitic is 59.45 fF, the typical figure at 0.25 V, and the reference node stays at 319.0 fF, which put the trim at typical within 0.14 fF (-0.10, 0.065 and 0.038 fF at 280, 320 and 355 fF, code 13). At slow the trim picked code 4 and read 5.01, 1.31 and -0.22 fF, and at fast code 24 with -6.33, -1.68 and 2.56 fF, the tilt of R22. The 20 mismatch samples at typical read -5.97 to 5.18 fF, sigma 3.31 fF (`signoff sim signoff/taivar.toml mismatch --corner tt`). What is left to try is a first-stage tail that does not grow 2.7 times over the corners, so that a resistor load can stay small at the fast corner, or a folded-cascode input stage with rppd loads near the supply.

The PWM's comparators cross on ramps of 0.3 mV/ns, and a time step of up to 20 ns put their edges up to 10 ns off, a different amount in each cycle. The whole-circuit decks and the drive map now step at 5 ns at most.

## The drawn sensor core

`taivar_sensor` is now one drawn cell, 181.9 by 209.6 um (38,121 um2), made by `make layout` and shown in `doc/sensor_layout.png`. KLayout's PCells of the kit draw each transistor, cmim, rhigh and rppd once per size, read from the subcircuit files, and a short gdstk script places and wires them. It is drawn for the comparator of "The comparator keeps its first-cut input stage".

- Devices stand in rows. Each row has tap strips along its bottom and top, an NWell for each PMOS group with its own body net (VDD, each pair's tail1 and tail2, each cascode's source), and a channel of Metal3 tracks above it, one track a net. Each source, drain and gate contact climbs to its track on Metal2, and Metal4 spines join a net's tracks across rows. Gate fingers are joined by a poly bar above the active, with the gate contact beside the device.
- The ramp sources are twelve upright fingers of 3u/24u, ABBAABBAABBA with a dummy at each end. Each comparator's input pair is four fingers of 8u/0.5u, the schematic's own finger, ABBA with a dummy at each end, in its own tail1 well. The cascodes xk1 and xk2 stand beside the pair, each in a well on its source (ca, cb). Dummies have every terminal on their body net.
- The reference's cmim sits in a 9 by 9 grid: the fixed part in the middle, the 31 trim units in point-symmetric pairs about it (code 1's unit faces a dummy), and a ring of dummies outside. Every top plate joins a TopMetal1 comb, which is the reference node, and dummies have both plates on it. Each unit's bottom plate reaches its bit's Metal4 lane in the gap to its left.
- Rows from the bottom: the sense comparator's loads (NMOS mirror and inverter NMOS, then the two rppd loads of 54 um and the feedback rhigh laid along the row, then the output inverter), stages, tail and pair, then the ramps, then the reference comparator in the mirrored order, then the trim switches and their inverters, with the capacitor array on top. The resets and the leakage copies sit beside their comparator's pair, the devices on SENSE nearest to it.
- A Metal4 spine of SENSE or the reference node keeps 2 um from any other net's spine.

| Check | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 140 devices and 17 ports match |
| Wiring, Magic | 1449 fF in all, SENSE 39.6 fF, reference node 91.1 fF |
| Area | 38,121 um2 |

Ramp race time at 400 fF, ns, on the macro's own bias. Extracted is the drawn sensor's netlist in `signoff run signoff/sensor_layout.toml` (race logic and bias from their schematics), schematic is `signoff sim signoff/sensor.toml ramp --corner C` without the estimated wire loads:

| Corner | Schematic | Extracted | Limit |
|---|---|---|---|
| tt | 163.15 | 184.78 | 300 |
| slow | 255.53 | 285.73 | 300 |
| fast | 103.38 | 118.19 | 300 |

The row is met at every corner, with 14 ns to spare at slow, but its bench also runs `taivar_race` and `macro_bias`, which are not drawn, so the configuration leaves it pending. The planted fault (a dummy's drain strapped to the live finger beside it) is caught by LVS.

### Failures met while drawing

- The first draw put the resets and the ten leakage copies in the ramps' row, which is 25 um tall, and the sense pair four rows away. SENSE carried 79 fF of wiring and the race took 187.55 ns at typical (schematic 150.50, before the bias lines took the macro's gate load). With those devices beside the pair, the pair next to the ramps and two empty tracks each side of SENSE and the reference node, SENSE carried 43 fF and the race 171.74 ns with the comparator of that time. Every fF of SENSE moves the balance target itself, since the trim acts on the reference side only, so the tuning law's parasitic must be taken from the drawn sensor.
- Redrawn for the first-cut comparator, with the leakage copies and reset left of the cascode wells, SENSE's track in the pair channel ran 46 um and SENSE carried 41.4 fF (race 286.66 ns at slow, extracted). With the devices on SENSE next to the pair the track shrank to 29 um, but SENSE's Metal4 spine landed 0.45 um beside PDB's and took 7.4 fF from it, 45.6 fF in all, and slow read 288.97 ns. Keeping 2 um between a quiet node's spine and any other spine brought SENSE to 39.6 fF and slow to 285.73 ns. What is left of SENSE is mostly the ramp channel's track across the twelve source fingers (48 um) and the spine between the two channels.
- One Metal4 wire for each trim unit, all running the height of the array side by side, put 54 fF between bottom3 and bottom4. An off bit's bottom plate sits on the reference node, so that coupling moves every trim step. One lane a bit in each gap, spread over the gap, took it to about 10 fF. The bits still couple by 4 to 17 fF, which the trim steps must be measured with.
- The reference node carries about 91 fF of wiring, most of it the TopMetal1 comb and the channel down to the switches. The trim absorbs it, but it leaves the cmim a smaller share of the reference.
- A gate contact 0.28 um beside a 0.15 um device's dogbone drain left 0.176 um of Metal1 space (M1.b), and the ring dummies' TopVia1 lay 0.1 um inside the TopMetal1 comb (TV1.d). The gate contact moved 0.05 um out and the comb down.
- Splitting the ramp sources into single fingers makes each drain its own diffusion: 6.1 um2 of drain diffusion on SENSE against the 3.42 um2 of the schematic's shared fingers.

## The drawn trim is not monotonic

The trim steps of the drawn sensor are now a bench of `signoff/sensor_layout.toml`, `trim_steps`, with rows that each code step lie between 2 and 4 fF. It reads the extracted netlist and sums, for each code, every capacitance between the nets on the reference node (the node, and the bottom plates and short nodes of the off bits) and all other nets. The cmim follows the kit's area and edge law, with the area scaled by the corner's cornerCAP factor. The trim switches enter by the kit's typical sg13_lv_nmos parameters at zero bias: junctions from as, ad, ps and pd, gate overlaps, and the channel of a conducting switch at the oxide capacitance. An off bit then carries 1.15 fF of switch, which the units' extra 1 fF was sized for. The nodes between two stacked switches that are both off are taken as AC ground. On the first drawing (commit c6f4fc5) it reads steps from -18.21 to +34.08 fF at tt, a span of 39.57 fF and 350.78 fF at code 13 (347.57 fF by wiring and cmim alone, without the switches).

- An off bit's plates sit on the reference node, so whatever its wiring couples to, other than that node, is charged in the race: VSS takes weight from the bit when it turns on, and a neighbouring bit's net adds charge while exactly one of the two is on. The second is not linear in the code and no unit size takes it out. Most of it came from the switch channel, where the five bottom-plate tracks ran side by side at 0.5 um pitch beside the VSS track for about 40 um, and from the fixed part's VSS lane beside bits 2 and 3 in the gap left of its column.
- The drawing now keeps the fixed part's VSS lane alone in its gap between two reference-node shields, and that column's units take the gap on their right. Lanes of different bits in one gap have a reference-node shield between them, joined to the comb at the top of the array. In the switch channel the nets among the switches share tracks where they do not overlap, and the bottom-plate tracks lie above them and the reference node, three empty tracks apart, bit 4 nearest the array. The switches stand in the order of bits 4 to 0, so bit 0's sit under its only lane.
- The fixed part had shrunk to 10.405 um without a new DRC run, and the comb's teeth then came within 0.12 um of its MIM (MIM.e, TM1.b). A TopMetal1 plate now covers the fixed part and joins the three teeth over it. DRC is clean and LVS matches.

`signoff sim signoff/sensor_layout.toml trim_steps --corner C` (extracted, static), in fF:

| Corner | Smallest step | Largest step | Span | Code 13 |
|---|---|---|---|---|
| tt | -1.83 | 16.10 | 113.81 | 358.38 |
| slow | -1.45 | 16.19 | 122.96 | 378.54 |
| fast | -2.20 | 16.01 | 104.66 | 338.21 |

Both rows still miss. The coupling between bits fell from 5 to 10 fF to 0.5 to 3.3 fF (bottom3 to bottom4 3.28 fF, bottom1 to bottom2 1.84 fF), and bit 0 to VSS from 7.3 to 1.7 fF, but the largest step comes from what is left between bits: at code 8 the bits 0 to 2 that turn off leave 4.4 fF of that charge. Each unit's plate also carries about 1.5 fF of wiring to the reference node (the bottom plate's margin under the comb), so the bits now weigh 0.54, 7.8, 20.9, 40.9 and 64.0 fF against 3, 6, 12, 24 and 48 fF. Unit sizes can set those weights, but with the bits' coupling as it stands no set of sizes brings every step within 2 to 4 fF, so the coupling comes first. The lanes and tabs are the suspects: a unit's Metal5 tab crosses the lanes of other bits between its lane and its plate, units of bits 3 and 4 alternate down a column 1.2 um apart, and the bottom-plate tracks in the channel are not shielded. The fixed part stays at 10.405 um until the unit sizes are set again, although code 13 moved by 7.6 fF.

The reference node's wiring grew from 91.9 to 150.4 fF, of which 68.9 fF is to the bottom plates, which is trim weight (17.4 fF before). Its wiring to other nets went from 74.4 to 81.5 fF. SENSE is unchanged at 39.6 fF.

A scratch race probe at fast (27 C, the trim bench's cells, the drawing above) put the balance at 317.62, 329.48, 329.27 and 331.64 fF at codes 19 to 22, steps of 11.86, -0.21 and 2.37 fF. The static bench reads 12.24, -0.44 and 2.43 fF for the same steps at fast, so it agrees within 0.4 fF (the race's steps are on the sense side, about 1% larger). 97 s of CPU.

## Shields for the trim's bottom plates

Magic couples same-layer edges up to 8 um apart (its side halo), so any two bottom-plate wires of different bits that face each other with nothing between them couple, however far apart within that reach. Scratch drawings, each extracted and read by the static trim bench's own sum, found where the coupling of the drawing above sat (schematic sizes, tt):

| Change tried | bottom3 to bottom4, fF | Pairs over 1 fF |
|---|---|---|
| drawing above | 3.28 | 4 |
| bottom-plate tracks 4.5 um apart instead of 2 um | 3.01 | 4 |
| rows of the array 6 um apart instead of 4 um | 2.93 | 4 |
| gaps between columns 7 um instead of 4 um | 3.36 | 4 |
| switches in the order 4, 2, 0, 3, 1 | 3.03 | 4 |
| array 20 um higher (longer bare lanes below it) | 5.86 | 5 |
| shields in the gaps run on down through the switch channel | 3.08 | 4 |

None of the spacings helped, and the largest pairs were neighbours in bit order, which are neighbours in the switch channel: the bottom-plate tracks there run about 60 um side by side with no conductor between them. The drawing now has

- a reference-node track on Metal3 between each two bottom-plate tracks and on either side of the five, each bottom-plate track three empty tracks from its shields, the shields joined by the gaps' shields, which now run down through the channel, and by the comb's wire at the array's left edge,
- gaps of 5 um between columns (7.65 um pitch), so lanes and shields stand further apart,
- each bit's switches in the order short, short, ground, ground, so that its two bottom-plate contacts lie inside its own four switches and no two bits' risers stand side by side.

`signoff sim signoff/sensor_layout.toml trim_steps --corner C` (extracted, static, unit and fixed-part sizes unchanged), in fF:

| Corner | Smallest step | Largest step | Span | Code 13 |
|---|---|---|---|---|
| tt | -3.54 | 12.31 | 121.98 | 377.39 |
| slow | -3.55 | 12.48 | 131.13 | 397.55 |
| fast | -3.53 | 12.13 | 112.83 | 357.23 |

Both rows still miss. Between bits the coupling is now 0.03 to 2.21 fF, 5.7 fF over all ten pairs against 10.2 fF (bottom3 to bottom4 2.21, bottom2 to bottom4 1.01, bottom1 to bottom4 0.69, the rest 0.44 or less). The bits weigh 1.01, 9.49, 21.66, 37.92 and 63.36 fF. DRC is clean, LVS matches and the planted fault is caught (`signoff run signoff/sensor_layout.toml`). SENSE keeps 39.6 fF of wiring. The reference node's wiring to nets other than the bottom plates is 98.9 fF (VSS 64.2 fF, the rest 34.7 fF) against 81.5 fF, most of the growth being the six shield tracks over the substrate, and to the bottom plates 77.9 fF.

What else was tried:

- A shield on both sides of every lane in the array, as well as between lanes, took bottom3 to bottom4 to 1.62 fF and every other pair to 0.51 fF or less, but a lane 0.27 um from its shields carries about 0.3 fF a um to the reference node. The bits then weighed 6.8, 20.1, 35.2, 50.9 and 90.3 fF, and in the same drawing with closer channel shields even units of the kit's smallest cmim (1.14 um, 2.13 fF) left bits 1 to 4 at 17.8, 30.9, 43.9 and 77.3 fF, up to 29 fF over their binary weights, so no unit size sets them. The drawing keeps the shields between lanes only.
- Reference-node tracks 1 um from the bottom-plate tracks, instead of 1.5 um, gave bits 1 and 2 1.6 and 1.2 fF more weight and the same coupling.

The unit sizes stay as they were, since the coupling is not yet down to the 0.15 fF a pair that sizing needs. A scratch fit of the sizes to this drawing (3, 6, 12, 24 and 48 fF at tt) shows the next limit: with the smallest cmim bits 2 and 3 still weigh 17.2 and 29.8 fF, 5 and 6 fF heavy, since their wiring to the reference node, mostly their channel tracks and long lanes, adds 2.2 and 1.6 fF a unit, and bit 0 needs a 1.95 um unit to reach 3 fF because about 3 fF of its net sits on the switches and their gates. What is left to do:

- bottom3 to bottom4 (2.2 fF): units of the two bits alternate down columns 2 and 6, and a lane of one bit in a gap faces the plates of the other bit's units in the column to its left across the gap; a shield at the gap's edge takes it away but costs too much wiring at this gap width, so the lanes want wider gaps or fewer, shorter lanes (for example all of a column's units of one bit on one lane, and the low bits placed near the switches),
- the low bits' channel tracks run the whole array's width, which is their wiring to the reference node; shorter tracks need the low bits' lanes near their switches.

## Columns of one bit for the trim

The array is now arranged by bit rather than by spacing. It replaces the 9 by 9 grid of "The drawn sensor core".

- Each column holds the units of one bit from the bottom row up, and the bit's Metal4 lane runs up the middle of the column under its own bottom plates, with a Via4 in each plate's lower margin. A lane faces nothing but its own plates, and the Metal5 tabs and the lanes in the gaps are gone.
- Bits 3 and 4 fill whole columns of four, point-symmetric about the middle column (bit 3 in columns 1 and 11, bit 4 in 2, 3, 9 and 10). Bit 2 takes the two bottom rows of columns 4 and 8, bit 1 the bottom row of columns 5 and 7, and bit 0 the bottom row of the middle column, under the fixed part, which spans columns 5 to 7 and rows 1 to 4. The low bits are mirrored about the middle column but not point-symmetric, since they stay in the rows nearest the switches. Dummies fill the rest, with a dummy column at each side and a dummy row on top.
- The switches start 28 um in, in the order of bits 4, 2, 0, 1 and 3, so bit 0's stand under its unit and the low bits' channel tracks are short. The channel keeps its reference-node shields.
- A Metal4 spine can stretch a track beyond its pins, and with the switches moved, VDD's track in the switch channel ran into the track it shared with ground nodes of the switches and shorted them (LVS, 10 switch terminals on VDD). In the switch channel only the refcap's own nets now share tracks, and every other net has one to itself.

`signoff sim signoff/sensor_layout.toml trim_steps --corner C` (extracted, static, unit and fixed-part sizes unchanged), in fF:

| Corner | Smallest step | Largest step | Span | Code 13 |
|---|---|---|---|---|
| tt | -3.01 | 20.81 | 72.35 | 444.50 |
| slow | -2.63 | 20.81 | 81.50 | 475.46 |
| fast | -3.39 | 20.82 | 63.20 | 413.55 |

Both rows still miss, now because the bits weigh -2.20, 0.77, 8.10, 21.62 and 47.58 fF with the schematic's sizes, not because of coupling. Between bits the coupling is 0.07 to 0.52 fF a pair, 1.66 fF over all pairs against 5.7 fF (bottom3 to bottom4 0.52, bottom2 to bottom4 0.38, bottom0 to bottom1 0.30, bottom1 to bottom2 0.21, the rest 0.10 or less). What is left of it is plate to plate across the 5 um gaps between columns of different bits and the lanes' crossings of other bits' tracks in the channel. Each bit's net now carries about 4.4 fF to its own switches' nodes and gates and 2.3 to 13 fF to VSS, whatever its weight, so bit 0's 4 fF unit weighs less than nothing. DRC is clean, LVS matches and the planted fault is caught (`signoff run signoff/sensor_layout.toml`). SENSE keeps 39.6 fF. The reference node's wiring to nets other than the bottom plates is 91.6 fF (VSS 52.3 fF) against 98.9 fF, and to the bottom plates 26.2 fF against 77.9 fF.

The unit sizes stay as they were, because the loop's benches run on the sensor's schematic, where sizes fitted to this drawing would break the trim. A scratch fit to this drawing's extracted network (the same sum as the bench, each bit's cmim set to a new size, weights of 3, 6, 12, 24 and 48 fF at tt) gives:

| Shields in the switch channel | Units of bits 0 to 4, um | Fixed part, um | tt | slow | fast |
|---|---|---|---|---|---|
| reference node (this drawing) | 2.425, 1.97, 1.625, 1.46, 1.385 | 9.455 | 2.18 to 4.56 | 2.56 to 3.87 | 1.30 to 6.14 |
| VSS (scratch drawing) | 2.535, 2.2, 1.835, 1.715, 1.5 | 9.215 | 2.19 to 4.42 | 1.86 to 3.96 | 1.22 to 6.99 |

The fixed part puts code 13 at 319.0 fF at tt in both. The fit misses at tt by the coupling left (the step into code 16 changes four bits at once), and at fast by much more: every bit carries about the same few fF of switch and wiring that do not scale with the cmim, so bit 0's unit must be 2.5 times its weight and bit 4's units about 1.2 times theirs, and the 10% spread of the cmim then moves the step into code 16 by about 2 to 3 fF. VSS shields took the big bits' excess below their cmim, which lets their units stay above the kit's 1.14 um, but made every bit's fixed loss larger and the corners worse, so the drawing keeps the reference-node shields. What is left to do:

- make each bit's fixed wiring scale with its weight, for example the low bits' channel tracks between reference-node shields long enough to cancel their switches' 4.4 fF, and the big bits' tracks shielded so that they carry little either way,
- put a dummy or a reference-node shield in the gaps between columns of different bits (0.1 to 0.2 fF of each pair), and keep the lanes off other bits' tracks in the channel,
- then set the unit sizes and the fixed part in the schematic and the drawing together, with the loop's trim rerun on the schematic.

## The hold run after the new start

The hold run now starts at the race's balance at the corner, from two races of the balance deck, with the membrane pinned there and the control voltage measured by the start run. Scratch runs of `signoff sim` (schematic, 20 us windows from 45 to 85 us, limit 0.15 fF between them):

| Corner | Start, fF | Windows apart, fF | Error, fF | CPU per simulated us |
|---|---|---|---|---|
| typical | 319.84 | 0.363 | none | 6.28 s |
| slow | 320.46 | 0.200 | none | 6.55 s |
| fast | 320.93 | 0.145 | -1.88 | 6.88 s |
| 280 fF at fast | 274.71 | 0.258 | none | 6.67 s |

Earlier runs of the same day, which started at the target instead, read 0.35 fF at typical, 0.81 fF at slow, 0.47 fF at fast and 1.30 fF at 280 fF at fast, and at the crossed corners 0.29 fF (fast MOS, wcs passives) and 0.42 fF (slow MOS, bcs passives). The balance start helps most where the trim leaves the balance away from the target. The fast run settled at 318.12 fF, 2.8 fF below the balance that the balance deck found there, so the whole circuit's balance differs from the balance deck's at that corner; no run has shown why.

At typical the capacitance still wanders by about 0.5 fF with a period near 80 us. In a traced run (with the start at the target) the duty of single cycles dropped by up to 1.4% while the hold node moved by 0.4 mV, which accounts for 0.13% of duty, so something else in the PWM moves the duty from cycle to cycle in the whole circuit, although the PWM alone at a fixed control voltage held its duty within 0.09% at the same 5 ns step. The cause is unknown, and `loop_corners` and `hold_280_fast` stay pending.

## The balance deck's time step after the wire loads left

In the CI run of commit 1859efd the sweep through the 280 fF balance (`balance_sweep` of `signoff/review.toml`, schematic) read a staircase: the integrator's change per race stood still over 0.2 to 0.4 fF and then jumped by about 50 uV, and the least-squares slope came out at 113 uV per fF against the 44 uV per fF of the pump's law, so the row's 0.2 fF missed with 0.222 fF. The same sweep had been a straight line (0.058 fF) before the sensor's blocks lost their estimated wire loads for the drawing. With the balance deck stepped at 1 ns in place of 3 ns the sweep read 0.045 fF and 44.1 uV per fF (scratch run, 59 s of CPU against about 50 s), so the deck now steps at 1 ns. The trim's errors moved with it: 0.07, 0.00 and -0.69 fF at typical, 3.90, 0.57 and -2.85 fF at slow and -4.76, -0.31 and 3.48 fF at fast (codes 13, 4 and 24), against -0.88, -0.19 and -0.65, 4.34, 0.58 and -3.47 and -7.44, -0.49 and 3.40 fF with 3 ns steps. The 20 mismatch samples read -6.94 to 4.88 fF, sigma 3.29 fF, against -7.39 to 5.06 fF (scratch runs of `signoff sim`, schematic).

## The sequencer's bench and reset test in Icarus

The bench drives the sequencer with races of four kinds (good, valid outside the window, in the window but not valid, neither) and compares both outputs with a scoreboard 1 ns after every CLK rise, at every CLK fall and 1 ns after every PD edge. It also fails any output that moves more than 1 ns after a CLK or PD rise. Directed parts check the release at the 64th CLK rise after PD falls, LOCK after 16 good races and not 15, its loss after 16 bad races of each kind and not 15, and PD in the wait, the count and the lock, with CLK high or low and held across CLK rises. A random run with a fixed seed fills the rest of 40,000 cycles, and too little coverage of any of these cases counts as a failure. The reset test starts two copies from unknown flip-flops, one with CLK stopped through PD and one with it running, and counts the outputs still unknown from PD on through the wait, a lock and its loss.

Both run on the RTL and on the gate netlist that `make rtl` makes, read with the kit's standard-cell Verilog models. Icarus reads those models but not their timing paths ("sorry: ifnone with an edge-sensitive path is not supported"), so the gates run with zero delay, and the messages stay in the compile log. `signoff sim signoff/taivar.toml sequencer --corner tt` read 0 failures in 161,131 checks on the RTL and 161,189 on the gates, and 0 unknown outputs on either, in 1.9 s of CPU.

- In a scratch copy of the RTL with the counter left out of PD's reset, the reset test on the RTL read no unknown output. Verilog takes an unknown `if` condition as false, so the wait never ended and both outputs stayed known, at the wrong level once the wait should have ended. The bench failed that copy on 98,933 checks. The same copy's gate netlist read all four outputs unknown, and for this the reset test also runs on the gates.

## The sequencer through the stock flow

`benches/sequencer_flow.py` takes `taivar_sequencer` through the stock OpenROAD flow for IHP SG13G2 (configuration and constraints in `flow/`), with work and results under `build/sequencer_flow`, which each run starts afresh. Synthesis reads the RTL with Yosys's built-in `read_slang`, which the flow selects with `SYNTH_HDL_FRONTEND = slang`; the bench fails if the synthesis log names another reader. It gives 37 cells, 8 of them flip-flops, 677 um2. The flow repairs at the slow and fast corners together with a hold margin of 0.2 ns, and the clock tree step inserted 10 hold buffers for 8 endpoints. We then time the routed design once for each corner, with only that corner's Liberty loaded, parasitics extracted afresh with the kit's OpenRCX rules (maximum at slow, minimum at fast) and 5% derates early and late.

| Figure | slow | fast |
|---|---|---|
| worst hold slack, ns | 0.6167 | 0.2112 |
| worst setup slack, ns | 38.11 | 39.12 |
| routing violations | 0 | |

These come from `signoff sim signoff/taivar.toml sequencer_flow --corner tt`, on the routed sequencer, not a schematic, in 40 s of CPU on one thread. The worst hold path is between two bits of the counter at both corners, and the worst setup path is the integrator's reset to its port, whose budget ends 40 ns after the rising edge. Two runs gave the same databases at every step. The flow's own report, all corners in one session, nominal parasitics and no derate, read a hold slack of 0.197 ns.

The constraints read VALID and WINDOW from 40 to 510 ns after the rising edge, the race's release to the window's end at CLK fall, and give the outputs 40 ns, before the ramps start. PD is asynchronous: its release must reach every register's reset within 50 ns, and it has no hold check. The budgets count from the clock port, so the flow does not source the constraints again after the clock tree; its 0.3 ns of latency is small against them.

Failures met on the way:
- At 30% utilisation the core was 47 um wide and the stock power grid stopped (PDN-0185), since its TopMetal1 straps need about 54 um. The die is now 100 um square with a 65 um core.
- The platform's Liberty files are older copies (revision 0.1.3) of the kit's (0.1.4). The flow and the slack check both read the kit's.
- The detailed router's first iteration left three violations on Metal2 (two spacing, one short), and its second cleared them.

The layout is not checked by DRC or LVS here, and the flow's own LVS does not run as installed.

## The loop model

The loop model (`taivar/model.py`) runs the loop one 1 us clock period at a time, with every parameter taken from block runs at the corner (`taivar/characterise.py`), and the `model` bench prints the step, wake-up and linearity rows from it. Each period it does the following.

- Race. The sense comparator's edge comes t_s(C) after the ramps' release and the reference comparator's edge t_r(VTUNE) after it, each a quadratic fitted through five races of the sensor and race logic at the corner (270 to 365 fF against 0.21 to 0.29 V, code 13). The fits carry the ramp current, the input charge of R22 and the comparators' delays. Their slope is K_s = VTH / I_ramp. The pump sees t_s - t_r; a comparator that has not fired by CLK fall ends the race there, and VALID and WINDOW follow from both edges and the race bench's window threshold.
- Trim. The reference side is moved by a capacitance dC_ref, t_r + dC_ref VTUNE / I_ramp, so that the race balances at 320 fF at the corner. Code 13 leaves the balance about 30 fF off at slow and fast (see below), and the trim bench judges the codes themselves.
- Pump. The integrator output moves by I_int (t_s - t_r) / C_int each race, with the up or down current by sign, plus I_leak x 1 us / C_int of leakage. The proportional charge I_p (t_s - t_r) lifts the hold node by Q / C_hold and the low-pass output by Q / C_lp, since the hold capacitor sits in series with the low-pass capacitor. The next race's short of the hold node leaves the low-pass share, which drains through R_lp.
- Low-pass and PWM. The low-pass output follows the integrator with R_lp C_lp. The duty of the period is the PWM's measured map at the hold node's voltage at CLK fall, a piecewise line through the measured points in each mode, the two modes changing between the two points nearest 50%, so the gap at the change of mode is the measured one.
- Membrane. The varactor's own equations, read from its Verilog-A source: y' = w0 u and u' = w0 (F - k(T) y - u / Q), with F = compliance (V_D - V_off)^2 / (1 - y / g)^2 - compliance g (C_s / C_d) V_S^2 / (1 + y)^2, taken as mean squares over each 50 ns substep of fourth-order Runge-Kutta. DRIVE is high from CLK fall for D periods below 50% duty, and above it stays high through the race and takes its low gap from CLK fall. The sense voltage's mean square is the race runs' rms at that capacitance, and the charging offset V_off follows its own time constant. The race reads the membrane 250 ns after CLK rise.
- Leakage into the hold node is left out. The node is shorted to the low-pass output every period, so its leakage acts for under one period and only offsets the duty by a constant, which the integral path removes; the pump bench does not measure it apart.
- Sequencer. During wake-up `rtl/sequencer.sv` runs in Icarus through cocotb. Each CLK rise the model reads INTEGRATOR_RESET and LOCK, races with the integrator held at the common mode while the reset is high, and sets VALID and WINDOW before the next rise. PD is released one period before the first CLK rise. The ramps race only once the bias start-up time of the corner's bias run has passed, and DRIVE follows the PWM only after the PWM's servo has acquired.

| Parameter | Read from | tt | slow | fast |
|---|---|---|---|---|
| ramp release after CLK rise, ns | race runs | 57.27 | 71.83 | 44.07 |
| K_s, ns per fF (I_ramp, uA) | race runs | 0.3363 (0.743) | 0.5338 (0.468) | 0.2031 (1.231) |
| comparator delay, sense and reference, ns | race runs | 3.23, 3.24 | 4.41, 4.48 | 2.75, 2.72 |
| sense electrode rms at 315 fF, V | race runs | 0.314 | 0.188 | 0.519 |
| lock window, ns | race bench | 2.160 | 2.454 | 2.432 |
| integral pump up and down, uA | pump bench | 1.799, 1.819 | 1.106, 1.128 | 3.003, 3.045 |
| proportional pump up and down, uA | pump bench | 2.731, 2.785 | 1.694, 1.764 | 4.571, 4.559 |
| leakage out of the integrator's input, nA | pump bench | -0.0003 | 0.0002 | -0.058 |
| integrating capacitor, pF | cmim of xcint as drawn | 13.10 | 14.41 | 11.80 |
| hold capacitor, pF | cmim of xh1 as drawn | 0.825 | 0.907 | 0.743 |
| low-pass, kohm and pF | taivar_lowpass charged by 1 uA | 195.6, 4.57 | 213.0, 5.02 | 179.7, 4.11 |
| PWM gain, 1/V, and gap at 50%, % | PWM at 8 control voltages | 3.368, -0.105 | 3.345, 0.175 | 3.316, -0.160 |
| PWM servo acquired after, us | the same run | 14 | 14 | 11 |
| bias start-up from PD release, us | bias bench | 1.65 | 1.93 | 1.30 |
| reference moved by the model's trim, fF | | 0.03 | -30.72 | 30.57 |

The target is the tuning law's VTUNE for 280, 320 or 355 fF. The step row is the last period whose capacitance lies more than 4 fF from where the run settles (the mean of its last 100 of 1000 periods), after a step of VTUNE from the settled state at 280 fF to 355 fF. The linearity row sweeps nine points over the VTUNE of 280 to 355 fF, 400 periods each from the last point's state, and takes the worst distance of the last 100 periods' mean from the least-squares line in percent of the line's span. `Loop.settled_state` gives the settled capacitance, membrane position, duty, integrator and low-pass output voltages at a target, and `settled_at_corner` makes the block runs for a bench that needs it.

Figures of `signoff sim signoff/taivar.toml model --corner C` (schematic blocks, model):

| Row (limit) | tt | slow | fast |
|---|---|---|---|
| settle_us (400, stretch 200) | 135 | 219 | 114 |
| wake_lock_us (500) | 116 | 109 | 112 |
| linearity_pct (1) | 0.217 | 0.228 | 0.098 |
| settled at 280 / 320 / 355 fF | 280.17 / 320.00 / 354.33 | 283.31 / 320.00 / 351.71 | 275.24 / 320.10 / 359.08 |
| CPU of the bench, s | 128.8 | 115.5 | 127.2 |

In the tests a Q of 0.8, 1.0 and 1.2 settles the step in 144, 135 and 186 us at tt, 214, 219 and 218 us at slow and 119, 114 and 180 us at fast, on the parameters of these runs (`tests/cases/`). The planted fault that cuts the integral source to a quarter of its width reads 551 us at tt (the pump's down current 0.534 uA against 1.819 uA) and fails the step row.

Failures and limits met while building the model:

- Code 13 leaves the race's balance far from the target at slow and fast. The model's trim moves the reference by -30.7 and +30.6 fF there, about ten codes, which matches the trim bench's codes 4 and 24. At code 13 the 355 fF target would lie beyond the membrane's rest position at slow, so the model trims at the corner instead.
- The settled capacitances carry the comparator's tilt of R22: 283.31 and 351.71 fF at slow and 275.24 and 359.08 fF at fast for the 280 and 355 fF targets, close to the trim bench's balance errors at those corners. The tilt is a straight line in VTUNE, so it does not reach the linearity row.
- With the tuning law as it now stands (58.4 fF parasitic, 316.5 fF reference), 0.21 to 0.29 V asks for 256.5 to 376.5 fF, beyond the membrane's reach of about 270 (full drive, slow) to 370 fF (at rest, with the sense electrode's pull). A sweep over the whole 0.21 to 0.29 V at tt read 3.37% from a line, since the top point stays at 369.45 fF. The linearity row therefore sweeps the VTUNE of the specified targets, 280 to 355 fF.
- The stretch row misses at slow by 19 us. The slow corner has the lowest plant gain (100 fF per unit duty at 320 fF against 133 at tt) and the smallest pump current over the ramp's, so Ki there is 0.014 a race against 0.021 at tt and the slow pole (1 + Kp) / Ki lies near 96 us.
- Kp at 355 fF at the fast corner reads 0.96 from these parameters, above the loop budget's 0.9, with the hold capacitor at 0.743 pF. The step still settles at Q 1.2 in 180 us with no sign of ringing past 4 fF.
- Started at rest at its static position, the membrane rang by about 0.2 fF, because DRIVE's pulse comes in the second half of each period. The settled start now runs the membrane for 400 periods at the settled duty first.
- The wake-up from rest, with the integrator held at the common mode for 64 periods, brings the membrane to about 292 to 295 fF at tt by the integrator's release (proportional path alone), where the whole-circuit wake run of the README had it near 301 fF. No run has compared the two yet.

## The hold run from the model's settled state

The hold run now starts from the loop model's settled state at the corner and trim code (`model.settled_at_corner`, the model's block runs made inside the bench): the membrane is pinned at the model's settled capacitance, the integrator at the model's control voltage for that drive, and the start run moves the control voltage by the drive's error as before. The run prints `model_ff` and `model_delta_ff`, the last window less the model's settled capacitance, which is nan like the error when the run did not settle. The two balance races that set the start before are gone.

Scratch runs at typical, 320 fF, code 13, 20 us windows from 45 to 85 us (`signoff sim`):

| Run | Model, fF | Windows apart, fF | CPU per simulated us |
|---|---|---|---|
| drawn sensor's extracted netlist, first drawing | 320.17 | 0.156 | 12.03 s |
| schematic, with a breakpoint grid of 1 ns over the 40 ns around the PWM's falling edge | 319.96 | 0.187 | 9.58 s |
| schematic, the start run 26 us long and read over its last 6 us, after the servo has acquired | 319.96 | 0.103 | 7.44 s |
| schematic, CI run of commit 8b8a53d, typical | 319.96 | 0.047 | 5.29 s |
| the same CI run, slow | 320.56 | 0.291 | 5.60 s |
| the same CI run, fast | 319.72 | 0.166 | 5.34 s |
| the same CI run, 280 fF at fast | 274.76 | 0.297 | 4.77 s |

- The model put its guess of the control voltage at 0.1925 V (drawn) and 0.1940 V (schematic), from the PWM's own duty map. The start run read 0.2959 and 0.3004 of VDDH squared there against 0.3055 and 0.3113 needed, so the whole circuit's drive lay about 0.01 below the PWM's duty, which is the driver's edges and the level shifter's delay, not in the map. The start run's correction takes it out.
- A traced run (the schematic one above) shows where the wander comes from. The integrator stands at 195.4 mV through the pinned start. When the membrane is let go at 16 us the capacitance falls from 319.96 to 319.46 fF by 33 us and comes back to 320.0 fF by 70 us, while the integrator moves by only 0.35 mV. The cycles' duty read 0.3148 just after the release against the 0.3113 that the static equations ask for at that capacitance, so the membrane is let go with about 0.4% more drive than holds it, and the loop takes that out at its slow pole. The 0.5 fF wander of the windows is this start transient, not an oscillation of the duty path.
- In the traced schematic run of the earlier start (at the race's balance, no grid) the falling edge of PWM landed at 811.4, 816.4 or 822.6 ns after its cycle's start, jumps of about the 5 ns largest time step, and the cycles' duty changed by 0.28% on average from one cycle to the next (largest 1.4%). With the 1 ns grid around that edge the changes were about the same, 0.25% on average and 1.6% at most, so they are not the time step's alone. The servo's ramp gate moved by about 0.5 mV from cycle to cycle in a pattern of about three cycles in the same trace, which at the ramp device's overdrive is a few tenths of a percent of duty, but no run has shown that it is their source. The grid costs half as much again, so it is not in the bench.
- The start run read the drive over its 13th to 16th us, while the PWM's servo still acquires (14 us at typical). Read over the 20th to 26th us it asked for 0.5 mV more control, and the windows then read 0.103 fF apart, 0.107 fF above the target and 0.142 fF above the model, but its trace showed the same dip, to 319.58 fF at 30 us and back to 320.13 fF at 70 us, so the windows only met the transient in another phase. The longer start costs about 90 s of CPU a run and is not in the bench.
- In the CI run of commit 8b8a53d the run at typical settled 0.22 fF above the target and 0.25 fF above the model, its windows 0.047 fF apart; slow, fast and 280 fF at fast gave no figure. The fast run's capacitance spread by 0.69 fF over its last window, against 0.14 fF at typical.
- A scratch run with `reltol=1e-4` for the whole-circuit deck cost 18.19 s per simulated us and left its start: the duty was 0.47 at 20 us and falling, 5.9 fF between the windows. It was not pursued.

`loop_corners` and `hold_280_fast` stay pending. What is left is a start whose drive matches the membrane's balance under the PWM to better than 0.1% of duty, or windows later in the run, which the CPU budget does not allow.

## The extracted sensor's cost in the whole circuit

The drawn sensor's extracted netlist (790 wiring capacitors, 140 devices) made the whole-circuit decks about twice as dear: the first 40 us of a hold run at typical cost 9.15 s of CPU per simulated us against 5.42 s on the schematic, and a full hold run 12.03 s (scratch runs of `signoff sim`, same code and start). The number of time points grew by only 7%, so the cost is in each point's solution. With the trim steps not monotonic the loop's benches hold the schematic, but the extracted sensor would put the CI run over its 200 minutes of CPU as the benches stand (about 40 more minutes for the wake, hold and bad-input runs), so the whole-circuit runs need to get cheaper before it goes in.

## The CI run over its CPU budget

The CI run of commit 9aae5ea, the first with the loop model, the sequencer's bench and flow and the model's start of the hold run, exited 0 in about 45 minutes on 8 cores but summed 200.8 minutes of CPU over every bench, over the 200 allowed. The macro's configuration took 135.0 minutes of it: the wake run about 35, each hold run about 19 (9.1 s of CPU per simulated us, against 5.4 to 6.5 s in scratch runs on a lightly loaded machine), the model bench at each corner and again under its planted fault about 4 each, and the 20 mismatch samples about 7. Two changes followed.

- The model bench no longer runs the trim search. Its races run at code 13 and the model moves its reference so that the race balances at 320 fF at the corner, a trim without its quantization; the hold bench still runs the model at the trim search's own code. This took the bench at typical from 191 to 115 s of CPU (scratch runs of `signoff sim`), about 8 minutes over the six runs of CI.
- All configurations ran side by side before, up to 15 simulations on 8 cores, and the same hold run cost up to half as much CPU again as on a quiet machine. `.ci/run` now runs the macro's configuration with all cores but a quarter, beside one chain of the other configurations that takes the rest.

The CI run of commit 8b8a53d then summed 132.5 minutes of CPU in about 34 minutes on 8 cores, the macro's configuration 87.6 minutes of it. The hold runs cost 5.29 to 5.60 s of CPU per simulated us against 9.0 to 9.1 s in the run before, and the bad-input runs 11.2 minutes against 18.0, so most of the saving came from the lighter load, not from the model bench.

## The noise bandwidth from the loop model

The noise bench took the loop's noise bandwidth by hand, 18 kHz at every corner from a continuous approximation of the loop budget, and fed its ramp and comparator from `taivar_bias` without the macro's gate load. It is now a command bench, `benches/noise.py`: it makes the loop model's block runs at the corner, lets the settled model read a fixed-seed white error of 1 fF rms in each race over 4,000 cycles, takes the bandwidth B from the capacitance's rms through sigma_C = sigma_e sqrt(2 B / f_clock), and runs the .noise deck of `benches/noise.sp` on `macro_bias` with the widest B over 280, 320 and 355 fF. Scratch runs of `signoff sim signoff/taivar.toml noise` (schematic blocks, model):

| Corner | Bandwidth at 280 / 320 / 355 fF, kHz | Comparator part, fF | Ramp part, fF | Estimate, fF | CPU, s |
|---|---|---|---|---|---|
| typical | 5.63 / 9.26 / 12.82 | 0.060 | 0.184 | 0.194 | 111 |
| slow | 3.44 / 5.58 / 7.68 | 0.019 | 0.133 | 0.134 | 114 |
| fast | 8.94 / 15.14 / 21.83 | 0.094 | 0.268 | 0.284 | 109 |

The CI run of commit bacd7a7 read the same estimates, in about 2 minutes of CPU a corner. The hand figure was 18 kHz, so the fast corner's bandwidth is 21% wider than the approximation gave, and its estimate rose from 0.277 to 0.284 fF; typical and slow fell. The bandwidth widens with the plant gain, which is highest at 355 fF.

## The drawn reference lies above the balance

The drawn sensor fails the three balance rows and the untrimmed mismatch row, and the loop cannot hold its target on it. The documents had listed it only as short of a monotonic trim.

- The drawing takes its device sizes from the schematic. When the drawn sensor first went into the loop's benches (commit c6f4fc5), the fixed capacitor shrank to 10.405 um and the tuning law was fitted to the extracted netlist. When the benches went back to the schematic (commit dfb99ae), the fixed capacitor went back to 13.425 um, which sets 320 fF at code 13 without wiring, and the drawing followed it.
- `signoff sim signoff/sensor_layout.toml trim_steps --corner tt` (extracted, static, commit 2433609) reads 444.50 fF at code 13 and 72.35 fF between the lightest and the heaviest code, the same as on the drawing of "Columns of one bit for the trim", and the CI run of commit cf55845 read the same at tt. The lightest code, code 1, reads 415.10 fF, 95 fF above the schematic's reference. The reference node carries 91.6 fF of wiring to other nets (52.3 fF of it to VSS) and 26.2 fF to the bottom plates, from that note's extraction.
- Near VTUNE = VTH the balance moves by about one fF for each fF on either side of the race. SENSE's 39.6 fF of wiring moves it back by less than half of the 95 fF, so no code brings the race near a 320 fF balance, and by the same count code 13 leaves the untrimmed balance about 85 fF above its target against the mismatch row's 10 fF. The loop settles where the race balances, so the whole-circuit rows fail on it too. This is worked out from the static figures, since no run has raced the drawn sensor in the loop.
- CI never saw this. The benches that judge these rows hold the schematic, and no row judges `trim_reference_13_ff`, which every run of the drawn sensor's configuration prints.

The fix is not made yet. The fixed capacitor and the unit sizes must be set for the drawing and the schematic together, as "Columns of one bit for the trim" found (a scratch fit put code 13 at 319.0 fF at typical with a fixed part of 9.455 um), with the schematic carrying the drawing's wiring so that both give the same balance. That waits for a monotonic trim, and the extracted sensor in the loop waits for cheaper whole-circuit runs.
