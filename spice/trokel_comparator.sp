* trokel_comparator: knee comparison on both half-cycles, attack current
*
* The reference compares the gain cell's replica output with the knee in a
* second symmetrical current mirror whose saturated output is the attack
* current (Serdijn et al., section III-B, Fig. 5). Here the replica pair's
* currents are compared on two high-impedance nodes, one for each polarity
* (design review case S1: a one-polarity comparison turns a differential
* offset into a compression error):
*   XA: sourced by a copy of I_A, sunk by a copy of I_B plus 2*I_K  -> high
*       when I_A - I_B > 2*I_K, that is i > knee on the positive half-cycle;
*   XB: the mirror image, high when -i > knee.
* I_A = I_O/2 + i/2, I_B = I_O/2 - i/2 from the replica (RP, RN), so the
* common mode cancels on each node and the threshold is 2*I_K = 1 uA of
* I_A - I_B = i, the knee, at every gain. The nodes swing rail to rail for
* a few tens of nA of overdrive; a kit-device NOR of XA and XB steers the
* attack current I_att (a copy of the current sunk at IA) into VINT, or into
* VSS while no half-cycle is above the knee, so the source never turns off.
*
* This block has no common-mode loop: the cross-coupled comparison needs
* none, since the replica's common mode is held by the gain cell's loop and
* cancels on XA and XB. (The reference's comparator loop of gain two is
* therefore not built; see signoff/pending.)
*
* Ports: RP RN  replica currents (the gain cell sinks I_A, I_B from them)
*        IK     knee/2: the bias block sinks I_K = 0.5 uA out of this pin
*        IA     attack reference: the bias block sinks I_att = 3 uA here
*        VINT   integrating node (attack current out of this block)
*        EN     1 = on (EN_LOOP); 0: no attack current, decision nodes low
*
* Sizes: pfet_01v8_lvt mirrors on RP/RN (|VT| 0.43-0.67 V) keep RP, RN above
* 0.6 V at ss 1.62 V -40 C; 4/1 pfet and 2/2 nfet units keep RP, RN and
* the decision nodes light (~0.1 pF) for speed at ss 1.62 V -40 C. Units of
* four times the area held the threshold 2.7 dB low there and did not
* reduce the mismatch spread, which the gain cell's replica dominates
* (doc/failures.md).
*
.subckt trokel_comparator RP RN IK IA VINT EN VDD VSS
* --- input pair and copies of I_A, I_B ---
XMIA RP RP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ input diode, I_A = 1.5 uA + i/2
XMIB RN RN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ input diode, I_B = 1.5 uA - i/2
XMOA XA RP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ I_A into XA, 1:1
XMOB XB RN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ I_B into XB, 1:1
XMXA NA RP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ I_A copy for the sink at XB
XMXB NB RN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ I_B copy for the sink at XA
XNDA NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ nfet diode of the I_A copy, 4 um^2
XNDB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ nfet diode of the I_B copy
XNSA XA NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ sinks I_B at XA
XNSB XB NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ sinks I_A at XB
* --- knee: 2 x I_K sunk at XA and at XB ---
XMK IK IK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ knee/2 diode, 0.5 uA
XMK2 NK IK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ 2:1 copy, 1 uA = knee
XNK NK NK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ knee diode, 1 uA
XNKA XA NK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ knee sink at XA, 1 uA
XNKB XB NK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ knee sink at XB, 1 uA
* --- decision: FB = NOR(XA, XB), F = not FB ---
XN1P N1 XA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ NOR, minimum size: XA and XB are slow current-starved nodes
XN2P FB XB N1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ NOR
XN1N FB XA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ NOR
XN2N FB XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ NOR
XI1P F FB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ inverter
XI1N F FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ inverter
* --- attack current, steered ---
XMA IA IA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ attack reference diode, 3 uA
XMA2 AT IA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ I_att = 3 uA, 1:1; saturated with VINT up to ~1.3 V
XSW1 VINT FB AT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ steer to VINT while FB is low (a half-cycle above the knee)
XSW2 VSS F AT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ steer to VSS otherwise
* --- power-down ---
XEN1 IA EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: attack source off
XEN2 IK EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: knee mirror off
XEN3 XA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ EN low: XA low, the NOR draws no current
XEN4 XB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ EN low: XB low
XEI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ enable inverter
XEI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ enable inverter
* --- estimated wire loads, to be dropped once drawn ---
CW1 XA VSS 3f
CW2 XB VSS 3f
CW3 NA VSS 2f
CW4 NB VSS 2f
CW5 NK VSS 2f
CW6 FB VSS 2f
CW7 F VSS 2f
CW8 AT VSS 2f
.ends trokel_comparator
