// Skomon real-number model
`timescale 1ns / 1ps

module skomon_model #(
    parameter      LOAD           = "resistor",  // resistor, randles, short or open
    parameter real LOAD_OHMS      = 10e3,
    parameter real RANDLES_SERIES = 1e3,
    parameter real RANDLES_CDL    = 150e-9,
    parameter real RANDLES_RCT    = 100e3,
    parameter real STEP_NS        = 10.0
) (
    input  real        VDDA, VDDD, VSS, VREF, CE,
    output real        EL, OUT,
    input  logic       CLK, PD,
    input  logic [2:0] RANGE,
    input  logic [2:0] FREQ,
    input  logic       TEST_EN,
    input  logic [4:0] TEST_CODE,
    output logic       READY,
    output logic       ABORT
);

    // Parameters, typical defaults
    // Scalar defaults are the tt figures of the model bench. A parameter file
    // named by +skomon_params=PATH replaces any of them at time 0.
    real lsb [1:7];
    real current [1:7][0:31];
    real sink_headroom      = 0.95;    // EL compliance above VSS
    real source_headroom    = 0.95;    // EL compliance below VDDA
    real el_cap             = 0.5e-12; // estimate: wire load, array drains and network input
    real amp_input_ohms     = 16.8e6;  // network load on EL, towards amp_input_level
    real amp_input_level    = 1.259;
    real amp_gain           = 3.9989;
    real amp_offset         = -0.19e-3;
    real amp_low            = 0.0;
    real amp_high           = 3.28;
    real amp_tau            = 59e-9;
    real buffer_gain        = 0.99943;
    real buffer_offset      = 0.55e-3;
    real buffer_low         = 0.074;
    real buffer_high        = 2.74;
    real buffer_tau         = 14e-9;
    real buffer_slew        = 10.3e6;  // V/s
    real out_rest           = 0.0;
    real rest_tau           = 10e-9;   // estimate: power-down switch into 2 pF
    real dac_delay          = 0.79e-6;
    real dac_tau            = 0.106e-6;
    real amp_delay          = 0.156e-6;
    real failsafe_threshold = 0.52;    // PD level shifter, level_shifter bench at tt
    real vddd_threshold     = 0.96;    // estimate: supervisor trip, falling VDDD
    real vddd_hysteresis    = 0.03;    // estimate
    real watchdog_time      = 38e-6;   // estimate: supervisor clock-loss timer

    // Parameter file
    initial begin : load_parameters
        string path, line, name, part;
        integer file, count, range_index, code_index;
        real value;
        lsb = '{0.4982e-6, 0.9968e-6, 1.4956e-6, 1.9944e-6, 2.4934e-6, 2.9924e-6, 3.4916e-6};
        for (int r = 1; r <= 7; r++)
            for (int c = 0; c < 32; c++)
                current[r][c] = (c - 16) * lsb[r];

        if ($value$plusargs("skomon_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "skomon_model: cannot open %s", path);
            while ($fgets(line, file) > 0) begin
                // Skip comments and blank lines
                count = $sscanf(line, "%s", name);
                if (count != 1 || name.substr(0, 0) == "#") continue;
                count = $sscanf(line, "%s %f", name, value);
                if (count != 2) $fatal(1, "skomon_model: unreadable line in %s: %s", path, line);
                if (name.len() > 10 && name.substr(0, 7) == "current_") begin
                    part = name.substr(8, 8);
                    range_index = part.atoi();
                    part = name.substr(10, name.len() - 1);
                    code_index = part.atoi();
                    current[range_index][code_index] = value;
                end
                else if (name == "sink_headroom") sink_headroom = value;
                else if (name == "source_headroom") source_headroom = value;
                else if (name == "el_cap") el_cap = value;
                else if (name == "amp_input_ohms") amp_input_ohms = value;
                else if (name == "amp_input_level") amp_input_level = value;
                else if (name == "amp_gain") amp_gain = value;
                else if (name == "amp_offset") amp_offset = value;
                else if (name == "amp_low") amp_low = value;
                else if (name == "amp_high") amp_high = value;
                else if (name == "amp_tau") amp_tau = value;
                else if (name == "buffer_gain") buffer_gain = value;
                else if (name == "buffer_offset") buffer_offset = value;
                else if (name == "buffer_low") buffer_low = value;
                else if (name == "buffer_high") buffer_high = value;
                else if (name == "buffer_tau") buffer_tau = value;
                else if (name == "buffer_slew") buffer_slew = value;
                else if (name == "out_rest") out_rest = value;
                else if (name == "rest_tau") rest_tau = value;
                else if (name == "dac_delay") dac_delay = value;
                else if (name == "dac_tau") dac_tau = value;
                else if (name == "amp_delay") amp_delay = value;
                else if (name == "failsafe_threshold") failsafe_threshold = value;
                else if (name == "vddd_threshold") vddd_threshold = value;
                else if (name == "vddd_hysteresis") vddd_hysteresis = value;
                else if (name == "watchdog_time") watchdog_time = value;
                else $fatal(1, "skomon_model: unknown parameter %s", name);
            end
            $fclose(file);
        end

        for (int r = 1; r <= 7; r++)
            lsb[r] = (current[r][31] - current[r][0]) / 31;
    end

    // Sequencer on the PD pin
    logic [30:0] therm;
    logic [2:0]  rng;

    skomon_seq sequencer (
        .clk(CLK),
        .pd(PD),
        .range_sel(RANGE),
        .freq_sel(FREQ),
        .test_en(TEST_EN),
        .test_code(TEST_CODE),
        .therm(therm),
        .rng(rng),
        .ready(READY)
    );

    // Supervisor
    // VDDD below the fail-safe threshold forces power-down as the PD level
    // shifter does. With PD low, VDDD below vddd_threshold (released
    // vddd_hysteresis higher) or no rising CLK edge for watchdog_time sets the
    // trip latch, which only PD high clears.
    logic vddd_low = 1'b0;
    logic trip = 1'b0;
    logic vddd_absent;
    logic powered_down;

    always @(VDDD, PD) begin
        if (VDDD < vddd_threshold) vddd_low = 1'b1;
        else if (VDDD > vddd_threshold + vddd_hysteresis) vddd_low = 1'b0;
        if (PD === 1'b1) trip = 1'b0;
        else if (PD === 1'b0 && vddd_low) trip = 1'b1;
    end

    // Clock-loss watchdog
    // The timer starts at PD release and every rising CLK edge restarts it.
    always begin : watchdog
        wait (PD === 1'b0);
        fork : timer
            #(watchdog_time * 1e9) if (PD === 1'b0) trip = 1'b1;
            @(posedge CLK);
            @(PD);
        join_any
        disable timer;
    end

    assign vddd_absent = VDDD < failsafe_threshold;
    assign powered_down = PD === 1'b1 || vddd_absent || trip;
    assign ABORT = trip;

    // Unknown inputs
    // An unknown PD, or an unknown code, range or frequency while PD is low,
    // drives NaN on EL and OUT, because a definite current would hide a
    // floating pin.
    logic unknown_input;
    assign unknown_input = $isunknown(PD)
        || (PD === 1'b0 && ($isunknown(RANGE) || $isunknown(FREQ) || $isunknown(therm)));

    task automatic report_unknown();
        if ($isunknown(PD)) $error("skomon_model: PD is unknown");
        else if ($isunknown(RANGE)) $error("skomon_model: RANGE is unknown (%b)", RANGE);
        else if ($isunknown(FREQ)) $error("skomon_model: FREQ is unknown (%b)", FREQ);
        else $error("skomon_model: the code is unknown (TEST_EN %b, TEST_CODE %b)", TEST_EN, TEST_CODE);
    endtask

    integer code;
    assign code = $countones(therm);

    // Time since power-down release
    real release_time = 0.0;
    always @(negedge powered_down) release_time = $realtime * 1e-9;

    // State
    real dt;
    real dac_current = 0.0;   // into EL
    real load_current = 0.0;  // from EL to CE through the electrode
    real double_layer = 0.0;  // Randles capacitor voltage
    real amp_out = 1.5;
    real el_low, el_high, target, step, limit;
    logic awake;
    real not_a_number = $bitstoreal(64'h7FF8000000000000);
    bit  reported = 1'b0;

    initial begin
        dt = STEP_NS * 1e-9;
        EL = 1.5;
        OUT = 1.5;
    end

    function automatic real clip(input real value, input real low, input real high);
        clip = value < low ? low : (value > high ? high : value);
    endfunction

    // Fixed-step integration
    always #(STEP_NS) begin : integrate
        real since, network, previous_el;

        // Unknown inputs, NaN out and the state restarted
        if (unknown_input) begin
            if (!reported) report_unknown();
            reported = 1'b1;
            dac_current = not_a_number;
            load_current = not_a_number;
            EL = not_a_number;
            OUT = not_a_number;
            amp_out = CE;
            disable integrate;
        end
        reported = 1'b0;
        if (EL != EL) EL = CE;
        if (OUT != OUT) OUT = out_rest;

        // DAC current, settling after release
        since = $realtime * 1e-9 - release_time - dac_delay;
        if (powered_down || rng == 3'd0)
            dac_current = 0.0;
        else if (since <= 0.0)
            dac_current = 0.0;
        else
            dac_current = current[rng][code] * (1.0 - $exp(-since / dac_tau));

        // Electrode voltage across the load
        // The amplifier network takes its share from EL only while powered.
        el_low = VSS + sink_headroom;
        el_high = VDDA - source_headroom;
        previous_el = EL;
        network = powered_down ? 0.0 : (previous_el - amp_input_level) / amp_input_ohms;
        case (LOAD)
            "short": begin
                EL = CE;
                load_current = dac_current - network;
            end
            "open": begin
                EL = clip(previous_el + (dac_current - network) * dt / el_cap, el_low, el_high);
                load_current = 0.0;
            end
            "randles": begin
                load_current = dac_current - network;
                EL = CE + load_current * RANDLES_SERIES + double_layer;
                if (EL > el_high || EL < el_low) begin
                    EL = clip(EL, el_low, el_high);
                    load_current = (EL - CE - double_layer) / RANDLES_SERIES;
                end
                double_layer += (load_current - double_layer / RANDLES_RCT) * dt / RANDLES_CDL;
            end
            default: begin
                EL = clip(CE + (dac_current - network) * LOAD_OHMS, el_low, el_high);
                load_current = (EL - CE) / LOAD_OHMS;
            end
        endcase

        // Difference amplifier, from its own wake-up
        // In power-down its output is tied to CE.
        since = $realtime * 1e-9 - release_time - amp_delay;
        awake = !powered_down && since > 0.0;
        if (awake) begin
            target = clip(VREF + amp_gain * (EL - CE) + amp_offset, amp_low, amp_high);
            amp_out += (target - amp_out) * (1.0 - $exp(-dt / amp_tau));
        end else begin
            amp_out = CE;
        end

        // Buffer into the sampling capacitor, slew-limited
        if (awake) begin
            target = clip(VREF + buffer_gain * (amp_out - VREF) + buffer_offset, buffer_low, buffer_high);
            step = (target - OUT) * (1.0 - $exp(-dt / buffer_tau));
            limit = buffer_slew * dt;
            OUT += clip(step, -limit, limit);
        end else if (powered_down) begin
            OUT += (out_rest - OUT) * (1.0 - $exp(-dt / rest_tau));
        end
    end

endmodule
