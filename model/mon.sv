`timescale 1ns / 1fs

module mon import tenvara_model_pkg::*; (
    input  real  vdd,
    input  real  vss,
    input  logic clk,
    input  real  v1,
    input  real  v2,
    output logic hi,
    output logic lo
);

    real threshold;

    initial begin
        threshold = value("mon_threshold_mv") * 1.0e-3;
        hi = 1'b0;
        lo = 1'b0;
    end

    always @(vdd, vss)
        check_supply("mon", vdd, vss);

    always @(posedge clk) begin
        hi <= v1 - v2 > threshold;
        lo <= v1 - v2 < -threshold;
    end

endmodule
