* Trokel comparator
.subckt trokel_comparator RP RN IK IA VINT FIRE PRESET BOOST EN CMX CMR GAS GA VDD VSS
* symmetrical mirror, common-mode loop gain 2
XPDA RP GA VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=5 as=3.19 ad=3.19 ps=22.6 pd=22.6 $ input diode a (level-shifted), I_O/2 + I6 ~ 1.6 uA; 55 um^2: AC ratio ~2 % (sigma_VT 0.79 mV, gm/Id ~20)
XPDB RN GB VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=5 as=3.19 ad=3.19 ps=22.6 pd=22.6 $ input diode b (level-shifted)
XMSA VDD RP GAS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ level shift: RP = GA + VGS ~ the output pair's drain (OUTP), so replica and output see the same VDS (DIBL would split them by 13 %)
XMSB VDD RN GB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ level shift b
XNSA GAS NF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ follower current ~3 uA (1:1 of NF): its pole gm/C_G near 15 MHz
XNSB GB NF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ follower current b
XCRA RP VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.15 pF: dominant pole of the level-shifted diode's local loop at RP (gm_PDA/C ~ 5 MHz, below the follower's pole at GA ~ 10 MHz)
XCRB RN VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.15 pF at RN
XP3A NSD GA VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=5 as=0.64 ad=0.64 ps=5 pd=5 $ CM sense a, 1/5 of PDA: common mode only, kept small for the RP pole
XP3B NSD GB VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=5 as=0.64 ad=0.64 ps=5 pd=5 $ CM sense b, 1/5 of PDB
XNS NSD NSD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ a fifth of the input pair's summed current
XNS2 CMX NSD VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 as=2.03 ad=2.03 ps=14.6 pd=14.6 $ 3.5:1 copy: about the whole sum (the short, narrow sense copies run 40 % high), compared at CMX with 2*I_R
XPCM CMX IA VDD VDD sky130_fd_pr__pfet_01v8 w=6.9 l=6 as=2 ad=2 ps=14.6 pd=14.6 $ 2*I_R ~ 6.9 uA (2.3 x PA, PTAT): above the sensed sum at every corner (at 1.5 x PA the loop had no current left at ss -40 C); sets the input pair's common mode only
XN5 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ excess 2*I_R - sum = I6 ~ 0.2-0.4 uA
XN6A RP CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ I6 out of input a (1:1): loop gain 2 with N6B
XN6B RN CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ I6 out of input b
* difference node Z, class-AB split
XPCA Z GA VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=5 as=3.19 ad=3.19 ps=22.6 pd=22.6 $ I_A + I6 into Z, same as PDA
XPCB NDB GB VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=5 as=3.19 ad=3.19 ps=22.6 pd=22.6 $ I_B + I6 into NDB, same as PDB
XNDB NDB NDB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.6 pd=10.6 $ nfet diode, 20 um^2: AC ratio ~2 %
XNCB Z NDB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.6 pd=10.6 $ I_B + I6 out of Z
XMZP DP VBP Z VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ positive half-cycle out of Z; lvt and wide: VBP = ZR - |VGS| stays above VSS at ss -40 C
XMZN DN VBN Z VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ negative half-cycle into Z
XMBP VBP VBP ZR VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ replica of MZP at I_Q
XMBN VBN VBN ZR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ replica of MZN at I_Q
XPQ VBN IA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ I_Q ~ 0.1 uA into the class-AB bias string
XPQ2 NQD IA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ I_Q for the nfet diode
XNQD NQD NQD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ nfet diode at I_Q
XNQ VBP NQD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ I_Q out of the string
* divider: ZR = 0.37 VDD, VR = 0.27 VDD, ratiometric
XRZ1 RZT ZR VSS sky130_fd_pr__res_high_po w=0.35 l=534 $ ~500 kOhm; 2.2 uA through the chain at 1.8 V
XRZ2 ZR VR VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ ~80 kOhm
XRZ3 VR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=229 $ ~215 kOhm
XSZ RZT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ divider off in power-down
* knee comparisons and clamps
XPK1 IK IK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ knee/2 diode, unit 1 of 2 (0.25 uA a unit, strong inversion gm/Id ~8, sigma_VT 1.46 mV)
XPK2 IK IK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ knee/2 diode, unit 2 of 2
XPKN1 DN IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=8 as=0.464 ad=0.464 ps=3.8 pd=3.8 $ K into DN, unit 1 of 4: ratio ~1 %
XPKN2 DN IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=8 as=0.464 ad=0.464 ps=3.8 pd=3.8 $ unit 2 of 4
XPKN3 DN IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=8 as=0.464 ad=0.464 ps=3.8 pd=3.8 $ unit 3 of 4
XPKN4 DN IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=8 as=0.464 ad=0.464 ps=3.8 pd=3.8 $ unit 4 of 4
XPKP1 NK IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=8 as=0.464 ad=0.464 ps=3.8 pd=3.8 $ K into the nfet knee diode, unit 1 of 4
XPKP2 NK IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=8 as=0.464 ad=0.464 ps=3.8 pd=3.8 $ unit 2 of 4
XPKP3 NK IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=8 as=0.464 ad=0.464 ps=3.8 pd=3.8 $ unit 3 of 4
XPKP4 NK IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=8 as=0.464 ad=0.464 ps=3.8 pd=3.8 $ unit 4 of 4
XNK NK NK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ knee diode, K = 0.89 uA at tt: the settled peak, where a half-cycle's attack meets the slow release's charge, sits near 1.15 K (the replica carries 0.9 of the output, the clamp starts softly), so 0.89 uA centres it on the knee over the corners; strong inversion, 32 um^2: ratio 0.7 %
XNKP DP NK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ K out of DP
XNCL DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ clamp: takes the excess once the positive half-cycle passes K
XPCL DN DN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ clamp: supplies the excess of the negative half-cycle; standard VT: an lvt clamp and its copies leak tens of nA at ff 85 C with DN at VDD
* keeper at DP
XMKP VDD VKP DP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ keeper: supplies K - I_p into DP below the knee
XRPC RKP RKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ replica of the clamp NCL
XRPK VKP VKP RKP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ replica of the keeper at eight times its width
XRPI1 VKP IK RP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ I_R ~ K/30 (31 nA at tt) into the replica stack: four long devices in series off the knee/2 diode
XRPI2 RP1 IK RP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 2 of 4
XRPI3 RP2 IK RP3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 3 of 4
XRPI4 RP3 IK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 4 of 4
* keeper at DN
XMKN VSS VKN DN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ keeper: sinks K - I_n out of DN below the knee
XRKC RKN RKN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ replica of the clamp PCL
XRKK VKN VKN RKN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ replica of the keeper at eight times its width
XRKI1 VKN NK RK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ I_R ~ K/30 (27 nA at tt) out of the replica stack: four long devices in series off the knee diode NK, so I_R tracks K at every corner
XRKI2 RK1 NK RK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 2 of 4
XRKI3 RK2 NK RK3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 3 of 4
XRKI4 RK3 NK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 4 of 4
* attack current, proportional to the excess
XNXP PXD DP VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.5 as=0.377 ad=0.377 ps=3.2 pd=3.2 $ 2.6 x the positive excess (NCL's), out of PXD: sets the kick slope near one
XPXN NXD DN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ 1 x the negative excess (PCL's), into NXD; small, DN's capacitance delays the attack
XNXD NXD NXD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ nfet diode of the negative excess
XNXN PXD NXD VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.6 pd=5.6 $ 2.5 x the negative excess out of PXD
XBL1 PXD NK BL1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.122 ad=0.122 ps=1.44 pd=1.44 $ bleed I_B ~ 26 nA (K/34) at tt out of PXD, 6 long devices in series off the knee diode: PXD always conducts, so a peak finds no dead zone there
XBL2 BL1 NK BL2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.122 ad=0.122 ps=1.44 pd=1.44 $ series 2 of 6
XBL3 BL2 NK BL3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.122 ad=0.122 ps=1.44 pd=1.44 $ series 3 of 6
XBL4 BL3 NK BL4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.122 ad=0.122 ps=1.44 pd=1.44 $ series 4 of 6
XBL5 BL4 NK BL5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.122 ad=0.122 ps=1.44 pd=1.44 $ series 5 of 6
XBL6 BL5 NK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.122 ad=0.122 ps=1.44 pd=1.44 $ series 6 of 6
XPXD PXD PXD LIMD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ attack diode, I_B plus the summed excesses; 4 um^2 units: I_B's copy cancels within ~12 % (1 sigma)
XPLIMD LIMD IA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.6 pd=6.6 $ twin of PLIM: the diode's source drops as PXO's, so the 1:1 holds until PLIM limits at I_att
XPXO AT PXD LIM VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ 1:1 of the attack diode, the same unit
XPLIM LIM IA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.6 pd=6.6 $ limit: at most I_att (copy of PA), the saturated end of the relation
* steep path
* Above about twice the settled clamp excess a second copy adds to the attack,
* so a large step is fast while the first path alone sets the kick slope.
XNX2P T2 DP VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 as=1.04 ad=1.04 ps=7.8 pd=7.8 $ 7.2 x the positive excess, out of T2
XNX2N T2 NXD VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.5 as=2.03 ad=2.03 ps=14.6 pd=14.6 $ 7 x the negative excess, out of T2
XP2T T2 IA VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=6 as=0.522 ad=0.522 ps=4.2 pd=4.2 $ threshold ~0.6 I_att into T2: T2 rests at VDD, so this path is off near the knee and with one half-cycle firing
XP2D T2 T2 LIMD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ steep path's diode, the same unit as PXD
XP2O AT T2 LIM VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ 1:1 into AT; PLIM caps the sum of both paths at I_att
XAT1 AT NK AS1 VSS sky130_fd_pr__nfet_01v8 w=0.51 l=16 as=0.148 ad=0.148 ps=1.62 pd=1.62 $ I_B plus the clamps' idle share (~14 %) back out of AT: no attack current at rest
XAT2 AS1 NK AS2 VSS sky130_fd_pr__nfet_01v8 w=0.51 l=16 as=0.148 ad=0.148 ps=1.62 pd=1.62 $ series 2 of 6
XAT3 AS2 NK AS3 VSS sky130_fd_pr__nfet_01v8 w=0.51 l=16 as=0.148 ad=0.148 ps=1.62 pd=1.62 $ series 3 of 6
XAT4 AS3 NK AS4 VSS sky130_fd_pr__nfet_01v8 w=0.51 l=16 as=0.148 ad=0.148 ps=1.62 pd=1.62 $ series 4 of 6
XAT5 AS4 NK AS5 VSS sky130_fd_pr__nfet_01v8 w=0.51 l=16 as=0.148 ad=0.148 ps=1.62 pd=1.62 $ series 5 of 6
XAT6 AS5 NK VSS VSS sky130_fd_pr__nfet_01v8 w=0.51 l=16 as=0.148 ad=0.148 ps=1.62 pd=1.62 $ series 6 of 6
XSWA VINT EN AT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ output switch, open in power-down; nfet half, for VINT low (the floor)
XSWAP VINT ENB AT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ pfet half: with VINT near 0.9 V at -30 dB the nfet alone was nearly off at ss -40 C, 1.62 V
* fire flag for the slow release
XFC FC PXD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ 1:1 copy of the attack diode into FC
XFS1 FC NK FS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 as=0.244 ad=0.244 ps=2.28 pd=2.28 $ 2 x I_B out of FC: at rest FC sits low; a firing loop brings ~I_slow on average and holds it high
XFS2 FS1 NK FS2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 as=0.244 ad=0.244 ps=2.28 pd=2.28 $ series 2 of 6
XFS3 FS2 NK FS3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 as=0.244 ad=0.244 ps=2.28 pd=2.28 $ series 3 of 6
XFS4 FS3 NK FS4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 as=0.244 ad=0.244 ps=2.28 pd=2.28 $ series 4 of 6
XFS5 FS4 NK FS5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 as=0.244 ad=0.244 ps=2.28 pd=2.28 $ series 5 of 6
XFS6 FS5 NK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 as=0.244 ad=0.244 ps=2.28 pd=2.28 $ series 6 of 6
XCFC FC VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ the net I_B discharges it once the attack stops: FIRE falls 6-7 us later (model fit)
XFR FC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.44 pd=1.44 $ FC low in power-down
XFI1 FCB FC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.44 pd=1.44 $ flag inverter, long: FC moves slowly
XFI2 FCB FC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.44 pd=1.44 $ flag inverter
XFI3 FIRE FCB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ output inverter
XFI4 FIRE FCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.6 pd=1.6 $ output inverter
* DC reference: pump, C_D, transconductor
XNPU PPX DP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ 1:1 of the positive excess, out of the pfet diode PPX
XPPT PPX PPR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ pump threshold ~I_PC/3 into PPX: the clamps' idle currents (nA) pump nothing, so VD holds through a long quiet period
XPPX PPX PPX VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ pfet diode
XPPX2 PUX PPX VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ 1:1 copy
XPPC VD PPR PUX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ cap in series: at most I_PC into VD
XPPN NNX DN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ 1:1 of the negative excess, into the nfet diode NNX
XNNT NNX NPC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ pump threshold ~I_PC/2 out of NNX, the same for the negative side
XNNX NNX NNX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ nfet diode
XNNX2 NDX NNX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ 1:1 copy
XNNC VD NPC NDX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ cap in series: at most I_PC out of VD
XNPR PPR NQD NPR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ I_PC reference ~I_Q/8 (two long devices in series) into the pfet diode PPR
XNPR2 NPR2 NQD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 2 of 2
XPPR PPR PPR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ pfet diode of I_PC
XNPC NPC NPC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ nfet diode of I_PC
XPPC2 NPC PPR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ I_PC into NPC
XCD VD VR sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ C_D ~ 0.17 pF; top plate on VD, bottom on the driven VR: small, so the pumps trim what the acquisition leaves within a few us of the boost window's end
XSD VD ENB VR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ C_D shorted in power-down: the correction starts at zero, and the acquisition while BOOST takes it to the offsets
* transconductor, D = I(PTA) - I(NMB2) into Z
XPTT NTT IA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ tail ~0.25 uA: the correction spans +-0.25 uA (about 3 sigma of the offsets it nulls)
XPTA Z VD NTT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ into Z, less as VD rises
XPTB NMB VR NTT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ reference side
XNMB NMB NMB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ mirror of the reference side
XNMB2 Z NMB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ out of Z
* acquisition while BOOST: the sign of Z's current against ZR moves VD at
* ~18 nA, so the correction reaches the mean of I_A - I_B early in the
* window, at low gain; the pumps, which move VD only by a firing excess,
* then trim it to the settled offsets on the small C_D
XBI1 BSTB BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ BOOST inverter
XBI2 BSTB BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ BOOST inverter
XQT1 QT1 IA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ tail ~I_att/170 (~18 nA), six long devices in series off IA, up from the boost's start (I_PC's reference takes ~2 us): VD slews ~100 mV/us on C_D, and the pumps trim the ripple it leaves
XQT2 QT2 IA QT1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 2 of 6
XQT3 QT3 IA QT2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 3 of 6
XQT4 QT4 IA QT3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 4 of 6
XQT5 QT5 IA QT4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 5 of 6
XQT6 NQS IA QT5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 6 of 6; with no current the stack holds its nodes at VDD
XQS NQT BSTB NQS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ tail switch, on only while BOOST; long, for pA of leakage at ff 85 C
XQP NQT BSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ NQT to VSS while BOOST is low: the pair off, and no node of the path floats (a DC sweep converges)
XQZ NQA BSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ the mirror's gate to VSS while BOOST is low: QN off, NQA defined
XQA NQA Z NQT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ sense Z; lvt keeps NQT below VDD - 0.3 V at ss -40 C; 4 um^2 (sigma_VT ~2.9 mV) against ~36 fF on Z
XQB VD ZR NQT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ reference ZR, where Z sits with no current: Z above ZR raises VD
XQM NQA NQA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ mirror diode, 8 um^2 (sigma_VT 1.5 mV, weak inversion): ~1.9 mV at the pair's input
XQN VD NQA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ out of VD; off with no tail, so it leaks pA while BOOST is low
* own bias from the attack reference IA
XPA IA IA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=8 pd=8 $ attack reference diode; 18 um^2, gm/Id ~12: ratio 2.3 % (R13: within 3 %)
XPA3 NF IA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=8 pd=8 $ I_att into NF: the comparator's own bias (followers, transconductor tail)
XNF NF NF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ nfet bias diode
* knee start during the bias stage
XKK IK PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ ~5 uA while PRESET: IK settles within ~0.3 us once PRESET falls
* power-down
XEPR PPR EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ EN low: pump source off
XEPX PXD EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ EN low: attack diode to VDD, so its copies PXO and FC are off; long for low leakage into PXD
XEI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ enable inverter
XEI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ enable inverter
* estimated wire loads until drawn
CW1 Z VSS 5f
CW2 DP VSS 2f
CW3 DN VSS 2f
CW4 NDB VSS 2f
CW5 CMR VSS 2f
CW9 AT VSS 2f
CW10 VD VSS 2f
CW11 NSD VSS 2f
.ends trokel_comparator
