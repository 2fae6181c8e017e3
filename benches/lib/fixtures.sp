* Bench fixtures of the Trokel AGC (bench side, not part of the macro).
*
* trokel_mixer: the mixer output, a differential sine current a(t)*sin(2 pi f t)
*   taken out of INN and pushed into INP, with the mixer's own 100 kOhm || 0.3 pF
*   per side to its output common mode VMIX. The amplitude a(t) is a PWL given
*   as the voltage of node AMP (1 V = 1 A); the tone's phase is 0 at t = 0.
* trokel_filter: the channel filter input, a diode-connected pfet_01v8_lvt
*   (20/0.5) per side on its own bench supply VDDF, with a 10 uA standing bias
*   and 0.3 pF. VSP/VSN sense the current that enters the macro's OUTP/OUTN.
* trokel_refs: the host chip's references through bench-side kit mirrors, so an
*   opened pin carries only leakage: IBC 4 uA constant, IBT 1 uA PTAT
*   (1 uA at 27 C), IKNEE 1 uA constant.
*
.subckt trokel_mixer INP INN AMP VMIX freq=500k
BMIX INN INP I={1}*v(AMP)*sin(6.283185307179586*freq*time)
RMP INP VMIX 100k
CMP INP VMIX 0.3p
RMN INN VMIX 100k
CMN INN VMIX 0.3p
.ends trokel_mixer

.subckt trokel_filter OUTP OUTN VDDF
XFP DP DP VDDF VDDF sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6
XFN DN DN VDDF VDDF sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6
IFP DP 0 10u
IFN DN 0 10u
CFP DP 0 0.3p
CFN DN 0 0.3p
VSP DP OUTP 0
VSN DN OUTN 0
.ends trokel_filter

.subckt trokel_refs IBC IBT IKNEE VDDB
* bench-side pfet mirrors, 1:1, from the bench supply VDDB
XRC1 GC GC VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6
XRC2 IBC GC VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6
IRC GC 0 4u
XRT1 GT GT VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6
XRT2 IBT GT VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6
BRT GT 0 I=1u*(temper+273.15)/300.15
XRK1 GK GK VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6
XRK2 IKNEE GK VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6
IRK GK 0 1u
.ends trokel_refs
