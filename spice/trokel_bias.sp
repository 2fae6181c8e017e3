* trokel_bias: reference mirrors, the -30 dB preset reference, power-down
*
* The reference derives every timing current from one current through
* mirrors with convenient ratios (Serdijn et al., section IV). Here the host
* chip's three references enter as currents sourced into IBC, IBT and IKNEE;
* each pin passes a series switch that opens in power-down, so the host's
* source carries only leakage, and ends in an nfet diode. Every output pin
* SINKS its current out of a diode in the block that it biases.
*
*   IBC   4 uA constant  -> IB  = 2.5 uA    (gain cell I_O and CM reference)
*   IBT   1 uA PTAT      -> IA  = 3 uA      (attack, EN_LOOP only)
*                           IR  = 1 uA      (release: the integrator divides
*                                            it into I_rel = IR/7 and
*                                            I_boost = IR; from the bias
*                                            stage on)
*                           IV  = 2 uA      (follower)
*                           PREF: 4 uA into the preset replica while PRESET
*   IKNEE 1 uA constant  -> IK  = 0.5 uA    (knee/2, comparator)
*
* Matching (doc/mismatch.md). The kit draws one threshold per instance,
* sigma_VT = A/sqrt(W*L) (A = 3.36 mV*um for nfet_01v8, more for W < 2 um),
* and a copy made with m= shares its draw, so every ratio here is made of
* repeated instances of one unit device. A mirror's ratio error is
* sigma(dVT)*gm/Id, so the units run in strong inversion (gm/Id 8-14 /V
* at tt) on long channels, where area buys matching at the least gate
* capacitance per unit of current:
*   unit T (IBT)   nfet 1.2/7 at 1 uA:   gm/Id 8.4, sigma_VT 1.36 mV, 1.1 % a unit
*   unit C (IBC)   nfet 2/8   at 0.5 uA: gm/Id 13.7, sigma_VT 0.91 mV, 1.2 % a unit
*   unit K (IKNEE) nfet 3/12  at 0.5 uA: gm/Id 13.8, sigma_VT 0.58 mV, 0.8 % a unit
* Start-up: the PTAT gate node NT carries 11 units of T (diode, IV, IA, IR,
* PREF), 0.51 pF of gate at tt, charged by IBT's 1 uA: NT is at its final
* voltage 0.1 us after EN_BIAS (attack bench, ss -40 C).
* Headroom at ss, 1.62 V, -40 C: unit T has VGS - VT = 0.19 V there; the
* output pins sit at 0.33-0.40 V under the pfet diodes that they feed, and
* the outputs read about 1.5 % low against 0.5 % at tt.
*
* PTAT currents over V_S = n*U_T (PTAT too) keep the attack and release
* times flat over temperature.
*
* PREF (design review R3): a replica of the follower's device (two units of
* MF1, 16/1, at 4 uA = MF1's current density) diode-connected, with its
* source on VP, a copy of the drop of a PTAT 4 uA across the kit poly
* resistor RP, held low-impedance by a flipped follower. So PREF
* is the VINT at which the follower puts S2 at V_P = 4 uA * RP, and V_P is
* chosen for about -30 dB (S2 = 0.17 V at typ: the gain law is steeper than
* exp(-VC/U_T) there because M1 is in moderate inversion at 95 uA). The
* replica is fed only while PRESET = 1.
*
* Ports: IBC IBT IKNEE (reference inputs), EN_BIAS, EN_LOOP, PRESET (logic),
*        IB IA IR IV IK (bias outputs, sinks), PREF, VDD, VSS.
*
.subckt trokel_bias IBC IBT IKNEE EN_BIAS EN_LOOP PRESET IB IA IR IV IK PREF VDD VSS
* --- enable inverters ---
XMI1 ENB EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN_BIAS inverter
XMI2 ENB EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ EN_BIAS inverter
* --- IBC: 4 uA constant into 8 units C (2/8, 0.5 uA each); IB = 5 units: ratio 0.71 % (1 sigma) ---
XMSC IBC EN_BIAS NC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ pin switch: opens in power-down
XMDC1 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ IBC diode, unit C 1 of 8
XMDC2 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit 2 of 8
XMDC3 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit 3 of 8
XMDC4 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit 4 of 8
XMDC5 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit 5 of 8
XMDC6 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit 6 of 8
XMDC7 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit 7 of 8
XMDC8 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit 8 of 8
XMOC NC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ power-down: mirror gate to VSS
XMIB1 IB NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ IB = 2.5 uA, unit 1 of 5
XMIB2 IB NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit 2 of 5
XMIB3 IB NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit 3 of 5
XMIB4 IB NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit 4 of 5
XMIB5 IB NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit 5 of 5
* --- IBT: 1 uA PTAT into one unit T (1.2/7); outputs are whole units ---
XMST IBT EN_BIAS NT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ pin switch
XMDT NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ IBT diode, one unit T at 1 uA (gm/Id 8.4 /V, sigma_VT 1.36 mV)
XMOT NT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ power-down: mirror gate to VSS
XMIV1 IV NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ IV = 2 uA, unit 1 of 2: ratio 1.4 % (1 sigma)
XMIV2 IV NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit 2 of 2
XMIA1 NA NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ IA = 3 uA, unit 1 of 3: ratio 1.3 % (1 sigma)
XMIA2 NA NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit 2 of 3
XMIA3 NA NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit 3 of 3
XMSA IA EN_LOOP NA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ attack current only with the loop enabled
XMIR NR NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ IR = 1 uA, one unit: ratio 1.6 % (1 sigma), the first of the release path's three mirrors
XMSR IR EN_BIAS NR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ on from the bias stage, so that the integrator's release mirrors have started when the boost begins
* --- PREF: follower replica on a PTAT voltage, fed while PRESET = 1 ---
XMIP1 NP NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ 4 uA PTAT, unit T 1 of 4: the preset depth is V_P = 4 uA x RP, so its ratio must hold at every corner (a 2.4/3.5 device ran 7 % high at ss 85 C)
XMIP2 NP NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit T 2 of 4
XMIP3 NP NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit T 3 of 4
XMIP4 NP NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit T 4 of 4
XMSP NP2 PRESET NP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ preset reference only while PRESET
XMPD NP2 NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ pfet diode of the 4 uA
XMPO PREF NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ 4 uA into the replica
XMPO2 VR NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ 4 uA into the resistor branch
XMPO3 G2 NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ 1 uA into the VP follower
XMR1a PREF PREF VP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=18.6 pd=18.6 $ follower replica, unit 1 of 2: 2 x MF1 at 2 x I_V, same density; body at VSS as MF1
XMR1b PREF PREF VP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=18.6 pd=18.6 $ follower replica, unit 2 of 2
* VP = 4 uA x RP, made low-impedance by a flipped follower (MSF, MSH) so that
* the preset transient (VINT from VDD, 20 pF) sinks through MR1 at once
XMSD VR VR VRS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ level-shift diode, 4 uA
XRP VRS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53 $ ~50 kOhm: V(VRS) = 4 uA x RP ~ 0.2 V, S2 at about -30 dB
XMSF G2 VR VP VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ 1 uA: a quarter of MSD at a quarter of its current, so VP = V(VRS)
XMSH VP G2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ shunt: sinks the replica's 4 uA and the preset transient (up to ~1 mA)
* --- IKNEE: 1 uA constant into 2 units K (3/12, 0.5 uA each); IK = knee/2 = 1 unit: ratio 1.0 % (1 sigma) ---
XMSK IKNEE EN_BIAS NK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ pin switch
XMDK1 NK NK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ IKNEE diode, unit K 1 of 2 (gm/Id 13.8 /V, sigma_VT 0.58 mV)
XMDK2 NK NK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ unit K 2 of 2
XMOK NK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ power-down: mirror gate to VSS
XMIK IK NK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ IK = 0.5 uA, one unit K
* --- estimated wire loads, to be dropped once drawn ---
CW1 NC VSS 3f
CW2 NT VSS 5f
CW3 NK VSS 3f
CW4 PREF VSS 5f
CW5 VP VSS 3f
CW6 G2 VSS 2f
CW7 VR VSS 2f
.ends trokel_bias
