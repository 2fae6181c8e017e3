// trokel_seq: wake-up sequencer of the Trokel AGC macro.
//
//   state       EN_BIAS EN_LOOP PRESET BOOST   length
//   power-down     0       0      0      0     while WAKE is low
//   bias           1       0      1      0     N_BIAS cycles (1 us at 4 MHz)
//   boost          1       1      0      1     N_BOOST cycles (6 us at 4 MHz)
//   run            1       1      0      0     while WAKE is high
//
// WAKE passes a two-flop synchroniser. Synchronised WAKE low returns to
// power-down at the next clock edge, from any state. RST_N low forces
// power-down at once (asynchronous). From WAKE rising to EN_BIAS rising
// takes two to three clock edges (0.5 to 0.75 us at 4 MHz).
//
// The state register is the output word itself, so every output comes
// straight from a flip-flop and cannot glitch. Reset release needs no
// synchroniser of its own: while the synchronised WAKE is low the next
// state is power-down, which is the reset value, so the first clock edge
// after release changes no state flop.

`timescale 1ns / 1ps

module trokel_seq #(
    parameter int N_BIAS  = 4,   // clock cycles in bias (PRESET window)
    parameter int N_BOOST = 24   // clock cycles in boost (boosted release): 6 us covers the 0.29-0.33 V of VINT from the preset to the final gain at ss 85 C over the mismatch draws
) (
    input  logic CLK,      // 4 MHz
    input  logic RST_N,    // asynchronous, active low
    input  logic WAKE,     // asynchronous to CLK
    output logic EN_BIAS,
    output logic EN_LOOP,
    output logic PRESET,
    output logic BOOST
);

    // Counter wide enough for the longer of the two timed states.
    localparam int N_MAX = (N_BIAS > N_BOOST) ? N_BIAS : N_BOOST;
    localparam int CW    = (N_MAX > 1) ? $clog2(N_MAX) : 1;

    // State codes are the outputs {EN_BIAS, EN_LOOP, PRESET, BOOST}.
    localparam logic [3:0] S_PD    = 4'b0000;
    localparam logic [3:0] S_BIAS  = 4'b1010;
    localparam logic [3:0] S_BOOST = 4'b1101;
    localparam logic [3:0] S_RUN   = 4'b1100;

    logic          wake_meta, wake_sync;
    logic [3:0]    state, state_n;
    logic [CW-1:0] cnt, cnt_n;

    // Two-flop synchroniser for WAKE.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= WAKE;
            wake_sync <= wake_meta;
        end
    end

    always_comb begin
        state_n = state;
        cnt_n   = cnt;
        if (!wake_sync) begin
            state_n = S_PD;
            cnt_n   = '0;
        end else begin
            case (state)
                S_PD: begin
                    state_n = S_BIAS;
                    cnt_n   = '0;
                end
                S_BIAS: begin
                    if (cnt == CW'(N_BIAS - 1)) begin
                        state_n = S_BOOST;
                        cnt_n   = '0;
                    end else begin
                        cnt_n = cnt + 1'b1;
                    end
                end
                S_BOOST: begin
                    if (cnt == CW'(N_BOOST - 1)) begin
                        state_n = S_RUN;
                        cnt_n   = '0;
                    end else begin
                        cnt_n = cnt + 1'b1;
                    end
                end
                S_RUN: begin
                    state_n = S_RUN;
                    cnt_n   = '0;
                end
                default: begin  // unused codes go to power-down
                    state_n = S_PD;
                    cnt_n   = '0;
                end
            endcase
        end
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= S_PD;
            cnt   <= '0;
        end else begin
            state <= state_n;
            cnt   <= cnt_n;
        end
    end

    assign {EN_BIAS, EN_LOOP, PRESET, BOOST} = state;

endmodule
