`timescale 1ns / 1fs

module tenvara_lock_tb import tenvara_model_pkg::*; ;

    localparam real REF_PERIOD = 16.0;
    localparam int LOCK_LIMIT = 3750;
    localparam int HOLD_CYCLES = 1024;
    localparam real PHASE_LIMIT = 0.01 * REF_PERIOD;

    localparam logic [2:0] ADDR_NDIV = 3'd1;
    localparam logic [2:0] ADDR_BAND = 3'd2;
    localparam logic [2:0] ADDR_ICP = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam logic [2:0] ADDR_KCOUNT = 3'd6;

    // product pins
    real        vdd = 0.0;
    real        vss = 0.0;
    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] addr = 3'd0;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    logic [7:0] rdata;
    logic       clk_out;
    logic       lock;

    tenvara_top dut (.*);

    // probe for the printout
    function automatic real vctrl_probe();
        return dut.analog.vctrl;
    endfunction

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // phase error of every fdiv edge to the nearest ref_clk edge. fdiv is not a product pin, so it is read
    // through a probe, as vctrl is for the printout.
    realtime last_ref = 0.0;
    realtime last_wide = 0.0;
    real     phase_error = 0.0;
    int      wide_edges = 0;

    always @(posedge ref_clk) last_ref = $realtime;

    always @(posedge dut.fdiv) begin
        phase_error = $realtime - last_ref;
        if (phase_error > REF_PERIOD / 2)
            phase_error = phase_error - REF_PERIOD;
        if (phase_error > PHASE_LIMIT || phase_error < -PHASE_LIMIT) begin
            last_wide = $realtime;
            wide_edges++;
        end
    end

    // clk_out edges while the flag is held
    bit      counting = 1'b0;
    int      clk_edges = 0;
    realtime first_clk = 0.0;
    realtime last_clk = 0.0;

    always @(posedge clk_out) begin
        if (counting) begin
            if (clk_edges == 0)
                first_clk = $realtime;
            last_clk = $realtime;
            clk_edges++;
        end
    end

    `include "reg_bus.svh"

    initial begin
        int      n_lock;
        int      cycles;
        real     ratio;
        logic [7:0] status, band, icp, kcount;
        realtime released_at, flagged_at, locked_at;

        vdd = value("vdd");
        rst_n = 1'b0;
        if (!$value$plusargs("ndiv=%d", n_lock))
            $fatal(1, "no divider ratio, give +ndiv=N");
        if (n_lock < 8 || n_lock > 16)
            $fatal(1, "ndiv %0d outside 8 to 16", n_lock);

        // cold start
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        released_at = $realtime;

        // the register port comes out of reset after the synchroniser
        if (n_lock != 16) begin
            repeat (4) @(negedge ref_clk);
            reg_write(ADDR_NDIV, 8'(n_lock));
        end

        // lock flag within the count limit
        cycles = 0;
        while (lock !== 1'b1 && cycles < LOCK_LIMIT) begin
            @(posedge ref_clk);
            cycles++;
            if (cycles % 64 == 0) begin
                reg_read(ADDR_STATUS, status);
                cycles += 2;
                if (status[4] === 1'b1) begin
                    reg_read(ADDR_BAND, band);
                    reg_read(ADDR_ICP, icp);
                    reg_read(ADDR_KCOUNT, kcount);
                    $display("cal_fail = 1");
                    $display("band %0d icp %0d kcount %0d", band, icp, kcount);
                    $fatal(1, "calibration failed (cal_fail) at N = %0d, no lock", n_lock);
                end
            end
        end
        if (lock !== 1'b1) begin
            reg_read(ADDR_BAND, band);
            reg_read(ADDR_ICP, icp);
            $fatal(1, "no lock within %0d reference cycles at N = %0d (band %0d, icp %0d, vctrl %.3f V)",
                   LOCK_LIMIT, n_lock, band, icp, vctrl_probe());
        end
        flagged_at = $realtime;

        // flag and phase error held to the end
        counting = 1'b1;
        repeat (HOLD_CYCLES) begin
            @(posedge ref_clk);
            if (lock !== 1'b1)
                $fatal(1, "lock dropped %.2f us after the flag at N = %0d", ($realtime - flagged_at) / 1.0e3, n_lock);
        end
        counting = 1'b0;
        if ($realtime - last_wide < 64 * REF_PERIOD)
            $fatal(1, "phase error %.1f ps still outside %.0f ps at the end of the run at N = %0d",
                   1.0e3 * phase_error, 1.0e3 * PHASE_LIMIT, n_lock);
        reg_read(ADDR_STATUS, status);
        if (status[2] !== 1'b1)
            $fatal(1, "pwcl_ok low in lock at N = %0d (status %b)", n_lock, status);

        // the divider pins are inside the product, so N is read from clk_out against ref_clk
        if (clk_edges < 2)
            $fatal(1, "no clk_out at N = %0d", n_lock);
        ratio = REF_PERIOD * (clk_edges - 1) / (last_clk - first_clk);
        if (ratio < 0.999 * n_lock || ratio > 1.001 * n_lock)
            $fatal(1, "clk_out at %.4f times ref_clk in lock, expected %0d", ratio, n_lock);
        if (violations != 0)
            $fatal(1, "%0d model assertions failed at N = %0d", violations, n_lock);

        reg_read(ADDR_BAND, band);
        reg_read(ADDR_ICP, icp);
        reg_read(ADDR_KCOUNT, kcount);

        locked_at = flagged_at > last_wide ? flagged_at : last_wide;
        $display("n = %0d", n_lock);
        $display("band = %0d", band);
        $display("icp = %0d", icp);
        $display("kcount = %0d", kcount);
        $display("vctrl_v = %.4f", vctrl_probe());
        $display("phase_error_ps = %.1f", 1.0e3 * phase_error);
        $display("flag_us = %.3f", (flagged_at - released_at) / 1.0e3);
        $display("phase_us = %.3f", (last_wide - released_at) / 1.0e3);
        $display("lock_us = %.3f", (locked_at - released_at) / 1.0e3);
        $display("reach_charge_min_fc = %.2f", dut.analog.xpwcl.reach_charge_min_fc);
        $display("reach_charge_max_fc = %.2f", dut.analog.xpwcl.reach_charge_max_fc);
        $finish;
    end

endmodule
