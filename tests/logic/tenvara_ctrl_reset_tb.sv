`timescale 1ns / 1ps

module tenvara_ctrl_reset_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       fdiv;
    logic       load_div2;
    logic       pwcl_hi;
    logic       pwcl_lo;
    logic [2:0] addr = 3'd0;
    logic [7:0] wdata;
    logic       we = 1'b0;
    logic [7:0] rdata;
    logic       bias_en;
    logic       pwcl_en;
    logic       cp_en;
    logic [1:0] vc_sel;
    logic [4:0] band;
    logic [5:0] icp;
    logic [4:0] n;
    logic [3:0] reach;
    logic       lock;

    tenvara_ctrl dut (.*);

    always #8 ref_clk = ~ref_clk;

    // every output bit in one vector, so that each unknown bit counts once
    wire [32:0] outputs = {rdata, bias_en, pwcl_en, cp_en, vc_sel, band, icp, n, reach, lock};
    logic [32:0] unknown = '0;

    task automatic sample();
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index]))
                unknown[index] = 1'b1;
    endtask

    // clocks and monitor inputs stay unknown; the register port is held idle
    initial begin
        #1 rst_n = 1'b0;
        repeat (4) @(negedge ref_clk);
        sample();
        rst_n = 1'b1;
        repeat (8) @(negedge ref_clk);
        sample();
        $display("x_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
