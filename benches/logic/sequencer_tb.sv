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
    logic       ready;

    // Step the model's analog side coarsely, because only its logic is checked here
    skomon_model #(.STEP_NS(1000.0)) dut (
        .VDDA(vdda), .VDDD(vddd), .VSS(vss), .VREF(vref), .CE(ce),
        .EL(el), .OUT(out),
        .CLK(clk), .PD(pd), .RANGE(range_sel),
        .TEST_EN(test_en), .TEST_CODE(test_code),
        .READY(ready)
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

    // Reference behaviour, counted in clock edges since release
    int         edges = 0;
    bit         sine_on = 1'b0;
    int         sine_index = 0;
    logic [2:0] sine_range = 3'd0;

    always @(posedge pd) begin
        edges   = 0;
        sine_on = 1'b0;
    end

    always @(posedge clk) begin
        if (!pd) begin
            edges = edges + 1;
            if (sine_on) begin
                sine_index = sine_index + 1;
                if (sine_index == 32) sine_on = 1'b0;
            end else if (edges == 2 && !test_en) begin
                sine_on    = 1'b1;
                sine_index = 0;
                sine_range = range_sel;
            end
        end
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

    always @(clk or pd or range_sel or test_en or test_code) begin
        #0.5;
        compare();
    end

    // Sine bookkeeping: its codes, range, hold before it, and how it ends
    int   sine_codes = 0;
    int   charge = 0;
    int   edges_at_start = 0;
    int   sines_completed = 0;
    int   sines_cut = 0;
    int   sines_checked_charge = 0;
    logic [2:0] range_at_start;

    always @(posedge ready) begin
        sine_codes     = 0;
        charge         = 0;
        edges_at_start = edges;
        range_at_start = dut.sequencer.rng;
        // A PD asserted on the starting edge itself cuts the sine at once.
        if (!pd && edges != 2)
            fail($sformatf("sine started %0d edges after release, expected 2", edges));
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

    // Random pin changes, kept off the clock edges
    task automatic change_pins();
        int pick;
        avoid_edge();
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

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("sequencer testbench: %0d measurements, seed %0d", MEASUREMENTS, SEED);

        #(3 * CLOCK_PERIOD + 100);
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
        if (sines_completed < MEASUREMENTS / 4 || sines_cut < MEASUREMENTS / 10)
            fail("too few complete or cut sines for the checks to mean anything");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
