// ------------------------------------------------------------------
// model_tb.sv  control logic driving the real-number model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module model_tb #(
    parameter int COLUMNS = 512
);

    import ashslope_params::*;

    localparam int RECORD_WAIT = 2 * 1152 + 100;

    logic                      clk = 1'b0;
    logic                      rst_n = 1'b0;
    logic                      start_trip, cal_trip;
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

    logic [COLUMNS-1:0]        column_used = '0;
    real                       column_input [COLUMNS];
    real                       release_delay_ns = 0.0;

    ashslope_ctrl #(.COLUMNS(COLUMNS)) dut (.*);

    ashslope_model #(.COLUMNS(COLUMNS)) model (
        .ramp_reset, .dac_code, .start_enable(cal_enable), .cal_enable, .column_enable, .column_used,
        .column_input, .release_delay_ns, .start_trip, .cal_trip, .column_trip
    );

    parameter_set params;
    int    conversions = 0, settle = -1, start_code = -1;
    real   inputs [$];
    int    codes_out = 0, sweep_out = 0;
    bit    sweep;

    // Settings
    function automatic int count_argument(string name, int fallback);
        string word;
        int    value;
        if (!$value$plusargs({name, "=%s"}, word)) return fallback;
        if (!parse_count(word, value)) $fatal(1, "model_tb: +%s=%s is not a count", name, word);
        return value;
    endfunction

    function automatic void read_inputs(string file);
        int    handle, line_number = 0;
        string line;
        string words [$];
        real   volts;
        handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "model_tb: cannot open inputs %s", file);
        while ($fgets(line, handle) > 0) begin
            line_number++;
            if (split_words(line, words) == 0) continue;
            if (words.size() != 1 || !parse_real(words[0], volts))
                $fatal(1, "model_tb: inputs %s line %0d is not one voltage", file, line_number);
            inputs.push_back(volts);
        end
        $fclose(handle);
    endfunction

    function automatic int open_output(string name);
        string file;
        int    handle;
        if (!$value$plusargs({name, "=%s"}, file)) return 0;
        handle = $fopen(file, "w");
        if (handle == 0) $fatal(1, "model_tb: cannot write %s", file);
        return handle;
    endfunction

    // Columns of one conversion
    // Without +settle every conversion converts the whole list. With it, the list is spread over consecutive
    // conversions, COLUMNS at a time, from the first conversion after the settling ones; the other conversions
    // leave every column unused.
    function automatic int first_input(int conversion);
        return sweep ? (conversion - settle - 1) * COLUMNS : 0;
    endfunction

    function automatic void apply_inputs(int conversion);
        int first = first_input(conversion);
        for (int i = 0; i < COLUMNS; i++) begin
            column_used[i]  = first >= 0 && first + i < inputs.size();
            column_input[i] = column_used[i] ? inputs[first + i] : 0.0;
        end
    endfunction

    initial begin
        string word;
        params = load(COLUMNS);
        if ($value$plusargs("release_delay_ns=%s", word) && !parse_real(word, release_delay_ns))
            $fatal(1, "model_tb: +release_delay_ns=%s is not a number", word);
        if (release_delay_ns < 0.0) $fatal(1, "model_tb: the release delay cannot be negative");
        settle     = count_argument("settle", -1);
        start_code = count_argument("start_code", -1);
        if (start_code > 511) $fatal(1, "model_tb: +start_code=%0d lies outside 0 to 511", start_code);
        if ($value$plusargs("inputs=%s", word)) read_inputs(word);
        sweep = settle >= 0;
        if (!sweep && inputs.size() > COLUMNS)
            $fatal(1, "model_tb: %0d inputs for %0d columns need +settle=N", inputs.size(), COLUMNS);
        conversions = count_argument("conversions", sweep ? settle + (inputs.size() + COLUMNS - 1) / COLUMNS : 0);
        if (conversions == 0) $fatal(1, "model_tb: no +conversions=N");
        if (sweep && conversions < settle + (inputs.size() + COLUMNS - 1) / COLUMNS)
            $fatal(1, "model_tb: %0d conversions cannot settle %0d and convert %0d inputs", conversions, settle,
                   inputs.size());
        codes_out = open_output("codes");
        sweep_out = open_output("sweep");
        if (sweep_out != 0 && !sweep) $fatal(1, "model_tb: +sweep=FILE needs +settle=N");
        if (sweep && codes_out == 0 && sweep_out == 0)
            $fatal(1, "model_tb: a sweep needs +codes=FILE or +sweep=FILE");
        apply_inputs(1);

        fork
            forever #(params.period_ns / 2.0) clk = ~clk;
        join_none
        #(3.0 * params.period_ns) rst_n = 1'b1;
    end

    // Test-only start code
    // The logic's DAC register is written once from here, after the reset interval's decision count and before
    // the first release, so that the search starts from another code with nothing added to the RTL.
    initial begin
        wait (rst_n === 1'b1);
        if (start_code >= 0) begin
            repeat (10) @(posedge clk);
            @(negedge clk);
            dut.dac_code = 9'(start_code);
        end
    end

    // Records
    task automatic wait_for_record(int conversion);
        int waited = 0;
        do begin
            @(negedge clk);
            if (++waited > RECORD_WAIT) $fatal(1, "model_tb: no record of conversion %0d", conversion);
        end while (!result_valid);
    endtask

    // Ramp from the start trip
    function automatic real start_volts(int periods);
        return model.running_volts(model.trip_time[COLUMNS] + periods * params.period_ns);
    endfunction

    function automatic string rise_1023();
        if (model.trip_time[COLUMNS] < 0.0) return "nan";
        return $sformatf("%.9f", start_volts(1023) - start_volts(0));
    endfunction

    task automatic report_ramp(int conversion);
        if (model.trip_time[COLUMNS] < 0.0)
            $display("model ramp %0d untripped", conversion);
        else
            $display("model ramp %0d start_ns %.3f v_start %.9f v_end %.9f rise_1023 %s", conversion,
                     model.trip_time[COLUMNS] - model.released_at, start_volts(0), start_volts(1023), rise_1023());
    endtask

    // Codes of one conversion
    task automatic write_codes(int conversion);
        int first = first_input(conversion);
        int last  = first + COLUMNS < inputs.size() ? first + COLUMNS : inputs.size();
        if (codes_out != 0) begin
            $fwrite(codes_out, "%0d", conversion);
            for (int i = first; i >= 0 && i < last; i++) $fwrite(codes_out, " %0d", column_code[i - first]);
            $fwrite(codes_out, "\n");
            $fflush(codes_out);
        end
        if (sweep_out != 0) begin
            for (int i = first; i >= 0 && i < last; i++)
                $fwrite(sweep_out, "%.9f %0d\n", inputs[i], column_code[i - first]);
            $fflush(sweep_out);
        end
    endtask

    // Conversions
    // Each line is printed after the decision, with the code the ramp ran at and the logic's state after it.
    initial begin
        int    code;
        string rise;
        wait (rst_n === 1'b1);
        for (int conversion = 1; conversion <= conversions; conversion++) begin
            wait_for_record(conversion);
            code = model.released_code;
            rise = rise_1023();
            write_codes(conversion);
            report_ramp(conversion);
            apply_inputs(conversion + 1);
            repeat (2) @(negedge clk);
            $display("model conversion %0d dac %0d start %0d cal %0d half %0d tripped %0b tracking %0b window %0b rejected %0d rise_1023 %s",
                     conversion, code, start_count, cal_count, cal_half, cal_tripped, tracking, in_window, rejected,
                     rise);
            $fflush();
        end
        if (codes_out != 0) $fclose(codes_out);
        if (sweep_out != 0) $fclose(sweep_out);
        $display("model done %0d", conversions);
        $fflush();
        $finish;
    end

endmodule
