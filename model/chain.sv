`timescale 1ns / 1fs

module chain import tenvara_model_pkg::*; (
    input  real  vdd,
    input  real  vss,
    input  logic in,
    output logic out
);

    // five inverters, so out is the complement of in
    real delay_ns;

    initial begin
        delay_ns = value("chain_delay_ps") * 1.0e-3;
        out = 1'b0;
    end

    always @(vdd, vss)
        check_supply("chain", vdd, vss);

    always @(in)
        out <= #(delay_ns) !in;

endmodule
