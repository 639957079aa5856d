`timescale 1ns / 1fs

module bias import tenvara_model_pkg::*; (
    input  real  vdd,
    input  real  vss,
    input  logic en,
    output real  i_cp,
    output real  i_ring,
    output real  i_cs,
    output real  i_pcp,
    output real  i_amp
);

    real startup_ns;
    real cp_ua;
    real ring_ua;
    real cs_ua;
    real pcp_ua;
    real amp_ua;
    int  starts = 0;

    initial begin
        startup_ns = value("bias_startup_ns");
        cp_ua = value("bias_i_cp_ua");
        ring_ua = value("bias_i_ring_ua");
        cs_ua = value("bias_i_cs_ua");
        pcp_ua = value("bias_i_pcp_ua");
        amp_ua = value("bias_i_amp_ua");
        set_currents(0.0);
    end

    function automatic void set_currents(input real scale);
        i_cp = scale * cp_ua * 1.0e-6;
        i_ring = scale * ring_ua * 1.0e-6;
        i_cs = scale * cs_ua * 1.0e-6;
        i_pcp = scale * pcp_ua * 1.0e-6;
        i_amp = scale * amp_ua * 1.0e-6;
    endfunction

    always @(vdd, vss)
        check_supply("bias", vdd, vss);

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
