* Trokel AGC macro
.subckt trokel_agc VDD VSS INP INN OUTP OUTN IBC IBT IKNEE EN_BIAS EN_LOOP PRESET BOOST
* gain cell: its probe pin pairs CMS, CM3 and XA, XAC and XB, XBC joined here
xgc INP INN OUTP OUTN RP RN S2 CMS CMS XA XA XB XB IB EN_BIAS VDD VSS trokel_gaincell
* comparator and follower: their probe pin pairs CMX, CMR, GAS, GA and YF, YG joined here
xcmp RP RN IK IA VINT FIRE PRESET BOOST EN_LOOP CMR CMR GA GA VDD VSS trokel_comparator
xint VINT IR BOOST FIRE PRESET FLOOR PREF EN_BIAS VDD VSS trokel_integrator
xfol VINT S2 YF YF FLOOR IV EN_LOOP VDD VSS trokel_follower
xbias IBC IBT IKNEE EN_BIAS EN_LOOP PRESET IB IA IR IV IK PREF VINT VDD VSS trokel_bias
* estimated wire loads until drawn
CWRP RP VSS 10f
CWRN RN VSS 10f
CWS2 S2 VSS 20f
CWVI VINT VSS 20f
CWFL FLOOR VSS 10f
CWFI FIRE VSS 10f
CWIB IB VSS 10f
CWIA IA VSS 10f
CWIR IR VSS 10f
CWIV IV VSS 10f
CWIK IK VSS 10f
CWPR PREF VSS 10f
.ends trokel_agc
