* Race logic: ramp release, UP and DN pulses, VALID and WINDOW

.subckt taivar_race VDD VSS VBN PD CLK SENSE_FIRED REFERENCE_FIRED RAMP_RESET UP DN VALID WINDOW

* RAMP RELEASE
* CLK low precharges the timing node, CLK high discharges it with one VBN unit,
* so the ramps are released 44 to 72 ns after CLK rise. RELEASED is high from
* then to CLK fall, and it is the race window of every latch below.
* The unit spreads 2.7 times over the corners. The PMOS gate on the timing node
* takes charge only once the node is |Vt| below VDD, so it holds more at fast
* than at slow, and the delay spreads 1.6 times.
xprecharge timing CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ recharges within a gate delay of CLK fall
xgate timing CLK sink VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsink sink VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one unit, 0.32 to 0.86 uA
xtiming timing VSS cap_cmim w=2u l=2u  $ 6 fF
xtiming_gate VDD timing VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ capacitor, low |Vt| of a long channel
xslowp released timing VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ trip inverter, its gates part of the timing load
xslown released timing VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclamp released PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ shuts the window in power-down
xresetp RAMP_RESET released VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u  $ both ramps and the PWM on 5 fF of wire
xresetn RAMP_RESET released VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ narrow, it leaks in power-down

* UP AND DN
* UP rises at REFERENCE_FIRED and DN at SENSE_FIRED while CLK is high, and
* both end together a reset delay after the second edge, as in a phase
* detector, so their difference reaches the pump with no dead band. A race
* whose other comparator never fires ends at CLK fall. Both NANDs share
* their CLK device: with CLK low both outputs are high, so the shared node
* joins no two different levels.
xclocked clocked CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u  $ shared by both NANDs
xup1 reference_gated_b REFERENCE_FIRED clocked VSS sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xup2 reference_gated_b REFERENCE_FIRED VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup3 reference_gated_b CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup4 up_pull reference_gated_b VDD VDD sg13_lv_pmos w=1.5u l=0.18u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ l=0.18u leaks a quarter less
xup5 UP reset up_pull VDD sg13_lv_pmos w=1.5u l=0.18u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xup6 UP reference_gated_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup7 UP reset VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdn1 sense_gated_b SENSE_FIRED clocked VSS sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xdn2 sense_gated_b SENSE_FIRED VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn3 sense_gated_b CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn4 dn_pull sense_gated_b VDD VDD sg13_lv_pmos w=1.5u l=0.18u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdn5 DN reset dn_pull VDD sg13_lv_pmos w=1.5u l=0.18u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdn6 DN sense_gated_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn7 DN reset VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* RESET DELAY
* A NAND of both comparators into an rppd and cmim delay, read by one
* inverter. Gate delays spread twice from fast to slow and the RC 1.2 times,
* so the delay is mostly RC and the path has few gates.
xboth1 both_b REFERENCE_FIRED both_stack VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xboth2 both_stack SENSE_FIRED VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xboth3 both_b REFERENCE_FIRED VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xboth4 both_b SENSE_FIRED VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdelay1 both_b delayed VSS rppd w=0.5u l=56u  $ 29 kohm, 0.34 ns of overlap at typical
xdelay2 delayed VSS cap_cmim w=1.6u l=1.6u  $ 4 fF
xdelay3 reset delayed VDD VDD sg13_lv_pmos w=2u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives four NOR gates, w=3u l=0.13u leaked 30 nA more at 125 C
xdelay4 reset delayed VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VALID
* A clocked NAND of both comparators writes VALID_B while RELEASED is high.
* The comparators fall only after RAMP_RESET, so the inputs are steady when
* the window shuts.
xvalid1 valid_b REFERENCE_FIRED valid_stack1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ overwrites xvalid9 at every corner
xvalid2 valid_stack1 SENSE_FIRED valid_stack2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvalid3 valid_stack2 released VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvalid4 valid_b RAMP_RESET valid_pull VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvalid5 valid_pull REFERENCE_FIRED VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvalid6 valid_pull SENSE_FIRED VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvalid7 VALID valid_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ gate loads only, narrow for leakage
xvalid8 VALID valid_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The keeper's low side works only while RAMP_RESET is high, so it can be a
* short device: a long-channel NMOS leaks 18 nA at 125 C.
xvalid9 valid_b VALID VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper
xvalid10 valid_b VALID valid_keep VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xvalid11 valid_keep RAMP_RESET VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xvalid12 VALID PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ overpowers xvalid7 in power-down

* WINDOW
* CLOSE is charged before the race and discharged while UP or DN is high
* alone, so FAR rises only after a long edge difference, and CLOSE keeps the
* result to the end of the window. Each branch is gated by the other side's
* NAND, DN's complement one gate early, so a tie discharges nothing.
xclose1 close released VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ slow, so the window is shut before CLOSE rises
xclose2 close VDD limit VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 7.5 to 10 uA over the corners
xclose3 limit UP up_alone VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ short, a long-channel NMOS leaks CLOSE away at 125 C
xclose4 up_alone sense_gated_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xclose5 limit DN dn_alone VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xclose6 dn_alone reference_gated_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xclose7 close VSS cap_cmim w=4.2u l=4.2u  $ 26 fF, a threshold of 2.2 to 2.5 ns over the corners
xfar1 far close VDD VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ trip near 0.5 V, flat threshold over the corners
xfar2 far close VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* WINDOW is a clocked NOR of VALID_B and FAR while RELEASED, and drives the
* pin itself. High VALID_B clears it at any time, in power-down too.
xwindow1 window_pull1 RAMP_RESET VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ three in series, they overwrite xwindow10
xwindow2 window_pull2 valid_b window_pull1 VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xwindow3 WINDOW far window_pull2 VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xwindow4 WINDOW valid_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwindow5 WINDOW far window_stack VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwindow6 window_stack released VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwindow7 window_b WINDOW VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwindow8 window_b WINDOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwindow9 WINDOW window_b VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ keeper, holds the pin's gate load
xwindow10 WINDOW window_b VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* WIRES
xw1 timing VSS cparasitic c=1f
xw2 sink VSS cparasitic c=1f
xw3 released VSS cparasitic c=1f
xw4 clocked VSS cparasitic c=1f
xw5 reference_gated_b VSS cparasitic c=1f
xw6 sense_gated_b VSS cparasitic c=1f
xw7 valid_b VSS cparasitic c=1f
xw8 valid_keep VSS cparasitic c=1f
xw9 close VSS cparasitic c=1f
xw10 limit VSS cparasitic c=1f
xw11 far VSS cparasitic c=1f
xw12 window_b VSS cparasitic c=1f
xw13 UP VSS cparasitic c=1f
xw14 DN VSS cparasitic c=1f
xw15 VALID VSS cparasitic c=1f
xw16 WINDOW VSS cparasitic c=1f
xw17 RAMP_RESET VSS cparasitic c=5f
xw18 both_b VSS cparasitic c=1f
xw19 reset VSS cparasitic c=1f
xw20 up_alone VSS cparasitic c=1f
xw21 dn_alone VSS cparasitic c=1f

.ends taivar_race
