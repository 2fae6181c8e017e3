// trokel_agc: real-number model of the Trokel AGC loop, read as its equations.
//
// The same loop as spice/trokel_agc.sp (Serdijn et al., "A Low-Voltage
// Low-Power Fully-Integratable Automatic Gain Control for Hearing
// Instruments", sections II to IV), one equation a block:
//
//   gain cell + follower   G = exp(-(VINT - VINT0)/V_S),  G <= 1
//                          x = G_F * G * i_in; G_F the gain on the floor,
//                          the share of the input current that the mixer's
//                          100 kOhm takes
//   class-A sides          S = max(0, u), the output pair's standing
//                          current; sides P, N = max(0, S +- x);
//                          i_out = (P - N)/2
//   common-mode loop       du/dt = W_CM * (I_O - (P + N)/2), u = I_O with
//                          the bias off
//   comparator             on each half-cycle a proportional part from the
//                          threshold K and a steep part, capped:
//                          Ix = min(I_ATT, max(0, A * (|i_out| - K),
//                                              A_S * (|i_out| - K_S))),
//                          delayed by T_D as it rises and by T_DF as it
//                          falls; K, A, K_S, A_S and I_ATT measured
//                          at a gain of 0, -20, -25, -30 dB, linear in dB
//                          between
//   fire flag              FIRE = 1 from an attack until T_HOLD after it
//   integrator             C * dVINT/dt = Ix - I_r,  with
//                          I_r = -I_HOLD          at the floor,
//                                I_BOOST          with BOOST,
//                                I_SLOW           with FIRE,
//                                I_FAST           otherwise
//   follower floor         FLOOR = (VINT <= VINT0): the release and the boost
//                          stop at unity gain and the hold sources I_HOLD
//   preset, power-down     PRESET drives VINT to V_P through the preset
//                          switch (time constant T_PRE); EN_BIAS low turns
//                          the output off and pulls VINT to the rail
//
// V_S is not one number: the gain law steepens where the gain cell's input
// units leave weak inversion (tens of uA at -30 dB), so the law is the
// measured one, VG[k] being VINT at a gain of -5k dB re the floor G_F (k =
// 0..7), so G_F * G is the measured i_out/i_in at every knot. Between two
// knots ln G is linear in VINT, i.e. exp(-(VINT - VG[k])/V_S,k) with the
// local V_S,k = (VG[k+1] - VG[k]) / (5 dB in nepers); VG[0] is VINT0.
// Every parameter comes from block runs at one corner (model/fit.py, the
// bench `model` of signoff/trokel.toml); the defaults are its fit at tt, so
// that a bench without overrides runs the typical loop.
//
// The class-A sides and the CM loop matter only in overload (|x| > S): the
// loop then sees a common mode above I_O, shuts the input bias off (S = 0,
// so i_out = x/2) and winds its state u below zero, so after the overload
// the pair stands near zero current until u has recovered. This is the
// attack's first half-cycles after a large step. The model leaves u
// unbounded below; after an overload its recovery is a shorter dead time
// and a slower rise than the circuit's.
//
// Left out, with the reason: the gain cell's pole (above 14 MHz, against a
// tone of 0.1-2 MHz), the follower's lag (crossover above 19 MHz), the
// output's DC offset and the comparator's common-mode loop and DC reference
// (the thresholds K_P, K_N are measured with the reference held at zero
// correction, as in benches/comparator.sp), and FIRE's rise (its node
// charges within tens of ns).
//
// Time advances in fixed steps of DT (seconds) from an `always #` loop; the
// timescale is 1 ns. Currents in A, voltages in V, times in s.

