* signoff's netlist of the blocks when the sensor is not drawn
.subckt taivar_race VDD VSS VBN PD CLK SENSE_FIRED REFERENCE_FIRED RAMP_RESET UP DN VALID WINDOW
.ends taivar_race
