`timescale 1ns / 1fs

module tenvara_ctrl_tb;

    localparam real REF_PERIOD = 16.0;
    localparam real REF_MHZ = 62.5;

    // filter and pump as in the architecture (Loop parameters)
    localparam real FILTER_R = 8.0e3;
    localparam real FILTER_C = 93.0e-12;
    localparam real PUMP_UNIT = 2.0e-6;

    // ring at each corner, from the ring chapter's results (schematic): lowest band at 0.3 VDD,
    // highest band at 0.7 VDD, and the 0.35 to 0.65 VDD secant in f per volt
    localparam real TT_VDD = 1.20, TT_FMIN = 372.0, TT_FMAX = 1275.0, TT_GAIN = 0.454;
    localparam real SLOW_VDD = 1.14, SLOW_FMIN = 320.0, SLOW_FMAX = 1056.0, SLOW_GAIN = 0.267;
    localparam real FAST_VDD = 1.26, FAST_FMIN = 470.0, FAST_FMAX = 1584.0, FAST_GAIN = 0.570;

    localparam int LOCK_LIMIT = 1875;
    localparam int FAIL_LIMIT = 1600;
    localparam int ACQUIRE_CYCLES = 188;

    // dut ports
    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       fdiv = 1'b0;
    logic       load_div2 = 1'b0;
    logic       pwcl_hi = 1'b0;
    logic       pwcl_lo = 1'b0;
    logic [2:0] addr = 3'd0;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    logic [7:0] rdata;
    logic       bias_en;
    logic       pwcl_en;
    logic       cp_en;
    logic [1:0] vc_sel;
    logic [4:0] band;
    logic [5:0] icp;
    logic [4:0] n;
    logic [3:0] reach;
    logic       lock;

    tenvara_ctrl dut (.*);

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // model of the analog part
    real    vdd = TT_VDD;
    real    gain = TT_GAIN;
    real    table_mhz [32];
    real    preset_tau = 150.0;
    real    v_int = 0.0;
    real    v_prop = 0.0;
    real    vctrl = 0.0;
    bit     ring_dead = 1'b0;
    bit     load_stopped = 1'b0;
    bit     pwcl_stuck = 1'b0;
    bit     slip_request = 1'b0;
    logic   ring = 1'b0;
    logic   fdiv_raw = 1'b0;
    int     divider_count = 0;
    int     divider_n = 16;
    logic [6:0] dither = 7'h5a;
    real    dither_ns = 0.4;
    real    dither_delay = 0.0;
    real    fdiv_shift = 0.0;

    function automatic real ring_mhz(input logic [4:0] code, input real voltage);
        real frequency;
        if ($isunknown(code))
            return 0.0;
        frequency = table_mhz[code] * (1.0 + gain * (voltage - vdd / 2.0));
        return frequency < 0.0 ? 0.0 : frequency;
    endfunction

    // capacitor bank, so 1 / f is linear in the code
    task automatic corner_table(input real fmin, input real fmax, input real scale);
        real f_low, f_high;
        f_low = fmin / (1.0 - gain * 0.2 * vdd);
        f_high = fmax / (1.0 + gain * 0.2 * vdd);
        for (int code = 0; code < 32; code++)
            table_mhz[code] = scale / (1.0 / f_high + (1.0 / f_low - 1.0 / f_high) * (31 - code) / 31.0);
    endtask

    task automatic use_corner(input string corner, input real scale);
        if (corner == "slow") begin
            vdd = SLOW_VDD;
            gain = SLOW_GAIN;
            corner_table(SLOW_FMIN, SLOW_FMAX, scale);
        end else if (corner == "fast") begin
            vdd = FAST_VDD;
            gain = FAST_GAIN;
            corner_table(FAST_FMIN, FAST_FMAX, scale);
        end else begin
            vdd = TT_VDD;
            gain = TT_GAIN;
            corner_table(TT_FMIN, TT_FMAX, scale);
        end
    endtask

    // the ring's half period comes from its frequency and is clamped, so the loop never runs at zero delay
    initial begin
        real half;
        forever begin
            wait (!ring_dead);
            half = 500.0 / ring_mhz(band, vctrl);
            if (!(half >= 0.2))
                half = 0.2;
            if (half > 50.0)
                half = 50.0;
            #(half) ring = ~ring;
        end
    end

    // a PWCL stuck at a rail holds the load clock until it is precharged
    always @(pwcl_en or pwcl_stuck)
        if (pwcl_stuck && pwcl_en !== 1'b1)
            pwcl_stuck = 1'b0;

    always @(posedge ring) begin
        if (!load_stopped && !pwcl_stuck)
            load_div2 <= ~load_div2;
        divider_count = divider_count + 1;
        if (divider_count >= divider_n) begin
            divider_count = 0;
            divider_n = $isunknown(n) ? 16 : n;
            if (slip_request) begin
                slip_request = 1'b0;
                divider_count = -divider_n;
            end else begin
                fdiv_raw = 1'b1;
            end
        end else if (divider_count == divider_n / 2) begin
            fdiv_raw = 1'b0;
        end
    end

    // fdiv edges wander 200 ps either side of the loop's mean, from a fixed LFSR pattern
    always @(posedge fdiv_raw) begin
        dither = {dither[5:0], dither[6] ^ dither[5]};
        dither_delay = dither[0] ? dither_ns : 0.0;
    end

    always @(fdiv_raw)
        fdiv <= #(dither_delay + fdiv_shift) fdiv_raw;

    // filter presets settle with preset_tau; in the loop the pump charges C1 and R adds a proportional term
    always @(posedge ref_clk) begin
        if (!cp_en) begin
            v_prop = 0.0;
            case (vc_sel)
                2'b01: v_int = v_int + (0.50 * vdd - v_int) * (1.0 - $exp(-REF_PERIOD / preset_tau));
                2'b10: v_int = v_int + (0.35 * vdd - v_int) * (1.0 - $exp(-REF_PERIOD / preset_tau));
                2'b11: v_int = v_int + (0.65 * vdd - v_int) * (1.0 - $exp(-REF_PERIOD / preset_tau));
                default: ;
            endcase
            update_vctrl();
        end
    end

    task automatic update_vctrl();
        vctrl = v_int + v_prop;
        if (vctrl < 0.0)
            vctrl = 0.0;
        if (vctrl > vdd)
            vctrl = vdd;
    endtask

    // tri-state PFD
    int  pfd_state = 0;
    real pfd_since = 0.0;

    task automatic pfd_edge(input int direction);
        real width, current;
        if (pfd_state == 0) begin
            pfd_state = direction;
            pfd_since = $realtime;
        end else if (pfd_state != direction) begin
            width = ($realtime - pfd_since) * 1.0e-9;
            if (cp_en === 1'b1) begin
                current = PUMP_UNIT * icp * pfd_state;
                v_int = v_int + current * width / FILTER_C;
                v_prop = FILTER_R * current * width / (REF_PERIOD * 1.0e-9);
                update_vctrl();
            end
            pfd_state = 0;
        end
    endtask

    always @(posedge ref_clk) pfd_edge(1);
    always @(posedge fdiv) pfd_edge(-1);

    // monitor latch deciding late
    // The monitor's clock leads the controller's by MONITOR_LEAD of insertion delay. Each decision leaves
    // the chosen output unknown from the monitor's edge and resolves it 1 to 2 ns later, to 1 for the next
    // monitor_ones decisions and to 0 after them.
    localparam real MONITOR_LEAD = 0.05;
    int  monitor_late = 0;
    int  monitor_ones = 0;
    int  decisions = 0;

    initial begin
        real resolve;
        logic value;
        forever begin
            @(negedge ref_clk);
            #(REF_PERIOD / 2 - MONITOR_LEAD);
            if (monitor_late != 0) begin
                resolve = 1.0 + 0.25 * (decisions % 5);
                decisions++;
                if (monitor_late == 1)
                    pwcl_hi = 1'bx;
                else
                    pwcl_lo = 1'bx;
                #(resolve);
                value = monitor_ones > 0;
                if (monitor_ones > 0)
                    monitor_ones--;
                if (monitor_late == 1)
                    pwcl_hi = value;
                else if (monitor_late == 2)
                    pwcl_lo = value;
            end
        end
    end

    // checks
    int    failures = 0;
    int    cases = 0;
    string case_name = "";
    real   released_at = 0.0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge ref_clk);
    endtask

    `include "reg_bus.svh"

    localparam logic [2:0] CTRL = 3'd0, NDIV = 3'd1, BAND = 3'd2, ICP = 3'd3, STATUS = 3'd4,
                           COUNT = 3'd5, KCOUNT = 3'd6, ID = 3'd7;
    localparam int LOCK = 0, LOL = 1, PWCL_OK = 2, CAL_DONE = 3, CAL_FAIL = 4, ERR = 5, LCS = 6;

    function automatic bit status_bit(input logic [7:0] status, input int index);
        return status[index] === 1'b1;
    endfunction

    // polls status until the bit reads the value; false when the cycle limit runs out
    task automatic wait_status(input int index, input bit value, input int limit, output bit reached,
                               output int taken);
        logic [7:0] status;
        reached = 1'b0;
        for (taken = 0; taken < limit; taken += 2) begin
            reg_read(STATUS, status);
            if (status[index] === value) begin
                reached = 1'b1;
                break;
            end
        end
    endtask

    task automatic start_case(input string name);
        case_name = name;
        cases++;
        rst_n = 1'b0;
        we = 1'b0;
        pwcl_hi = 1'b0;
        pwcl_lo = 1'b0;
        load_stopped = 1'b0;
        pwcl_stuck = 1'b0;
        monitor_late = 0;
        monitor_ones = 0;
        slip_request = 1'b0;
        ring_dead = 1'b0;
        preset_tau = 150.0;
        dither_ns = 0.4;
        fdiv_shift = 0.0;
        v_int = 0.0;
        v_prop = 0.0;
        update_vctrl();
        cycles(4);
        rst_n = 1'b1;
        released_at = $realtime;
        cycles(4);
    endtask

    // band, pump code and count in lock against the model
    task automatic check_locked(input int n_expected);
        logic [7:0] value;
        real target, best, mine, expected_difference;
        check(n === n_expected, $sformatf("divider pins %0d, expected %0d", n, n_expected));
        check(reach === 4'(n_expected - 8), $sformatf("reach pins %0d at N = %0d", reach, n_expected));
        check(cp_en === 1'b1 && vc_sel === 2'b00, "loop not closed in lock");

        target = REF_MHZ * n_expected;
        best = 1.0e9;
        for (int code = 0; code < 32; code++)
            if (absolute(64.0 * table_mhz[code] / target - 64.0) < best)
                best = absolute(64.0 * table_mhz[code] / target - 64.0);
        mine = absolute(64.0 * table_mhz[band] / target - 64.0);
        check(mine <= best + 1.0, $sformatf("band %0d is %.2f counts from the target, band nearest is %.2f",
                                            band, mine, best));

        reg_read(KCOUNT, value);
        expected_difference = 256.0 * table_mhz[band] * gain * 0.3 * vdd / target;
        check(absolute(value - expected_difference) <= 2.0,
              $sformatf("kcount %0d, model %.1f", value, expected_difference));
        check(value > 0 && icp == clamp_code($rtoi(821.0 / value + 0.5)),
              $sformatf("icp %0d for kcount %0d", icp, value));
        reg_read(COUNT, value);
        check(value == 32, $sformatf("count %0d in lock", value));
        check(vctrl > 0.3 * vdd && vctrl < 0.7 * vdd, $sformatf("vctrl %.3f V outside the window", vctrl));
        reg_read(STATUS, value);
        check(status_bit(value, CAL_DONE) && !status_bit(value, CAL_FAIL) && !status_bit(value, LOL),
              $sformatf("status %b in lock", value));
        check(status_bit(value, PWCL_OK), "pwcl_ok low in lock");
    endtask

    function automatic real absolute(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int clamp_code(input int code);
        return code < 8 ? 8 : code > 63 ? 63 : code;
    endfunction

    // lock from reset, then twenty windows without a miss
    task automatic lock_case(input string corner, input int n_lock);
        bit reached;
        int taken;
        logic [7:0] status;
        start_case($sformatf("lock %s N=%0d", corner, n_lock));
        use_corner(corner, 1.0);
        if (n_lock != 16) begin
            reg_write(NDIV, n_lock);
            cycles(2);
            check(n === 5'd16, "divider took N during the bias step");
        end
        wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "no lock");
        if (!reached)
            return;
        check_locked(n_lock);
        cycles(20 * 32);
        reg_read(STATUS, status);
        check(status_bit(status, LOCK) && !status_bit(status, LOL), $sformatf("status %b after 20 windows", status));
    endtask

    task automatic fail_case(input int n_case, input int band_expected, input int icp_expected);
        bit reached;
        int taken;
        logic [7:0] status;
        if (n_case != 16)
            reg_write(NDIV, n_case);
        wait_status(CAL_FAIL, 1'b1, FAIL_LIMIT, reached, taken);
        check(reached, "cal_fail not set");
        cycles(300);
        reg_read(STATUS, status);
        check(status_bit(status, CAL_FAIL) && !status_bit(status, CAL_DONE) && !status_bit(status, LOCK),
              $sformatf("status %b after the failure", status));
        check(cp_en === 1'b0 && vc_sel === 2'b01, "loop not parked at 0.5 VDD");
        if (band_expected >= 0)
            check(band == band_expected, $sformatf("band %0d held, expected %0d", band, band_expected));
        if (icp_expected >= 0)
            check(icp == icp_expected, $sformatf("icp %0d, expected %0d", icp, icp_expected));
    endtask

    // a ring whose trim counts differ by exactly the given number at N = 16 on band 28; the dither is off
    // and the presets settle fast, because either would move a count across its boundary
    task automatic trim_case(input int difference, input bit fails, input int icp_expected);
        real middle, target;
        logic [7:0] value;
        bit reached;
        int taken;
        start_case($sformatf("trim difference %0d", difference));
        target = 16 * REF_MHZ;
        preset_tau = 20.0;
        dither_ns = 0.0;
        vdd = TT_VDD;
        middle = difference % 2 ? target * 256.5 / 256.0 : target;
        gain = difference / (256.0 * 0.3 * vdd * middle / target);
        corner_table(TT_FMIN, TT_FMAX, 1.0);
        corner_table(TT_FMIN, TT_FMAX, middle / table_mhz[28]);
        if (fails) begin
            fail_case(16, 28, icp_expected);
        end else begin
            wait_status(CAL_DONE, 1'b1, FAIL_LIMIT, reached, taken);
            check(reached, "cal_done not set");
            check(icp == icp_expected, $sformatf("icp %0d, expected %0d", icp, icp_expected));
        end
        reg_read(KCOUNT, value);
        check(value == difference, $sformatf("kcount %0d", value));
    endtask

    // an end band just inside or just outside its reach; edge is the band's frequency at 0.3 or 0.7 VDD
    task automatic reach_case(input string name, input int n_case, input int end_band, input real edge_mhz,
                              input bit fails);
        real now;
        start_case(name);
        use_corner("tt", 1.0);
        now = ring_mhz(end_band, end_band == 0 ? 0.3 * vdd : 0.7 * vdd);
        corner_table(TT_FMIN, TT_FMAX, edge_mhz / now);
        if (fails) begin
            fail_case(n_case, end_band, -1);
        end else begin
            bit reached;
            int taken;
            if (n_case != 16)
                reg_write(NDIV, n_case);
            wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
            check(reached, "no lock");
            check(band == end_band, $sformatf("band %0d, expected %0d", band, end_band));
        end
    endtask

    // the loop closed with fdiv a set time after the reference edge, on a ring at exactly 16 times the
    // reference, so the phase holds through the acquire preset
    task automatic close_case(input real phase);
        realtime reference, ref_edge, fdiv_edge;
        real first_pulse, nearest;
        bit reached;
        int taken;
        start_case($sformatf("close with fdiv %.1f ns after ref_clk", phase));
        use_corner("slow", 1.0);
        corner_table(SLOW_FMIN, SLOW_FMAX, 1000.0 / table_mhz[21]);
        dither_ns = 0.0;
        reg_write(CTRL, 8'h03);
        reg_write(BAND, 8'd21);
        reg_write(ICP, 8'd36);

        // shift fdiv onto the phase
        wait (pwcl_en === 1'b1);
        @(posedge ref_clk);
        reference = $realtime;
        @(posedge fdiv);
        fdiv_shift = phase - ($realtime - reference);
        while (fdiv_shift < 0.0)
            fdiv_shift += REF_PERIOD;

        // first edge of each input of the phase detector after cp_en rises
        wait (cp_en === 1'b1);
        fork
            begin
                @(posedge ref_clk);
                ref_edge = $realtime;
            end
            begin
                @(posedge fdiv);
                fdiv_edge = $realtime;
            end
        join
        first_pulse = fdiv_edge - ref_edge;
        nearest = phase > REF_PERIOD / 2.0 ? phase - REF_PERIOD : phase;
        check(absolute(first_pulse - nearest) < 0.1,
              $sformatf("first pump pulse %.2f ns (up when positive), nearest edges %.2f ns apart", first_pulse,
                        nearest));
        wait_status(LOCK, 1'b1, 1000, reached, taken);
        check(reached, "no lock");
    endtask

    // sequence followed cycle by cycle
    // Status is read with addr held at the status register, so rdata lags the pins by one cycle and its
    // events are moved back by one.
    localparam int SEQUENCE_LIMIT = 1600;

    int watch_low;
    int watch_trim;
    int watch_bands;
    int watch_cal_done;
    int watch_to_close;
    int watch_to_ok;
    int watch_to_lock;
    bit watch_closed_early;
    bit watch_ok_early;
    bit watch_fell_again;
    int quiet_to_ok = -1;
    int ok_unknown = 0;

    always @(negedge ref_clk)
        if (rst_n && $isunknown(dut.pwcl_ok))
            ok_unknown++;

    task automatic watch_sequence();
        logic [4:0] band_last;
        bit status_cal, status_ok;
        int rise;
        watch_low = -1;
        watch_trim = 0;
        watch_bands = 0;
        watch_cal_done = -1;
        watch_to_close = -1;
        watch_to_ok = -1;
        watch_to_lock = -1;
        watch_closed_early = 1'b0;
        watch_ok_early = 1'b0;
        watch_fell_again = 1'b0;
        rise = -1;
        band_last = band;
        addr = STATUS;
        for (int cycle = 0; cycle < SEQUENCE_LIMIT; cycle++) begin
            @(negedge ref_clk);
            status_cal = rdata[CAL_DONE] === 1'b1;
            status_ok = rdata[PWCL_OK] === 1'b1;
            if (status_cal && watch_cal_done < 0)
                watch_cal_done = cycle - 1;
            if (rise < 0) begin
                if (pwcl_en === 1'b1) begin
                    rise = cycle;
                    watch_low = cycle;
                    watch_closed_early = cp_en !== 1'b0 || vc_sel !== 2'b01;
                end else begin
                    if (vc_sel === 2'b10 || vc_sel === 2'b11)
                        watch_trim++;
                    if (band !== band_last)
                        watch_bands++;
                    if (cycle >= 2 && rdata[PWCL_OK] !== 1'b0)
                        watch_ok_early = 1'b1;
                end
            end else begin
                if (pwcl_en !== 1'b1)
                    watch_fell_again = 1'b1;
                if (watch_to_close < 0 && cp_en === 1'b1)
                    watch_to_close = cycle - rise;
                if (watch_to_ok < 0 && status_ok)
                    watch_to_ok = cycle - 1 - rise;
                if (lock === 1'b1) begin
                    watch_to_lock = cycle - rise;
                    if (watch_to_ok >= 0)
                        break;
                end
            end
            band_last = band;
        end
        addr = 3'd0;
    endtask

    // precharge checks
    task automatic check_sequence();
        check(watch_low >= 1000, $sformatf("pwcl_en rose %0d cycles after the restart", watch_low));
        check(watch_bands >= 5 && watch_trim >= 550,
              $sformatf("pwcl_en high before the search and trim ended (%0d band steps, %0d trim cycles)",
                        watch_bands, watch_trim));
        check(watch_cal_done == watch_low, $sformatf("pwcl_en rose in cycle %0d, cal_done in cycle %0d", watch_low,
                                                     watch_cal_done));
        check(!watch_closed_early, "loop not at the acquire preset when pwcl_en rose");
        // cp_en rises on the falling edge 32.5 cycles after pwcl_en, and these samples, taken on that edge, see
        // it one cycle later
        check(watch_to_close == 33, $sformatf("cp_en rose %0d cycles after pwcl_en", watch_to_close));
        check(!watch_ok_early, "pwcl_ok high during the precharge");
        check(watch_to_ok == 32, $sformatf("pwcl_ok set %0d cycles after pwcl_en", watch_to_ok));
        check(!watch_fell_again, "pwcl_en fell again before lock");
        check(watch_to_lock > 0, "no lock after the precharge");
    endtask

    // restart from lock at N = 16
    task automatic restart_case(input string name, input logic [2:0] where, input logic [7:0] value,
                                input int n_after);
        bit reached;
        int taken;
        logic [7:0] status;
        start_case(name);
        use_corner("tt", 1.0);
        wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "no lock before the restart");
        wait_status(PWCL_OK, 1'b1, 100, reached, taken);
        check(reached, "pwcl_ok low in lock");
        reg_write(where, value);
        check(pwcl_en === 1'b0 && cp_en === 1'b0, "pwcl_en or cp_en high after the restart");
        watch_sequence();
        check_sequence();
        reg_read(STATUS, status);
        check(status_bit(status, LOCK), "no lock after the restart");
        if (status_bit(status, LOCK))
            check_locked(n_after);
    endtask

    // precharge pulse, counted from the first cycle with the load clock held
    int pulse_start;
    int pulse_length;
    int pulse_ok_low;
    int pulse_ok_back;
    bit pulse_lock_lost;

    task automatic watch_pulse(input int limit, input bit until_ok);
        int cycle;
        pulse_start = -1;
        pulse_length = -1;
        pulse_ok_low = -1;
        pulse_ok_back = -1;
        pulse_lock_lost = 1'b0;
        addr = STATUS;
        for (cycle = 0; cycle < limit; cycle++) begin
            @(negedge ref_clk);
            if (lock !== 1'b1)
                pulse_lock_lost = 1'b1;
            if (pulse_ok_low < 0 && rdata[PWCL_OK] !== 1'b1)
                pulse_ok_low = cycle - 1;
            if (pulse_start < 0 && pwcl_en !== 1'b1)
                pulse_start = cycle;
            if (pulse_start >= 0 && pulse_length < 0 && pwcl_en === 1'b1) begin
                pulse_length = cycle - pulse_start;
                if (!until_ok)
                    break;
            end
            if (pulse_length >= 0 && rdata[PWCL_OK] === 1'b1) begin
                pulse_ok_back = cycle - 1 - pulse_start - pulse_length;
                break;
            end
        end
        addr = 3'd0;
    endtask

    string      corners [3] = '{"tt", "slow", "fast"};
    int         dividers [3] = '{8, 12, 16};
    logic [7:0] refused [6] = '{8'd7, 8'd17, 8'd31, 8'd32, 8'd255, 8'd0};

    // +trace prints every step of the sequencer
    always @(dut.state or dut.count)
        if ($test$plusargs("trace"))
            $display("%0t %s: state %0d band %0d count %0d icp %0d vctrl %.3f", $realtime, case_name, dut.state,
                     band, dut.count, icp, vctrl);

    always @(posedge lock)
        if ($test$plusargs("trace"))
            $display("%0t %s: lock %.2f us from reset release, band %0d icp %0d kcount %0d vctrl %.3f V",
                     $realtime, case_name, ($realtime - released_at) / 1000.0, band, icp, dut.kcount, vctrl);

    int    n_changes = 0;
    always @(n) n_changes++;

    // the reach pins move with the divider pins and hold N - 8 in every cycle
    string reach_reported = "";

    always @(negedge ref_clk)
        if (cases > 0 && rst_n === 1'b1 && reach !== 4'(n - 8) && reach_reported != case_name) begin
            reach_reported = case_name;
            check(1'b0, $sformatf("reach pins %b with divider pins %0d", reach, n));
        end

    initial begin
        bit reached;
        int taken;
        int changes;
        logic [7:0] value;

        // lock at every corner and N
        foreach (corners[corner])
            foreach (dividers[index])
                lock_case(corners[corner], dividers[index]);

        // nearest of k and k + 1: steps of 8 %, band 21 at 65.2 counts, band 20 near 60.4
        start_case("nearest band above the search's band");
        use_corner("slow", 1.0);
        for (int code = 0; code < 32; code++)
            table_mhz[code] = 1000.0 * (65.2 / 64.0) * $exp((code - 21) * $ln(1.08));
        wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "no lock");
        check(band == 21, $sformatf("band %0d, expected 21", band));

        // the pump at half its code, never under 8, for the first 64 cycles of the loop, then the trimmed code
        start_case("soft close");
        use_corner("slow", 1.0);
        begin
            logic [5:0] pins[0:99];
            int waited, halved, half;
            waited = 0;
            while (cp_en !== 1'b1 && waited < LOCK_LIMIT) begin
                cycles(1);
                waited++;
            end
            check(cp_en === 1'b1, "the loop never closed");
            for (int cycle = 0; cycle < 100; cycle++) begin
                cycles(1);
                pins[cycle] = icp;
            end
            reg_read(ICP, value);
            half = value < 16 ? 8 : value / 2;
            check(half != value, $sformatf("code %0d leaves nothing to halve", value));
            halved = 0;
            while (halved < 100 && pins[halved] == 6'(half))
                halved++;
            check(halved >= 63 && halved <= 65, $sformatf("icp pins at %0d for %0d cycles after the close, expected 64",
                                                        half, halved));
            for (int cycle = halved; cycle < 100; cycle++)
                check(pins[cycle] == value[5:0], $sformatf("icp pins %0d in cycle %0d, code %0d", pins[cycle], cycle, value));
        end

        // no fdiv edge
        start_case("no fdiv edge");
        use_corner("tt", 1.0);
        ring_dead = 1'b1;
        fail_case(16, -1, -1);
        ring_dead = 1'b0;

        // end bands, 2.4 % inside and outside their reach
        reach_case("band 0 just inside reach", 8, 0, 488.0, 1'b0);
        reach_case("band 0 out of reach", 8, 0, 512.0, 1'b1);
        reach_case("band 31 just inside reach", 16, 31, 1024.0, 1'b0);
        reach_case("band 31 out of reach", 16, 31, 976.0, 1'b1);

        // trim limits and saturation
        trim_case(13, 1'b1, 63);
        trim_case(14, 1'b0, 59);
        trim_case(114, 1'b0, 8);
        trim_case(115, 1'b1, 8);
        trim_case(10, 1'b1, 63);
        trim_case(120, 1'b1, 8);

        // one fdiv edge lost after lock
        start_case("slip after lock");
        use_corner("tt", 1.0);
        wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "no lock");
        if (reached) begin
            slip_request = 1'b1;
            wait_status(LOL, 1'b1, 3 * 32 + 16, reached, taken);
            check(reached, "lol not set after the slip");
            check(lock === 1'b0, "lock still asserted after the slip");
            wait_status(LOCK, 1'b1, 16 * 32, reached, taken);
            check(reached, "no relock within 16 windows of the slip");
            cycles(40 * 32);
            reg_read(STATUS, value);
            check(status_bit(value, LOL), "lol not sticky");
            reg_write(STATUS, 8'h02);
            reg_read(STATUS, value);
            check(!status_bit(value, LOL), "lol not cleared by writing one");
        end

        // ndiv written during the search
        start_case("ndiv write during the search");
        use_corner("tt", 1.0);
        cycles(200);
        check(cp_en === 1'b0 && n === 5'd16, "not in the search at N = 16");
        changes = n_changes;
        reg_write(NDIV, 8'd12);
        cycles(2);
        check(n === 5'd12 && n_changes == changes + 1, "divider did not take N = 12 at the restart");
        reg_read(STATUS, value);
        check(!status_bit(value, CAL_DONE), "cal_done set after the restart");
        cycles(40);
        check(band === 5'd16, $sformatf("search not restarted, band %0d", band));
        wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "no lock at N = 12");
        if (reached)
            check_locked(12);
        check(n_changes == changes + 1, "divider pins moved again");

        // ndiv written in lock
        start_case("ndiv write in lock");
        use_corner("tt", 1.0);
        wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "no lock at N = 16");
        changes = n_changes;
        cycles(64);
        check(n_changes == changes, "divider pins moved in lock");
        reg_write(NDIV, 8'd8);
        cycles(1);
        check(lock === 1'b0 && n === 5'd8, "lock held or N not taken after the write");
        wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "no lock at N = 8");
        if (reached)
            check_locked(8);

        // refused writes change nothing
        start_case("refused writes");
        use_corner("tt", 1.0);
        wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "no lock");
        changes = n_changes;
        foreach (refused[index]) begin
            reg_write(NDIV, refused[index]);
            reg_read(STATUS, value);
            check(status_bit(value, ERR), $sformatf("ndiv %0d not flagged", refused[index]));
            check(status_bit(value, LOCK), "lock lost after a refused write");
            reg_write(STATUS, 8'h20);
        end
        reg_read(NDIV, value);
        check(value == 16 && n_changes == changes, $sformatf("ndiv %0d after refused writes", value));
        value = icp;
        reg_write(ICP, 8'd40);
        check(icp == value, "icp written without its override");
        reg_write(BAND, 8'd3);
        check(band != 3, "band written without its override");
        reg_read(STATUS, value);
        check(status_bit(value, ERR) && status_bit(value, LOCK), $sformatf("status %b after refused writes", value));
        reg_write(STATUS, 8'h20);
        reg_read(STATUS, value);
        check(!status_bit(value, ERR), "err not cleared by writing one");
        reg_write(CTRL, 8'h09);
        reg_read(CTRL, value);
        check(value === 8'h80, $sformatf("ctrl reads %h after a write with the reserved bit, expected 80", value));
        reg_read(STATUS, value);
        check(status_bit(value, ERR) && status_bit(value, LOCK), $sformatf("status %b after ctrl 09", value));
        reg_write(STATUS, 8'h20);
        reg_read(ID, value);
        check(value == 8'h54, $sformatf("id %h", value));

        // overrides skip the search and the trim
        start_case("band and pump overrides");
        use_corner("tt", 1.0);
        reg_write(CTRL, 8'h03);
        reg_write(BAND, 8'd28);
        reg_write(ICP, 8'd25);
        wait_status(LOCK, 1'b1, 1000, reached, taken);
        check(reached, "no lock with overrides");
        check(band == 28 && icp == 25, $sformatf("band %0d icp %0d with overrides", band, icp));

        // pwcl_ok needs the load clock and a quiet monitor
        start_case("pwcl_ok");
        use_corner("tt", 1.0);
        wait_status(PWCL_OK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "pwcl_ok not set");
        check(taken >= 90, $sformatf("pwcl_ok after %0d cycles, before the bias step and 32 cycles", taken));
        load_stopped = 1'b1;
        cycles(4);
        reg_read(STATUS, value);
        check(!status_bit(value, PWCL_OK), "pwcl_ok high with the load clock stopped");
        cycles(200);
        reg_read(STATUS, value);
        check(!status_bit(value, PWCL_OK), "pwcl_ok set while the load clock is stopped");
        load_stopped = 1'b0;
        wait_status(PWCL_OK, 1'b1, 60, reached, taken);
        check(reached && taken >= 30, $sformatf("pwcl_ok after %0d cycles with the load clock back", taken));
        @(negedge ref_clk) pwcl_hi = 1'b1;
        @(negedge ref_clk) pwcl_hi = 1'b0;
        reg_read(STATUS, value);
        check(!status_bit(value, PWCL_OK), "pwcl_ok high after pwcl_hi");
        wait_status(PWCL_OK, 1'b1, 60, reached, taken);
        check(reached && taken >= 30, $sformatf("pwcl_ok after %0d cycles from pwcl_hi", taken));
        @(negedge ref_clk) pwcl_lo = 1'b1;
        cycles(100);
        reg_read(STATUS, value);
        check(!status_bit(value, PWCL_OK), "pwcl_ok high with pwcl_lo asserted");
        pwcl_lo = 1'b0;

        // reset in the middle of the search
        start_case("reset during the search");
        use_corner("tt", 1.0);
        reg_write(NDIV, 8'd12);
        cycles(250);
        check(cp_en === 1'b0 && n === 5'd12, "not in the search at N = 12");
        rst_n = 1'b0;
        cycles(3);
        check(bias_en === 1'b0 && pwcl_en === 1'b0 && cp_en === 1'b0 && lock === 1'b0 && n === 5'd16 &&
              reach === 4'd8, "outputs not at their reset values");
        rst_n = 1'b1;
        cycles(4);
        reg_read(NDIV, value);
        check(value == 16, $sformatf("ndiv %0d after reset", value));
        wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "no lock after reset");
        if (reached)
            check_locked(16);

        // precharge from reset until the acquire step
        start_case("cold start precharge");
        use_corner("tt", 1.0);
        check(pwcl_en === 1'b0, "pwcl_en high after the reset release");
        watch_sequence();
        check_sequence();
        quiet_to_ok = watch_to_ok;
        reg_read(STATUS, value);
        check(status_bit(value, LOCK), "no lock");
        if (status_bit(value, LOCK))
            check_locked(16);

        // restarts from lock precharge the PWCL through the new calibration
        restart_case("restart by ndiv write in lock", NDIV, 8'd12, 12);
        restart_case("restart bit in lock", CTRL, 8'h04, 16);

        // a ring pulled 30 % slow loses lock for good at N = 8, and the restart finds a new band
        start_case("loss of lock without relock");
        use_corner("tt", 1.0);
        reg_write(NDIV, 8'd8);
        wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "no lock before the ring was pulled");
        if (reached) begin
            int lost, restarted;
            int band_before;
            band_before = band;
            for (int code = 0; code < 32; code++)
                table_mhz[code] = 0.7 * table_mhz[code];
            lost = -1;
            restarted = -1;
            for (int cycle = 0; cycle < 40 * 32; cycle++) begin
                @(negedge ref_clk);
                if (lost < 0 && lock !== 1'b1)
                    lost = cycle;
                if (lost >= 0 && lock === 1'b1)
                    break;
                if (pwcl_en !== 1'b1) begin
                    restarted = cycle;
                    break;
                end
            end
            check(lost >= 0 && lost <= 32, $sformatf("lock fell %0d cycles after the ring was pulled", lost));
            check(restarted - lost == 512, $sformatf("restart %0d cycles after the loss of lock, expected 512",
                                                     restarted - lost));
            check(cp_en === 1'b0 && vc_sel === 2'b01, "loop not at the preset after the restart");
            reg_read(STATUS, value);
            check(status_bit(value, LOL) && !status_bit(value, CAL_DONE) && !status_bit(value, LOCK),
                  $sformatf("status %b after the restart", value));
            watch_sequence();
            check_sequence();
            reg_read(STATUS, value);
            check(status_bit(value, LOCK) && status_bit(value, LOL), $sformatf("status %b after the relock", value));
            check(band > band_before, $sformatf("band %0d after the restart, %0d before", band, band_before));
            reg_write(STATUS, 8'h02);
            if (status_bit(value, LOCK))
                check_locked(8);
        end

        // load clock held by a PWCL stuck at a rail, then by a load that stays stopped
        start_case("load clock stopped in lock");
        use_corner("tt", 1.0);
        wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "no lock");
        if (reached)
            wait_status(PWCL_OK, 1'b1, 100, reached, taken);
        check(reached, "pwcl_ok low in lock");
        if (reached) begin
            pwcl_stuck = 1'b1;
            watch_pulse(300, 1'b1);
            check(pulse_ok_low >= 0 && pulse_ok_low <= 4, $sformatf("pwcl_ok cleared %0d cycles after the stop",
                                                                     pulse_ok_low));
            check(pulse_start >= 4 && pulse_start <= 8, $sformatf("pulse began %0d cycles after the stop", pulse_start));
            check(pulse_length == 64, $sformatf("pwcl_en low for %0d cycles", pulse_length));
            check(!pwcl_stuck, "load clock still held after the precharge");
            check(pulse_ok_back >= 32, $sformatf("pwcl_ok set %0d cycles after the pulse", pulse_ok_back));
            check(!pulse_lock_lost, "lock lost with the load clock stopped");
            cycles(200);
            check(pwcl_en === 1'b1 && lock === 1'b1, "second pulse or lock lost with the load clock running");
            reg_read(STATUS, value);
            check(status_bit(value, LCS) && status_bit(value, PWCL_OK) && status_bit(value, LOCK) &&
                  !status_bit(value, LOL), $sformatf("status %b after the pulse", value));
            reg_write(STATUS, 8'h40);
            reg_read(STATUS, value);
            check(!status_bit(value, LCS), "lcs not cleared by writing one");

            load_stopped = 1'b1;
            watch_pulse(90, 1'b0);
            check(pulse_start >= 4 && pulse_start <= 8 && pulse_length == 64,
                  $sformatf("first pulse at %0d for %0d cycles with the load stopped", pulse_start, pulse_length));
            check(!pulse_lock_lost, "lock lost in the first pulse");
            watch_pulse(90, 1'b0);
            check(pulse_start + 1 == 4 && pulse_length == 64,
                  $sformatf("second pulse %0d cycles after the first for %0d cycles", pulse_start + 1, pulse_length));
            check(!pulse_lock_lost, "lock lost in the second pulse");
            reg_read(STATUS, value);
            check(status_bit(value, LCS) && !status_bit(value, PWCL_OK), $sformatf("status %b with the load stopped",
                                                                                 value));
            load_stopped = 1'b0;
            wait_status(PWCL_OK, 1'b1, 200, reached, taken);
            check(reached, "pwcl_ok not set with the load clock back");
            check(lock === 1'b1, "lock lost");
        end

        // monitor outputs resolving late at the controller's rising edge
        start_case("monitor deciding at the sampling edge");
        use_corner("tt", 1.0);
        monitor_late = 1;
        begin
            int unknown_before, low_run;
            bit unknown;
            unknown_before = ok_unknown;
            watch_sequence();
            check(watch_to_ok == quiet_to_ok && watch_to_ok == 32,
                  $sformatf("pwcl_ok set %0d cycles after pwcl_en with pwcl_hi resolving to 0, %0d when quiet",
                            watch_to_ok, quiet_to_ok));
            for (int output_index = 1; output_index <= 2; output_index++) begin
                monitor_late = output_index;
                cycles(40);
                monitor_ones = 1;
                low_run = 0;
                unknown = 1'b0;
                addr = STATUS;
                for (int cycle = 0; cycle < 100; cycle++) begin
                    @(negedge ref_clk);
                    if ($isunknown(rdata[PWCL_OK]))
                        unknown = 1'b1;
                    if (rdata[PWCL_OK] === 1'b0)
                        low_run++;
                end
                addr = 3'd0;
                check(!unknown, $sformatf("status pwcl_ok unknown with %s resolving late",
                                          output_index == 1 ? "pwcl_hi" : "pwcl_lo"));
                check(low_run == 32, $sformatf("pwcl_ok low for %0d cycles after one %s decision of 1",
                                               low_run, output_index == 1 ? "pwcl_hi" : "pwcl_lo"));
            end
            monitor_late = 0;
            pwcl_hi = 1'b0;
            pwcl_lo = 1'b0;
            check(ok_unknown == unknown_before, $sformatf("pwcl_ok unknown in %0d cycles", ok_unknown - unknown_before));
        end

        // ndiv above the verified range
        start_case("ndiv 7, 17 and 31 refused");
        use_corner("tt", 1.0);
        cycles(120);
        changes = n_changes;
        foreach (refused[index]) begin
            if (refused[index] != 7 && refused[index] != 17 && refused[index] != 31)
                continue;
            reg_write(NDIV, refused[index]);
            reg_read(STATUS, value);
            check(status_bit(value, ERR), $sformatf("ndiv %0d not flagged", refused[index]));
            reg_write(STATUS, 8'h20);
        end
        reg_read(NDIV, value);
        check(value == 16 && n === 5'd16 && n_changes == changes, $sformatf("ndiv %0d pins %0d after refused writes",
                                                                         value, n));
        reg_write(NDIV, 8'd16);
        reg_read(STATUS, value);
        check(!status_bit(value, ERR), "ndiv 16 refused");

        // reach code from reset through accepted and refused writes
        start_case("reach code");
        use_corner("tt", 1.0);
        reg_read(CTRL, value);
        check(reach === 4'd8 && value === 8'h80, $sformatf("reach pins %0d and ctrl %h after reset", reach, value));
        reg_write(NDIV, 8'd8);
        cycles(2);
        check(reach === 4'd8, "reach taken during the bias step");
        cycles(80);
        reg_read(CTRL, value);
        check(reach === 4'd0 && n === 5'd8 && value === 8'h00,
              $sformatf("reach pins %0d, ctrl %h at the preset step with N = 8", reach, value));
        foreach (dividers[index]) begin
            reg_write(NDIV, 8'(dividers[index]));
            cycles(1);
            check(n === 5'(dividers[index]) && reach === 4'(dividers[index] - 8),
                  $sformatf("reach pins %0d one cycle after N = %0d", reach, dividers[index]));
            reg_read(CTRL, value);
            check(value === {4'(dividers[index] - 8), 4'b0},
                  $sformatf("ctrl reads %h at N = %0d", value, dividers[index]));
        end
        reg_write(NDIV, 8'd8);
        wait_status(LOCK, 1'b1, LOCK_LIMIT, reached, taken);
        check(reached, "no lock at N = 8");
        if (reached) begin
            check_locked(8);
            changes = n_changes;
            foreach (refused[index]) begin
                reg_write(NDIV, refused[index]);
                reg_read(STATUS, value);
                check(status_bit(value, ERR) && status_bit(value, LOCK),
                      $sformatf("status %b after ndiv %0d", value, refused[index]));
                reg_write(STATUS, 8'h20);
            end
            reg_write(CTRL, 8'hf0);
            reg_read(CTRL, value);
            check(reach === 4'd0 && n === 5'd8 && n_changes == changes && value === 8'h00,
                  $sformatf("reach pins %0d, ctrl %h after refused writes and ctrl f0", reach, value));
            reg_read(STATUS, value);
            check(!status_bit(value, ERR) && status_bit(value, LOCK), $sformatf("status %b after ctrl f0", value));
        end

        // close with fdiv just after, near half a cycle from and just before the reference edge
        close_case(0.5);
        close_case(7.5);
        close_case(8.5);
        close_case(15.5);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

    // whole-run guard, in simulated time
    initial begin
        #(2.0e6);
        $display("FAIL bench: run limit reached in case %s", case_name);
        $display("failures = %0d", failures + 1);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
