Charge pump, up and down match and idle leakage into the integrator

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd_in 1k
xpd pd pd_in vdd 0 sg13g2_buf_1
xpdb pdb pd vdd 0 sg13g2_inv_1
.include "$ROOT/benches/macro_bias.spice"
xbias vdd 0 pd pdb vbp vbn macro_bias

* COMMON MODE
vvth vth_source 0 0.25
rvth vth_source vth 1k
xcommon vdd 0 vbp vbn pd pdb vth common taivar_common

* UP AND DOWN
* idle until 6 us, UP held 6 to 8 us, DN held 9 to 11 us, then 100 ns pulses
vup up_source 0 pwl(0 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0 13u 0 13.001u {vdd} 13.1u {vdd} 13.101u 0)
vdn dn_source 0 pwl(0 0 9u 0 9.001u {vdd} 11u {vdd} 11.001u 0 15u 0 15.001u {vdd} 15.1u {vdd} 15.101u 0)
rup up_source up_in 1k
rdn dn_source dn_in 1k
xup up up_in vdd 0 sg13g2_buf_1
xdn dn dn_in vdd 0 sg13g2_buf_1

* PUMP INTO THE INTEGRATOR
xdut vdd 0 vbp vbn pd pdb up dn common integral proportional taivar_chargepump
* ammeter between the pump and the virtual ground
vintegral integral virtual 0
vreset reset_source 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
rreset reset_source reset_in 1k
xreset reset reset_in vdd 0 sg13g2_buf_1
xintegrator vdd 0 vbp vbn pd pdb reset common virtual out taivar_integrator
xlowpass 0 out control taivar_lowpass
* the hold node is held at the common mode through 1 kohm so that its current can be read
vproportional proportional hold_level 0
rhold hold_level common 1k

.options method=gear reltol=1e-4
.control
tran 2n 17u
meas tran idle_charge integ i(vintegral) from=4u to=6u
meas tran up_current avg i(vintegral) from=7u to=8u
meas tran down_current avg i(vintegral) from=10u to=11u
meas tran proportional_up avg i(vproportional) from=7u to=8u
meas tran proportional_down avg i(vproportional) from=10u to=11u
meas tran up_charge integ i(vintegral) from=12.9u to=13.6u
meas tran down_charge integ i(vintegral) from=14.9u to=15.6u
meas tran out_reset find v(out) at=2.5u
meas tran common_reset find v(common) at=2.5u
meas tran out_idle find v(out) at=6u
meas tran out_up find v(out) at=8u
meas tran out_down find v(out) at=11u
let leakage_na = 1e9 * abs(idle_charge) / 2e-6
let up_ua = 1e6 * abs(up_current)
let down_ua = 1e6 * abs(down_current)
let mismatch_pct = 100 * abs(up_ua - down_ua) / (0.5 * (up_ua + down_ua))
let proportional_up_ua = 1e6 * abs(proportional_up)
let proportional_down_ua = 1e6 * abs(proportional_down)
let proportional_mismatch_pct = 100 * abs(proportional_up_ua - proportional_down_ua) / (0.5 * (proportional_up_ua + proportional_down_ua))
let pulse_mismatch_pct = 100 * abs(abs(up_charge) - abs(down_charge)) / (0.5 * (abs(up_charge) + abs(down_charge)))
let reset_offset_abs_mv = 1000 * abs(out_reset - common_reset)
let up_rise_mv = 1000 * (out_up - out_idle)
let down_fall_mv = 1000 * (out_up - out_down)
print reset_offset_abs_mv leakage_na up_ua down_ua mismatch_pct pulse_mismatch_pct proportional_up_ua proportional_down_ua proportional_mismatch_pct up_rise_mv down_fall_mv
.endc
.end
