* trokel_gaincell: voltage-controlled symmetrical current mirror (gain cell)
*
* CMOS form of the reference's controlled amplifier (Serdijn et al., "A
* Low-Voltage Low-Power Fully-Integratable Automatic Gain Control for Hearing
* Instruments", section III-A, Figs. 3 and 4). Each side is a weak-inversion
* mirror whose input device M1 has its source at VSS (S1) and whose output,
* replica and sense devices M2, M2', M3 have their sources at S2, so with the
* body at VSS
*     G = I(M2)/I(M1) = exp(-(V(S2) - V(S1))/U_T),  S1 = VSS, S2 >= VSS,
* and the gain in dB is linear in the control voltage VC = S2 - S1. Gates
* draw no current, so the reference's base-current (Beta-immune) correction
* is not needed: the two sides share the common-mode loop and the control.
*
* Common-mode loop on the OUTPUT side (design review R1): M3a + M3b copy the
* output pair's current (half scale) into CMS, where it is compared with the
* reference IREF = I_O (3 uA, from IB). The error drives M4, the pfet mirror
* M5 and the input-pair bias sources M6a/M6b, so the output pair is held at
* I_O = 3 uA per side at every gain and the input pair carries I_O/G:
* 3 uA at G = 1, 95 uA at -30 dB, three times the 31.6 uA input peak there
* (class A). The replica pair M2' (half scale) hands I_O/2 +- i/2 to the
* comparator at a common mode that does not move with gain.
*
* Limiter: the gain is capped at one because the follower cannot pull S2
* below S1 = VSS (trokel_follower, FLOOR). M1, M2, M2' and M3 are built from
* one unit device (15/0.5), so G = 1 at S2 = S1 is set by unit matching and
* not by a length-dependent threshold difference. The input devices are
* diode-connected MOSFETs that cannot saturate as the reference's bipolar
* inputs can, and the class-A bias is three times the largest input peak, so
* the reference's input shunts Qda/Qdb have no counterpart here.
*
* Ports: INP INN  input currents from the mixer (DC common mode ~0)
*        OUTP OUTN  output pair drains (I_O +- i) into the filter input
*        RP RN  replica drains (I_O/2 +- i/2) into the comparator
*        S2  control node, driven by trokel_follower
*        IB  reference: the bias block sinks I_O = 3 uA out of this pin
*        EN  1 = on (1.8 V logic); 0 = every current off
*
* Sizes: unit nfet 15/0.5: at 3 uA (M1 at G = 1) gm/Id = 21 /V (weak to
* moderate inversion), Cgg 30 fF; input node ~0.5 pF with the 0.3 pF mixer
* gives the input pole gm1/(2 pi C) ~ 20 MHz at unity. L = 0.5 keeps the
* gate area (and the pole) small; the drain-voltage mismatch between M1 and
* M2 moves the unity-gain floor by about +0.5 dB (DIBL), which the budget
* carries.
*
.subckt trokel_gaincell INP INN OUTP OUTN RP RN S2 IB EN VDD VSS
* --- translinear quad, side a (units of 15/0.5) ---
XM1a1 INP INP VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ input, unit 1 of 2: 1.5-48 uA, carries I_O/G
XM1a2 INP INP VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ input, unit 2 of 2
XM2a1 OUTP INP S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ output, unit 1 of 2: I_O = 3 uA, same units as M1 so G = 1 at S2 = VSS
XM2a2 OUTP INP S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ output, unit 2 of 2
XM2ra RP INP S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ replica, one unit: I_O/2 to the comparator
XM3a CM3 INP S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ CM sense, one unit: I_O/2
* --- side b ---
XM1b1 INN INN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ input, unit 1 of 2
XM1b2 INN INN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ input, unit 2 of 2
XM2b1 OUTN INN S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ output, unit 1 of 2
XM2b2 OUTN INN S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ output, unit 2 of 2
XM2rb RN INN S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ replica, one unit
XM3b CM3 INN S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ CM sense, one unit
* --- common-mode loop ---
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ reference diode, 3 uA; L = 2 for matching to MREF
XMREF CMS IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ IREF = I_O = 3 uA into CMS (sum of M3a, M3b)
XM4 D4 CMS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ error transconductor, 1.5-24 uA; long and narrow to keep the loop gain moderate
XM5 D4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ bias mirror diode, 1:4 to M6
XM6a1 INP D4 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ input bias source, unit 1 of 4: up to 95 uA with the mixer's DC
XM6a2 INP D4 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ unit 2 of 4
XM6a3 INP D4 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ unit 3 of 4
XM6a4 INP D4 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ unit 4 of 4
XM6b1 INN D4 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ input bias source b, unit 1 of 4
XM6b2 INN D4 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ unit 2 of 4
XM6b3 INN D4 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ unit 3 of 4
XM6b4 INN D4 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ unit 4 of 4
* loop-gain probe point of the CM loop (benches/stability.sp, Tian probe): 0 V in
* series between the sense drains CM3 and CMS; carries no signal in operation
VPCM CMS CM3 0
XCC CMS VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF: CM loop dominant pole at CMS, sized for phase margin at unity gain (highest loop gain)
* --- power-down ---
XMEN1 IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: reference mirror off
XMEN2 D4 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: input bias off
XMEN3 CMS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: error node held low
XMEN4 INP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: input gates to VSS, so the mixer's DC level cannot turn the quad on
XMEN5 INN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: input gates to VSS
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ enable inverter
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ enable inverter
* --- estimated wire loads, to be dropped once drawn ---
CW1 INP VSS 10f
CW2 INN VSS 10f
CW3 S2 VSS 15f
CW4 CMS VSS 3f
CW5 D4 VSS 5f
CW6 OUTP VSS 5f
CW7 OUTN VSS 5f
.ends trokel_gaincell
