* Bench harness of the whole macro: supplies, host references through
* bench-side mirrors, the mixer source, the filter input on its own supply.
* A deck that includes it drives node AMP (tone amplitude, 1 V = 1 A) and
* the four logic nodes ENB ENL PRE BST, and reads:
*   i(v.xf.vsp), i(v.xf.vsn)  current into OUTP/OUTN
*   i(vddm)  the macro's VDD pin; i(vpbc) i(vpbt) i(vpbk) its reference pins
*   i(v.xmix.vmp), i(v.xmix.vmn)  the mixer's 100 kOhm current out of INP/INN
* icm_ua is the mixer's DC current pushed into each input (default 0).
.include benches/lib/fixtures.sp
VDDM vddm 0 {vdd}
VDDB vddb 0 {vdd}
VDDF vddf 0 {vdd}
.param icm_ua=0
VMIX vmix 0 0.6
xr rbc rbt rbk vddb trokel_refs
VPBC rbc ibc 0
VPBT rbt ibt 0
VPBK rbk iknee 0
xmix inp inn amp vmix trokel_mixer icm={icm_ua*1u}
xf outp outn vddf trokel_filter
xdut vddm 0 inp inn outp outn ibc ibt iknee enb enl pre bst trokel_agc
