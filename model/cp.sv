`timescale 1ns / 1fs

module cp import tenvara_model_pkg::*; (
    input  real  vdd,
    input  real  vss,
    input  logic up,
    input  logic dn,
    input  logic en,
    input  logic icp5,
    input  logic icp4,
    input  logic icp3,
    input  logic icp2,
    input  logic icp1,
    input  logic icp0,
    input  real  ib,
    output real  out
);

    // out carries the current into the filter's cp pin in amperes, positive when sourcing
    real up_unit;
    real dn_unit;
    real ib_nominal;

    logic [5:0] code;
    assign code = {icp5, icp4, icp3, icp2, icp1, icp0};

    initial begin
        up_unit = value("cp_up_unit_ua") * 1.0e-6;
        dn_unit = value("cp_dn_unit_ua") * 1.0e-6;
        ib_nominal = value("bias_i_cp_ua") * 1.0e-6;
        out = 0.0;
    end

    always @(vdd, vss)
        check_supply("cp", vdd, vss);

    always @(up, dn, en, code, ib) begin
        out = 0.0;
        if (ib <= 0.0) begin
            // unbiased pump
        end else if (en === 1'b1) begin
            if ($isunknown(code) || code < 8)
                violation($sformatf("cp: code %b outside 8 to 63", code));
            else if ($isunknown({up, dn}))
                violation("cp: up or dn unknown");
            else
                out = (ib / ib_nominal) * code * (up * up_unit - dn * dn_unit);
        end else if (en !== 1'b0) begin
            violation("cp: en unknown");
        end
    end

endmodule
