`timescale 1ns / 1fs

module pwcl_core import tenvara_model_pkg::*; (
    input  real  vdd,
    input  real  vss,
    input  logic in,
    output logic out,
    input  logic fb,
    input  logic ref50,
    input  logic en,
    input  logic pre,
    input  real  ib_cs,
    input  real  ib_cp,
    input  real  ib_amp,
    output real  v1,
    output real  v2
);

    // inverting, and held at 50 % duty once released, as if the duty loop had settled
    real delay_ns;
    real gain_v;

    realtime rise = -1.0;
    realtime fall = -1.0;
    realtime period = 0.0;
    realtime load_rise = -1.0;
    realtime load_period = 0.0;
    real     load_duty = 0.5;
    logic    running;

    // split reach, ib_cs times the input period, held near 40 fC by the reach code. An excursion beyond the
    // tolerance is reported once, when it begins, so that a wrong code does not report every cycle.
    localparam real REACH_CHARGE_FC = 40.0;
    localparam real REACH_TOLERANCE = 0.15;
    real reach_charge_fc;
    real reach_charge_min_fc = 0.0;
    real reach_charge_max_fc = 0.0;
    int  reach_cycles = 0;
    bit  reach_off = 1'b0;

    assign running = en === 1'b1 && pre === 1'b0 && ib_cs > 0.0 && ib_cp > 0.0 && ib_amp > 0.0;

    initial begin
        delay_ns = value("pwcl_delay_ps") * 1.0e-3;
        gain_v = value("pwcl_gain_v");
        out = 1'b1;
        v1 = 0.0;
        v2 = 0.0;
    end

    always @(vdd, vss)
        check_supply("pwcl_core", vdd, vss);

    // input duty
    always @(posedge in) begin
        if (rise >= 0.0) begin
            period = $realtime - rise;
            if (running && fall > rise && ((fall - rise) / period < 0.4 || (fall - rise) / period > 0.6))
                violation($sformatf("pwcl_core: input duty %.1f %% outside 40 to 60 %%",
                                    100.0 * (fall - rise) / period));
        end
        rise = $realtime;

        // reach charge
        if (running && period > 0.0) begin
            reach_charge_fc = ib_cs * period * 1.0e6;
            if (reach_cycles == 0 || reach_charge_fc < reach_charge_min_fc)
                reach_charge_min_fc = reach_charge_fc;
            if (reach_cycles == 0 || reach_charge_fc > reach_charge_max_fc)
                reach_charge_max_fc = reach_charge_fc;
            reach_cycles++;
            if (reach_charge_fc < (1.0 - REACH_TOLERANCE) * REACH_CHARGE_FC ||
                reach_charge_fc > (1.0 + REACH_TOLERANCE) * REACH_CHARGE_FC) begin
                if (!reach_off)
                    violation($sformatf("pwcl_core: ib_cs %.2f uA x %.4f ns = %.1f fC, outside %.0f fC +-%.0f %%",
                                        ib_cs * 1.0e6, period, reach_charge_fc, REACH_CHARGE_FC,
                                        100.0 * REACH_TOLERANCE));
                reach_off = 1'b1;
            end else begin
                reach_off = 1'b0;
            end
        end else begin
            reach_off = 1'b0;
        end

        out <= #(delay_ns) 1'b0;
        if (running && period > 0.0)
            out <= #(delay_ns + period / 2.0) 1'b1;
    end

    always @(negedge in) begin
        fall = $realtime;
        if (!running || period == 0.0)
            out <= #(delay_ns) 1'b1;
    end

    // v1 and v2 from the duty at the load
    always @(posedge fb) begin
        if (load_rise >= 0.0)
            load_period = $realtime - load_rise;
        load_rise = $realtime;
    end

    always @(negedge fb)
        if (load_period > 0.0)
            load_duty = ($realtime - load_rise) / load_period;

    always @(running, load_duty, vdd, vss) begin
        v2 = running ? 0.5 * (vdd - vss) : 0.0;
        v1 = running ? v2 - gain_v * (load_duty - 0.5) : 0.0;
    end

endmodule
