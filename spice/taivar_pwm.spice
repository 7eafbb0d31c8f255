.subckt taivar_pwm VDD VSS VBP VBN PD PDB CLK RAMP_RESET COMMON CONTROL HOLD PWM

* LOCAL BIAS
* VBP and VBN reach the PWM through 20 kohm and 2 pF, and the hold follower
* has a filter of its own, because edges coupled into a shared bias moved the
* floating hold node by several millivolts.
xb1 VBP bias_p VSS rppd w=0.5u l=38.4u
xb2 bias_p VDD cap_cmim w=36.5u l=36.5u
xb3 VBN bias_n VSS rppd w=0.5u l=38.4u
xb4 bias_n VSS cap_cmim w=36.5u l=36.5u
xb5 VBP follower_p VSS rppd w=0.5u l=38.4u
xb6 follower_p VDD cap_cmim w=36.5u l=36.5u
xb7 VBN follower_n VSS rppd w=0.5u l=38.4u
xb8 follower_n VSS cap_cmim w=36.5u l=36.5u

* POWER-DOWN SWITCHES
xs1 source_rail PD VDD VDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs2 sink_rail PDB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PHASES
* The ramps run from CLK fall to the end of RAMP_RESET, 50 ns after CLK rise,
* so a late ramp can still be measured after CLK rise.
xl1 clock_b CLK VDD VSS sg13g2_inv_1
* the ramps' reset starts a gate delay after the hold node is let go, so its
* disturbance finds the hold switch already open
xl10 ramp_reset_late RAMP_RESET VDD VSS sg13g2_dlygate4sd3_1
xl2 reset_phase clock_b ramp_reset_late VDD VSS sg13g2_nor2_1
xl3 reset reset_phase PD VDD VSS sg13g2_or2_1
* the kick follows the release by two gates, so the released ramp takes all of it
xl4 reset_b reset VDD VSS sg13g2_inv_1
xl5 reset_delayed reset_b VDD VSS sg13g2_inv_1
xl6 kick reset_delayed VDD VSS sg13g2_inv_1
xl7 hold_reset CLK RAMP_RESET PD VDD VSS sg13g2_a21o_1
xl8 hold_reset_b hold_reset VDD VSS sg13g2_inv_1
xl11 reset_settled reset VDD VSS sg13g2_dlygate4sd3_1

* REFERENCE
* The ramps and their servo work from a copy of COMMON behind 20 kohm, so the
* switched ramp capacitors do not take the common-mode buffer's phase margin.
* 4 pF holds it against the servo comparators' own input charge, which at
* 1 pF delayed the falling one by 20 ns when fast and hot.
xq1 COMMON reference VSS rppd w=0.5u l=38.4u
xq2 reference VSS cap_cmim w=51.6u l=51.6u

* RISING RAMP
* At release the kick capacitor swings from the reference to VSS and takes
* the ramp down by 0.57 of it, a ratio of capacitors. The start lies 7 mV
* above 0.1 V because the comparators fire some 25 ns after a crossing,
* which takes that much from the ramps' time base at both ends.
* The ramp current runs to VSS while the ramp is held, so no current flows
* through the reset switch when it opens.
* 0.3 uA at a gate near VBP's, gm/ID 11 at l=4u, sizing table
xr1 rising_source rising_gate source_rail VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr2 RISING reset rising_source VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr3 rising_source reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr4 RISING reset reference VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 pF against 0.29 pF and about 0.09 pF of devices and wire
xr5 RISING rising_kick cap_cmim w=18.2u l=18.2u
xr6 RISING VSS cap_cmim w=14u l=14u
xr7 rising_kick reset_delayed reference VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr8 rising_kick kick VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FALLING RAMP
* At release the kick capacitor swings from VSS to a reservoir charged to the
* reference, so the reference gives no charge at CLK fall. The kick is sized
* by simulation to match the rising ramp's.
* 0.3 uA, gm/ID near 10, sizing table
xf1 falling_sink falling_gate sink_rail VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf2 FALLING reset_b falling_sink VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf3 falling_sink reset_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf4 FALLING reset reference VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf5 FALLING falling_kick cap_cmim w=17.9u l=17.9u
xf6 FALLING VSS cap_cmim w=13.2u l=13.2u
xf7 falling_kick reset_delayed VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf8 falling_kick kick reservoir VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the reservoir refills through its own resistor, so its charge does not
* flow through the reference resistor
xf9 reservoir reset_delayed reservoir_feed VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf11 COMMON reservoir_feed VSS rppd w=0.5u l=38.4u
* 1.4 pF, so the kick plate settles near 0.88 of the reference
xf10 reservoir VSS cap_cmim w=30.5u l=30.5u

