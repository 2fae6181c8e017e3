* trokel_follower: two-transistor (flipped) voltage follower VINT -> S2
*
* The reference's voltage follower (Serdijn et al., section III-C, Fig. 6)
* buffers the integrating capacitor and drives the gain cell's control node.
* Here it is a flipped voltage follower: MF1 (gate VINT, source S2) runs at
* the fixed current I_V from MPV, and the shunt device MF2, driven from MF1's
* drain Y, sinks whatever S2 must carry (the gain cell's output, replica and
* sense devices: 2*I_O + I_O + I_O = 12 uA at every gain, since the cell is
* class A). So S2 = VINT - VGS(MF1 at I_V), with a low output impedance
* 1/(gm1*gm2*rY), and VINT sees a gate only: no current is taken from the
* integrating capacitor. MF1's body is at VSS, so dS2/dVINT = 1/n; seen from
* VINT the gain law is G = exp(-(VINT - VINT0)/V_S) with V_S = n*U_T
* (design review R2).
*
* Floor (limiter, R3): the follower cannot pull S2 below VSS. As VINT falls
* below VINT0, MF1 starves, Y rises to VDD and MF2 goes into deep triode,
* holding S2 within a few mV of VSS (G = 1 at most). A current comparison
* on Y flags FLOOR = 1, which stops the release and holds VINT at the floor
* in trokel_integrator.
*
* Ports: VINT (input, gate only), S2 (output), FLOOR (1 at the unity-gain
*        floor), IV (the bias block sinks I_V = 2 uA out of this pin),
*        EN (1 = on), VDD, VSS.
*        Y, YG: MF1's drain node and MF2's gate, one net in the macro
*        (trokel_agc joins them); two pins so that the stability bench can
*        break the follower loop there with its Tian probe, since the drawn
*        cell holds no ideal element.
*
* I_V = 2 uA (plan 1 uA): gm(MF1) sets the non-dominant pole at S2, which
* carries the cell's source capacitance (~0.3 pF); at 2 uA the loop's phase
* margin holds with a small Y capacitor.
*
.subckt trokel_follower VINT S2 Y YG FLOOR IV EN VDD VSS
XMPD IV IV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ I_V reference diode, 2 uA; L = 2 for output resistance and matching
XMPV Y IV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ I_V = 2 uA into Y
XMF1 YD VINT S2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=18.6 pd=18.6 $ follower device, 2 uA, weak inversion (gm/Id ~ 24 /V); body at VSS gives the 1/n slope
XMFS Y EN YD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ power-down switch in MF1's drain; drops about 2 mV at 2 uA
XMF2 S2 YG VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.6 pd=80.6 $ shunt device: 14 uA in weak inversion; wide so that at the floor (Y > 1.1 V) it holds S2 within ~1.5 mV of VSS
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF: moves the dominant pole to Y for the follower loop's phase margin
* floor flag: a current comparison at FLB, a 2 uA pull-up (copy of I_V) against
* MFLN on Y. MFLN passes 2 uA only at Y = VT + 0.37 V (~1.0-1.1 V), far above
* Y ~ 0.55-0.75 V in normal operation, and reached only once MF2 is in triode
XMFLP FLB IV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ 2 uA pull-up, copy of I_V
XMFLN FLB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ narrow and long: 2 uA needs strong inversion, so the flag trips only near the floor
XMFOP FLOOR FLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ output inverter
XMFON FLOOR FLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ output inverter
* power-down: S2 held at VDD (the gain cell's output devices off: at wake
* the gain comes up from zero, never through unity, so the output does not
* glitch); Y held at VSS (MF2 off); MF1's drain opened by MFS, so no path
* conducts; FLB held high so the flag's inverter draws nothing
XMEN Y ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ EN low: Y to VSS
XMES S2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: S2 to VDD
XMEF FLB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ EN low: FLB high, FLOOR low
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ enable inverter
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ enable inverter
* wiring: none here; the drawn cell (layout/trokel_follower.tcl) gives it by
* C-only extraction (build/extracted/trokel_follower.spice)
.ends trokel_follower
