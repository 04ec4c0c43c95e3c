// ------------------------------------------------------------------
// ashslope_model.sv  real-number DAC, ramp and comparators
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module ashslope_model #(
    parameter int COLUMNS = 256
) (
    input  logic               ramp_reset,
    input  logic [8:0]         dac_code,
    input  logic               start_enable,
    input  logic               cal_enable,
    input  logic [COLUMNS-1:0] column_enable,
    input  logic [COLUMNS-1:0] column_used,
    input  real                column_input [COLUMNS],
    input  real                release_delay_ns,
    output logic               start_trip,
    output logic               cal_trip,
    output logic [COLUMNS-1:0] column_trip
);

    import ashslope_params::*;

    localparam int START       = COLUMNS;
    localparam int CAL         = COLUMNS + 1;
    localparam int COMPARATORS = COLUMNS + 2;
    localparam realtime NEVER  = -1.0;

    parameter_set params;

    initial params = load(COLUMNS);

    // DAC
    function automatic real dac_volts(logic [8:0] code);
        return params.vdac[code];
    endfunction

    // V-to-I converter and mirror
    function automatic real ramp_current(real vdac);
        return params.k_mirror * (vdac - params.vtoi_offset) / params.r_v;
    endfunction

    // Integrator
    // The ramp holds its reset level until the release, then jumps by the release step and rises by
    // u + bend2 u^2 + bend3 u^3, where u = (IR / C_INT) (t - t_release) is the ideal rise.
    logic       held = 1'b1;
    logic [8:0] released_code;
    realtime    released_at = NEVER;
    real        slope_v_per_ns;

    function automatic real bent(real rise);
        return rise + params.bend2 * rise * rise + params.bend3 * rise * rise * rise;
    endfunction

    function automatic real bent_slope(real rise);
        return 1.0 + 2.0 * params.bend2 * rise + 3.0 * params.bend3 * rise * rise;
    endfunction

    // Running ramp, as if never reset
    function automatic real running_volts(realtime at);
        return params.reset_level + params.release_step + bent(slope_v_per_ns * (at - released_at));
    endfunction

    function automatic real ramp_volts(realtime at);
        return held ? params.reset_level : running_volts(at);
    endfunction

    // Largest ideal rise up to which the bent ramp still rises; zero when it has no peak
    function automatic real peak_rise();
        real a = 3.0 * params.bend3, b = 2.0 * params.bend2, root, peak = 0.0;
        real discriminant;
        if (a == 0.0) return b < 0.0 ? -1.0 / b : 0.0;
        discriminant = b * b - 4.0 * a;
        if (discriminant < 0.0) return 0.0;
        for (int sign = -1; sign <= 1; sign += 2) begin
            root = (-b + sign * $sqrt(discriminant)) / (2.0 * a);
            if (root > 0.0 && (peak == 0.0 || root < peak)) peak = root;
        end
        return peak;
    endfunction

    // Time at which the running ramp reaches a level
    // Newton steps on the cubic, kept inside a bracket on which the ramp rises, so that a strong bend cannot
    // send a step past the ramp's peak. A level above the peak is never reached.
    function automatic realtime crossing(real level);
        real target = level - params.reset_level - params.release_step;
        real low = 0.0, high, rise, next;
        if (target <= 0.0) return released_at;
        high = peak_rise();
        if (high == 0.0) begin
            high = target;
            while (bent(high) < target) high = 2.0 * high;
        end else if (bent(high) < target)
            return NEVER;
        rise = target < high ? target : 0.5 * high;
        for (int i = 0; i < 100; i++) begin
            if (bent(rise) > target) high = rise;
            else low = rise;
            next = rise - (bent(rise) - target) / bent_slope(rise);
            if (next < low || next > high) next = 0.5 * (low + high);
            if ((next > rise ? next - rise : rise - next) <= 1e-14 * target) return released_at + next / slope_v_per_ns;
            rise = next;
        end
        $fatal(1, "model: no crossing of %.6f V found on the bent ramp", level);
        return NEVER;
    endfunction

    // Release and reset, seen by the ramp a set delay after the logic's edges
    always @(ramp_reset) begin
        logic value;
        value = ramp_reset;
        #(release_delay_ns);
        if (value === 1'b0 && held) release_ramp();
        else if (value === 1'b1 && !held) reset_ramp();
    end

    // Comparators
    // Index COLUMNS is the start comparator at VREFL and COLUMNS + 1 the calibration comparator at VREFH.
    logic [COMPARATORS-1:0] enable;
    logic [COMPARATORS-1:0] armed = '0;
    logic [COMPARATORS-1:0] trip = '0;
    bit                     pending [COMPARATORS];
    int                     generation [COMPARATORS];
    realtime                trip_time [COMPARATORS];

    assign enable = {cal_enable, start_enable, column_enable & column_used};

    initial
        for (int k = 0; k < COMPARATORS; k++) trip_time[k] = NEVER;

    function automatic real level_of(int k);
        return k == START ? params.vrefl : k == CAL ? params.vrefh : column_input[k];
    endfunction

    function automatic comparator_law law_of(int k);
        return k == START ? params.start : k == CAL ? params.cal : params.column_law(k);
    endfunction

    task automatic schedule(int k, realtime at);
        int token;
        generation[k]++;
        token      = generation[k];
        pending[k] = 1'b1;
        fork
            begin
                #(at - $realtime);
                if (generation[k] == token) begin
                    pending[k]   = 1'b0;
                    trip[k]      = 1'b1;
                    trip_time[k] = $realtime;
                end
            end
        join_none
    endtask

    function automatic void cancel(int k);
        generation[k]++;
        pending[k] = 1'b0;
        trip[k]    = 1'b0;
    endfunction

    // Trip of one armed comparator
    task automatic evaluate(int k);
        comparator_law law = law_of(k);
        real           level = level_of(k);
        real           threshold = law.trip_level(level);
        realtime       crossed;
        if (trip[k] || pending[k]) return;
        if (ramp_volts($realtime) >= threshold) crossed = $realtime;
        else if (held) return;
        else crossed = crossing(threshold);
        if (crossed != NEVER) schedule(k, crossed + law.delay(level));
    endtask

    // Arming and disarming
    // One process follows every enable, which keeps the simulator from weighing a trigger for each comparator at
    // every time step.
    always @(enable)
        for (int k = 0; k < COMPARATORS; k++)
            if (enable[k] && !armed[k]) begin
                armed[k]     = 1'b1;
                trip_time[k] = NEVER;
                evaluate(k);
            end else if (!enable[k] && armed[k]) begin
                armed[k] = 1'b0;
                cancel(k);
            end

    task automatic release_ramp();
        real current = ramp_current(dac_volts(dac_code));
        released_code  = dac_code;
        slope_v_per_ns = 1e-9 * current / params.c_int;
        released_at    = $realtime;
        held           = 1'b0;
        for (int k = 0; k < COMPARATORS; k++)
            if (armed[k]) evaluate(k);
    endtask

    // A comparator whose level lies above the reset level falls with the ramp and is armed again by the next release.
    task automatic reset_ramp();
        held = 1'b1;
        for (int k = 0; k < COMPARATORS; k++)
            if (law_of(k).trip_level(level_of(k)) > params.reset_level) cancel(k);
    endtask

    assign start_trip  = trip[START];
    assign cal_trip    = trip[CAL];
    assign column_trip = trip[COLUMNS-1:0];

endmodule
