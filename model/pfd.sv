`timescale 1ns / 1fs

module pfd import tenvara_model_pkg::*; (
    input  real  vdd,
    input  real  vss,
    input  logic \ref ,
    input  logic fb,
    output logic up,
    output logic dn
);

    real reset_ns;

    initial begin
        reset_ns = value("pfd_reset_ps") * 1.0e-3;
        up = 1'b0;
        dn = 1'b0;
    end

    always @(vdd, vss)
        check_supply("pfd", vdd, vss);

    always @(posedge \ref ) up = 1'b1;
    always @(posedge fb) dn = 1'b1;

    // reset after both are high
    always @(posedge up or posedge dn) begin
        if (up && dn) begin
            #(reset_ns);
            up = 1'b0;
            dn = 1'b0;
        end
    end

endmodule
