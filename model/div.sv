`timescale 1ns / 1fs

module div import tenvara_model_pkg::*; (
    input  real  vdd,
    input  real  vss,
    input  logic in,
    input  logic n4,
    input  logic n3,
    input  logic n2,
    input  logic n1,
    input  logic n0,
    output logic out
);

    // high for two input cycles, as the second cell's mod output
    real delay_ns;
    real fastest_ns;

    logic [4:0] pins;
    int         count = 0;
    int         modulus = 16;
    realtime    last_edge = -1.0;

    assign pins = {n4, n3, n2, n1, n0};

    initial begin
        delay_ns = value("div_delay_ps") * 1.0e-3;
        fastest_ns = 1.0e3 / value("div_fmax_mhz");
        out = 1'b0;
    end

    always @(vdd, vss)
        check_supply("div", vdd, vss);

    always @(posedge in) begin
        if (last_edge >= 0.0 && $realtime - last_edge < fastest_ns)
            violation($sformatf("div: input period %.1f ps below the tested %.1f ps",
                                1.0e3 * ($realtime - last_edge), 1.0e3 * fastest_ns));
        last_edge = $realtime;
        count++;
        if (count >= modulus) begin
            count = 0;
            if ($isunknown(pins) || pins < 8)
                violation($sformatf("div: N = %0d outside 8 to 31", pins));
            else
                modulus = pins;
            out <= #(delay_ns) 1'b1;
        end else if (count == 2) begin
            out <= #(delay_ns) 1'b0;
        end
    end

endmodule
