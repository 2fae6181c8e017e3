* trokel_bias: reference mirrors, the -30 dB preset reference, power-down
*
* The reference derives every timing current from one current through
* mirrors with convenient ratios (Serdijn et al., section IV). Here the host
* chip's three references enter as currents sourced into IBC, IBT and IKNEE;
* each pin passes a series switch that opens in power-down, so the host's
* source carries only leakage, and ends in an nfet diode. Every output pin
* SINKS its current out of a diode in the block that it biases.
*
*   IBC   4 uA constant  -> IB  = 3 uA      (gain cell I_O and CM reference)
*   IBT   1 uA PTAT      -> IA  = 3 uA      (attack, EN_LOOP only)
*                           IR  = 125 nA    (release, from the bias stage on)
*                           IV  = 2 uA      (follower)
*                           PREF: 4 uA into the preset replica while PRESET
*   IKNEE 1 uA constant  -> IK  = 0.5 uA    (knee/2, comparator)
*
* IBT's diode is 8 units of 0.5/1 (125 nA a unit, weak inversion); copies
* are whole units, so the ratios are set by unit counts (m on a kit device
* shares one mismatch draw across its units). PTAT currents over
* V_S = n*U_T (PTAT too) keep the attack and release times flat over
* temperature.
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
* --- IBC: 4 uA constant, 4 units of 2/2 ---
XMSC IBC EN_BIAS NC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ pin switch: opens in power-down
XMDC NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ IBC diode, 1 uA a unit, moderate inversion; L = 2 for matching
XMOC NC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ power-down: mirror gate to VSS
XMIB IB NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ IB = 3 uA (3 units)
* --- IBT: 1 uA PTAT, 16 units of 2/4 ---
XMST IBT EN_BIAS NT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ pin switch
XMDT NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=8 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ IBT diode, 125 nA a unit (weak inversion); small units keep NT's capacitance (~0.35 pF) low for a fast start
XMOT NT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ power-down: mirror gate to VSS
XMIV IV NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=16 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ IV = 2 uA (16 units)
XMIA NA NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=24 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ IA = 3 uA (24 units)
XMSA IA EN_LOOP NA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ attack current only with the loop enabled
XMIR NR NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ IR = 125 nA (1 unit; sigma ~15% from mismatch, spreads the release time)
XMSR IR EN_BIAS NR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ on from the bias stage: the integrator's 125 nA mirror (0.6 pF of gate) needs ~2 us to start, and the preset outweighs the release meanwhile
* --- PREF: follower replica on a PTAT voltage, fed while PRESET = 1 ---
XMIP NP NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ 4 uA PTAT (32 units)
XMSP NP2 PRESET NP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ preset reference only while PRESET
XMPD NP2 NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ pfet diode of the 4 uA
XMPO PREF NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ 4 uA into the replica
XMPO2 VR NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ 4 uA into the resistor branch
XMPO3 G2 NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ 1 uA into the VP follower
XMR1 PREF PREF VP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 as=2.32 ad=2.32 ps=18.6 pd=18.6 $ follower replica: 2 x MF1 at 2 x I_V, same density; body at VSS as MF1
* VP = 4 uA x RP, made low-impedance by a flipped follower (MSF, MSH) so that
* the preset transient (VINT from VDD, 20 pF) sinks through MR1 at once
XMSD VR VR VRS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ level-shift diode, 4 uA
XRP VRS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53 $ ~50 kOhm: V(VRS) = 4 uA x RP ~ 0.2 V, S2 at about -30 dB
XMSF G2 VR VP VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ 1 uA: a quarter of MSD at a quarter of its current, so VP = V(VRS)
XMSH VP G2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ shunt: sinks the replica's 4 uA and the preset transient (up to ~1 mA)
* --- IKNEE: 1 uA constant, 2 units; IK = knee/2 ---
XMSK IKNEE EN_BIAS NK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ pin switch
XMDK NK NK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ IKNEE diode, 0.5 uA a unit; L = 4 for matching of the knee
XMOK NK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ power-down: mirror gate to VSS
XMIK IK NK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ IK = 0.5 uA (1 unit)
* --- estimated wire loads, to be dropped once drawn ---
CW1 NC VSS 3f
CW2 NT VSS 5f
CW3 NK VSS 3f
CW4 PREF VSS 5f
CW5 VP VSS 3f
CW6 G2 VSS 2f
CW7 VR VSS 2f
.ends trokel_bias
