//------------------------------------------------------------------------------
// brisqm.va                 continuous-time macro model of brisqm
//------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module brisqm_va(xp, xn, yp, yn, vo, vref);
    inout xp, xn, yp, yn, vo, vref;
    electrical xp, xn, yp, yn, vo, vref;
    electrical vp;                                      // output pole node

    // ---- parameters, one set per corner (scripts/model.tcl)
    parameter real k    = 4.0   from (-inf:inf);        // gain, 1/V
    parameter real ox   = 0.0   from (-inf:inf);        // input offset of X, V
    parameter real oy   = 0.0   from (-inf:inf);        // input offset of Y, V
    parameter real c3   = 0.0   from (-inf:inf);        // cubic term, 1/V^2
    parameter real vos  = 0.0   from (-inf:inf);        // output offset, V
    parameter real fp   = 6e6   from (0:inf);           // output pole, Hz
    parameter real rout = 1.0   from (0:inf);           // output resistance, ohm
    parameter real rin  = 0.0   from [0:inf);           // differential input resistance, 0 = none

    real vx, vy, vid, tau;

    analog begin
        vx  = V(xp, xn);
        vy  = V(yp, yn);
        tau = 1.0 / (`M_TWO_PI * fp);

        // ---- transfer
        vid = k * (vx + ox) * (vy + oy)
            + k * c3 * vx * vy * (vx * vx + vy * vy)
            + vos;

        // ---- output pole: V(vp) + tau dV(vp)/dt = vid, no current leaves vp
        I(vp, vref) <+ V(vp, vref) - vid;
        I(vp, vref) <+ tau * ddt(V(vp, vref));

        // ---- output resistance to vo
        I(vo, vref) <+ (V(vo, vref) - V(vp, vref)) / rout;

        // ---- input loading (averagers)
        if (rin > 0.0) begin
            I(xp, xn) <+ vx / rin;
            I(yp, yn) <+ vy / rin;
        end
    end
endmodule
