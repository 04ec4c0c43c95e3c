// ------------------------------------------------------------------
// ashslope_ctrl.sv  conversion sequencer and ramp-slope search
// ------------------------------------------------------------------
module ashslope_ctrl #(
    parameter int COLUMNS = 3
) (
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic                      start_trip,
    input  logic                      cal_trip,
    input  logic [COLUMNS-1:0]        column_trip,
    output logic                      ramp_reset,
    output logic                      cal_enable,
    output logic [COLUMNS-1:0]        column_enable,
    output logic [8:0]                dac_code,
    output logic [COLUMNS-1:0][9:0]   column_code,
    output logic [10:0]               start_count,
    output logic signed [11:0]        cal_count,
    output logic signed [12:0]        cal_half,
    output logic                      cal_tripped,
    output logic                      result_valid,
    output logic                      tracking,
    output logic                      in_window,
    output logic [7:0]                rejected
);

    // Sequence
    localparam int CONVERSION    = 1152;
    localparam int CAPTURE_LAST  = 1103;
    localparam int RESET_FIRST   = 1104;
    localparam int DECIDE        = 1106;
    localparam int ARM           = 1136;
    localparam int FULL_SCALE    = 1023;
    // The loop's window is counted in half counts and centred on 2048, full scale at exactly 1024 counts. The
    // search stops on the smallest code whose count is at most the window's top, so a window reaching above 2048
    // would put the locked full scale above 1024 counts at most clock phases. A column at VREFL + 1022.5 LSB still
    // reads 1022 or 1023 at every phase, and the window's three half counts span the largest DAC step (2.7 half
    // counts at code 0), so that the code does not cycle.
    localparam logic signed [12:0] WINDOW_LOW  = 13'sd2047;
    localparam logic signed [12:0] WINDOW_HIGH = 13'sd2049;
    localparam logic signed [12:0] CODE_TOP    = 13'sd1023;
    localparam int SEARCH_START  = 256;
    // No code at any corner puts the calibration trip less than about 645 counts after the start trip (code 511
    // with both passives 10% low at -40 C), so an earlier trip is a false record.
    localparam logic signed [12:0] CAL_EARLIEST = 13'sd1200;

    logic [10:0] count;
    logic        converted;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count      <= 11'(RESET_FIRST);
            ramp_reset <= 1'b1;
            cal_enable <= 1'b0;
        end else begin
            count <= (count == 11'(CONVERSION - 1)) ? 11'd0 : count + 11'd1;
            if (count == 11'(CONVERSION - 1))
                ramp_reset <= 1'b0;
            else if (count == 11'(RESET_FIRST - 1))
                ramp_reset <= 1'b1;
            if (count == 11'(ARM - 1))
                cal_enable <= 1'b1;
            else if (count == 11'(RESET_FIRST - 1))
                cal_enable <= 1'b0;
        end
    end

    // Synchronizers
    localparam int INPUTS = COLUMNS + 2;

    logic [INPUTS-1:0] trip_meta, trip_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trip_meta <= '0;
            trip_sync <= '0;
        end else begin
            trip_meta <= {cal_trip, start_trip, column_trip};
            trip_sync <= trip_meta;
        end
    end

    // Falling-edge samples of the start and calibration trips
    // A flop on the falling edge samples the two reference comparators, and its output is synchronised like the
    // others. When the rising-edge chain first reports a trip, the falling-edge chain reports it too only if the
    // trip came before the falling edge inside the count that the rising edge caught, so the trip is timed to half
    // a count.
    logic [1:0] fall, fall_meta, fall_sync;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            fall <= '0;
        else
            fall <= {cal_trip, start_trip};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_meta <= '0;
            fall_sync <= '0;
        end else begin
            fall_meta <= fall;
            fall_sync <= fall_meta;
        end
    end

    // Captures
    // Captures are open from count 0 to CAPTURE_LAST, so a comparator already tripped at count 0 reads raw count 0.
    logic                     capture_open;
    logic [INPUTS-1:0]        captured;
    logic [INPUTS-1:0][10:0]  raw;
    logic [1:0]               early;

    assign capture_open = (count <= 11'(CAPTURE_LAST));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            captured <= '0;
            raw      <= '0;
            early    <= '0;
        end else if (count == 11'(RESET_FIRST)) begin
            captured <= '0;
            raw      <= '0;
            early    <= '0;
        end else if (capture_open) begin
            for (int i = 0; i < INPUTS; i++)
                if (trip_sync[i] && !captured[i]) begin
                    captured[i] <= 1'b1;
                    raw[i]      <= count;
                    if (i >= COLUMNS)
                        early[i - COLUMNS] <= fall_sync[i - COLUMNS];
                end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            column_enable <= '0;
        else if (count == 11'(ARM - 1))
            column_enable <= '1;
        else if (count == 11'(RESET_FIRST - 1))
            column_enable <= '0;
        else
            column_enable <= column_enable & ~captured[COLUMNS-1:0];
    end

    // Codes
    // A start comparator that never tripped leaves the origin at the close of the captures.
    localparam int START = COLUMNS;
    localparam int CAL   = COLUMNS + 1;

    logic [10:0]        origin;
    logic signed [12:0] column_offset [COLUMNS];
    logic signed [12:0] cal_offset;
    logic signed [13:0] start_half, cal_half_time, cal_half_offset;

    assign origin     = captured[START] ? raw[START] : 11'(CAPTURE_LAST + 1);
    assign cal_offset = $signed({2'b00, raw[CAL]}) - $signed({2'b00, origin});

    // Half-count times: twice the raw count, less one for a trip that the falling edge saw first.
    assign start_half      = $signed({2'b00, origin, 1'b0}) - $signed({13'd0, captured[START] & early[0]});
    assign cal_half_time   = $signed({2'b00, raw[CAL], 1'b0}) - $signed({13'd0, early[1]});
    assign cal_half_offset = cal_half_time - start_half;

    always_comb
        for (int i = 0; i < COLUMNS; i++)
            column_offset[i] = captured[i] ? $signed({2'b00, raw[i]}) - $signed({2'b00, origin})
                                           : CODE_TOP;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            column_code  <= '0;
            start_count  <= '0;
            cal_count    <= '0;
            cal_half     <= '0;
            cal_tripped  <= 1'b0;
            result_valid <= 1'b0;
        end else begin
            result_valid <= converted && count == 11'(RESET_FIRST);
            if (converted && count == 11'(RESET_FIRST)) begin
                for (int i = 0; i < COLUMNS; i++)
                    if (column_offset[i] < 0)
                        column_code[i] <= '0;
                    else if (column_offset[i] > CODE_TOP)
                        column_code[i] <= 10'(FULL_SCALE);
                    else
                        column_code[i] <= 10'(column_offset[i]);
                start_count <= origin;
                cal_count   <= 12'(cal_offset);
                cal_half    <= 13'(cal_half_offset);
                cal_tripped <= captured[CAL];
            end
        end
    end

    // Search
    // The search halves a bracket of codes. Every code below its foot is known to be too shallow and its top is
    // known not to be, so it ends on the smallest code that is not too shallow, whatever code it started from.
    // An untripped calibration comparator means the ramp is too shallow, in the search and in tracking alike. A
    // false record holds the code and the bracket, so that the step is repeated, and is counted.
    logic [8:0] foot, top, next_foot, next_top;
    logic [9:0] middle;
    logic       too_shallow, too_steep, implausible;

    assign implausible = cal_tripped && cal_half < CAL_EARLIEST;
    assign too_shallow = !cal_tripped || cal_half > WINDOW_HIGH;
    assign too_steep   = cal_tripped && cal_half < WINDOW_LOW;
    assign next_foot   = too_shallow ? (dac_code == 9'd511 ? 9'd511 : dac_code + 9'd1) : foot;
    assign next_top    = too_shallow ? top : dac_code;
    assign middle      = ({1'b0, next_foot} + {1'b0, next_top}) >> 1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            converted <= 1'b0;
            dac_code  <= 9'(SEARCH_START);
            foot      <= 9'd0;
            top       <= 9'd511;
            tracking  <= 1'b0;
            in_window <= 1'b0;
            rejected  <= '0;
        end else begin
            if (count == 11'(CAPTURE_LAST))
                converted <= 1'b1;
            if (count == 11'(DECIDE) && converted) begin
                in_window <= !too_shallow && !too_steep;
                if (implausible) begin
                    if (rejected != 8'hff)
                        rejected <= rejected + 8'd1;
                end else if (!tracking) begin
                    foot <= next_foot;
                    top  <= next_top;
                    if (next_foot >= next_top) begin
                        tracking <= 1'b1;
                        dac_code <= too_shallow ? next_foot : next_top;
                    end else
                        dac_code <= middle[8:0];
                end else if (too_shallow && dac_code != 9'd511)
                    dac_code <= dac_code + 9'd1;
                else if (too_steep && dac_code != 9'd0)
                    dac_code <= dac_code - 9'd1;
            end
        end
    end

endmodule
