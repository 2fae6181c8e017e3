* trokel_agc: the whole AGC macro, five blocks and their estimated wire loads
*
* Output-controlled current-mode AGC with infinite compression (Serdijn et
* al., "A Low-Voltage Low-Power Fully-Integratable Automatic Gain Control for
* Hearing Instruments", sections II and IV, Figs. 2 and 7), in weak-inversion
* CMOS: the gain cell's replica output is compared with the knee on both
* half-cycles; above it the comparator charges C_INT with I_att, a constant
* I_rel discharges it, and the follower turns VINT into the gain cell's
* control voltage S2.
*
* Enables: the gain cell, integrator and bias run from EN_BIAS (bias stage
* on); the follower and comparator from EN_LOOP, so that S2 stays at VDD
* (gain zero) while the cell's class-A bias starts, and the gain comes up
* from zero at wake-up (doc/failures.md).
*
* Ports: VDD VSS; INP INN (mixer currents in); OUTP OUTN (to the channel
* filter); IBC IBT IKNEE (host references, currents sourced into the pins);
* EN_BIAS EN_LOOP PRESET BOOST (from the sequencer, 1.8 V logic).
*
* The five leaf blocks are in their own files (spice/trokel_*.sp); a deck
* includes them and this file (benches/lib/cells.sp).
.subckt trokel_agc VDD VSS INP INN OUTP OUTN IBC IBT IKNEE EN_BIAS EN_LOOP PRESET BOOST
xgc INP INN OUTP OUTN RP RN S2 CMS CMS IB EN_BIAS VDD VSS trokel_gaincell
xcmp RP RN IK IA VINT PRESET EN_LOOP VDD VSS trokel_comparator
xint VINT IR BOOST PRESET FLOOR PREF EN_BIAS VDD VSS trokel_integrator
xfol VINT S2 YF YF FLOOR IV EN_LOOP VDD VSS trokel_follower
xbias IBC IBT IKNEE EN_BIAS EN_LOOP PRESET IB IA IR IV IK PREF VDD VSS trokel_bias
* --- estimated wire loads between blocks, to be dropped once drawn ---
CWRP RP VSS 10f
CWRN RN VSS 10f
CWS2 S2 VSS 20f
CWVI VINT VSS 20f
CWFL FLOOR VSS 10f
CWIB IB VSS 10f
CWIA IA VSS 10f
CWIR IR VSS 10f
CWIV IV VSS 10f
CWIK IK VSS 10f
CWPR PREF VSS 10f
.ends trokel_agc