`timescale 1ns / 1ps

module trokel_agc #(
    // Defaults: the tt fit (tt, 1.8 V, 27 C; extracted gain cell and
    // follower, schematics of the rest), made by model/fit.py in
    // `signoff sim signoff/trokel.toml model --corner tt`.
    // gain law: VINT (V) at 0, -5, -10, ..., -35 dB of gain (VG[0] = VINT0)
    parameter real VG [0:7] = '{0.582997, 0.609668, 0.636338, 0.664378,
                                0.695230, 0.731696, 0.780685, 0.872094},
    parameter real G_F     = 0.9851,    // gain on the unity-gain floor (-0.13 dB)
    parameter real I_O     = 2.493e-6,  // the class-A output pair's standing current
    parameter real W_CM    = 3.825e6,   // rate of the gain cell's CM loop, 1/s
    // comparator, each half-cycle: threshold and gain dIx/d|i| of the
    // proportional part, zero crossing and gain of the steep part,
    // saturated current, each at 0, -20, -25 and -30 dB of the law (GC_DB),
    // linear in dB between and held beyond; delay; FIRE's hold
    parameter real K_P   [0:3] = '{0.8800e-6, 0.8801e-6, 0.8801e-6, 0.8801e-6},
    parameter real K_N   [0:3] = '{0.8648e-6, 0.8649e-6, 0.8649e-6, 0.8649e-6},
    parameter real A_P   [0:3] = '{2.137, 2.135, 2.134, 2.134},
    parameter real A_N   [0:3] = '{2.619, 2.617, 2.616, 2.616},
    parameter real KS_P  [0:3] = '{1.0750e-6, 1.0751e-6, 1.0752e-6, 1.0752e-6},
    parameter real KS_N  [0:3] = '{1.0103e-6, 1.0105e-6, 1.0105e-6, 1.0105e-6},
    parameter real AS_P  [0:3] = '{8.247, 8.247, 8.247, 8.246},
    parameter real AS_N  [0:3] = '{10.380, 10.380, 10.382, 10.379},
    parameter real I_ATT [0:3] = '{2.8933e-6, 2.8932e-6, 2.8930e-6, 2.8926e-6},
    parameter real T_D     = 103.4e-9,
    parameter real T_DF    = 68.0e-9,   // delay of the attack's end
    parameter real T_HOLD  = 6.14e-6,
    // integrator: release while firing, after T_HOLD without an attack,
    // with BOOST; current sourced into VINT at the floor
    parameter real C_INT   = 20.59e-12,
    parameter real I_SLOW  = 68.5e-9,
    parameter real I_FAST  = 350.4e-9,
    parameter real I_BOOST = 1.055e-6,
    parameter real I_HOLD  = 24.1e-9,
    parameter real V_P     = 0.8339,    // preset level (PREF, about -30 dB)
    parameter real T_PRE   = 12.9e-9,   // preset: EN_BIAS to 63 % of the way to V_P
    parameter real V_RAIL  = 1.8,       // VINT in power-down (pulled to VDD)
    parameter real DT      = 2e-9      // time step
) (
    input  real  i_in,      // differential input current, i = (iP - iN)/2
    input  logic en_bias,   // sequencer outputs, 1 = asserted
    input  logic en_loop,
    input  logic preset,
    input  logic boost,
    output real  i_out,     // differential output current into the filter
    output real  vint,      // integrator voltage
    output logic floor_o,   // FLOOR: the follower at its unity-gain floor
    output logic fire       // FIRE: an attack within the last T_HOLD
);

    localparam real NP_PER_KNOT = 5.0 * 0.115129254649702;  // 5 dB in nepers
    localparam real GC_DB [0:3] = '{0.0, -20.0, -25.0, -30.0};  // gains of the comparator constants
    localparam int  ND_MAX = 4096;                           // delay line, steps
    // the line holds ND steps; a value written now is read ND - 1 steps later, and the
    // falling side's copy NF - 1 steps later
    localparam real T_LONG = (T_DF > T_D) ? T_DF : T_D;
    localparam int  ND = (T_LONG / DT + 1.0 > ND_MAX) ? ND_MAX : int'(T_LONG / DT) + 1;
    localparam int  NR = int'(T_D / DT) + 1 > ND ? ND : int'(T_D / DT) + 1;
    localparam int  NF = int'(T_DF / DT) + 1 > ND ? ND : int'(T_DF / DT) + 1;

    real ix_line [0:ND_MAX-1];  // attack current of the last ND steps, a ring
    int  k = 0;
    real g = 0.0;               // present gain
    real ix_now = 0.0;          // attack current decided this step
    real ix = 0.0;              // attack current reaching C_INT (delayed)
    real ix_rise = 0.0;         // attack current of T_D ago
    real ix_fall = 0.0;         // attack current of T_DF ago
    real hold_left = 0.0;       // time left of FIRE's hold
    real i_r = 0.0;             // release current out of C_INT
    real x_law = 0.0;           // output of the gain law, before the class-A sides
    real u_cm = 0.0;            // state of the gain cell's CM loop, A
    real s_cm = 0.0;            // standing current of the output pair
    real side_p = 0.0;          // output pair's currents
    real side_n = 0.0;

    // G(VINT): 1 at or below VINT0, piecewise exponential above it
    function automatic real gain_of(input real v);
        real np;
        int  s;
        if (v <= VG[0]) return 1.0;
        s = 0;
        while (s < 6 && v > VG[s + 1]) s = s + 1;
        np = NP_PER_KNOT * (real'(s) + (v - VG[s]) / (VG[s + 1] - VG[s]));
        return $exp(-np);
    endfunction

    // a comparator constant at the law's gain g: linear in dB between the
    // gains GC_DB, held beyond
    function automatic real at_gain(input real c [0:3], input real gain);
        real db;
        db = (gain > 0.0) ? 20.0 * $log10(gain) : -200.0;
        if (db >= GC_DB[0]) return c[0];
        for (int s = 0; s < 3; s++)
            if (db >= GC_DB[s + 1])
                return c[s] + (c[s + 1] - c[s]) * (db - GC_DB[s]) / (GC_DB[s + 1] - GC_DB[s]);
        return c[3];
    endfunction

    // comparator: the larger of the proportional and the steep part, capped
    function automatic real attack_of(input real i, input real gain);
        real x;
        real ix_lin;
        real ix_steep;
        real top;
        x = (i >= 0.0) ? i : -i;
        if (i >= 0.0) begin
            ix_lin   = at_gain(A_P, gain) * (x - at_gain(K_P, gain));
            ix_steep = at_gain(AS_P, gain) * (x - at_gain(KS_P, gain));
        end else begin
            ix_lin   = at_gain(A_N, gain) * (x - at_gain(K_N, gain));
            ix_steep = at_gain(AS_N, gain) * (x - at_gain(KS_N, gain));
        end
        if (ix_steep > ix_lin) ix_lin = ix_steep;
        if (ix_lin <= 0.0) return 0.0;
        top = at_gain(I_ATT, gain);
        return (ix_lin < top) ? ix_lin : top;
    endfunction

    initial begin
        for (int j = 0; j < ND_MAX; j++) ix_line[j] = 0.0;
        vint = V_RAIL;
        i_out = 0.0;
        u_cm = I_O;
        floor_o = 1'b0;
        fire = 1'b0;
    end

    always #(DT * 1.0e9) begin
        // gain cell and follower
        g = en_bias ? gain_of(vint) : 0.0;
        x_law = G_F * g * i_in;

        // class-A sides and the CM loop
        if (!en_bias) u_cm = I_O;
        s_cm = (u_cm > 0.0) ? u_cm : 0.0;
        side_p = (s_cm + x_law > 0.0) ? s_cm + x_law : 0.0;
        side_n = (s_cm - x_law > 0.0) ? s_cm - x_law : 0.0;
        i_out = 0.5 * (side_p - side_n);
        u_cm = u_cm + W_CM * DT * (I_O - 0.5 * (side_p + side_n));
        floor_o = en_loop && (vint <= VG[0]);

        // comparator, through its delay
        ix_now = en_loop ? attack_of(i_out, g) : 0.0;
        // Take the smaller of the two delayed copies when the end is the faster, the larger
        // otherwise: an attack then starts T_D and ends T_DF after the comparator's input.
        ix_line[k] = ix_now;
        ix_rise = ix_line[(k + ND - (NR - 1)) % ND];
        ix_fall = ix_line[(k + ND - (NF - 1)) % ND];
        k = (k + 1) % ND;
        if (T_DF <= T_D) ix = (ix_rise < ix_fall) ? ix_rise : ix_fall;
        else ix = (ix_rise > ix_fall) ? ix_rise : ix_fall;

        // fire flag: set by the attack, held T_HOLD after it
        if (!en_loop) hold_left = 0.0;
        else if (ix > 0.0) hold_left = T_HOLD;
        else if (hold_left > 0.0) hold_left = hold_left - DT;
        fire = en_loop && hold_left > 0.0;

        // integrator: C dVINT/dt = Ix - I_r
        if (floor_o) i_r = -I_HOLD;
        else if (boost) i_r = I_BOOST;
        else if (fire) i_r = I_SLOW;
        else i_r = I_FAST;
        if (!en_bias) begin
            vint = V_RAIL;
        end else if (preset) begin
            vint = vint + (V_P - vint) * DT / T_PRE;
        end else if (en_loop) begin
            vint = vint + (ix - i_r) * DT / C_INT;
        end
        if (vint > V_RAIL) vint = V_RAIL;
    end

endmodule