* HOLD CAPACITOR
* The hold node is read through a follower, because the comparators' input
* charge changes with their state and would move the floating node.
* 0.82 pF, 0.9 pF with the follower's input, for the 4.4 uA proportional pump
xh1 HOLD CONTROL cap_cmim w=23.4u l=23.4u
xh4 VDD VSS follower_p follower_n PD PDB HOLD held held taivar_ota
* 1 pF takes the comparators' input charge, so the follower input hardly moves
xh5 held VSS cap_cmim w=25.8u l=25.8u
xh2 CONTROL hold_reset HOLD VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xh3 HOLD hold_reset_b HOLD VSS sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* COMPARATOR OF THE RISING RAMP AND THE HOLD NODE
* Through the reset phase the output is held low and the first stage is
* shorted, since the ramps sit at the reference there; both are let go
* after the kick, so the first stage starts balanced and the PWM edge at
* CLK fall comes from CLK itself.
* 8 units, 4 uA; at 2 uA the delay at the ramps' 0.3 mV/ns was 27 ns
xca1 ca_tail bias_p source_rail VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
* gm/ID 23 at l=0.5u, sizing table; short, for little input charge
xca2 ca_left held ca_tail ca_tail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xca3 ca_right RISING ca_tail ca_tail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xca4 ca_left ca_left VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca5 ca_right ca_left VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca6 ca_stage ca_right VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca7 ca_stage bias_p source_rail VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
xca8 ca_stage reset_settled VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xca11 ca_left reset_settled ca_right VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xca9 ca_low ca_stage VDD VSS sg13g2_inv_1
xca10 ca_high ca_low VDD VSS sg13g2_inv_1
xcaw1 ca_tail VSS cparasitic c=1f
xcaw2 ca_left VSS cparasitic c=1f
xcaw3 ca_right VSS cparasitic c=1f
xcaw4 ca_stage VSS cparasitic c=1f

* COMPARATOR OF THE FALLING RAMP AND THE HOLD NODE
* as the first comparator
xcb1 cb_tail bias_p source_rail VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
xcb2 cb_left FALLING cb_tail cb_tail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xcb3 cb_right held cb_tail cb_tail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xcb4 cb_left cb_left VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb5 cb_right cb_left VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb6 cb_stage cb_right VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb7 cb_stage bias_p source_rail VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
xcb8 cb_stage reset_settled VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb11 cb_left reset_settled cb_right VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb9 cb_low cb_stage VDD VSS sg13g2_inv_1
xcb10 cb_high cb_low VDD VSS sg13g2_inv_1
xcbw1 cb_tail VSS cparasitic c=1f
xcbw2 cb_left VSS cparasitic c=1f
xcbw3 cb_right VSS cparasitic c=1f
xcbw4 cb_stage VSS cparasitic c=1f

* COMPARATOR OF THE RISING RAMP AND THE REFERENCE
* as the first comparator
xcr1 cr_tail bias_p source_rail VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
xcr2 cr_left reference cr_tail cr_tail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xcr3 cr_right RISING cr_tail cr_tail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xcr4 cr_left cr_left VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcr5 cr_right cr_left VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcr6 cr_stage cr_right VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcr7 cr_stage bias_p source_rail VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
xcr8 cr_stage reset_settled VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcr11 cr_left reset_settled cr_right VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcr9 cr_low cr_stage VDD VSS sg13g2_inv_1
xcr10 cr_high cr_low VDD VSS sg13g2_inv_1
xcrw1 cr_tail VSS cparasitic c=1f
xcrw2 cr_left VSS cparasitic c=1f
xcrw3 cr_right VSS cparasitic c=1f
xcrw4 cr_stage VSS cparasitic c=1f

* COMPARATOR OF THE FALLING RAMP AND THE REFERENCE
* as the first comparator
xcf1 cf_tail bias_p source_rail VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
xcf2 cf_left FALLING cf_tail cf_tail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xcf3 cf_right reference cf_tail cf_tail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xcf4 cf_left cf_left VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcf5 cf_right cf_left VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcf6 cf_stage cf_right VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcf7 cf_stage bias_p source_rail VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
xcf8 cf_stage reset_settled VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcf11 cf_left reset_settled cf_right VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcf9 cf_low cf_stage VDD VSS sg13g2_inv_1
xcf10 cf_high cf_low VDD VSS sg13g2_inv_1
xcfw1 cf_tail VSS cparasitic c=1f
xcfw2 cf_left VSS cparasitic c=1f
xcfw3 cf_right VSS cparasitic c=1f
xcfw4 cf_stage VSS cparasitic c=1f

