// =============================================================================
// doubler_model.sv    edge-time model of the clock doubler
// =============================================================================
`timescale 1fs/1fs

module doubler_model (
    input  logic clk_in,
    output logic clk_out,

    input  real  period_ns,
    input  real  sq_duty_pct,
    input  real  advance_ns,
    input  real  compare_rise_ns,
    input  real  compare_fall_ns,
    input  real  fixed_rise_ns,
    input  real  fixed_fall_ns,
    input  real  servo_duty_pct,
    input  real  line_rise_ns,
    input  real  line_fall_ns,
    input  real  xor_ref_rise_ns,
    input  real  xor_ref_fall_ns,
    input  real  xor_qd_rise_ns,
    input  real  xor_qd_fall_ns
);

    localparam real femtoseconds_per_ns = 1.0e6;

    // ref is a SystemVerilog keyword, so the net takes the line's port name
    logic sq      = 1'b0;
    logic quad    = 1'b0;
    logic qd      = 1'b0;
    logic ref_out = 1'b0;

    initial clk_out = 1'b0;

    // -------------------------------------------------------------------------
    // Operating equations, in ns after the edge of sq named
    // -------------------------------------------------------------------------
    real sq_high_ns;
    real crossing_rise_ns;
    real crossing_fall_ns;
    real qd_high_unservoed_ns;
    real servo_shift_ns;
    real quad_rise_ns;
    real quad_fall_ns;

    always @* begin
        // Squarer
        sq_high_ns = sq_duty_pct / 100.0 * period_ns;

        // Triangle mean crossings through the comparator
        crossing_rise_ns = sq_high_ns / 2.0 - advance_ns + compare_rise_ns;
        crossing_fall_ns = (period_ns - sq_high_ns) / 2.0 - advance_ns + compare_fall_ns;

        // Duty servo
        qd_high_unservoed_ns = sq_high_ns + crossing_fall_ns + fixed_fall_ns
                             - crossing_rise_ns - fixed_rise_ns;
        servo_shift_ns       = (qd_high_unservoed_ns - servo_duty_pct / 100.0 * period_ns) / 2.0;

        // The servo moves the trip point, which shifts the two crossings by
        // equal times only while both ramps have the same slope. Off 50 % the
        // slopes differ by the squarer's duty error, a few fs at these shifts.
        quad_rise_ns = crossing_rise_ns + servo_shift_ns;
        quad_fall_ns = crossing_fall_ns - servo_shift_ns;
    end

    // -------------------------------------------------------------------------
    // Edges
    // -------------------------------------------------------------------------
    // Squarer delay is common to both XOR inputs and is left out
    always @(posedge clk_in) begin
        sq <= 1'b1;
        sq <= #(sq_high_ns * femtoseconds_per_ns) 1'b0;
    end

    // Quadrature path
    always @(posedge sq) quad <= #(quad_rise_ns * femtoseconds_per_ns) 1'b1;
    always @(negedge sq) quad <= #(quad_fall_ns * femtoseconds_per_ns) 1'b0;

    // Fixed channel
    always @(posedge quad) qd <= #(fixed_rise_ns * femtoseconds_per_ns) 1'b1;
    always @(negedge quad) qd <= #(fixed_fall_ns * femtoseconds_per_ns) 1'b0;

    // Trimmed channel
    always @(posedge sq) ref_out <= #(line_rise_ns * femtoseconds_per_ns) 1'b1;
    always @(negedge sq) ref_out <= #(line_fall_ns * femtoseconds_per_ns) 1'b0;

    // XOR and driver
    // Every ref edge raises clk_out and every qd edge lowers it. Each input
    // edge takes its own path through the gates, hence four delays.
    always @(posedge ref_out) clk_out <= #(xor_ref_rise_ns * femtoseconds_per_ns) 1'b1;
    always @(negedge ref_out) clk_out <= #(xor_ref_fall_ns * femtoseconds_per_ns) 1'b1;
    always @(posedge qd)      clk_out <= #(xor_qd_rise_ns  * femtoseconds_per_ns) 1'b0;
    always @(negedge qd)      clk_out <= #(xor_qd_fall_ns  * femtoseconds_per_ns) 1'b0;

    // -------------------------------------------------------------------------
    // Causality
    // -------------------------------------------------------------------------
    // A negative delay cannot be scheduled, so the run stops rather than
    // placing the edge at the wrong time.
    always @(posedge clk_in) begin
        if (sq_high_ns <= 0.0 || sq_high_ns >= period_ns)
            $fatal(1, "doubler_model: sq_duty_pct %f leaves sq no high or low phase", sq_duty_pct);
        if (quad_rise_ns < 0.0 || quad_fall_ns < 0.0)
            $fatal(1, "doubler_model: quad edge precedes its sq edge (%f and %f ns)",
                   quad_rise_ns, quad_fall_ns);
        if (fixed_rise_ns < 0.0 || fixed_fall_ns < 0.0 || line_rise_ns < 0.0
                || line_fall_ns < 0.0 || xor_ref_rise_ns < 0.0 || xor_ref_fall_ns < 0.0
                || xor_qd_rise_ns < 0.0 || xor_qd_fall_ns < 0.0)
            $fatal(1, "doubler_model: a channel or XOR delay is negative");
    end

endmodule
