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
* reference IREF = IB = 2.5 uA. The error drives M4, the pfet mirror M5 and
* the input-pair bias sources M6a/M6b, so the output pair is held at I_O per
* side at every gain and the input pair carries I_O/G. Measured with the
* filter fixture at tt (gain cell alone, S2 set for 0 and -30 dB at 100 kHz):
* I_O = 2.89 uA at unity and 2.68 uA at -30 dB. I_O sits above IREF because
* the sense devices M3 work with their drains at CMS (~0.55 V) and the
* output pair at OUTP (~1.3 V): drain-induced barrier lowering on L = 0.5
* lifts the output by ~15 % at unity; at -30 dB CMS rises with M4's larger
* current and takes back ~7 %. The input pair carries 156 uA a side at
* -30 dB (tt), five times the 31.6 uA input peak there (class A). The
* replica pair M2' (half scale) hands I_O/2 +- i/2 to the comparator at a
* common mode that does not move with gain.
*
* Mismatch (doc/mismatch.md): the output pair's differential offset is
* 61 nA (1 sigma, tt, unity; 63 nA at -30 dB) by linear sensitivities; M1
* and M2 give 59 nA of it at this I_O (15/0.5 units, sigma_VT 1.36 mV, gm/Id
* 23 /V), and M6 14 nA (L = 1 from 0.5: 36 nA before).
*
* CM loop: dominant pole at CMS (3.2 pF MIM); M5 is a 1:2 diode (a 1:4 one
* put its pole, with the longer M6's gate on D4, under the crossing). Loop
* gain by voltage injection at M4's gate (a design run at the four corners,
* IB = 2.5 uA): 35-39 dB at unity and 30-33 dB at -30 dB, crossing
* 1.5-2.3 MHz and 0.8-1.2 MHz, phase margin 69-74 and 88-91 deg. W/L = 5 for M4 keeps it saturated at
* -30 dB at ss -40 C, where the 1/2 device left the loop without gain.
*
* Limiter: the gain is capped at one because the follower cannot pull S2
* below S1 = VSS (trokel_follower, FLOOR). M1, M2, M2' and M3 are built from
* one unit device (15/0.5), so G = 1 at S2 = S1 is set by unit matching and
* not by a length-dependent threshold difference. The input devices are
* diode-connected MOSFETs that cannot saturate as the reference's bipolar
* inputs can, and the class-A bias is five times the largest input peak, so
* the reference's input shunts Qda/Qdb have no counterpart here.
*
* Layout: layout/trokel_gaincell.tcl (the kit's generators, one
* common-centroid array for the quad with a ring of dummy units). The
* schematic holds devices only; the wiring capacitance comes from the
* extracted layout (build/extracted/trokel_gaincell.spice).
*
* Ports: INP INN  input currents from the mixer (DC common mode ~0)
*        OUTP OUTN  output pair drains (I_O +- i) into the filter input
*        RP RN  replica drains (I_O/2 +- i/2) into the comparator
*        S2  control node, driven by trokel_follower
*        CMS CM3  the CM loop's error node and the sense drains: one net in
*              the macro (trokel_agc joins them); two pins so that the
*              stability bench can break the loop there with its Tian probe,
*              since the drawn cell holds no ideal element
*        IB  reference: the bias block sinks IB = 2.5 uA out of this pin
*        EN  1 = on (1.8 V logic); 0 = every current off
*
* Sizes: unit nfet 15/0.5: at 1.45 uA a unit (M1 at G = 1) gm/Id = 23 /V
* (weak inversion), Cgg 29 fF; input node ~0.5 pF with the 0.3 pF mixer
* gives the input pole gm1/(2 pi C): -3 dB at 16.7 MHz at ss 85 C with
* IB = 2.5 uA (benches/bandwidth.sp with its IIB at 2.5 uA). L = 0.5 keeps
* the gate area (and the pole) small; the drain-voltage mismatch between M1 and
* M2 moves the unity-gain floor by about +0.5 dB (DIBL), which the budget
* carries.
*
.subckt trokel_gaincell INP INN OUTP OUTN RP RN S2 CMS CM3 IB EN VDD VSS
* --- translinear quad, side a (units of 15/0.5) ---
XM1a1 INP INP VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ input, unit 1 of 2: 1.45-78 uA, carries I_O/G
XM1a2 INP INP VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ input, unit 2 of 2
XM2a1 OUTP INP S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ output, unit 1 of 2: I_O = 2.5-2.9 uA, same units as M1 so G = 1 at S2 = VSS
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
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ reference diode, IB = 2.5 uA; 64 um^2, gm/Id 10 /V: MB-MREF ratio 1.3 % (1 sigma) of I_O
XMREF CMS IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ IREF = IB into CMS (sum of M3a, M3b = I_O)
XM4 D4 CMS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.6 pd=10.6 $ error transconductor, 1.4-62 uA; W/L = 5 keeps it saturated at -30 dB (D4 ~0.3 V at ss -40 C), so the loop holds I_O there too
XM5a D4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ bias mirror diode, unit 1 of 2: 1:2 to M6 (a 1:4 diode put its pole under the loop's crossing)
XM5b D4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ bias mirror diode, unit 2 of 2
XM6a1 INP D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ input bias source, unit 1 of 4: I_O/G, 2.9-125 uA a side; L = 1 for matching (14 nA of output offset, 1 sigma)
XM6a2 INP D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 2 of 4
XM6a3 INP D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 3 of 4
XM6a4 INP D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 4 of 4
XM6b1 INN D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ input bias source b, unit 1 of 4
XM6b2 INN D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 2 of 4
XM6b3 INN D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 3 of 4
XM6b4 INN D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 4 of 4
XCC CMS VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF: CM loop dominant pole at CMS; crossing 1.5-2.3 MHz at unity, below the M5 diode's pole (~5 MHz)
* --- power-down ---
XMEN1 IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: reference mirror off
XMEN2 D4 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: input bias off
XMEN3 CMS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: error node held low
XMEN4 INP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: input gates to VSS, so the mixer's DC level cannot turn the quad on
XMEN5 INN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: input gates to VSS
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ enable inverter
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ enable inverter
.ends trokel_gaincell
