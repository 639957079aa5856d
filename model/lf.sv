`timescale 1ns / 1fs

module lf import tenvara_model_pkg::*; (
    input  real  vdd,
    input  real  vss,
    input  real  cp,
    output real  vctrl,
    input  logic vc_sel1,
    input  logic vc_sel0
);

    // cp is the pump current in amperes. The state is exact for a current held between events, so it is
    // advanced before every change.
    localparam real STEP_NS = 0.5;

    real r;
    real c1;
    real c2;
    real tap_low;
    real tap_mid;
    real tap_high;
    real preset_tau;

    real        mean = 0.0;
    real        difference = 0.0;
    real        current = 0.0;
    logic [1:0] select = 2'b00;
    realtime    last = 0.0;

    initial begin
        r = value("lf_r_ohm");
        c1 = value("lf_c1_pf") * 1.0e-12;
        c2 = value("lf_c2_pf") * 1.0e-12;
        tap_low = value("lf_tap_35");
        tap_mid = value("lf_tap_50");
        tap_high = value("lf_tap_65");
        preset_tau = value("lf_preset_ns") * 1.0e-9;
        vctrl = 0.0;
    end

    always @(vdd, vss)
        check_supply("lf", vdd, vss);

    function automatic real tap(input logic [1:0] code);
        case (code)
            2'b01: return tap_mid * (vdd - vss);
            2'b10: return tap_low * (vdd - vss);
            default: return tap_high * (vdd - vss);
        endcase
    endfunction

    // charge over C1 + C2, and v(cp) - v(C1)
    task automatic advance();
        real dt, total, settled;
        dt = ($realtime - last) * 1.0e-9;
        last = $realtime;
        total = c1 + c2;
        if (dt > 0.0) begin
            if (select == 2'b00) begin
                mean = mean + current * dt / total;
                settled = current * r * c1 / total;
                difference = settled + (difference - settled) * $exp(-dt / (r * c1 * c2 / total));
            end else if (!$isunknown(select)) begin
                // the pass gate shorts R while a tap is selected
                settled = tap(select) + current * preset_tau / total;
                mean = settled + (mean - settled) * $exp(-dt / preset_tau);
                difference = difference * $exp(-dt / preset_tau);
            end
        end
        vctrl = mean + difference * c1 / total;
    endtask

    always @(cp, vc_sel1, vc_sel0) begin
        advance();
        current = cp;
        select = {vc_sel1, vc_sel0};
        if ($isunknown(select))
            violation("lf: vc_sel unknown");
    end

    // the pump's current devices need their output inside the tuning window while they drive it
    always @(cp)
        if (cp != 0.0 && select == 2'b00 && (vctrl < 0.3 * (vdd - vss) || vctrl > 0.7 * (vdd - vss)))
            violation($sformatf("lf: vctrl %.3f V outside the tuning window with the pump on", vctrl));

    initial
        forever begin
            #(STEP_NS);
            advance();
        end

endmodule
