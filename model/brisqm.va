//------------------------------------------------------------------------------
// brisqm.va                 continuous-time macro model of brisqm
//------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module brisqm_va(xp, xn, yp, yn, vo, vref);
    inout xp, xn, yp, yn, vo, vref;
    electrical xp, xn, yp, yn, vo, vref;
    electrical vs, vr;                                  // output section: value, rate over wn

    // ---- parameters, one set per corner (scripts/model.tcl)
    parameter real k    = 4.0   from (-inf:inf);        // gain, 1/V
    parameter real ox   = 0.0   from (-inf:inf);        // input offset of X, V
    parameter real oy   = 0.0   from (-inf:inf);        // input offset of Y, V
    parameter real c3   = 0.0   from (-inf:inf);        // cubic term, 1/V^2
    parameter real vos  = 0.0   from (-inf:inf);        // output offset, V
    parameter real fn   = 8e6   from (0:inf);           // output section's natural frequency, Hz
    parameter real q    = 0.55  from (0:inf);           // output section's quality factor
    parameter real tz   = 0.0   from (-inf:inf);        // output section's zero, s (> 0: right half plane)
    parameter real rout = 1.0   from (0:inf);           // output resistance, ohm
    parameter real rin  = 0.0   from [0:inf);           // differential input resistance, 0 = none

    real vx, vy, vid, wn;

    analog begin
        vx  = V(xp, xn);
        vy  = V(yp, yn);
        wn  = `M_TWO_PI * fn;

        // ---- transfer
        vid = k * (vx + ox) * (vy + oy)
            + k * c3 * vx * vy * (vx * vx + vy * vy)
            + vos;

        // ---- output section: (1 - s tz) / (1 + s / (q wn) + s^2 / wn^2)
        // V(vs) + dV(vs)/dt / (q wn) + d2V(vs)/dt2 / wn^2 = vid, V(vr) = dV(vs)/dt / wn,
        // and the output V(vs) - tz dV(vs)/dt; no current leaves vs or vr
        I(vs, vref) <+ ddt(V(vs, vref)) / wn - V(vr, vref);
        I(vr, vref) <+ ddt(V(vr, vref)) / wn + V(vs, vref) + V(vr, vref) / q - vid;

        // ---- output resistance to vo
        I(vo, vref) <+ (V(vo, vref) - V(vs, vref) + tz * wn * V(vr, vref)) / rout;

        // ---- input loading (averagers)
        if (rin > 0.0) begin
            I(xp, xn) <+ vx / rin;
            I(yp, yn) <+ vy / rin;
        end
    end
endmodule
