* trokel_comparator: knee comparison on both half-cycles, attack current
*
* The reference compares the gain cell's replica output with the knee in a
* second symmetrical current mirror whose common-mode loop gain is two, with
* diodes Qda/Qdb that keep it out of saturation so that it switches fast, and
* whose saturated output is the attack current (Serdijn et al., "A
* Low-Voltage Low-Power Fully-Integratable Automatic Gain Control for Hearing
* Instruments", section III-B, Fig. 5). Here:
*
* 1. Symmetrical mirror with a common-mode loop of gain two (the reference's
*    Q1a/b, Q3a/b, Q4, Q5, Q6a/b). The replica sinks I_A = I_O/2 + i/2 and
*    I_B = I_O/2 - i/2 out of the input diodes PDA (RP) and PDB (RN). The
*    sense copies P3A + P3B feed NS; its copy NS2 is compared at CMX with the
*    reference 2*I_R (PCM), and the excess, through the diode N5, is sunk
*    once more out of both inputs by N6A and N6B: the input pair carries
*    I_O/2 + I6, I6 = (2 I_R - sum)/3, so the inputs never cut off, even at
*    the clip. Loop gain: about two (N6A and N6B, summed by P3A + P3B); its
*    margin is the row comparator_cm_stability. The input diodes are
*    level-shifted (follower MSA, MSB): RP, RN sit near the output pair's
*    drains, so replica and output see the same drain voltage (DIBL would
*    otherwise split them by 13 %).
* 2. Difference node Z. PCA copies I_A + I6 into Z; PCB, the diode NDB and
*    NCB take I_B + I6 out of it. Z thus carries s = i plus the DC offsets of
*    the replica and of these mirrors (and the correction D below). Z is held
*    near ZR = 0.37 VDD by a class-AB pair: MZP (lvt pfet, source Z) passes
*    the positive half-cycle of s into DP, MZN (nfet, source Z) draws the
*    negative one out of DN; their gates are biased by the replicas MBP, MBN
*    at I_Q ~ 0.1 uA. Both polarities share Z, so every DC error ahead of Z
*    is one offset of s, which the DC reference (5) removes.
* 3. Knee comparison, one for each half-cycle: DP is sunk by the knee
*    K = 0.91 uA (NKP), DN is sourced by K (PKN). Above the knee DP rises
*    until the clamp diode NCL takes the excess, DN falls until PCL supplies
*    it (the reference's Qda/Qdb: Z is never pulled out of its class-AB
*    range). Below the knee the keepers MKP, MKN hold DP and DN ~0.2 V short
*    of their clamps instead of at the rails, so that a peak charges little
*    node capacitance before the clamp conducts (that charge is a dead zone
*    of the attack, and it spread the settled peak by 1 dB over the corners).
*    K is 0.91 uA, not 1 uA: the replica carries 0.9 of the output's signal
*    (its drain sits at RP, the output's at the filter), and the loop settles
*    slightly above the static threshold; the compress bench centres the
*    settled peak on the knee with it.
* 4. Attack current (the reference's saturated input-output relation): both
*    clamp currents, times 6 (9 for the weaker pfet path), are summed in the
*    pfet diode PXD and copied 11:1 by PXO into VINT, so the attack is about
*    66 x the excess over the knee (current gain A_c, measured lower) up to I_att, where PLIM (a copy of the current sunk
*    at IA) saturates it. A proportional attack holds the peak at the knee
*    without the one-pulse-a-period dither of a switched attack.
* 5. DC reference (architecture section 4, design review R12, R21, R22): VD
*    integrates a fifth of the positive excess (up) against a fifth of the
*    negative one (down), each capped at I_PC; the lvt transconductor
*    PTA/PTB (gates VD and VR) injects D = I(PTA) - I(NMB2) into Z, falling
*    as VD rises. The loop settles where both half-cycles deliver the same
*    attack charge: the offset of s is then half the difference of the two
*    knee paths, the replica's and mirrors' DC offsets give way, and the
*    output's own offset counts once. The cap bounds the error that the
*    unequal first lobes after a step of the input leave (~50 nA). C_D is
*    shorted in power-down, so the correction starts from zero at wake-up.
*
* Ports: RP RN  replica currents (the gain cell sinks I_A, I_B from them)
*        IK     knee/2: the bias block sinks 0.5 uA out of this pin
*        IA     attack reference: the bias block sinks I_att (3 uA) here
*        VINT   integrating node (attack current out of this block)
*        PRESET 1 during the bias stage: pulls the knee mirror's gate on, so
*               it has settled when the loop closes
*        EN     1 = on (EN_LOOP); 0: no current; the correction is reset
*
* Sizes (mismatch budget, doc/mismatch.md): the DC errors of PDA..NCB are
* nulled by the DC reference, so these are sized for their AC ratio error
* (~2 %, weak-to-moderate inversion) and for speed. The knee devices are
* DC: long units in strong inversion, ratio errors ~0.7-1 %.
*
.subckt trokel_comparator RP RN IK IA VINT PRESET EN VDD VSS
* --- 1. symmetrical mirror, common-mode loop gain 2 ---
XPDA RP GA VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=5 as=3.19 ad=3.19 ps=22.6 pd=22.6 $ input diode a (level-shifted), I_O/2 + I6 ~ 1.6 uA; 55 um^2: AC ratio ~2 % (sigma_VT 0.79 mV, gm/Id ~20)
XPDB RN GB VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=5 as=3.19 ad=3.19 ps=22.6 pd=22.6 $ input diode b (level-shifted)
XMSA VDD RP GAS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ level shift: RP = GA + VGS ~ the output pair's drain (OUTP), so replica and output see the same VDS (DIBL would split them by 13 %)
XMSB VDD RN GB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ level shift b
VPLA GA GAS 0 $ loop-gain probe point of the level-shifted diode a (benches/stability.sp): 0 V, no signal in operation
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
VPCC CMR CMX 0 $ loop-gain probe point of the common-mode loop (benches/stability.sp): 0 V, no signal in operation
XN6A RP CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ I6 out of input a (1:1): loop gain 2 with N6B
XN6B RN CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ I6 out of input b
* --- 2. difference node Z, class-AB split ---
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
* ZR = 0.37 VDD: kit poly divider, ratiometric at every corner; low enough that the
* standard-VT clamp at DN stays above Z at ss -40 C, high enough for MZP's gate.
* Tap VR = 0.27 VDD: the reference of the DC loop's transconductor.
XRZ1 RZT ZR VSS sky130_fd_pr__res_high_po w=0.35 l=534 $ ~500 kOhm; 2.2 uA through the chain at 1.8 V
XRZ2 ZR VR VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ ~80 kOhm
XRZ3 VR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=229 $ ~215 kOhm
XSZ RZT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ divider off in power-down
* --- 3. knee comparisons and clamps ---
XPK1 IK IK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ knee/2 diode, unit 1 of 2 (0.25 uA a unit, strong inversion gm/Id ~8, sigma_VT 1.46 mV)
XPK2 IK IK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ knee/2 diode, unit 2 of 2
XPKN1 DN IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.82 l=8 as=0.53 ad=0.53 ps=4.3 pd=4.3 $ K into DN, unit 1 of 4 (W 1.82 against the diode's 2: K = 0.91 uA, see below): ratio ~1 %
XPKN2 DN IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.82 l=8 as=0.53 ad=0.53 ps=4.3 pd=4.3 $ unit 2 of 4
XPKN3 DN IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.82 l=8 as=0.53 ad=0.53 ps=4.3 pd=4.3 $ unit 3 of 4
XPKN4 DN IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.82 l=8 as=0.53 ad=0.53 ps=4.3 pd=4.3 $ unit 4 of 4
XPKP1 NK IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.82 l=8 as=0.53 ad=0.53 ps=4.3 pd=4.3 $ K into the nfet knee diode, unit 1 of 4
XPKP2 NK IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.82 l=8 as=0.53 ad=0.53 ps=4.3 pd=4.3 $ unit 2 of 4
XPKP3 NK IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.82 l=8 as=0.53 ad=0.53 ps=4.3 pd=4.3 $ unit 3 of 4
XPKP4 NK IK VDD VDD sky130_fd_pr__pfet_01v8 w=1.82 l=8 as=0.53 ad=0.53 ps=4.3 pd=4.3 $ unit 4 of 4
XNK NK NK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ knee diode, K = 0.91 uA, strong inversion (gm/Id ~8), 32 um^2: ratio 0.7 %
XNKP DP NK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ K out of DP
XNCL DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ clamp: takes the excess once the positive half-cycle passes K
XPCL DN DN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ clamp: supplies the excess of the negative half-cycle; standard VT: an lvt clamp and its copies leak tens of nA at ff 85 C with DN at VDD
* keeper at DP, the mirror image: MKP supplies K - I_p into DP below the
* knee, its gate from a replica stack of the clamp NCL and the keeper at I_R
XMKP VDD VKP DP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ keeper: supplies K - I_p into DP below the knee
XRPC RKP RKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ replica of the clamp NCL
XRPK VKP VKP RKP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ replica of the keeper at eight times its width
XRPI1 VKP IK RP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ I_R ~ K/20 into the replica stack: four long devices in series off the knee diode
XRPI2 RP1 IK RP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 2 of 4
XRPI3 RP2 IK RP3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 3 of 4
XRPI4 RP3 IK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 4 of 4
* keeper at DN: below the knee the source follower MKN sinks K - I_n, so DN
* rests ~0.2 V above the clamp's conduction instead of at VDD (the swing a
* peak must charge is the comparator's dead zone); its gate comes from a
* replica stack of the clamp and the keeper at I_R ~ K/20, and the keeper is
* an eighth of its replica's width, so the clamp's idle current is ~I_R^2/(8 K)
XMKN VSS VKN DN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ keeper: sinks K - I_n out of DN below the knee
XRKC RKN RKN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ replica of the clamp PCL
XRKK VKN VKN RKN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ replica of the keeper at eight times its width
XRKI1 VKN NK RK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ I_R ~ K/20 out of the replica stack: four long devices in series off the knee diode NK, so I_R tracks K at every corner
XRKI2 RK1 NK RK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 2 of 4
XRKI3 RK2 NK RK3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 3 of 4
XRKI4 RK3 NK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ series 4 of 4
* --- 4. attack current, proportional to the excess (the reference's
*        saturated input-output relation), both half-cycles summed ---
XNXP PXD DP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.6 pd=6.6 $ 6 x the positive excess, out of PXD
XPXN NXD DN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.6 pd=6.6 $ 3 x the negative excess, into NXD (small: DN's capacitance is part of the dead zone)
XNXD NXD NXD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ nfet diode of the negative excess
XNXN PXD NXD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.6 pd=6.6 $ 3:1, out of PXD: 9 x the negative excess (the pfet path runs weaker than the nfet one)
XPTH PXD PPR VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.6 pd=10.6 $ I_TH ~ 12 I_PC ~ 0.12 uA into PXD: the attack starts once the clamps pass ~I_TH/6, so their weak-inversion handover below the knee (nA) gives no attack
XPXD PXD PXD LIMD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ sum of both excesses x 6
XPLIMD LIMD IA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=9.2 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ an eleventh of PLIM: the diode's source drops as PXO's, so the 1:11 holds until PLIM limits
XPXO AT PXD LIM VDD sky130_fd_pr__pfet_01v8 w=11 l=0.5 as=3.19 ad=3.19 ps=22.6 pd=22.6 $ x 11: attack current ~66 x the excess over the knee (design; the comparator bench measures A_c)
XPLIM LIM IA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=8 pd=8 $ limit: at most I_att (copy of PA), the saturated end of the relation
XSWA VINT EN AT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ output switch, open in power-down; nfet half, for VINT low (the floor)
XSWAP VINT ENB AT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ pfet half of the output switch: with VINT near 0.9 V at -30 dB the nfet alone was nearly off at ss -40 C, 1.62 V (the attack current fell to 0.15 uA there)
* --- 5. DC reference: a pump from both excesses, C_D, transconductor ---
* VD integrates the positive excess (up) against the negative one (down),
* each copied 1:1 and capped at I_PC ~ 10 nA, so that a half-cycle's firing
* moves VD by I_PC times its length: the loop settles where both half-cycles
* fire equally long (equal peaks), and the unequal first lobes after a step
* of the input (~0.4 us net) move it by only ~4 periods' worth of correction.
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
XCD VD VR sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ C_D ~ 0.65 pF; top plate on VD, bottom on the driven VR
XSD VD ENB VR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ C_D shorted in power-down: the correction starts at zero
* transconductor: lvt pfet pair at VR ~ 0.27 VDD; D = I(PTA) - I(NMB2) into Z, falls as VD rises
XPTT NTT IA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ tail ~0.25 uA: the correction spans +-0.25 uA (about 3 sigma of the offsets it nulls)
XPTA Z VD NTT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ into Z, less as VD rises
XPTB NMB VR NTT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ reference side
XNMB NMB NMB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ mirror of the reference side
XNMB2 Z NMB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ out of Z
* --- references of the comparator's own bias, from the attack reference IA ---
XPA IA IA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=8 pd=8 $ attack reference diode; 18 um^2, gm/Id ~12: ratio 2.3 % (R13: within 3 %)
XPA3 NF IA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=8 pd=8 $ I_att into NF: the comparator's own bias (followers, transconductor tail)
XNF NF NF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ nfet bias diode
* --- knee start: the knee mirror (~2 pF of gate at 0.5 uA) is pulled on during the bias stage ---
XKK IK PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ ~5 uA while PRESET: IK settles within ~0.3 us once PRESET falls
* --- power-down ---
XEPR PPR EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ EN low: pump source off
XEI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ enable inverter
XEI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ enable inverter
* --- estimated wire loads, to be dropped once drawn ---
CW1 Z VSS 5f
CW2 DP VSS 2f
CW3 DN VSS 2f
CW4 NDB VSS 2f
CW5 CMR VSS 2f
CW9 AT VSS 2f
CW10 VD VSS 2f
CW11 NSD VSS 2f
.ends trokel_comparator
