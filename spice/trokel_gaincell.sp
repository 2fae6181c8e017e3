* Trokel gain cell

* CMS and CM3 are one net in the macro. They are two pins so that the
* stability bench can break the common-mode loop there.
.subckt trokel_gaincell INP INN OUTP OUTN RP RN S2 CMS CM3 IB EN VDD VSS
* translinear quad, side a (units of 15/0.5)
XM1a1 INP INP VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ input, unit 1 of 2: 1.45-78 uA, carries I_O/G
XM1a2 INP INP VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ input, unit 2 of 2
XM2a1 OUTP INP S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ output, unit 1 of 2: I_O = 2.5-2.9 uA, same units as M1 so G = 1 at S2 = VSS
XM2a2 OUTP INP S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ output, unit 2 of 2
XM2ra RP INP S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ replica, one unit: I_O/2 to the comparator
XM3a CM3 INP S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ CM sense, one unit: I_O/2
* side b
XM1b1 INN INN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ input, unit 1 of 2
XM1b2 INN INN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ input, unit 2 of 2
XM2b1 OUTN INN S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ output, unit 1 of 2
XM2b2 OUTN INN S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ output, unit 2 of 2
XM2rb RN INN S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ replica, one unit
XM3b CM3 INN S2 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.6 pd=30.6 $ CM sense, one unit
* common-mode loop on the output side
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ reference diode, IB = 2.5 uA; 64 um^2, gm/Id 10 /V: MB-MREF ratio 1.3 % (1 sigma) of I_O
XMREF CMS IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ IREF = IB into CMS (sum of M3a, M3b = I_O)
XM4 D4 CMS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.6 pd=10.6 $ error transconductor, 1.4-62 uA; W/L = 5 keeps it saturated at -30 dB (D4 ~0.3 V at ss -40 C), so the loop holds I_O there too
XM5a D4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ bias mirror diode, unit 1 of 2: 1:2 to M6 (a 1:4 diode put its pole under the loop's crossing)
XM5b D4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ bias mirror diode, unit 2 of 2
XM6a1 INP D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ input bias source, unit 1 of 4: I_O/G, 2.9-156 uA a side at tt; L = 1 for matching (14 nA of output offset, 1 sigma)
XM6a2 INP D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 2 of 4
XM6a3 INP D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 3 of 4
XM6a4 INP D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 4 of 4
XM6b1 INN D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ input bias source b, unit 1 of 4
XM6b2 INN D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 2 of 4
XM6b3 INN D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 3 of 4
XM6b4 INN D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 4 of 4
XCC CMS VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF: CM loop dominant pole at CMS; crossing 1.5-2.3 MHz at unity, below the M5 diode's pole (~5 MHz)
* power-down
XMEN1 IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: reference mirror off
XMEN2 D4 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: input bias off
XMEN3 CMS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: error node held low
XMEN4 INP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: input gates to VSS, so the mixer's DC level cannot turn the quad on
XMEN5 INN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: input gates to VSS
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ enable inverter
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ enable inverter
.ends trokel_gaincell
