// Behavioural line behind the port list of the analog model, used until the model is in the repository.

`timescale 1ns / 1ps

module mandl_analog (
    input  wire        ref_in,
    input  wire        en,
    input  wire [3:0]  coarse,
    input  wire [63:1] unit,
    output logic       clk_logic,
    output logic       dec,
    output logic [8:1] samp
);

    // CONSTANTS
    real line_fixed_ns, line_gain, base_current, unit_current;
    real coarse_weight [3:0];
    real pd_offset_ps, pd_window_ps, clock_lag_ns, retime_ns;

    real speed = 1.0;
    int  seed = 1;

    logic locked_flag = 1'b0;
    int   assertion_failures = 0;

    localparam real DEAD_NS = 1.0e6;

    // Reads the lines it needs from the model's parameter file and passes over the rest.
    task load(input string path);
        int    file, found, given;
        string line, name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "mandl_analog: can't open %s", path);
        given = 0;
        while ($fgets(line, file)) begin
            found = $sscanf(line, "%s %f", name, value);
            if (found <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (found != 2) $fatal(1, "mandl_analog: %s: line not understood: %s", path, line);
            given++;
            if (name == "line_fixed_ns")       line_fixed_ns = value;
            else if (name == "line_gain")      line_gain = value;
            else if (name == "base_current")   base_current = value;
            else if (name == "coarse_weight3") coarse_weight[3] = value;
            else if (name == "coarse_weight2") coarse_weight[2] = value;
            else if (name == "coarse_weight1") coarse_weight[1] = value;
            else if (name == "coarse_weight0") coarse_weight[0] = value;
            else if (name == "unit_current")   unit_current = value;
            else if (name == "pd_offset_ps")   pd_offset_ps = value;
            else if (name == "pd_window_ps")   pd_window_ps = value;
            else if (name == "clock_lag_ns")   clock_lag_ns = value;
            else if (name == "retime_ns")      retime_ns = value;
            else                               given--;
        end
        $fclose(file);
        if (given != 12) $fatal(1, "mandl_analog: %s gives %0d of the 12 constants read here", path, given);
    endtask

    // LINE
    function automatic int units_on(input logic [63:1] bits);
        units_on = 0;
        for (int k = 1; k <= 63; k++) units_on += (bits[k] === 1'b1);
    endfunction

    function automatic real code_current(input logic [3:0] c, input logic [63:1] bits);
        code_current = base_current + unit_current * units_on(bits);
        for (int i = 0; i < 4; i++)
            if (c[i] === 1'b1) code_current += coarse_weight[i];
    endfunction

    function automatic real line_delay_ns(input real current);
        if (current <= 0.0) return DEAD_NS;
        return line_fixed_ns + speed * line_gain / current;
    endfunction

    // REFERENCE AND DIVIDER
    real last_rise = -1.0, period_ns = 5.0, duty = 0.5;
    logic [1:0] divider = 2'd0;

    initial begin
        clk_logic = 1'b0;
        dec = 1'b0;
        samp = '0;
    end

    always @(posedge ref_in) begin
        if (last_rise >= 0.0) period_ns = $realtime - last_rise;
        last_rise = $realtime;
        divider <= divider + 2'd1;
        if (divider[0]) clk_logic <= #(clock_lag_ns) ~clk_logic;
    end

    always @(negedge ref_in)
        if (last_rise >= 0.0) duty = ($realtime - last_rise) / period_ns;

    // SAMPLES
    // A reader k eighths down the line samples the reference k*D/8 before the p0
    // edge. A sample within half the window of an edge is random.
    function automatic real tap_phase(input real delay_ns, input int k);
        real lag;
        lag = k * (delay_ns - (k == 8 ? pd_offset_ps * 1.0e-3 : 0.0)) / 8.0 / period_ns;
        return $ceil(lag) - lag;
    endfunction

    function automatic logic tap(input real delay_ns, input int k);
        real phase, distance;
        phase = tap_phase(delay_ns, k);
        distance = (phase < 1.0 - phase) ? phase : 1.0 - phase;
        if ((phase > duty ? phase - duty : duty - phase) < distance)
            distance = phase > duty ? phase - duty : duty - phase;
        if (2.0 * distance * period_ns * 1.0e3 < pd_window_ps)
            return logic'($random(seed) & 1);
        return tap_phase(delay_ns, k) < duty;
    endfunction

    always @(posedge clk_logic) begin
        real delay_ns;
        logic [8:1] bank;
        delay_ns = (en === 1'b1) ? line_delay_ns(code_current(coarse, unit)) : DEAD_NS;
        for (int k = 1; k <= 8; k++) bank[k] = (delay_ns >= DEAD_NS) ? 1'b0 : tap(delay_ns, k);
        dec <= #(retime_ns) (delay_ns >= DEAD_NS) ? 1'b0 : tap(delay_ns, 8);
        samp <= #(retime_ns) bank;
    end

endmodule
