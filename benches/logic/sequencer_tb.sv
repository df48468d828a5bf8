// Skomon sequencer testbench
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real CLOCK_PERIOD = 6250.0;
    localparam int  MEASUREMENTS = 600;
    localparam int  SEED = 20261223;

    // Pins of the macro
    real        vdda = 3.3, vddd = 1.2, vss = 0.0, vref = 1.26, ce = 1.5;
    real        el, out;
    logic       clk = 1'b0;
    logic       clk_enable = 1'b1;
    logic       pd = 1'b1;
    logic [2:0] range_sel = 3'd1;
    logic       test_en = 1'b0;
    logic [4:0] test_code = 5'd16;
    logic       ready, abort;

    // Step the model's analog side coarsely, because only its logic is checked here
    skomon_model #(.STEP_NS(1000.0)) dut (
        .VDDA(vdda), .VDDD(vddd), .VSS(vss), .VREF(vref), .CE(ce),
        .EL(el), .OUT(out),
        .CLK(clk), .PD(pd), .RANGE(range_sel), .FREQ(3'd0),
        .TEST_EN(test_en), .TEST_CODE(test_code),
        .READY(ready), .ABORT(abort)
    );

    // Clock with a gate for stopped-clock episodes
    always begin
        #(CLOCK_PERIOD / 2);
        if (clk_enable) clk = 1'b1;
        #(CLOCK_PERIOD / 2);
        clk = 1'b0;
    end

    // Sine table, written out as the specification gives it
    int sine_table [16] = '{16, 22, 27, 30, 31, 30, 27, 22, 16, 10, 5, 2, 1, 2, 5, 10};

    // Reference behaviour, from the datasheet's operation section
    // A pin that changes on the clock edge itself may be sampled either way, so
    // such a sample holds both values, and the outputs after the edge tell which
    // one the sequencer took. Every other sample has one value.
    int         edges = 0;
    bit         sine_on = 1'b0;
    bit         sine_done = 1'b0;
    int         start_edge = 0;
    int         sine_index = 0;
    logic [2:0] sine_range = 3'd0;
    bit         test_low_seen = 1'b0;   // TEST_EN sample may be low
    bit         test_high_seen = 1'b0;  // TEST_EN sample may be high
    logic [2:0] range_before [2];       // RANGE samples of the last two edges, value before the edge
    logic [2:0] range_after [2];        // and value after it

    // Track the value each pin held before the current time step
    logic [2:0] range_held = 3'd1, range_prior = 3'd1;
    logic       test_held = 1'b0, test_prior = 1'b0;
    realtime    range_changed = -1.0, test_changed = -1.0;

    always @(range_sel) begin
        if ($realtime != range_changed) range_prior = range_held;
        range_held = range_sel;
        range_changed = $realtime;
    end

    always @(test_en) begin
        if ($realtime != test_changed) test_prior = test_held;
        test_held = test_en;
        test_changed = $realtime;
    end

    function automatic logic [2:0] range_at_edge_before();
        return (range_changed == $realtime) ? range_prior : range_sel;
    endfunction

    function automatic logic test_at_edge_before();
        return (test_changed == $realtime) ? test_prior : test_en;
    endfunction

    always @(posedge pd) begin
        edges      = 0;
        start_edge = 0;
        sine_on   = 1'b0;
        sine_done = 1'b0;
    end

    // Reference step at each rising edge
    // It reads the pins as they were just before the edge and 1 ps after it, and
    // the outputs 1 ps after it, once the edge has acted.
    always @(posedge clk) begin : reference_edge
        logic [2:0] range_early, sample_new, sample_old;
        logic       test_early;
        bit         can_start, range_split;
        range_early = range_at_edge_before();
        test_early  = test_at_edge_before();
        #0.001;

        if (!pd) begin
            edges = edges + 1;

            // TEST_EN sampled at the first edge after release
            if (edges == 1) begin
                test_low_seen  = (test_early == 1'b0) || (test_en == 1'b0);
                test_high_seen = (test_early == 1'b1) || (test_en == 1'b1);
            end

            // Sine running, 32 codes from the start edge
            if (sine_on) begin
                sine_index = sine_index + 1;
                if (sine_index == 32) begin
                    sine_on   = 1'b0;
                    sine_done = 1'b1;
                end

            // Start at edge 2 or later, once the RANGE samples of the two edges before agree
            end else if (!sine_done && edges >= 2 && test_low_seen) begin
                can_start = 1'b0;
                range_split = 1'b0;
                for (int a = 0; a < 2; a++)
                    for (int b = 0; b < 2; b++) begin
                        sample_new = a ? range_after[0] : range_before[0];
                        sample_old = b ? range_after[1] : range_before[1];
                        if (sample_new === sample_old) begin
                            if (ready === 1'b1 && dut.sequencer.rng === sample_new) can_start = 1'b1;
                        end else begin
                            range_split = 1'b1;
                        end
                    end
                if (ready === 1'b1) begin
                    if (!can_start)
                        fail($sformatf("sine started on range %0d, which two agreeing samples do not give", dut.sequencer.rng));
                    sine_on        = 1'b1;
                    sine_index     = 0;
                    start_edge     = edges;
                    sine_range     = dut.sequencer.rng;
                    test_high_seen = 1'b0;
                end else if (!range_split && !test_high_seen) begin
                    fail($sformatf("no sine at edge %0d, with TEST_EN sampled low and RANGE settled", edges));
                end else if (!range_split) begin
                    test_low_seen = 1'b0;
                end
            end
        end

        // Keep this edge's RANGE sample, with PD high too
        range_before[1] = range_before[0];
        range_after[1]  = range_after[0];
        range_before[0] = range_early;
        range_after[0]  = range_sel;
    end

    function automatic int expected_code();
        if (sine_on) return sine_table[sine_index % 16];
        if (test_en) return int'(test_code);
        return 16;
    endfunction

    function automatic logic [2:0] expected_range();
        if (pd) return 3'd0;
        if (sine_on) return sine_range;
        return range_sel;
    endfunction

    // Code seen by the DAC, from the thermometer lines
    int failures = 0;
    int checks = 0;

    function automatic int therm_code(input logic [30:0] lines);
        int count = 0;
        for (int i = 0; i < 31; i++)
            if (lines[i] === 1'b1) count++;
        return count;
    endfunction

    // Check for known lines, filled from line 0 up
    function automatic bit therm_legal(input logic [30:0] lines);
        for (int i = 0; i < 31; i++) begin
            if (lines[i] !== 1'b0 && lines[i] !== 1'b1) return 1'b0;
            if (i > 0 && lines[i] === 1'b1 && lines[i - 1] !== 1'b1) return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t: %s", $realtime, what);
    endtask

    // Compare outputs with the reference shortly after every event
    task automatic compare();
        int code;
        checks++;
        code = therm_code(dut.sequencer.therm);
        if (!therm_legal(dut.sequencer.therm))
            fail($sformatf("thermometer lines not a thermometer code: %b", dut.sequencer.therm));
        if (code != expected_code())
            fail($sformatf("code %0d, expected %0d", code, expected_code()));
        if (dut.sequencer.rng !== expected_range())
            fail($sformatf("range %0d, expected %0d", dut.sequencer.rng, expected_range()));
        if (ready !== sine_on)
            fail($sformatf("READY %b while the sine is %s", ready, sine_on ? "running" : "off"));
    endtask

    // Compare 30 ps after each event, off the 100 ps grid on which pins change
    always @(clk or pd or range_sel or test_en or test_code) begin
        #0.03;
        compare();
    end

    // Sine bookkeeping: its codes, range, hold before it, and how it ends
    int   sine_codes = 0;
    int   charge = 0;
    int   sines_completed = 0;
    int   sines_cut = 0;
    int   sines_checked_charge = 0;
    logic [2:0] range_at_start;
    int         ready_edge = 0;

    always @(posedge pd) ready_edge = 0;

    always @(posedge ready) begin
        sine_codes     = 0;
        charge         = 0;
        #0.002;
        range_at_start = dut.sequencer.rng;
        ready_edge     = edges;
    end

    // Count each code for one clock, as the electrode sees it
    always @(posedge clk) begin
        if (ready === 1'b1 && !pd) begin
            sine_codes++;
            charge += therm_code(dut.sequencer.therm) - 16;
            if (dut.sequencer.rng !== range_at_start)
                fail("range changed while the sine runs");
        end
    end

    // A sine ends with 32 codes and no net charge, or is cut by PD
    always @(negedge ready) begin
        #0.1;
        if (pd) begin
            sines_cut++;
        end else begin
            sines_completed++;
            if (sine_codes != 32)
                fail($sformatf("sine ended after %0d codes without PD", sine_codes));
            if (charge != 0)
                fail($sformatf("sine ended with %0d LSB cycles of net charge", charge));
            else
                sines_checked_charge++;
        end
    end

    // Step 1 ns off a clock edge, where the order of events would decide
    task automatic avoid_edge();
        real half = CLOCK_PERIOD / 2;
        real into = $realtime - half * $floor($realtime / half);
        if (into < 0.5 || half - into < 0.5) #1;
    endtask

    // Draw from one seeded stream, so the run repeats exactly
    integer seed = SEED;

    function automatic int draw(input int low, input int high);
        int unsigned value = $random(seed);
        return low + int'(value % (high - low + 1));
    endfunction

    // Move to the next rising edge, or within 1 ns of it, on a 100 ps grid
    task automatic to_edge(input int tenths);
        real half = CLOCK_PERIOD / 2;
        real into = $realtime - CLOCK_PERIOD * $floor($realtime / CLOCK_PERIOD);
        real wait_ns = half - into + tenths * 0.1;
        if (wait_ns < 0) wait_ns += CLOCK_PERIOD;
        if (wait_ns > 0) #(wait_ns);
    endtask

    // Random pin changes, on a clock edge, within 1 ns of one, or anywhere
    int changes_on_edge = 0;
    int changes_near_edge = 0;

    task automatic change_pins();
        int pick, tenths;
        case (draw(0, 3))
            0: begin
                to_edge(0);
                changes_on_edge++;
            end
            1: begin
                tenths = draw(-10, 10);
                to_edge(tenths);
                if (tenths == 0) changes_on_edge++;
                else changes_near_edge++;
            end
            default: avoid_edge();
        endcase
        pick = draw(0, 9);
        if (pick < 4) range_sel = 3'(draw(0, 7));
        else if (pick < 7) test_code = 5'(draw(0, 31));
        else test_en = ~test_en;
    endtask

    // Wait a random time, landing at, near or between clock edges
    task automatic random_wait(input real longest);
        real wait_ns;
        int  style = draw(0, 3);
        if (style == 0) begin
            wait_ns = draw(1, 20);
        end else if (style == 1) begin
            wait_ns = CLOCK_PERIOD * draw(1, int'(longest / CLOCK_PERIOD) + 1)
                      + ((draw(0, 1) == 1) ? 1.0 : -1.0) * draw(1, 5);
        end else begin
            wait_ns = draw(1, int'(longest));
        end
        #(wait_ns);
    endtask

    // Align to a rising clock edge, then move by an offset
    task automatic near_edge(input real offset);
        @(posedge clk);
        if (offset > 0) #(offset);
        else #(CLOCK_PERIOD + offset);
    endtask

    int directed_cases = 0;

    // Directed case around the start
    // PD is released 1 us after a rising edge (edge 0), and one pin changes by
    // offset ns from edge 1 or 2, then once more if a second edge is given. The
    // sine must start on the expected edge (0 for none, -1 for any edge, -2 for
    // a sine or none) and range (-1 for any).
    task automatic directed(input string name, input logic test_start, input logic [2:0] range_start,
                            input bit change_range, input int change_edge, input real offset, input int value,
                            input int second_edge, input real second_offset, input int second_value,
                            input int expect_edge, input int expect_range);
        realtime edge_zero, change_time;
        pd = 1'b1;
        test_en = test_start;
        range_sel = range_start;
        test_code = 5'd31;
        #(2 * CLOCK_PERIOD);
        to_edge(-100);
        edge_zero = $realtime + 10.0;
        change_time = edge_zero + change_edge * CLOCK_PERIOD + offset;

        // Release PD 1 us after edge 0, and change the pin before or after it
        if (change_time < edge_zero + 1000.0) begin
            #(change_time - $realtime);
            apply_change(change_range, value);
            #(edge_zero + 1000.0 - $realtime) pd = 1'b0;
        end else begin
            #(edge_zero + 1000.0 - $realtime) pd = 1'b0;
            #(change_time - $realtime);
            apply_change(change_range, value);
        end
        if (second_edge > 0) begin
            #(edge_zero + second_edge * CLOCK_PERIOD + second_offset - $realtime);
            range_sel = 3'(second_value);
        end

        // Check the start against the case's expectation
        #(edge_zero + 40 * CLOCK_PERIOD - $realtime);
        directed_cases++;
        if (expect_edge >= 0 && ready_edge != expect_edge)
            fail($sformatf("%s: READY rose at edge %0d, expected %0d", name, ready_edge, expect_edge));
        else if (expect_edge == -1 && ready_edge == 0)
            fail($sformatf("%s: no sine", name));
        else if (expect_range >= 0 && ready_edge > 0 && range_at_start !== 3'(expect_range))
            fail($sformatf("%s: sine on range %0d, expected %0d", name, range_at_start, expect_range));
        else if (ready_edge > 0)
            $display("%s: sine from edge %0d on range %0d", name, ready_edge, range_at_start);
        else
            $display("%s: no sine", name);
        pd = 1'b1;
        #(3 * CLOCK_PERIOD);
    endtask

    task automatic apply_change(input bit change_range, input int value);
        if (change_range) range_sel = 3'(value);
        else test_en = value[0];
    endtask

    task automatic directed_cases_run();
        // TEST_EN between release and edge 1, and between edges 1 and 2
        directed("TEST_EN falls before edge 1", 1, 3, 0, 1, -3000.0, 0, 0, 0.0, 0, 2, 3);
        directed("TEST_EN rises before edge 1", 0, 3, 0, 1, -3000.0, 1, 0, 0.0, 0, 0, -1);
        directed("TEST_EN falls after edge 1", 1, 3, 0, 1, 3000.0, 0, 0, 0.0, 0, 0, -1);
        directed("TEST_EN rises after edge 1", 0, 3, 0, 1, 3000.0, 1, 0, 0.0, 0, 2, 3);
        directed("TEST_EN rises 0.5 ns before edge 1", 0, 3, 0, 1, -0.5, 1, 0, 0.0, 0, 0, -1);
        directed("TEST_EN falls 0.5 ns before edge 1", 1, 3, 0, 1, -0.5, 0, 0, 0.0, 0, 2, 3);
        directed("TEST_EN rises 0.5 ns after edge 1", 0, 3, 0, 1, 0.5, 1, 0, 0.0, 0, 2, 3);
        directed("TEST_EN falls 0.5 ns after edge 1", 1, 3, 0, 1, 0.5, 0, 0, 0.0, 0, 0, -1);
        directed("TEST_EN rises on edge 1", 0, 3, 0, 1, 0.0, 1, 0, 0.0, 0, -2, -1);
        directed("TEST_EN falls on edge 1", 1, 3, 0, 1, 0.0, 0, 0, 0.0, 0, -2, -1);

        // RANGE on and next to the edges around the start
        directed("RANGE 3 to 4 on edge 0", 0, 3, 1, 0, 0.0, 4, 0, 0.0, 0, -1, 4);
        directed("RANGE 3 to 4 0.5 ns after edge 0", 0, 3, 1, 0, 0.5, 4, 0, 0.0, 0, 3, 4);
        directed("RANGE 3 to 4 0.5 ns before edge 1", 0, 3, 1, 1, -0.5, 4, 0, 0.0, 0, 3, 4);
        directed("RANGE 3 to 4 on edge 1", 0, 3, 1, 1, 0.0, 4, 0, 0.0, 0, -1, -1);
        directed("RANGE 3 to 4 0.5 ns after edge 1", 0, 3, 1, 1, 0.5, 4, 0, 0.0, 0, 2, 3);
        directed("RANGE 3 to 4 0.5 ns before edge 2", 0, 3, 1, 2, -0.5, 4, 0, 0.0, 0, 2, 3);
        directed("RANGE 3 to 4 on edge 2", 0, 3, 1, 2, 0.0, 4, 0, 0.0, 0, 2, 3);
        directed("RANGE 3 to 4 0.5 ns after edge 2", 0, 3, 1, 2, 0.5, 4, 0, 0.0, 0, 2, 3);
        directed("RANGE 3 to 4 before edge 1, to 5 before edge 2", 0, 3, 1, 1, -0.5, 4, 2, -0.5, 5, 4, 5);
        directed("RANGE 7 to 0 on edge 1, back to 7 on edge 2", 0, 7, 1, 1, 0.0, 0, 2, 0.0, 7, -1, -1);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("sequencer testbench: %0d measurements, seed %0d", MEASUREMENTS, SEED);

        #(3 * CLOCK_PERIOD + 100);
        directed_cases_run();
        $display("%0d directed cases, failures so far %0d", directed_cases, failures);

        for (int m = 0; m < MEASUREMENTS; m++) begin
            int kind;
            kind = draw(0, 9);
            if (m % 100 == 0) $display("measurement %0d, failures so far %0d", m, failures);

            // Set the pins in power-down
            range_sel = 3'(draw(0, 7));
            test_en   = (draw(0, 4) == 0);
            test_code = 5'(draw(0, 31));

            // Release PD near an edge or anywhere
            if (draw(0, 1) == 1) near_edge((draw(0, 1) == 1) ? 1.0 : -1.0);
            else #(draw(1, int'(CLOCK_PERIOD)));
            avoid_edge();
            pd = 1'b0;

            // Let the measurement run, with pin changes and a stopped clock now and then
            if (kind < 4) begin
                repeat (draw(0, 3)) begin
                    random_wait(40 * CLOCK_PERIOD);
                    change_pins();
                end
                #(40 * CLOCK_PERIOD);
            end else if (kind < 7) begin
                random_wait(36 * CLOCK_PERIOD);
            end else if (kind < 9) begin
                #(draw(1, int'(CLOCK_PERIOD) - 1));
            end else begin
                random_wait(20 * CLOCK_PERIOD);
                clk_enable = 1'b0;
                #(draw(2, 10) * CLOCK_PERIOD);
                change_pins();
                #(CLOCK_PERIOD);
                clk_enable = 1'b1;
                #(40 * CLOCK_PERIOD);
            end

            // Assert PD at an edge, near one, or anywhere, for a short or long time
            case (draw(0, 2))
                0: @(posedge clk);
                1: near_edge((draw(0, 1) == 1) ? 1.0 : -1.0);
                default: #(draw(1, int'(CLOCK_PERIOD)));
            endcase
            pd = 1'b1;
            if (draw(0, 1) == 1) #(draw(1, int'(CLOCK_PERIOD) - 1));
            else #(draw(2, 5) * CLOCK_PERIOD);
        end

        $display("sines completed %0d, cut by PD %0d, compared %0d times", sines_completed, sines_cut, checks);
        $display("random pin changes on a rising edge %0d, within 1 ns of one %0d", changes_on_edge, changes_near_edge);
        if (sines_completed < MEASUREMENTS / 4 || sines_cut < MEASUREMENTS / 10)
            fail("too few complete or cut sines for the checks to mean anything");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
