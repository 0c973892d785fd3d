// Settling of the real logic and the model from a preset code, traced for comparison with the transistor loop.

`timescale 1ns / 1fs

module mandl_step_top;

    localparam real HOST_PERIOD_NS = 10.0;

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] PRESET = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;

    // PINS
    logic        ref_in = 1'b0;
    logic        en = 1'b0;
    logic        rst_n;
    logic        hclk = 1'b0;
    logic [2:0]  addr = 3'd0;
    logic [15:0] wdata = 16'd0;
    logic        we = 1'b0;
    logic        clk_logic, dec, high;
    logic [8:1]  samp;
    logic [3:0]  coarse;
    logic [63:1] unit;
    logic [5:0]  duty;
    logic        locked, lost, out_of_range, duty_locked;
    logic [15:0] rdata;

    mandl_logic logic_top (
        .clk(clk_logic), .rst_n, .en, .dec, .samp, .high, .hclk, .addr, .wdata, .we,
        .coarse, .unit, .duty, .duty_locked, .locked, .lost, .out_of_range, .rdata
    );

    mandl_analog analog (.ref_in, .en, .coarse, .unit, .duty, .clk_logic, .dec, .samp, .high);

    always @(locked) analog.locked_flag = locked;
    always @(duty_locked) analog.duty_locked_flag = duty_locked;

    // REFERENCE AND HOST CLOCK
    real period_ns = 2.5;
    real duty_cycle = 0.5;
    bit  running = 1'b0;

    always begin
        wait (running);
        ref_in = 1'b1;
        #(period_ns * duty_cycle);
        ref_in = 1'b0;
        #(period_ns * (1.0 - duty_cycle));
    end

    always #(HOST_PERIOD_NS / 2.0) hclk = ~hclk;

    task automatic write_register(input logic [2:0] where, input logic [15:0] value);
        @(negedge hclk);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge hclk);
        we = 1'b0;
        addr = STATUS;
    endtask

    // RUN
    // The restart with preset is written during the bias wait, so the logic takes it when the wait
    // ends. Cycles are printed from the write on, and the reader finds the preset in them. The CTRL
    // write clears CTRL.duty, since the transistor loop that this run is compared with has no duty
    // corrector.
    string constants;
    int    preset_coarse, preset_count, cycles;

    initial begin
        if (!$value$plusargs("constants=%s", constants)) $fatal(1, "give +constants=FILE");
        if (!$value$plusargs("period_ps=%f", period_ns)) $fatal(1, "give +period_ps=PS");
        if (!$value$plusargs("preset_coarse=%d", preset_coarse)) $fatal(1, "give +preset_coarse=N");
        if (!$value$plusargs("preset_count=%d", preset_count)) $fatal(1, "give +preset_count=N");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "give +cycles=N");
        void'($value$plusargs("seed=%d", analog.seed));
        void'($value$plusargs("duty=%f", duty_cycle));
        period_ns = period_ns * 1.0e-3;
        analog.load(constants);

        rst_n = 1'b0;
        running = 1'b1;
        #(10.0 * period_ns);
        @(negedge ref_in);
        rst_n = 1'b1;
        en = 1'b1;
        repeat (4) @(posedge hclk);
        write_register(PRESET, 16'((preset_coarse << 9) | preset_count));
        write_register(CTRL, 16'b1100);
        write_register(CTRL, 16'b0001);

        for (int n = 0; n < cycles; n++) begin
            @(posedge ref_in);
            #0.001;
            $display("cycle %0d error_ps %0.3f coarse %0d units %0d locked %0d", n, analog.phase_error_ps, coarse,
                     analog.units_on(unit), locked === 1'b1);
        end
        $display("model_assertions = %0d", analog.assertion_failures);
        $finish;
    end

endmodule
