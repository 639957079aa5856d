`timescale 1ns / 1fs

module ring import tenvara_model_pkg::*; (
    input  real  vdd,
    input  real  vss,
    input  real  vctrl,
    input  logic band4,
    input  logic band3,
    input  logic band2,
    input  logic band1,
    input  logic band0,
    input  real  ib,
    output logic out
);

    // each band is the parabola through its frequencies at 0.3, 0.5 and 0.7 VDD, straight beyond them
    real low_mhz [32];
    real mid_mhz [32];
    real high_mhz [32];
    real duty;
    real ib_nominal;

    logic [4:0] band;
    assign band = {band4, band3, band2, band1, band0};

    initial begin
        for (int code = 0; code < 32; code++) begin
            low_mhz[code] = value($sformatf("f_b%0d_30", code));
            mid_mhz[code] = value($sformatf("f_b%0d_50", code));
            high_mhz[code] = value($sformatf("f_b%0d_70", code));
        end
        duty = value("ring_duty_pct") / 100.0;
        ib_nominal = value("bias_i_ring_ua") * 1.0e-6;
        for (int code = 0; code < 32; code++)
            if (!(low_mhz[code] > 0.0 && mid_mhz[code] > low_mhz[code] && high_mhz[code] > mid_mhz[code]))
                $fatal(1, "ring: band %0d does not rise with vctrl", code);
        out = 1'b0;
    end

    always @(vdd, vss)
        check_supply("ring", vdd, vss);

    function automatic real frequency_mhz(input int code, input real voltage);
        real x, slope, mhz;
        x = voltage / (vdd - vss);
        if (x < 0.3) begin
            slope = (mid_mhz[code] - low_mhz[code]) / 0.2;
            mhz = low_mhz[code] + slope * (x - 0.3);
        end else if (x > 0.7) begin
            slope = (high_mhz[code] - mid_mhz[code]) / 0.2;
            mhz = high_mhz[code] + slope * (x - 0.7);
        end else begin
            mhz = low_mhz[code] * (x - 0.5) * (x - 0.7) / 0.08
                - mid_mhz[code] * (x - 0.3) * (x - 0.7) / 0.04
                + high_mhz[code] * (x - 0.3) * (x - 0.5) / 0.08;
        end
        // floor at a fifth of the lowest point, so that the ring never stops in the model
        return mhz < 0.2 * low_mhz[code] ? 0.2 * low_mhz[code] : mhz;
    endfunction

    // each half period from the frequency at its start. Below half its bias current the ring rests low.
    initial begin
        real period;
        #0;
        forever begin
            if (ib < 0.5 * ib_nominal) begin
                out = 1'b0;
                wait (ib >= 0.5 * ib_nominal);
            end
            if ($isunknown(band)) begin
                violation("ring: band code unknown");
                out = 1'b0;
                wait (!$isunknown(band));
            end
            period = 1.0e3 / frequency_mhz(band, vctrl);
            out = 1'b1;
            #(duty * period);
            out = 1'b0;
            period = 1.0e3 / frequency_mhz(band, vctrl);
            #((1.0 - duty) * period);
        end
    end

endmodule
