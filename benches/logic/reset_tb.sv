// Skomon sequencer reset test
`timescale 1ns / 1ps

module reset_tb;

    localparam real CLOCK_PERIOD = 6250.0;

    logic        clk = 1'b0;
    logic        pd;
    logic [2:0]  range_sel = 3'd3;
    logic        test_en = 1'b0;
    logic [4:0]  test_code = 5'd31;
    logic [30:0] therm;
    logic [2:0]  rng;
    logic        ready;

    skomon_seq sequencer (
        .clk(clk), .pd(pd), .range_sel(range_sel), .freq_sel(3'd0), .test_en(test_en),
        .test_code(test_code), .therm(therm), .rng(rng), .ready(ready)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Count unknown output bits once PD has been asserted
    int  unknowns = 0;
    int  samples = 0;
    bit  reset_seen = 1'b0;

    always @(posedge pd) reset_seen = 1'b1;

    task automatic sample(input string when);
        int bad = 0;
        samples++;
        foreach (therm[i]) if (therm[i] !== 1'b0 && therm[i] !== 1'b1) bad++;
        foreach (rng[i]) if (rng[i] !== 1'b0 && rng[i] !== 1'b1) bad++;
        if (ready !== 1'b0 && ready !== 1'b1) bad++;
        if (bad > 0) begin
            unknowns += bad;
            $display("unknown: %0d output bits at %0t (%s)", bad, $realtime, when);
        end
    endtask

    // Sample every 100 ns after the reset, and just after every input change
    initial begin
        wait (reset_seen);
        #0.1;
        forever begin
            sample("after reset");
            #100;
        end
    end

    always @(pd or range_sel or test_en or test_code) if (reset_seen) #0.1 sample("input change");

    // Run one measurement of each kind, with a stopped range change in the middle
    task automatic measure();
        #(1.3 * CLOCK_PERIOD) pd = 1'b0;
        #(10 * CLOCK_PERIOD) range_sel = 3'd6;
        #(30 * CLOCK_PERIOD) test_en = 1'b1;
        #(5 * CLOCK_PERIOD) test_code = 5'd2;
        #(3 * CLOCK_PERIOD) pd = 1'b1;
        test_en = 1'b0;
        #(2.2 * CLOCK_PERIOD) pd = 1'b0;
        #(45 * CLOCK_PERIOD) pd = 1'b1;
        test_en = 1'b1;
        #(1.7 * CLOCK_PERIOD) pd = 1'b0;
        #(8 * CLOCK_PERIOD) pd = 1'b1;
    endtask

    initial begin
        string start;
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("start=%s", start)) start = "high";

        // Power up with VDDD present and PD high or low
        if (start == "high") begin
            $display("reset test: PD high from power-up");
            pd = 1'b1;
        end else begin
            $display("reset test: PD low from power-up, then a 1 us PD pulse");
            pd = 1'b0;
            #(4.4 * CLOCK_PERIOD);
            if (therm !== 31'd0 && therm !== '1)
                $display("before any PD the outputs are %b %b %b, as the flip-flops power up", therm, rng, ready);
            pd = 1'b1;
            #1000 pd = 1'b0;
            #(2.6 * CLOCK_PERIOD) pd = 1'b1;
        end

        measure();
        #(CLOCK_PERIOD);

        $display("%0d samples after reset", samples);
        if (samples < 100) begin
            $display("error: too few samples after reset");
            unknowns += 1;
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
