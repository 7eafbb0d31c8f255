# Block ports and shared conventions

Every block is one subcircuit in `spice/<name>.spice`. The macro's parents are `taivar_sensor` (both ramps, both comparators and the reference capacitor, the part that is drawn in common centroid) and `taivar` (everything). The sequencer is `taivar_sequencer`, whose body is either the RTL through d_cosim (`benches/sequencer_cosim.spice`) or its gate netlist of kit cells (`build/rtl/sequencer_gates.spice`).

## Shared conventions

- Supplies are `VDD` and `VSS` for the core (1.08 to 1.32 V) and `VDDH` for the driver (2.97 to 3.63 V).
- `PD` is high in power-down and `PDB` is its complement. Both come from the macro input through kit gates.
- Bias is distributed as two gate voltages. A `sg13_lv_pmos` of w=2u l=4u with its source at VDD and its gate at `VBP` carries one unit of 0.5 uA. A `sg13_lv_nmos` of w=1u l=4u with its source at VSS and its gate at `VBN` sinks one unit. In power-down the bias pulls `VBP` to VDD and `VBN` to VSS. Every block also cuts its own current paths with a short-channel switch.
- Every transistor has `as`, `ad`, `ps` and `pd` (0.34 um of diffusion beside a single finger), and every net that leaves a device has an estimated wire load, a `cparasitic` of 1 fF for a local net and 5 fF for a net that crosses the macro. The sensor core's blocks (`taivar_ramp`, `taivar_comparator`, `taivar_refcap`) lost theirs when the core was drawn, and the loop's benches still hold their schematic, so those nets carry no wiring there.
- Logic levels are core levels unless the port says HV.

## Signals of one period

| Signal | Source | High |
|---|---|---|
| `CLK` | macro input, gated by PD | first half of the period (sensor) |
| `RAMP_RESET` | `taivar_race` | from CLK fall to 44 to 72 ns after CLK rise over the corners, and in power-down |
| `UP` | `taivar_race` | from the reference comparator's edge to a short reset delay after the later edge, or to CLK fall |
| `DN` | `taivar_race` | from the sense comparator's edge to a short reset delay after the later edge, or to CLK fall |
| `VALID` | `taivar_race` | both comparators fired before CLK fall; held from CLK fall to the next ramp release |
| `WINDOW` | `taivar_race` | the two edges were closer than the window (1.5 to 3 ns); held like VALID |
| `INTEGRATOR_RESET` | `taivar_sequencer` | the integrator is held at the common mode, through the bias wait after PD release or a power-on reset |
| `PWM` | `taivar_pwm` | DRIVE is to be high, core level |

A sense capacitance above its target makes the sense ramp late, so `UP` is the longer pulse. `UP` raises the control voltage, which raises the duty cycle, which pulls the membrane towards the bias electrode and lowers the sense capacitance.

## Ports

| Block | Ports in order |
|---|---|
| `taivar_bias` | VDD VSS PD PDB VBP VBN |
| `taivar_ramp` | VDD VSS VBP RESET OUT |
| `taivar_refcap` | VDD VSS TOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 |
| `taivar_comparator` | VDD VSS VBP VBN PD PDB INP INN OUT |
| `taivar_race` | VDD VSS VBN PD CLK SENSE_FIRED REFERENCE_FIRED RAMP_RESET UP DN VALID WINDOW |
| `taivar_sensor` | VDD VSS VBP VBN PD PDB RAMP_RESET VTH VTUNE SENSE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE_FIRED REFERENCE_FIRED |
| `taivar_common` | VDD VSS VBP VBN PD PDB VTH COMMON |
| `taivar_chargepump` | VDD VSS VBP VBN PD PDB UP DN COMMON INTEGRAL PROPORTIONAL |
| `taivar_ota` | VDD VSS VBP VBN PD PDB INP INN OUT |
| `taivar_integrator` | VDD VSS VBP VBN PD PDB RESET COMMON INPUT OUT |
| `taivar_lowpass` | VSS IN OUT |
| `taivar_pwm` | VDD VSS VBP VBN PD PDB CLK RAMP_RESET COMMON CONTROL HOLD PWM |
| `taivar_levelshift` | VDD VSS VDDH IN PD OUT OUTB |
| `taivar_driver` | VDDH VSS IN INB DRIVE |
| `taivar_poweron` | VDD VSS RESET |
| `taivar_sequencer` | VDD VSS CLK PD VALID WINDOW INTEGRATOR_RESET LOCK |
| `taivar` | VDD VSS VDDH CLK PD VTH VTUNE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE DRIVE LOCK |

`COMMON` is the loop's common-mode node, buffered from VTH so that the VTH pin carries no DC current. `INPUT` of the integrator is its virtual ground, where the charge pump's `INTEGRAL` output lands. `RESET` of the power-on reset is high while VDD ramps up and for a few microseconds after, and resets the sequencer together with PD. `HOLD` is the proportional node, the bottom plate side of the hold capacitor that the pump's `PROPORTIONAL` output charges.

The varactor bench model is the Verilog-A module `varactor` in `models/varactor.va`, with terminals `drive sense gnd`. It is compiled by OpenVAF into `build/models/varactor.osdi` and instantiated as `nvar DRIVE SENSE 0 varactor_model` with a `.model varactor_model varactor` card.
