// ------------------------------------------------------------------
// logic_tb.sv  self-checking bench of the logic around the model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

    import ashslope_params::*;

    localparam int COLUMNS      = 8;
    localparam int START        = COLUMNS;
    localparam int CAL          = COLUMNS + 1;
    localparam int CONVERSION   = 1152;
    localparam int CAPTURE_LAST = 1103;
    localparam int RESET_FIRST  = 1104;
    localparam int DECIDE       = 1106;
    localparam int ARM          = 1136;
    localparam int FIRST_RELEASE_EDGE = CONVERSION - RESET_FIRST;
    localparam int WINDOW_LOW   = 2047;
    localparam int WINDOW_HIGH  = 2049;
    localparam int CAL_EARLIEST = 1200;
    localparam int SEARCH_START = 256;
    localparam realtime TIE     = 0.0005;
    localparam int TRACKING_EDGES [4] = '{WINDOW_LOW - 1, WINDOW_LOW, WINDOW_HIGH, WINDOW_HIGH + 1};

    logic                      clk = 1'b0;
    logic                      rst_n = 1'b0;
    logic                      start_trip, cal_trip, model_cal_trip;
    logic [COLUMNS-1:0]        column_trip;
    logic                      ramp_reset, cal_enable;
    logic [COLUMNS-1:0]        column_enable;
    logic [8:0]                dac_code;
    logic [COLUMNS-1:0][9:0]   column_code;
    logic [10:0]               start_count;
    logic signed [11:0]        cal_count;
    logic signed [12:0]        cal_half;
    logic                      cal_tripped, result_valid, tracking, in_window;
    logic [7:0]                rejected;

    logic                      false_pulse = 1'b0;
    realtime                   pulse_at = -1.0;
    real                       column_input [COLUMNS];
    real                       release_delay_ns = 0.0;

    assign cal_trip = model_cal_trip | false_pulse;

    ashslope_ctrl #(.COLUMNS(COLUMNS)) dut (.*);

    ashslope_model #(.COLUMNS(COLUMNS)) model (
        .ramp_reset, .dac_code, .start_enable(cal_enable), .cal_enable, .column_enable, .column_used('1),
        .column_input, .release_delay_ns, .start_trip, .cal_trip(model_cal_trip), .column_trip
    );

    parameter_set params;
    string name;
    real   period, lsb;

    // Case settings
    int  conversions    = 32;
    int  lock_at        = 12;
    int  judged_to      = 32;
    int  codes_from     = 13;
    bit  codes_in_window_only = 1'b0;
    real first_delay    = 0.0;
    real phase_step     = 0.0;
    int  deposit [int];
    int  false_record_in   = 0;
    int  impossible_in     = 0;
    int  late_pulse_in [int];
    int  saturate_at       = -1;

    // Checks
    int failures = 0, checks = 0;

    function automatic void expect_that(bit condition, string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("MISS %s", what);
            $fflush();
        end
    endfunction

    // Edges
    // Edge n is the n-th rising edge after the logic reset; its count after the edge is (1104 + n) mod 1152, so
    // conversion m releases its ramp at edge 48 + 1152 (m - 1).
    int      edge_count = 0;
    realtime first_edge;

    always @(posedge clk)
        if (rst_n) begin
            edge_count++;
            if (edge_count == 1) first_edge = $realtime;
        end

    function automatic int conversion_now();
        return edge_count >= FIRST_RELEASE_EDGE ? (edge_count - FIRST_RELEASE_EDGE) / CONVERSION + 1 : 0;
    endfunction

    function automatic real phase_of(real delay);
        return delay - period * $floor(delay / period);
    endfunction

    function automatic realtime edge_time(int n);
        return first_edge + (n - 1) * period;
    endfunction

    function automatic int release_edge(int conversion);
        return FIRST_RELEASE_EDGE + (conversion - 1) * CONVERSION;
    endfunction

    // Capture of a trip
    // A trip is synchronised by the first rising edge after it and captured two edges later, but not before count
    // 0 nor after count 1103. The falling-edge chain marks it early when it came before the falling edge ahead of
    // the first of those edges.
    typedef struct {
        bit captured;
        int at_edge;
        int raw;
        bit early;
    } capture_t;

    function automatic capture_t capture_of(realtime at, int released);
        capture_t result;
        int first = $rtoi($floor((at - first_edge) / period)) + 2;
        if (at < first_edge) first = 1;
        result.at_edge  = first + 2 > released + 1 ? first + 2 : released + 1;
        result.captured = result.at_edge <= released + CAPTURE_LAST + 1;
        result.raw      = result.captured ? result.at_edge - released - 1 : 0;
        result.early    = result.captured && at < edge_time(result.at_edge - 2) - period / 2.0;
        return result;
    endfunction

    // A trip that falls on a clock edge to the picosecond may be seen on either side of it, so each trip is
    // captured as if a hair before and a hair after, and the logic may take either.
    function automatic capture_t capture_near(realtime at, int released, int side);
        capture_t none;
        none.captured = 1'b0;
        none.at_edge  = 0;
        none.raw      = 0;
        none.early    = 1'b0;
        if (at < 0.0) return none;
        return capture_of(side == 0 ? at - TIE : at + TIE, released);
    endfunction

    function automatic realtime cal_trip_time();
        realtime modelled = model.trip_time[CAL];
        if (pulse_at >= 0.0 && (modelled < 0.0 || pulse_at < modelled)) return pulse_at;
        return modelled;
    endfunction

    function automatic int ideal_code(real volts);
        int code = $rtoi($floor((volts - params.vrefl) / lsb));
        return code < 0 ? 0 : code > 1023 ? 1023 : code;
    endfunction

    function automatic int code_of(capture_t column, int origin);
        int offset = column.captured ? column.raw - origin : 1023;
        return offset < 0 ? 0 : offset > 1023 ? 1023 : offset;
    endfunction

    // Record of a conversion against the trips of the model
    function automatic void check_record(int conversion);
        int released = release_edge(conversion);
        bit start_seen = 1'b0, cal_seen = 1'b0, tripped_seen = 1'b0;
        bit column_seen [COLUMNS];
        for (int side_start = 0; side_start < 2; side_start++) begin
            capture_t start = capture_near(model.trip_time[START], released, side_start);
            int origin = start.captured ? start.raw : RESET_FIRST;
            int start_half = 2 * origin - int'(start.captured && start.early);
            if (int'(start_count) == origin) start_seen = 1'b1;
            for (int side = 0; side < 2; side++) begin
                capture_t cal = capture_near(cal_trip_time(), released, side);
                if (cal_tripped == cal.captured) tripped_seen = 1'b1;
                if (cal.captured && cal_tripped && int'(cal_count) == cal.raw - origin
                    && int'(cal_half) == 2 * cal.raw - int'(cal.early) - start_half)
                    cal_seen = 1'b1;
                for (int i = 0; i < COLUMNS; i++)
                    if (int'(column_code[i]) == code_of(capture_near(model.trip_time[i], released, side), origin))
                        column_seen[i] = 1'b1;
            end
        end
        expect_that(start_seen, $sformatf("conversion %0d: start count %0d, not the model's start trip", conversion,
                                          start_count));
        expect_that(tripped_seen, $sformatf("conversion %0d: calibration trip captured %0b against the model",
                                            conversion, cal_tripped));
        if (cal_tripped)
            expect_that(cal_seen, $sformatf("conversion %0d: calibration count %0d, %0d half counts, not the model's",
                                            conversion, cal_count, cal_half));
        for (int i = 0; i < COLUMNS; i++)
            expect_that(column_seen[i], $sformatf("conversion %0d: column %0d reads %0d, not its capture", conversion,
                                                  i, column_code[i]));
    endfunction

    // Column enables
    function automatic void check_column_enables(int conversion, int n);
        int released = release_edge(conversion);
        for (int i = 0; i < COLUMNS; i++) begin
            bit high_seen = 1'b0, low_seen = 1'b0;
            for (int side = 0; side < 2; side++) begin
                capture_t column = capture_near(model.trip_time[i], released, side);
                if (column.captured && n >= column.at_edge + 1) low_seen = 1'b1;
                else high_seen = 1'b1;
            end
            expect_that(column_enable[i] ? high_seen : low_seen,
                        $sformatf("conversion %0d count %0d: column %0d enable %0b", conversion,
                                  (RESET_FIRST + n) % CONVERSION, i, column_enable[i]));
        end
    endfunction

    // Reference of the search and tracking
    bit       reference_tracking = 1'b0;
    int       reference_foot = 0, reference_top = 511;
    int       reference_rejected = 0;
    int       search_steps = 0;
    int       ups = 0, downs = 0, holds = 0;
    int       held_at [int];
    int       moved_at [int];
    int       lowest_tracked = 511, highest_tracked = 0;
    logic [8:0] record_code;
    logic [12:0] record_half;
    logic      record_tripped;

    function automatic void check_decision(int conversion);
        int  half = $signed(record_half);
        bit  implausible = record_tripped && half < CAL_EARLIEST;
        bit  shallow = !record_tripped || half > WINDOW_HIGH;
        bit  steep = record_tripped && half < WINDOW_LOW;
        logic [8:0] expected = record_code;
        string what;
        if (implausible) begin
            reference_rejected = reference_rejected < 255 ? reference_rejected + 1 : 255;
            what = "a false record holds the code";
        end else if (!reference_tracking) begin
            // The bracket's foot rises past a shallow code and its top falls to any other.
            if (shallow) reference_foot = record_code == 9'd511 ? 511 : int'(record_code) + 1;
            else reference_top = record_code;
            what = $sformatf("search step %0d, code %s, bracket %0d to %0d", search_steps + 1,
                             shallow ? "too shallow" : "not too shallow", reference_foot, reference_top);
            search_steps++;
            if (reference_foot >= reference_top) begin
                reference_tracking = 1'b1;
                expected = 9'(shallow ? reference_foot : reference_top);
            end else
                expected = 9'((reference_foot + reference_top) / 2);
        end else begin
            if (shallow && record_code != 9'd511) expected = record_code + 9'd1;
            else if (steep && record_code != 9'd0) expected = record_code - 9'd1;
            what = shallow ? "tracking up" : steep ? "tracking down" : "tracking held";
            if (expected > record_code) ups++;
            else if (expected < record_code) downs++;
            else holds++;
            if (record_tripped && expected == record_code) held_at[half] = 1;
            else if (record_tripped) moved_at[half] = 1;
            if (dac_code < lowest_tracked) lowest_tracked = dac_code;
            if (dac_code > highest_tracked) highest_tracked = dac_code;
        end
        expect_that(dac_code == expected,
                    $sformatf("conversion %0d: %s from code %0d at %0d half counts (tripped %0b) gives %0d, not %0d",
                              conversion, what, record_code, half, record_tripped, dac_code, expected));
        expect_that(tracking == reference_tracking,
                    $sformatf("conversion %0d: tracking %0b after %0d search steps", conversion, tracking,
                              search_steps));
        expect_that(in_window == (!shallow && !steep),
                    $sformatf("conversion %0d: window %0b at %0d half counts", conversion, in_window, half));
        expect_that(int'(rejected) == reference_rejected,
                    $sformatf("conversion %0d: %0d records rejected, not %0d", conversion, rejected,
                              reference_rejected));
    endfunction

    // Codes of a calibrated conversion
    // A conversion whose count has left the window, after a step of the clock phase, is corrected at its own
    // decision. Its codes are held to the specification's 2 LSB, and those of every other conversion to 1 LSB,
    // with the column at VREFL + 1022.5 LSB reading 1022 or 1023.
    function automatic void check_codes(int conversion);
        bit locked = cal_tripped && $signed(cal_half) >= WINDOW_LOW && $signed(cal_half) <= WINDOW_HIGH;
        int allowed = locked ? 1 : 2;
        for (int i = 0; i < COLUMNS; i++) begin
            int    ideal = ideal_code(column_input[i]);
            int    code = column_code[i];
            bit    good;
            string wanted;
            if (i == 3 && locked) begin
                good   = code == 1022 || code == 1023;
                wanted = "1022 or 1023";
            end else if (column_input[i] < params.vrefl || column_input[i] > params.vrefh) begin
                good   = code == ideal;
                wanted = $sformatf("%0d", ideal);
            end else begin
                good   = code >= ideal - allowed && code <= ideal + allowed;
                wanted = $sformatf("%0d to %0d", ideal - allowed, ideal + allowed > 1023 ? 1023 : ideal + allowed);
            end
            expect_that(good, $sformatf("conversion %0d: column %0d at %.6f V reads %0d, not %s (%0d half counts)",
                                        conversion, i, column_input[i], code, wanted, cal_half));
        end
    endfunction

    function automatic string codes_text();
        string text = "";
        for (int i = 0; i < COLUMNS; i++) text = {text, $sformatf(" %0d", column_code[i])};
        return text;
    endfunction

    // Cycle checks, on the falling edge after each rising edge
    logic [8:0] last_code;
    int         conversions_done = 0;

    always @(posedge rst_n) last_code = dac_code;

    always @(negedge clk) if (rst_n && edge_count > 0) begin
        int n, count, conversion;
        n          = edge_count;
        count      = (RESET_FIRST + n) % CONVERSION;
        conversion = conversion_now();

        expect_that(ramp_reset == (count >= RESET_FIRST),
                    $sformatf("count %0d: ramp_reset %0b", count, ramp_reset));
        expect_that(cal_enable == (count >= ARM || count <= CAPTURE_LAST),
                    $sformatf("count %0d: cal_enable %0b", count, cal_enable));
        if (count >= RESET_FIRST)
            expect_that(column_enable == (count >= ARM ? '1 : '0),
                        $sformatf("count %0d: column enables %b", count, column_enable));
        else
            check_column_enables(conversion, n);
        expect_that(result_valid == (conversion > 0 && count == RESET_FIRST + 1),
                    $sformatf("count %0d: result_valid %0b", count, result_valid));
        expect_that(dac_code == last_code || count == DECIDE + 1,
                    $sformatf("count %0d: DAC code changes from %0d to %0d outside the decision", count, last_code,
                              dac_code));

        if (conversion > 0 && count == RESET_FIRST + 1) begin
            record_code    = dac_code;
            record_half    = cal_half;
            record_tripped = cal_tripped;
            check_record(conversion);
            case_record(conversion);
        end

        if (conversion > 0 && count == DECIDE + 1) begin
            check_decision(conversion);
            $display("logic conversion %0d dac %0d start %0d cal %0d half %0d tripped %0b tracking %0b window %0b rejected %0d codes%s",
                     conversion, record_code, start_count, cal_count, $signed(record_half), record_tripped, tracking,
                     in_window, rejected, codes_text());
            $fflush();
            case_decision(conversion);
            conversions_done = conversion;
        end

        // Stimulus of the next conversion
        if (count == DECIDE + 4) begin
            pulse_at = -1.0;
            if (phase_step > 0.0)
                release_delay_ns = phase_of(first_delay + phase_step * conversion);
        end
        if (count == DECIDE + 14 && deposit.exists(conversion + 1))
            dut.dac_code = 9'(deposit[conversion + 1]);
        if (count == CAPTURE_LAST - 3 && late_pulse_in.exists(conversion))
            pulse_after(conversion, 0.75 * period + late_pulse_in[conversion] * period);

        last_code = dac_code;
    end

    // False calibration pulses
    // A pulse of one and a half periods is seen by at least one rising edge wherever it falls.
    task automatic pulse_after(int conversion, realtime delay);
        fork
            begin
                #(delay);
                if (conversion_now() == conversion) begin
                    pulse_at    = $realtime;
                    false_pulse = 1'b1;
                    #(1.5 * period);
                    false_pulse = 1'b0;
                end
            end
        join_none
    endtask

    always @(negedge ramp_reset)
        if (conversion_now() == false_record_in) pulse_after(false_record_in, release_delay_ns + 200.0);

    always @(posedge start_trip)
        if (conversion_now() == impossible_in) pulse_after(impossible_in, 3.0 * period);

    // Case checks
    function automatic void case_record(int conversion);
        bit locked_window = cal_tripped && $signed(cal_half) >= WINDOW_LOW && $signed(cal_half) <= WINDOW_HIGH;
        if (conversion >= codes_from && (!codes_in_window_only || locked_window)) check_codes(conversion);
        if (conversion == false_record_in || conversion == impossible_in)
            expect_that(cal_tripped && $signed(cal_half) < CAL_EARLIEST,
                        $sformatf("conversion %0d: the false trip gives %0d half counts", conversion, cal_half));
        if (late_pulse_in.exists(conversion))
            expect_that(cal_tripped == (late_pulse_in[conversion] == 0),
                        $sformatf("conversion %0d: a calibration trip due for capture at count %0d is%s captured",
                                  conversion, CAPTURE_LAST + late_pulse_in[conversion], cal_tripped ? "" : " not"));
        if (late_pulse_in.size() > 0 && !late_pulse_in.exists(conversion))
            expect_that(!cal_tripped, $sformatf("conversion %0d: the calibration comparator tripped", conversion));
        if (lock_at > 0 && conversion >= lock_at && conversion <= judged_to && conversion != false_record_in
            && conversion != impossible_in)
            expect_that(cal_tripped && $signed(cal_half) >= 2044 && $signed(cal_half) <= 2052,
                        $sformatf("conversion %0d: full scale %0d half counts, not within 2 LSB", conversion,
                                  cal_half));
        if (deposit.exists(conversion))
            expect_that(dac_code == 9'(deposit[conversion]),
                        $sformatf("conversion %0d: ran at code %0d, not the deposited %0d", conversion, dac_code,
                                  deposit[conversion]));
    endfunction

    function automatic void case_decision(int conversion);
        if (conversion == lock_at)
            expect_that(tracking, $sformatf("conversion %0d: the search is not tracking yet", conversion));
        if (conversion == false_record_in || conversion == impossible_in) begin
            expect_that(dac_code == record_code && rejected == 8'd1,
                        $sformatf("conversion %0d: after the false record code %0d from %0d, %0d rejected",
                                  conversion, dac_code, record_code, rejected));
        end
        if (conversion == 1 && false_record_in == 1)
            expect_that(dac_code == 9'(SEARCH_START), $sformatf("the false record moved the code to %0d", dac_code));
    endfunction

    function automatic void finish_case();
        if (saturate_at >= 0) begin
            expect_that(int'(dac_code) == saturate_at,
                        $sformatf("the code ends at %0d, not %0d", dac_code, saturate_at));
            if (saturate_at == 511)
                expect_that(lowest_tracked >= 500,
                            $sformatf("the code wraps while tracking (lowest %0d)", lowest_tracked));
            else
                expect_that(highest_tracked <= 11,
                            $sformatf("the code wraps while tracking (highest %0d)", highest_tracked));
        end
        if (false_record_in > 0 || impossible_in > 0)
            expect_that(rejected == 8'd1, $sformatf("%0d records rejected, not 1", rejected));
        if (name == "tracking") begin
            expect_that(ups > 0 && downs > 0 && holds > 0,
                        $sformatf("tracking moved up %0d, down %0d and held %0d times", ups, downs, holds));
            foreach (TRACKING_EDGES[i])
                expect_that(TRACKING_EDGES[i] > WINDOW_HIGH || TRACKING_EDGES[i] < WINDOW_LOW
                            ? moved_at.exists(TRACKING_EDGES[i]) : held_at.exists(TRACKING_EDGES[i]),
                            $sformatf("tracking never judged a record of %0d half counts", TRACKING_EDGES[i]));
        end
    endfunction

    // Cases
    initial begin
        params = load(COLUMNS);
        period = params.period_ns;
        lsb    = (params.vrefh - params.vrefl) / 1024.0;
        if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_tb: no +case=NAME");

        column_input[0] = params.vrefl + 102.5 * lsb;
        column_input[1] = params.vrefl + 512.5 * lsb;
        column_input[2] = params.vrefl + 921.5 * lsb;
        column_input[3] = params.vrefl + 1022.5 * lsb;
        column_input[4] = 0.5;
        column_input[5] = params.vrefl - 0.01;
        column_input[6] = 2.35;
        column_input[7] = params.vrefl + 0.5 * lsb;

        case (name)
            "typical":        first_delay = 0.0;
            "slow":           first_delay = 7.0;
            "fast":           first_delay = 13.0;
            "phases_typical", "phases_slow", "phases_fast", "phases_measured": begin
                conversions = 40;
                phase_step  = 1.3;
            end
            "tracking": begin
                conversions = 48;
                phase_step  = 1.3;
                codes_in_window_only = 1'b1;
                judged_to   = 13;
                deposit[14] = 440;
                deposit[18] = 438;
                deposit[22] = 441;
                deposit[26] = 436;
                deposit[32] = 444;
                deposit[38] = 438;
                deposit[42] = 441;
            end
            "saturate_high": begin
                saturate_at = 511;
                codes_from  = conversions + 1;
                lock_at     = 0;
            end
            "saturate_low": begin
                saturate_at = 0;
                codes_from  = conversions + 1;
                lock_at     = 0;
            end
            "never_trips": begin
                conversions      = 12;
                saturate_at      = 511;
                codes_from       = conversions + 1;
                lock_at          = 0;
                late_pulse_in[2] = 0;
                late_pulse_in[3] = 1;
            end
            "false_record": begin
                conversions     = 12;
                false_record_in = 1;
            end
            "impossible_count": impossible_in = 14;
            "start_code":       deposit[1] = 0;
            default: $fatal(1, "logic_tb: unknown case %s", name);
        endcase
        release_delay_ns = first_delay;

        fork
            forever #(period / 2.0) clk = ~clk;
        join_none
        #(3.0 * period) rst_n = 1'b1;

        wait (conversions_done == conversions);
        finish_case();
        $display("logic case %s conversions %0d checks %0d failures %0d", name, conversions_done, checks, failures);
        $fflush();
        $finish;
    end

endmodule
