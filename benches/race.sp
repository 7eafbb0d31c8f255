Race logic bench
* UP and DN width against the edge difference, both-on overlap, the ramp release
* delay, and the WINDOW threshold found by bisection on the edge difference.
* The release delay runs on the macro's own VBN unit, not on 0.5 uA.

.include "$ROOT/benches/macro_bias.spice"

.param search=0
.param separation=2n
.param first_edge=150n

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
vpd pd_source 0 0
rpd pd_source PD 1k
vpdb pdb_source 0 {vdd}
rpdb pdb_source PDB 1k
xbias VDD VSS PD PDB VBP VBN macro_bias

* STIMULI
* Main run, one period each: reference 20 ns ahead, sense 20 ns ahead,
* both at once, reference alone. The search run has one edge pair whose
* difference is the parameter separation. Each signal is the sum of both.
vclock clock_main 0 pulse(0 {vdd*(1-search)} 100n 0.2n 0.2n 499.8n 1u)
vclock_search clock_source clock_main pulse(0 {vdd*search} 50n 0.2n 0.2n 299.8n 1u)
rclock clock_source CLK 1k
vsense sense_main 0 pwl(0 0 270n 0 270.2n {vdd*(1-search)} 608n {vdd*(1-search)} 608.2n 0
+ 1250n 0 1250.2n {vdd*(1-search)} 1608n {vdd*(1-search)} 1608.2n 0
+ 2250n 0 2250.2n {vdd*(1-search)} 2608n {vdd*(1-search)} 2608.2n 0)
vsense_search sense_source sense_main pwl(0 0 {first_edge+separation} 0 {first_edge+separation+0.2n} {vdd*search})
rsense sense_source SENSE_FIRED 1k
vreference reference_main 0 pwl(0 0 250n 0 250.2n {vdd*(1-search)} 608n {vdd*(1-search)} 608.2n 0
+ 1270n 0 1270.2n {vdd*(1-search)} 1608n {vdd*(1-search)} 1608.2n 0
+ 2250n 0 2250.2n {vdd*(1-search)} 2608n {vdd*(1-search)} 2608.2n 0
+ 3250n 0 3250.2n {vdd*(1-search)} 3608n {vdd*(1-search)} 3608.2n 0)
vreference_search reference_source reference_main pwl(0 0 {first_edge} 0 {first_edge+0.2n} {vdd*search})
rreference reference_source REFERENCE_FIRED 1k

xrace VDD VSS VBN PD CLK SENSE_FIRED REFERENCE_FIRED RAMP_RESET UP DN VALID WINDOW taivar_race

* LOADS
* Both ramps with their capacitors, and kit cells for the charge pump and the sequencer.
xramp1 VDD VSS VBP RAMP_RESET ramp1 taivar_ramp
xramp2 VDD VSS VBP RAMP_RESET ramp2 taivar_ramp
xcapacitor1 ramp1 VSS cap_cmim w=15u l=15u
xcapacitor2 ramp2 VSS cap_cmim w=15u l=15u
xload_up up_load UP VDD VSS sg13g2_inv_1
xload_dn dn_load DN VDD VSS sg13g2_inv_1
xload_valid valid_load VALID VDD VSS sg13g2_inv_1
xload_window window_load WINDOW VDD VSS sg13g2_inv_1

.control
save v(VDD) v(CLK) v(RAMP_RESET) v(UP) v(DN) v(VALID) v(WINDOW) v(SENSE_FIRED) v(REFERENCE_FIRED)
* A 10 ns step moved the release delay by up to 4 ns, as the timing node falls slowly.
tran 50p 3700n 0 1n
let half = v(VDD)[0]/2

* RELEASE DELAY
meas tran reset_fall when v(RAMP_RESET)=half fall=1
meas tran clock_rise when v(CLK)=half rise=1
let reset_delay_ns = (reset_fall - clock_rise)*1e9
echo "reset_delay_ns = $&reset_delay_ns"

* PULSE WIDTHS
* Both pulses end together, so the pump sees UP's width less DN's. Each order
* prints that difference less the edge difference.
meas tran up_start when v(UP)=half rise=1
meas tran up_end when v(UP)=half fall=1
meas tran dn_start when v(DN)=half rise=1
meas tran dn_end when v(DN)=half fall=1
meas tran reference_edge when v(REFERENCE_FIRED)=half rise=1
meas tran sense_edge when v(SENSE_FIRED)=half rise=1
let reference_first_ns = abs(((up_end - up_start) - (dn_end - dn_start)) - (sense_edge - reference_edge))*1e9
meas tran up_start2 when v(UP)=half rise=1 from=1000n
meas tran up_end2 when v(UP)=half fall=1 from=1000n
meas tran dn_start2 when v(DN)=half rise=1 from=1000n
meas tran dn_end2 when v(DN)=half fall=1 from=1000n
meas tran sense_edge2 when v(SENSE_FIRED)=half rise=1 from=1000n
meas tran reference_edge2 when v(REFERENCE_FIRED)=half rise=1 from=1000n
let sense_first_ns = abs(((dn_end2 - dn_start2) - (up_end2 - up_start2)) - (reference_edge2 - sense_edge2))*1e9
echo "width_error_ns = $&reference_first_ns"
echo "width_error_ns = $&sense_first_ns"

* OVERLAP
* From the crossings, since an integral of a 0/1 probe over 1 ns steps
* missed the 0.3 to 0.5 ns pulse by up to 0.13 ns.
meas tran up_start3 when v(UP)=half rise=1 from=2000n
meas tran up_end3 when v(UP)=half fall=1 from=2000n
meas tran dn_start3 when v(DN)=half rise=1 from=2000n
meas tran dn_end3 when v(DN)=half fall=1 from=2000n
let overlap_ns = ((up_end3 + dn_end3 - abs(up_end3 - dn_end3)) - (up_start3 + dn_start3 + abs(up_start3 - dn_start3)))/2*1e9
let overlap_ns = (overlap_ns + abs(overlap_ns))/2
echo "overlap_ns = $&overlap_ns"

* LATCHED FLAGS
* VALID after periods 1 and 4, WINDOW after periods 1 and 3, each as expected
meas tran valid1 find v(VALID) at=700n
meas tran valid4 find v(VALID) at=3700n
meas tran window1 find v(WINDOW) at=700n
meas tran window3 find v(WINDOW) at=2700n
let flag_errors = 4 - ((valid1 gt half) + (valid4 lt half) + (window1 lt half) + (window3 gt half))
echo "flag_errors = $&flag_errors"

* WINDOW THRESHOLD
set half = "$&half"
alterparam search=1
set low = 0.2e-9
set high = 6e-9
repeat 8
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam separation=$middle
  reset
  tran 50p 380n 0 10n
  meas tran inside find v(WINDOW) at=370n
  if inside gt $half
    set low = $middle
  else
    set high = $middle
  end
end
let window_ns = ($low + $high)/2*1e9
echo "window_ns = $&window_ns"
.endc
.end
