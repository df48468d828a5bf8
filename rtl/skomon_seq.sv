// Skomon measurement sequencer
`timescale 1ns / 1ps

module skomon_seq (
    input  logic        clk,
    input  logic        pd,
    input  logic [2:0]  range_sel,
    input  logic        test_en,
    input  logic [4:0]  test_code,
    output logic [30:0] therm,
    output logic [2:0]  rng,
    output logic        ready
);

    localparam logic [4:0] MID_CODE = 5'd16;

    logic [1:0] wake_sync;
    logic [4:0] phase;
    logic       done;
    logic [4:0] seq_code;
    logic [4:0] code;

    // 16 + round(15 sin(2 pi k / 16)), mean exactly 16
    function automatic logic [4:0] sine_code(input logic [3:0] k);
        case (k)
            4'd0:    sine_code = 5'd16;
            4'd1:    sine_code = 5'd22;
            4'd2:    sine_code = 5'd27;
            4'd3:    sine_code = 5'd30;
            4'd4:    sine_code = 5'd31;
            4'd5:    sine_code = 5'd30;
            4'd6:    sine_code = 5'd27;
            4'd7:    sine_code = 5'd22;
            4'd8:    sine_code = 5'd16;
            4'd9:    sine_code = 5'd10;
            4'd10:   sine_code = 5'd5;
            4'd11:   sine_code = 5'd2;
            4'd12:   sine_code = 5'd1;
            4'd13:   sine_code = 5'd2;
            4'd14:   sine_code = 5'd5;
            default: sine_code = 5'd10;
        endcase
    endfunction

    // Synchronise power-down release
    // PD clears everything at once; its release reaches the counter two edges later.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            wake_sync <= 2'b00;
        end else begin
            wake_sync <= {wake_sync[0], 1'b1};
        end
    end

    assign ready = wake_sync[1];

    // Step two sine periods, then hold mid-scale
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            phase    <= 5'd0;
            done     <= 1'b0;
            seq_code <= MID_CODE;
        end else if (wake_sync[0] && !done) begin
            seq_code <= sine_code(phase[3:0]);
            phase    <= phase + 5'd1;
            done     <= (phase == 5'd31);
        end else begin
            seq_code <= MID_CODE;
        end
    end

    // Test code overrides the sequence from release on
    assign code = test_en ? test_code : seq_code;

    // Thermometer decode, line i high when code > i
    always_comb begin
        for (int i = 0; i < 31; i++) begin
            therm[i] = (code > 5'(i));
        end
    end

    // Range held at zero in power-down
    assign rng = pd ? 3'b000 : range_sel;

endmodule
