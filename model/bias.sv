`timescale 1ns / 1fs

module bias import tenvara_model_pkg::*; (
    input  real  vdd,
    input  real  vss,
    input  logic en,
    output real  i_cp,
    output real  i_ring,
    output real  i_cs,
    output real  i_pcp,
    output real  i_amp,
    input  logic reach3,
    input  logic reach2,
    input  logic reach1,
    input  logic reach0
);

    real startup_ns;
    real cp_ua;
    real ring_ua;
    real cs_ua;
    real pcp_ua;
    real amp_ua;
    real scale = 0.0;
    int  starts = 0;

    // i_cs is one step per count of N, eight steps at code 0
    localparam int N_MIN = 8;

    logic [3:0] code;

    assign code = {reach3, reach2, reach1, reach0};

    initial begin
        startup_ns = value("bias_startup_ns");
        cp_ua = value("bias_i_cp_ua");
        ring_ua = value("bias_i_ring_ua");
        cs_ua = value("bias_i_cs_ua");
        pcp_ua = value("bias_i_pcp_ua");
        amp_ua = value("bias_i_amp_ua");
        set_currents(0.0);
    end

    // an unknown code leaves i_cs at its code-0 value, and the assertion below reports it
    function automatic void set_currents(input real new_scale);
        scale = new_scale;
        i_cp = scale * cp_ua * 1.0e-6;
        i_ring = scale * ring_ua * 1.0e-6;
        i_cs = scale * cs_ua * ($isunknown(code) ? 1.0 : real'(N_MIN + code) / N_MIN) * 1.0e-6;
        i_pcp = scale * pcp_ua * 1.0e-6;
        i_amp = scale * amp_ua * 1.0e-6;
    endfunction

    always @(vdd, vss)
        check_supply("bias", vdd, vss);

    // split tail current follows the code
    always @(code)
        set_currents(scale);

    always @(en, code)
        if (en === 1'b1 && $isunknown(code))
            violation($sformatf("bias: reach code %b unknown while enabled", code));

    // a fall of en within the start-up time cancels the start
    always @(en) begin
        starts++;
        set_currents(0.0);
        if (en === 1'b1)
            fork
                start(starts);
            join_none
    end

    task automatic start(input int attempt);
        #(startup_ns);
        if (attempt == starts && en === 1'b1)
            set_currents(1.0);
    endtask

endmodule
