// ------------------------------------------------------------------
// loop_standin.sv  Behavioural oscillator, divider, pump and filter
// ------------------------------------------------------------------
`timescale 1ns/1fs

// The model's equations in steps of T_REF/32: the drawn third-order filter,
// each pump pulse applied as a charge on C2, the bleed as a steady current,
// and the oscillator's control port either as RL and CL loading Vtune or,
// without CL, as a buffered first-order pole. Kv, the port and the filter
// are taken from plusargs when given (+kv, +port, +r1, +c1, +c2, +r3, +c3,
// +rl, +cl), so the loop can match the one the calibration table was made
// for.

module loop_standin #(
    parameter real KV_HZ_PER_V = 248.2e6,
    parameter real PORT_HZ     = 15.0e6
) (
    input  logic       ref_clk,
    input  logic [3:0] p,
    input  logic [2:0] band,
    input  logic [4:0] trim,
    input  logic       force_vmid,
    input  logic       cp_en,
    input  logic       bleed,
    input  logic       vco_en,
    input  logic       pfd_rstn,
    output logic       fb,
    output logic       sign
);

    // ---------------------------------------------------------------
    // Loop constants
    // ---------------------------------------------------------------
    localparam real T_REF     = 6.666667;
    localparam real STEP_NS   = T_REF / 32.0;
    localparam real IU        = 5.0e-6;
    localparam real VMID      = 0.6;
    localparam real BAND_BASE = 3.72e9;
    localparam real BAND_STEP = 85.0e6;
    localparam real BLEED     = 0.1;
    localparam real FB_HIGH   = 2.0;

    // ---------------------------------------------------------------
    // Controls for the testbench
    // ---------------------------------------------------------------
    real kv         = KV_HZ_PER_V;
    real port_hz    = PORT_HZ;
    real r1         = 3.9e3;
    real c1         = 220.0e-12;
    real c2         = 10.5e-12;
    real r3         = 4.5e3;
    real c3         = 5.0e-12;
    real rl         = 0.0;
    real cl         = 0.0;
    real kv_scale   = 1.0;
    real gain_scale = 1.0;
    real offset_hz  = 0.0;
    real fixed_hz   = 0.0;
    bit  broken     = 1'b0;
    int  drop_edges = 0;

    initial begin
        real value;
        if ($value$plusargs("kv=%f", value))
            kv = value;
        if ($value$plusargs("port=%f", value))
            port_hz = value;
        if ($value$plusargs("r1=%f", value)) r1 = value;
        if ($value$plusargs("c1=%f", value)) c1 = value;
        if ($value$plusargs("c2=%f", value)) c2 = value;
        if ($value$plusargs("r3=%f", value)) r3 = value;
        if ($value$plusargs("c3=%f", value)) c3 = value;
        if ($value$plusargs("rl=%f", value)) rl = value;
        if ($value$plusargs("cl=%f", value)) cl = value;
    end

    // ---------------------------------------------------------------
    // Oscillator, divider and filter
    // ---------------------------------------------------------------
    real vc1 = VMID, vin = VMID, vt = VMID, vport = VMID;
    real phase       = 0.0;
    real target      = 26.0;
    real edge_target = 0.0;

    function automatic real icp();
        return gain_scale * IU * real'(16 + trim[3:0]) * real'(1 + trim[4]);
    endfunction

    function automatic real vco_hz();
        if (fixed_hz > 0.0)
            return fixed_hz;
        return BAND_BASE + BAND_STEP * real'(7 - band) + kv * kv_scale * (vport - VMID)
             + offset_hz;
    endfunction

    // The step is taken from $realtime, because STEP_NS is rounded to the
    // time precision and the error would move the oscillator by 1.6 ppm.
    // FB rises one step after the crossing it marks, which stands for the
    // divider's delay.
    initial begin
        real f, dvc1, dvin, dvt, dt, last;
        fb   = 1'b0;
        last = 0.0;
        forever begin
            #(STEP_NS);
            dt = ($realtime - last) * 1.0e-9;
            last = $realtime;
            if (cl > 0.0)
                vport = vport + (vt - vport) / (rl * cl) * dt;
            else
                vport = vport + (vt - vport) * 6.2831853 * port_hz * dt;
            if (force_vmid) begin
                vc1   = VMID;
                vin   = VMID;
                vt    = VMID;
                vport = VMID;
            end else begin
                dvc1 = (vin - vc1) / (r1 * c1);
                dvin = ((vc1 - vin) / r1 + (vt - vin) / r3) / c2;
                if (bleed && cp_en && !broken)
                    dvin = dvin - BLEED * icp() / c2;
                dvt  = (vin - vt) / (r3 * c3);
                if (cl > 0.0)
                    dvt = dvt - (vt - vport) / (rl * c3);
                vc1  = vc1 + dvc1 * dt;
                vin  = vin + dvin * dt;
                vt   = vt + dvt * dt;
            end
            if (vco_en) begin
                f = vco_hz();
                // a dropped edge still advances the divider's count
                if (phase + f * dt >= target) begin
                    if (drop_edges > 0) begin
                        drop_edges--;
                        edge_target = target;
                        target = target + 16.0 + real'(p);
                    end else begin
                        fb <= #((target - phase) / f * 1.0e9) 1'b1;
                    end
                end
                phase = phase + f * dt;
            end
        end
    end

    // P is registered on the rising edge, before the modulator moves it, as
    // in the transistor chain. A word set just after FB edge k therefore
    // sets the cycle from edge k+1 to edge k+2.
    always @(posedge fb) begin
        edge_target = target;
        target = target + 16.0 + real'(p);
        #(FB_HIGH);
        fb = 1'b0;
    end

    // ---------------------------------------------------------------
    // Phase detector and pump
    // ---------------------------------------------------------------
    bit  up_pending   = 1'b0;
    bit  down_pending = 1'b0;
    real up_time, down_time;

    task automatic pump(input real width_ns);
        if (cp_en && !broken)
            vin = vin + icp() * width_ns * 1.0e-9 / c2;
    endtask

    initial sign = 1'b0;

    // sign samples the DN state on the REF rising edge, as in the pfd
    always @(posedge ref_clk) begin
        sign <= #0.05 (pfd_rstn && down_pending);
        if (!pfd_rstn) begin
            up_pending   = 1'b0;
            down_pending = 1'b0;
        end else if (down_pending) begin
            pump(down_time - $realtime);
            down_pending = 1'b0;
        end else begin
            up_pending = 1'b1;
            up_time    = $realtime;
        end
    end

    always @(posedge fb) begin
        if (!pfd_rstn) begin
            up_pending   = 1'b0;
            down_pending = 1'b0;
        end else if (up_pending) begin
            pump($realtime - up_time);
            up_pending = 1'b0;
        end else if (!down_pending) begin
            down_pending = 1'b1;
            down_time    = $realtime;
        end
    end

endmodule
