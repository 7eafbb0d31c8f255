Integrator amplifier, loop gain in its integrator network

* The loop is broken at the amplifier's inverting input for AC only. 1 GH
* closes it at DC and 1 F feeds the test signal, and another 1 GH across the
* integrating capacitor sets the DC point. These are bench parts only.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vpd pd_source 0 0
rpd pd_source pd_in 1k
xpd pd pd_in vdd 0 sg13g2_buf_1
xpdb pdb pd vdd 0 sg13g2_inv_1
.include "$ROOT/benches/macro_bias.spice"
xbias vdd 0 pd pdb vbp vbn macro_bias

* COMMON MODE
vvth vth_source 0 0.25
rvth vth_source vth 1k
xcommon vdd 0 vbp vbn pd pdb vth common taivar_common

* AMPLIFIER IN THE INTEGRATOR NETWORK
xdut vdd 0 vbp vbn pd pdb common amplifier_input out taivar_ota
* integrating capacitor and reset switches as in the integrator
xcint virtual out cap_cmim w=93.4u l=93.4u
xwcint out 0 cparasitic c=65f
xs1 virtual 0 middle 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2 middle 0 out 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3 middle vdd common 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwv virtual 0 cparasitic c=2f
* idle charge pump on the virtual ground
vup up 0 0
vdn dn 0 0
xpump vdd 0 vbp vbn pd pdb up dn common virtual hold taivar_chargepump
xhold hold control cap_cmim w=23.4u l=23.4u
* low-pass load
xlowpass 0 out control taivar_lowpass

* LOOP BREAK
lbreak virtual amplifier_input 1e9
cbreak amplifier_input test 1
vtest test 0 dc 0 ac 1
ldc out virtual 1e9
* the idle pump leaves its proportional output floating at DC
.options rshunt=1e12

.control
op
let out_dc = v(out)
print out_dc
ac dec 50 1 100meg
let loop = -v(virtual)/v(amplifier_input)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let amplifier = -v(out)/v(amplifier_input)
let amplifier_db = db(amplifier)
meas ac gain_db find amplifier_db at=2
meas ac gbw_hz when amplifier_db=0
meas ac crossover_hz when loop_db=0
meas ac crossover_phase find loop_phase when loop_db=0
let phase_margin_deg = 180 + crossover_phase
let gbw_mhz = gbw_hz / 1e6
let crossover_mhz = crossover_hz / 1e6
print gain_db gbw_mhz crossover_mhz phase_margin_deg
.endc
.end
