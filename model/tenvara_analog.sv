`timescale 1ns / 1fs

module tenvara_analog (
    input  real  vdd,
    input  real  vss,
    input  logic ref_clk,
    output logic clk_out,
    output logic fdiv,
    output logic load_div2,
    input  logic n4,
    input  logic n3,
    input  logic n2,
    input  logic n1,
    input  logic n0,
    input  logic band4,
    input  logic band3,
    input  logic band2,
    input  logic band1,
    input  logic band0,
    input  logic icp5,
    input  logic icp4,
    input  logic icp3,
    input  logic icp2,
    input  logic icp1,
    input  logic icp0,
    input  logic cp_en,
    input  logic vc_sel1,
    input  logic vc_sel0,
    input  logic pwcl_en,
    input  logic bias_en,
    input  logic reach3,
    input  logic reach2,
    input  logic reach1,
    input  logic reach0,
    output logic pwcl_hi,
    output logic pwcl_lo
);

    real  i_cp;
    real  i_ring;
    real  i_cs;
    real  i_pcp;
    real  i_amp;
    real  cp_out;
    real  vctrl;
    real  v1;
    real  v2;
    logic up;
    logic dn;
    logic ck_vco;
    logic ctrl_out;
    logic ref50;
    logic pre;

    // bias
    bias xbias (.vdd, .vss, .en(bias_en), .i_cp, .i_ring, .i_cs, .i_pcp, .i_amp, .reach3, .reach2, .reach1, .reach0);

    // frequency loop
    pfd xpfd (.vdd, .vss, .\ref (ref_clk), .fb(fdiv), .up, .dn, .en(cp_en));
    cp xcp (.vdd, .vss, .up, .dn, .en(cp_en), .icp5, .icp4, .icp3, .icp2, .icp1, .icp0, .ib(i_cp), .out(cp_out));
    lf xlf (.vdd, .vss, .cp(cp_out), .vctrl, .vc_sel1, .vc_sel0);
    ring xring (.vdd, .vss, .vctrl, .band4, .band3, .band2, .band1, .band0, .ib(i_ring), .out(ck_vco));
    div xdiv (.vdd, .vss, .in(ck_vco), .n4, .n3, .n2, .n1, .n0, .out(fdiv));

    // duty loop
    assign pre = !pwcl_en;
    pwcl_core xpwcl (.vdd, .vss, .in(ck_vco), .out(ctrl_out), .fb(clk_out), .ref50, .en(bias_en), .pre,
                     .ib_cs(i_cs), .ib_cp(i_pcp), .ib_amp(i_amp), .v1, .v2);
    chain xchain (.vdd, .vss, .in(ctrl_out), .out(clk_out));
    div2 xdiv2 (.vdd, .vss, .in(clk_out), .out(ref50));
    mon xmon (.vdd, .vss, .clk(ref_clk), .v1, .v2, .hi(pwcl_hi), .lo(pwcl_lo));

    // load clock sense, a buffer off ref50 with its route (tt delay of the divide-by-2 testbench)
    localparam real LOAD_BUFFER_NS = 0.15;
    assign #(LOAD_BUFFER_NS) load_div2 = ref50;

endmodule
