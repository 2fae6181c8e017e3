* Trokel follower

* Y and YG are one net in the macro. They are two pins so that the
* stability bench can break the follower's loop there.
.subckt trokel_follower VINT S2 Y YG FLOOR IV EN VDD VSS
* flipped voltage follower, VINT to S2
XMPD IV IV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ I_V reference diode, 2 uA; L = 2 for output resistance and matching
XMPV Y IV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ I_V = 2 uA into Y
XMF1 YD VINT S2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=18.6 pd=18.6 $ follower device, 2 uA, weak inversion (gm/Id ~ 24 /V); body at VSS gives the 1/n slope
XMFS Y EN YD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ power-down switch in MF1's drain; drops about 2 mV at 2 uA
XMF2 S2 YG VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 as=46.4 ad=46.4 ps=320.6 pd=320.6 $ shunt device: 12 uA in weak inversion; wide so that at the floor (Y ~ 1.2 V) its 12 uA in triode leaves S2 ~ 0.3 mV above VSS
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF: moves the dominant pole to Y for the follower loop's phase margin
* floor flag: 2 uA pull-up against MFLN on Y, which trips only once MF2 is in triode
XMFLP FLB IV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.6 pd=4.6 $ 2 uA pull-up, copy of I_V
XMFLN FLB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.4 pd=1.4 $ narrow and long: 2 uA needs VT + 0.5 V, so the flag trips only with MF2 deep in triode (Y 1.15-1.3 V, below VDD at ss)
XMFOP FLOOR FLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ output inverter
XMFON FLOOR FLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ output inverter
* power-down
* S2 is held at VDD, so at wake-up the gain rises from zero and never passes
* through unity, which would glitch the output.
XMEN Y ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ EN low: Y to VSS
XMES S2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ EN low: S2 to VDD
XMEF FLB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ EN low: FLB high, FLOOR low
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6 $ enable inverter
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ enable inverter
.ends trokel_follower
