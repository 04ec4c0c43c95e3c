// ------------------------------------------------------------------
// ashslope_cosim.sv  ngspice d_cosim shell around ashslope_ctrl
// ------------------------------------------------------------------
// vlnggen reorders ports, so the shell has one input vector and one output vector.
module ashslope_cosim (
    input  logic [9:0]  din,
    output logic [16:0] dout
);

    localparam int COLUMNS = 6;

    logic                        clk, rst_n, start_trip, cal_trip;
    logic [COLUMNS-1:0]          column_trip;
    logic                        ramp_reset, cal_enable;
    logic [COLUMNS-1:0]          column_enable;
    logic [8:0]                  dac_code;
    logic [COLUMNS-1:0][9:0]     column_code;
    logic [10:0]                 start_count;
    logic signed [11:0]          cal_count;
    logic signed [12:0]          cal_half;
    logic                        cal_tripped, result_valid, tracking, in_window;
    logic [7:0]                  rejected;
    int                          conversion = 0;

    assign {clk, rst_n, start_trip, cal_trip, column_trip} = din;
    assign dout = {ramp_reset, cal_enable, column_enable, dac_code};

    ashslope_ctrl #(.COLUMNS(COLUMNS)) control (
        .clk, .rst_n, .start_trip, .cal_trip, .column_trip, .ramp_reset, .cal_enable, .column_enable, .dac_code,
        .column_code, .start_count, .cal_count, .cal_half, .cal_tripped, .result_valid, .tracking, .in_window,
        .rejected
    );

    // Trip edges
    // Every rising edge of a trip input is counted when it arrives, so a comparator that trips twice between two
    // clock edges still shows in the log.
    for (genvar k = 0; k < COLUMNS + 2; k++) begin : trip_edges
        int unsigned rises = 0;
        always @(posedge din[k]) rises <= rises + 1;
    end

    // Conversion log
    // Each line is flushed at once, so that a long run shows its progress.
    always_ff @(posedge clk)
        if (result_valid) begin
            conversion <= conversion + 1;
            $display("ashslope conversion %0d dac %0d start %0d cal %0d half %0d caltripped %0d tracking %0d rejected %0d codes %0d %0d %0d %0d %0d %0d rises %0d %0d %0d %0d %0d %0d %0d %0d",
                     conversion + 1, dac_code, start_count, cal_count, cal_half, cal_tripped, tracking, rejected,
                     column_code[0], column_code[1], column_code[2], column_code[3], column_code[4], column_code[5],
                     trip_edges[0].rises, trip_edges[1].rises, trip_edges[2].rises, trip_edges[3].rises,
                     trip_edges[4].rises, trip_edges[5].rises, trip_edges[7].rises, trip_edges[6].rises);
            $fflush();
        end

endmodule