* OUTPUT
* Below 50% the PWM is a high pulse from CLK fall until the rising ramp
* passes the hold node; above 50% it stays high but for a gap from CLK fall
* until the falling ramp passes it. The mode is latched at CLK rise from the
* rising ramp's comparator, so an edge near 50% lands at CLK rise.
* the low mode sees CLK late, so a change of mode at CLK rise makes no glitch
xo6 clock_late CLK VDD VSS sg13g2_dlygate4sd3_1
xo1 low_mode clock_late ca_high VDD VSS sg13g2_nor2_1
xo2 high_mode CLK cb_high VDD VSS sg13g2_or2_1
xo3 polarity_b polarity CLK ca_high PDB VDD VSS sg13g2_dfrbp_1
xo4 selected low_mode high_mode polarity VDD VSS sg13g2_mux2_1
xo5 PWM selected PDB VDD VSS sg13g2_and2_1

* RISING SERVO
* The ramp current is set so that the ramp passes the reference at CLK rise.
* Early, from the crossing to CLK rise, raises the gate; late, from CLK rise
* to the crossing or the end of RAMP_RESET, lowers it. The latch arms the
* early side only once the comparator has seen the kicked ramp below the
* reference, so its state from the reset phase makes no pulse.
xv1 rising_set cr_high CLK VDD VSS sg13g2_nor2_1
xv2 rising_armed CLK rising_armed_b VDD VSS sg13g2_nor2_1
xv3 rising_armed_b rising_set rising_armed VDD VSS sg13g2_nor2_1
xv4 rising_early cr_high rising_armed VDD VSS sg13g2_and2_1
xv5 rising_late cr_low CLK RAMP_RESET VDD VSS sg13g2_and3_1
xv6 rising_early_b rising_early VDD VSS sg13g2_inv_1
* half a unit, 0.25 uA onto 4 pF, a loop gain near 0.6 a cycle. The
* switches sit at the sources, so an idle pump is a stack of two off devices:
* a switch between the source and the gate leaked some 12 nA at 125 C,
* which the servo met with a standing error of 50 ns.
xv7 rising_gate bias_p rising_up VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv8 rising_up rising_early_b source_rail VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv9 rising_gate bias_n rising_down VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xv10 rising_down rising_late sink_rail VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv11 rising_gate VDD cap_cmim w=51.6u l=51.6u
* power-down leaves the ramp fast, and the early side then acquires in
* about 20 cycles; two devices in series keep the leakage low
xv12 rising_gate PD rising_stack VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv25 rising_stack PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FALLING SERVO
* as the rising servo, on the NMOS gate of the falling ramp
xv13 falling_set cf_high CLK VDD VSS sg13g2_nor2_1
xv14 falling_armed CLK falling_armed_b VDD VSS sg13g2_nor2_1
xv15 falling_armed_b falling_set falling_armed VDD VSS sg13g2_nor2_1
xv16 falling_early cf_high falling_armed VDD VSS sg13g2_and2_1
xv17 falling_late cf_low CLK RAMP_RESET VDD VSS sg13g2_and3_1
xv18 falling_late_b falling_late VDD VSS sg13g2_inv_1
xv19 falling_gate bias_p falling_up VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv20 falling_up falling_late_b source_rail VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv21 falling_gate bias_n falling_down VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xv22 falling_down falling_early sink_rail VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv23 falling_gate VSS cap_cmim w=51.6u l=51.6u
xv24 falling_gate PDB falling_stack VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv26 falling_stack PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRES
xw1 RISING VSS cparasitic c=1f
xw2 FALLING VSS cparasitic c=1f
xw3 HOLD VSS cparasitic c=1f
xw4 rising_kick VSS cparasitic c=1f
xw5 falling_kick VSS cparasitic c=1f
xw6 reservoir VSS cparasitic c=1f
xw10 reference VSS cparasitic c=1f
xw13 reservoir_feed VSS cparasitic c=1f
xw14 bias_p VSS cparasitic c=1f
xw15 bias_n VSS cparasitic c=1f
xw16 follower_p VSS cparasitic c=1f
xw17 follower_n VSS cparasitic c=1f
xw18 held VSS cparasitic c=1f
xw11 rising_source VSS cparasitic c=1f
xw12 falling_sink VSS cparasitic c=1f
xw7 rising_gate VSS cparasitic c=1f
xw8 falling_gate VSS cparasitic c=1f
xw9 PWM VSS cparasitic c=5f
.ends taivar_pwm
