// =============================================================================
// search_tb.sv    code search against an ideal duty plant
// =============================================================================
`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// One controller and its plant
// -----------------------------------------------------------------------------
// The plant's duty falls by STEP points a code and crosses 50 % at crossing,
// held in quarter codes. The trial bits end on the largest code whose duty is
// still above 50 %, or 0 when no code is, and the dither then moves one code
// up when the mean of that code and the next is above 50 %. A crossing midway
// between two codes leaves the mean at exactly 50 %, which does not read as
// higher, so a tie keeps the lower code, the one above 50 %.
module search_lane #(
    parameter int SETTLE = 8
) (
    input  logic clock,
    output int   cases,
    output int   failures,
    output logic complete
);

    localparam int  CYCLE  = SETTLE + 2;
    localparam int  DITHER = 4 * CYCLE;
    localparam int  SEARCH = 5 * CYCLE;
    localparam real STEP   = 3.0;

    logic       reset_n   = 1'b0;
    logic       auto      = 1'b0;
    logic [3:0] code_pins = 4'b0000;
    logic       higher    = 1'b0;
    logic       strobe;
    logic       clear;
    logic [3:0] dly;
    logic       done;

    int         crossing  = 0;
    int         held [$];
    bit         window    = 1'b0;

    dly_trim #(.SETTLE(SETTLE)) controller (.*);

    initial begin
        cases    = 0;
        failures = 0;
        complete = 1'b0;
    end

    function automatic real duty(input int code);
        return 50.0 + STEP * (crossing / 4.0 - code);
    endfunction

    function automatic int last_above();
        int best = 0;
        for (int code = 0; code < 16; code++) begin
            if (duty(code) > 50.0) best = code;
        end
        return best;
    endfunction

    function automatic int nearest(input int code);
        if (code < 15 && (duty(code) + duty(code + 1)) / 2.0 > 50.0) return code + 1;
        return code;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 10) begin
            $display("SETTLE %0d, crossing %0.2f: %s", SETTLE, crossing / 4.0, what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Detector
    // -------------------------------------------------------------------------
    // The comparator output is noise except from the strobe to the edge that
    // reads it, so a read on any other cycle shows as a wrong code.
    //
    // The filter averages the SETTLE cycles before the strobe. They must hold
    // one code, or two neighbouring codes taking turns on every cycle; any
    // other mix is a strobe before the line has settled.
    always @(posedge strobe) begin
        real total;
        int  lowest;
        int  highest;
        int  changes;

        total   = 0.0;
        lowest  = 15;
        highest = 0;
        changes = 0;
        foreach (held[i]) begin
            total += duty(held[i]);
            if (held[i] < lowest)                lowest  = held[i];
            if (held[i] > highest)               highest = held[i];
            if (i > 0 && held[i] != held[i - 1]) changes++;
        end

        if (highest != lowest && (highest != lowest + 1 || changes != SETTLE - 1))
            fail($sformatf("strobe over codes %0d to %0d with %0d changes", lowest, highest, changes));

        higher = total / SETTLE > 50.0;
        window = 1'b1;
    end

    // Codes of the last SETTLE cycles, newest first
    always @(posedge clock) begin
        held.push_front(dly);
        if (held.size() > SETTLE) void'(held.pop_back());
        if (window && !strobe) #1 window = 1'b0;
    end

    always @(negedge clock) begin
        if (!window) higher = 1'($urandom);
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic search(input int quarters);
        int         trial_result;
        int         expected;
        logic [3:0] previous;

        cases++;
        crossing     = quarters;
        trial_result = last_above();
        expected     = nearest(trial_result);
        auto         = 1'b1;
        code_pins    = 4'($urandom);

        @(negedge clock) reset_n = 1'b0;
        @(negedge clock) reset_n = 1'b1;

        // Edges counted from the release of reset
        for (int count = 1; count <= SEARCH + 2 * CYCLE; count++) begin
            @(posedge clock);
            #1;
            if (strobe !== (count < SEARCH && count % CYCLE == SETTLE)) begin
                fail($sformatf("strobe %b after edge %0d", strobe, count));
            end
            if (clear !== (count % CYCLE == 0 || count >= SEARCH)) begin
                fail($sformatf("clear %b after edge %0d", clear, count));
            end
            if (done !== (count >= SEARCH)) begin
                fail($sformatf("done %b after edge %0d", done, count));
            end

            // Dither window
            if (count >= DITHER && count < SEARCH) begin
                if (trial_result == 15) begin
                    if (dly !== 4'd15) fail($sformatf("dly %0d after edge %0d, expected 15 held", dly, count));
                end else if (dly !== 4'(trial_result) && dly !== 4'(trial_result + 1)) begin
                    fail($sformatf("dly %0d after edge %0d, expected %0d or %0d",
                                   dly, count, trial_result, trial_result + 1));
                end else if (count > DITHER && dly === previous) begin
                    fail($sformatf("dly %0d again after edge %0d", dly, count));
                end
                previous = dly;
            end
        end

        if (dly !== 4'(expected)) fail($sformatf("code %0d, expected %0d", dly, expected));

        @(negedge clock) auto = 1'b0;
        repeat (8) begin
            code_pins = 4'($urandom);
            #1;
            if (dly !== code_pins) fail($sformatf("dly %b with auto low, pins %b", dly, code_pins));
            if (done !== 1'b0)     fail("done with auto low");
            if (strobe !== 1'b0)   fail("strobe with auto low");
            @(negedge clock);
        end
    endtask

    initial begin
        // Pins only, from power-up
        cases++;
        @(negedge clock) reset_n = 1'b1;
        for (int pins = 0; pins < 16; pins++) begin
            code_pins = 4'(pins);
            repeat (2 * CYCLE) begin
                @(negedge clock);
                if (dly !== code_pins) fail($sformatf("dly %b with auto low, pins %b", dly, code_pins));
                if (done !== 1'b0)     fail("done with auto low");
                if (strobe !== 1'b0)   fail("strobe with auto low");
            end
        end

        // Crossing on every code, a quarter either side and midway
        for (int code = 0; code < 16; code++) begin
            for (int quarter = 0; quarter < 4; quarter++) search(4 * code + quarter);
        end

        // Both ends: every code below 50 %, every code above
        search(-8);
        search(4 * 17);

        complete = 1'b1;
    end

endmodule

// -----------------------------------------------------------------------------
// Bench
// -----------------------------------------------------------------------------
module search_tb;

    localparam real PERIOD = 62.5;

    logic       clock = 1'b0;
    int         cases [2];
    int         failures [2];
    logic [1:0] complete;

    always #(PERIOD / 2) clock = ~clock;

    search_lane #(.SETTLE(8)) standard (
        .clock    (clock),
        .cases    (cases[0]),
        .failures (failures[0]),
        .complete (complete[0])
    );

    search_lane #(.SETTLE(2)) shortest (
        .clock    (clock),
        .cases    (cases[1]),
        .failures (failures[1]),
        .complete (complete[1])
    );

    initial begin
        wait (&complete);
        $display("%0d cases run", cases[0] + cases[1]);
        $display("failures = %0d", failures[0] + failures[1]);
        $finish(0);
    end

endmodule
