.subckt taivar_pwm VDD VSS VBP VBN PD PDB CLK RAMP_RESET COMMON CONTROL HOLD PWM

* Two matched ramp currents charge the nodes of two auto-zeroed comparators.
* Both nodes take an offset plate that falls from the reference to VSS at CLK
* fall, worth 0.15 V of ramp, and the output comparator's node also takes a
* follower step between the hold node and the reference. The output toggles
* at CLK fall and at the output comparator's first edge, and its level picks
* the follower: below 50% the ramp in effect climbs from 0.1 V to V, above
* 50% it falls from 0.4 V to V. The servo holds the other comparator's edge,
* 0.15 V of ramp, at CLK rise, and that edge also decides the mode.

* LOCAL BIAS
* 20 kohm and 2 pF, so edges on the shared bias lines do not move the follower.
* VBN is left unused, since the servo's pumps copy the ramp current.
xb1 VBP bias_p VSS rppd w=0.5u l=38.4u
xb2 bias_p VDD cap_cmim w=36.5u l=36.5u

* REFERENCE
* COMMON behind 20 kohm, so the offset plate's charge stays off the buffer
xq1 COMMON reference VSS rppd w=0.5u l=38.4u
xq2 reference VSS cap_cmim w=36.5u l=36.5u

* POWER-DOWN SWITCHES
xs1 logic_rail PD VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ logic header
xs2 logic_rail VSS cap_cmim w=18.3u l=18.3u  $ 0.5 pF
* One header for each comparator: on a shared rail each one's current moved
* the other's trip point, and the output comparator fired 8 ns late.
xs3 comparator_rail PD VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs4 comparator_rail VSS cap_cmim w=18.3u l=18.3u
xs5 servo_rail PD VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs6 servo_rail VSS cap_cmim w=18.3u l=18.3u
xs7 ramp_rail PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the servo's copies of the ramp current have their own header, so the early
* pump's current does not move the ramp rail
xs9 copy_rail PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs8 PWM PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clamps PWM low

