// trokel_agc: real-number model of the Trokel AGC loop, read as its equations.
//
// The same loop as spice/trokel_agc.sp (Serdijn et al., "A Low-Voltage
// Low-Power Fully-Integratable Automatic Gain Control for Hearing
// Instruments", sections II to IV), one equation a block:
//
//   gain cell + follower   G = exp(-(VINT - VINT0)/V_S),  G <= 1
//                          i_out = G * i_in, clipped at +-I_O (class A)
//   comparator             fire on the half-cycle whose |i_out| passes its
//                          threshold: Ix = min(I_ATT, A * (|i_out| - K)),
//                          delayed by T_D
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
// measured one, VG[k] being VINT at a gain of -5k dB (k = 0..7). Between two
// knots ln G is linear in VINT, i.e. exp(-(VINT - VG[k])/V_S,k) with the
// local V_S,k = (VG[k+1] - VG[k]) / (5 dB in nepers); VG[0] is VINT0.
// Every parameter comes from block runs at one corner (model/fit.py); the
// defaults are its fit at tt, so that the sequencer's bench runs the
// typical loop.
//
// Left out, with the reason: the gain cell's pole (above 14 MHz, against a
// tone of 0.1-2 MHz), the follower's lag (crossover above 19 MHz), the
// output's DC offset and the comparator's common-mode loop and DC reference
// (the thresholds K_P, K_N are the balanced ones that the reference holds).
//
// Time advances in fixed steps of DT (seconds) from an `always #` loop; the
// timescale is 1 ns. Currents in A, voltages in V, times in s.

`timescale 1ns / 1ps

module trokel_agc #(
    // gain law: VINT (V) at 0, -5, -10, ..., -35 dB of gain (VG[0] = VINT0)
    parameter real VG [0:7] = '{0.584, 0.646, 0.706, 0.764, 0.819, 0.871, 0.918, 0.961},
    parameter real I_O     = 2.9e-6,   // output clip: the class-A output pair's standing current
    // comparator, each half-cycle: threshold (the attack current's
    // extrapolated start), current gain dIx/d|i|, saturated current, delay
    parameter real K_P     = 0.85e-6,
    parameter real K_N     = 0.90e-6,
    parameter real A_P     = 25.0,
    parameter real A_N     = 25.0,
    parameter real I_ATT   = 3.0e-6,
    parameter real T_D     = 60e-9,
    // integrator
    parameter real C_INT   = 20e-12,
    parameter real I_REL   = 143e-9,
    parameter real I_BOOST = 1.0e-6,
    parameter real V_P     = 0.93,     // preset level (about -30 dB)
    parameter real T_PRE   = 0.1e-6,   // preset switch against C_INT
    parameter real V_RAIL  = 1.8,      // VINT in power-down (pulled to VDD)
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

    // comparator: the half-cycle's excess over its threshold times its gain
    function automatic real attack_of(input real i);
        real ex;
        real a;
        if (i >= 0.0) begin
            ex = i - K_P;
            a  = A_P;
        end else begin
            ex = -i - K_N;
            a  = A_N;
        end
        if (ex <= 0.0) return 0.0;
        return (a * ex < I_ATT) ? a * ex : I_ATT;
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
        i_out = g * i_in;
        if (i_out > I_O) i_out = I_O;
        if (i_out < -I_O) i_out = -I_O;
        floor_o = en_loop && (vint <= VG[0]);

        // comparator, through its delay
        ix_now = en_loop ? attack_of(i_out) : 0.0;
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
