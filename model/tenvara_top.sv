`timescale 1ns / 1fs

module tenvara_top (
    input  real        vdd,
    input  real        vss,
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       clk_out,
    output logic       lock
);

    logic       fdiv;
    logic       load_div2;
    logic       pwcl_hi;
    logic       pwcl_lo;
    logic       bias_en;
    logic       pwcl_en;
    logic       cp_en;
    logic [1:0] vc_sel;
    logic [4:0] band;
    logic [5:0] icp;
    logic [4:0] n;
    logic [3:0] reach;

    tenvara_ctrl ctrl (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .fdiv(fdiv),
        .load_div2(load_div2),
        .pwcl_hi(pwcl_hi),
        .pwcl_lo(pwcl_lo),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .bias_en(bias_en),
        .pwcl_en(pwcl_en),
        .cp_en(cp_en),
        .vc_sel(vc_sel),
        .band(band),
        .icp(icp),
        .n(n),
        .reach(reach),
        .lock(lock)
    );

    tenvara_analog analog (
        .vdd(vdd),
        .vss(vss),
        .ref_clk(ref_clk),
        .clk_out(clk_out),
        .fdiv(fdiv),
        .load_div2(load_div2),
        .n4(n[4]),
        .n3(n[3]),
        .n2(n[2]),
        .n1(n[1]),
        .n0(n[0]),
        .band4(band[4]),
        .band3(band[3]),
        .band2(band[2]),
        .band1(band[1]),
        .band0(band[0]),
        .icp5(icp[5]),
        .icp4(icp[4]),
        .icp3(icp[3]),
        .icp2(icp[2]),
        .icp1(icp[1]),
        .icp0(icp[0]),
        .cp_en(cp_en),
        .vc_sel1(vc_sel[1]),
        .vc_sel0(vc_sel[0]),
        .pwcl_en(pwcl_en),
        .bias_en(bias_en),
        .reach3(reach[3]),
        .reach2(reach[2]),
        .reach1(reach[1]),
        .reach0(reach[0]),
        .pwcl_hi(pwcl_hi),
        .pwcl_lo(pwcl_lo)
    );

endmodule
