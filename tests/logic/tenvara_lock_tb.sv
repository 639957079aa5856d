`timescale 1ns / 1fs

module tenvara_lock_tb import tenvara_model_pkg::*; ;

    localparam real REF_PERIOD = 16.0;
    localparam int LOCK_LIMIT = 3750;
    localparam int HOLD_CYCLES = 1024;
    localparam real PHASE_LIMIT = 0.01 * REF_PERIOD;

    // dut ports
    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       fdiv;
    logic       load_div2;
    logic       pwcl_hi;
    logic       pwcl_lo;
    logic [2:0] addr = 3'd0;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    logic [7:0] rdata;
    logic       bias_en;
    logic       pwcl_en;
    logic       pwcl_pre;
    logic       cp_en;
    logic [1:0] vc_sel;
    logic [4:0] band;
    logic [5:0] icp;
    logic [4:0] n;
    logic       lock;

    real  vdd = 0.0;
    real  vss = 0.0;
    logic clk_out;

    tenvara_ctrl dut (.*);

    tenvara_analog analog (
        .vdd, .vss, .ref_clk, .clk_out, .fdiv,
        .n4(n[4]), .n3(n[3]), .n2(n[2]), .n1(n[1]), .n0(n[0]),
        .band4(band[4]), .band3(band[3]), .band2(band[2]), .band1(band[1]), .band0(band[0]),
        .icp5(icp[5]), .icp4(icp[4]), .icp3(icp[3]), .icp2(icp[2]), .icp1(icp[1]), .icp0(icp[0]),
        .cp_en, .vc_sel1(vc_sel[1]), .vc_sel0(vc_sel[0]), .pwcl_en, .bias_en, .pwcl_hi, .pwcl_lo
    );

    // the load clock comes from div2 inside the analog top
    assign load_div2 = analog.ref50;

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // phase error of every fdiv edge to the nearest ref_clk edge
    realtime last_ref = 0.0;
    realtime last_wide = 0.0;
    real     phase_error = 0.0;
    int      wide_edges = 0;

    always @(posedge ref_clk) last_ref = $realtime;

    always @(posedge fdiv) begin
        phase_error = $realtime - last_ref;
        if (phase_error > REF_PERIOD / 2)
            phase_error = phase_error - REF_PERIOD;
        if (phase_error > PHASE_LIMIT || phase_error < -PHASE_LIMIT) begin
            last_wide = $realtime;
            wide_edges++;
        end
    end

    `include "reg_bus.svh"

    initial begin
        int      n_lock;
        int      cycles;
        logic [7:0] status;
        realtime released_at, flagged_at, locked_at;

        vdd = value("vdd");
        rst_n = 1'b0;
        if (!$value$plusargs("ndiv=%d", n_lock))
            $fatal(1, "no divider ratio, give +ndiv=N");
        if (n_lock < 8 || n_lock > 31)
            $fatal(1, "ndiv %0d outside 8 to 31", n_lock);

        // cold start
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        released_at = $realtime;

        // the register port comes out of reset after the synchroniser
        if (n_lock != 16) begin
            repeat (4) @(negedge ref_clk);
            reg_write(3'd1, 8'(n_lock));
        end

        // lock flag within the count limit
        cycles = 0;
        while (lock !== 1'b1 && cycles < LOCK_LIMIT) begin
            @(posedge ref_clk);
            cycles++;
            if (cycles % 64 == 0) begin
                reg_read(3'd4, status);
                cycles += 2;
                if (status[4] === 1'b1) begin
                    $display("cal_fail = 1");
                    $display("band %0d icp %0d kcount %0d", band, icp, dut.kcount);
                    $fatal(1, "calibration failed (cal_fail) at N = %0d, no lock", n_lock);
                end
            end
        end
        if (lock !== 1'b1)
            $fatal(1, "no lock within %0d reference cycles at N = %0d (band %0d, icp %0d, vctrl %.3f V)",
                   LOCK_LIMIT, n_lock, band, icp, analog.vctrl);
        flagged_at = $realtime;

        // flag and phase error held to the end
        repeat (HOLD_CYCLES) begin
            @(posedge ref_clk);
            if (lock !== 1'b1)
                $fatal(1, "lock dropped %.2f us after the flag at N = %0d", ($realtime - flagged_at) / 1.0e3, n_lock);
        end
        if ($realtime - last_wide < 64 * REF_PERIOD)
            $fatal(1, "phase error %.1f ps still outside %.0f ps at the end of the run at N = %0d",
                   1.0e3 * phase_error, 1.0e3 * PHASE_LIMIT, n_lock);
        reg_read(3'd4, status);
        if (status[2] !== 1'b1)
            $fatal(1, "pwcl_ok low in lock at N = %0d (status %b)", n_lock, status);
        if (n !== 5'(n_lock))
            $fatal(1, "divider pins at %0d in lock, expected %0d", n, n_lock);
        if (violations != 0)
            $fatal(1, "%0d model assertions failed at N = %0d", violations, n_lock);

        locked_at = flagged_at > last_wide ? flagged_at : last_wide;
        $display("n = %0d", n_lock);
        $display("band = %0d", band);
        $display("icp = %0d", icp);
        $display("kcount = %0d", dut.kcount);
        $display("vctrl_v = %.4f", analog.vctrl);
        $display("phase_error_ps = %.1f", 1.0e3 * phase_error);
        $display("flag_us = %.3f", (flagged_at - released_at) / 1.0e3);
        $display("phase_us = %.3f", (last_wide - released_at) / 1.0e3);
        $display("lock_us = %.3f", (locked_at - released_at) / 1.0e3);
        $finish;
    end

endmodule
