// ------------------------------------------------------------------
// ashslope_ctrl_tb.sv  self-checking bench of the sequencer and search
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module ashslope_ctrl_tb;

    // Behavioural ramp and comparators
    // The ramp slope follows the DAC transfer VDAC = VR (0.6 + 0.4 code/512) times a passive-corner factor, so a
    // factor of 1 needs code 240. Each comparator trips a fixed delay after the ramp crosses its level.
    localparam real VREFL      = 0.6;
    localparam real VREFH      = 2.2;
    localparam real LSB        = 1.6 / 1024.0;
    localparam real PERIOD     = 20.0;
    localparam real TT_SLOPE   = LSB / PERIOD;
    localparam real RESET_LEVEL = VREFL - 0.040;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start_trip = 1'b0, cal_trip = 1'b0;
    logic [2:0] column_trip = '0;
    logic       ramp_reset, cal_enable;
    logic [2:0] column_enable;
    logic [8:0] dac_code;
    logic [2:0][9:0] column_code;
    logic [10:0] start_count;
    logic signed [11:0] cal_count;
    logic signed [12:0] cal_half;
    logic       cal_tripped, result_valid, tracking, in_window;
    logic [7:0] rejected;

    real corner = 1.0;
    real column_input [3];
    real cal_level = VREFH;
    real release_time = 0.0;
    real delay = 40.0;
    bit  phases = 1'b0;
    int  false_trip_in = 0;
    int  conversion = 0;
    string name;

    ashslope_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    function automatic real slope_of(input logic [8:0] code);
        return TT_SLOPE * (0.6 + 0.4 * code / 512.0) / (0.6 + 0.4 * 240 / 512.0) / corner;
    endfunction

    always @(negedge ramp_reset) release_time = $realtime;

    // Comparators
    // Each trips a delay after the ramp crosses its level, once it has been armed for as long, and clears while its
    // enable is low. The model is sampled every nanosecond, half a nanosecond away from the clock edges.
    real enabled_since [5];
    logic [4:0] enables;

    assign enables = {cal_enable, cal_enable, column_enable};

    function automatic real ramp_at(input real when);
        if (ramp_reset || when < release_time) return RESET_LEVEL;
        return RESET_LEVEL + slope_of(dac_code) * (when - release_time);
    endfunction

    function automatic real level_of(input int which);
        return which == 3 ? VREFL : which == 4 ? cal_level : column_input[which];
    endfunction

    initial #0.5 forever #1 begin
        logic [4:0] trips;
        for (int i = 0; i < 5; i++) begin
            if (!enables[i]) enabled_since[i] = -1.0;
            else if (enabled_since[i] < 0) enabled_since[i] = $realtime;
            trips[i] = enables[i] && enabled_since[i] >= 0 && $realtime - enabled_since[i] >= delay
                       && ramp_at($realtime - delay) > level_of(i);
        end
        column_trip = trips[2:0];
        start_trip  = trips[3];
        cal_trip    = trips[4];
        // False calibration trip
        // In the chosen conversion the calibration comparator trips 200 ns after the release.
        if (false_trip_in == conversion + 1 && !ramp_reset && $realtime - release_time >= 200.0)
            cal_trip = cal_enable;
    end

    // Checks
    int failures = 0;
    int lowest_after_search = 511, highest_after_search = 0;
    real fullscale_lowest [2] = '{1e9, 1e9}, fullscale_highest [2] = '{-1e9, -1e9};
    int  top_error_lowest [2] = '{1023, 1023}, top_error_highest [2] = '{-1023, -1023};
    int  outside_window = 0;

    // Full-scale error of the current ramp
    // The column at VREFL + 1023 LSB is read against the start trip, whose clock edge falls phi counts after it,
    // so the 1022-to-1023 transition lies at VREFL + (1022 + phi) counts of the ramp.
    function automatic real fullscale_error();
        real slope, start, first_edge, phi;
        slope = slope_of(dac_code);
        start = release_time + (VREFL - RESET_LEVEL) / slope + delay;
        first_edge = PERIOD / 2 + PERIOD * $ceil((start - PERIOD / 2) / PERIOD);
        phi   = (first_edge - start) / PERIOD;
        return (1022.0 + phi) * slope * PERIOD / LSB - 1023.0;
    endfunction

    task automatic expect_that(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("MISS %s", what);
        end
    endtask

    always @(posedge clk) if (result_valid) begin
        conversion++;
        if (tracking) begin
            if (dac_code < lowest_after_search) lowest_after_search = dac_code;
            if (dac_code > highest_after_search) highest_after_search = dac_code;
        end
        $display("conversion %0d dac %0d start %0d cal %0d half %0d tripped %0b tracking %0b window %0b codes %0d %0d %0d",
                 conversion, dac_code, start_count, cal_count, cal_half, cal_tripped, tracking, in_window,
                 column_code[0], column_code[1], column_code[2]);
        // In the phase cases every conversion after the search is checked. The comparator delay then moves by
        // 1.3 ns a conversion, so that the start trip visits every part of the clock period, and the passives drift
        // by 0.01% a conversion, so that the loop steps its code and the full scale crosses the whole window.
        if (phases && conversion > 12) begin
            real fullscale;
            int  top_error;
            bit  counted_in_window;
            // Spreads, index 0 over every conversion and 1 over those whose count lies in the window
            fullscale = fullscale_error();
            top_error = int'(column_code[1]) - ideal_code(column_input[1]);
            counted_in_window = cal_tripped && cal_half >= 2047 && cal_half <= 2049;
            if (!counted_in_window) outside_window++;
            for (int k = 0; k < 2; k++)
                if (k == 0 || counted_in_window) begin
                    if (fullscale < fullscale_lowest[k]) fullscale_lowest[k] = fullscale;
                    if (fullscale > fullscale_highest[k]) fullscale_highest[k] = fullscale;
                    if (top_error < top_error_lowest[k]) top_error_lowest[k] = top_error;
                    if (top_error > top_error_highest[k]) top_error_highest[k] = top_error;
                end
            expect_codes($sformatf("%s conversion %0d", name, conversion), 2);
            expect_that(column_code[2] == 1022 || column_code[2] == 1023,
                        $sformatf("%s conversion %0d: a column at VREFL + 1022.5 LSB reads %0d, not 1022 or 1023",
                                  name, conversion, column_code[2]));
        end
        if (phases && conversion >= 12) begin
            delay = 40.0 + 1.3 * (conversion - 11) - 20.0 * $floor(1.3 * (conversion - 11) / 20.0);
            corner = corner * 1.0001;
        end
    end

    task automatic run_conversions(input int count);
        repeat (count) @(posedge result_valid);
        @(posedge clk);
    endtask

    function automatic int ideal_code(input real volts);
        int code;
        code = $floor((volts - VREFL) / LSB);
        return code < 0 ? 0 : code > 1023 ? 1023 : code;
    endfunction

    // A perfect ramp reads k or k + 1 for an input at VREFL + (k + 0.5) LSB. In the phase cases the drifting
    // passives carry the count out of the window for one conversion at a time, which adds up to 1.35 counts at the
    // 90% input, so they allow the specification's 2 LSB, while the corner cases keep a bar of 1.
    task automatic expect_codes(input string name, input int allowed);
        for (int i = 0; i < 3; i++) begin
            int error;
            error = int'(column_code[i]) - ideal_code(column_input[i]);
            expect_that(error >= -allowed && error <= allowed,
                        $sformatf("%s: column %0d reads %0d for %0d", name, i, column_code[i], ideal_code(column_input[i])));
        end
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name)) name = "typical";
        column_input[0] = VREFL + 102.5 * LSB;
        column_input[1] = VREFL + 512.5 * LSB;
        column_input[2] = VREFL + 921.5 * LSB;

        if (name == "typical") corner = 1.0;
        else if (name == "slow") corner = 1.198;
        else if (name == "fast") corner = 0.819;
        else if (name == "never_trips") cal_level = 3.5;
        else if (name == "false_record") begin
            corner = 1.198;
            false_trip_in = 1;
        end
        else if (name == "saturate_high") corner = 1.4;
        else if (name == "saturate_low") corner = 0.7;
        else if (name == "phases_typical" || name == "phases_slow" || name == "phases_fast") begin
            phases = 1'b1;
            corner = name == "phases_slow" ? 1.198 : name == "phases_fast" ? 0.819 : 1.0;
            column_input[1] = VREFL + 921.5 * LSB;
            column_input[2] = VREFL + 1022.5 * LSB;
        end else if (name == "out_of_range") begin
            column_input[0] = 0.5;
            column_input[1] = 2.35;
            column_input[2] = VREFL + 1022.6 * LSB;
        end else begin
            $display("FAIL unknown case %s", name);
            $finish;
        end

        #(3 * PERIOD) rst_n = 1'b1;

        if (name == "typical" || name == "slow" || name == "fast") begin
            run_conversions(12);
            expect_that(tracking, "the search is tracking after 12 conversions");
            expect_that(cal_tripped && cal_half >= 2044 && cal_half <= 2052,
                        $sformatf("full scale within 2 LSB by conversion 12 (%0d half counts)", cal_half));
            run_conversions(1);
            expect_codes(name, 1);
            expect_that(highest_after_search - lowest_after_search <= 2, "tracking holds the code within two steps");
        end else if (phases) begin
            run_conversions(12);
            expect_that(tracking, "the search is tracking after 12 conversions");
            run_conversions(36);
            $display("%s spread over the clock phase, counts in the window: 90%% input %0d to %0d LSB, full-scale error %.2f to %.2f LSB",
                     name, top_error_lowest[1], top_error_highest[1], fullscale_lowest[1], fullscale_highest[1]);
            $display("%s spread over the clock phase, all %0d conversions (%0d with the count drifted out of the window): 90%% input %0d to %0d LSB, full-scale error %.2f to %.2f LSB",
                     name, conversion - 12, outside_window, top_error_lowest[0], top_error_highest[0],
                     fullscale_lowest[0], fullscale_highest[0]);
        end else if (name == "false_record") begin
            run_conversions(12);
            expect_that(rejected == 1, $sformatf("one false record rejected, not %0d", rejected));
            expect_that(tracking, "the search is tracking after 12 conversions");
            expect_that(cal_tripped && cal_half >= 2044 && cal_half <= 2052,
                        $sformatf("full scale within 2 LSB by conversion 12 (%0d half counts)", cal_half));
        end else if (name == "never_trips") begin
            run_conversions(12);
            expect_that(dac_code == 511, $sformatf("an untripped calibration comparator drives the code to 511, not %0d", dac_code));
            expect_that(!cal_tripped, "the calibration comparator never tripped");
        end else if (name == "saturate_high") begin
            run_conversions(16);
            expect_that(dac_code == 511, $sformatf("the code saturates at 511, not %0d", dac_code));
            expect_that(lowest_after_search >= 500, $sformatf("the code never wraps (lowest %0d)", lowest_after_search));
        end else if (name == "saturate_low") begin
            run_conversions(16);
            expect_that(dac_code == 0, $sformatf("the code saturates at 0, not %0d", dac_code));
            expect_that(highest_after_search <= 11, $sformatf("the code never wraps (highest %0d)", highest_after_search));
        end else begin
            run_conversions(13);
            expect_that(column_code[0] == 0, $sformatf("an input below VREFL reads 0, not %0d", column_code[0]));
            expect_that(column_code[1] == 1023, $sformatf("an input above VREFH reads 1023, not %0d", column_code[1]));
            expect_that(column_code[2] >= 1022, $sformatf("a crossing in the last counts reads 1022 or 1023, not %0d", column_code[2]));
        end

        $display("%s %s", failures == 0 ? "PASS" : "FAIL", name);
        $finish;
    end

    initial begin
        #(60 * 1152 * PERIOD);
        $display("FAIL %s: time limit of 60 conversions", name);
        $finish;
    end

endmodule
