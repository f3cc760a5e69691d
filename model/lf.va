// ------------------------------------------------------------------
// lf.va  third-order passive loop filter with clamp switch
// ------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// The block's force port is named clamp here, because force is a Verilog-A keyword.
// varactor is the oscillator's control voltage: the varactor port hangs on
// vtune as rl in series with cl, as fitted with the oscillator attached.
module lf_behav(in, vtune, varactor, clamp, vmid);
    inout in, vtune, varactor;
    input clamp, vmid;
    electrical in, vtune, varactor, clamp, vmid;
    electrical zero;

    parameter real r   = 3.9e3    from (0:inf);
    parameter real c1  = 220e-12  from (0:inf);
    parameter real c2  = 5.0e-12  from (0:inf);
    parameter real r3  = 3.0e3    from (0:inf);
    parameter real c3  = 2.0e-12  from (0:inf);
    parameter real rl  = 4.0e3    from (0:inf);
    parameter real cl  = 1.6e-12  from (0:inf);
    parameter real rsw = 500      from (0:inf);
    parameter real vth = 0.5;

    real gclamp;

    analog begin
        // main branch and shunt poles
        I(in, zero)  <+ V(in, zero)/r;
        I(zero)      <+ c1*ddt(V(zero));
        I(in)        <+ c2*ddt(V(in));
        I(in, vtune) <+ V(in, vtune)/r3;
        I(vtune)     <+ c3*ddt(V(vtune));

        // varactor port
        I(vtune, varactor) <+ V(vtune, varactor)/rl;
        I(varactor)        <+ cl*ddt(V(varactor));

        // clamp switch to vmid on every capacitor node
        gclamp = 0;
        if (V(clamp) > vth) gclamp = 1/rsw;
        I(in, vmid)    <+ gclamp*V(in, vmid);
        I(zero, vmid)  <+ gclamp*V(zero, vmid);
        I(vtune, vmid) <+ gclamp*V(vtune, vmid);
    end
endmodule
