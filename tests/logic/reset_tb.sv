// =============================================================================
// reset_tb.sv    unknowns on the controller's outputs around reset
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 62.5;
    localparam int  SETTLE = 8;
    localparam int  DITHER = 4 * (SETTLE + 2);
    localparam int  SEARCH = 5 * (SETTLE + 2);

    logic       clock     = 1'b0;
    logic       reset_n   = 1'b1;
    logic [3:0] code_pins = 4'b0000;
    logic       higher    = 1'b0;
    logic       running   = 1'b0;
    int         unknowns  = 0;
    int         samples   = 0;

    // -------------------------------------------------------------------------
    // Controllers
    // -------------------------------------------------------------------------
    // Two copies, one powered up with auto low and one with it high: the
    // idle state's own clear would hide a missing reset value from the first.
    logic [1:0] auto = 2'b10;
    logic [1:0] strobe;
    logic [1:0] clear;
    logic [3:0] dly [2];
    logic [1:0] done;

    for (genvar i = 0; i < 2; i++) begin : copy
        dly_trim #(.SETTLE(SETTLE)) controller (
            .clock     (clock),
            .reset_n   (reset_n),
            .auto      (auto[i]),
            .code_pins (code_pins),
            .higher    (higher),
            .strobe    (strobe[i]),
            .clear     (clear[i]),
            .dly       (dly[i]),
            .done      (done[i])
        );
    end

    // -------------------------------------------------------------------------
    // Output samples
    // -------------------------------------------------------------------------
    // The clock stays still until reset is first asserted, so a register
    // without a reset still holds X at the first edges sampled.
    always @(posedge clock or negedge clock) begin
        if (running) begin
            for (int i = 0; i < 2; i++) begin
                samples += 4;
                if ($isunknown(strobe[i])) unknowns++;
                if ($isunknown(clear[i]))  unknowns++;
                if ($isunknown(dly[i]))    unknowns++;
                if ($isunknown(done[i]))   unknowns++;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) begin
            @(negedge clock);
            code_pins = 4'($urandom);
            higher    = 1'($urandom);
        end
    endtask

    initial begin
        #5 reset_n = 1'b0;
        running = 1'b1;
        #5 forever #(PERIOD / 2) clock = ~clock;
    end

    initial begin
        // First reset, from power-up
        wait (running);
        cycles(4);
        reset_n = 1'b1;
        cycles(SEARCH + 10);

        // Reset again with auto low in both
        auto = 2'b00;
        cycles(3);
        reset_n = 1'b0;
        cycles(4);
        reset_n = 1'b1;
        cycles(20);

        // Reset again with auto high in both, held over a whole search
        auto = 2'b11;
        cycles(3);
        reset_n = 1'b0;
        cycles(4);
        reset_n = 1'b1;
        cycles(SEARCH + 10);

        // Reset between edges, part way through a search
        cycles(SETTLE + 5);
        #(PERIOD / 4) reset_n = 1'b0;
        cycles(3);
        #(PERIOD / 4) reset_n = 1'b1;
        cycles(SEARCH / 2);

        // auto dropped and raised again
        auto = 2'b00;
        cycles(10);
        auto = 2'b11;
        cycles(SEARCH + 10);

        // Reset between edges inside the dither window
        auto = 2'b00;
        cycles(3);
        auto = 2'b11;
        cycles(DITHER + 3);
        #(PERIOD / 4) reset_n = 1'b0;
        cycles(3);
        #(PERIOD / 4) reset_n = 1'b1;
        cycles(SEARCH + 10);

        $display("%0d output samples checked", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
