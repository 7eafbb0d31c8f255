* Race logic from kit cells: ramp release, UP and DN pulses, VALID and WINDOW

.subckt taivar_race VDD VSS VBN PD CLK SENSE_FIRED REFERENCE_FIRED RAMP_RESET UP DN VALID WINDOW

xpower pdb PD VDD VSS sg13g2_inv_1

* RAMP RELEASE
* CLK low precharges the timing node, CLK high discharges it with one VBN unit,
* so the ramps are released 50 ns after CLK rise.
xprecharge timing CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgate timing CLK sink VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsink sink VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one unit, 0.5 uA
xtiming timing VSS cap_cmim w=4.45u l=4.45u  $ about 0.6 V in 50 ns at 0.5 uA
* Long channels keep the crowbar current low while the timing node falls slowly.
xslowp late1 timing VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xslown late1 timing VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsharp1 late2 late1 VDD VSS sg13g2_inv_1
xsharp2 released late2 VDD VSS sg13g2_inv_1
xreset RAMP_RESET CLK released pdb VDD VSS sg13g2_nand3_1

* UP AND DN
xsense_b sense_b SENSE_FIRED VDD VSS sg13g2_inv_1
xreference_b reference_b REFERENCE_FIRED VDD VSS sg13g2_inv_1
xup UP CLK REFERENCE_FIRED sense_b VDD VSS sg13g2_and3_1
xdn DN CLK SENSE_FIRED reference_b VDD VSS sg13g2_and3_1

* VALID
xboth both SENSE_FIRED REFERENCE_FIRED VDD VSS sg13g2_and2_1
xvalid VALID both RAMP_RESET pdb VDD VSS sg13g2_dllrq_1

* WINDOW
* Both edges must be in when a fixed delay after the first one has passed.
xfirst first REFERENCE_FIRED SENSE_FIRED VDD VSS sg13g2_or2_1
xchain1 late_first1 first VDD VSS sg13g2_dlygate4sd3_1
xchain2 late_first2 late_first1 VDD VSS sg13g2_dlygate4sd3_1
xchain3 late_first3 late_first2 VDD VSS sg13g2_dlygate4sd3_1
xchain4 late_first4 late_first3 VDD VSS sg13g2_dlygate4sd3_1
xchain5 late_first5 late_first4 VDD VSS sg13g2_dlygate4sd3_1
xchain6 first_late late_first5 VDD VSS sg13g2_dlygate4sd3_1
xsample edges_close first_late both pdb VDD VSS sg13g2_dfrbpq_1
xclose window_next edges_close both VDD VSS sg13g2_and2_1
xwindow WINDOW window_next RAMP_RESET pdb VDD VSS sg13g2_dllrq_1

* WIRES
xw1 pdb VSS cparasitic c=1f
xw2 timing VSS cparasitic c=1f
xw3 sink VSS cparasitic c=1f
xw4 late1 VSS cparasitic c=1f
xw5 late2 VSS cparasitic c=1f
xw6 released VSS cparasitic c=1f
xw7 sense_b VSS cparasitic c=1f
xw8 reference_b VSS cparasitic c=1f
xw9 both VSS cparasitic c=1f
xw10 first VSS cparasitic c=1f
xw11 late_first1 VSS cparasitic c=1f
xw12 late_first2 VSS cparasitic c=1f
xw13 late_first3 VSS cparasitic c=1f
xw14 late_first4 VSS cparasitic c=1f
xw15 late_first5 VSS cparasitic c=1f
xw16 first_late VSS cparasitic c=1f
xw17 edges_close VSS cparasitic c=1f
xw18 window_next VSS cparasitic c=1f
xw19 UP VSS cparasitic c=1f
xw20 DN VSS cparasitic c=1f
xw21 VALID VSS cparasitic c=1f
xw22 WINDOW VSS cparasitic c=1f
xw23 RAMP_RESET VSS cparasitic c=5f

.ends taivar_race
