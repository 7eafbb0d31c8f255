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
xpoweron VDD VSS poweron_reset taivar_poweron
xreset_gate sequencer_reset pd_buffered poweron_reset VDD VSS sg13g2_or2_1
xsequencer VDD VSS clock sequencer_reset valid window integrator_reset lock_sequencer taivar_sequencer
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
.ends taivar
