`include "constants.vams"
`include "disciplines.vams"

module varactor(drive, sense, gnd);
    inout drive, sense, gnd;
    electrical drive, sense, gnd;
    electrical position, velocity, charge;

    // Displacement is in units of the sense gap, positive away from the sense electrode.
    parameter real c_pad = 90f from [0:inf);             // pad and fixed part of the sense node
    parameter real c_sense = 275f from (0:inf);          // membrane to sense electrode at rest
    parameter real c_drive = 2p from (0:inf);            // bias electrode at rest
    parameter real c_couple = 0 from [0:inf);            // drive to sense
    parameter real gap_ratio = 25 from (1:inf);          // drive gap over sense gap
    parameter real compliance = 0.06165 from (0:inf);    // displacement per V^2 at 27 C, 270 fF at 2.97 V and -40 C
    parameter real f0 = 10k from (0:inf);               // natural frequency at 27 C
    parameter real q = 1 from (0:inf);                  // at 27 C, with the squeeze-film damping held constant
    parameter real stiffness_tc1 = -1.0816e-3;           // 7% softer from -40 to 27 C
    parameter real stiffness_tc2 = 6.243e-7;             // 10% softer from 27 to 125 C
    parameter real charge_fraction = 0.03 from [0:1);    // final offset over drive voltage
    parameter real charge_tau = 2 from (0:inf);          // seconds
    parameter real charge_speedup = 1 from (0:inf);      // benches shorten the charging time constant
    parameter integer start_held = 0 from [0:1];         // 1: a transient starts at rest at start_position
    parameter real start_position = 0 from (-1:inf);     // benches that start at a settled state
    parameter real start_release = 0 from [0:inf);       // seconds the membrane stays there in a transient

    real omega, dtemp, stiffness, y, v_drive, v_sense, v_offset;
    real pull, c_sense_now, c_drive_now;
    (*desc="sense capacitance, pad included", units="F"*) real c_total;
    real scale;

    analog begin
        scale = 1e-6;
        omega = 2 * `M_PI * f0;
        dtemp = $temperature - 300.15;
        stiffness = 1 + stiffness_tc1 * dtemp + stiffness_tc2 * dtemp * dtemp;

        y = V(position, gnd);
        v_drive = V(drive, gnd);
        v_sense = V(sense, gnd);
        v_offset = V(charge, gnd);

        // ELECTRODES
        c_sense_now = c_sense / (1 + y);
        c_drive_now = c_drive / (1 - y / gap_ratio);
        c_total = c_pad + c_sense_now;
        I(sense, gnd) <+ ddt(c_total * v_sense);
        I(drive, gnd) <+ ddt(c_drive_now * v_drive);
        I(drive, sense) <+ c_couple * ddt(V(drive, sense));

        // FORCES
        // Both are normalised to the spring at 27 C, so that a static drive gives
        // y * stiffness = compliance * V^2 / (1 - y / gap_ratio)^2.
        pull = compliance * (v_drive - v_offset) * (v_drive - v_offset)
                / ((1 - y / gap_ratio) * (1 - y / gap_ratio))
              - compliance * gap_ratio * (c_sense / c_drive) * v_sense * v_sense
                / ((1 + y) * (1 + y));

        // MECHANICS
        // The inertial terms stand outside the branch, so the integrator's states carry over when a held
        // start lets go. A held start pins the membrane for the operating point and until start_release,
        // since ngspice takes no .ic on a model's internal node.
        I(position, gnd) <+ scale * ddt(V(position, gnd)) / omega;
        I(velocity, gnd) <+ scale * ddt(V(velocity, gnd)) / omega;
        if (start_held && (analysis("static") || $abstime <= start_release)) begin
            I(position, gnd) <+ scale * (V(position, gnd) - start_position);
            I(velocity, gnd) <+ scale * V(velocity, gnd);
        end else begin
            I(position, gnd) <+ -scale * V(velocity, gnd);
            I(velocity, gnd) <+ scale * (V(velocity, gnd) / q + stiffness * y - pull);
        end

        // DIELECTRIC CHARGING
        // The offset starts from zero at the operating point and builds up during a transient.
        if (analysis("static") || $abstime <= 0)
            I(charge, gnd) <+ scale * V(charge, gnd);
        else
            I(charge, gnd) <+ scale * (charge_tau / charge_speedup * ddt(V(charge, gnd))
                                       + V(charge, gnd) - charge_fraction * v_drive);
    end
endmodule
