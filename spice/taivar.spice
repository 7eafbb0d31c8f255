.subckt taivar VDD VSS VDDH CLK PD VTH VTUNE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE DRIVE LOCK

* INPUT GATING
xpd_buffer pd_buffered PD VDD VSS sg13g2_buf_2
xpd_inverter pdb pd_buffered VDD VSS sg13g2_inv_2
* PD stops the clock at the input, so nothing inside toggles in power-down.
xclock_gate clock CLK pdb VDD VSS sg13g2_and2_2

* BIAS AND COMMON MODE
xbias VDD VSS pd_buffered pdb vbp vbn taivar_bias
xcommon VDD VSS vbp vbn pd_buffered pdb VTH common taivar_common

* SENSOR AND RACE
xsensor VDD VSS vbp vbn pd_buffered pdb ramp_reset VTH VTUNE SENSE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 sense_fired reference_fired taivar_sensor
xrace VDD VSS vbn pd_buffered clock sense_fired reference_fired ramp_reset up dn valid window taivar_race

* LOOP FILTER
xpump VDD VSS vbp vbn pd_buffered pdb up dn common integral proportional taivar_chargepump
xintegrator VDD VSS vbp vbn pd_buffered pdb integrator_reset common integral integrator_out taivar_integrator
xlowpass VSS integrator_out control taivar_lowpass
xpwm VDD VSS vbp vbn pd_buffered pdb clock ramp_reset common control proportional pwm taivar_pwm

* ACTUATOR DRIVE
xlevelshift VDD VSS VDDH pwm pd_buffered shifted shifted_b taivar_levelshift
xdriver VDDH VSS shifted shifted_b DRIVE taivar_driver

* SEQUENCER
* Its 40 kit cells sit behind a PD-driven header, since they leak about 1.4 uA at the fast corner.
xlogic_header logic_supply pd_buffered VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ about 500 ohm
xlogic_decoupling logic_supply VSS cap_cmim w=36.5u l=36.5u  $ 2 pF, 20 mV at a clock edge of eight flip-flops
* Power-down grounds the rail. Left floating, it gave the operating point with PD high no solution at the
* slow corner, and the flip-flops would wake from whatever it held.
xlogic_discharge logic_supply pd_buffered VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpoweron VDD VSS poweron_reset taivar_poweron
* The reset lets go about 14 ns after PD, once the header has brought the rail up; the flip-flops come up
* in any state, and a reset that ended with the rail still rising would leave them there.
xreset_delay pd_buffered pd_late VSS rhigh w=0.5u l=33u  $ 100 kohm
xreset_delay_capacitor pd_late VSS cap_cmim w=11.5u l=11.5u  $ 0.2 pF, 20 ns
xreset_gate sequencer_reset pd_late poweron_reset VDD VSS sg13g2_or2_1
xsequencer logic_supply VSS clock sequencer_reset valid window integrator_reset lock_sequencer taivar_sequencer
* OUTPUT CLAMPS
* With the rail down the outputs float, so power-down holds both low. A clamp to VDD would forward-bias the
* output buffer's PMOS drain into the dead rail and power the cells. The integrator is off in power-down,
* and the reset that follows PD release sets its switch again.
xlock_clamp lock_sequencer pd_buffered VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreset_clamp integrator_reset pd_buffered VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlock_buffer LOCK lock_sequencer VDD VSS sg13g2_buf_2

* WIRE LOADS
xw1 vbp VSS cparasitic c=5f
xw2 vbn VSS cparasitic c=5f
xw3 common VSS cparasitic c=5f
xw4 ramp_reset VSS cparasitic c=5f
xw5 clock VSS cparasitic c=5f
xw6 up VSS cparasitic c=2f
xw7 dn VSS cparasitic c=2f
xw8 integral VSS cparasitic c=2f
xw9 proportional VSS cparasitic c=2f
xw10 control VSS cparasitic c=2f
xw11 pwm VSS cparasitic c=2f
xw12 pd_buffered VSS cparasitic c=5f
xw13 pdb VSS cparasitic c=5f
xw14 valid VSS cparasitic c=5f
xw15 window VSS cparasitic c=5f
xw16 integrator_reset VSS cparasitic c=5f
xw17 sense_fired VSS cparasitic c=2f
xw18 reference_fired VSS cparasitic c=2f
xw19 sequencer_reset VSS cparasitic c=2f
xw20 logic_supply VSS cparasitic c=10f
xw21 pd_late VSS cparasitic c=1f
.ends taivar
