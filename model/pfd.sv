`timescale 1ns / 1fs

module pfd import tenvara_model_pkg::*; (
    input  real  vdd,
    input  real  vss,
    input  logic \ref ,
    input  logic fb,
    output logic up,
    output logic dn,
    input  logic en
);

    real reset_ns;

    initial begin
        reset_ns = value("pfd_reset_ps") * 1.0e-3;
        up = 1'b0;
        dn = 1'b0;
    end

    always @(vdd, vss)
        check_supply("pfd", vdd, vss);

    always @(posedge \ref ) if (en === 1'b1) up = 1'b1;
    always @(posedge fb) if (en === 1'b1) dn = 1'b1;

    // clear while en is low
    always @(en) begin
        if (en !== 1'b1) begin
            up = 1'b0;
            dn = 1'b0;
        end
    end

    // reset after both are high
    always @(posedge up or posedge dn) begin
        if (up && dn) begin
            #(reset_ns);
            up = 1'b0;
            dn = 1'b0;
        end
    end

endmodule
