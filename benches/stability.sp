* stability: loop gain of each feedback loop by a Tian probe in .ac
* (Tian et al., "Striving for small-signal stability", IEEE Circuits and
* Devices Magazine, 2001; Middlebrook's general feedback theorem), at three
* points, each set by bisection of the bench VINT through the follower:
*   g0      the unity-gain floor: VINT where the follower's FLOOR flag trips,
*           where the integrator holds it (S2 within a few mV of VSS)
*   s2_30mv S2 = 0.03 V, the follower active just above its floor
*   g30     a gain of -30 dB (differential current gain at 100 kHz, as the
*           bandwidth bench sets it)
* measure/loopgain.py combines each probe's two runs into the loop gain T;
* margin = 180 + phase of T where |T| falls through 1. The least margin of
* the three points is printed, with the crossover at that point:
*   cell_cm_pm_deg, cell_cm_fc_mhz  the gain cell's common-mode bias loop
*     (M3a/M3b sense, CMS, M4, M5, M6a/M6b, the input pair); probe VPCM
*     below, in series between the cell's pins CM3 (sense drains, return
*     side) and CMS (error node, forward side), which the macro joins;
*   follower_pm_deg, follower_fc_mhz  the flipped follower's local loop
*     (MF1, Y, MF2, S2); probe VPF below, in MF2's gate lead between the
*     cell's pins Y (return side) and YG (forward side), which the macro joins.
* Each probe is a 0 V source (no signal in operation). For each
* loop two .ac runs: the probe's ac magnitude set to 1 (voltage injection),
* then back to 0 with a unit current pushed into the return-side node by a
* bench source (ICMI, IFOI) through a 0 V meter (VCMI, VFOI) that records
* the injected current. Every other loop stays closed. A loop gain below 1
* at every frequency (the follower deep in its floor) prints 180 deg.
*   comp_cm_pm_deg, comp_cm_fc_mhz  the comparator's common-mode loop of gain
*     two (P3A/P3B, NS, NS2, CMX against PCM, N5, N6A/N6B, the input pair);
*     probe VPCC below, between the comparator's pins CMX (return side, the
*     summing node) and CMR (forward side, N5 and the N6 gates), which the
*     macro joins;
*   comp_ls_pm_deg, comp_ls_fc_mhz  the local loop of the comparator's
*     level-shifted input diode a (RP, the follower MSA, GA, PDA); probe VPLA
*     below, between the comparator's pins GAS (return side, the follower's
*     source) and GA (forward side, the gates), which the macro joins;
*     printed, no row (side b is its mirror image);
*   input_loop_pm_deg, input_loop_fc_mhz  the gain cell's input loop (M1a,
*     INP, the common gate MCa, XA), in differential mode: probe VPIL below,
*     between the cell's pins XAC (return side, MCa's drain) and XA (forward
*     side, the quad's gates), which the macro joins, and its twin VPILB on
*     side b, driven in antiphase (so are the current injections), so that
*     the common-mode loop, which senses the sum of the sides, stays quiet;
*     side a's vectors give the loop gain.
* Cross-check, not the rows' figures: the old closed-loop step estimate
* (measure/stepresp.py, second-order overshoot, worst of the three points),
* printed as cell_cm_pm_step_deg (+10 % step of IB at 3 us, the output
* pair's common-mode current icm follows) and follower_pm_step_deg (+10 mV
* step of VINT at 6 us, S2 follows).
* Loads: the gain cell drives the filter fixture on OUTP/OUTN and the
* comparator on RP/RN, and takes the mixer fixture on INP/INN; the follower
* drives the gain cell's S2.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/fixtures.sp
VDDM vddm 0 {vdd}
VDDF vddf 0 {vdd}
VEN en 0 {vdd}
IIB ib 0 pwl(0 2.5u 3u 2.5u 3.01u 2.75u 9u 2.75u)
IIV iv 0 2u
IIK ik 0 0.5u
BIA ia 0 I=3u*(temper+273.15)/300.15
VVC vc 0 0.7
EVI vint vc vstep 0 1
VSTEP vstep 0 pwl(0 0 6u 0 6.01u 10m 9u 10m)
VCMP vcmp 0 0.6
VMIX vmix 0 0.6
VAMP amp 0 0
xmix inp inn amp vmix trokel_mixer
xf outp outn vddf trokel_filter
xgc inp inn outp outn rp rn s2 cms cm3 xa xac xb xbc ib en vddm 0 trokel_gaincell
VPCM cms cm3 0
VPIL xa xac 0
VPILB xb xbc 0
xfol vint s2 yf yg floor iv en vddm 0 trokel_follower
VPF yg yf 0
xcmp rp rn ik ia vcmp fire 0 0 en cmx cmr gas ga vddm 0 trokel_comparator
VPCC cmr cmx 0
VPLA ga gas 0
CWRP rp 0 10f
CWRN rn 0 10f
* the gain's test signal (bisection for -30 dB only, 0 in every other run)
IAC inn inp 0 dc 0 ac 0
* current injection of the Tian probes, into each probe's return-side node
ICMI 0 pcmi dc 0 ac 0
VCMI pcmi cm3 0
IFOI 0 pfoi dc 0 ac 0
VFOI pfoi yf 0
ICCI 0 pcci dc 0 ac 0
VCCI pcci cmx 0
ICLI 0 pcli dc 0 ac 0
VCLI pcli gas 0
IILI 0 pili dc 0 ac 0
VILI pili xac 0
IILIB 0 pilib dc 0 ac 0
VILIB pilib xbc 0
.save i(v.xf.vsp) i(v.xf.vsn) v(s2) v(floor) v(vddm)
.save v(cms) v(cm3) i(vpcm) i(vcmi)
.save v(yg) v(yf) i(vpf) i(vfoi)
.save v(cmr) v(cmx) i(vpcc) i(vcci)
.save v(ga) v(gas) i(vpla) i(vcli)
.save v(xa) v(xac) i(vpil) i(vili)
.control
set num_threads=1
alter @iac[acmag] = 1
let j = 0
while j < 3
  if j = 0
    set rawf = stability_g0.raw
  end
  if j = 1
    set rawf = stability_s2_30mv.raw
  end
  if j = 2
    set rawf = stability_g30.raw
  end
* bisection of VINT for: the unity-gain floor (FLOOR trips), S2 = 0.03 V,
* or a gain of -30 dB at 100 kHz
  let lo = 0.3
  let hi = 1.3
  let k = 0
  while k < 24
    let mid = (lo + hi)/2
    alter VVC dc = mid
    if j = 0
      op
      let short = v(floor) - v(vddm)/2
    end
    if j = 1
      op
      let short = 0.03 - v(s2)
    end
    if j = 2
      ac lin 1 100k 100k
      let short = db(abs((i(v.xf.vsp) - i(v.xf.vsn))/2)) + 30
    end
    if short > 0
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
* a point that the bisection cannot reach inside 0.3-1.3 V writes no raw
* file of its name, so the measure gives no figure
  if lo < 0.301
    echo "stability: point $&j not reached (VINT at the bottom of the range)"
    set rawf = stability_unreached.raw
  end
  if hi > 1.299
    echo "stability: point $&j not reached (VINT at the top of the range)"
    set rawf = stability_unreached.raw
  end
  alter VVC dc = (lo + hi)/2
  op
  let icm_op = i(v.xf.vsp) + i(v.xf.vsn)
  echo "stability: point $&j: S2 = $&v(s2) V, output pair current $&icm_op A"
  ac lin 1 100k 100k
  let g100k = db(abs((i(v.xf.vsp) - i(v.xf.vsn))/2))
  echo "stability: point $&j: gain at 100 kHz $&g100k dB"
  alter @iac[acmag] = 0
* gain cell CM loop: voltage injection, then current injection
  alter @vpcm[acmag] = 1
  ac dec 40 10 10G
  let cmv_fwd = v(cms)
  let cmv_ret = v(cm3)
  let cmv_ip = i(vpcm)
  let cmv_ii = i(vcmi)
  unset appendwrite
  write $rawf cmv_fwd cmv_ret cmv_ip cmv_ii
  alter @vpcm[acmag] = 0
  alter @icmi[acmag] = 1
  ac dec 40 10 10G
  let cmi_fwd = v(cms)
  let cmi_ret = v(cm3)
  let cmi_ip = i(vpcm)
  let cmi_ii = i(vcmi)
  set appendwrite
  write $rawf cmi_fwd cmi_ret cmi_ip cmi_ii
  alter @icmi[acmag] = 0
* follower loop: voltage injection, then current injection
  alter @vpf[acmag] = 1
  ac dec 40 10 10G
  let fov_fwd = v(yg)
  let fov_ret = v(yf)
  let fov_ip = i(vpf)
  let fov_ii = i(vfoi)
  write $rawf fov_fwd fov_ret fov_ip fov_ii
  alter @vpf[acmag] = 0
  alter @ifoi[acmag] = 1
  ac dec 40 10 10G
  let foi_fwd = v(yg)
  let foi_ret = v(yf)
  let foi_ip = i(vpf)
  let foi_ii = i(vfoi)
  write $rawf foi_fwd foi_ret foi_ip foi_ii
  alter @ifoi[acmag] = 0
* comparator CM loop: voltage injection, then current injection
  alter @vpcc[acmag] = 1
  ac dec 40 10 10G
  let ccv_fwd = v(cmr)
  let ccv_ret = v(cmx)
  let ccv_ip = i(vpcc)
  let ccv_ii = i(vcci)
  write $rawf ccv_fwd ccv_ret ccv_ip ccv_ii
  alter @vpcc[acmag] = 0
  alter @icci[acmag] = 1
  ac dec 40 10 10G
  let cci_fwd = v(cmr)
  let cci_ret = v(cmx)
  let cci_ip = i(vpcc)
  let cci_ii = i(vcci)
  write $rawf cci_fwd cci_ret cci_ip cci_ii
  alter @icci[acmag] = 0
* comparator's level-shifted input diode a: voltage injection, then current injection
  alter @vpla[acmag] = 1
  ac dec 40 10 10G
  let clv_fwd = v(ga)
  let clv_ret = v(gas)
  let clv_ip = i(vpla)
  let clv_ii = i(vcli)
  write $rawf clv_fwd clv_ret clv_ip clv_ii
  alter @vpla[acmag] = 0
  alter @icli[acmag] = 1
  ac dec 40 10 10G
  let cli_fwd = v(ga)
  let cli_ret = v(gas)
  let cli_ip = i(vpla)
  let cli_ii = i(vcli)
  write $rawf cli_fwd cli_ret cli_ip cli_ii
  alter @icli[acmag] = 0
* gain cell's input loop, differential: voltage injection, then current injection
  alter @vpil[acmag] = 1
  alter @vpilb[acmag] = 1
  alter @vpilb[acphase] = 180
  ac dec 40 10 10G
  let ilv_fwd = v(xa)
  let ilv_ret = v(xac)
  let ilv_ip = i(vpil)
  let ilv_ii = i(vili)
  write $rawf ilv_fwd ilv_ret ilv_ip ilv_ii
  alter @vpil[acmag] = 0
  alter @vpilb[acmag] = 0
  alter @iili[acmag] = 1
  alter @iilib[acmag] = 1
  alter @iilib[acphase] = 180
  ac dec 40 10 10G
  let ili_fwd = v(xa)
  let ili_ret = v(xac)
  let ili_ip = i(vpil)
  let ili_ii = i(vili)
  write $rawf ili_fwd ili_ret ili_ip ili_ii
  alter @iili[acmag] = 0
  alter @iilib[acmag] = 0
* closed-loop steps for the cross-check
  tran 2n 9u
  let icm = i(v.xf.vsp) + i(v.xf.vsn)
  let s2 = v(s2)
  write $rawf icm s2
  unset appendwrite
  alter @iac[acmag] = 1
  let j = j + 1
end
.endc
.end
