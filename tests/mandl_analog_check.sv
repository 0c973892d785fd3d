// Directed checks of the real-number model with known constants, run by tests/test_model.py.

`timescale 1ns / 1fs

module mandl_analog_check;

    logic        ref_in = 1'b0;
    logic        en = 1'b0;
    logic [3:0]  coarse = 4'd0;
    logic [63:1] unit = '0;
    logic [5:0]  duty = 6'd32;
    logic        clk_logic, dec, high;
    logic [8:1]  samp;

    mandl_analog analog (.*);

    real period_ns = 2.5;

    always begin
        ref_in = 1'b1;
        #(period_ns / 2.0);
        ref_in = 1'b0;
        #(period_ns / 2.0);
    end

    task automatic set_code(input int c, input int f);
        coarse = 4'(c);
        for (int k = 1; k <= 63; k++) unit[k] = (f >= k);
    endtask

    task automatic settle;
        repeat (12) @(posedge clk_logic);
        #0.5;
    endtask

    // Sets the locked flag for a count of clk_logic edges.
    task automatic locked_for(input int edges);
        analog.locked_flag = 1'b1;
        repeat (edges) @(posedge clk_logic);
        #0.5;
        analog.locked_flag = 1'b0;
    endtask

    string constants, check;
    real   delay_ns;
    real   ratios [3] = '{0.5, 1.0, 2.0};

    initial begin
        if (!$value$plusargs("constants=%s", constants)) $fatal(1, "give +constants=FILE");
        if (!$value$plusargs("check=%s", check)) $fatal(1, "give +check=NAME");
        analog.load(constants);
        set_code(4, 32);
        en = 1'b1;
        #300;

        if (check == "delay") begin
            // a code whose delay is known from the constants, against two periods
            settle();
            $display("delay_ns = %0.6f", analog.line_delay_ns(analog.current_now($realtime) * analog.bias_share($realtime)));
            $display("error_ps = %0.3f", analog.phase_error_ps);
            $display("dec = %0d", dec);
            period_ns = 3.0;
            settle();
            $display("error_ps = %0.3f", analog.phase_error_ps);
            $display("dec = %0d", dec);
        end else if (check == "bank") begin
            // delays of half, one and two periods
            delay_ns = analog.line_delay_ns(analog.code_current(coarse, unit));
            foreach (ratios[i]) begin
                period_ns = delay_ns / ratios[i];
                settle();
                $display("samp = %b", samp);
            end
        end else if (check == "lag") begin
            settle();
            set_code(8, 32);
            #(analog.lag_ns);
            // 4/32 carries 178 units, and 8/32 carries 306 with its fine units at 2
            $display("share = %0.4f", (analog.current_now($realtime) - 178.0) / 128.0);
        end else if (check == "starved") begin
            set_code(0, 0);
            settle();
        end else if (check == "locked") begin
            analog.locked_flag = 1'b1;
            settle();
        end else if (check == "runs" || check == "runs_reversed") begin
            // long decisions at 2.5 ns and short ones at 3 ns, as in the delay check
            settle();
            locked_for(check == "runs" ? 5 : 12);
            period_ns = 3.0;
            settle();
            locked_for(check == "runs" ? 12 : 5);
            $display("longest_locked_run = %0d", analog.longest_locked_run);
            $display("locked_decisions = %0d", analog.locked_decisions);
        end else if (check == "run_gap") begin
            // two locked stretches of long decisions with an unlocked one between
            settle();
            locked_for(6);
            settle();
            locked_for(6);
            $display("longest_locked_run = %0d", analog.longest_locked_run);
            $display("locked_decisions = %0d", analog.locked_decisions);
        end else if (check == "run_reversal") begin
            // one locked stretch, its decisions turning from long to short
            settle();
            analog.locked_flag = 1'b1;
            repeat (7) @(posedge clk_logic);
            #0.5;
            period_ns = 3.0;
            repeat (20) @(posedge clk_logic);
            #0.5;
            analog.locked_flag = 1'b0;
            $display("longest_locked_run = %0d", analog.longest_locked_run);
            $display("locked_decisions = %0d", analog.locked_decisions);
        end else if (check == "duty" || check == "duty_reversed") begin
            // the period on the line's delay, so the duty flop flips at T/2, and one code either side
            delay_ns = analog.line_delay_ns(analog.code_current(coarse, unit));
            period_ns = delay_ns;
            for (int i = 0; i < 2; i++) begin
                duty = ((i == 0) == (check == "duty")) ? 6'd33 : 6'd31;
                settle();
                $display("duty_error_ps = %0.3f", analog.duty_error_ps);
                $display("high = %0d", high);
            end
        end else if (check == "duty_locked") begin
            // eight codes over the middle, about 89 ps against a limit of about 32 ps
            period_ns = analog.line_delay_ns(analog.code_current(coarse, unit));
            duty = 6'd40;
            settle();
            analog.duty_locked_flag = 1'b1;
            settle();
        end else if (check == "duty_locked_near") begin
            // one code over the middle stays inside the limit
            period_ns = analog.line_delay_ns(analog.code_current(coarse, unit));
            duty = 6'd33;
            settle();
            analog.duty_locked_flag = 1'b1;
            settle();
        end else if (check == "unknown") begin
            settle();
            coarse = 4'bx;
            settle();
        end
        $display("assertions = %0d", analog.assertion_failures);
        $finish;
    end

endmodule
