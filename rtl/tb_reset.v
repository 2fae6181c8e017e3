// tb_reset: Icarus reset test of trokel_seq (make -C rtl reset).
//
// Three sequencers start from power-up with every flop unknown. Each gets
// RST_N low with WAKE at 0, at 1 and unknown (x) respectively; clock and
// reset are driven with known values throughout. From the moment reset is
// applied, every output of every instance is sampled at each clock edge and
// between edges, through the reset, after its release with WAKE known again
// (one instance goes through its whole sequence) and through a second reset
// taken mid-sequence with WAKE unknown. Any output bit that is x or z counts.
// The last line is "unknowns = N".

`timescale 1ns / 1ps

module tb_reset;

    reg        CLK;
    reg        RST_N;
    reg  [2:0] WAKE;        // one WAKE per instance
    wire [3:0] q0, q1, q2;  // {EN_BIAS, EN_LOOP, PRESET, BOOST}

    trokel_seq #(.N_BIAS(4), .N_BOOST(12)) u0 (
        .CLK(CLK), .RST_N(RST_N), .WAKE(WAKE[0]),
        .EN_BIAS(q0[3]), .EN_LOOP(q0[2]), .PRESET(q0[1]), .BOOST(q0[0]));
    trokel_seq #(.N_BIAS(4), .N_BOOST(12)) u1 (
        .CLK(CLK), .RST_N(RST_N), .WAKE(WAKE[1]),
        .EN_BIAS(q1[3]), .EN_LOOP(q1[2]), .PRESET(q1[1]), .BOOST(q1[0]));
    trokel_seq #(.N_BIAS(4), .N_BOOST(12)) u2 (
        .CLK(CLK), .RST_N(RST_N), .WAKE(WAKE[2]),
        .EN_BIAS(q2[3]), .EN_LOOP(q2[2]), .PRESET(q2[1]), .BOOST(q2[0]));

    integer unknowns;
    integer samples;
    reg     armed;          // set once reset has been applied
    integer i;

    // 4 MHz clock, known from time zero.
    initial begin
        CLK = 1'b0;
        forever #125 CLK = ~CLK;
    end

    task sample_all;
        integer b;
        begin
            for (b = 0; b < 4; b = b + 1) begin
                samples = samples + 3;
                if (q0[b] !== 1'b0 && q0[b] !== 1'b1) unknowns = unknowns + 1;
                if (q1[b] !== 1'b0 && q1[b] !== 1'b1) unknowns = unknowns + 1;
                if (q2[b] !== 1'b0 && q2[b] !== 1'b1) unknowns = unknowns + 1;
            end
            if (^{q0, q1, q2} === 1'bx)
                $display("unknown output at %0t ns: %b %b %b", $time, q0, q1, q2);
        end
    endtask

    // Sample just after each clock edge and mid-cycle, once armed.
    always @(posedge CLK) if (armed) begin
        #1 sample_all;
        #124 sample_all;
    end

    initial begin
        unknowns = 0;
        samples  = 0;
        armed    = 1'b0;
        RST_N    = 1'b1;
        WAKE     = 3'b000;

        // Power-up: flops unknown. Apply reset between clock edges, with WAKE
        // at 0, 1 and x on the three instances.
        #60;
        WAKE  = 3'bx10;
        RST_N = 1'b0;
        #1;
        armed = 1'b1;
        sample_all;

        // Hold reset for 6 cycles with WAKE as set.
        repeat (6) @(posedge CLK);

        // Release with WAKE known on every instance: u1 and u2 wake up.
        #60;
        WAKE  = 3'b110;
        RST_N = 1'b1;
        repeat (24) @(posedge CLK);

        // Reset mid-run with WAKE unknown on every instance, then release
        // with WAKE known again and run through part of a sequence.
        #60;
        RST_N = 1'b0;
        #1 sample_all;
        WAKE  = 3'bxxx;
        repeat (4) @(posedge CLK);
        #60;
        WAKE  = 3'b101;
        #10;
        RST_N = 1'b1;
        repeat (10) @(posedge CLK);

        // Reset mid-bias with WAKE unknown, released with WAKE low.
        #60;
        RST_N = 1'b0;
        WAKE  = 3'bxxx;
        #1 sample_all;
        repeat (4) @(posedge CLK);
        #60;
        WAKE  = 3'b000;
        RST_N = 1'b1;
        repeat (6) @(posedge CLK);
        #2;

        $display("samples taken: %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
