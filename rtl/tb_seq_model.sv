// tb_seq_model: the wake-up sequencer driving the real-number AGC model
// (make -C rtl logic, after tb_seq).
//
// trokel_seq runs from a 4 MHz clock; its EN_BIAS, EN_LOOP, PRESET and BOOST
// drive model/trokel_agc.sv with its default (typical) parameters, and a
// 500 kHz tone of phase 0 at t = 0 drives the model's input. Each wake-up
// starts from power-down with WAKE raised 2/8 of a period after a clock edge.
//
// Checks, each counted:
//   order      EN_BIAS and PRESET rise together at the third clock edge after
//              WAKE (two-flop synchroniser), EN_LOOP low in bias; EN_LOOP and
//              BOOST rise, and PRESET falls, N_BIAS cycles later; BOOST falls
//              N_BOOST cycles after it rose, EN_LOOP stays (run).
//   preset     the model's VINT within 10 mV (about 1 dB of gain there) of
//              its preset level V_P when PRESET falls; VINT at the rail and
//              the output at zero before each wake-up and, monitored
//              throughout, from one model step after EN_BIAS falls.
//              V_P, V_RAIL and the model's step are read from the model.
//   loop flags FLOOR and fire never high once EN_LOOP has been low for more
//              than a model step (monitored throughout).
//   abort      WAKE low in run, mid-bias and mid-boost: every output that is
//              high falls at the third clock edge after WAKE, in one change,
//              and the model's output is zero and VINT back at the rail from
//              the next model step on; after the mid-boost abort the loop
//              wakes again from the rail and settles as before.
//   settling   at the input knee +0, +10, +20 and +30 dB (1 to 31.6 uA peak):
//              the output envelope, half the peak-to-peak in each whole 2 us
//              period of the tone (as measure/settle.py takes it), ends within
//              2 dB of the 1 uA knee (mean of its last 4 periods), is within
//              2 dB of that final value by 10 us after WAKE and stays there
//              (settle.py's wake-up time), and is within 2 dB of the knee
//              itself from 10 us after WAKE to the end of the 40 us record.
// A failed check prints its name. The settling time at each level is
// printed. The run ends with "failures = N", which make -C rtl logic adds to
// tb_seq's.

