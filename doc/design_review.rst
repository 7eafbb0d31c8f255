Design review
=============

The plan was reviewed before any design work by readers who had no part in it and who had only the specification and the plan. Each finding below names the case that fails, its severity, the fix that was folded into the plan, and the run that covers it. R1 to R12 come from the first review, A1 to A5 from a second reading of the plan. Results name their run and say whether they come from the schematic; nothing here is from an extracted layout yet.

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
     - Bench ``pwm`` of ``signoff/loopfilter.toml`` sweeps the control voltage at every corner. The PWM bench stops with "timestep too small" at two of three corners in the CI run of this commit, so R1 has no result yet and its rows are on the pending list.
   * - R2
     - DRIVE edges inside the race coupled 13 fF per fF of DRIVE-to-SENSE capacitance into the balance.
     - serious
     - DRIVE switches only in the low half of CLK, with the polarity latched at CLK rise and the ramps held in reset for 50 ns after it.
     - The hold run with 1 fF of coupling at 280 and 300 fF (``make review``). Not run yet, because the hold run does not finish (R10).
   * - R3
     - The trim could not reach the fast capacitor corner from code 16.
     - serious
     - Nominal at code 13, steps of 0.72 to 0.75% of the cmim share, range -9.4% to +13%, and the code that minimises the largest error over the three targets.
     - Bench ``trim`` prints ``code`` at every corner. In the CI run of this commit (schematic) the codes were 13 at typical, 1 at slow and 28 at fast, all three targets within 1.7 fF. The slow code is one step from the end of the range, so R3's margin is thin there and is to be widened.
   * - R4
     - A pure integral loop was barely damped at the fast end and settled in 430 to 510 us.
     - serious
     - A true PI with a proportional pump onto a hold capacitor, crossover 3 kHz with the zero near 3 kHz.
     - The model's step row at every corner and a Q sweep in its tests. Not run yet, because the loop model is not built.
   * - R5
     - Comparator delay against slope and threshold was missing from the balance budget.
     - serious
     - Delay within 5 ns at 1 mV/ns and a delay difference within 0.3 ns over the slope ratios and thresholds of the tuning range.
     - Bench ``comparator`` of ``signoff/sensor.toml`` at every corner. Met at every corner in a CI run of the sensor configuration (schematic): delay at most 4.76 ns, at the fast corner, and delay difference at most 0.23 ns, at the slow corner.
   * - R6
     - Off switches leaking 1 to 3 nA into the integrator at 125 C move the balance by 2 fF per nA.
     - serious
     - A current-steering pump whose idle current goes to a node held at the common mode, and a T-switch integrator reset.
     - Bench ``chargepump`` prints the leakage into the integrating node at every corner. Met at every corner in the CI run of this commit (schematic): at most 0.059 nA, at the fast corner, against 0.15 nA.
   * - R7
     - Twenty flip-flops and their gates leak past 2 uA at the fast corner.
     - serious
     - One shared 6-bit counter, CLK gated by PD at the input, and every analog current path cut by a short-channel or HV switch.
     - Bench ``powerdown`` with the sequencer as its gate netlist, at every corner. Missed: 3.06 uA at the fast corner in one run of the schematic and 395 uA in the CI run of the same circuit, against 2 uA, and no operating point at the slow corner. On the pending list.
   * - R8
     - With no race possible, LOCK rose after 16 cycles of zero difference.
     - minor
     - A race counts only if both comparators fired, and the wait is 64 cycles.
     - The sequencer RTL counts VALID and WINDOW together. The wake run with VTUNE above the ramps' reach is not run yet.
   * - R9
     - A mismatch sigma of 3.5 fF fails 20 samples about 8% of the time.
     - minor
     - Sigma within 2.5 fF and untrimmed mean within 1 fF.
     - Bench ``mismatch``, 20 samples at typical. Missed in a CI run (schematic): -10.6 fF in one of 20 samples, sigma 4.3 fF, from a comparator offset sigma of 1.44 mV. On the pending list.
   * - R10
     - The wake run would take 25 to 35 minutes on one core.
     - minor
     - The wake run targets 320 fF and stops 16 cycles after LOCK, and a 20 us slice is timed first.
     - A slice of the whole circuit was timed before any full run (schematic, typical): 3 us took 132 s of CPU at reltol=1e-4, about 120 s for each microsecond after power-down release. In CI the wake run stops with "timestep too small" 3.6 us in. See the design notes.
   * - R11
     - A 3 ns window from kit cells is about 4.2 ns at the slow corner.
     - minor
     - The WINDOW threshold lies between 1.5 and 3 ns at every corner.
     - Bench ``race`` of ``signoff/sensor.toml``. The PWM bench stops with "timestep too small" at two of three corners in the CI run of this commit, so R1 has no result yet and its rows are on the pending list.1
   * - R12
     - VDDH up with VDD at 0 leaves the level shifter undefined and DRIVE can rise.
     - minor
     - The level shifter holds DRIVE low while VDD is absent.
     - Bench ``supply_sequence`` of ``signoff/power.toml``, at every corner: DRIVE stays below 1.5 mV.
   * - A1
     - PWM ramps whose slope is set by R and C reach VTH after R*C, not after the 500 ns low half, so duty jumps from 0.405 to 0.595 at the fast corner and 280 fF has no stable duty.
     - serious
     - The PWM ramp current is servoed so that the rising ramp reaches the common mode at the end of the low half.
     - Bench ``pwm`` prints the duty gap through 50% at every corner. No result yet, for the same reason as R1.
   * - A2
     - The balance rows can pass on a schematic sensor that was never drawn.
     - serious
     - The sensor is drawn in common centroid and its extracted netlist replaces the schematic in trim, mismatch and hold.
     - Not built yet. Until it is, signoff reports these rows as met on the schematic, and the layout stands on the pending list.
   * - A3
     - The hold run starts at the answer and stops before a slow leak shows.
     - serious
     - The hold run measures only after its cycle-averaged capacitance has drifted by no more than 0.3 fF between two 40 us windows, and reads nan otherwise.
     - Bench ``hold``. The criterion is in the bench. The run itself does not finish yet (R10).
   * - A4
     - With PD low during power-up the sequencer's flip-flops wake in any state, perhaps released with LOCK high.
     - serious
     - A power-on reset resets the sequencer together with PD.
     - Bench ``powerup`` of ``signoff/review.toml`` ramps VDD with PD low, the flip-flops' slave latches starting high and then low. Met at every corner in the CI run of this commit (schematic): LOCK stayed below 0.1% of VDD and the integrator reset above 99.8% of VDD from the end of the ramp to 30 us.
   * - A5
     - VTH feeds the pump's idle node and the PWM levels, so 50 nA flows in a pin that claims no DC current, and a 100 kohm source moves the balance by 6 fF.
     - serious
     - A buffer copies VTH onto the common-mode node, so VTH drives only gates, and benches use a 100 kohm source, the largest allowed.
     - Bench ``common`` of ``signoff/loopfilter.toml`` prints the VTH pin current. Met at every corner in the CI run of this commit (schematic): at most 0.038 nA in the VTH pin, and COMMON within 0.21 mV of VTH.
