// Skomon model testbench
`timescale 1ns / 1ps

module model_tb #(
    parameter LOAD      = "resistor",
    parameter real   LOAD_OHMS = 10e3,
    parameter real   STEP_NS   = 10.0
);

    real  vdda = 3.3, vddd = 1.2, vss = 0.0, vref = 1.26, ce = 1.5;
    real  el, out;
    logic clk = 1'b0, pd, test_en = 1'b0, ready, abort;
    logic [2:0] range_select = 3'd1;
    logic [2:0] freq_select = 3'd0;
    logic [4:0] test_code = 5'd0;
    bit   clock_on = 1'b1;

    skomon_model #(.LOAD(LOAD), .LOAD_OHMS(LOAD_OHMS), .STEP_NS(STEP_NS)) dut (
        .VDDA(vdda), .VDDD(vddd), .VSS(vss), .VREF(vref), .CE(ce),
        .EL(el), .OUT(out),
        .CLK(clk), .PD(pd), .RANGE(range_select), .FREQ(freq_select),
        .TEST_EN(test_en), .TEST_CODE(test_code),
        .READY(ready), .ABORT(abort)
    );

    // 160 kHz clock, first rising edge at 3.125 us, held low while clock_on is clear
    initial begin
        #3125;
        forever begin
            if (clock_on) clk = 1'b1;
            #3125;
            clk = 1'b0;
            #3125;
        end
    end

    string mode, path, pin;
    real   end_us, record_ns, charge, phase_ns, start_ns;
    integer file, number;

    // Write OUT, the load current and READY as the transistor benches do
    task automatic record_until(input real stop_ns);
        while ($realtime <= stop_ns) begin
            $fwrite(file, "%.9e %.9e %.9e %.9e %.9e %.9e\n",
                    $realtime * 1e-9, out, $realtime * 1e-9, dut.load_current,
                    $realtime * 1e-9, ready ? vddd : 0.0);
            #(record_ns);
        end
    endtask

    // Write EL, OUT, the DAC and load currents, READY and ABORT
    task automatic record_state(input real stop_ns);
        while ($realtime <= stop_ns) begin
            $fwrite(file, "%.9e %.9e %.9e %.9e %.9e %0d %0d\n", $realtime * 1e-9, el, out,
                    dut.dac_current, dut.load_current, ready, abort);
            #(record_ns);
        end
    endtask

    // Largest |EL - CE| while tracked
    real el_peak = 0.0;
    bit  track_peak = 1'b0;
    always @(el)
        if (track_peak && (el - ce > el_peak || ce - el > el_peak)) el_peak = el > ce ? el - ce : ce - el;

    // Raise PD at time 0 as an edge, because a declared value resets no flip-flop
    initial begin
        pd = 1'b1;
        if (!$value$plusargs("mode=%s", mode)) mode = "sine";
        if (!$value$plusargs("out=%s", path)) path = "model.dat";
        if (!$value$plusargs("end_us=%f", end_us)) end_us = 250.0;
        if (!$value$plusargs("record_ns=%f", record_ns)) record_ns = STEP_NS;
        if ($value$plusargs("vdda=%f", vdda)) ;
        if ($value$plusargs("vddd=%f", vddd)) ;
        if ($value$plusargs("range=%d", number)) range_select = number[2:0];
        if ($value$plusargs("freq=%d", number)) freq_select = number[2:0];

        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s", path);

        // Sequence from a long power-down, released at 20 us
        if (mode == "sine") begin
            $display("model_tb: sine on range %0d into %s, to %0.1f us", range_select, LOAD, end_us);
            #20000 pd = 1'b0;
            record_until(end_us * 1000.0);
        end

        // Net DAC current of codes 0 and 31 on every range, each from its own release
        else if (mode == "codes") begin
            $display("model_tb: codes 0 and 31 on ranges 1 to 7");
            test_en = 1'b1;
            for (int r = 1; r <= 7; r++) begin
                for (int k = 0; k < 2; k++) begin
                    range_select = r[2:0];
                    test_code = k == 0 ? 5'd0 : 5'd31;
                    pd = 1'b1;
                    #1000 pd = 1'b0;
                    #20000;
                    $fwrite(file, "%0d %0d %.9e\n", r, test_code, dut.dac_current);
                end
            end
        end

        // Mean load current of a full sequence on every range, and the code table
        else if (mode == "balance") begin
            for (int r = 1; r <= 7; r++) begin
                range_select = r[2:0];
                pd = 1'b1;
                #10000 pd = 1'b0;
                charge = 0.0;
                repeat (int'(250000.0 / record_ns)) begin
                    #(record_ns);
                    charge += dut.load_current * record_ns * 1e-9;
                end
                $fwrite(file, "net %0d %.9e %.9e\n", r, charge / 250e-6, dut.lsb[r]);
            end
            for (int r = 1; r <= 7; r++)
                for (int c = 0; c < 32; c++)
                    $fwrite(file, "current %0d %0d %.9e\n", r, c, dut.current[r][c]);
        end

        // One pin made unknown at 100 us, test code 31 until then
        else if (mode == "unknown") begin
            if (!$value$plusargs("pin=%s", pin)) pin = "range";
            $display("model_tb: %s unknown from 100 us", pin);
            test_en = 1'b1;
            test_code = 5'd31;
            #20000 pd = 1'b0;
            record_state(100000.0 - record_ns);
            if (pin == "pd") pd = 1'bx;
            else if (pin == "range") range_select = 3'bz1z;
            else if (pin == "freq") freq_select = 3'b0x0;
            else if (pin == "code") test_code = 5'b1x111;
            else $fatal(1, "model_tb: unknown pin %s", pin);
            record_state(end_us * 1000.0);
        end

        // VDDD dip to +dip_v from 60 to 70 us with test code 31, PD pulsed at 120 us
        else if (mode == "supervisor") begin
            real dip;
            if (!$value$plusargs("dip_v=%f", dip)) dip = 0.9;
            $display("model_tb: VDDD dip to %0.3f V", dip);
            test_en = 1'b1;
            test_code = 5'd31;
            #20000 pd = 1'b0;
            record_state(60000.0 - record_ns);
            vddd = dip;
            record_state(70000.0 - record_ns);
            vddd = 1.2;
            record_state(120000.0 - record_ns);
            pd = 1'b1;
            record_state(130000.0 - record_ns);
            pd = 1'b0;
            record_state(end_us * 1000.0);
        end

        // Clock stopped after its rising edge at stop_us, PD raised at pd_us
        // The test code is applied when +code is given, otherwise the sine runs.
        else if (mode == "clockstop") begin
            real stop_us, pd_us;
            if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 71.875;
            if (!$value$plusargs("pd_us=%f", pd_us)) pd_us = 150.0;
            if ($value$plusargs("code=%d", number)) begin
                test_en = 1'b1;
                test_code = number[4:0];
            end
            $display("model_tb: clock stopped after %0.3f us, PD at %0.1f us", stop_us, pd_us);
            #20000 pd = 1'b0;
            record_state(stop_us * 1000.0);
            clock_on = 1'b0;
            record_state(pd_us * 1000.0 - record_ns);
            pd = 1'b1;
            record_state(end_us * 1000.0);
        end

        // OUT and EL at 16 instants of every phase, from READY's rise to its fall
        // Each sample is taken 1 ps after its instant, so that an integration
        // step due at that instant has been taken.
        else if (mode == "spectrum") begin
            $display("model_tb: spectrum samples on range %0d, FREQ %0d, into %s", range_select, freq_select, LOAD);
            phase_ns = 6250.0 * (1 << freq_select);
            #20000 pd = 1'b0;
            track_peak = 1'b1;
            @(posedge ready);
            start_ns = $realtime;
            for (int k = 0; k < 32; k++)
                for (int j = 0; j < 16; j++) begin
                    #(start_ns + (k + j / 16.0) * phase_ns + 0.001 - $realtime);
                    $fwrite(file, "%0d %0d %.9e %.9e %.9e %0d\n", k, j, $realtime * 1e-9, el, out, ready);
                end
            $fwrite(file, "peak %.9e\n", el_peak);
        end

        else $fatal(1, "model_tb: unknown mode %s", mode);

        $fclose(file);
        $finish;
    end

endmodule