`timescale 1ns / 1ps

module tb_seq_model;

    localparam int  N_BIAS  = 4;
    localparam int  N_BOOST = 24;
    localparam real T       = 250.0;        // ns, 4 MHz
    localparam real E       = T / 8.0;      // stimulus grid, never on an edge
    localparam real F_TONE  = 500.0e3;      // Hz
    localparam real P       = 1.0e9 / F_TONE;  // ns, one period of the tone
    localparam real KNEE    = 1.0e-6;       // A, peak, the specified knee
    localparam real BAND_DB = 2.0;          // the wake-up row's band
    localparam real T_WAKE  = 10.0e3;       // ns, the wake-up row's limit
    localparam real RECORD  = 40.0e3;       // ns after WAKE, 20 periods
    localparam int  N_FINAL = 4;            // periods averaged for the final value
    localparam real V_TOL   = 0.010;        // V, VINT against the preset level
    localparam real PI      = 3.14159265358979;

    // ---------------------------------------------------------------
    // The sequencer and the model
    logic CLK   = 1'b0;
    logic RST_N = 1'b1;
    logic WAKE  = 1'b0;
    logic EN_BIAS, EN_LOOP, PRESET, BOOST;

    real  i_in = 0.0;
    real  i_out, vint;
    logic floor_o, fire;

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

    trokel_agc agc (
        .i_in   (i_in),
        .en_bias(EN_BIAS),
        .en_loop(EN_LOOP),
        .preset (PRESET),
        .boost  (BOOST),
        .i_out  (i_out),
        .vint   (vint),
        .floor_o(floor_o),
        .fire   (fire)
    );

    // The model's own levels and step, read from it, not restated here.
    real V_P, V_RAIL, DT_NS;
    initial begin
        V_P    = agc.V_P;
        V_RAIL = agc.V_RAIL;
        DT_NS  = agc.DT * 1.0e9;
    end

    wire [3:0] word = {EN_BIAS, EN_LOOP, PRESET, BOOST};

    int failures = 0;
    int checks   = 0;

    always #(T / 2.0) CLK = ~CLK;   // first rising edge at T/2

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s (outputs %b, VINT %0.4f V, i_out %0.3f uA)",
                     $realtime, what, word, vint, i_out * 1.0e6);
        end
    endtask

    function automatic bit near(input real a, input real b);
        return (a - b < 0.001) && (b - a < 0.001);
    endfunction

    function automatic real fabs(input real a);
        return (a < 0.0) ? -a : a;
    endfunction

    // Third rising clock edge after t (t never on an edge): the edge at
    // which the synchronised WAKE reaches the state register.
    function automatic real third_edge(input real t);
        real n1;
        n1 = $ceil((t - T / 2.0) / T);
        return T / 2.0 + (n1 + 2.0) * T;
    endfunction

    // ---------------------------------------------------------------
    // Input tone, on a 1 ns grid a quarter ns off the model's steps.
    real amp_in = 0.0;   // A, peak

    initial begin
        #0.25;
        forever begin
            i_in = amp_in * $sin(2.0 * PI * F_TONE * $realtime * 1.0e-9);
            #1.0;
        end
    end

    // ---------------------------------------------------------------
    // Edge times of each output.
    real t_bias_r = -1.0, t_bias_f = -1.0, t_loop_r = -1.0, t_loop_f = -1.0;
    real t_pre_r  = -1.0, t_pre_f  = -1.0, t_boost_r = -1.0, t_boost_f = -1.0;
    real vint_pre_f = 0.0;        // VINT as PRESET falls
    bit  loop_in_bias = 1'b0;     // EN_LOOP seen high while PRESET high

    always @(posedge EN_BIAS) t_bias_r = $realtime;
    always @(negedge EN_BIAS) t_bias_f = $realtime;
    always @(posedge EN_LOOP) t_loop_r = $realtime;
    always @(negedge EN_LOOP) t_loop_f = $realtime;
    always @(posedge PRESET)  t_pre_r  = $realtime;
    always @(negedge PRESET) begin
        t_pre_f    = $realtime;
        vint_pre_f = vint;
    end
    always @(posedge BOOST)   t_boost_r = $realtime;
    always @(negedge BOOST)   t_boost_f = $realtime;
    always @(word) if (EN_LOOP && PRESET) loop_in_bias = 1'b1;

    int n_changes = 0;
    always @(word) n_changes++;

    // ---------------------------------------------------------------
    // Monitor and envelope, on a 1 ns grid half a ns off the model's steps.
    // Violations are counted here and judged once per phase (phase_checks).
    int n_flag = 0;   // FLOOR or fire high, EN_LOOP low for over a model step
    int n_pd   = 0;   // output not zero or VINT off the rail, EN_BIAS low for over a model step
    real t_flag = -1.0, t_pd = -1.0;

    // Whole periods of the tone: start, amplitude (half the peak-to-peak) and
    // time midway between its extremes, as measure/envelope.py.
    real env_t0[$], env_tm[$], env_amp[$];
    int  pk = -1;
    real hi, lo, t_hi, t_lo;

    initial begin
        real t;
        int  k;
        #0.5;
        forever begin
            t = $realtime;
            if (!EN_LOOP && t - t_loop_f > 1.5 * DT_NS && (floor_o || fire)) begin
                if (n_flag == 0) t_flag = t;
                n_flag++;
            end
            if (!EN_BIAS && t - t_bias_f > 1.5 * DT_NS && (i_out != 0.0 || vint != V_RAIL)) begin
                if (n_pd == 0) t_pd = t;
                n_pd++;
            end
            k = int'($floor(t / P));
            if (k != pk) begin
                if (pk >= 0) begin
                    env_t0.push_back(real'(pk) * P);
                    env_tm.push_back(0.5 * (t_hi + t_lo));
                    env_amp.push_back(0.5 * (hi - lo));
                end
                pk = k;
                hi = i_out;
                lo = i_out;
                t_hi = t;
                t_lo = t;
            end else begin
                if (i_out > hi) begin
                    hi = i_out;
                    t_hi = t;
                end
                if (i_out < lo) begin
                    lo = i_out;
                    t_lo = t;
                end
            end
            #1.0;
        end
    end

    task automatic phase_checks(input string name);
        check(n_flag == 0, $sformatf("%s: FLOOR and fire only with EN_LOOP (%0d samples, first at %0.1f ns)",
                                     name, n_flag, t_flag));
        check(n_pd == 0, $sformatf("%s: output zero and VINT at the rail in power-down (%0d samples, first at %0.1f ns)",
                                   name, n_pd, t_pd));
        n_flag = 0;
        n_pd   = 0;
    endtask

    // ---------------------------------------------------------------
    // Settling, as measure/settle.py: the time of the last entry of the
    // envelope (dB re the knee) into +-BAND_DB of a centre, interpolated in dB
    // between period midpoints; the first midpoint if never outside; -1 if
    // outside at the end.
    function automatic real enter_time(input real db[$], input real tm[$], input real centre,
                                       input real t_event);
        int j;
        real lim, frac;
        j = -1;
        foreach (db[i]) if (fabs(db[i] - centre) > BAND_DB) j = i;
        if (j < 0) return tm[0] - t_event;
        if (j == db.size() - 1) return -1.0;
        lim = centre + ((db[j] > centre) ? BAND_DB : -BAND_DB);
        frac = (lim - db[j]) / (db[j + 1] - db[j]);
        return tm[j] + frac * (tm[j + 1] - tm[j]) - t_event;
    endfunction

    function automatic string us(input real t_ns);
        return (t_ns < 0.0) ? "never (outside at the end)" : $sformatf("%0.2f us", t_ns * 1.0e-3);
    endfunction

    task automatic settling_checks(input string name, input real t_w);
        real db[$], tm[$];
        real a, final_db, t_final, t_knee;
        final_db = 0.0;
        foreach (env_t0[i]) begin
            if (env_t0[i] >= t_w && env_t0[i] + P <= t_w + RECORD) begin
                a = (env_amp[i] > 0.0) ? env_amp[i] / KNEE : 1.0e-9;
                db.push_back(20.0 * $log10(a));
                tm.push_back(env_tm[i]);
            end
        end
        check(db.size() > N_FINAL, {name, ": envelope record holds its periods"});
        if (db.size() <= N_FINAL) return;
        for (int i = db.size() - N_FINAL; i < db.size(); i++) final_db += db[i] / N_FINAL;
        t_final = enter_time(db, tm, final_db, t_w);
        t_knee  = enter_time(db, tm, 0.0, t_w);
        $display("%s: settled in %s (within 2 dB of final, final %0.2f dB re the knee); within 2 dB of the knee from %s",
                 name, us(t_final), final_db, us(t_knee));
        check(fabs(final_db) <= BAND_DB, {name, ": final envelope within 2 dB of the knee"});
        check(t_final >= 0.0 && t_final <= T_WAKE, {name, ": within 2 dB of final by 10 us after WAKE, and stays"});
        check(t_knee >= 0.0 && t_knee <= T_WAKE, {name, ": within 2 dB of the knee by 10 us after WAKE, and stays"});
    endtask

    // ---------------------------------------------------------------
    // Stimulus helpers: every change lands k*T/8 after a rising edge, k 1..7.
    task automatic cycles(input int n);
        repeat (n) @(posedge CLK);
    endtask

    task automatic at(input int eighth);
        @(posedge CLK);
        #(eighth * E);
    endtask

    // From power-down: WAKE high, then the order of the outputs and the
    // preset level. Returns the time WAKE rose.
    task automatic wake(input string name, output real t_w);
        check(word == 4'b0000 && vint == V_RAIL && i_out == 0.0,
              {name, ": power-down before WAKE (outputs low, VINT at the rail, output zero)"});
        loop_in_bias = 1'b0;
        at(2);
        WAKE = 1'b1;
        t_w  = $realtime;
        cycles(N_BIAS + N_BOOST + 6);
        check(near(t_bias_r, third_edge(t_w)), {name, ": EN_BIAS at the third edge after WAKE"});
        check(near(t_pre_r, t_bias_r), {name, ": PRESET rises with EN_BIAS"});
        check(!loop_in_bias && near(t_loop_r, t_pre_f), {name, ": EN_LOOP low in bias, rises as PRESET falls"});
        check(near(t_pre_f - t_pre_r, N_BIAS * T), {name, ": PRESET lasts N_BIAS cycles"});
        check(near(t_boost_r, t_loop_r), {name, ": BOOST rises with EN_LOOP"});
        check(near(t_boost_f - t_boost_r, N_BOOST * T), {name, ": BOOST lasts N_BOOST cycles"});
        check(word == 4'b1100, {name, ": run after the sequence (EN_BIAS, EN_LOOP)"});
        check(fabs(vint_pre_f - V_P) <= V_TOL, $sformatf("%s: VINT at the preset level as PRESET falls (%0.4f V, V_P %0.4f V)",
                                                        name, vint_pre_f, V_P));
    endtask

    // WAKE low now; every output that is high falls at the third edge, none
    // before, none after; the model's output at zero and VINT at the rail
    // from one model step on (monitor), through 4 us.
    task automatic sleep(input string name);
        real        t_s;
        logic [3:0] w0;
        int         c0;
        WAKE = 1'b0;
        t_s  = $realtime;
        w0   = word;
        c0   = n_changes;
        cycles(4);
        check(word == 4'b0000 && n_changes == c0 + 1, {name, ": one output change, to power-down"});
        check(near(t_bias_f, third_edge(t_s)), {name, ": EN_BIAS falls at the third edge after WAKE low"});
        check(w0[2] ? near(t_loop_f, t_bias_f) : t_loop_f < t_s, {name, ": EN_LOOP off with EN_BIAS"});
        check(w0[1] ? near(t_pre_f, t_bias_f) : t_pre_f < t_s, {name, ": PRESET off with EN_BIAS"});
        check(w0[0] ? near(t_boost_f, t_bias_f) : t_boost_f < t_s, {name, ": BOOST off with EN_BIAS"});
        #(2.0 * P);
        phase_checks(name);
    endtask

    task automatic run_level(input real level_db, input string name);
        real t_w;
        amp_in = KNEE * $pow(10.0, level_db / 20.0);
        wake(name, t_w);
        #(RECORD - ($realtime - t_w) + 1.0);
        settling_checks(name, t_w);
        at(5);
        sleep({name, ", then WAKE low"});
    endtask

    // ---------------------------------------------------------------
    // Watchdog: a wait for an edge that never comes is a failure too.
    initial begin
        #(2.0e6);
        failures++;
        $display("FAIL at %0.3f ns: bench timed out", $realtime);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        // Reset from power-up with WAKE low.
        #(T / 8.0);
        RST_N = 1'b0;
        cycles(3);
        at(4);
        RST_N = 1'b1;
        cycles(8);

        // Wake-up at each input level, from power-down, to run.
        run_level(0.0,  "knee +0 dB");
        run_level(10.0, "knee +10 dB");
        run_level(20.0, "knee +20 dB");
        run_level(30.0, "knee +30 dB");

        // WAKE low mid-bias (bias cut to 3 cycles) and mid-boost (boost cut
        // to 12 cycles), at knee +10 dB.
        amp_in = KNEE * $pow(10.0, 10.0 / 20.0);
        check(word == 4'b0000, "mid-bias abort: power-down before WAKE");
        at(2);
        WAKE = 1'b1;
        @(posedge EN_BIAS);
        #(3 * E);
        check(word == 4'b1010, "mid-bias abort: in bias as WAKE falls");
        sleep("mid-bias abort");
        check(t_boost_r < t_bias_r && t_loop_r < t_bias_r, "mid-bias abort: EN_LOOP and BOOST never rose");
        check(near(t_bias_f - t_bias_r, 3 * T), "mid-bias abort: bias lasted 3 cycles");

        at(2);
        WAKE = 1'b1;
        @(posedge EN_LOOP);   // with BOOST, unless BOOST is broken
        cycles(9);
        #(3 * E);
        check(word == 4'b1101, "mid-boost abort: in boost as WAKE falls");
        sleep("mid-boost abort");
        check(near(t_boost_f - t_boost_r, 12 * T), "mid-boost abort: boost lasted 12 cycles");

        // The loop wakes again after the abort, from the rail, to the knee.
        run_level(10.0, "knee +10 dB after the mid-boost abort");

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
