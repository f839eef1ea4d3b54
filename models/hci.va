`include "constants.vams"
`include "disciplines.vams"

// Hot-electron injection of a pFET, after the synapse-transistor model the
// specification names: Iinj = alpha*Is*exp(-beta/(Vg-Vd+delta)^2 + lambda*(Vs-Vd)).
// Is is sensed by a 1 ohm resistor between the rail (sr) and the FET source (s),
// because OpenVAF leaves a port pair with V(br) <+ 0 open.
// Injected electrons leave the gate, so the current flows from g to d.
module hci(sr, s, g, d);
    inout sr, s, g, d;
    electrical sr, s, g, d;
    branch (sr, s) sense;

    parameter real alpha  = 1.30e-5 from [0:inf);
    parameter real beta   = 155.75  from (0:inf);
    parameter real delta  = 0.702;
    parameter real lambda = 1.0;
    parameter real xmin   = 0.05    from (0:inf);  // clamp of Vg-Vd+delta near zero
    parameter real imin   = 1e-15   from (0:inf);  // smooth floor of Is
    parameter real rsense = 1.0     from (0:inf);

    real is, x, xc, isc, arg;

    analog begin
        is = V(sense) / rsense;
        I(sense) <+ is;

        // smooth clamps: positive source current, argument kept above xmin
        isc = 0.5 * (is + sqrt(is * is + imin * imin));
        x = V(g) - V(d) + delta;
        xc = xmin + 0.5 * ((x - xmin) + sqrt((x - xmin) * (x - xmin) + 1e-6));
        arg = -beta / (xc * xc) + lambda * (V(s) - V(d));
        if (arg > 40.0)
            arg = 40.0;

        I(g, d) <+ alpha * isc * exp(arg);
    end
endmodule
