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
    logic [2:0] freq_sel = 3'd0;
    logic       test_en = 1'b0;
    logic [4:0] test_code = 5'd16;
    logic       ready, abort;

    // Step the model's analog side coarsely, because only its logic is checked here
    skomon_model #(.STEP_NS(10000.0)) dut (
        .VDDA(vdda), .VDDD(vddd), .VSS(vss), .VREF(vref), .CE(ce),
        .EL(el), .OUT(out),
        .CLK(clk), .PD(pd), .RANGE(range_sel), .FREQ(freq_sel),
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

    // Sine table, 16 + round(15 cos(2 pi (k + 1/2) / 16)) written out
    int sine_table [16] = '{31, 28, 24, 19, 13, 8, 4, 1, 1, 4, 8, 13, 19, 24, 28, 31};

    // Reference behaviour, from the datasheet's operation section
    // A pin that changes on the clock edge itself may be sampled either way, so
    // such a sample holds both values, and the outputs after the edge tell which
    // one the sequencer took. Every other sample has one value.
    int         edges = 0;
    bit         sine_on = 1'b0;
    bit         sine_done = 1'b0;
    int         start_edge = 0;
    int         sine_cycle = 0;
    logic [2:0] sine_range = 3'd0;
    logic [7:0] sine_freqs = 8'd1;      // FREQ values the start samples allow, one bit each
    bit         sine_departed = 1'b0;
    bit         test_low_seen = 1'b0;   // TEST_EN sample may be low
    bit         test_high_seen = 1'b0;  // TEST_EN sample may be high
    logic [2:0] range_before [2];       // RANGE samples of the last two edges, value before the edge
    logic [2:0] range_after [2];        // and value after it
    logic [2:0] freq_before [2];        // FREQ samples, as for RANGE
    logic [2:0] freq_after [2];

    // Track the value each pin held before the current time step
    logic [2:0] range_held = 3'd1, range_prior = 3'd1;
    logic [2:0] freq_held = 3'd0, freq_prior = 3'd0;
    logic       test_held = 1'b0, test_prior = 1'b0;
    realtime    range_changed = -1.0, freq_changed = -1.0, test_changed = -1.0;

    always @(range_sel) begin
        if ($realtime != range_changed) range_prior = range_held;
        range_held = range_sel;
        range_changed = $realtime;
    end

    always @(freq_sel) begin
        if ($realtime != freq_changed) freq_prior = freq_held;
        freq_held = freq_sel;
        freq_changed = $realtime;
    end

    always @(test_en) begin
        if ($realtime != test_changed) test_prior = test_held;
        test_held = test_en;
        test_changed = $realtime;
    end

    function automatic logic [2:0] range_at_edge_before();
        return (range_changed == $realtime) ? range_prior : range_sel;
    endfunction

    function automatic logic [2:0] freq_at_edge_before();
        return (freq_changed == $realtime) ? freq_prior : freq_sel;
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

    // Lowest FREQ still allowed for the running sine
    function automatic int sine_freq();
        for (int f = 0; f < 8; f++)
            if (sine_freqs[f]) return f;
        return 0;
    endfunction

    function automatic string freq_list(input logic [7:0] freqs);
        string text = "";
        for (int f = 0; f < 8; f++)
            if (freqs[f]) text = {text, (text == "") ? "" : " or ", $sformatf("%0d", f)};
        return text;
    endfunction

    // Advance the running sine by one edge
    // Each code lasts 2^FREQ cycles and the sine ends after 32 codes. A start
    // sample that may hold either of two FREQ values leaves both allowed, and
    // the codes after the edge rule out the one that the sequencer did not take.
    task automatic step_sine();
        logic [7:0] kept = 8'd0;
        bit         fits;
        sine_cycle = sine_cycle + 1;
        for (int f = 0; f < 8; f++) begin
            if (!sine_freqs[f]) continue;
            if (sine_cycle >= (32 << f)) fits = (ready === 1'b0);
            else fits = (ready === 1'b1) && (therm_code(dut.sequencer.therm) == sine_table[(sine_cycle >> f) % 16]);
            if (fits) kept[f] = 1'b1;
        end
        if (kept != 8'd0) begin
            sine_freqs = kept;
        end else if (!sine_departed) begin
            sine_departed = 1'b1;
            fail($sformatf("sine left the table at cycle %0d, FREQ %s at its start", sine_cycle, freq_list(sine_freqs)));
        end
        if (sine_cycle >= (32 << sine_freq())) begin
            sine_on   = 1'b0;
            sine_done = 1'b1;
        end
    endtask

    // Reference step at each rising edge
    // It reads the pins as they were just before the edge and 1 ps after it, and
    // the outputs 1 ps after it, once the edge has acted.
    always @(posedge clk) begin : reference_edge
        logic [2:0] range_early, freq_early, sample_new, sample_old;
        logic       test_early;
        logic [7:0] freq_fits;
        bit         range_fits, range_split, freq_split;
        range_early = range_at_edge_before();
        freq_early  = freq_at_edge_before();
        test_early  = test_at_edge_before();
        #0.001;

        if (!pd) begin
            edges = edges + 1;

            // TEST_EN sampled at the first edge after release
            if (edges == 1) begin
                test_low_seen  = (test_early == 1'b0) || (test_en == 1'b0);
                test_high_seen = (test_early == 1'b1) || (test_en == 1'b1);
            end

            // Sine running, 32 codes of 2^FREQ cycles from the start edge
            if (sine_on) begin
                step_sine();

            // Start at edge 2 or later, once the RANGE and FREQ samples of the two edges before agree
            end else if (!sine_done && edges >= 2 && test_low_seen) begin
                range_fits = 1'b0;
                range_split = 1'b0;
                freq_fits = 8'd0;
                freq_split = 1'b0;
                for (int a = 0; a < 2; a++)
                    for (int b = 0; b < 2; b++) begin
                        sample_new = a ? range_after[0] : range_before[0];
                        sample_old = b ? range_after[1] : range_before[1];
                        if (sample_new === sample_old) begin
                            if (ready === 1'b1 && dut.sequencer.rng === sample_new) range_fits = 1'b1;
                        end else begin
                            range_split = 1'b1;
                        end
                        sample_new = a ? freq_after[0] : freq_before[0];
                        sample_old = b ? freq_after[1] : freq_before[1];
                        if (sample_new === sample_old && !$isunknown(sample_new)) freq_fits[sample_new] = 1'b1;
                        else freq_split = 1'b1;
                    end
                if (ready === 1'b1) begin
                    if (!range_fits)
                        fail($sformatf("sine started on range %0d, which two agreeing samples do not give", dut.sequencer.rng));
                    if (freq_fits == 8'd0)
                        fail("sine started with no two agreeing FREQ samples");
                    sine_on        = 1'b1;
                    sine_cycle     = 0;
                    start_edge     = edges;
                    sine_range     = dut.sequencer.rng;
                    sine_freqs     = (freq_fits == 8'd0) ? 8'd1 : freq_fits;
                    sine_departed  = 1'b0;
                    test_high_seen = 1'b0;
                end else if (!range_split && !freq_split && !test_high_seen) begin
                    fail($sformatf("no sine at edge %0d, with TEST_EN sampled low and RANGE and FREQ settled", edges));
                end else if (!range_split && !freq_split) begin
                    test_low_seen = 1'b0;
                end
            end
        end

        // Keep this edge's RANGE and FREQ samples, with PD high too
        range_before[1] = range_before[0];
        range_after[1]  = range_after[0];
        range_before[0] = range_early;
        range_after[0]  = range_sel;
        freq_before[1]  = freq_before[0];
        freq_after[1]   = freq_after[0];
        freq_before[0]  = freq_early;
        freq_after[0]   = freq_sel;
    end

    function automatic int expected_code();
        if (sine_on) return sine_table[(sine_cycle >> sine_freq()) % 16];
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
        return $countones(lines);
    endfunction

    // Check for known lines, filled from line 0 up
    function automatic bit therm_legal(input logic [30:0] lines);
        return !$isunknown(lines) && ((lines & (lines + 31'd1)) == 31'd0);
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
    always @(clk or pd or range_sel or freq_sel or test_en or test_code) begin
        #0.03;
        compare();
    end

    // Sine bookkeeping: its cycles, charge, range and FREQ, and how it ends
    int         ready_cycles = 0;
    int         charge = 0;
    int         sines_completed = 0;
    int         sines_cut = 0;
    int         sines_checked_charge = 0;
    int         completed_by_freq [8] = '{0, 0, 0, 0, 0, 0, 0, 0};
    int         completed_cycles = -1;
    logic [2:0] range_at_start;
    logic [7:0] freqs_at_start;
    int         ready_edge = 0;

    always @(posedge pd) ready_edge = 0;

    always @(posedge ready) begin
        ready_cycles     = 0;
        charge           = 0;
        completed_cycles = -1;
        #0.002;
        range_at_start = dut.sequencer.rng;
        freqs_at_start = sine_freqs;
        ready_edge     = edges;
    end

    // Count each code for one clock, as the electrode sees it
    always @(posedge clk) begin
        if (ready === 1'b1 && !pd) begin
            ready_cycles++;
            charge += therm_code(dut.sequencer.therm) - 16;
            if (dut.sequencer.rng !== range_at_start)
                fail("range changed while the sine runs");
        end
    end

    // A sine lasts 32 x 2^FREQ cycles with no net charge, or is cut by PD
    always @(negedge ready) begin : sine_end
        int freq;
        #0.1;
        if (pd) begin
            sines_cut++;
        end else begin
            sines_completed++;
            completed_cycles = ready_cycles;
            freq = -1;
            for (int f = 0; f < 8; f++)
                if (freqs_at_start[f] && ready_cycles == (32 << f)) freq = f;
            if (freq < 0)
                fail($sformatf("READY lasted %0d cycles without PD, FREQ %s at the start", ready_cycles,
                               freq_list(freqs_at_start)));
            else
                completed_by_freq[freq]++;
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

    // FREQ for a measurement, mostly low because a sine at FREQ = 7 lasts 4096 cycles
    function automatic logic [2:0] draw_freq();
        int pick = draw(0, 63);
        if (pick < 32) return 3'd0;
        if (pick < 48) return 3'd1;
        if (pick < 56) return 3'd2;
        if (pick < 60) return 3'd3;
        if (pick < 61) return 3'd4;
        if (pick < 62) return 3'd5;
        if (pick < 63) return 3'd6;
        return 3'd7;
    endfunction

    // Random pin changes, on a clock edge, within 1 ns of one, or anywhere
    int changes_on_edge = 0;
    int changes_near_edge = 0;
    int freq_changes_in_sine = 0;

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
        if (pick < 3) begin
            range_sel = 3'(draw(0, 7));
        end else if (pick < 5) begin
            freq_sel = freq_sel ^ 3'(draw(1, 7));
            if (ready === 1'b1) freq_changes_in_sine++;
        end else if (pick < 7) begin
            test_code = 5'(draw(0, 31));
        end else begin
            test_en = ~test_en;
        end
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
    // PD is released 1 us after a rising edge (edge 0), and one pin (0 TEST_EN,
    // 1 RANGE, 2 FREQ) changes by offset ns from a given edge, then once more if
    // a second edge is given. The sine must start on the expected edge (0 for
    // none, -1 for any edge, -2 for a sine or none), range and FREQ (-1 for any),
    // and end before the case does.
    task automatic directed(input string name, input logic test_start, input logic [2:0] range_start,
                            input logic [2:0] freq_start, input int pin, input int change_edge, input real offset,
                            input int value, input int second_edge, input real second_offset, input int second_value,
                            input int expect_edge, input int expect_range, input int expect_freq);
        realtime edge_zero, change_time;
        int      longest_freq, case_cycles;
        pd = 1'b1;
        test_en = test_start;
        range_sel = range_start;
        freq_sel = freq_start;
        test_code = 5'd31;
        #(2 * CLOCK_PERIOD);
        to_edge(-100);
        edge_zero = $realtime + 10.0;
        change_time = edge_zero + change_edge * CLOCK_PERIOD + offset;

        // Long enough for the slowest sine the case allows
        longest_freq = freq_start;
        if (pin == 2 && value > longest_freq) longest_freq = value;
        if (pin == 2 && second_edge > 0 && second_value > longest_freq) longest_freq = second_value;
        if (expect_freq >= 0) longest_freq = expect_freq;
        case_cycles = 8 + (32 << longest_freq);

        // Release PD 1 us after edge 0, and change the pin before or after it
        if (change_time < edge_zero + 1000.0) begin
            #(change_time - $realtime);
            apply_change(pin, value);
            #(edge_zero + 1000.0 - $realtime) pd = 1'b0;
        end else begin
            #(edge_zero + 1000.0 - $realtime) pd = 1'b0;
            #(change_time - $realtime);
            apply_change(pin, value);
        end
        if (second_edge > 0) begin
            #(edge_zero + second_edge * CLOCK_PERIOD + second_offset - $realtime);
            apply_change(pin, second_value);
        end

        // Check the start, range and length against the case's expectation
        #(edge_zero + case_cycles * CLOCK_PERIOD - $realtime);
        directed_cases++;
        if (expect_edge >= 0 && ready_edge != expect_edge)
            fail($sformatf("%s: READY rose at edge %0d, expected %0d", name, ready_edge, expect_edge));
        else if (expect_edge == -1 && ready_edge == 0)
            fail($sformatf("%s: no sine", name));
        else if (expect_range >= 0 && ready_edge > 0 && range_at_start !== 3'(expect_range))
            fail($sformatf("%s: sine on range %0d, expected %0d", name, range_at_start, expect_range));
        else if (ready_edge > 0 && ready !== 1'b0)
            fail($sformatf("%s: sine still running after %0d cycles", name, case_cycles));
        else if (expect_freq >= 0 && ready_edge > 0 && completed_cycles != (32 << expect_freq))
            fail($sformatf("%s: READY lasted %0d cycles, expected %0d", name, completed_cycles, 32 << expect_freq));
        else if (ready_edge > 0)
            $display("%s: sine from edge %0d on range %0d, %0d cycles", name, ready_edge, range_at_start,
                     completed_cycles);
        else
            $display("%s: no sine", name);
        pd = 1'b1;
        #(3 * CLOCK_PERIOD);
    endtask

    task automatic apply_change(input int pin, input int value);
        case (pin)
            0: test_en = value[0];
            1: range_sel = 3'(value);
            default: freq_sel = 3'(value);
        endcase
    endtask

    task automatic directed_cases_run();
        // TEST_EN between release and edge 1, and between edges 1 and 2
        directed("TEST_EN falls before edge 1", 1, 3, 0, 0, 1, -3000.0, 0, 0, 0.0, 0, 2, 3, 0);
        directed("TEST_EN rises before edge 1", 0, 3, 0, 0, 1, -3000.0, 1, 0, 0.0, 0, 0, -1, 0);
        directed("TEST_EN falls after edge 1", 1, 3, 0, 0, 1, 3000.0, 0, 0, 0.0, 0, 0, -1, 0);
        directed("TEST_EN rises after edge 1", 0, 3, 0, 0, 1, 3000.0, 1, 0, 0.0, 0, 2, 3, 0);
        directed("TEST_EN rises 0.5 ns before edge 1", 0, 3, 0, 0, 1, -0.5, 1, 0, 0.0, 0, 0, -1, 0);
        directed("TEST_EN falls 0.5 ns before edge 1", 1, 3, 0, 0, 1, -0.5, 0, 0, 0.0, 0, 2, 3, 0);
        directed("TEST_EN rises 0.5 ns after edge 1", 0, 3, 0, 0, 1, 0.5, 1, 0, 0.0, 0, 2, 3, 0);
        directed("TEST_EN falls 0.5 ns after edge 1", 1, 3, 0, 0, 1, 0.5, 0, 0, 0.0, 0, 0, -1, 0);
        directed("TEST_EN rises on edge 1", 0, 3, 0, 0, 1, 0.0, 1, 0, 0.0, 0, -2, -1, 0);
        directed("TEST_EN falls on edge 1", 1, 3, 0, 0, 1, 0.0, 0, 0, 0.0, 0, -2, -1, 0);

        // RANGE on and next to the edges around the start
        directed("RANGE 3 to 4 on edge 0", 0, 3, 0, 1, 0, 0.0, 4, 0, 0.0, 0, -1, 4, 0);
        directed("RANGE 3 to 4 0.5 ns after edge 0", 0, 3, 0, 1, 0, 0.5, 4, 0, 0.0, 0, 3, 4, 0);
        directed("RANGE 3 to 4 0.5 ns before edge 1", 0, 3, 0, 1, 1, -0.5, 4, 0, 0.0, 0, 3, 4, 0);
        directed("RANGE 3 to 4 on edge 1", 0, 3, 0, 1, 1, 0.0, 4, 0, 0.0, 0, -1, -1, 0);
        directed("RANGE 3 to 4 0.5 ns after edge 1", 0, 3, 0, 1, 1, 0.5, 4, 0, 0.0, 0, 2, 3, 0);
        directed("RANGE 3 to 4 0.5 ns before edge 2", 0, 3, 0, 1, 2, -0.5, 4, 0, 0.0, 0, 2, 3, 0);
        directed("RANGE 3 to 4 on edge 2", 0, 3, 0, 1, 2, 0.0, 4, 0, 0.0, 0, 2, 3, 0);
        directed("RANGE 3 to 4 0.5 ns after edge 2", 0, 3, 0, 1, 2, 0.5, 4, 0, 0.0, 0, 2, 3, 0);
        directed("RANGE 3 to 4 before edge 1, to 5 before edge 2", 0, 3, 0, 1, 1, -0.5, 4, 2, -0.5, 5, 4, 5, 0);
        directed("RANGE 7 to 0 on edge 1, back to 7 on edge 2", 0, 7, 0, 1, 1, 0.0, 0, 2, 0.0, 7, -1, -1, 0);

        // FREQ on and next to the edges around the start
        directed("FREQ 0 to 2 on edge 0", 0, 3, 0, 2, 0, 0.0, 2, 0, 0.0, 0, -1, 3, 2);
        directed("FREQ 0 to 2 0.5 ns after edge 0", 0, 3, 0, 2, 0, 0.5, 2, 0, 0.0, 0, 3, 3, 2);
        directed("FREQ 0 to 2 0.5 ns before edge 1", 0, 3, 0, 2, 1, -0.5, 2, 0, 0.0, 0, 3, 3, 2);
        directed("FREQ 0 to 2 on edge 1", 0, 3, 0, 2, 1, 0.0, 2, 0, 0.0, 0, -1, 3, -1);
        directed("FREQ 0 to 2 0.5 ns after edge 1", 0, 3, 0, 2, 1, 0.5, 2, 0, 0.0, 0, 2, 3, 0);
        directed("FREQ 2 to 0 0.5 ns before edge 2", 0, 3, 2, 2, 2, -0.5, 0, 0, 0.0, 0, 2, 3, 2);
        directed("FREQ 2 to 0 on edge 2", 0, 3, 2, 2, 2, 0.0, 0, 0, 0.0, 0, 2, 3, 2);
        directed("FREQ 3 to 0 on edge 1, back to 3 on edge 2", 0, 3, 3, 2, 1, 0.0, 0, 2, 0.0, 3, -1, 3, -1);

        // FREQ changed while the sine runs, which must not reach it
        directed("FREQ 0 to 7 0.5 ns before the end of phase 3", 0, 1, 0, 2, 6, -0.5, 7, 0, 0.0, 0, 2, 1, 0);
        directed("FREQ 1 to 3 on the edge that ends phase 3", 0, 1, 1, 2, 10, 0.0, 3, 0, 0.0, 0, 2, 1, 1);
        directed("FREQ 2 to 0 0.5 ns after the second edge of phase 1", 0, 1, 2, 2, 7, 0.5, 0, 0, 0.0, 0, 2, 1, 2);
        for (int f = 0; f < 8; f++)
            directed($sformatf("FREQ %0d to %0d on the middle edge of the sine", f, (f + 4) % 8), 0, 7, 3'(f),
                     2, 2 + (16 << f), 0.0, (f + 4) % 8, 0, 0.0, 0, 2, 7, f);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("sequencer testbench: %0d measurements, seed %0d", MEASUREMENTS, SEED);

        #(3 * CLOCK_PERIOD + 100);
        directed_cases_run();
        $display("%0d directed cases, failures so far %0d", directed_cases, failures);

        for (int m = 0; m < MEASUREMENTS; m++) begin
            int  kind;
            real sine_ns;
            kind = draw(0, 9);
            if (m % 100 == 0) $display("measurement %0d, failures so far %0d", m, failures);

            // Set the pins in power-down
            range_sel = 3'(draw(0, 7));
            freq_sel  = draw_freq();
            sine_ns   = (32 << freq_sel) * CLOCK_PERIOD;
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
                    random_wait(sine_ns + 8 * CLOCK_PERIOD);
                    change_pins();
                end
                #(sine_ns + 8 * CLOCK_PERIOD);
            end else if (kind < 7) begin
                random_wait(sine_ns + 4 * CLOCK_PERIOD);
            end else if (kind < 9) begin
                #(draw(1, int'(CLOCK_PERIOD) - 1));
            end else begin
                random_wait(0.625 * sine_ns);
                clk_enable = 1'b0;
                #(draw(2, 10) * CLOCK_PERIOD);
                change_pins();
                #(CLOCK_PERIOD);
                clk_enable = 1'b1;
                #(sine_ns + 8 * CLOCK_PERIOD);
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
        $display("FREQ changes while READY is high %0d", freq_changes_in_sine);
        $display("sines completed at FREQ 0 to 7: %0d %0d %0d %0d %0d %0d %0d %0d", completed_by_freq[0],
                 completed_by_freq[1], completed_by_freq[2], completed_by_freq[3], completed_by_freq[4],
                 completed_by_freq[5], completed_by_freq[6], completed_by_freq[7]);
        if (sines_completed < MEASUREMENTS / 4 || sines_cut < MEASUREMENTS / 10 || freq_changes_in_sine < 20)
            fail("too few complete or cut sines or FREQ changes for the checks to mean anything");
        foreach (completed_by_freq[f])
            if (completed_by_freq[f] == 0) fail($sformatf("no complete sine at FREQ %0d", f));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
