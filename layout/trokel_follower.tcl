# layout/trokel_follower.tcl: the flipped voltage follower, drawn in Magic.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/trokel_follower.tcl          (from the project's root; make layout)
#
# Writes build/gds/trokel_follower.gds and quits. Every W, L and net comes
# from spice/trokel_follower.sp through layout/sizes.tcl; this file chooses
# only fingers, order and wiring.
#
# Floor plan (y up):
#   VDD rail (metal1 on the n-tap rings' top sides)
#   pfet row: S2's power-down pull-up, the I_V mirror MPD | MPV | MFLP side by side
#             (same size, orientation and surroundings: matched), the flag's
#             pull-up switch, the inverters' pfets
#   channel:  one metal3 track a net; each device pin drops to its track on a
#             metal2 stub (pfets down, nfets up)
#   nfet row: MF2 (16 fingers), MF1 (2 fingers), MFS, MEN, MFLN, inverters
#   VSS rail (metal1 on the p-tap rings' bottom sides)
# and the MIM XCY to the right of the channel: top plate (metal4) to Y's
# track by via3, bottom plate (metal3) down to the VSS rail.
# Each device has the kit generator's own guard ring: p-tap to VSS around
# every nfet, n-tap to VDD around every pfet (with one n-well over the row).

source layout/sizes.tcl
set cell trokel_follower
set devs [spice_devices spice/$cell.sp $cell]
set ports {VINT S2 Y YG FLOOR IV EN VDD VSS}

# layout choices: fingers (W per finger = W/nf), row order left to right,
# and the channel's tracks from the pfet side down to the nfet side
set fingers [dict create XMF1 2 XMF2 16]
set prow {XMES XMPD XMPV XMFLP XMEF XMFOP XMI1}
set nrow {XMF2 XMF1 XMFS XMEN XMFLN XMFON XMI2}
set tracks {IV FLB FLOOR EN ENB Y S2 YD VINT YG}
set gap 0.6          ;# between neighbouring guard rings' outer edges (um)
# more room before a device, so that no pfet's stub meets an nfet's stub
# coming up to a track above it
set nudge [dict create XMFLN 0.5]

set gtd [dict get $sky130::ruleset gate_to_diffcont]

