// tb_model: runs the real-number model (trokel_agc) on a bench's stimulus
// read from a text file, and writes its output at every step.
//
// Parameters: from the include file model_params.svh, found on the include
// path (model/fit.py writes it for the corner that it fits); it defines
// the macro TROKEL_AGC_PARAMS, the parameter override list of trokel_agc.
// Without -DTROKEL_FIT the model's own defaults (the tt fit) are used.
//
// Plusargs: +stim=FILE (the stimulus), +out=FILE (the record).
//
// Stimulus file, one item a line, times in s:
//   stop T             end of the run
//   freq F             the tone's frequency (phase 0 at t = 0)
//   pwl NAME N t0 v0 ... t(N-1) v(N-1)
//                      a piecewise-linear waveform, held after its last
//                      point; NAME is amp (the tone's amplitude, A) or one
//                      of enb, enl, pre, bst (the sequencer outputs, 0..1,
//                      read as 1 at 0.5 and above)
// Record: one line a step, "t i_out vint" (s, A, V): the model's update at
// t, read half a step later so that no sample races it.

`timescale 1ns / 1ps

module tb_model;

    localparam real DT = 2e-9;  // the model's step, s (trokel_agc's DT)

    real amp_t[$], amp_v[$], enb_t[$], enb_v[$], enl_t[$], enl_v[$];
    real pre_t[$], pre_v[$], bst_t[$], bst_v[$];
    real t_stop = 0.0;
    real freq = 0.0;

    real  i_in = 0.0;
    logic en_bias = 1'b0, en_loop = 1'b0, preset = 1'b0, boost = 1'b0;
    real  i_out, vint;
    logic floor_o, fire;

`ifdef TROKEL_FIT
    `include "model_params.svh"
    trokel_agc #(`TROKEL_AGC_PARAMS) dut (
`else
    trokel_agc dut (
`endif
        .i_in(i_in), .en_bias(en_bias), .en_loop(en_loop), .preset(preset),
        .boost(boost), .i_out(i_out), .vint(vint), .floor_o(floor_o), .fire(fire));

    // value of a piecewise-linear waveform at time t
    function automatic real pwl(input real t, ref real tt[$], ref real vv[$]);
        if (tt.size() == 0) return 0.0;
        if (t <= tt[0]) return vv[0];
        for (int j = 1; j < tt.size(); j++)
            if (t <= tt[j]) return vv[j - 1] + (vv[j] - vv[j - 1]) * (t - tt[j - 1]) / (tt[j] - tt[j - 1]);
        return vv[tt.size() - 1];
    endfunction

    task automatic read_stim(input string path);
        int fd, n, r;
        string key, name;
        real a, b;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "tb_model: cannot open stimulus %s", path);
        while (!$feof(fd)) begin
            r = $fscanf(fd, "%s", key);
            if (r != 1) break;
            if (key == "stop") begin
                if ($fscanf(fd, "%f", t_stop) != 1) $fatal(1, "tb_model: bad stop");
            end else if (key == "freq") begin
                if ($fscanf(fd, "%f", freq) != 1) $fatal(1, "tb_model: bad freq");
            end else if (key == "pwl") begin
                if ($fscanf(fd, "%s %d", name, n) != 2 || n < 1) $fatal(1, "tb_model: bad pwl header");
                for (int j = 0; j < n; j++) begin
                    if ($fscanf(fd, "%f %f", a, b) != 2) $fatal(1, "tb_model: short pwl %s", name);
                    case (name)
                        "amp": begin amp_t.push_back(a); amp_v.push_back(b); end
                        "enb": begin enb_t.push_back(a); enb_v.push_back(b); end
                        "enl": begin enl_t.push_back(a); enl_v.push_back(b); end
                        "pre": begin pre_t.push_back(a); pre_v.push_back(b); end
                        "bst": begin bst_t.push_back(a); bst_v.push_back(b); end
                        default: $fatal(1, "tb_model: unknown waveform %s", name);
                    endcase
                end
            end else begin
                $fatal(1, "tb_model: unknown item %s", key);
            end
        end
        $fclose(fd);
        if (t_stop <= 0.0 || freq <= 0.0 || amp_t.size() == 0)
            $fatal(1, "tb_model: stimulus lacks stop, freq or amp");
    endtask

    initial begin
        string stim, out;
        int fo;
        real t;
        if (!$value$plusargs("stim=%s", stim)) $fatal(1, "tb_model: +stim=FILE needed");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_model: +out=FILE needed");
        read_stim(stim);
        fo = $fopen(out, "w");
        if (fo == 0) $fatal(1, "tb_model: cannot write %s", out);
        // the model updates at k*DT; here, half a step later, the record
        // takes that update and the inputs are set to their values at the
        // next update, (k + 1)*DT, so that nothing races the model
        #(DT * 0.5e9);
        forever begin
            t = $realtime * 1e-9 - 0.5 * DT;
            if (t > 0.0) $fwrite(fo, "%.6e %.6e %.6e\n", t, i_out, vint);
            if (t >= t_stop) break;
            t = t + DT;
            i_in    = pwl(t, amp_t, amp_v) * $sin(6.283185307179586 * freq * t);
            en_bias = pwl(t, enb_t, enb_v) >= 0.5;
            en_loop = pwl(t, enl_t, enl_v) >= 0.5;
            preset  = pwl(t, pre_t, pre_v) >= 0.5;
            boost   = pwl(t, bst_t, bst_v) >= 0.5;
            #(DT * 1e9);
        end
        $fclose(fo);
        $finish;
    end

endmodule
