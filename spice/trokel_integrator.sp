* trokel_integrator: integrating capacitor, release, boosted release,
* release stop at the unity-gain floor, preset and power-down pull-up
*
* The reference's integrator (Serdijn et al., sections II and IV, Fig. 2) is
* one capacitor C charged by the attack current and discharged by a constant
* release current. Here C_INT = 5 x cap_mim_m3_1 45 x 45 um = 20.3 pF on
* VINT; the attack current comes from trokel_comparator; this block sinks
*   I_rel   = I(IR)    = 125 nA   (release, always on in the loop),
*   I_boost = 8*I(IR)  = 1.0 uA   (BOOST = 1, the wake-up window),
* both stopped while FLOOR = 1 (the follower has reached the unity-gain
* floor, design review R3), when a hold current I_hold ~ I(IR)/2 = 60 nA
* sources into VINT instead: twenty times the 3 nA that the plan allows for
* leakage on VINT (the leakage itself is not measured yet), so VINT rests on
* the floor during a quiet period, dithering by a few mV where the gain is
* flat at one.
*
* Timing law (R2, R6): the release moves the gain by the 23 dB of the
* release row through the follower's slope, about dVINT = 0.165 V at typ
* (the gain law flattens above -20 dB, where M1 leaves weak inversion), so
* t_rel = C*dVINT/I_rel ~ 27 us with 125 nA (limit 40 us; plan value 60 nA
* assumed V_S = 34 mV throughout, which the transistors do not give).
* Release ripple per tone period: 23 dB * T/t_rel ~ 1.7 dB peak-to-peak,
* halved because the comparator fires on both half-cycles.
*
* PRESET = 1 connects VINT to PREF (the -30 dB reference of trokel_bias)
* through a transmission gate. EN = 0 (power-down) pulls VINT to VDD through
* a pfet that carries no current once VINT is there (maximum attenuation).
*
* Ports: VINT, IR (the bias block sinks I_rel out of this pin), BOOST,
*        PRESET, FLOOR (from trokel_follower), PREF, EN (EN_BIAS), VDD, VSS.
*
.subckt trokel_integrator VINT IR BOOST PRESET FLOOR PREF EN VDD VSS
* --- C_INT: five MIM units, top plate (c0) on VINT ---
XC1 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
XC2 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
XC3 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
XC4 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
XC5 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
* --- release reference: pfet diode at IR, copies into an nfet diode and the hold source ---
XMRP IR IR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ I_rel reference diode, 125 nA, deep weak inversion; L = 4 for matching
XMRP2 RD IR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ 1:1 copy into the nfet diode
XMRD RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ nfet reference diode, 125 nA
XMRP3 HS IR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ hold source, half width: ~60 nA, 20 x the 3 nA leakage budget on VINT
* --- release sink: I_rel, on unless at the floor ---
XMREL N1 RD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ I_rel = 125 nA, same size as MRD
XMRS1 N2 FLOORB N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ release stop switch (off at the floor)
XMRS2 VINT EN N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ power-down switch
* --- boosted release: 8 x I_rel while BOOST = 1, unless at the floor ---
XMBST N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=8 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ I_boost = 8 x I_rel = 1 uA (R9: at most 9 x); m on a kit device shares one mismatch draw
XMBS1 N4 FLOORB N3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ stop switch
XMBS2 VINT BOOST N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ boost switch
* --- hold at the floor: sources HS into VINT while FLOOR = 1 ---
XMHS VINT FLOORB HS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ hold switch, on at the floor
* --- preset: transmission gate VINT <-> PREF ---
XMPN VINT PRESET PREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ preset switch, low VT: conducts at VINT ~ 0.9 V with VDD = 1.62 V, ss, -40 C
XMPP VINT PRESETB PREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ preset switch, pfet half for VINT near VDD; standard VT: an lvt pfet leaked 0.73 uA in power-down at ff 85 C
* --- power-down pull-up ---
XMPU VINT EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: VINT to VDD (maximum attenuation), no current once there
* --- logic inverters ---
XMI1 FLOORB FLOOR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ FLOOR inverter
XMI2 FLOORB FLOOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ FLOOR inverter
XMI3 PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ PRESET inverter
XMI4 PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ PRESET inverter
* --- estimated wire loads, to be dropped once drawn ---
CW1 VINT VSS 20f
CW2 RD VSS 2f
CW3 HS VSS 2f
CW4 FLOORB VSS 3f
CW5 PRESETB VSS 3f
.ends trokel_integrator
