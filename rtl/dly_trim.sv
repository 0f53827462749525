// =============================================================================
// dly_trim.sv    successive-approximation search for the delay-line code
// =============================================================================

module dly_trim #(
    parameter int SETTLE = 8
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       auto,
    input  logic [3:0] code_pins,
    input  logic       higher,
    output logic       strobe,
    output logic       clear,
    output logic [3:0] dly,
    output logic       done
);

    localparam int         LAST  = SETTLE + 1;
    localparam int         WIDTH = $clog2(LAST + 1);
    localparam logic [3:0] START = 4'b1000;

    logic [WIDTH-1:0] count;
    logic [3:0]       trial;
    logic [3:0]       code;
    logic             upper;
    logic             finished;
    logic             dither;
    logic             top;

    assign dither = trial == 4'b0000;
    assign top    = &code;

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    // auto is a static pin taken without a synchroniser. From the idle state
    // only count[0] and clear can change as it rises, so a rise close to the
    // clock just starts the search one cycle later; SETTLE of 2 or more keeps
    // it so.
    //
    // The detector integrates over the SETTLE periods between clear falling
    // and strobe falling, and decides as strobe falls. clear holds it reset
    // through the period after each code change, whose first edge of ref
    // still ran at the old code.
    //
    // The detector only tells above from below 50 %, so the window after the
    // four trial bits alternates dly between code and code + 1 on every cycle
    // and the filter sees their mean duty. higher then means 50 % lies nearer
    // code + 1. Code 15 has no neighbour above, so it sits out the window and
    // stays. SETTLE must be even for the two codes to share the window.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            count    <= '0;
            strobe   <= 1'b0;
            clear    <= 1'b1;
            trial    <= START;
            code     <= START;
            upper    <= 1'b0;
            finished <= 1'b0;
        end else if (!auto) begin
            count    <= '0;
            strobe   <= 1'b0;
            clear    <= 1'b1;
            trial    <= START;
            code     <= START;
            upper    <= 1'b0;
            finished <= 1'b0;
        end else if (!finished) begin
            strobe <= count == WIDTH'(SETTLE - 1);
            clear  <= count == WIDTH'(LAST);
            upper  <= dither && !top && !upper && count != WIDTH'(LAST);

            if (count == WIDTH'(LAST)) begin
                count    <= '0;
                trial    <= trial >> 1;
                finished <= dither;

                if (!dither)
                    code <= (higher ? code : code & ~trial) | (trial >> 1);
                else if (higher && !top)
                    code <= code + 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // done rises 5 * (SETTLE + 2) edges after the search starts
    assign dly  = auto ? code + upper : code_pins;
    assign done = finished & auto;

endmodule
