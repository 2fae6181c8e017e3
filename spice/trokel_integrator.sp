* Trokel integrator
.subckt trokel_integrator VINT IR BOOST FIRE PRESET FLOOR PREF EN VDD VSS
* C_INT, five MIM units
XC1 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
XC2 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
XC3 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
XC4 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
XC5 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF unit of C_INT
* release reference, 7 units R of 0.5/20
* W = 0.42 at L = 20 fails the kit model at ss (Pclm < 0).
XMRP IR IR VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=8 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ I_IR reference diode, 1 uA; 48 um^2 (gm/Id 9.3 /V, sigma_VT 0.85 mV); VSG 1.32 V at ss -40 C leaves the bias sink 0.3 V
XMRP2 RD IR VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=8 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 1:1 copy into the nfet diode RD
XMRP3 HS1 IR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ hold source, three long devices in series: 22-29 nA, a third of the slow release, so a loop that fires at the floor is not pushed off it; far above the net leakage on VINT (1.5 nA at ff 85 C); 0.5 wide, since a 0.42/20 pfet fails the kit model at ss (Pclm < 0)
XMRP4 HS2 IR HS1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ series 2 of 3
XMRP5 HS IR HS2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ series 3 of 3
XMRD1 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet reference diode, unit R 1 of 7 (143 nA each)
XMRD2 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 2 of 7
XMRD3 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 3 of 7
XMRD4 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 4 of 7
XMRD5 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 5 of 7
XMRD6 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 6 of 7
XMRD7 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 7 of 7
* slow release
XMREL N1 RD N0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ I_slow = IR/14 = 71 nA, two units R in series: while the loop fires at the knee, half the droop a half-cycle
XMREL2 N0 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ series 2 of 2
XMRS1 N2 FLOORB N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ release stop switch (off at the floor)
XMRS2 VINT EN N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ power-down switch
* fast release, while FIRE = 0 or BOOST = 1
XMBST1 N3F RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ I_fast = I_slow + 2 units R = 357 nA: the 25 dB release in 18 us at ss -40 C; unit R 1 of 7
XMBST2 N3F RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 2 of 7
XMFS1 N4F FLOORB N3F VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ stop switch
XMFS2 VINT FIREB N4F VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ fast switch, on once the comparator has not fired for 6-7 us
XMFS3 VINT BOOST N4F VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ boost switch of these two units
* boosted release
XMBST3 N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ I_boost = IR = 1 uA with the two units above; unit R 3 of 7
XMBST4 N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 4 of 7
XMBST5 N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 5 of 7
XMBST6 N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 6 of 7
XMBST7 N3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit R 7 of 7
XMBS1 N4 FLOORB N3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ stop switch
XMBS2 VINT BOOST N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ boost switch
* hold at the floor
XMHS VINT FLOORB HS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ hold switch, on at the floor
* preset switch
XMPN VINT PRESET PREF VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ preset switch, low VT: at VINT ~ 0.9 V with VDD = 1.62 V, ss, -40 C it conducts only because the bias block pulls PREF towards VP while VINT is above its preset level; 16 wide (from 4)
XMPP VINT PRESETB PREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ preset switch, pfet half for VINT near VDD; standard VT: an lvt pfet leaked 0.73 uA in power-down at ff 85 C
* power-down pull-up
XMPU VINT EN MPU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ EN low: VINT to VDD (maximum attenuation), no current once there; two long devices in series: a 1/0.15 pfet leaked 20 nA into VINT at ff 85 C
XMPU2 MPU EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 2 of 2
* inverters
XMI5 FIREB FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ FIRE inverter
XMI6 FIREB FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ FIRE inverter
XMI1 FLOORB FLOOR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ FLOOR inverter
XMI2 FLOORB FLOOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ FLOOR inverter
XMI3 PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ PRESET inverter
XMI4 PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ PRESET inverter
* estimated wire loads until drawn
CW1 VINT VSS 20f
CW2 RD VSS 2f
CW3 HS VSS 2f
CW4 FLOORB VSS 3f
CW5 PRESETB VSS 3f
CW6 FIREB VSS 3f
.ends trokel_integrator
