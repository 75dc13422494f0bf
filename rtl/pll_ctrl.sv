module pll_ctrl #(
    parameter int BIAS_CYCLES = 200,
    parameter int PRESET_CYCLES = 70,
    parameter int K0 = 84
) (
    input  logic       fref,
    input  logic       rst_n,
    input  logic       cfg_we,
    input  logic [1:0] cfg_rate,
    input  logic       fdiv,
    input  logic       vmon_low,
    input  logic       vmon_high,
    output logic [3:0] band,
    output logic [3:0] trim,
    output logic [1:0] n_sel,
    output logic       hold,
    output logic       pre_lo,
    output logic       pre_ml,
    output logic       pre_mid,
    output logic       pre_mh,
    output logic       pre_hi,
    output logic       en,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       drift
);

    localparam int COUNT_BITS = 10;
    localparam int SEARCH_WINDOW = 64;
    localparam int GAIN_WINDOW = 512;
    localparam int COUNT_TRIES = 4;
    localparam int LOCK_WINDOW = 32;
    localparam int CLEAN_WINDOWS = 4;
    localparam int SLIP_CLEAN_WINDOWS = 10;
    localparam int SETTLE_WINDOWS = 8;
    localparam int AGE_WINDOWS = 16;
    localparam int ACQUIRE_WINDOWS = 32;
    localparam int SLIPS_TO_LOL = 2;
    localparam int WATCHDOG_CYCLES = 16;
    localparam int DRIFT_SAMPLES = 16;
    localparam logic [1:0] RESET_RATE = 2'd3;

    typedef logic [COUNT_BITS-1:0] count_t;

    localparam count_t TARGET = 64;

    typedef enum logic [4:0] {
        TAP_LO  = 5'b00001,
        TAP_ML  = 5'b00010,
        TAP_MID = 5'b00100,
        TAP_MH  = 5'b01000,
        TAP_HI  = 5'b10000
    } tap_t;

    typedef enum logic [3:0] {
        BIAS,
        SEARCH,
        ABOVE,
        BRACKET_LO,
        BRACKET_HI,
        GAIN_MID,
        GAIN_SIDE,
        DIVIDE,
        STORE,
        HOLD,
        LOAD,
        ACQUIRE
    } state_t;

    // reset release, fref domain
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge fref or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // reset release, fdiv domain
    logic [1:0] fdiv_reset_sync;
    logic fdiv_reset_n;

    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) fdiv_reset_sync <= '0;
        else fdiv_reset_sync <= {fdiv_reset_sync[0], 1'b1};

    assign fdiv_reset_n = fdiv_reset_sync[1];

    // free-running Gray count of fdiv edges
    count_t fdiv_binary, fdiv_gray, fdiv_next;

    assign fdiv_next = fdiv_binary + 1'b1;

    always_ff @(posedge fdiv or negedge fdiv_reset_n)
        if (!fdiv_reset_n) begin
            fdiv_binary <= '0;
            fdiv_gray <= '0;
        end else begin
            fdiv_binary <= fdiv_next;
            fdiv_gray <= fdiv_next ^ (fdiv_next >> 1);
        end

    // Gray count into fref. The first stage takes the falling fref edge because a locked
    // fdiv edge lands on the rising one, so the sampled count never straddles it.
    count_t gray_fall, gray_sync, fdiv_count;

    always_ff @(negedge fref or negedge reset_n)
        if (!reset_n) gray_fall <= '0;
        else gray_fall <= fdiv_gray;

    always_ff @(posedge fref or negedge reset_n)
        if (!reset_n) gray_sync <= '0;
        else gray_sync <= gray_fall;

    for (genvar i = 0; i < COUNT_BITS; i++) begin : gray_to_binary
        assign fdiv_count[i] = ^gray_sync[COUNT_BITS-1:i];
    end

    // register
    logic [1:0] rate;

    always_ff @(posedge fref or negedge reset_n)
        if (!reset_n) rate <= RESET_RATE;
        else if (cfg_we) rate <= cfg_rate;

    // sequencer
    state_t state;
    logic [11:0] timer;
    logic counting;
    count_t base;
    count_t middle;
    count_t count;
    count_t half_first, half_second, half_difference;
    logic halves_agree;
    logic [1:0] tries;
    logic [1:0] rate_cal;
    logic [1:0] rate_use;
    logic [1:0] bit_index;
    logic [3:0] code;
    logic [3:0] band_first, band_keep, band_other;
    logic tried_other;
    logic gain_below;
    logic failed;
    count_t gain_middle;
    logic [COUNT_BITS:0] dcount;
    logic [15:0] threshold;
    logic [4:0] quotient;
    logic [3:0] band_store [4];
    logic [3:0] trim_store [4];
    logic [3:0] fail_store;
    logic calibrated;
    logic acquire_start;
    logic timed_out, slip_lost;
    logic lock_q;
    logic [1:0] lost_sync;
    logic reference_lost;
    logic [3:0] stale;
    logic drift_trip;
    logic single, searched_once;
    logic watchdog_return;
    logic write_after_cal;
    logic measured;
    logic [3:0] trial, searched;
    logic brackets_low;

    logic [COUNT_BITS:0] difference;

    assign count = fdiv_count - base;

    // A count is kept only when its two halves agree within one edge. The halves are contiguous, so
    // a kept count is the whole window's, and a pause of the reference inside one half is caught.
    assign half_first = middle - base;
    assign half_second = fdiv_count - middle;
    assign half_difference = half_first - half_second;
    assign halves_agree = half_difference == count_t'(0) || half_difference == count_t'(1)
                          || half_difference == '1;
    assign difference = gain_below ? {1'b0, gain_middle} - {1'b0, count}
                                   : {1'b0, count} - {1'b0, gain_middle};
    assign measured = counting && timer == 0 && !lost_sync[1];
    assign trial = code | (4'b1000 >> bit_index);

    // a trial bit stays when the band is still at or under the target
    assign searched = count <= TARGET ? trial : code;
    assign write_after_cal = cfg_we && (state == HOLD || state == LOAD || state == ACQUIRE);

    always_ff @(posedge fref or negedge reset_n)
        if (!reset_n) begin
            state <= BIAS;
            timer <= 12'(BIAS_CYCLES - 1);
            counting <= 1'b0;
            base <= '0;
            middle <= '0;
            tries <= '0;
            rate_cal <= '0;
            rate_use <= '0;
            bit_index <= '0;
            code <= '0;
            band_first <= '0;
            band_keep <= '0;
            band_other <= '0;
            tried_other <= 1'b0;
            gain_below <= 1'b0;
            failed <= 1'b0;
            brackets_low <= 1'b0;
            gain_middle <= '0;
            dcount <= '0;
            threshold <= '0;
            quotient <= '0;
            fail_store <= '0;
            stale <= '0;
            single <= 1'b0;
            searched_once <= 1'b0;
            watchdog_return <= 1'b0;
            for (int r = 0; r < 4; r++) begin
                band_store[r] <= '0;
                trim_store[r] <= '0;
            end
            calibrated <= 1'b0;
            acquire_start <= 1'b0;
            band <= '0;
            trim <= '0;
            n_sel <= '0;
            hold <= 1'b1;
            {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= '0;
            en <= 1'b0;
        end else begin
            en <= 1'b1;
            acquire_start <= 1'b0;
            if (write_after_cal) begin
                searched_once <= 1'b0;
                watchdog_return <= 1'b0;
            end

            if (timer != 0) timer <= timer - 1'b1;

            case (state)
                BIAS: begin
                    {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= TAP_MID;
                    if (timer == 0) begin
                        state <= SEARCH;
                        rate_cal <= '0;
                        n_sel <= '0;
                        bit_index <= '0;
                        code <= '0;
                        band <= 4'b1000;
                        timer <= 12'(PRESET_CYCLES - 1);
                        counting <= 1'b0;
                    end
                end

                SEARCH, ABOVE, BRACKET_LO, BRACKET_HI, GAIN_MID, GAIN_SIDE: begin
                    if (!counting && timer == 0 && !lost_sync[1]) begin
                        counting <= 1'b1;
                        base <= fdiv_count;
                        timer <= 12'((state == GAIN_MID || state == GAIN_SIDE ? GAIN_WINDOW : SEARCH_WINDOW) - 1);
                    end

                    if (counting && timer == 12'((state == GAIN_MID || state == GAIN_SIDE ? GAIN_WINDOW : SEARCH_WINDOW) / 2))
                        middle <= fdiv_count;

                    // halves apart: count again at once, and fail the rate after the last try
                    if (measured && !halves_agree) begin
                        counting <= 1'b0;
                        if (tries != 2'(COUNT_TRIES - 1)) begin
                            tries <= tries + 1'b1;
                        end else begin
                            tries <= '0;
                            failed <= 1'b1;
                            quotient <= 5'd1;
                            state <= STORE;
                            {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= TAP_MID;
                        end
                    end

                    if (measured && halves_agree) begin
                        counting <= 1'b0;
                        tries <= '0;
                        timer <= 12'(PRESET_CYCLES - 1);

                        case (state)
                            SEARCH: begin
                                code <= searched;
                                if (bit_index == 2'd3 && searched == 4'd15) begin
                                    // no code above the top band, so it is bracketed alone
                                    state <= BRACKET_LO;
                                    band <= searched;
                                    band_first <= searched;
                                    band_keep <= searched;
                                    band_other <= searched;
                                    tried_other <= 1'b1;
                                    {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= TAP_LO;
                                end else if (bit_index == 2'd3) begin
                                    state <= ABOVE;
                                    band <= searched + 1'b1;
                                    band_first <= searched;
                                    {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= TAP_ML;
                                end else begin
                                    bit_index <= bit_index + 1'b1;
                                    band <= searched | (4'b0100 >> bit_index);
                                end
                            end

                            // the code above is counted at vc_ml and kept when it reaches the target there,
                            // so the loop settles between vc_ml and vc_mid, below the flat top of the curve
                            ABOVE: begin
                                if (count > TARGET) begin
                                    band_keep <= band_first;
                                    band_other <= band;
                                    band <= band_first;
                                end else begin
                                    band_keep <= band;
                                    band_other <= band_first;
                                end
                                tried_other <= 1'b0;
                                state <= BRACKET_LO;
                                {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= TAP_LO;
                            end

                            BRACKET_LO: begin
                                brackets_low <= count <= TARGET;
                                state <= BRACKET_HI;
                                {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= TAP_HI;
                            end

                            BRACKET_HI: begin
                                if (brackets_low && count >= TARGET) begin
                                    failed <= 1'b0;
                                    state <= GAIN_MID;
                                    {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= TAP_MID;
                                end else if (!tried_other) begin
                                    tried_other <= 1'b1;
                                    band <= band_other;
                                    state <= BRACKET_LO;
                                    {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= TAP_LO;
                                end else begin
                                    failed <= 1'b1;
                                    band <= band_keep;
                                    quotient <= 5'd1;
                                    state <= STORE;
                                    {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= TAP_MID;
                                end
                            end

                            // The gain is counted on the side of vc_mid where the band will lock. A band that
                            // beats the target at vc_mid locks below it, so vc_ml is counted next, else vc_mh.
                            GAIN_MID: begin
                                gain_middle <= count;
                                gain_below <= count > count_t'(GAIN_WINDOW);
                                state <= GAIN_SIDE;
                                {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <=
                                    count > count_t'(GAIN_WINDOW) ? TAP_ML : TAP_MH;
                            end

                            GAIN_SIDE: begin
                                dcount <= difference;
                                quotient <= 5'd1;
                                threshold <= 16'(difference) + 16'({difference, 1'b0});
                                state <= DIVIDE;
                                {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= TAP_MID;
                            end

                            default: ;
                        endcase
                    end

                    // a stopped reference seen by the watchdog restarts the count after a preset wait
                    if (lost_sync[1]) begin
                        counting <= 1'b0;
                        timer <= 12'(PRESET_CYCLES - 1);
                    end
                end

                // trim + 1 = round(K0 / dcount): step the quotient while (2q + 1) dcount <= 2 K0
                DIVIDE: begin
                    if (dcount[COUNT_BITS] || dcount == 0) begin
                        quotient <= 5'd16;
                        state <= STORE;
                    end else if (quotient != 5'd16 && threshold <= 16'(2 * K0)) begin
                        quotient <= quotient + 1'b1;
                        threshold <= threshold + 16'({dcount, 1'b0});
                    end else begin
                        state <= STORE;
                    end
                end

                STORE: begin
                    band_store[rate_cal] <= band;
                    trim_store[rate_cal] <= 4'(quotient - 1'b1);
                    fail_store[rate_cal] <= failed;
                    stale[rate_cal] <= 1'b0;
                    trim <= 4'(quotient - 1'b1);
                    timer <= 12'(PRESET_CYCLES - 1);
                    counting <= 1'b0;

                    if (single) begin
                        single <= 1'b0;
                        searched_once <= 1'b1;
                        state <= HOLD;
                    end else if (rate_cal == 2'd3) begin
                        calibrated <= 1'b1;
                        state <= HOLD;
                    end else begin
                        state <= SEARCH;
                        rate_cal <= rate_cal + 1'b1;
                        n_sel <= rate_cal + 1'b1;
                        bit_index <= '0;
                        code <= '0;
                        band <= 4'b1000;
                    end
                end

                // A stale or failed rate is searched again, once a write. A return from the watchdog
                // reloads the codes in use even at a stale rate, so that no search runs without a write.
                HOLD: begin
                    rate_use <= rate;
                    band <= band_store[rate];
                    trim <= trim_store[rate];
                    n_sel <= rate;
                    timer <= 12'(PRESET_CYCLES - 1);
                    {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= TAP_MID;
                    if (!cfg_we) begin
                        if ((stale[rate] || fail_store[rate]) && !watchdog_return
                            && !(searched_once && rate == rate_cal)) begin
                            state <= SEARCH;
                            single <= 1'b1;
                            rate_cal <= rate;
                            bit_index <= '0;
                            code <= '0;
                            band <= 4'b1000;
                            counting <= 1'b0;
                            tries <= '0;
                        end else begin
                            state <= LOAD;
                        end
                    end
                end

                // a reference back from the watchdog reloads the codes in use
                LOAD: begin
                    if (cfg_we || lost_sync[1]) begin
                        state <= HOLD;
                        if (!cfg_we) watchdog_return <= 1'b1;
                    end else if (timer == 0) begin
                        state <= ACQUIRE;
                        hold <= 1'b0;
                        acquire_start <= 1'b1;
                        {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= '0;
                    end
                end

                ACQUIRE: begin
                    if (cfg_we || lost_sync[1]) begin
                        state <= HOLD;
                        hold <= 1'b1;
                        if (!cfg_we) watchdog_return <= 1'b1;
                    end

                    // The fref domain sees the divider count of a stop one cycle before the watchdog flag,
                    // so a window that spans the stop can slip. That loss belongs to the watchdog.
                    if ((timed_out || slip_lost) && !lost_sync[1]) stale[rate_use] <= 1'b1;
                    if (drift_trip) stale <= '1;
                end

                // an illegal state starts again from bias settling with the detector held
                default: begin
                    state <= BIAS;
                    hold <= 1'b1;
                    timer <= 12'(BIAS_CYCLES - 1);
                    counting <= 1'b0;
                    calibrated <= 1'b0;
                    single <= 1'b0;
                    watchdog_return <= 1'b0;
                    {pre_hi, pre_mh, pre_mid, pre_ml, pre_lo} <= TAP_MID;
                end
            endcase
        end

    assign cal_fail = calibrated && fail_store[rate];

    // lock detector
    logic [4:0] window_timer;
    count_t window_base;
    count_t window_count;
    logic [3:0] clean;
    logic [5:0] windows;
    logic [4:0] age;
    logic [1:0] slips;
    logic reached;
    logic lol_q;
    logic slipped;

    assign window_count = fdiv_count - window_base;
    assign slipped = window_count != count_t'(LOCK_WINDOW);

    // Lock needs SETTLE_WINDOWS windows from release, the last CLEAN_WINDOWS of them clean, so that
    // it never comes before the slowest modelled settling. The windows from release no longer cover a
    // slip once lock has come, so lock then returns only after SLIP_CLEAN_WINDOWS clean windows. A slip
    // counts toward lol only in lock, or while an earlier slip taken in lock has not aged out.
    always_ff @(posedge fref or negedge reset_n)
        if (!reset_n) begin
            window_timer <= '0;
            window_base <= '0;
            clean <= '0;
            windows <= '0;
            age <= '0;
            slips <= '0;
            reached <= 1'b0;
            lock_q <= 1'b0;
            lol_q <= 1'b0;
            timed_out <= 1'b0;
            slip_lost <= 1'b0;
        end else begin
            timed_out <= 1'b0;
            slip_lost <= 1'b0;

            if (write_after_cal) begin
                lol_q <= 1'b0;
            end else if (reached && lost_sync[1]) begin
                lol_q <= 1'b1;
            end

            if (write_after_cal || acquire_start || state != ACQUIRE || lost_sync[1]) begin
                window_timer <= 5'(LOCK_WINDOW - 1);
                window_base <= fdiv_count;
                clean <= '0;
                windows <= '0;
                age <= '0;
                slips <= '0;
                reached <= 1'b0;
                lock_q <= 1'b0;
            end else if (window_timer != 0) begin
                window_timer <= window_timer - 1'b1;
            end else begin
                window_timer <= 5'(LOCK_WINDOW - 1);
                window_base <= fdiv_count;
                if (windows != 6'(ACQUIRE_WINDOWS)) windows <= windows + 1'b1;

                if (slipped) begin
                    clean <= '0;
                    lock_q <= 1'b0;
                    age <= '0;
                    if (lock_q || slips != 0) begin
                        if (slips != 2'(SLIPS_TO_LOL)) slips <= slips + 1'b1;
                        if (slips == 2'(SLIPS_TO_LOL - 1) && !lol_q) begin
                            lol_q <= 1'b1;
                            slip_lost <= 1'b1;
                        end
                    end
                end else begin
                    if (clean != 4'(SLIP_CLEAN_WINDOWS)) clean <= clean + 1'b1;
                    if (clean >= 4'((reached ? SLIP_CLEAN_WINDOWS : CLEAN_WINDOWS) - 1)
                        && windows >= 6'(SETTLE_WINDOWS - 1)) begin
                        lock_q <= 1'b1;
                        reached <= 1'b1;
                    end
                    if (slips != 0) begin
                        if (age == 5'(AGE_WINDOWS - 1)) begin
                            slips <= '0;
                            age <= '0;
                        end else begin
                            age <= age + 1'b1;
                        end
                    end
                end

                // acquisition timeout, once from each release
                if (!reached && windows == 6'(ACQUIRE_WINDOWS - 1)) begin
                    lol_q <= 1'b1;
                    timed_out <= 1'b1;
                end
            end
        end

    // vctrl window monitor, sampled only in lock since the presets hold vctrl on the outer taps
    logic [1:0] low_sync, high_sync;
    logic [4:0] outside;
    logic drift_q;

    always_ff @(posedge fref or negedge reset_n)
        if (!reset_n) begin
            low_sync <= '0;
            high_sync <= '0;
        end else begin
            low_sync <= {low_sync[0], vmon_low};
            high_sync <= {high_sync[0], vmon_high};
        end

    always_ff @(posedge fref or negedge reset_n)
        if (!reset_n) begin
            outside <= '0;
            drift_q <= 1'b0;
            drift_trip <= 1'b0;
        end else begin
            drift_trip <= 1'b0;
            if (!lock_q || !(low_sync[1] || high_sync[1])) begin
                outside <= '0;
            end else if (outside != 5'(DRIFT_SAMPLES - 1)) begin
                outside <= outside + 1'b1;
            end else if (!drift_q) begin
                drift_q <= 1'b1;
                drift_trip <= 1'b1;
            end
            if (write_after_cal) drift_q <= 1'b0;
        end

    assign drift = drift_q;

    // Reference watchdog, fdiv domain, running from reset. The beat toggles every 40 ns, so the
    // fastest fdiv of a search (3.0 ns) sees at most 14 cycles without a toggle, under the 16 that trip.
    logic [2:0] beat_divider;
    logic [2:0] beat_sync;
    logic [4:0] quiet;

    always_ff @(posedge fref or negedge reset_n)
        if (!reset_n) beat_divider <= '0;
        else beat_divider <= beat_divider + 1'b1;

    always_ff @(posedge fdiv or negedge fdiv_reset_n)
        if (!fdiv_reset_n) begin
            beat_sync <= '0;
            quiet <= '0;
            reference_lost <= 1'b0;
        end else begin
            beat_sync <= {beat_sync[1:0], beat_divider[2]};
            if (beat_sync[2] != beat_sync[1]) begin
                quiet <= '0;
                reference_lost <= 1'b0;
            end else if (quiet != 5'(WATCHDOG_CYCLES)) begin
                quiet <= quiet + 1'b1;
            end else begin
                reference_lost <= 1'b1;
            end
        end

    always_ff @(posedge fref or negedge reset_n)
        if (!reset_n) lost_sync <= '0;
        else lost_sync <= {lost_sync[0], reference_lost};

    // The watchdog flag reaches lock and lol through gates only, so the PHY sees a stopped
    // reference while the fref domain is frozen. reached holds still then.
    assign lock = lock_q && !reference_lost && !cal_fail;
    assign lol = lol_q || (reference_lost && reached);

endmodule
