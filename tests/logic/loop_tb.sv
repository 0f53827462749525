// =============================================================================
// loop_tb.sv    code search closed around the doubler model
// =============================================================================
`timescale 1fs/1fs

module loop_tb;

    localparam real femtoseconds_per_ns = 1.0e6;

    localparam int  SETTLE     = 8;
    localparam int  CYCLE      = SETTLE + 2;
    localparam int  SEARCH     = 5 * CYCLE;
    localparam int  MEASURED   = 4;
    localparam int  AFTER      = 32;
    localparam real DUTY_LOW   = 48.0;
    localparam real DUTY_HIGH  = 52.0;
    localparam real CODE_DELAY = 0.1 * femtoseconds_per_ns;

    // -------------------------------------------------------------------------
    // Corner parameters
    // -------------------------------------------------------------------------
    string path;
    string corner;

    real period_ns;
    real sq_duty_pct;
    real advance_ns;
    real compare_rise_ns;
    real compare_fall_ns;
    real fixed_rise_ns;
    real fixed_fall_ns;
    real servo_duty_pct;
    real xor_ref_rise_ns;
    real xor_ref_fall_ns;
    real xor_qd_rise_ns;
    real xor_qd_fall_ns;
    int  static_code;

    real line_rise_table [16];
    real line_fall_table [16];

    localparam int SCALARS = 13;

    string scalar_names [SCALARS] = '{
        "period_ns", "sq_duty_pct", "advance_ns", "compare_rise_ns", "compare_fall_ns",
        "fixed_rise_ns", "fixed_fall_ns", "servo_duty_pct", "xor_ref_rise_ns", "xor_ref_fall_ns",
        "xor_qd_rise_ns", "xor_qd_fall_ns", "code"
    };

    function automatic int scalar_index(input string name);
        for (int i = 0; i < SCALARS; i++) begin
            if (scalar_names[i] == name) return i;
        end
        return -1;
    endfunction

    // A number must fill its whole field, so "9.5ns" or "8.5" for a code is
    // refused rather than read as 9.5 or 8.
    task automatic parse_real(input string field, output real value, output bit ok);
        string rest;
        ok = $sscanf(field, "%f%s", value, rest) == 1;
    endtask

    task automatic parse_code(input string field, output int value, output bit ok);
        string rest;
        ok = $sscanf(field, "%d%s", value, rest) == 1 && value >= 0 && value <= 15;
    endtask

    task automatic read_parameters;
        int    file;
        int    line_number = 0;
        string line;
        string name;
        string first;
        string second;
        string extra;
        int    fields;
        int    index;
        int    code;
        real   value;
        bit    code_ok;
        bit    value_ok;
        real   scalars     [SCALARS];
        bit    scalar_seen [SCALARS];
        bit    rise_seen   [16];
        bit    fall_seen   [16];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "loop_tb: no +params=FILE given");
        corner = path;
        for (int i = path.len() - 1; i >= 0; i--) begin
            if (path[i] == "/") begin
                corner = path.substr(i + 1, path.len() - 1);
                break;
            end
        end

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "loop_tb: cannot open %s", path);

        while ($fgets(line, file) > 0) begin
            line_number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            fields = $sscanf(line, "%s %s %s %s", name, first, second, extra);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;

            // Per-code table of the trimmed channel
            if (name == "line_rise_ns" || name == "line_fall_ns") begin
                parse_code(first, code, code_ok);
                parse_real(second, value, value_ok);
                if (fields != 3 || !code_ok || !value_ok)
                    $fatal(1, "loop_tb: %s line %0d is unreadable: %s", corner, line_number, line);
                if (name == "line_rise_ns") begin
                    if (rise_seen[code])
                        $fatal(1, "loop_tb: %s line %0d repeats line_rise_ns %0d", corner, line_number, code);
                    line_rise_table[code] = value;
                    rise_seen[code]       = 1'b1;
                end else begin
                    if (fall_seen[code])
                        $fatal(1, "loop_tb: %s line %0d repeats line_fall_ns %0d", corner, line_number, code);
                    line_fall_table[code] = value;
                    fall_seen[code]       = 1'b1;
                end
                continue;
            end

            // Scalars
            index = scalar_index(name);
            if (index < 0 || fields != 2)
                $fatal(1, "loop_tb: %s line %0d is unreadable: %s", corner, line_number, line);
            if (name == "code") begin
                parse_code(first, code, value_ok);
                value = code;
            end else begin
                parse_real(first, value, value_ok);
            end
            if (!value_ok)
                $fatal(1, "loop_tb: %s line %0d is unreadable: %s", corner, line_number, line);
            if (scalar_seen[index])
                $fatal(1, "loop_tb: %s line %0d repeats %s", corner, line_number, name);
            scalars[index]     = value;
            scalar_seen[index] = 1'b1;
        end
        $fclose(file);

        // Completeness
        for (int i = 0; i < SCALARS; i++) begin
            if (!scalar_seen[i])
                $fatal(1, "loop_tb: %s gives no %s", corner, scalar_names[i]);
        end
        for (int i = 0; i < 16; i++) begin
            if (!rise_seen[i]) $fatal(1, "loop_tb: %s gives no line_rise_ns for code %0d", corner, i);
            if (!fall_seen[i]) $fatal(1, "loop_tb: %s gives no line_fall_ns for code %0d", corner, i);
        end

        period_ns       = scalars[0];
        sq_duty_pct     = scalars[1];
        advance_ns      = scalars[2];
        compare_rise_ns = scalars[3];
        compare_fall_ns = scalars[4];
        fixed_rise_ns   = scalars[5];
        fixed_fall_ns   = scalars[6];
        servo_duty_pct  = scalars[7];
        xor_ref_rise_ns = scalars[8];
        xor_ref_fall_ns = scalars[9];
        xor_qd_rise_ns  = scalars[10];
        xor_qd_fall_ns  = scalars[11];
        static_code     = int'(scalars[12]);

        if (period_ns <= 0.0)
            $fatal(1, "loop_tb: %s has period_ns %f, not positive", corner, period_ns);
    endtask

    // -------------------------------------------------------------------------
    // Model and controller
    // -------------------------------------------------------------------------
    logic       clk_in     = 1'b0;
    wire        clk_out;
    logic       reset_n    = 1'b0;
    logic       auto       = 1'b1;
    logic [3:0] code_pins  = 4'b0000;
    logic       higher     = 1'b0;
    wire        strobe;
    wire        clear;
    wire  [3:0] dly;
    wire        done;

    logic       loaded     = 1'b0;
    logic       closed     = 1'b0;
    logic [3:0] sweep_code = 4'd0;
    wire  [3:0] held_code;
    wire  [3:0] line_code;
    real        line_rise_ns;
    real        line_fall_ns;

    doubler_model model (.*);

    dly_trim #(.SETTLE(SETTLE)) controller (
        .clock     (clk_in),
        .reset_n   (reset_n),
        .auto      (auto),
        .code_pins (code_pins),
        .higher    (higher),
        .strobe    (strobe),
        .clear     (clear),
        .dly       (dly),
        .done      (done)
    );

    // The code reaches the line 0.1 ns after the clock edge. With no delay the
    // ref edge leaving on that same edge would take the old or the new code
    // by event order; this way it always takes the old one.
    assign #(CODE_DELAY) held_code = dly;
    assign line_code = closed ? held_code : sweep_code;

    initial begin
        wait (loaded);
        forever begin
            line_rise_ns = line_rise_table[line_code];
            line_fall_ns = line_fall_table[line_code];
            @(line_code);
        end
    end

    // -------------------------------------------------------------------------
    // Input clock
    // -------------------------------------------------------------------------
    // First edge half a period in
    task automatic drive_clock;
        forever begin
            #(period_ns * femtoseconds_per_ns / 2.0) clk_in = 1'b1;
            #(period_ns * femtoseconds_per_ns / 2.0) clk_in = 1'b0;
        end
    endtask

    // -------------------------------------------------------------------------
    // High time per input period and duty detector
    // -------------------------------------------------------------------------
    real        high_history      [SETTLE];
    real        length_history    [SETTLE];
    logic [3:0] rise_code_history [SETTLE];
    logic [3:0] fall_code_history [SETTLE];
    logic [3:0] rise_code;
    int         periods      = 0;
    bit         running      = 1'b0;
    realtime    period_start = 0;
    realtime    high_since   = 0;
    real        high_time    = 0.0;
    event       period_closed;

    function automatic real mean_duty(input int count);
        real high   = 0.0;
        real length = 0.0;
        for (int i = 1; i <= count; i++) begin
            high   += high_history[(periods - i) % SETTLE];
            length += length_history[(periods - i) % SETTLE];
        end
        return 100.0 * high / length;
    endfunction

    // The filter must see one code, or two neighbouring codes that each take
    // half the rising and half the falling ref edges. An uneven window returns
    // its codes, oldest first.
    function automatic string uneven_window();
        int         rises [16];
        int         falls [16];
        int         lowest  = 16;
        int         highest = -1;
        bit         unknown = 1'b0;
        string      codes   = "";
        logic [3:0] rise;
        logic [3:0] fall;

        foreach (rises[code]) begin
            rises[code] = 0;
            falls[code] = 0;
        end

        for (int i = SETTLE; i >= 1; i--) begin
            rise   = rise_code_history[(periods - i) % SETTLE];
            fall   = fall_code_history[(periods - i) % SETTLE];
            codes  = {codes, $sformatf(" %0d/%0d", rise, fall)};
            if ($isunknown(rise) || $isunknown(fall)) begin
                unknown = 1'b1;
            end else begin
                rises[rise]++;
                falls[fall]++;
            end
        end

        foreach (rises[code]) begin
            if (rises[code] + falls[code] > 0) begin
                if (code < lowest) lowest = code;
                highest = code;
            end
        end

        if (!unknown && highest == lowest) return "";
        if (!unknown && highest == lowest + 1 && rises[lowest] == rises[highest]
                && falls[lowest] == falls[highest]) return "";
        return codes;
    endfunction

    always @(clk_out) begin
        if (clk_out === 1'b1) high_since = $realtime;
        else if (running)     high_time += $realtime - high_since;
    end

    // The window closes on the edge that ends the strobe pulse, not the one
    // that starts it: the SETTLE periods then leave out the period just after
    // a code change, whose first ref edge still ran at the old code. In the
    // dither window that period holds the last trial code, so the window
    // covers dithered periods only.
    //
    // A period's rising ref edge leaves on its opening clock edge, before the
    // code moves, and so runs at the code of the period before.
    always @(posedge clk_in) begin
        string uneven;

        if (clk_out === 1'b1) begin
            high_time += $realtime - high_since;
            high_since = $realtime;
        end

        if (running) begin
            high_history[periods % SETTLE]      = high_time;
            length_history[periods % SETTLE]    = $realtime - period_start;
            rise_code_history[periods % SETTLE] = rise_code;
            fall_code_history[periods % SETTLE] = line_code;
            periods++;
        end
        running      = 1'b1;
        period_start = $realtime;
        high_time    = 0.0;
        rise_code    = line_code;

        if (strobe === 1'b1) begin
            uneven = uneven_window();
            if (uneven != "") fail($sformatf("uneven detector window, rising/falling codes%s", uneven));
            higher = mean_duty(SETTLE) > 50.0;
        end

        -> period_closed;
    end

    // -------------------------------------------------------------------------
    // Output cycles
    // -------------------------------------------------------------------------
    realtime cycle_rise [$];
    real     cycle_duty [$];
    realtime rise_time  = -1.0;
    realtime fall_time  = -1.0;

    always @(posedge clk_out) begin
        if (closed && rise_time >= 0.0 && fall_time > rise_time) begin
            cycle_rise.push_back(rise_time);
            cycle_duty.push_back(100.0 * (fall_time - rise_time) / ($realtime - rise_time));
        end
        rise_time = $realtime;
    end

    always @(negedge clk_out) fall_time = $realtime;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int  failures = 0;
    real own_duty [16];
    int  expected;

    function automatic void fail(input string what);
        failures++;
        $display("%s: %s", corner, what);
    endfunction

    // Duty of each code alone
    task automatic sweep_codes;
        @(period_closed);
        for (int code = 0; code < 16; code++) begin
            #(CODE_DELAY) sweep_code = 4'(code);
            repeat (1 + MEASURED) @(period_closed);
            own_duty[code] = mean_duty(MEASURED);
        end

        // Last code above 50 %, then the nearer of it and the next by their mean
        expected = 0;
        for (int code = 0; code < 16; code++) begin
            if (own_duty[code] > 50.0) expected = code;
        end
        if (expected < 15 && (own_duty[expected] + own_duty[expected + 1]) / 2.0 > 50.0)
            expected++;

        if ($test$plusargs("print_duties")) begin
            for (int code = 0; code < 16; code++)
                $display("%s: code %2d gives %.3f %%", corner, code, own_duty[code]);
        end
    endtask

    task automatic close_loop;
        realtime edge_time [$];
        string   done_error = "";
        int      done_edge  = 0;
        int      last_edge  = SEARCH + 2 * CYCLE;
        int      counted    = 0;
        int      outside    = 0;
        real     lowest     = 100.0;
        real     highest    = 0.0;
        realtime window_start;
        realtime window_end;
        string   cycles     = "no done";

        // Search from reset, auto high
        @(period_closed);
        #(CODE_DELAY) closed = 1'b1;
        repeat (2) @(period_closed);
        @(negedge clk_in) reset_n = 1'b1;
        edge_time.push_back($realtime);

        for (int edge_number = 1; edge_number <= last_edge; edge_number++) begin
            @(period_closed);
            edge_time.push_back($realtime);
            @(negedge clk_in);
            if (done !== (edge_number >= SEARCH) && done_error == "")
                done_error = $sformatf("done %b after edge %0d, documented to rise on edge %0d",
                                       done, edge_number, SEARCH);
            if (done === 1'b1 && done_edge == 0) begin
                done_edge = edge_number;
                last_edge = done_edge + AFTER + 2;
            end
        end

        if (done_edge == 0)
            done_error = $sformatf("done still low %0d edges after reset, documented to rise on edge %0d",
                                   last_edge, SEARCH);
        if (done_error != "") fail(done_error);

        if (dly !== 4'(expected))
            fail($sformatf("search ends on code %0d, expected %0d", dly, expected));

        // Output cycles after done
        // The ref edge leaving on the edge that raises done still runs at the
        // last dithered code, so the count starts one period later.
        if (done_edge != 0) begin
            window_start = edge_time[done_edge + 1];
            window_end   = edge_time[done_edge + 1 + AFTER];
            foreach (cycle_rise[i]) begin
                if (cycle_rise[i] >= window_start && cycle_rise[i] < window_end) begin
                    counted++;
                    if (cycle_duty[i] < lowest)  lowest  = cycle_duty[i];
                    if (cycle_duty[i] > highest) highest = cycle_duty[i];
                    if (cycle_duty[i] < DUTY_LOW || cycle_duty[i] > DUTY_HIGH) outside++;
                end
            end
            cycles = $sformatf("cycles after done %.2f to %.2f %%", lowest, highest);
        end

        if (own_duty[expected] < DUTY_LOW || own_duty[expected] > DUTY_HIGH) begin
            fail($sformatf("code %0d gives %.2f %% on its own, outside %.0f to %.0f %%, so the corner misses the window",
                           expected, own_duty[expected], DUTY_LOW, DUTY_HIGH));
        end else if (done_edge == 0) begin
            fail("output cycles not checked, as done never rose");
        end else begin
            if (counted != 2 * AFTER)
                fail($sformatf("%0d output cycles in the %0d periods after done, expected %0d",
                               counted, AFTER, 2 * AFTER));
            if (outside > 0)
                fail($sformatf("%0d of %0d output cycles after done outside %.0f to %.0f %% (%.2f to %.2f %%)",
                               outside, counted, DUTY_LOW, DUTY_HIGH, lowest, highest));
        end

        $display("%s: search ends on code %0d, expected %0d at %.2f %%, static code %0d; %s",
                 corner, dly, expected, own_duty[expected], static_code, cycles);
    endtask

    // Pins with auto low
    task automatic check_pins;
        logic [3:0] pins;

        @(negedge clk_in) auto = 1'b0;
        for (int i = 0; i < 5; i++) begin
            pins = i < 4 ? 4'(5 * i) : ~4'(expected);
            @(negedge clk_in) code_pins = pins;
            #(CODE_DELAY);
            if (dly !== pins) fail($sformatf("dly %b with auto low, pins %b", dly, pins));
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        read_parameters();
        loaded = 1'b1;
        fork
            drive_clock();
        join_none

        sweep_codes();
        close_loop();
        check_pins();

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
