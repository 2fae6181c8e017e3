* Bench fixtures of the Trokel AGC (bench side, not part of the macro).
*
* trokel_mixer: the mixer output, a differential sine current a(t)*sin(2 pi f t)
*   taken out of INN and pushed into INP, with the mixer's own 100 kOhm || 0.3 pF
*   per side to its AC ground VMIX. The amplitude a(t) is a PWL given as the
*   voltage of node AMP (1 V = 1 A); the tone's phase is 0 at t = 0. The mixer's
*   DC common mode is zero: each 100 kOhm is AC-coupled with a time constant
*   tdc, and icm (default 0) pushes a DC current into each input.
* trokel_filter: the channel filter input, a diode-connected pfet_01v8_lvt
*   (20/0.5) per side on its own bench supply VDDF, with a 10 uA standing bias
*   and 0.3 pF. VSP/VSN sense the current that enters the macro's OUTP/OUTN.
* trokel_refs: the host chip's references through bench-side kit mirrors, so an
*   opened pin carries only leakage: IBC 4 uA constant, IBT 1 uA PTAT
*   (1 uA at 27 C), IKNEE 1 uA constant.
*
.subckt trokel_mixer INP INN AMP VMIX freq=500k tdc=2u icm=0
BMIX INN INP I={1}*v(AMP)*sin(6.283185307179586*freq*time)
* Couple each 100 kOhm through tdc/100k: 16 kOhm at 500 kHz with tdc = 2 us,
* and 11 time constants between a step and the last 4 cycles of a 30 us
* segment. Small-signal decks set tdc long, so .ac and .noise see 100 kOhm.
VMP INP MP 0
RMP MP XP 100k
CXP XP VMIX {tdc/100k}
CMP INP VMIX 0.3p
VMN INN MN 0
RMN MN XN 100k
CXN XN VMIX {tdc/100k}
CMN INN VMIX 0.3p
IMP VMIX INP {icm}
IMN VMIX INN {icm}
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
* Bench-side pfet mirrors, 1:1, from the bench supply VDDB. The kit draws
* their thresholds too, so each side is one large-area instance (or a series
* pair of them) in strong inversion: a ratio error of sigma(dVT)*gm/Id, with
* gm/Id about 5 /V (4 or 5 uA per unit of W/L) and 320 um^2 a side,
* sigma_VT = 5.86 mV*um / sqrt(320 um^2) = 0.33 mV: 0.23 % of each reference
* (1 sigma), against about 6 % for the former 4/1 pair. The 1 uA sides are
* a series pair of 8/20 (an 8/40 device); VSG is about 1.5 V at ss -40 C.
XRC1 GC GC VDDB VDDB sky130_fd_pr__pfet_01v8 w=16 l=20 as=4.64 ad=4.64 ps=32.6 pd=32.6
XRC2 IBC GC VDDB VDDB sky130_fd_pr__pfet_01v8 w=16 l=20 as=4.64 ad=4.64 ps=32.6 pd=32.6
IRC GC 0 4u
XRT1A GTM GT VDDB VDDB sky130_fd_pr__pfet_01v8 w=8 l=20 as=2.32 ad=2.32 ps=16.6 pd=16.6
XRT1B GT GT GTM VDDB sky130_fd_pr__pfet_01v8 w=8 l=20 as=2.32 ad=2.32 ps=16.6 pd=16.6
XRT2A OTM GT VDDB VDDB sky130_fd_pr__pfet_01v8 w=8 l=20 as=2.32 ad=2.32 ps=16.6 pd=16.6
XRT2B IBT GT OTM VDDB sky130_fd_pr__pfet_01v8 w=8 l=20 as=2.32 ad=2.32 ps=16.6 pd=16.6
BRT GT 0 I=1u*(temper+273.15)/300.15
XRK1A GKM GK VDDB VDDB sky130_fd_pr__pfet_01v8 w=8 l=20 as=2.32 ad=2.32 ps=16.6 pd=16.6
XRK1B GK GK GKM VDDB sky130_fd_pr__pfet_01v8 w=8 l=20 as=2.32 ad=2.32 ps=16.6 pd=16.6
XRK2A OKM GK VDDB VDDB sky130_fd_pr__pfet_01v8 w=8 l=20 as=2.32 ad=2.32 ps=16.6 pd=16.6
XRK2B IKNEE GK OKM VDDB sky130_fd_pr__pfet_01v8 w=8 l=20 as=2.32 ad=2.32 ps=16.6 pd=16.6
IRK GK 0 1u
.ends trokel_refs