# ---- drawing helpers (microns, on the 5 nm grid) ---------------------------
proc g {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
# metal2 shapes with their nets, to refuse two nets closer than 0.14 um
set m2shapes {}
proc m2 {net x1 y1 x2 y2} {
    global m2shapes
    rect m2 $x1 $y1 $x2 $y2
    lappend m2shapes [list $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}
# via1 (0.26 um), metal1 and metal2 pads stretched 0.03 um along y
proc via1 {net x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    m2 $net [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2 (0.28 um) as the kit's via2_draw encloses it
proc via2 {net x y} {
    m2 $net [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# via3 (0.32 um) as the kit's via3_draw encloses it
proc via3 {x y} {
    rect m3 [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
    rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# bounding box (um) of one layer in the edit cell
proc layer_bbox {layer} {
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return $b
}

# ---- devices: the kit's generators ------------------------------------------
cellname create $cell
load $cell
# geometry of each device in its own cell (um): gate layer bbox, poly-contact
# bbox and guard-ring centre lines (FIXED_BBOX)
set geo [dict create]
proc make_device {inst} {
    global devs fingers geo cell
    set d [dict get $devs $inst]
    set model [dict get $d model]
    set nf 1
    if {[dict exists $fingers $inst]} { set nf [dict get $fingers $inst] }
    set w [expr {[dict get $d w] / double($nf)}]
    if {abs($w - [g $w]) > 1e-9} { error "$inst: W/nf = $w is off the grid" }
    set l [dict get $d l]
    set p [list w [g $w] l $l nf $nf guard 1]
    if {[string match *pfet* $model]} {
        # gate contacts toward the channel (below), n-tap ring's top side on metal1
        lappend p topc 0 botc 1 viagt 100 viagb 0 viagl 0 viagr 0
        set gate pmos
    } else {
        lappend p topc 1 botc 0 viagb 100 viagt 0 viagl 0 viagr 0
        set gate nmos
    }
    units default
    set c [magic::gencell_makecell sky130::$model {*}$p]
    load $c
    units microns
    set gb [layer_bbox $gate]
    set pb [layer_bbox polycont]
    set rb [property FIXED_BBOX]
    load $cell
    dict set geo $inst [dict create cell $c nf $nf w [g $w] l $l ptype \
        [string match *pfet* $model] gate $gb pc $pb ring $rb nets [dict get $d nets]]
}
foreach inst [concat $prow $nrow] { make_device $inst }
units microns

# ---- placement: rings of a row side by side, pfets top-aligned, nfets
#      bottom-aligned on the VSS rail (y = 0) --------------------------------
proc place {inst x y} {
    global geo
    set c [dict get $geo $inst cell]
    box values 0 0 0 0
    getcell $c child 0 0 parent $x $y
    identify $inst
    dict set geo $inst at [list $x $y]
}
proc ring {inst} { global geo; return [dict get $geo $inst ring] }

# nfet row
set x 0.0
set ntop 0.0
foreach inst $nrow {
    lassign [ring $inst] rx1 ry1 rx2 ry2
    if {[dict exists $nudge $inst]} { set x [expr {$x + [dict get $nudge $inst]}] }
    set cx [g [expr {$x - $rx1}]]
    place $inst $cx [g [expr {-$ry1}]]
    set x [expr {$cx + $rx2 + 0.17 + $gap}]
    set ntop [expr {max($ntop, $ry2 - $ry1)}]
}
set nright [expr {$x - $gap}]
# channel: tracks at a pitch of 0.66 um (metal3 0.33 wide, 0.33 apart)
set pitch 0.66
set chan_bot [expr {$ntop + 0.085 + 0.5}]
set ntracks [llength $tracks]
set ty [dict create]
for {set i 0} {$i < $ntracks} {incr i} {
    dict set ty [lindex $tracks $i] [g [expr {$chan_bot + ($ntracks - 1 - $i) * $pitch}]]
}
set chan_top [expr {$chan_bot + ($ntracks - 1) * $pitch}]
# pfet row: ring bottoms above the channel, ring tops on one line
set ph 0.0
foreach inst $prow {
    lassign [ring $inst] rx1 ry1 rx2 ry2
    set ph [expr {max($ph, $ry2 - $ry1)}]
}
set ptop [g [expr {$chan_top + 0.5 + 0.085 + $ph}]]
set x 0.0
foreach inst $prow {
    lassign [ring $inst] rx1 ry1 rx2 ry2
    if {[dict exists $nudge $inst]} { set x [expr {$x + [dict get $nudge $inst]}] }
    set cx [g [expr {$x - $rx1}]]
    place $inst $cx [g [expr {$ptop - $ry2}]]
    set x [expr {$cx + $rx2 + 0.17 + $gap}]
}
set pright [expr {$x - $gap}]

# ---- pins: each device terminal to the supply rail or to a pin ---------------
# pins: list of {net x y dir} with dir = -1 (stub down) or +1 (stub up)
set pins {}
foreach inst [concat $prow $nrow] {
    set gd [dict get $geo $inst]
    lassign [dict get $gd at] ox oy
    lassign [dict get $gd gate] gx1 gy1 gx2 gy2
    lassign [dict get $gd pc] px1 py1 px2 py2
    lassign [dict get $gd ring] rx1 ry1 rx2 ry2
    set nf [dict get $gd nf]
    set l [dict get $gd l]
    set w [dict get $gd w]
    lassign [dict get $gd nets] nd ng ns nb
    if {[dict get $gd ptype]} {
        set dir -1; set supply VDD; set rail [expr {$oy + $ry2}]
    } else {
        set dir 1; set supply VSS; set rail [expr {$oy + $ry1}]
    }
    if {$nb ne $supply} { error "$inst: body on $nb, not on the ring's $supply" }
    # source/drain strips: x of contact k (even k: first net, odd k: third)
    if {$nf > 1} {
        set dx [expr {($gx2 - $gx1 - $l) / ($nf - 1)}]
    } else {
        set dx [expr {$l + 2 * $gtd}]
    }
    set x0 [expr {$ox + $gx1 + $l / 2.0 - $dx / 2.0}]
    set yc [expr {$oy + ($gy1 + $gy2) / 2.0}]
    set ylo [expr {$oy + $gy1}]
    set yhi [expr {$oy + $gy2}]
    # pin heights on a strip: the middle, or 0.3 um in from the near (channel)
    # or far end when a device has two pinned groups of fingers
    set ynear [expr {$yc + $dir * ($w / 2.0 - 0.3)}]
    set yfar [expr {$yc - $dir * ($w / 2.0 - 0.3)}]
    set gnets [list $nd $ns]
    set ks [dict create 0 {} 1 {}]
    for {set k 0} {$k <= $nf} {incr k} {
        dict lappend ks [expr {$k % 2}] [expr {$x0 + $k * $dx}]
    }
    set pinned 0
    foreach side {0 1} { if {[lindex $gnets $side] ne $supply} { incr pinned } }
    foreach side {0 1} {
        set net [lindex $gnets $side]
        set xs [dict get $ks $side]
        if {$net eq $supply} {
            # strips on metal1 out to the rail, away from the channel
            foreach xk $xs {
                if {$dir < 0} {
                    rect m1 [expr {$xk-0.115}] [expr {$yhi-0.1}] [expr {$xk+0.115}] $rail
                } else {
                    rect m1 [expr {$xk-0.115}] $rail [expr {$xk+0.115}] [expr {$ylo+0.1}]
                }
            }
            continue
        }
        if {$nf == 1} {
            set yp $yc
        } elseif {[llength $xs] > 1 && $pinned == 2} {
            set yp $yfar
        } else {
            set yp $ynear
        }
        foreach xk $xs { via1 $net $xk $yp }
        if {[llength $xs] > 1} {
            m2 $net [expr {[lindex $xs 0]-0.13}] [expr {$yp-0.16}] \
                [expr {[lindex $xs end]+0.13}] [expr {$yp+0.16}]
        }
        lappend pins [list $net [lindex $xs 0] $yp $dir $inst]
    }
    # gate: contacts joined on metal1; the pin on a middle finger's gate, or
    # 0.65 um aside (toward the left, inside the ring) for a short gate
    set pyc [expr {$oy + ($py1 + $py2) / 2.0}]
    rect m1 [expr {$ox + $px1}] [expr {$pyc-0.115}] [expr {$ox + $px2}] [expr {$pyc+0.115}]
    set xg [expr {$ox + $gx1 + $l / 2.0 + ($nf / 2) * $dx}]
    if {$nf == 1 && $l < 0.5} {
        set xg0 $xg
        set xg [expr {$xg0 - 0.65}]
        rect m1 $xg [expr {$pyc-0.115}] $xg0 [expr {$pyc+0.115}]
    }
    via1 $ng $xg $pyc
    lappend pins [list $ng $xg $pyc $dir $inst]
}

# ---- the MIM capacitor XCY, right of the channel ------------------------------
set dcy [dict get $devs XCY]
lassign [dict get $dcy nets] cy_top cy_bot
units default
set capcell [magic::gencell_makecell sky130::[dict get $dcy model] \
    w [dict get $dcy w] l [dict get $dcy l]]
load $capcell
units microns
set cm3 [layer_bbox m3]
set cm4 [layer_bbox mimcapcontact]
set cmc [layer_bbox mimcap]
load $cell
lassign $cm3 c3x1 c3y1 c3x2 c3y2
set trackend [expr {max($nright, $pright)}]
foreach p $pins { set trackend [expr {max($trackend, [lindex $p 1] + 0.19)}] }
set ycap [g [expr {[dict get $ty $cy_top]}]]
set xcap [g [expr {$trackend + 2.0 - [lindex $cmc 0]}]]
box values 0 0 0 0
getcell $capcell child 0 0 parent $xcap $ycap
identify XCY
# top plate: metal4 from the plate's contact out to via3 on the track, the
# via's metal3 1.5 um from the MIM (capm.11: 1.34 um)
set xv3 [expr {$xcap + [lindex $cmc 0] - 1.5 - 0.21}]
via3 $xv3 [dict get $ty $cy_top]
rect m4 [expr {$xv3-0.165}] [expr {[dict get $ty $cy_top]-0.2}] \
    [expr {$xcap + [lindex $cm4 0] + 0.5}] [expr {[dict get $ty $cy_top]+0.2}]
lappend pins [list $cy_top $xv3 [dict get $ty $cy_top] 0 XCY]
if {$cy_bot ne "VSS"} { error "XCY: bottom plate on $cy_bot, expected VSS" }
# bottom plate: metal3 down to the VSS rail, via2 and via1 to metal1
set xb [expr {$xcap + $c3x1 + 0.5}]
rect m3 [expr {$xb-0.25}] 0 [expr {$xb+0.25}] [expr {$ycap + $c3y1 + 0.1}]
via2 VSS $xb 0
via1 VSS $xb 0

# ---- stubs and tracks ----------------------------------------------------------
set span [dict create]
foreach p $pins {
    lassign $p net x y dir inst
    if {![dict exists $ty $net]} { error "$inst: no track for net $net" }
    set yt [dict get $ty $net]
    if {$dir != 0} {
        m2 $net [expr {$x-0.13}] $y [expr {$x+0.13}] $yt
        via2 $net $x $yt
    }
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
foreach net $tracks {
    if {![dict exists $span $net]} { error "track $net has no pin" }
    lassign [dict get $span $net] a b
    # at least 1 um long (metal3 area, met3.6)
    if {$b - $a < 1.0} { set b [expr {$a + 1.0}] }
    set yt [dict get $ty $net]
    rect m3 [expr {$a-0.19}] [expr {$yt-0.165}] [expr {$b+0.19}] [expr {$yt+0.165}]
}

foreach p $pins { puts "pin [lindex $p 4] [lindex $p 0] x=[g [lindex $p 1]] y=[g [lindex $p 2]]" }
# no two nets' metal2 closer than 0.14 um (a stub over another net's stub)
set n [llength $m2shapes]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $m2shapes $i] na ax1 ay1 ax2 ay2
    for {set j [expr {$i+1}]} {$j < $n} {incr j} {
        lassign [lindex $m2shapes $j] nb bx1 by1 bx2 by2
        if {$na eq $nb} continue
        if {$ax1 < $bx2 + 0.14 && $bx1 < $ax2 + 0.14 && $ay1 < $by2 + 0.14 && $by1 < $ay2 + 0.14} {
            error "metal2 of $na and $nb too close near ([g $ax1], [g $ay1])"
        }
    }
}

# ---- rails, well -----------------------------------------------------------------
set xl 1e9; set xr -1e9; set ylw 1e9
foreach inst $prow {
    lassign [dict get $geo $inst at] ox oy
    lassign [ring $inst] rx1 ry1 rx2 ry2
    set xl [expr {min($xl, $ox + $rx1)}]
    set xr [expr {max($xr, $ox + $rx2)}]
    set ylw [expr {min($ylw, $oy + $ry1)}]
}
rect nwell [expr {$xl-0.265}] [expr {$ylw-0.265}] [expr {$xr+0.265}] [expr {$ptop+0.265}]
rect m1 [expr {$xl-0.085}] [expr {$ptop-0.17}] [expr {$xr+0.085}] [expr {$ptop+0.17}]
set vddx $xl
set xl 1e9; set xr -1e9
foreach inst $nrow {
    lassign [dict get $geo $inst at] ox oy
    lassign [ring $inst] rx1 ry1 rx2 ry2
    set xl [expr {min($xl, $ox + $rx1)}]
    set xr [expr {max($xr, $ox + $rx2)}]
}
rect m1 [expr {$xl-0.085}] -0.17 [expr {$xb+0.2}] 0.17
set vssx $xl

# ---- ports: labels on metal in the top cell, in the netlist's order ---------------
proc port_label {name layer x y idx} {
    box values [g [expr {$x-0.05}]]um [g [expr {$y-0.05}]]um [g [expr {$x+0.05}]]um [g [expr {$y+0.05}]]um
    label $name c $layer
    port make $idx
}
set idx 1
foreach p $ports {
    if {$p eq "VDD"} {
        port_label VDD m1 $vddx $ptop $idx
    } elseif {$p eq "VSS"} {
        port_label VSS m1 $vssx 0 $idx
    } else {
        lassign [dict get $span $p] a b
        port_label $p m3 $a [dict get $ty $p] $idx
    }
    incr idx
}

# ---- checks and output ---------------------------------------------------------------
select top cell
set bb [box values]
puts "trokel_follower: [llength [dict keys $geo]] transistors and XCY placed"
drc style drc(full)
drc check
drc catchup
set nerr [drc list count total]
puts "trokel_follower: Magic DRC (full) errors: $nerr"
if {$nerr > 0} { puts [drc listall why] }
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
