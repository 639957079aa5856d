`timescale 1ns / 1fs

module div2 import tenvara_model_pkg::*; (
    input  real  vdd,
    input  real  vss,
    input  logic in,
    output logic out
);

    real delay_ns;

    initial begin
        delay_ns = value("div2_delay_ps") * 1.0e-3;
        out = 1'b0;
    end

    always @(vdd, vss)
        check_supply("div2", vdd, vss);

    always @(posedge in)
        out <= #(delay_ns) !out;

endmodule
