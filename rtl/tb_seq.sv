// tb_seq: self-checking Verilator bench of trokel_seq (make -C rtl logic).
//
// A reference model, written from the state table rather than from the RTL,
// predicts the outputs from k, the number of clock edges in a row at which
// the synchronised WAKE was high:
//   k = 0                          power-down
//   1 .. N_BIAS                    bias
//   N_BIAS+1 .. N_BIAS+N_BOOST     boost
//   more                           run
// It is compared with the outputs a sixteenth of a period after every rising
// clock edge. Directed cases add exact timing checks (latency, window widths,
// simultaneous edges), asynchronous reset, and WAKE glitches shorter than a
// clock; a seeded random run follows. Monitors check at every output change
// that the change comes at a clock edge or a reset and that the output word
// is one of the four states. The last line is "failures = N".

`timescale 1ns / 1ps

module tb_seq;

    localparam int  N_BIAS  = 4;
    localparam int  N_BOOST = 24;
    localparam int  K_MAX   = N_BIAS + N_BOOST + 1;
    localparam real T       = 250.0;          // ns, 4 MHz
    localparam real E       = T / 8.0;        // stimulus grid, never on an edge

    localparam logic [3:0] W_PD    = 4'b0000; // {EN_BIAS, EN_LOOP, PRESET, BOOST}
    localparam logic [3:0] W_BIAS  = 4'b1010;
    localparam logic [3:0] W_BOOST = 4'b1101;
    localparam logic [3:0] W_RUN   = 4'b1100;

    logic CLK   = 1'b0;
    logic RST_N = 1'b1;
    logic WAKE  = 1'b0;
    logic EN_BIAS, EN_LOOP, PRESET, BOOST;

    trokel_seq #(
        .N_BIAS (N_BIAS),
        .N_BOOST(N_BOOST)
    ) dut (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .WAKE   (WAKE),
        .EN_BIAS(EN_BIAS),
        .EN_LOOP(EN_LOOP),
        .PRESET (PRESET),
        .BOOST  (BOOST)
    );

    wire [3:0] word = {EN_BIAS, EN_LOOP, PRESET, BOOST};

    int failures = 0;
    int checks   = 0;

    // Clock: first rising edge at T/2, then every T.
    always #(T / 2.0) CLK = ~CLK;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s (outputs %b)", $realtime, what, word);
        end
    endtask

    function automatic bit near(input real a, input real b);
        return (a - b < 0.001) && (b - a < 0.001);
    endfunction

    // ---------------------------------------------------------------
    // Reference model
    logic m1, m2;   // the specified two-flop synchroniser
    int   k;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            m1 <= 1'b0;
            m2 <= 1'b0;
            k  <= 0;
        end else begin
            m1 <= WAKE;
            m2 <= m1;
            k  <= !m2 ? 0 : (k < K_MAX ? k + 1 : k);
        end
    end

    function automatic logic [3:0] expected(input int kk);
        if (kk == 0) return W_PD;
        if (kk <= N_BIAS) return W_BIAS;
        if (kk <= N_BIAS + N_BOOST) return W_BOOST;
        return W_RUN;
    endfunction

    always @(posedge CLK) begin
        #(T / 16.0);
        check(word === expected(k), $sformatf("model expects %b (k %0d)", expected(k), k));
    end

    // ---------------------------------------------------------------
    // Monitors: edges only at a clock edge or a reset, legal words only.
    real t_clk  = -1.0;
    real t_rstf = -1.0;

    always @(posedge CLK) t_clk = $realtime;
    always @(negedge RST_N) t_rstf = $realtime;

    always @(word) if ($realtime > 0.0) begin
        check(near($realtime, t_clk) || near($realtime, t_rstf),
              "output changed away from a clock edge or reset");
        check(word == W_PD || word == W_BIAS || word == W_BOOST || word == W_RUN,
              "output word is not a state");
    end

    // Last edge times of each output, for the directed timing checks.
    real t_bias_r, t_bias_f, t_loop_r, t_loop_f, t_pre_r, t_pre_f, t_boost_r, t_boost_f;
    int  n_boost_r = 0;

    always @(posedge EN_BIAS) t_bias_r  = $realtime;
    always @(negedge EN_BIAS) t_bias_f  = $realtime;
    always @(posedge EN_LOOP) t_loop_r  = $realtime;
    always @(negedge EN_LOOP) t_loop_f  = $realtime;
    always @(posedge PRESET)  t_pre_r   = $realtime;
    always @(negedge PRESET)  t_pre_f   = $realtime;
    always @(posedge BOOST) begin
        t_boost_r = $realtime;
        n_boost_r++;
    end
    always @(negedge BOOST)   t_boost_f = $realtime;

    // ---------------------------------------------------------------
    // Stimulus helpers: every change lands k*T/8 after a rising edge, k 1..7.
    task automatic cycles(input int n);
        repeat (n) @(posedge CLK);
    endtask

    task automatic at(input int eighth);  // next rising edge, then eighth*T/8
        @(posedge CLK);
        #(eighth * E);
    endtask

    // WAKE high, then checks of a whole sequence up to run.
    task automatic full_sequence(input string name);
        real t_w;
        at(2);
        WAKE = 1'b1;
        t_w  = $realtime;
        cycles(N_BIAS + N_BOOST + 6);
        check(near(t_bias_r - t_w, 2.75 * T), {name, ": EN_BIAS 2.75 T after WAKE (two-flop sync)"});
        check(near(t_pre_r, t_bias_r), {name, ": PRESET rises with EN_BIAS"});
        check(near(t_pre_f - t_pre_r, N_BIAS * T), {name, ": PRESET lasts N_BIAS cycles"});
        check(near(t_loop_r, t_pre_f), {name, ": EN_LOOP rises as PRESET falls"});
        check(near(t_boost_r, t_pre_f), {name, ": BOOST rises as PRESET falls"});
        check(near(t_boost_f - t_boost_r, N_BOOST * T), {name, ": BOOST lasts N_BOOST cycles"});
        check(word == W_RUN, {name, ": run after the sequence"});
    endtask

    task automatic wake_low(input string name);
        real t_w;
        at(5);
        WAKE = 1'b0;
        t_w  = $realtime;
        cycles(4);
        check(word == W_PD, {name, ": power-down after WAKE low"});
        check(near(t_bias_f - t_w, 2.375 * T), {name, ": EN_BIAS falls 2.375 T after WAKE low (two-flop sync)"});
    endtask

    real t_rel;  // time of the last RST_N release

    // RST_N low now, held three cycles, released 6/8 T after an edge with
    // WAKE set to wake_after.
    task automatic reset_pulse(input string name, input logic wake_after);
        RST_N = 1'b0;
        #1;
        check(word == W_PD, {name, ": RST_N low clears the outputs at once"});
        cycles(3);
        check(word == W_PD, {name, ": held in power-down during reset"});
        WAKE = wake_after;
        at(6);
        RST_N = 1'b1;
        t_rel = $realtime;
    endtask

    // ---------------------------------------------------------------
    // Seeded random stimulus (32-bit xorshift, fixed seed).
    logic [31:0] rng = 32'h1357_9bdf;

    task automatic step_rand(output int r);
        rng = rng ^ (rng << 13);
        rng = rng ^ (rng >> 17);
        rng = rng ^ (rng << 5);
        r   = int'(rng[30:0]);
    endtask

    int n_changes = 0;
    always @(word) n_changes++;

    int n0, c0, r, e, w;

    // Watchdog: a wait for an edge that never comes is a failure too.
    initial begin
        #(20.0e6);
        failures++;
        $display("FAIL at %0.3f ns: bench timed out waiting for an output edge", $realtime);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        // 1. Reset from power-up with WAKE low; idle.
        #(T / 8.0);
        RST_N = 1'b0;
        cycles(5);
        at(4);
        RST_N = 1'b1;
        cycles(10);
        check(word == W_PD, "idle: power-down with WAKE low");

        // 2. Whole sequence, then run holds.
        full_sequence("first wake");
        cycles(40);
        check(word == W_RUN, "run holds while WAKE is high");

        // 3. WAKE low in run.
        wake_low("from run");
        cycles(6);

        // 4. WAKE low mid-bias: three bias cycles, then power-down.
        at(2);
        WAKE = 1'b1;
        @(posedge EN_BIAS);
        n0 = n_boost_r;
        #(3 * E);
        WAKE = 1'b0;
        cycles(5);
        check(word == W_PD, "mid-bias WAKE low: power-down");
        check(n_boost_r == n0, "mid-bias WAKE low: BOOST never rose");
        check(near(t_pre_f, t_bias_f), "mid-bias WAKE low: PRESET and EN_BIAS fall together");
        check(near(t_bias_f - t_bias_r, 3 * T), "mid-bias WAKE low: bias lasted 3 cycles");
        cycles(4);

        // 5. WAKE low mid-boost: eight boost cycles, then power-down.
        at(2);
        WAKE = 1'b1;
        @(posedge BOOST);
        cycles(4);
        at(7);
        WAKE = 1'b0;
        cycles(5);
        check(word == W_PD, "mid-boost WAKE low: power-down");
        check(near(t_boost_f, t_loop_f) && near(t_loop_f, t_bias_f),
              "mid-boost WAKE low: BOOST, EN_LOOP, EN_BIAS fall together");
        check(near(t_boost_f - t_boost_r, 8 * T), "mid-boost WAKE low: boost lasted 8 cycles");
        cycles(4);

        // 6. A clean restart after the aborted boost: the counter starts afresh.
        full_sequence("restart after mid-boost abort");

        // 7. RST_N low in run, mid-bias and mid-boost. WAKE stays high, so the
        //    sequence restarts through the synchroniser after each release.
        at(3);
        reset_pulse("reset in run", 1'b1);
        cycles(N_BIAS + N_BOOST + 6);
        check(near(t_bias_r - t_rel, 2.25 * T), "reset in run: EN_BIAS 2.25 T after release");
        check(word == W_RUN, "reset in run: back to run");

        at(3);
        reset_pulse("reset to restart", 1'b1);
        @(posedge EN_BIAS);
        n0 = n_boost_r;
        cycles(1);
        #(5 * E);
        reset_pulse("reset mid-bias", 1'b1);
        check(n_boost_r == n0, "reset mid-bias: BOOST never rose");
        cycles(N_BIAS + N_BOOST + 6);
        check(word == W_RUN, "reset mid-bias: sequence completes after release");
        check(near(t_pre_f - t_pre_r, N_BIAS * T), "reset mid-bias: full bias window after release");

        wake_low("before mid-boost reset");
        at(1);
        WAKE = 1'b1;
        @(posedge BOOST);
        cycles(6);
        #(E);
        reset_pulse("reset mid-boost", 1'b0);
        cycles(6);
        check(word == W_PD, "reset mid-boost: stays in power-down with WAKE low");
        check(near(t_boost_f, t_rstf) && near(t_bias_f, t_rstf),
              "reset mid-boost: BOOST and EN_BIAS fell as RST_N fell");

        // 8. WAKE glitches shorter than a clock, from power-down.
        //    (a) T/2 high between two edges: never sampled, nothing moves.
        c0 = n_changes;
        at(1);
        WAKE = 1'b1;
        #(4 * E);
        WAKE = 1'b0;
        cycles(6);
        check(n_changes == c0, "T/2 glitch between edges: no output change");
        //    (b) 1 ns high between two edges: nothing moves.
        at(3);
        WAKE = 1'b1;
        #1;
        WAKE = 1'b0;
        cycles(6);
        check(n_changes == c0, "1 ns glitch between edges: no output change");
        //    (c) T/2 high across an edge: sampled once, so one bias cycle
        //        (the synchroniser passes what it samples), then power-down.
        n0 = n_boost_r;
        at(6);
        WAKE = 1'b1;
        #(4 * E);
        WAKE = 1'b0;
        cycles(6);
        check(n_changes == c0 + 2, "T/2 glitch across an edge: one pulse");
        check(near(t_bias_f - t_bias_r, T) && near(t_pre_f - t_pre_r, T),
              "T/2 glitch across an edge: EN_BIAS and PRESET high one cycle");
        check(n_boost_r == n0 && word == W_PD, "T/2 glitch across an edge: no boost, back to power-down");
        //    (d) 1 ns high across an edge: the same single bias cycle.
        c0 = n_changes;
        at(7);
        #(E - 0.5);
        WAKE = 1'b1;
        #1;
        WAKE = 1'b0;
        cycles(6);
        check(n_changes == c0 + 2, "1 ns glitch across an edge: one pulse");
        check(near(t_bias_f - t_bias_r, T), "1 ns glitch across an edge: one bias cycle");

        // 9. WAKE low glitches shorter than a clock, in run.
        full_sequence("wake for run glitches");
        c0 = n_changes;
        at(1);
        WAKE = 1'b0;
        #(4 * E);
        WAKE = 1'b1;
        cycles(6);
        check(n_changes == c0 && word == W_RUN, "T/2 low glitch between edges in run: no output change");
        at(6);
        WAKE = 1'b0;
        #(4 * E);
        WAKE = 1'b1;
        cycles(N_BIAS + N_BOOST + 6);
        check(near(t_bias_r - t_bias_f, T), "T/2 low glitch across an edge in run: one power-down cycle");
        check(near(t_pre_f - t_pre_r, N_BIAS * T) && near(t_boost_f - t_boost_r, N_BOOST * T),
              "T/2 low glitch across an edge in run: whole sequence again");
        check(word == W_RUN, "T/2 low glitch across an edge in run: back to run");

        // 10. Seeded random run: WAKE toggles, glitches and resets at random
        //     eighths of a period, checked by the model at every edge.
        for (int i = 0; i < 1500; i++) begin
            step_rand(r);
            cycles(r % 24);
            step_rand(r);
            e = 1 + r % 7;
            at(e);
            step_rand(r);
            case (r % 20)
                0, 1: begin                        // reset pulse
                    RST_N = 1'b0;
                    step_rand(r);
                    cycles(r % 4);
                    at(1 + r % 7);
                    RST_N = 1'b1;
                end
                2, 3, 4: begin                     // glitch of 1 to 7 eighths
                    step_rand(r);
                    w = 1 + r % 7;
                    if ((e + w) % 8 == 0) w = w - 1;
                    if (w == 0) w = 2;
                    WAKE = ~WAKE;
                    #(w * E);
                    WAKE = ~WAKE;
                end
                5: begin                           // 1 ns glitch
                    WAKE = ~WAKE;
                    #1;
                    WAKE = ~WAKE;
                end
                default: WAKE = ~WAKE;             // a lasting change
            endcase
        end
        cycles(4);

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
