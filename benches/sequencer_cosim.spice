.subckt taivar_sequencer VDD VSS CLK PD VALID WINDOW INTEGRATOR_RESET LOCK
* RTL THROUGH D_COSIM
* One threshold, because a clock that passes through X gives Verilog two rising edges.
ainput [CLK PD VALID WINDOW] [clock_d pd_d valid_d window_d] sequencer_input
.model sequencer_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
acore [clock_d pd_d valid_d window_d] [reset_d lock_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=10p
aoutput [reset_d lock_d] [reset_a lock_a] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* KIT BUFFERS TO THE ANALOG SIDE
xbuffer_reset INTEGRATOR_RESET reset_a VDD VSS sg13g2_buf_1
xbuffer_lock LOCK lock_a VDD VSS sg13g2_buf_1
.ends
