Ramp race time bench
* Time from ramp release to the sense comparator's edge with 400 fF on SENSE. The ramp
* carries the macro's own unit current at each corner, not 0.5 uA.

.include spice/taivar_sensor.spice
.include "$ROOT/benches/macro_bias.spice"

* A 1 Tohm shunt on every node lets the operating point converge at -40 C.
.options method=gear reltol=1e-4 rshunt=1e12

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS PD PDB VBP VBN macro_bias

* PINS
vpd pd_source 0 0
rpd pd_source PD 1k
vpdb pdb_source 0 {vdd}
rpdb pdb_source PDB 1k
vclock clock_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 479.8n 1u)
rclock clock_source CLK 1k
vth threshold_source 0 0.25
rth threshold_source VTH 1k
* Highest tuning voltage, so the reference ramp is the later one
vtune tune_source 0 0.29
rtune tune_source VTUNE 1k
vtrim trim_source 0 {vdd}
rtrim0 trim_source TRIM0 1k
rtrim2 trim_source TRIM2 1k
rtrim3 trim_source TRIM3 1k
vtrim_low trim_low 0 0
rtrim1 trim_low TRIM1 1k
rtrim4 trim_low TRIM4 1k

* 400 fF on the sense pin, pad included
cmems SENSE VSS 350f
xpad SENSE VSS cparasitic c=50f

xsensor VDD VSS VBP VBN PD PDB RAMP_RESET VTH VTUNE SENSE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE_FIRED REFERENCE_FIRED taivar_sensor
xrace VDD VSS VBN PD CLK SENSE_FIRED REFERENCE_FIRED RAMP_RESET UP DN VALID WINDOW taivar_race
xload_up up_load UP VDD VSS sg13g2_inv_1
xload_dn dn_load DN VDD VSS sg13g2_inv_1
xload_valid valid_load VALID VDD VSS sg13g2_inv_1
xload_window window_load WINDOW VDD VSS sg13g2_inv_1

* The operating point at -40 C needs the reset state as a start.
.nodeset v(RAMP_RESET)=1.1 v(SENSE)=0 v(xsensor.reference)=0 v(SENSE_FIRED)=0 v(REFERENCE_FIRED)=0

.control
save v(VDD) v(RAMP_RESET) v(SENSE_FIRED) v(REFERENCE_FIRED)
tran 0.1n 480n 0 0.5n
let half = v(VDD)[0]/2
meas tran release when v(RAMP_RESET)=half fall=1
meas tran sense_edge when v(SENSE_FIRED)=half rise=1
let race_ns = (sense_edge - release)*1e9
echo "race_ns = $&race_ns"
.endc
.end
