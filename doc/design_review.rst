Design review
=============

The plan was reviewed before any design work by readers who had no part in it and who had only the specification and the plan. Each finding below names the case that fails, its severity, the fix that was folded into the plan, and the run that covers it. R1 to R12 come from the first review, A1 to A5 from a second reading of the plan, R13 to R21 from the review of the first transistor-level cut, R22 to R28 from the review of the second landing, and L1 from a reading of the drawn sensor's trim figures. Results name their run and say whether they come from the schematic or the loop model. Only L1 reads an extracted layout, since the loop's benches hold the sensor's schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The PWM ramp started at the race, so duty wrapped from 1 to 0 at the integrator's reset level and a 280 to 355 fF step parked near 300 fF.
     - serious
     - PWM ramps start at CLK fall, D = (V - 0.1)/0.3, monotonic from 0.1 to 0.4 V.
     - Bench ``pwm`` of ``signoff/loopfilter.toml`` sweeps the control voltage at every corner. In the CI run of commit c471e4b (schematic), with the PWM of 98 transistors, the duty error was at most 0.64, 1.25 and 0.44% at typical, slow and fast, the jump through 50% at most 0.08, 0.11 and 0.54%, and the narrowest pulse 21.3, 29.0 and 22.9 ns; all rows met. The first PWM's bench had stopped with "timestep too small" at typical and slow in the CI run of commit 35d3723.
   * - R2
     - DRIVE edges inside the race coupled 13 fF per fF of DRIVE-to-SENSE capacitance into the balance.
     - serious
     - DRIVE switches only in the low half of CLK, with the polarity latched at CLK rise and the ramps held in reset for 50 ns after it.
     - The hold run with 1 fF of coupling at 280 and 300 fF (``benches/hold.py --coupling-ff 1 --target-ff 280``). Not run yet. The hold run now reaches its stop time, but it does not settle within it (R19), so it would give no figure.
   * - R3
     - The trim could not reach the fast capacitor corner from code 16.
     - serious
     - Nominal at code 13, steps of 0.72 to 0.75% of the cmim share, range -9.4% to +13%, and the code that minimises the largest error over the three targets.
     - Bench ``trim`` prints ``code`` at every corner. In the CI run of commit 35d3723 (schematic) the codes were 13 at typical, 1 at slow and 28 at fast, all three targets within 1.58 fF. The slow code is one step from the end of the range, so R3's margin is thin there and is to be widened.
   * - R4
     - A pure integral loop was barely damped at the fast end and settled in 430 to 510 us.
     - serious
     - A true PI with a proportional pump onto a hold capacitor, crossover 3 kHz with the zero near 3 kHz.
     - Bench ``model`` of ``signoff/taivar.toml``, the loop model parameterised from block runs at each corner: the 280 to 355 fF step settled to 4 fF in 135, 219 and 114 us at typical, slow and fast (CI run of commit 8b8a53d, model from the schematic's blocks). ``tests/test_model.py`` sweeps Q from 0.8 to 1.2 and holds the step's settling within 400 us. The planted fault that cuts the integral pump's source to a quarter moves the step to 411 to 681 us, caught by ``step_settling``.
   * - R5
     - Comparator delay against slope and threshold was missing from the balance budget.
     - serious
     - Delay within 5 ns at 1 mV/ns and a delay difference within 0.3 ns over the slope ratios and thresholds of the tuning range.
     - Bench ``comparator`` of ``signoff/sensor.toml`` at every corner. Met at every corner in the CI run of commit 35d3723 (schematic): delay at most 4.76 ns, at the fast corner, and delay difference at most 0.23 ns, at the slow corner.
   * - R6
     - Off switches leaking 1 to 3 nA into the integrator at 125 C move the balance by 2 fF per nA.
     - serious
     - A current-steering pump whose idle current goes to a node held at the common mode, and a T-switch integrator reset.
     - Bench ``chargepump`` prints the leakage into the integrating node at every corner. Met at every corner in the CI run of commit 35d3723 (schematic): at most 0.059 nA, at the fast corner, against 0.15 nA.
   * - R7
     - Twenty flip-flops and their gates leak past 2 uA at the fast corner.
     - serious
     - One shared 6-bit counter, CLK gated by PD at the input, and every analog current path cut by a short-channel or HV switch.
     - Bench ``powerdown`` with the sequencer as its gate netlist, at every corner. Met in the CI run of commit e9b3d7f (schematic): 0.0047, 0.00094 and 0.796 uA at typical, slow and fast, with the sequencer's cells behind their header (R15). The first cut had read 395 uA at fast and found no operating point at slow.
   * - R8
     - With no race possible, LOCK rose after 16 cycles of zero difference.
     - minor
     - A race counts only if both comparators fired, and the wait is 64 cycles.
     - The sequencer RTL counts VALID and WINDOW together. Bench ``vtune_unreachable`` of ``signoff/misuse.toml`` runs the whole circuit for 39 us after PD release with VTUNE at 0.9 V, above the reference ramp's reach. Met in the CI run of commit 35d3723 (schematic, typical): LOCK peaked at 0.0021% of VDD.
   * - R9
     - A mismatch sigma of 3.5 fF fails 20 samples about 8% of the time.
     - minor
     - Sigma within 2.5 fF and untrimmed mean within 1 fF.
     - Bench ``mismatch``, 20 samples at typical. Met in the CI run of commit e9b3d7f (schematic) on the balance deck through the loop filter (R16): -5.90 to 5.14 fF, sigma 3.16 fF. The first deck had read -10.63 fF in one sample. The comparator's offset, sigma 1.71 mV on the macro's own bias, is still above its 0.8 mV row.
   * - R10
     - The wake run would take 25 to 35 minutes on one core.
     - minor
     - The wake run targets 320 fF and runs to a fixed stop time that leaves room for LOCK and two settled windows, and a 20 us slice is timed first.
     - A 20 us slice of the wake run was timed before its first full run (schematic, typical, Gear integration, clamp alone): 22.9 s of CPU per simulated us. In the CI run of commit c471e4b (schematic) the wake run cost 12.9 s per simulated us over 280 us and took about 62 minutes, and the whole CI run 70 minutes. In the CI run of commit e9b3d7f the wake run of 270 us, at the nominal code, began 2 minutes after the start and cost 11.7 s per simulated us, and the whole run took 55.5 minutes. The README records the bench times.
   * - R11
     - A 3 ns window from kit cells is about 4.2 ns at the slow corner.
     - minor
     - The WINDOW threshold lies between 1.5 and 3 ns at every corner.
     - Bench ``race`` of ``signoff/sensor.toml`` prints the threshold at every corner. Met with the race logic of 51 transistors (``signoff sim signoff/sensor.toml race``, schematic, on the bench's fixed 0.5 uA bias): 2.07 ns at typical, 2.39 ns at slow and 2.32 ns at fast. The first cut of kit cells gave 2.09, 2.73 and 1.91 ns on the same bench.
   * - R12
     - VDDH up with VDD at 0 leaves the level shifter undefined and DRIVE can rise.
     - minor
     - The level shifter holds DRIVE low while VDD is absent.
     - Bench ``supply_sequence`` of ``signoff/power.toml``, at every corner: DRIVE stays below 1.5 mV.
   * - A1
     - PWM ramps whose slope is set by R and C reach VTH after R*C, not after the 500 ns low half, so duty jumps from 0.405 to 0.595 at the fast corner and 280 fF has no stable duty.
     - serious
     - The PWM ramp current is servoed so that the rising ramp reaches the common mode at the end of the low half.
     - Bench ``pwm`` prints the duty gap through 50% at every corner. In the CI run of commit 35d3723 (schematic) it was 1.80% at fast against 1%, and there was no result at typical and slow, for the same reason as R1.
   * - A2
     - The balance rows can pass on a schematic sensor that was never drawn.
     - serious
     - The sensor is drawn in common centroid and its extracted netlist replaces the schematic in trim, mismatch and hold.
     - The sensor core is drawn by ``layout/sensor.py`` and checked in ``signoff/sensor_layout.toml``: no DRC error, an LVS match, and its ramp race time within 300 ns at every corner with the sensor extracted and the race and bias still schematics, which signoff leaves open, and a planted fault that LVS catches (CI run of commit 1859efd). Its extracted netlist is not yet in trim, mismatch, hold and wake, so signoff still reports the balance rows on the schematic, and that step stands on the pending list.
   * - A3
     - The hold run starts at the answer and stops before a slow leak shows.
     - serious
     - The hold run measures only after its cycle-averaged capacitance has drifted by no more than 0.3 fF between two 40 us windows, and reads nan otherwise.
     - Bench ``hold``. The criterion is in the bench. The run now reaches its stop time, but it has not settled within it (R19).
   * - A4
     - With PD low during power-up the sequencer's flip-flops wake in any state, perhaps released with LOCK high.
     - serious
     - A power-on reset resets the sequencer together with PD.
     - Bench ``powerup`` of ``signoff/review.toml`` ramps VDD with PD low, the flip-flops' slave latches starting high and then low. Met at every corner in the CI run of commit 35d3723 (schematic): LOCK stayed below 0.1% of VDD and the integrator reset above 99.8% of VDD from the end of the ramp to 30 us.
   * - A5
     - VTH feeds the pump's idle node and the PWM levels, so 50 nA flows in a pin that claims no DC current, and a 100 kohm source moves the balance by 6 fF.
     - serious
     - A buffer copies VTH onto the common-mode node, so VTH drives only gates, and benches use a 100 kohm source, the largest allowed.
     - Bench ``common`` of ``signoff/loopfilter.toml`` prints the VTH pin current. Met at every corner in the CI run of commit 35d3723 (schematic): at most 0.038 nA in the VTH pin, and COMMON within 0.21 mV of VTH.
   * - R13
     - The nets ``pd`` and ``lock`` of ``taivar.spice`` were the ports ``PD`` and ``LOCK``, because ngspice folds case, so the PD buffer latched against its source and power-down drew 276 uA.
     - serious
     - The nets are ``pd_buffered`` and ``lock_sequencer``.
     - ``tests/test_netlist.py`` fails on any net of the project's netlists that differs from a port only by case, and catches the planted ``tests/cases/case_folded_port.spice``. Bench ``powerdown`` at the fast corner fell from 395 uA to 2.60 uA with the rename (``signoff sim signoff/taivar.toml powerdown --corner fast``, schematic). The rest is R15.
   * - R14
     - Whole-circuit transients stopped with "timestep too small" within 4 us of PD release, at a Newton run-away inside kit cells.
     - serious
     - The whole-circuit benches preload ``build/simulator/osdi_clamp.so`` (``simulator/osdi_clamp.c``), which bounds the kit transistors' terminal voltages in Newton iterates to -2 to 5.5 V and their change per iteration to 0.6 V, and reports the limiting to ngspice. They also use trapezoidal integration, and keep XSPICE's trtol of 1, because at 7 one time step spanned both comparator edges of a race. Block benches run without the clamp.
     - ``tests/test_clamp.py`` gives a kit flip-flop's edges within 10 ppm with and without the clamp. In the CI run of commit e9b3d7f (schematic) the wake, hold, power-down, PD release and bad-input runs reached their stop time at every corner they run at. The hold runs take ``rshunt=1e12``, and the power-down run is now a command bench with the Newton limiting, since at slow its operating point ran to NaN without it; at typical and fast it gives the figures of the plain deck. The cost fell from 24.9 to 14.1 s of CPU per simulated us on a 10 us slice with the PWM of 98 transistors; trtol 2 and 3 lost races on a fixed-capacitance run (design notes), so trtol 1 stays. d_cosim's time reversals under 100 ps pass and larger ones fail (``tests/test_ngspice.py``); the wake run had two of 2.9 ps.
   * - R15
     - The 113 kit cells leak about 2.7 uA at the fast corner, 1.32 V and 125 C, against 2 uA.
     - serious
     - A PD-driven header for the core logic with clamped outputs, the plan's fallback. The race logic no longer uses kit cells and leaks 46 nA there, the PWM's logic has its own headers, and the sequencer's 40 kit cells now sit behind a PMOS header with 2 pF of decoupling, on a rail that power-down grounds. Power-down clamps LOCK and the integrator reset low, and the sequencer's reset lets go about 14 ns after PD, once the rail is up.
     - Bench ``powerdown`` at every corner, now a command bench with the Newton limiting, prints the current and the clamped levels. The CI run of commit e9b3d7f (schematic) read 0.0047, 0.00094 and 0.796 uA at typical, slow and fast, against 0.010 and 1.79 uA at typical and fast without the sequencer's header, with LOCK, the integrator reset, PWM and DRIVE at 0 V and RAMP_RESET at VDD. Bench ``pd_release`` of ``signoff/review.toml`` releases PD with the sequencer as kit cells behind its header: the rail was up 3.9 to 8.0 ns after PD in scratch runs, and in the CI run of commit e9b3d7f the integrator reset stayed above 0.948 of VDD and LOCK at 0 at every corner (schematic, steps of at most 2 ns).
   * - R16
     - The balance benches held the sensor and race only, on an ideal bias, and stopped before a slow race ends.
     - serious
     - The balance deck is to hold the bias, sensor, race, pump, integrator and common-mode buffer as in ``taivar.spice``, each race running to CLK fall.
     - The trim and mismatch benches take the new deck (design notes, "The balance deck holds the loop filter"). In scratch runs (``signoff sim signoff/taivar.toml trim --corner C`` and ``mismatch --corner tt``, schematic) the trim picked codes 13, 1 and 28 as before and read -0.15 / 0.21 / 0.22 fF at typical, 3.08 / 0.74 / -1.88 fF at slow and -4.45 / 0.22 / 4.76 fF at fast, against -0.22 / 0.06 / -0.22, 1.41 / 0.70 / -0.62 and -1.58 / 0.25 / 1.50 fF with the first deck. The 280 fF row misses at slow and both outer rows at fast, from a tilt with VTUNE that the macro's bias brings. The 20 mismatch samples read -5.90 to 5.14 fF, sigma 3.16 fF, against -10.63 to 6.79 fF and 4.25 fF. The deck also shows a dead band of about 1 fF in the race and pump.
   * - R17
     - Block benches take an ideal 0.5 uA bias, while the macro's own unit runs from 0.32 to 0.86 uA.
     - serious
     - Every block bench is to take its bias from ``taivar_bias`` with the macro's gate load, ``benches/macro_bias.spice``.
     - The sensor's benches take it. On it the ramp race time, the ramp match and the comparator delay miss at slow, and the release delay at slow and fast (scratch runs of ``signoff sim signoff/sensor.toml``, schematic, figures in the design notes); fixes that met them in a scratch copy wait for the loop to be set again, and the rows are on the pending list. The loop filter's benches take it too. There the amplifier's gain-bandwidth and the pump currents miss at slow, and the PWM's duty error and gap at slow and fast, where its servo acquires too slowly and rings with a period of two cycles. The noise bench now takes ``macro_bias`` too (R18). The whole-circuit benches take the macro's own bias.
   * - R18
     - Kp near 1.1 at 320 fF typical and 2.0 at 355 fF fast puts the crossover near the membrane's resonance.
     - serious
     - The pump's proportional mirror is twice its integral one, not four times, for Kp near 0.55 at 320 fF typical and 1.0 at 355 fF fast. Kp and Ki are still to be set from the loop model.
     - Bench ``chargepump`` in the CI run of commit c471e4b: proportional currents 2.09 to 2.21 uA over the corners (schematic). The wake run at typical settled to -1.30 fF with the new gain. The hold run now prints ``ringing_ff``, the spread of the capacitance over its last window. The noise bench takes the loop's noise bandwidth from a continuous approximation of the loop budget, at most 18 kHz at 355 fF fast and 7.9 kHz at 320 fF typical, and uses the widest at every corner: 0.157, 0.122 and 0.213 fF at typical, slow and fast (scratch runs of ``signoff sim signoff/taivar.toml noise``, schematic), against 0.17 fF at most with the 3 kHz crossover before. The loop model now takes Ki and Kp from the corner's own pump, ramp, capacitor and PWM runs, and its step settles at every corner (R4). The noise bench takes the loop's noise bandwidth from the model at its corner, the settled model reading a white error in each race: at most 12.8, 7.7 and 21.8 kHz at typical, slow and fast, and estimates of 0.194, 0.134 and 0.284 fF (CI run of commit bacd7a7, schematic blocks and model), against 0.208, 0.157 and 0.277 fF with 18 kHz in that of 8b8a53d.
   * - R19
     - The hold run starts with the membrane at rest and judges a loop that has not settled, and the wake run judged 319 fF against 320 fF.
     - serious
     - The wake run takes VTUNE from the tuning law and judges only two settled windows after LOCK. The hold run starts at the settled state of the static equations.
     - The wake run reads nan unless LOCK rose before its first window and the two 10 us windows differ by at most 0.15 fF. In the CI run of commit e9b3d7f (schematic) it read 318.42 and 318.51 fF and an error of -1.49 fF at typical. The hold run starts with the membrane held at the target by the varactor model for 30 us, the integrator at the control voltage of the static equations and the virtual ground at VTH. In the same CI run its windows from 140 to 220 us differed by 0.37, 0.02 and 0.83 fF at typical, slow and fast, so only slow gave a figure, 0.76 fF. The loop hunts by about 0.5 fF, as large as the race's dead band; three attempts are in the design notes, and the row is pending.
   * - R20
     - Loose ends: the bias bench's gate load, SENSE charged past VTH to CLK fall, the PWM follower's stability, the power-up bench's latch start, and R11's row text.
     - minor
     - R11's row now carries its own result. The bias bench loads VBP and VBN with the macro's gate area, about 1,400 and 260 um2, counted through the hierarchy of ``taivar.spice``. The power-up bench starts the supply at 0.4 V, where the latches hold their start state, as after a brown-out. SENSE past VTH and the PWM follower's stability are not done yet.
     - Bench ``bias`` with the macro's gate load (scratch runs of ``signoff sim signoff/power.toml bias``, schematic): start-up from PD release 1.24, 1.44 and 1.03 us at typical, slow and fast, and at most 5.21 us from a supply ramp, against 4.88 us before. Bench ``powerup`` from 0.4 V: LOCK at most 0.02% of VDD and the integrator reset at least 0.998 of VDD at every corner (scratch runs, schematic).
   * - R21
     - The wake run held PD high from time zero, so the sequencer never saw a PD edge and released the integrator at PD release.
     - serious
     - Every whole-circuit deck takes its operating point with PD high, then drops PD for 100 ns at 0.2 us, so the sequencer's asynchronous reset sees an edge through the 20 ns delay of its release.
     - The wake run prints ``release_cycles``, the clock edges from PD release to the integrator's release: 64 at typical in the CI run of commit c471e4b (schematic).
   * - R22
     - The comparator's input pair ran in triode across the thresholds behind cascodes with their gates at VSS, so its input charge moved with the threshold and the corner (dQ/dV 14 to 89 fF against the law's 53 fF) and tilted the balance by up to 4.8 fF after trim.
     - serious
     - Attempted, not fixed. Input stages that kept the pair saturated (NMOS diode loads with a cross-coupled pair) held dQ/dV within 5.6 fF of the law at every corner and threshold and took the tilt out (trim errors within 1 fF at every corner, the crossed ones too), but put 2.2 to 2.7 mV of offset on each comparator, and ``balance_mismatch``, met before, then failed (sigma 6.4 fF, 8 of 60 beyond 10 fF). Every stage that matched better missed a delay row or let the pair into triode at the fast corner again (design notes, "Attempts on the comparator's offset" and "Resistor loads at the input pair's drains"). The block keeps its first-cut input stage, with its third inverter at half width.
     - Bench ``comparator_charge`` of ``signoff/sensor.toml`` charges the sense node from a current into 300 fF and prints dQ/dV less the law's parasitic at 0.21, 0.25 and 0.29 V, with the row ``comparator_charge_slope`` (8 fF), which stays pending: with the first-cut stage it read 6.83, 0.03 and -10.95 fF at typical, -19.5 to -33.5 fF at slow and 41.1 to 49.6 fF at fast less the law's 58.4 fF in the CI run of commit 1859efd (schematic). With the sensor's blocks without their wire loads, the law at 58.4 fF, the reference at 316.5 fF and the balance deck at 1 ns steps, the trim read 0.07, 0.00 and -0.69 fF at typical (code 13), 3.90, 0.57 and -2.85 fF at slow (code 4) and -4.76, -0.31 and 3.48 fF at fast (code 24) at 280, 320 and 355 fF, and the 20 mismatch samples -6.94 to 4.88 fF (CI run of commit 8c671d9, schematic), so ``balance_280`` and ``balance_355`` stay pending and ``balance_mismatch`` holds.
   * - R23
     - The hold run's windows read a start error from the ideal duty law and a slow wander of 70 to 85 us period.
     - serious
     - The hold run measures its start in a short run of the whole circuit with the membrane pinned at the target and moves the control voltage by the drive's error along the law's slope. The wander came from the 20 ns time step, which put the PWM's comparator edges up to 10 ns off on their slow ramps, so the duty jumped by up to 1% from cycle to cycle; the whole-circuit decks now step at 5 ns at most.
     - A traced hold run at typical (``benches/hold.py --trace``, ``python3 -m taivar.trace``) read the duty and the hold node cycle by cycle; the hold node stood within 0.1 mV while the duty jumped, and the PWM alone at a fixed control showed a spread of 1.9% at 20 ns steps and 0.09% at 5 ns (design notes). With the measured start the windows at typical differed by 0.039 fF and the error was 0.026 fF (scratch run, schematic, with the saturated comparator that was later taken out), against 0.886 fF apart from a drive map of the PWM alone. The hold run now also starts at the race's balance at the corner. In the CI run of commit 8c671d9 (schematic, first-cut comparator, 85 us runs against 220 us before) no corner gave a figure, the 20 us windows 0.226, 0.255 and 0.223 fF apart at typical, slow and fast (fast had read -1.88 fF, 0.145 fF apart, in the CI run of commit 1859efd): the capacitance still wanders by about 0.5 fF with a period near 80 us, and single cycles' duty still drops by up to 1.4% where the hold node explains 0.13%, for a cause no run has shown. ``loop_corners`` stays pending with these figures. The hold run now starts from the loop model's settled state at the corner's trim code. In the CI run of commit 8b8a53d (schematic) it read 0.22 fF at typical, 0.25 fF above the model, with its windows 0.047 fF apart, but 0.291 and 0.166 fF apart at slow and fast. A traced run at typical found the wander's source: when the membrane is let go it carries about 0.4% of duty more drive than holds it, and the capacitance dips by about 0.5 fF and recovers at the loop's slow pole, while the integrator moves by 0.35 mV. The single cycles' duty jumps (0.25 to 0.28% on average) stayed with a 1 ns breakpoint grid at the PWM's edge, so they are not the time step's alone (design notes, "The hold run from the model's settled state"). The transient is not removed yet.
   * - R24
     - The dead band's fix, UP and DN ended at a delayed AND of both comparators, kept both high for about 1 ns and added it to the WINDOW timing node, so the window fell to 1.05 to 1.25 ns.
     - serious
     - UP and DN rise at their comparators' edges and both end a short reset delay after the second edge; WINDOW's timing node discharges on UP xor DN only. The width row reads the difference of UP and DN less the edge difference.
     - Bench ``race`` at every corner (scratch runs, schematic, macro_bias): window 2.16, 2.45 and 2.43 ns, width error at most 0.010 ns, both high 0.347, 0.492 and 0.292 ns at typical, slow and fast. Bench ``balance_sweep`` of ``signoff/review.toml`` sweeps one race through the 280 fF balance at typical in steps of 0.2 fF: 44.1 uV per fF through zero, worst distance from the line 0.045 fF, no flat step (CI run of commit 8c671d9, schematic, the balance deck at 1 ns steps), against 1.2 fF flat before. The CI run of commit 1859efd, with the deck at 3 ns steps, read a staircase, 0.222 fF (design notes).
   * - R25
     - The PWM's servo rang with a period of two cycles at the fast corner and its mode could flip near 50%, where 280 fF sits at the fast corner.
     - serious
     - The servo's pumps copy the ramp current, and the first-edge window is about 8 ns wide.
     - Bench ``pwm`` at every corner on the macro's own bias: duty error 0.61, 1.27 and 0.50%, gap 0.15, 0.25 and 0.12%, and a control held at 50% for 20 cycles spread by 0.47, 0.11 and 0.03% (row ``pwm_half_spread``, 1%), met in the CI run of commit 1859efd (schematic). The hold run at 280 fF at the fast corner, the row ``hold_280_fast`` of ``signoff/review.toml``, started from the model's settled state of 274.76 fF in the CI run of commit 8b8a53d and gave no figure, its windows 0.297 fF apart (0.329 fF from the race's balance in that of 8c671d9), the start transient of R23; it is pending.
   * - R26
     - The constant-gm unit, which spreads 2.7 times, is the sensor's time base, and eight block rows missed at slow or fast.
     - serious
     - The block fixes, kept on the constant-gm unit (design notes, "The time base stays the constant-gm unit"): a ramp of 1.5 units, a half-width third comparator inverter, a race release with a wider, longer trip inverter and a smaller timing capacitor, 1.0 pF of amplifier compensation, and a pump of 3.6 integral units into 13.1 pF with 5.4 proportional units, for Kp near 0.45 at 320 fF typical and 0.90 at 355 fF fast.
     - The sensor's and the loop filter's block rows at three corners on the macro's own bias, all met but the comparator's offset and input charge (scratch runs, schematic, figures in the design notes): ramp race time at slow 259.4 ns, comparator delay at slow 4.89 ns, release delay 57.1, 71.7 and 43.9 ns, gain-bandwidth at slow 5.72 MHz, pump currents at slow 1.11 and 1.13 uA.
   * - R27
     - The hold run at the slow corner found no operating point away from 320 fF.
     - serious
     - The hold run's start is a run of its own deck with the membrane pinned; with the present PWM and ``rshunt`` its operating point converged at every target.
     - ``benches/hold.py --start-only`` at 280, 320 and 355 fF at typical, slow and fast (scratch runs of ``signoff sim``, schematic, 20:00 to 20:20 today, the second comparator and the trim step before and after its widening): all nine found their operating point and ran the first 16 us, at 86 to 128 s of CPU each.
   * - R28
     - ``doc/blocks.md``'s signal table had a broken row, and the README's table of bench times was a run old.
     - minor
     - The row says that the sequencer raises INTEGRATOR_RESET while the integrator is held at the common mode, and the README's tables come from the last CI run.
     - Read again with the README.
   * - L1
     - The drawn reference node reads 444.50 fF at code 13 at typical against 320 fF, beyond the trim's 72.35 fF span, so the balance and mismatch rows fail.
     - serious
     - Not fixed yet.
     - ``trim_steps`` of ``signoff/sensor_layout.toml``, CI run of commit cf55845, extracted.
