// ------------------------------------------------------------------
// ashslope_ctrl_reset_tb.sv  unknown outputs of ashslope_ctrl after reset
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module ashslope_ctrl_reset_tb;

    localparam int  COLUMNS = 3;
    localparam real PERIOD  = 20.0;
    localparam int  RUN_CYCLES = 2 * 1152 + 100;

    logic                      clk, rst_n, start_trip, cal_trip;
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

    ashslope_ctrl #(.COLUMNS(COLUMNS)) dut (.*);

    int unknowns = 0, samples = 0;

    // Unknown output bits
    function automatic int unknown_bits();
        logic [$bits(ramp_reset) + $bits(cal_enable) + $bits(column_enable) + $bits(dac_code) + $bits(column_code)
               + $bits(start_count) + $bits(cal_count) + $bits(cal_half) + $bits(cal_tripped) + $bits(result_valid)
               + $bits(tracking) + $bits(in_window) + $bits(rejected) - 1:0] outputs;
        int count = 0;
        outputs = {ramp_reset, cal_enable, column_enable, dac_code, column_code, start_count, cal_count, cal_half,
                   cal_tripped, result_valid, tracking, in_window, rejected};
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample(string when);
        int bad;
        bad = unknown_bits();
        samples++;
        if (bad > 0) begin
            unknowns += bad;
            $display("UNKNOWN %0d output bits %s at %0t", bad, when, $time);
        end
    endtask

    // Trips of a working ramp
    int ramp_counts = 0;

    always @(posedge clk)
        if (rst_n === 1'b1) begin
            ramp_counts <= ramp_reset ? 0 : ramp_counts + 1;
            start_trip  <= !ramp_reset && ramp_counts >= 30;
            column_trip <= {!ramp_reset && ramp_counts >= 900, !ramp_reset && ramp_counts >= 500,
                            !ramp_reset && ramp_counts >= 100};
            cal_trip    <= !ramp_reset && ramp_counts >= 1054;
        end

    // Samples a nanosecond after each clock edge
    always @(posedge clk or negedge clk)
        if (clk !== 1'bx) begin
            #1;
            sample(rst_n === 1'b1 ? "after a clock edge" : "after a clock edge in reset");
        end

    initial begin
        // Reset from time 0 with every other input unknown
        // The nonblocking assignment lands after every process waits on its edge, so the falling reset is seen.
        rst_n <= 1'b0;
        clk         = 1'bx;
        start_trip  = 1'bx;
        cal_trip    = 1'bx;
        column_trip = 'x;
        #1 sample("in reset, inputs unknown");
        #(PERIOD) sample("in reset, inputs unknown");

        // Known inputs, clock running, still in reset
        start_trip  = 1'b0;
        cal_trip    = 1'b0;
        column_trip = '0;
        clk         = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        repeat (4) @(posedge clk);

        // Reset released between edges, then two conversions
        #(PERIOD / 4) rst_n = 1'b1;
        #1 sample("after the reset is released");
        repeat (RUN_CYCLES) @(posedge clk);
        #2;

        $display("reset samples %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
