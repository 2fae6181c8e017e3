// trokel_agc: real-number model of the Trokel AGC loop, read as its equations.
//
// The same loop as spice/trokel_agc.sp (Serdijn et al., "A Low-Voltage
// Low-Power Fully-Integratable Automatic Gain Control for Hearing
// Instruments", sections II to IV), one equation a block:
//
//   gain cell + follower   G = exp(-(VINT - VINT0)/V_S),  G <= 1
//                          i_out = G_F * G * i_in, clipped at +-I_O (class
//                          A); G_F the gain on the floor, the mixer's
//                          100 kOhm against the input pair's 1/gm
//   comparator             fire on the half-cycle whose |i_out| passes its
//                          threshold: Ix = min(I_ATT, A * (|i_out| - K)),
//                          delayed by T_D; K, A and I_ATT measured at a
//                          gain of 0, -20, -25, -30 dB, linear in dB between
//   integrator             C * dVINT/dt = Ix - I_rel*(1 - FLOOR)
//                                            - BOOST*I_boost*(1 - FLOOR)
//   follower floor         FLOOR = (VINT <= VINT0): the release and the boost
//                          stop at unity gain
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
// Left out, with the reason: the gain cell's pole (above 14 MHz, against a
// tone of 0.1-2 MHz), the follower's lag (crossover above 19 MHz), the
// output's DC offset and the comparator's common-mode loop and DC reference
// (the thresholds K_P, K_N are measured with the reference held at zero
// correction, as in benches/comparator.sp).
//
// Time advances in fixed steps of DT (seconds) from an `always #` loop; the
// timescale is 1 ns. Currents in A, voltages in V, times in s.

`timescale 1ns / 1ps

module trokel_agc #(
    // Defaults: the tt fit (tt, 1.8 V, 27 C; extracted gain cell and
    // follower, schematics of the rest), made by model/fit.py in
    // `signoff sim signoff/trokel.toml model --corner tt`.
    // gain law: VINT (V) at 0, -5, -10, ..., -35 dB of gain (VG[0] = VINT0)
    parameter real VG [0:7] = '{0.584008, 0.613707, 0.643405, 0.674369,
                                0.708919, 0.751059, 0.809798, 0.908752},
    parameter real G_F     = 0.9600,    // gain on the unity-gain floor (-0.35 dB): the mixer's 100 kOhm against the input pair's 1/gm
    parameter real I_O     = 2.880e-6,  // output clip: the class-A output pair's standing current
    // comparator, each half-cycle: threshold (the attack current's
    // extrapolated start), current gain dIx/d|i|, saturated current, each
    // at 0, -20, -25 and -30 dB of the law (GC_DB), linear in dB between
    // and held beyond; delay
    parameter real K_P   [0:3] = '{0.9579e-6, 0.9583e-6, 0.9574e-6, 0.9589e-6},
    parameter real K_N   [0:3] = '{0.9382e-6, 0.9388e-6, 0.9384e-6, 0.9399e-6},
    parameter real A_P   [0:3] = '{31.55, 31.47, 31.13, 31.58},
    parameter real A_N   [0:3] = '{24.11, 24.15, 24.23, 24.41},
    parameter real I_ATT [0:3] = '{2.9374e-6, 2.9374e-6, 2.9373e-6, 2.9373e-6},
    parameter real T_D     = 92.8e-9,
    // integrator
    parameter real C_INT   = 20.47e-12,
    parameter real I_REL   = 140.9e-9,
    parameter real I_BOOST = 0.9868e-6,
    parameter real V_P     = 0.8407,    // preset level (PREF, about -30 dB)
    parameter real T_PRE   = 33.3e-9,   // preset: EN_BIAS to 63 % of the way to V_P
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
    output logic fire       // the comparator passes attack current
);

    localparam real NP_PER_KNOT = 5.0 * 0.115129254649702;  // 5 dB in nepers
    localparam real GC_DB [0:3] = '{0.0, -20.0, -25.0, -30.0};  // gains of the comparator constants
    localparam int  ND_MAX = 4096;                           // delay line, steps
    // the line holds ND steps; a value written now is read ND - 1 steps later
    localparam int  ND = (T_D / DT + 1.0 > ND_MAX) ? ND_MAX : int'(T_D / DT) + 1;

    real ix_line [0:ND_MAX-1];  // attack current of the last ND steps, a ring
    int  k = 0;
    real g = 0.0;               // present gain
    real ix_now = 0.0;          // attack current decided this step
    real ix = 0.0;              // attack current reaching C_INT (delayed)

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

    // comparator: the half-cycle's excess over its threshold times its gain
    function automatic real attack_of(input real i, input real gain);
        real ex;
        real a;
        real top;
        if (i >= 0.0) begin
            ex = i - at_gain(K_P, gain);
            a  = at_gain(A_P, gain);
        end else begin
            ex = -i - at_gain(K_N, gain);
            a  = at_gain(A_N, gain);
        end
        if (ex <= 0.0) return 0.0;
        top = at_gain(I_ATT, gain);
        return (a * ex < top) ? a * ex : top;
    endfunction

    initial begin
        for (int j = 0; j < ND_MAX; j++) ix_line[j] = 0.0;
        vint = V_RAIL;
        i_out = 0.0;
        floor_o = 1'b0;
        fire = 1'b0;
    end

    always #(DT * 1.0e9) begin
        // gain cell and follower
        g = en_bias ? gain_of(vint) : 0.0;
        i_out = G_F * g * i_in;
        if (i_out > I_O) i_out = I_O;
        if (i_out < -I_O) i_out = -I_O;
        floor_o = en_loop && (vint <= VG[0]);

        // comparator, through its delay
        ix_now = en_loop ? attack_of(i_out, g) : 0.0;
        fire = ix_now > 0.0;
        ix_line[k] = ix_now;
        k = (k + 1) % ND;
        ix = ix_line[k];

        // integrator: C dVINT/dt = Ix - I_rel(1 - FLOOR) - BOOST I_boost(1 - FLOOR)
        if (!en_bias) begin
            vint = V_RAIL;
        end else if (preset) begin
            vint = vint + (V_P - vint) * DT / T_PRE;
        end else if (en_loop) begin
            vint = vint + (ix - (floor_o ? 0.0 : I_REL + (boost ? I_BOOST : 0.0))) * DT / C_INT;
        end
        if (vint > V_RAIL) vint = V_RAIL;
    end

endmodule
