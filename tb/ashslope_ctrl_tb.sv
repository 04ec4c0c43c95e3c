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

    real corner = 1.0;
    real column_input [3];
    real cal_level = VREFH;
    real release_time = 0.0;
    real delay = 40.0;
    bit  phases = 1'b0;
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
    end

    // Checks
    int failures = 0;
    int conversion = 0;
    int lowest_after_search = 511, highest_after_search = 0;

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

    // A perfect ramp reads k or k + 1 for an input at VREFL + (k + 0.5) LSB. The loop's window of 1023.5 to 1025.5
    // counts adds up to 1.35 counts at the 90% input, so the phase cases allow the specification's 2 LSB, while
    // the corner cases keep their earlier bar of 1.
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
