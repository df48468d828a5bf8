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
    logic [4:0] test_code = 5'd0;

    skomon_model #(.LOAD(LOAD), .LOAD_OHMS(LOAD_OHMS), .STEP_NS(STEP_NS)) dut (
        .VDDA(vdda), .VDDD(vddd), .VSS(vss), .VREF(vref), .CE(ce),
        .EL(el), .OUT(out),
        .CLK(clk), .PD(pd), .RANGE(range_select), .FREQ(3'd0),
        .TEST_EN(test_en), .TEST_CODE(test_code),
        .READY(ready), .ABORT(abort)
    );

    // 160 kHz clock, first rising edge at 3.125 us
    initial begin
        #3125;
        forever begin
            clk = 1'b1;
            #3125;
            clk = 1'b0;
            #3125;
        end
    end

    string mode, path, pin;
    real   end_us, record_ns, charge;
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

    // Write EL, OUT, the DAC current, READY and ABORT
    task automatic record_state(input real stop_ns);
        while ($realtime <= stop_ns) begin
            $fwrite(file, "%.9e %.9e %.9e %.9e %0d %0d\n", $realtime * 1e-9, el, out, dut.dac_current, ready, abort);
            #(record_ns);
        end
    endtask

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

        else $fatal(1, "model_tb: unknown mode %s", mode);

        $fclose(file);
        $finish;
    end

endmodule
