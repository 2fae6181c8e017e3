* trokel_integrator: integrating capacitor, release, boosted release,
* release stop at the unity-gain floor, preset and power-down pull-up
*
* The reference's integrator (Serdijn et al., sections II and IV, Fig. 2) is
* one capacitor C charged by the attack current and discharged by a constant
* release current. Here C_INT = 5 x cap_mim_m3_1 45 x 45 um = 20.3 pF on
* VINT; the attack current comes from trokel_comparator; this block sinks
*   I_rel   = I(IR)/7  = 143 nA   (release, always on in the loop),
*   I_boost = I(IR)    = 1.0 uA   (BOOST = 1, the wake-up window; 7 x I_rel),
* both stopped while FLOOR = 1 (the follower has reached the unity-gain
* floor, design review R3), when a hold current I_hold ~ I(IR)/16 = 65 nA
* sources into VINT instead: twenty times the 3 nA that the plan allows for
* leakage on VINT (the leakage itself is not measured yet), so VINT rests on
* the floor during a quiet period, dithering by a few mV where the gain is
* flat at one.
*
* Timing law (R2, R6): the release moves the gain by the 23 dB of the
* release row through the follower's slope, about dVINT = 0.165 V at typ
* (the gain law flattens above -20 dB, where M1 leaves weak inversion), so
* t_rel = C*dVINT/I_rel (limit 40 us; plan value 60 nA assumed V_S = 34 mV
* throughout, which the transistors do not give). I_rel = IR/7 = 143 nA at
* typ: with the gain cell at I_O = 2.5 uA the same 25 dB step needs about
* 11 % more VINT than at 3 uA (M1 less far into moderate inversion at
* -30 dB), and IR/8 = 125 nA gave 38.3 us at ss -40 C; IR/7 gives 25.6 us
* at tt and 33.3 us at ss -40 C (benches/release.sp, schematic, no mismatch).
* Release ripple per tone period: 23 dB * T/t_rel ~ 1.8 dB peak-to-peak,
* halved because the comparator fires on both half-cycles.
*
* PRESET = 1 connects VINT to PREF (the -30 dB reference of trokel_bias)
* through a transmission gate. EN = 0 (power-down) pulls VINT to VDD through
* a pfet that carries no current once VINT is there (maximum attenuation).
*
* Ports: VINT, IR (the bias block sinks 7 x I_rel = 1 uA out of this pin), BOOST,
*        PRESET, FLOOR (from trokel_follower), PREF, EN (EN_BIAS), VDD, VSS.
*
.subckt trokel_integrator VINT IR BOOST PRESET FLOOR PREF EN VDD VSS
* --- C_INT: five MIM units, top plate (c0) on VINT ---
XC1 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
XC2 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
XC3 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
XC4 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
XC5 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
* --- release reference: pfet diode at IR (1 uA), a 1:1 copy into the nfet diode RD
* (7 units R of 0.5/20, 143 nA each); I_rel = 1 unit R, I_boost = 7 units R.
* Unit R runs in strong inversion (gm/Id 8.6 /V, sigma_VT 1.54 mV: 1.3 % a
* unit); W = 0.42 at L = 20 fails the kit model at ss (Pclm < 0).
* Path from the IBT pin: bias T units 1.6 %, pfet pair 1.1 %, R units 1.4 %
* (I_rel) or 0.7 % (I_boost): 2.4 % and 2.1 % end to end (1 sigma, tt;
* doc/mismatch.md). ---
XMRP IR IR VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=8 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ I_IR reference diode, 1 uA; 48 um^2 (gm/Id 9.3 /V, sigma_VT 0.85 mV); VSG 1.32 V at ss -40 C leaves the bias sink 0.3 V
XMRP2 RD IR VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=8 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 1:1 copy into the nfet diode RD
XMRP3 HS IR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ hold source, 1/16 of MRP's W/L: ~65 nA, 20 x the 3 nA leakage budget on VINT (no matching needed)
XMRD1 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet reference diode, unit R 1 of 7 (143 nA each)
XMRD2 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 2 of 7
XMRD3 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 3 of 7
XMRD4 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 4 of 7
XMRD5 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 5 of 7
XMRD6 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 6 of 7
XMRD7 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 7 of 7
* --- release sink: I_rel, on unless at the floor ---
XMREL N1 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ I_rel = IR/7 = 143 nA, one unit R
XMRS1 N2 FLOORB N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ release stop switch (off at the floor)
XMRS2 VINT EN N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ power-down switch
* --- boosted release: 7 x I_rel while BOOST = 1, unless at the floor ---
XMBST1 N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ I_boost = 7 x I_rel = IR = 1 uA (R9: at most 9 x), unit R 1 of 7
XMBST2 N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 2 of 7
XMBST3 N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 3 of 7
XMBST4 N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 4 of 7
XMBST5 N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 5 of 7
XMBST6 N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 6 of 7
XMBST7 N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 7 of 7
XMBS1 N4 FLOORB N3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ stop switch
XMBS2 VINT BOOST N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ boost switch
* --- hold at the floor: sources HS into VINT while FLOOR = 1 ---
XMHS VINT FLOORB HS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ hold switch, on at the floor
* --- preset: transmission gate VINT <-> PREF ---
XMPN VINT PRESET PREF VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ preset switch, low VT: conducts at VINT ~ 0.9 V with VDD = 1.62 V, ss, -40 C; 16 wide (from 4): it alone carries the preset transient there, with little overdrive
XMPP VINT PRESETB PREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ preset switch, pfet half for VINT near VDD; standard VT: an lvt pfet leaked 0.73 uA in power-down at ff 85 C
* --- power-down pull-up ---
XMPU VINT EN MPU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ EN low: VINT to VDD (maximum attenuation), no current once there; two long devices in series: a 1/0.15 pfet leaked 20 nA into VINT at ff 85 C
XMPU2 MPU EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 2 of 2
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