* PHASES
* CLK low is the ramp. RAMP_RESET stays high some 50 ns past CLK rise, the
* servo's late window; the comparators are zeroed from its fall to CLK fall.
* Logic gates are l=0.5u: with minimum lengths their Newton iterates ran to
* NaN at comparator edges and stopped the run.
xp1 clock_b CLK logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 clock_b CLK VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3 clock_bb clock_b logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp4 clock_bb clock_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp5 reset_b RAMP_RESET logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp6 reset_b RAMP_RESET VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the hold node is shorted for about 25 ns from RAMP_RESET fall, after the
* servo's late window and before the race's first pump pulse
xp7 RAMP_RESET reset_late VSS rhigh w=0.5u l=100u  $ 300 kohm
xp8 reset_late VSS cap_cmim w=11.5u l=11.5u  $ 0.2 pF, 60 ns
* the output stays open about 17 ns past CLK rise, past the servo's late edge
xp9 CLK clock_late VSS rhigh w=0.5u l=83u  $ 250 kohm
xp10 clock_late VSS cap_cmim w=8.2u l=8.2u  $ 0.1 pF, 25 ns
xp11 clock_late_b clock_late logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp12 clock_late_b clock_late VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* HOLD CAPACITOR
* 0.82 pF, 0.85 pF with the follower's gate, for the 2.9 uA proportional pump
xh1 HOLD CONTROL cap_cmim w=23.4u l=23.4u
* The slow gate ends the short on the CONTROL side, so its charge leaves
* through CONTROL, and it turns on again at CLK fall without touching HOLD.
xh2 CONTROL reset_late hold_switch VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh3 hold_switch reset_b HOLD VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half-size dummy against the 0.3 mV that the switch leaves on HOLD at CLK fall
xh4 HOLD RAMP_RESET HOLD VSS sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* FOLLOWERS
* Two matched PMOS followers, always on, so the hold node and the reference
* see no switch and no change of channel charge; a pass gate puts one of them
* on the follower capacitor. A follower whose drain was switched instead moved
* the hold node by 2.4 mV each time it turned on.
* 12 units, 6 uA each: the follower capacitor slews 0.15 V in about 4 ns
xf1 hold_follower bias_p VDD VDD sg13_lv_pmos w=24u l=4u ng=12 as=4.76p ad=4.08p ps=32.76u pd=28.08u
xf2 reference_follower bias_p VDD VDD sg13_lv_pmos w=24u l=4u ng=12 as=4.76p ad=4.08p ps=32.76u pd=28.08u
* gm/ID 15 at 0.75 uA/um, 1.8 ns into 160 fF; body at the source for a gain near 1
xf3 VSS HOLD hold_follower hold_follower sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xf4 VSS reference reference_follower reference_follower sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
* pass gates for 0.5 to 0.9 V
xf5 hold_follower output_b follower VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf6 hold_follower PWM follower VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf7 reference_follower PWM follower VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf8 reference_follower output_b follower VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RAMPS
* Matched sources, one into each comparator node: 45 nA, 0.3 mV/ns of ramp
* on the 150 fF follower capacitor. At l=33u a millivolt on the servo gate
* moves the ramp by about 4 ns; 16 um2 each for matching. One ramp node
* shared through two capacitors carried each node's steps into the other
* and moved the servo's edge with the hold node.
xr1 sum ramp_gate ramp_rail VDD sg13_lv_pmos w=0.5u l=33u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2 servo_sum ramp_gate ramp_rail VDD sg13_lv_pmos w=0.5u l=33u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OFFSET PLATE
* at the reference while zeroed, at VSS from CLK fall to the end of the late window
xr3 offset reset_b reference_offset VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr4 reference_offset CLK reference VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr5 offset RAMP_RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT COMPARATOR
* 150 fF from the follower; the offset plate's 0.25 V on 0.58 of it is
* 0.15 V of ramp less the comparator's delay, set by simulation
xc1 follower sum cap_cmim w=10u l=10u
xc2 offset sum cap_cmim w=7.61u l=7.61u
* CLK opens first at CLK fall, before any plate moves
xc4 sum CLK zero_switch VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc5 zero_switch reset_b first VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* half-size dummy against the switches' charge at both CLK edges
xc6 sum clock_b sum VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Two auto-zeroed inverters, l=0.5u for a gain near 25 at 9 uA. The second
* is zeroed on its own behind 13 fF: zeroed through the first, it took the
* ramp current's drop across the zeroing switches when slow and cold and
* rested past the detector's trip point.
xc7 first sum comparator_rail comparator_rail sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc8 first sum VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc9 first second_in cap_cmim w=3u l=3u
xc10 second_in CLK second_switch VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc11 second_switch reset_b second VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc12 second second_in comparator_rail comparator_rail sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc13 second second_in VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* detector 0.09 V above the rest level when slow and cold, 0.27 V at typical
xc14 fired_b second comparator_rail comparator_rail sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc15 fired_b second VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc16 fired fired_b logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc17 fired fired_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SERVO COMPARATOR
* as the output comparator, with the follower capacitor on VSS, so it fires
* at 0.15 V of ramp whatever the hold node does
xk1 VSS servo_sum cap_cmim w=10u l=10u
xk2 offset servo_sum cap_cmim w=7.61u l=7.61u
xk4 servo_sum CLK servo_zero_switch VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk5 servo_zero_switch reset_b servo_first VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk6 servo_sum clock_b servo_sum VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk7 servo_first servo_sum servo_rail servo_rail sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk8 servo_first servo_sum VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk9 servo_first servo_second_in cap_cmim w=3u l=3u
xk10 servo_second_in CLK servo_second_switch VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk11 servo_second_switch reset_b servo_second VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk12 servo_second servo_second_in servo_rail servo_rail sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk13 servo_second servo_second_in VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk14 servo_fired_b servo_second servo_rail servo_rail sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk15 servo_fired_b servo_second VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SERVO EDGE, DELAYED
* buffered, so the delay line does not slow the servo comparator's own edge
xd1 servo_fired servo_fired_b logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd2 servo_fired servo_fired_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3 servo_fired servo_late VSS rhigh w=0.5u l=40u  $ 120 kohm
xd4 servo_late VSS cap_cmim w=8.2u l=8.2u  $ 0.1 pF, 12 ns
xd5 servo_late_b servo_late logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd6 servo_late_b servo_late VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* FIRST EDGE
* The flag takes the output comparator's edge only until about 8 ns after
* the servo comparator has fired, so the mode changes where the two edges
* cross, at 0.15 V of ramp, however the servo stands. The 8 ns make a
* hysteresis of about 2.4 mV: with the two edges within 2 ns the flag
* sometimes did not latch, and near 50% the mode changed every cycle. With
* 4 ns the mode changed once at a control held at 50% at typical, where the
* servo's edge wanders by up to 3 ns from cycle to cycle.
* first_b = not (RAMP_RESET and ((fired and not servo_late) or first_done))
xe1 first_b RAMP_RESET logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xe2 first_pull fired logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xe3 first_pull servo_late_b logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xe4 first_b first_done first_pull VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xe5 first_b fired first_series VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xe6 first_series servo_late_b first_sink VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xe7 first_b first_done first_sink VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xe8 first_sink RAMP_RESET VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xe9 first_done first_b logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xe10 first_done first_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* MODE
* The output's level is copied while the comparators are zeroed, far from
* both CLK edges, and held through the ramp.
xm1 PWM reset_b mode_store VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 PWM RAMP_RESET mode_store VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 mode_b mode_store logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm4 mode_b mode_store VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 mode mode_b logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm6 mode mode_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak keeper: held on its own capacitance, the copy leaked away within
* 300 ns when fast and hot and flipped the output in mid-ramp
xm7 mode_store mode_b logic_rail VDD sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm8 mode_store mode_b VSS VSS sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT
* While open, the output is the inverse of the mode until the first edge and
* the mode after it; it opens one and two gates after CLK fall, once the mode
* copy has closed. A second pass gate keeps it open about 17 ns past CLK rise,
* so a first edge just before CLK rise still reaches the output: closing at
* CLK rise lost such edges, and the output then skipped a whole cycle.
* Pass gates are short, so the keeper cannot hold them off when slow and cold.
xo1 mode first_done selected VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo2 mode first_b selected VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo3 mode_b first_b selected VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo4 mode_b first_done selected VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo5 selected clock_b output_store VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo6 selected clock_bb output_store VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo7 selected clock_late_b output_store VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo8 selected clock_late output_store VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo9 output_b output_store logic_rail VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xo10 output_b output_store VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak keeper
xo11 output_store output_b logic_rail VDD sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xo12 output_store output_b VSS VSS sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xo13 PWM output_b logic_rail VDD sg13_lv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xo14 PWM output_b VSS VSS sg13_lv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SERVO
* Early, from the servo comparator's edge to CLK rise, raises the ramp gate;
* late, from CLK rise to that edge or the end of RAMP_RESET, lowers it. The
* switches sit at the rails, so an idle pump is a stack of off devices.
* Pumps of six times the ramp current onto 3 pF, a loop gain near 0.4 a cycle
* at every corner. Pumps from VBP and VBN followed the bias unit, 0.16 a cycle
* when slow and 0.9 when fast, where the servo rang and flipped the mode.
* short sources keep the charge that their source node hands over at turn-off small
xv1 early_1 CLK copy_rail VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv2 early_2 servo_fired_b early_1 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv3 ramp_gate copy_p early_2 VDD sg13_lv_pmos w=0.9u l=1u ng=3 as=0.204p ad=0.153p ps=2.04u pd=1.36u
xv4 ramp_gate copy_n late_1 VSS sg13_lv_nmos w=0.9u l=1u ng=3 as=0.204p ad=0.153p ps=2.04u pd=1.36u
xv5 late_1 CLK late_2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv6 late_2 RAMP_RESET late_3 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv7 late_3 servo_fired_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv8 ramp_gate VDD cap_cmim w=44.7u l=44.7u
* RAMP CURRENT COPY
* two fingers of the ramp source, 90 nA, times three in each pump
xv11 copy_n ramp_gate copy_rail VDD sg13_lv_pmos w=1u l=33u ng=2 as=0.255p ad=0.17p ps=2.04u pd=1.36u
xv12 copy_n copy_n VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xv13 copy_p copy_n VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xv14 copy_p copy_p copy_rail VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.2 pF each against the pump sources' gate kick at their switching
xv15 copy_n VSS cap_cmim w=11.5u l=11.5u
xv16 copy_p VDD cap_cmim w=11.5u l=11.5u
* power-down leaves the ramp fast, and the early side acquires in about 15 cycles
xv9 ramp_gate PD ramp_stack VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv10 ramp_stack PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRES
xw1 bias_p VSS cparasitic c=1f
xw2 copy_rail VSS cparasitic c=1f
xw3 reference VSS cparasitic c=1f
xw4 logic_rail VSS cparasitic c=1f
xw5 comparator_rail VSS cparasitic c=1f
xw6 servo_rail VSS cparasitic c=1f
xw7 ramp_rail VSS cparasitic c=1f
xw8 clock_b VSS cparasitic c=1f
xw9 clock_bb VSS cparasitic c=1f
xw10 reset_b VSS cparasitic c=1f
xw11 reset_late VSS cparasitic c=1f
xw12 clock_late VSS cparasitic c=1f
xw13 clock_late_b VSS cparasitic c=1f
xw14 hold_switch VSS cparasitic c=1f
xw15 HOLD VSS cparasitic c=1f
xw16 hold_follower VSS cparasitic c=1f
xw17 reference_follower VSS cparasitic c=1f
xw18 follower VSS cparasitic c=1f
xw19 offset VSS cparasitic c=1f
xw20 reference_offset VSS cparasitic c=1f
xw21 sum VSS cparasitic c=1f
xw22 zero_switch VSS cparasitic c=1f
xw23 first VSS cparasitic c=1f
xw24 second_in VSS cparasitic c=1f
xw25 second_switch VSS cparasitic c=1f
xw26 second VSS cparasitic c=1f
xw27 fired_b VSS cparasitic c=1f
xw28 fired VSS cparasitic c=1f
xw29 servo_sum VSS cparasitic c=1f
xw30 servo_zero_switch VSS cparasitic c=1f
xw31 servo_first VSS cparasitic c=1f
xw32 servo_second_in VSS cparasitic c=1f
xw33 servo_second_switch VSS cparasitic c=1f
xw34 servo_second VSS cparasitic c=1f
xw35 servo_fired_b VSS cparasitic c=1f
xw36 servo_fired VSS cparasitic c=1f
xw37 servo_late VSS cparasitic c=1f
xw38 servo_late_b VSS cparasitic c=1f
xw39 first_b VSS cparasitic c=1f
xw40 first_pull VSS cparasitic c=1f
xw41 first_series VSS cparasitic c=1f
xw42 first_sink VSS cparasitic c=1f
xw43 first_done VSS cparasitic c=1f
xw44 mode_store VSS cparasitic c=1f
xw45 mode_b VSS cparasitic c=1f
xw46 mode VSS cparasitic c=1f
xw47 selected VSS cparasitic c=1f
xw48 output_store VSS cparasitic c=1f
xw49 output_b VSS cparasitic c=1f
xw50 early_1 VSS cparasitic c=1f
xw51 early_2 VSS cparasitic c=1f
xw52 late_1 VSS cparasitic c=1f
xw53 late_2 VSS cparasitic c=1f
xw54 late_3 VSS cparasitic c=1f
xw55 ramp_gate VSS cparasitic c=1f
xw56 ramp_stack VSS cparasitic c=1f
xw57 PWM VSS cparasitic c=5f
xw58 copy_n VSS cparasitic c=1f
xw59 copy_p VSS cparasitic c=1f
.ends taivar_pwm
