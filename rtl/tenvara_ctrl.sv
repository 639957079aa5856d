module tenvara_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fdiv,
    input  logic       load_div2,
    input  logic       pwcl_hi,
    input  logic       pwcl_lo,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       bias_en,
    output logic       pwcl_en,
    output logic       cp_en,
    output logic [1:0] vc_sel,
    output logic [4:0] band,
    output logic [5:0] icp,
    output logic [4:0] n,
    output logic [3:0] reach,
    output logic       lock
);

    // step lengths in reference cycles
    localparam int BIAS_CYCLES = 64;
    localparam int PRESET_CYCLES = 32;
    localparam int BAND_SETTLE = 8;
    localparam int SEARCH_WINDOW = 64;
    localparam int TRIM_SETTLE = 19;
    localparam int TRIM_WINDOW = 256;
    localparam int ACQUIRE_PRESET = 32;
    localparam int ACQUIRE_LOOP = 156;
    localparam int SOFT_CLOSE = 64;
    localparam int LOCK_WINDOW = 32;
    localparam int LOCK_WINDOWS = 4;
    localparam int PWCL_CLEAN = 32;
    localparam int RELOCK_WINDOWS = 16;
    localparam int LOAD_STOP_CYCLES = 4;
    localparam int PRECHARGE_PULSE = 64;

    // calibration limits
    localparam int TARGET = 64;
    localparam int TRIM_K = 821;
    localparam int DIFFERENCE_MIN = 14;
    localparam int DIFFERENCE_MAX = 114;
    localparam int CODE_MIN = 8;
    localparam int CODE_MAX = 63;
    localparam int N_MIN = 8;
    localparam int N_MAX = 16;
    localparam int BAND_REACH = 6 * TRIM_WINDOW;

    localparam logic [7:0] IDENTIFIER = 8'h54;

    localparam logic [1:0] VC_LOOP = 2'b00;
    localparam logic [1:0] VC_MID = 2'b01;
    localparam logic [1:0] VC_LOW = 2'b10;
    localparam logic [1:0] VC_HIGH = 2'b11;

    localparam logic [2:0] ADDR_CTRL = 3'd0;
    localparam logic [2:0] ADDR_NDIV = 3'd1;
    localparam logic [2:0] ADDR_BAND = 3'd2;
    localparam logic [2:0] ADDR_ICP = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam logic [2:0] ADDR_COUNT = 3'd5;
    localparam logic [2:0] ADDR_KCOUNT = 3'd6;
    localparam logic [2:0] ADDR_ID = 3'd7;

    typedef enum logic [3:0] {
        BIAS,
        PRESET,
        SEARCH,
        NEAR_LOW,
        NEAR_HIGH,
        TRIM_LOW,
        TRIM_HIGH,
        TRIM_CODE,
        ACQUIRE,
        CLOSE,
        TRACK,
        FAIL
    } state_t;

    // reset and counters in their own domains
    logic        rst_sync_n;
    logic [11:0] fdiv_gray;
    logic [11:0] fdiv_count;
    logic [3:0]  load_gray;
    logic [3:0]  load_count;

    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_sync_n));

    gray_counter #(.WIDTH(12)) fdiv_counter (.clk(fdiv), .rst_n(rst_n), .gray(fdiv_gray));
    gray_sync #(.WIDTH(12)) fdiv_sync (.clk(ref_clk), .rst_n(rst_sync_n), .gray(fdiv_gray), .binary(fdiv_count));

    gray_counter #(.WIDTH(4)) load_counter (.clk(load_div2), .rst_n(rst_n), .gray(load_gray));
    gray_sync #(.WIDTH(4)) load_sync (.clk(ref_clk), .rst_n(rst_sync_n), .gray(load_gray), .binary(load_count));

    // sequencer state
    state_t      state;
    logic [8:0]  timer;
    logic        counting;
    logic [11:0] base;
    logic [4:0]  code;
    logic [2:0]  bit_index;
    logic        have_low;
    logic [11:0] count_low;
    logic [11:0] trim_low;
    logic [11:0] trim_high;
    logic        divider_started;
    logic [2:0]  good_windows;
    logic        relocking;
    logic [3:0]  relock_windows;
    logic [1:0]  stopped_cycles;
    logic [6:0]  precharge_left;
    logic        pump_on;
    logic        pump_late;

    // registers
    logic       band_override;
    logic       icp_override;
    logic [5:0] icp_code;
    logic [4:0] ndiv;
    logic       lol;
    logic       pwcl_ok;
    logic       cal_done;
    logic       cal_fail;
    logic       err;
    logic       lcs;
    logic [7:0] count;
    logic [7:0] kcount;

    // window arithmetic
    logic [11:0] window_count;
    logic        settle_done;
    logic        window_done;
    logic [4:0]  trial;
    logic        trial_kept;
    logic [4:0]  next_code;
    logic [11:0] distance_low;
    logic [11:0] distance_high;

    assign window_count = fdiv_count - base;
    assign settle_done = !counting && timer == '0;
    assign window_done = counting && timer == '0;
    assign trial = code | (5'd1 << bit_index);
    assign trial_kept = window_count <= TARGET;
    assign next_code = trial_kept ? trial : code;
    assign distance_low = count_low >= TARGET ? count_low - TARGET : TARGET - count_low;
    assign distance_high = window_count >= TARGET ? window_count - TARGET : TARGET - window_count;

    // trim checks
    logic signed [13:0] difference;
    logic signed [15:0] reach_low;
    logic signed [15:0] reach_high;
    logic               difference_fail;
    logic               reach_fail;

    assign difference = $signed({2'b0, trim_high}) - $signed({2'b0, trim_low});
    assign difference_fail = difference < DIFFERENCE_MIN || difference > DIFFERENCE_MAX;
    assign reach_low = 16'sd7 * $signed({4'b0, trim_low}) - $signed({4'b0, trim_high});
    assign reach_high = 16'sd7 * $signed({4'b0, trim_high}) - $signed({4'b0, trim_low});
    assign reach_fail = (band == 5'd0 && reach_low > BAND_REACH) || (band == 5'd31 && reach_high < BAND_REACH);

    // pump code, round(TRIM_K / difference) as floor((2 TRIM_K + difference) / (2 difference))
    logic        divider_start;
    logic        divider_busy;
    logic [10:0] quotient;
    logic [5:0]  trimmed_code;

    assign divider_start = state == TRIM_CODE && !divider_started && !difference_fail;

    trim_divider pump_code (
        .clk(ref_clk),
        .rst_n(rst_sync_n),
        .start(divider_start),
        .numerator(11'(2 * TRIM_K) + 11'(difference[6:0])),
        .denominator({difference[6:0], 1'b0}),
        .busy(divider_busy),
        .quotient(quotient)
    );

    assign trimmed_code = quotient < CODE_MIN ? 6'(CODE_MIN) : quotient > CODE_MAX ? 6'(CODE_MAX) : quotient[5:0];

    // register port decode
    logic write_ctrl;
    logic write_ndiv;
    logic write_band;
    logic write_icp;
    logic write_status;
    logic write_refused;
    logic reserved_bits;
    logic restart;

    // ctrl's reach field (7:4) is read only and ignored on a write, so that a read-modify-write of ctrl is
    // accepted at every N
    assign reserved_bits = wdata[3];

    always_comb begin
        write_ctrl = 1'b0;
        write_ndiv = 1'b0;
        write_band = 1'b0;
        write_icp = 1'b0;
        write_status = 1'b0;
        write_refused = 1'b0;
        if (we) begin
            case (addr)
                ADDR_CTRL: if (!reserved_bits) write_ctrl = 1'b1; else write_refused = 1'b1;
                ADDR_NDIV: if (wdata >= N_MIN && wdata <= N_MAX) write_ndiv = 1'b1; else write_refused = 1'b1;
                ADDR_BAND: if (band_override && wdata <= 31) write_band = 1'b1; else write_refused = 1'b1;
                ADDR_ICP: if (icp_override && wdata >= CODE_MIN && wdata <= CODE_MAX) write_icp = 1'b1;
                          else write_refused = 1'b1;
                ADDR_STATUS: write_status = 1'b1;
                default: write_refused = 1'b1;
            endcase
        end
    end

    assign restart = write_ndiv || (write_ctrl && wdata[2]);

    // lock lost and not regained within RELOCK_WINDOWS windows
    logic relock_timeout;
    logic load_moved;

    assign relock_timeout = state == TRACK && window_done && relocking &&
                            relock_windows == 4'(RELOCK_WINDOWS - 1) &&
                            !(window_count == LOCK_WINDOW && good_windows == 3'(LOCK_WINDOWS - 1));

    // sequencer
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state <= BIAS;
            timer <= 9'(BIAS_CYCLES - 1);
            counting <= 1'b0;
            base <= '0;
            code <= '0;
            bit_index <= '0;
            have_low <= 1'b0;
            count_low <= '0;
            trim_low <= '0;
            trim_high <= '0;
            divider_started <= 1'b0;
            good_windows <= '0;
            relocking <= 1'b0;
            relock_windows <= '0;
            stopped_cycles <= '0;
            precharge_left <= '0;
            bias_en <= 1'b0;
            pwcl_en <= 1'b0;
            pump_on <= 1'b0;
            vc_sel <= VC_LOOP;
            band <= 5'd16;
            icp_code <= 6'd29;
            n <= 5'd16;
            reach <= 4'(16 - N_MIN);
            lock <= 1'b0;
            lol <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            err <= 1'b0;
            lcs <= 1'b0;
            band_override <= 1'b0;
            icp_override <= 1'b0;
            ndiv <= 5'd16;
            count <= '0;
            kcount <= '0;
        end else begin
            if (timer != '0)
                timer <= timer - 1'b1;

            case (state)
                BIAS: begin
                    bias_en <= 1'b1;
                    vc_sel <= VC_MID;
                    if (settle_done) begin
                        state <= PRESET;
                        timer <= 9'(PRESET_CYCLES - 1);
                    end
                end

                PRESET: begin
                    n <= ndiv;
                    reach <= 4'(ndiv - N_MIN);
                    pump_on <= 1'b0;
                    vc_sel <= VC_MID;
                    if (settle_done) begin
                        if (!band_override) begin
                            state <= SEARCH;
                            code <= '0;
                            bit_index <= 3'd4;
                            have_low <= 1'b0;
                            band <= 5'd16;
                            timer <= 9'(BAND_SETTLE - 1);
                        end else if (!icp_override) begin
                            state <= TRIM_LOW;
                            vc_sel <= VC_LOW;
                            timer <= 9'(TRIM_SETTLE - 1);
                        end else begin
                            state <= ACQUIRE;
                            cal_done <= 1'b1;
                            pwcl_en <= 1'b1;
                            timer <= 9'(ACQUIRE_PRESET - 1);
                        end
                    end
                end

                SEARCH: begin
                    if (settle_done) begin
                        counting <= 1'b1;
                        base <= fdiv_count;
                        timer <= 9'(SEARCH_WINDOW - 1);
                    end else if (window_done) begin
                        counting <= 1'b0;
                        if (window_count == '0) begin
                            state <= FAIL;
                            cal_fail <= 1'b1;
                        end else begin
                            code <= next_code;
                            if (trial_kept) begin
                                count_low <= window_count;
                                have_low <= 1'b1;
                            end
                            timer <= 9'(BAND_SETTLE - 1);
                            if (bit_index != '0) begin
                                bit_index <= bit_index - 1'b1;
                                band <= next_code | (5'd1 << (bit_index - 1'b1));
                            end else if (!(have_low || trial_kept)) begin
                                state <= NEAR_LOW;
                                band <= next_code;
                            end else if (next_code != 5'd31) begin
                                state <= NEAR_HIGH;
                                band <= next_code + 1'b1;
                            end else begin
                                state <= TRIM_LOW;
                                band <= next_code;
                                vc_sel <= VC_LOW;
                                timer <= 9'(TRIM_SETTLE - 1);
                            end
                        end
                    end
                end

                // band 0 is counted only when every trial ran fast, so the search never counted it
                NEAR_LOW: begin
                    if (settle_done) begin
                        counting <= 1'b1;
                        base <= fdiv_count;
                        timer <= 9'(SEARCH_WINDOW - 1);
                    end else if (window_done) begin
                        counting <= 1'b0;
                        count_low <= window_count;
                        if (window_count == '0) begin
                            state <= FAIL;
                            cal_fail <= 1'b1;
                        end else begin
                            state <= NEAR_HIGH;
                            band <= code + 1'b1;
                            timer <= 9'(BAND_SETTLE - 1);
                        end
                    end
                end

                NEAR_HIGH: begin
                    if (settle_done) begin
                        counting <= 1'b1;
                        base <= fdiv_count;
                        timer <= 9'(SEARCH_WINDOW - 1);
                    end else if (window_done) begin
                        counting <= 1'b0;
                        if (window_count == '0) begin
                            state <= FAIL;
                            cal_fail <= 1'b1;
                        end else begin
                            if (distance_high < distance_low)
                                code <= code + 1'b1;
                            else
                                band <= code;
                            state <= TRIM_LOW;
                            vc_sel <= VC_LOW;
                            timer <= 9'(TRIM_SETTLE - 1);
                        end
                    end
                end

                TRIM_LOW: begin
                    if (settle_done) begin
                        counting <= 1'b1;
                        base <= fdiv_count;
                        timer <= 9'(TRIM_WINDOW - 1);
                    end else if (window_done) begin
                        counting <= 1'b0;
                        trim_low <= window_count;
                        if (window_count == '0) begin
                            state <= FAIL;
                            cal_fail <= 1'b1;
                        end else begin
                            state <= TRIM_HIGH;
                            vc_sel <= VC_HIGH;
                            timer <= 9'(TRIM_SETTLE - 1);
                        end
                    end
                end

                TRIM_HIGH: begin
                    if (settle_done) begin
                        counting <= 1'b1;
                        base <= fdiv_count;
                        timer <= 9'(TRIM_WINDOW - 1);
                    end else if (window_done) begin
                        counting <= 1'b0;
                        trim_high <= window_count;
                        divider_started <= 1'b0;
                        state <= TRIM_CODE;
                    end
                end

                TRIM_CODE: begin
                    kcount <= difference < 0 ? 8'd0 : difference > 255 ? 8'd255 : difference[7:0];
                    if (!divider_started) begin
                        divider_started <= 1'b1;
                        if (difference_fail) begin
                            icp_code <= difference < DIFFERENCE_MIN ? 6'(CODE_MAX) : 6'(CODE_MIN);
                            state <= FAIL;
                            cal_fail <= 1'b1;
                        end
                    end else if (!divider_busy) begin
                        icp_code <= trimmed_code;
                        if (reach_fail) begin
                            state <= FAIL;
                            cal_fail <= 1'b1;
                        end else begin
                            state <= ACQUIRE;
                            cal_done <= 1'b1;
                            pwcl_en <= 1'b1;
                            vc_sel <= VC_MID;
                            timer <= 9'(ACQUIRE_PRESET - 1);
                        end
                    end
                end

                ACQUIRE: begin
                    pump_on <= 1'b0;
                    vc_sel <= VC_MID;
                    if (settle_done) begin
                        state <= CLOSE;
                        pump_on <= 1'b1;
                        vc_sel <= VC_LOOP;
                        timer <= 9'(ACQUIRE_LOOP - 1);
                    end
                end

                CLOSE: begin
                    if (settle_done) begin
                        state <= TRACK;
                        counting <= 1'b1;
                        base <= fdiv_count;
                        good_windows <= '0;
                        relocking <= 1'b0;
                        timer <= 9'(LOCK_WINDOW - 1);
                    end
                end

                TRACK: begin
                    if (window_done) begin
                        base <= fdiv_count;
                        timer <= 9'(LOCK_WINDOW - 1);
                        if (relocking)
                            relock_windows <= relock_windows + 1'b1;
                        if (window_count == LOCK_WINDOW) begin
                            if (!lock) begin
                                good_windows <= good_windows + 1'b1;
                                if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                                    lock <= 1'b1;
                                    relocking <= 1'b0;
                                end
                            end
                        end else begin
                            good_windows <= '0;
                            if (lock) begin
                                lock <= 1'b0;
                                lol <= 1'b1;
                                relocking <= 1'b1;
                                relock_windows <= '0;
                            end
                        end
                    end

                    // stopped load clock
                    if (precharge_left != '0) begin
                        precharge_left <= precharge_left - 1'b1;
                        if (precharge_left == 7'd1)
                            pwcl_en <= 1'b1;
                    end else if (load_moved) begin
                        stopped_cycles <= '0;
                    end else if (stopped_cycles == 2'(LOAD_STOP_CYCLES - 1)) begin
                        stopped_cycles <= '0;
                        precharge_left <= 7'(PRECHARGE_PULSE);
                        pwcl_en <= 1'b0;
                        lcs <= 1'b1;
                    end else begin
                        stopped_cycles <= stopped_cycles + 1'b1;
                    end
                end

                FAIL: begin
                    pump_on <= 1'b0;
                    vc_sel <= VC_MID;
                end

                default: state <= FAIL;
            endcase

            if (window_done)
                count <= window_count > 255 ? 8'd255 : window_count[7:0];

            // register writes
            if (write_ctrl) begin
                band_override <= wdata[0];
                icp_override <= wdata[1];
            end
            if (write_ndiv)
                ndiv <= wdata[4:0];
            if (write_band)
                band <= wdata[4:0];
            if (write_icp)
                icp_code <= wdata[5:0];
            if (write_status) begin
                if (wdata[1])
                    lol <= 1'b0;
                if (wdata[5])
                    err <= 1'b0;
                if (wdata[6])
                    lcs <= 1'b0;
            end
            if (write_refused)
                err <= 1'b1;

            // an accepted ndiv write, the restart bit or a lost lock starts again from the preset step
            if (restart || relock_timeout) begin
                lock <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
                if (state != BIAS) begin
                    state <= PRESET;
                    counting <= 1'b0;
                    relocking <= 1'b0;
                    stopped_cycles <= '0;
                    precharge_left <= '0;
                    pwcl_en <= 1'b0;
                    pump_on <= 1'b0;
                    vc_sel <= VC_MID;
                    timer <= 9'(PRESET_CYCLES - 1);
                end
            end
        end
    end

    // pump enable rising on the falling edge
    // The phase detector pairs the first reference and fdiv edges after cp_en rises. Raising it half a cycle
    // from every reference edge makes that first pair the nearest one, so the first pump pulse is at most half
    // a reference cycle long and has the sign of the phase error. cp_en still falls on the rising edge, with
    // the step that stops the pump, and since the two flops never change together it cannot glitch.
    always_ff @(negedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            pump_late <= 1'b0;
        else
            pump_late <= pump_on;
    end

    assign cp_en = pump_on && pump_late;

    // monitor outputs on the falling edge
    // The monitor decides on the rising edge of ref_clk and a latch near its threshold can resolve late, so
    // hi and lo are taken half a reference period later, as the fdiv count is.
    logic hi_sampled;
    logic lo_sampled;

    always_ff @(negedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            hi_sampled <= 1'b0;
            lo_sampled <= 1'b0;
        end else begin
            hi_sampled <= pwcl_hi;
            lo_sampled <= pwcl_lo;
        end
    end

    // pwcl_ok needs a quiet monitor and the load clock running in every cycle
    logic [3:0] load_last;
    logic [5:0] clean_cycles;
    logic       clean;

    assign load_moved = load_count != load_last;
    assign clean = pwcl_en && !hi_sampled && !lo_sampled && load_moved;

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            load_last <= '0;
            clean_cycles <= '0;
            pwcl_ok <= 1'b0;
        end else begin
            load_last <= load_count;
            if (!clean) begin
                clean_cycles <= '0;
                pwcl_ok <= 1'b0;
            end else if (clean_cycles != 6'(PWCL_CLEAN - 1)) begin
                clean_cycles <= clean_cycles + 1'b1;
            end else begin
                pwcl_ok <= 1'b1;
            end
        end
    end

    // soft close
    // The loop closes on a phase error of up to half a reference cycle. The pump runs at half its code,
    // never under the lowest code, for the first cycles of the loop, so that the proportional step of that
    // error keeps vctrl inside the tuning window where the trim has set a large code (slow ring). The pins
    // take the half code on the edge that enters the loop, before cp_en rises.
    logic       half_pump;
    logic [5:0] half_code;

    assign half_pump = (state == ACQUIRE && settle_done) ||
                       (state == CLOSE && timer > 9'(ACQUIRE_LOOP - SOFT_CLOSE - 1));
    assign half_code = icp_code < 6'(2 * CODE_MIN) ? 6'(CODE_MIN) : icp_code >> 1;

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            icp <= 6'd29;
        else
            icp <= half_pump ? half_code : icp_code;
    end

    // read port
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                ADDR_CTRL: rdata <= {reach, 2'b0, icp_override, band_override};
                ADDR_NDIV: rdata <= {3'b0, ndiv};
                ADDR_BAND: rdata <= {3'b0, band};
                ADDR_ICP: rdata <= {2'b0, icp_code};
                ADDR_STATUS: rdata <= {1'b0, lcs, err, cal_fail, cal_done, pwcl_ok, lol, lock};
                ADDR_COUNT: rdata <= count;
                ADDR_KCOUNT: rdata <= kcount;
                ADDR_ID: rdata <= IDENTIFIER;
                default: rdata <= '0;
            endcase
        end
    end

endmodule
