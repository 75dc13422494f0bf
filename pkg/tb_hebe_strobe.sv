`timescale 1ns / 1fs

`ifndef HEBE_STROBE_TABLE
`define HEBE_STROBE_TABLE "tb_hebe_strobe_tt.svh"
`endif

module tb_hebe_strobe;

    `include `HEBE_STROBE_TABLE

    localparam real PERIOD_NS = 10.0;
    localparam int RESET_RATE = 3;
    localparam int LOCK_WINDOW = 32;

    // tolerances against the start-up table
    localparam int LOCK_TOLERANCE_CYCLES = LOCK_WINDOW + 2;
    localparam int CALIBRATION_TOLERANCE_CYCLES = 2;
    localparam real SPACING_TOLERANCE_PS = 1.0;
    localparam real FREQUENCY_TOLERANCE = 0.001;

    localparam int LOCK_LIMIT = 2000;
    localparam int SETTLE_CYCLES = 100;
    localparam int MEASURE_CYCLES = 20;
    localparam int SEARCH_LIMIT = 3000;
    localparam int WARMING_LIMIT = 5000;
    localparam real WARMING_STEP = 1e-4;

    logic ref_in = 1'b0;
    logic rst_n = 1'b0;
    logic cfg_we = 1'b0;
    logic [1:0] cfg_rate = 2'd0;
    wire [7:0] ph;
    wire lock, lol, cal_fail, drift;
    wire [3:0] band, trim;

    hebe_strobe dut (.ref_in, .rst_n, .cfg_we, .cfg_rate, .ph, .lock, .lol, .cal_fail, .drift, .band, .trim);

    always #(PERIOD_NS / 2) ref_in = ~ref_in;

    int edges = 0;
    int failures = 0;

    always @(posedge ref_in) edges++;

    task automatic fail(input string text);
        failures++;
        $display("error at %0.3f us: %s", $realtime / 1000.0, text);
    endtask

    function automatic int rate_mhz(input int rate);
        return 100 * (5 + rate);
    endfunction

    // phase spacing and frequency
    logic measuring = 1'b0;
    real expected_spacing_ps = 0.0;
    real worst_spacing_ps = 0.0;
    real last_rise [8];
    real last_fall [8];
    int spacings = 0;

    for (genvar k = 0; k < 8; k++) begin : spacing
        always @(ph[k]) begin
            real now, previous, error;
            now = $realtime * 1000.0;
            previous = ph[k] ? last_rise[(k + 7) % 8] : last_fall[(k + 7) % 8];
            if (ph[k]) last_rise[k] = now;
            else last_fall[k] = now;
            if (measuring) begin
                error = now - previous - expected_spacing_ps;
                if (error < 0.0) error = -error;
                if (error > worst_spacing_ps) worst_spacing_ps = error;
                spacings++;
            end
        end
    end

    task automatic check_phases(input int rate);
        real start, stop, target_hz, measured_hz, error;
        int rises;
        target_hz = (5 + rate) * 1e9 / PERIOD_NS;
        expected_spacing_ps = 1e12 / target_hz / 8.0;
        worst_spacing_ps = 0.0;
        spacings = 0;
        @(posedge ph[0]);
        start = $realtime;
        measuring = 1'b1;
        for (rises = 0; rises < MEASURE_CYCLES * (5 + rate); rises++) @(posedge ph[0]);
        measuring = 1'b0;
        stop = $realtime;
        measured_hz = rises / (stop - start) * 1e9;
        error = measured_hz / target_hz - 1.0;
        $display("%0d MHz: ph0 at %0.3f MHz, %0d spacings, worst %0.4f ps from %0.2f ps", rate_mhz(rate),
                 measured_hz / 1e6, spacings, worst_spacing_ps, expected_spacing_ps);
        if (error > FREQUENCY_TOLERANCE || error < -FREQUENCY_TOLERANCE)
            fail($sformatf("%0d MHz: ph0 at %0.3f MHz", rate_mhz(rate), measured_hz / 1e6));
        if (spacings != 16 * MEASURE_CYCLES * (5 + rate))
            fail($sformatf("%0d MHz: %0d phase edges counted", rate_mhz(rate), spacings));
        if (worst_spacing_ps > SPACING_TOLERANCE_PS)
            fail($sformatf("%0d MHz: a spacing %0.4f ps from %0.2f ps", rate_mhz(rate), worst_spacing_ps,
                           expected_spacing_ps));
    endtask

    // register write across exactly one rising edge; returns that edge
    task automatic write(input int rate, output int sampled);
        @(posedge ref_in);
        #(PERIOD_NS / 4);
        cfg_rate = 2'(rate);
        cfg_we = 1'b1;
        @(posedge ref_in);
        #(PERIOD_NS / 4);
        sampled = edges;
        cfg_we = 1'b0;
    endtask

    task automatic await_lock(input int start, input int limit, output int cycles);
        cycles = -1;
        fork
            begin
                wait (lock === 1'b1);
                cycles = edges - start;
            end
            begin
                repeat (limit) @(posedge ref_in);
            end
        join_any
        disable fork;
    endtask

    task automatic check_time(input string name, input int measured, input int expected, input int tolerance);
        $display("%s: %0d cycles (%0.2f us), table %0d", name, measured, measured * PERIOD_NS / 1000.0, expected);
        if (measured < 0 || measured - expected > tolerance || expected - measured > tolerance)
            fail($sformatf("%s took %0d cycles, table %0d +- %0d", name, measured, expected, tolerance));
    endtask

    task automatic check_locked(input int rate, input int band_expected, input int trim_expected);
        if (lol !== 1'b0 || cal_fail !== 1'b0)
            fail($sformatf("%0d MHz locked with lol %b, cal_fail %b", rate_mhz(rate), lol, cal_fail));
        if (band_expected >= 0 && ($isunknown(band) || $isunknown(trim) || !stored_code(rate, band, trim)))
            fail($sformatf("%0d MHz locked with band %0d trim %0d, not a stored code (table band %0d trim %0d)",
                           rate_mhz(rate), band, trim, band_expected, trim_expected));
    endtask

    // lock and lol must hold once locked, except across a write
    logic watching = 1'b0;

    always @(negedge lock or posedge lol)
        if (watching) fail($sformatf("lock %b, lol %b while locked", lock, lol));

    // calibration spans, seen inside the controller
    int release_edge = 0;
    int search_edge [4];
    int hold_edge = -1;

    initial for (int rate = 0; rate < 4; rate++) search_edge[rate] = -1;

    always @(posedge ref_in) begin
        #(PERIOD_NS / 8);
        if (int'(dut.controller.state) == 1 && search_edge[dut.controller.rate_cal] < 0)
            search_edge[dut.controller.rate_cal] = edges;
        if (dut.controller.calibrated === 1'b1 && hold_edge < 0) hold_edge = edges;
    end

    int table_band [4] = '{RATE0_BAND, RATE1_BAND, RATE2_BAND, RATE3_BAND};
    int table_trim [4] = '{RATE0_TRIM, RATE1_TRIM, RATE2_TRIM, RATE3_TRIM};
    int table_calibration [4] = '{RATE0_CALIBRATION_CYCLES, RATE1_CALIBRATION_CYCLES, RATE2_CALIBRATION_CYCLES,
                                  RATE3_CALIBRATION_CYCLES};

    initial begin
        int cycles, sampled, rate, previous, unreachable;
        real started;

        started = $realtime;
        if (!$value$plusargs("expect_cal_fail=%d", unreachable)) unreachable = 0;
        $display("table corner %s, reset rate %0d MHz", TABLE_CORNER, rate_mhz(RESET_RATE));

        // reset, released half a period after an edge
        repeat (4) @(posedge ref_in);
        #(PERIOD_NS / 2);
        rst_n = 1'b1;
        release_edge = edges;
        @(posedge ref_in);
        if (lock !== 1'b0 || lol !== 1'b0 || cal_fail !== 1'b0)
            fail($sformatf("after reset lock %b, lol %b, cal_fail %b", lock, lol, cal_fail));

        await_lock(release_edge, COLD_START_CYCLES + LOCK_LIMIT, cycles);

        if (unreachable != 0) begin
            // with the model's band scale hook, the rates of the mask have no band that reaches them
            if (hold_edge < 0) fail("calibration did not end");
            if (unreachable[RESET_RATE]) begin
                if (cycles >= 0) fail($sformatf("lock flagged at %0d MHz, which no band reaches",
                                                rate_mhz(RESET_RATE)));
                if (cal_fail !== 1'b1) fail("cal_fail low at the unreachable reset rate");
            end
            for (rate = 0; rate < 4; rate++) begin
                write(rate, sampled);
                repeat (2) @(posedge ref_in);
                if (unreachable[rate]) begin
                    if (cal_fail !== 1'b1) fail($sformatf("cal_fail low at %0d MHz", rate_mhz(rate)));
                    repeat (LOCK_LIMIT) @(posedge ref_in);
                    if (lock !== 1'b0) fail($sformatf("lock flagged at %0d MHz", rate_mhz(rate)));
                    $display("%0d MHz: cal_fail %b, lock %b after %0d cycles", rate_mhz(rate), cal_fail, lock,
                             LOCK_LIMIT);
                end else begin
                    if (cal_fail !== 1'b0) fail($sformatf("cal_fail high at %0d MHz", rate_mhz(rate)));
                    await_lock(sampled, LOCK_LIMIT, cycles);
                    if (cycles < 0) fail($sformatf("%0d MHz did not lock", rate_mhz(rate)));
                    else begin
                        $display("%0d MHz: locked %0d cycles after the write, band %0d trim %0d", rate_mhz(rate),
                                 cycles, band, trim);
                        check_locked(rate, -1, -1);
                        repeat (SETTLE_CYCLES) @(posedge ref_in);
                        check_phases(rate);
                    end
                end
            end
        end else begin
            check_time("cold start to lock", cycles, COLD_START_CYCLES, LOCK_TOLERANCE_CYCLES);
            check_time("calibration", hold_edge - release_edge, CALIBRATION_CYCLES, CALIBRATION_TOLERANCE_CYCLES);
            for (rate = 0; rate < 4; rate++)
                check_time($sformatf("calibration of %0d MHz", rate_mhz(rate)),
                           (rate < 3 ? search_edge[rate + 1] : hold_edge) - search_edge[rate],
                           table_calibration[rate], CALIBRATION_TOLERANCE_CYCLES);
            previous = RESET_RATE;
            if (cycles >= 0) begin
                check_locked(RESET_RATE, table_band[RESET_RATE], table_trim[RESET_RATE]);
                watching = 1'b1;
                repeat (SETTLE_CYCLES) @(posedge ref_in);
                check_phases(RESET_RATE);
            end

            for (rate = 0; rate < 4; rate++) begin
                watching = 1'b0;
                write(rate, sampled);
                @(posedge ref_in);
                if (lock !== 1'b0) fail("lock still high after a write");
                await_lock(sampled, LOCK_LIMIT, cycles);
                check_time($sformatf("relock %0d to %0d MHz", rate_mhz(previous), rate_mhz(rate)), cycles,
                           relock_cycles(previous, rate), LOCK_TOLERANCE_CYCLES);
                if (cycles >= 0) begin
                    check_locked(rate, table_band[rate], table_trim[rate]);
                    watching = 1'b1;
                    repeat (SETTLE_CYCLES) @(posedge ref_in);
                    check_phases(rate);
                end
                previous = rate;
            end
            watching = 1'b0;

            // recovery: every band slowed, as a warming die, until 800 MHz is lost, then one write
            if (previous == 3 && lock === 1'b1) begin
                int lost_band, warming;
                lost_band = band;
                warming = 0;
                while (lol !== 1'b1 && warming < WARMING_LIMIT) begin
                    @(posedge ref_in);
                    dut.band_scale = dut.band_scale - WARMING_STEP;
                    warming++;
                end
                $display("warming at 800 MHz: lol %b, drift %b, lock %b after %0d cycles, band scale %0.4f", lol,
                         drift, lock, warming, dut.band_scale);
                if (lol !== 1'b1) fail("no lol while the band in use ran out");
                write(3, sampled);
                @(posedge ref_in);
                if (lol !== 1'b0 || drift !== 1'b0) fail($sformatf("lol %b, drift %b after the write", lol, drift));
                await_lock(sampled, SEARCH_LIMIT, cycles);
                if (cycles < 0) begin
                    fail("800 MHz not locked again after the write");
                end else begin
                    $display("recovery: 800 MHz locked %0d cycles after the write, band %0d trim %0d, was band %0d",
                             cycles, band, trim, lost_band);
                    if (band <= lost_band) fail("the search after the write kept a band no faster");
                    check_locked(3, -1, -1);
                    repeat (SETTLE_CYCLES) @(posedge ref_in);
                    check_phases(3);
                end
            end else begin
                fail("no lock at 800 MHz before the recovery case");
            end
        end

        $display("simulated %0.2f us", ($realtime - started) / 1000.0);
        if (failures == 0) begin
            $display("PASS tb_hebe_strobe");
            $finish;
        end
        $display("FAIL tb_hebe_strobe: %0d failed checks", failures);
        $fatal(1, "tb_hebe_strobe failed");
    end

endmodule
