// ------------------------------------------------------------------
// vco.va  phase-integrating oscillator with fitted tuning curves
// ------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module vco_behav(vtune, b0, b1, b2, fmhz, phase);
    input vtune, b0, b1, b2;
    output fmhz, phase;
    electrical vtune, b0, b1, b2, fmhz, phase;
    electrical port;

    // tuning curve per band, f = fc + kv*x + kq*x^2 + kc*x^3 with x = vtune - vfit
    parameter real fc0 = 4.260e9;  parameter real kv0 = 250e6;  parameter real kq0 = 0;  parameter real kc0 = 0;
    parameter real fc1 = 4.185e9;  parameter real kv1 = 250e6;  parameter real kq1 = 0;  parameter real kc1 = 0;
    parameter real fc2 = 4.110e9;  parameter real kv2 = 250e6;  parameter real kq2 = 0;  parameter real kc2 = 0;
    parameter real fc3 = 4.035e9;  parameter real kv3 = 250e6;  parameter real kq3 = 0;  parameter real kc3 = 0;
    parameter real fc4 = 3.960e9;  parameter real kv4 = 250e6;  parameter real kq4 = 0;  parameter real kc4 = 0;
    parameter real fc5 = 3.885e9;  parameter real kv5 = 250e6;  parameter real kq5 = 0;  parameter real kc5 = 0;
    parameter real fc6 = 3.810e9;  parameter real kv6 = 250e6;  parameter real kq6 = 0;  parameter real kc6 = 0;
    parameter real fc7 = 3.735e9;  parameter real kv7 = 250e6;  parameter real kq7 = 0;  parameter real kc7 = 0;

    // fit window, bit threshold and control-port pole
    parameter real vfit  = 0.6;
    parameter real vlow  = 0.1;
    parameter real vhigh = 1.1;
    parameter real vth   = 0.5;
    parameter real fport = 1e12 from (0:inf);

    real code, x, xc, fc, kv, kq, kc, freq, slope;

    analog begin
        // The varactor sees Vtune through its bias resistors and coupling
        // capacitors. The pole is built from a unit conductance and a
        // capacitor on an internal node, because OpenVAF has no laplace
        // filter. The default fport leaves it far out of band, so every
        // deck must set it from the osc bench.
        I(port) <+ V(port) - V(vtune);
        I(port) <+ ddt(V(port))/(`M_TWO_PI*fport);

        code = 0;
        if (V(b0) > vth) code = code + 1;
        if (V(b1) > vth) code = code + 2;
        if (V(b2) > vth) code = code + 4;

        // band select
        if      (code < 0.5) begin fc = fc0; kv = kv0; kq = kq0; kc = kc0; end
        else if (code < 1.5) begin fc = fc1; kv = kv1; kq = kq1; kc = kc1; end
        else if (code < 2.5) begin fc = fc2; kv = kv2; kq = kq2; kc = kc2; end
        else if (code < 3.5) begin fc = fc3; kv = kv3; kq = kq3; kc = kc3; end
        else if (code < 4.5) begin fc = fc4; kv = kv4; kq = kq4; kc = kc4; end
        else if (code < 5.5) begin fc = fc5; kv = kv5; kq = kq5; kc = kc5; end
        else if (code < 6.5) begin fc = fc6; kv = kv6; kq = kq6; kc = kc6; end
        else                 begin fc = fc7; kv = kv7; kq = kq7; kc = kc7; end

        // Outside the fit window the curve continues along its end slope, so a cubic
        // term cannot fold the frequency back while the loop is slewing.
        x = V(port) - vfit;
        xc = min(max(x, vlow - vfit), vhigh - vfit);
        slope = kv + 2*kq*xc + 3*kc*xc*xc;
        freq = fc + kv*xc + kq*xc*xc + kc*xc*xc*xc + slope*(x - xc);

        // The phase is kept in cycles and never wrapped, because idtmod is not
        // available. A double holds it to about 2e-10 cycles at 1e6 cycles. The 1e-9
        // scale keeps the branch current near unity.
        I(phase) <+ ddt(1e-9*V(phase)) - 1e-9*freq;

        // frequency in MHz for the divided oscillator of osc_fb.cir
        V(fmhz) <+ 1e-6*freq;
    end
endmodule
