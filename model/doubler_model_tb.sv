// =============================================================================
// doubler_model_tb.sv    duty of each output cycle from plusargs
// =============================================================================
`timescale 1fs/1fs

module doubler_model_tb;

    localparam real femtoseconds_per_ns = 1.0e6;

    real    period_ns;
    real    sq_duty_pct;
    real    advance_ns;
    real    compare_rise_ns;
    real    compare_fall_ns;
    real    fixed_rise_ns;
    real    fixed_fall_ns;
    real    servo_duty_pct;
    real    line_rise_ns;
    real    line_fall_ns;
    real    xor_ref_rise_ns;
    real    xor_ref_fall_ns;
    real    xor_qd_rise_ns;
    real    xor_qd_fall_ns;
    integer cycles;

    logic clk_in = 1'b0;
    wire  clk_out;

    doubler_model model (.*);

    // -------------------------------------------------------------------------
    // Plusargs
    // -------------------------------------------------------------------------
    string missing = "";

    function automatic real required_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            missing = {missing, " +", name};
            value = 0.0;
        end
        return value;
    endfunction

    task automatic read_plusargs;
        period_ns       = required_real("period_ns");
        sq_duty_pct     = required_real("sq_duty_pct");
        advance_ns      = required_real("advance_ns");
        compare_rise_ns = required_real("compare_rise_ns");
        compare_fall_ns = required_real("compare_fall_ns");
        fixed_rise_ns   = required_real("fixed_rise_ns");
        fixed_fall_ns   = required_real("fixed_fall_ns");
        servo_duty_pct  = required_real("servo_duty_pct");
        line_rise_ns    = required_real("line_rise_ns");
        line_fall_ns    = required_real("line_fall_ns");
        xor_ref_rise_ns = required_real("xor_ref_rise_ns");
        xor_ref_fall_ns = required_real("xor_ref_fall_ns");
        xor_qd_rise_ns  = required_real("xor_qd_rise_ns");
        xor_qd_fall_ns  = required_real("xor_qd_fall_ns");
        if (!$value$plusargs("cycles=%d", cycles))
            missing = {missing, " +cycles"};

        if (missing != "")
            $fatal(1, "doubler_model_tb: missing plusargs:%s", missing);
        if (cycles < 1)
            $fatal(1, "doubler_model_tb: +cycles=%0d, at least 1 is needed", cycles);
        if (period_ns <= 0.0)
            $fatal(1, "doubler_model_tb: +period_ns=%f is not positive", period_ns);
    endtask

    // -------------------------------------------------------------------------
    // Input clock
    // -------------------------------------------------------------------------
    // The first edge comes half a period in, so that the model's equations have
    // settled on the plusargs before sq starts.
    task automatic drive_clock;
        forever begin
            #(period_ns * femtoseconds_per_ns / 2.0) clk_in = 1'b1;
            #(period_ns * femtoseconds_per_ns / 2.0) clk_in = 1'b0;
        end
    endtask

    // -------------------------------------------------------------------------
    // Output cycles
    // -------------------------------------------------------------------------
    // Each ref edge of the first `cycles` input periods opens one output cycle,
    // and the next rising edge closes it.
    integer cycles_out = 0;

    task automatic measure_cycles;
        realtime rise_time;
        realtime fall_time;
        realtime next_time;
        logic    print_periods;

        print_periods = $test$plusargs("print_periods");
        @(posedge clk_out) rise_time = $realtime;

        repeat (2 * cycles) begin
            @(negedge clk_out) fall_time = $realtime;
            @(posedge clk_out) next_time = $realtime;
            if (print_periods)
                $display("period_ns = %.4f", (next_time - rise_time) / femtoseconds_per_ns);
            $display("duty_pct = %.4f", 100.0 * (fall_time - rise_time) / (next_time - rise_time));
            cycles_out = cycles_out + 1;
            rise_time  = next_time;
        end

        $display("cycles_out = %0d", cycles_out);
        $finish;
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    // A model that stops toggling would leave the clock running for ever, so
    // the run fails three periods after the last one measured.
    initial begin
        read_plusargs();
        fork
            drive_clock();
            measure_cycles();
            begin
                #((cycles + 3) * period_ns * femtoseconds_per_ns);
                $fatal(1, "doubler_model_tb: %0d of %0d output cycles after %0d input periods",
                       cycles_out, 2 * cycles, cycles + 3);
            end
        join
    end

endmodule
