// Skomon measurement sequencer
`timescale 1ns / 1ps

module skomon_seq (
    input  logic        clk,
    input  logic        pd,
    input  logic [2:0]  range_sel,
    input  logic [2:0]  freq_sel,
    input  logic        test_en,
    input  logic [4:0]  test_code,
    output logic [30:0] therm,
    output logic [2:0]  rng,
    output logic        ready
);

    localparam logic [4:0] MID_CODE = 5'd16;

    logic [1:0] wake_sync;
    logic       test_sample;
    logic [2:0] range_new, range_old;
    logic [2:0] freq_new, freq_old;
    logic       start_wait;
    logic       running;
    logic [4:0] phase;
    logic [4:0] seq_code;
    logic [2:0] range_hold;
    logic [2:0] freq_hold;
    logic [6:0] dwell;
    logic [4:0] code;

    // 16 + round(15 cos(2 pi (k + 1/2) / 16)), mean exactly 16
    function automatic logic [4:0] sine_code(input logic [3:0] k);
        case (k)
            4'd0, 4'd15: sine_code = 5'd31;
            4'd1, 4'd14: sine_code = 5'd28;
            4'd2, 4'd13: sine_code = 5'd24;
            4'd3, 4'd12: sine_code = 5'd19;
            4'd4, 4'd11: sine_code = 5'd13;
            4'd5, 4'd10: sine_code = 5'd8;
            4'd6, 4'd9:  sine_code = 5'd4;
            default:     sine_code = 5'd1;
        endcase
    endfunction

    // Cycles of a phase after its first, 2^FREQ - 1
    function automatic logic [6:0] extra_cycles(input logic [2:0] freq);
        extra_cycles = 7'((8'd1 << freq) - 8'd1);
    endfunction

    // Synchronise power-down release
    // PD clears everything at once and is the sequencer's only reset. At the
    // first edge after release only wake_sync[0] has a D input that differs from
    // its reset value, so a release inside that edge's recovery window upsets
    // nothing but this synchroniser.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            wake_sync <= 2'b00;
        end else begin
            wake_sync <= {wake_sync[0], 1'b1};
        end
    end

    // Sample TEST_EN, RANGE and FREQ at every edge
    // These flip-flops run freely and PD does not clear them, so that the start
    // edge reads TEST_EN as it was at the edge on which wake_sync[0] rose. The
    // range and frequency registers are loaded only from two successive samples
    // that agree, so a pin change at the start edge delays the start by one edge
    // instead of splitting a value between bits.
    always_ff @(posedge clk) begin
        test_sample <= test_en;
        range_new   <= range_sel;
        range_old   <= range_new;
        freq_new    <= freq_sel;
        freq_old    <= freq_new;
    end

    // Step two sine periods from the second edge after release
    // The sine starts at the second edge after release, or at the first later
    // edge at which both RANGE samples and both FREQ samples agree, and only
    // when the TEST_EN sample was low. Nothing but PD stops it early. Each
    // phase lasts 2^FREQ cycles of the frozen FREQ, counted down in dwell.
    // Phase indexes the next code and wraps to 0 with the 32nd, and the sine
    // ends when that code's dwell runs out.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            start_wait <= 1'b0;
            running    <= 1'b0;
            phase      <= 5'd0;
            dwell      <= 7'd0;
            seq_code   <= MID_CODE;
            range_hold <= 3'd0;
            freq_hold  <= 3'd0;
        end else if (running) begin
            if (dwell != 7'd0) begin
                dwell <= dwell - 7'd1;
            end else if (phase == 5'd0) begin
                running  <= 1'b0;
                seq_code <= MID_CODE;
            end else begin
                seq_code <= sine_code(phase[3:0]);
                phase    <= phase + 5'd1;
                dwell    <= extra_cycles(freq_hold);
            end
        end else if (start_wait || (wake_sync == 2'b01 && !test_sample)) begin
            if (range_new == range_old && freq_new == freq_old) begin
                start_wait <= 1'b0;
                running    <= 1'b1;
                seq_code   <= sine_code(4'd0);
                phase      <= 5'd1;
                dwell      <= extra_cycles(freq_new);
                range_hold <= range_new;
                freq_hold  <= freq_new;
            end else begin
                start_wait <= 1'b1;
            end
        end
    end

    assign ready = running;

    // Take the code from the pins whenever no sine runs
    // This gives code 16 or TEST_CODE at release, before any clock edge.
    assign code = running ? seq_code : (test_en ? test_code : MID_CODE);

    // Thermometer decode, line i high when code > i
    always_comb begin
        for (int i = 0; i < 31; i++) begin
            therm[i] = (code > 5'(i));
        end
    end

    // Follow RANGE until the sine starts, hold it while the sine runs
    assign rng = pd ? 3'b000 : (running ? range_hold : range_sel);

endmodule
