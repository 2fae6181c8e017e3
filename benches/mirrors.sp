* mirrors: DC ratio errors of the bias block's mirrors and of the
* integrator's release and boost sinks, and of the bench reference mirrors
* (benches/lib/fixtures.sp), for doc/mismatch.md. Each bias output feeds its
* own load block; VINT is held at 0.75 V (mid-range, FLOOR = 0) by a bench
* source, whose current is the integrator's sink. Errors in per cent:
*   ib, ia, ir, iv, ik: output pin current against its nominal ratio to the
*     current that enters IBC, IBT or IKNEE (the macro's mirrors only);
*   irel: the slow release, the sink on VINT with FIRE = 1 and BOOST = 0,
*     times 14, against IBT;
*   ifast: the fast release (FIRE = 0), times 14/5, against IBT;
*   iboost: the sink's increase with BOOST = 1 over the slow release, against IBT;
*   refc, reft, refk: the pin current against the bench source behind the
*     bench mirror (the bench mirrors only).
* Run with mismatch draws (signoff sim ... --samples 8) for the spread.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/fixtures.sp
.csparam vddc = {vdd}
VDDM vddm 0 {vdd}
VDDB vddb 0 {vdd}
VDDF vddf 0 {vdd}
VMIX vmix 0 0.6
VAMP amp 0 0
VEN en 0 {vdd}
VOFF off 0 0
VBST bst 0 0
VFIRE fire 0 {vdd}
VVINT vint 0 0.75
xr rbc rbt rbk vddb trokel_refs
VPBC rbc ibc 0
VPBT rbt ibt 0
VPBK rbk iknee 0
xmix inp inn amp vmix trokel_mixer
xf outp outn vddf trokel_filter
xgc inp inn outp outn rp rn s2 cms cms xa xa xb xb ibg en vddm 0 trokel_gaincell
xcmp rp rn ikc iac vint firec 0 0 en cmr cmr ga ga vddm 0 trokel_comparator
xint vint irx bst fire off floor pref en vddm 0 trokel_integrator
xfol vint s2 yf yf floor ivf en vddm 0 trokel_follower
xbias ibc ibt iknee en en off ib ia ir iv ik pref pref vddm 0 trokel_bias
VMIB ibg ib 0
VMIA iac ia 0
VMIR irx ir 0
VMIV ivf iv 0
VMIK ikc ik 0
.control
set num_threads=1
op
let ib_err_pct = 100*(i(vmib)/i(vpbc)/0.625 - 1)
let ia_err_pct = 100*(i(vmia)/i(vpbt)/3 - 1)
let ir_err_pct = 100*(i(vmir)/i(vpbt) - 1)
let iv_err_pct = 100*(i(vmiv)/i(vpbt)/2 - 1)
let ik_err_pct = 100*(i(vmik)/i(vpbk)/0.5 - 1)
let irel_err_pct = 100*(-i(vvint)*14/i(vpbt) - 1)
let refc_err_pct = 100*(i(vpbc)/4u - 1)
let reft_err_pct = 100*(i(vpbt)/@b.xr.brt[i] - 1)
let refk_err_pct = 100*(i(vpbk)/1u - 1)
let irel_na = -i(vvint)*1e9
echo "ib_err_pct = $&ib_err_pct"
echo "ia_err_pct = $&ia_err_pct"
echo "ir_err_pct = $&ir_err_pct"
echo "iv_err_pct = $&iv_err_pct"
echo "ik_err_pct = $&ik_err_pct"
echo "irel_err_pct = $&irel_err_pct"
echo "irel_na = $&irel_na"
echo "refc_err_pct = $&refc_err_pct"
echo "reft_err_pct = $&reft_err_pct"
echo "refk_err_pct = $&refk_err_pct"
alter VBST dc = $&vddc
op
let iboost_err_pct = 100*((-i(vvint) - op1.irel_na*1e-9)/i(vpbt) - 1)
echo "iboost_err_pct = $&iboost_err_pct"
alter VBST dc = 0
alter VFIRE dc = 0
op
let ifast_err_pct = 100*(-i(vvint)*14/5/op1.i(vpbt) - 1)
echo "ifast_err_pct = $&ifast_err_pct"
.endc
.end
