* Trokel bias

.subckt trokel_bias IBC IBT IKNEE EN_BIAS EN_LOOP PRESET IB IA IR IV IK PREF VINT VDD VSS
* enable inverters
XMI1 ENB EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN_BIAS inverter
XMI2 ENB EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ EN_BIAS inverter
* IBC, 4 uA into 8 units C (2/8); IB = 5 units, ratio 0.71 % (1 sigma)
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
* IBT, 1 uA PTAT into one unit T (1.2/7); outputs are whole units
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
* PREF, a follower replica on a PTAT voltage, fed while PRESET = 1
XMIP1 NP NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ 4 uA PTAT, unit T 1 of 4: the preset depth is V_P = 4 uA x RP, so its ratio must hold at every corner (a 2.4/3.5 device ran 7 % high at ss 85 C)
XMIP2 NP NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit T 2 of 4
XMIP3 NP NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit T 3 of 4
XMIP4 NP NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit T 4 of 4
XMSP NP2 PRESET NP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ preset reference only while PRESET
XMPD NP2 NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ pfet diode of the 4 uA
XMPO PREF NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ 4 uA into the replica
XMPO2 VR NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ 4 uA into the resistor branch
XMPO3 G2 NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ 1 uA into the VP follower
XMR1a PREF VINT VP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=18.6 pd=18.6 $ follower replica, unit 1 of 2: 2 x MF1 at 2 x I_V, same density; body at VSS as MF1; gate on VINT itself, so the preset switch's drop is inside the loop
XMR1b PREF VINT VP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=18.6 pd=18.6 $ follower replica, unit 2 of 2
* VP is held low-impedance by a flipped follower (MSF, MSH), so that the
* preset transient (VINT from VDD, 20 pF) sinks through MR1 at once. While
* VINT is above its preset level MR1 pulls PREF towards VP, which turns the
* preset switch fully on; outside PRESET MR1 has no drain current.
XMSD VR VR VRS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6 $ level-shift diode, 4 uA
XRP VRS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53 $ ~50 kOhm: V(VRS) = 4 uA x RP ~ 0.2 V, S2 at about -30 dB
XMSF G2 VR VP VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ 1 uA: a quarter of MSD at a quarter of its current, so VP = V(VRS)
XMSH VP G2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ shunt: sinks the replica's 4 uA and the preset transient (up to ~1 mA)
* IKNEE, 1 uA into 2 units K (3/12); IK = knee/2 = 1 unit, ratio 1.0 % (1 sigma)
XMSK IKNEE EN_BIAS NK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ pin switch
XMDK1 NK NK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ IKNEE diode, unit K 1 of 2 (gm/Id 13.8 /V, sigma_VT 0.58 mV)
XMDK2 NK NK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ unit K 2 of 2
XMOK NK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ power-down: mirror gate to VSS
XMIK IK NK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ IK = 0.5 uA, one unit K
* estimated wire loads until drawn
CW1 NC VSS 3f
CW2 NT VSS 5f
CW3 NK VSS 3f
CW4 PREF VSS 5f
CW5 VP VSS 3f
CW6 G2 VSS 2f
CW7 VR VSS 2f
.ends trokel_bias
