* Trokel gain cell

* CMS and CM3 are one net in the macro, and so are XA and XAC, XB and XBC.
* They are pin pairs so that the stability bench can break the common-mode
* loop and the input loop there.
.subckt trokel_gaincell INP INN OUTP OUTN RP RN S2 CMS CM3 XA XAC XB XBC IB EN VDD VSS
* translinear quad, side a (units of 30/0.75); gates on XA
XM1a1 INP XA VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ input, unit 1 of 2: 2.5-137 uA, carries I_O/G; 22.5 um^2, for the output offset
XM1a2 INP XA VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ input, unit 2 of 2
XM2a1 NOA XA S2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ output, unit 1 of 2: I_O = 2.5 uA, same units as M1 so G = 1 at S2 = VSS
XM2a2 NOA XA S2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ output, unit 2 of 2
XM2ra NRA XA S2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ replica, one unit: I_O/2 to the comparator
XM3a NS XA S2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ CM sense, one unit: I_O/2
* side b
XM1b1 INN XB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ input, unit 1 of 2
XM1b2 INN XB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ input, unit 2 of 2
XM2b1 NOB XB S2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ output, unit 1 of 2
XM2b2 NOB XB S2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ output, unit 2 of 2
XM2rb NRB XB S2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ replica, one unit
XM3b NS XB S2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ CM sense, one unit
* input loop: MC holds INP at a low impedance, so the mixer's 100 kOhm takes
* almost none of the signal
XMCa XAC VB INP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.6 pd=80.6 $ common gate, carries M1's current into INP; M1's W/L (two units), so INP stays at 0.20-0.27 V from unity to -30 dB
XMCb XBC VB INN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.6 pd=80.6 $ common gate, side b
* input shunts: source an overload's excess into INP, INN from VDD, so the
* inputs and X stay above VSS (no junction conducts into the substrate)
XMDa VDD XR INP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.6 pd=80.6 $ MC's unit with its gate 0.25 V below VB: at most 0.4 % of M1's current (ff_hot), on once INP falls 0.25 V
XMDb VDD XR INN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.6 pd=80.6 $ input shunt, side b
* cascodes: output, replica and sense drains at INP's level, so the quad's
* drain voltages match and G = 1 at S2 = VSS holds
XMOa OUTP VB NOA VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.6 pd=80.6 $ output cascode, MC's unit: its drain tracks INP at unity
XMOb OUTN VB NOB VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.6 pd=80.6 $ output cascode, side b
XMRa RP VB NRA VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ replica cascode, half of MC at half its current
XMRb RN VB NRB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ replica cascode, side b
XMS CM3 VB NS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.6 pd=80.6 $ sense cascode of both M3 units
* VB: a replica of XA and XB, raised by the drop on RS
XM1R XR XR VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.75 as=8.7 ad=8.7 ps=60.6 pd=60.6 $ diode, one quad unit fed by two M6 units: M1's density, so XR follows XA and XB at every gain
XM6R1 XR D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ replica feed, unit 1 of 2
XM6R2 XR D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ replica feed, unit 2 of 2
XRS VB XR VSS sky130_fd_pr__res_high_po w=0.35 l=267 $ 250 kOhm: VB = XR + 0.25 V
XMSH VB IB VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=4 as=1.86 ad=1.86 ps=13.4 pd=13.4 $ 1 uA of IB through RS
* common-mode loop on the output side
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ reference diode, IB = 2.5 uA; 64 um^2, gm/Id 10 /V: MB-MREF ratio 1.3 % (1 sigma) of I_O
XMREF CMS IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ IREF = IB into CMS (sum of M3a, M3b = I_O)
XM4 D4 CMS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.6 pd=10.6 $ error transconductor, 1.5-77 uA; W/L = 5 keeps it saturated at -30 dB (D4 ~0.3 V at ss -40 C), so the loop holds I_O there too
XM5a D4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ bias mirror diode, unit 1 of 2: 1:2 to each side's M6 (a 1:4 diode put its pole under the loop's crossing)
XM5b D4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ bias mirror diode, unit 2 of 2
XM6a1 XA D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ input bias source into XA, unit 1 of 4: I_O/G, 2.5-129 uA a side at tt; L = 1 keeps the M5 diode's pole above the loop's crossing
XM6a2 XA D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 2 of 4
XM6a3 XA D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 3 of 4
XM6a4 XA D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 4 of 4
XM6b1 XB D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ input bias source b, unit 1 of 4
XM6b2 XB D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 2 of 4
XM6b3 XB D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 3 of 4
XM6b4 XB D4 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ unit 4 of 4
XCC CMS VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF: CM loop dominant pole at CMS; crossing 2.1-2.7 MHz at unity, below the M5 diode's pole (~5 MHz)
* power-down
XMEN1 IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: reference mirror off
XMEN2 D4 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: input bias off
XMEN3 CMS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: error node held low
XMEN4 XA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: quad gates to VSS
XMEN6 INP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: input to VSS, so the mixer's DC level cannot turn the input loop on
XMEN5 XB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: quad gates to VSS
XMEN7 INN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: input to VSS
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ enable inverter
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ enable inverter
.ends trokel_gaincell
