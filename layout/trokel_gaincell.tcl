# trokel_gaincell: the gain cell drawn with the kit's device generators.
# Run from the project root (make layout); writes build/gds/trokel_gaincell.gds.
#
# Floorplan, bottom to top, all in one column on the left:
#   C   the cascodes MO, MR, MS, the input loop's MC and the input shunts
#       MD: a 4 x 4 array of 20/0.5 units with dummy columns, each row its
#       own mirror image (side a for side b), MO and MC of a side
#       cross-coupled over two rows, MD in the top row
#   Q   the translinear quad: 12 units in one common-centroid array, 2 x 6,
#       inside a ring of dummy units (4 x 8); the upper row is the lower one
#       mirrored (side a for side b); the VB replica M1R takes a place in
#       the top dummy row
#   SN  the small nfets (M4, power-down switches, inverter)
#   P   one n-well with its n-tap ring: the M5/M6 bias array with the M6R
#       feed (2 x 6, common centroid, dummy columns), the MB/MREF mirror
#       (ABBA, in halves) and the small pfets with MSH
# C, Q and SN each sit in a p-tap ring.
# On the right a channel of metal3 straps, one a net (the ports are labelled
# there), with VSS shields about each differential pair, then the passives:
# the CM capacitor XCC and, above it, the VB resistor RS as a snake of
# high-resistance poly. The two sides are drawn as mirror images, so that
# every net couples alike to the two nets of each pair (layout/symmetry.py
# prints the extracted table).
# Wiring: metal1 inside a device and for short stubs, metal2 horizontal
# tracks, metal3 vertical straps, metal4 for the passives' feeds.
# Every size comes from the schematic (layout/sizes.tcl); nets too.

source layout/sizes.tcl
set D [spice_devices spice/trokel_gaincell.sp trokel_gaincell]
set R $sky130::ruleset
set fp_half [dict get $R gate_to_diffcont]   ;# gate edge to diffusion contact centre
set chalf [expr {[dict get $R contact_size] / 2.0}]

proc f {x} {format %.3f $x}
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# via1 at (x, y): metal1 landing long in y (v, on a strip) or in x (h, on a
# gate bar); metal2 long in x (tracks are horizontal)
proc v1 {x y {o v}} {
    if {$o eq "v"} {rect m1 [- $x 0.13] [- $y 0.16] [+ $x 0.13] [+ $y 0.16]} \
        else {rect m1 [- $x 0.16] [- $y 0.13] [+ $x 0.16] [+ $y 0.13]}
    rect m2 [- $x 0.16] [- $y 0.13] [+ $x 0.16] [+ $y 0.13]
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
}
proc v2 {x y} {
    rect m2 [- $x 0.185] [- $y 0.14] [+ $x 0.185] [+ $y 0.14]
    rect m3 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
}
proc v3 {x y} {
    rect m3 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    rect m4 [- $x 0.3] [- $y 0.3] [+ $x 0.3] [+ $y 0.3]
    rect via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
}
# a tap ring's li carried out to (x, y) and up to a metal2 track
proc tie {xring x y} {
    rect li $xring [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
    rect m1 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
    rect mcon [- $x 0.085] [- $y 0.085] [+ $x 0.085] [+ $y 0.085]
    v1 $x $y
}
namespace path {::tcl::mathop}
# one internal unit in um (the float that Magic gives, rounded to the 5 nm grid)
set S [expr {round([cif scale out] * 1e6) / 1e6}]

# devcell INST NF PARTS TOPONLY: a cell holding one of PARTS equal parallel
# parts of schematic instance INST, drawn by the kit's generator with NF
# fingers; the geometry needed for wiring is measured from the drawn cell.
proc devcell {inst nf {parts 1} {toponly 0}} {
    global D G
    set model [dict get $D $inst model]
    set w [expr {[dict get $D $inst w] / double($parts)}]
    set l [dict get $D $inst l]
    set name [string map {. p} "trokel_gc_[string range $model 14 end]_w${w}_l${l}_nf${nf}[expr {$toponly ? "_t" : ""}]"]
    if {[info exists G($name)]} {return $name}
    load $name
    box values 0 0 0 0
    set p [dict merge [sky130::${model}_defaults] [list w [expr {$w / $nf}] l $l nf $nf guard 0]]
    if {$toponly} {dict set p botc 0}
    sky130::${model}_draw $p
    set gtype [expr {[string match *nfet* $model] ? "nfet" : "pfet"}]
    box values -1000000 -1000000 1000000 1000000
    select area $gtype
    lassign [select bbox] x1 y1 x2 y2
    box values -1000000 -1000000 1000000 1000000
    select area pc
    set pcy2 [lindex [select bbox] 3]
    box values -1000000 -1000000 1000000 1000000
    select area [expr {$gtype eq "nfet" ? "ndiff" : "pdiff"}]
    lassign [select bbox] dx1 dy1 dx2
    select clear
    set s $::S
    set cx [expr {($x1 + $x2) * $s / 2}]
    set cy [expr {($y1 + $y2) * $s / 2}]
    set G($name) [dict create cx $cx cy $cy fw [expr {($y2 - $y1) * $s}] l $l nf $nf \
        gty [expr {$pcy2 * $s - $::chalf - $cy}] fp [expr {$l + 2 * $::fp_half}] \
        dw [expr {($dx2 - $dx1) * $s}]]
    return $name
}
# place a device cell with its centre at (x, y) in the top cell
proc place {cell x y} {
    global G
    load trokel_gaincell
    box values 0 0 0 0
    getcell $cell child [f [dict get $G($cell) cx]]um [f [dict get $G($cell) cy]]um parent [f $x]um [f $y]um
    select clear
}
proc g {cell key} {dict get $::G($cell) $key}
proc nets {inst} {dict get $::D $inst nets}
# x of strip k (0 .. nf) of a device centred at x: even strips drain, odd source
proc strip {cell x k} {expr {$x + ($k - [g $cell nf] / 2.0) * [g $cell fp]}}

# metal2 tracks: net, y, left end; taken to the net's strap at the end
set TRACKS {}
proc track {net y xl} {lappend ::TRACKS [list $net $y $xl]}
proc order {nets} {
    lsort -command {apply {{a b} {expr {[lsearch $::ORDER $a] - [lsearch $::ORDER $b]}}}} [lsort -unique $nets]
}
# the default order of the tracks in a row without differential nets
set ORDER {VSS VDD INP XA XAC S2 NOA OUTP NRA RP NS CM3 D4 XR VB INN XB XBC NOB OUTN NRB RN CMS IB EN ENB}
# the two sides of the cell: a row or a channel drawn for one side is drawn
# for the other by swapping these names
set PAIRS {INP INN XA XB XAC XBC OUTP OUTN NOA NOB RP RN NRA NRB}
proc mirror {nets} {
    set m [dict create {*}$::PAIRS {*}[lreverse $::PAIRS]]
    lmap n $nets {expr {[dict exists $m $n] ? [dict get $m $n] : $n}}
}

# unit_row: matched units side by side at pitch dx, centres on y; "-" is a
# dummy (every terminal on SUPPLY). The unit is REF's width over PARTS; an
# instance of several units takes as many places in the row. Drains and
# sources go by via1 to metal2 tracks across the units' bodies (drains on
# the outer strips, or sources with OUTER s); gates to a track over the top
# gate bars (first gate net) or the bottom ones (second). BODY, when given,
# is the order of the body tracks from the bottom up, of which the row draws
# those of its own nets (a net may come twice: the vias go to its first
# track, the other is a shield), and GATES the nets of the top and bottom
# gate tracks.
proc unit_row {insts ref nf parts x0 y dx supply {body {}} {gates {}} {outer d}} {
    set cell [devcell $ref $nf $parts]
    set unit [expr {[dict get $::D $ref w] / double($parts)}]
    set sd {}; set gn {}
    foreach i $insts {
        if {$i eq "-"} {lappend sd $supply; continue}
        set p [expr {round([dict get $::D $i w] / $unit)}]
        if {[devcell $i $nf $p] ne $cell} {error "unit_row: $i is not a unit of $ref"}
        lappend sd [lindex [nets $i] 0] [lindex [nets $i] 2]
        lappend gn [lindex [nets $i] 1]
    }
    if {$body eq ""} {set body [order $sd]}
    set body [lmap n $body {expr {$n in $sd ? $n : [continue]}}]
    if {$gates eq ""} {set gates [order $gn]}
    foreach n $sd {if {$n ni $body} {error "unit_row: no track for $n"}}
    foreach n $gn {if {$n ni $gates} {error "unit_row: no gate track for $n"}}
    set fw [g $cell fw]; set gty [g $cell gty]
    if {([llength $body] - 1) * 0.9 + 0.32 > $fw - 0.3} {error "unit_row: $ref holds no [llength $body] tracks"}
    # body tracks 0.3 wide and at least 0.6 apart, spread up to a 1.5 um
    # pitch to couple less, but no nearer than 0.6 to the finger's ends,
    # where a dummy's metal1 shorting bar starts
    set pitch [expr {floor(max(0.9, min(1.5, ($fw - 1.2) / max(1, [llength $body] - 1))) * 100) / 100.0}]
    set xl [expr {[strip $cell $x0 0] - 0.4}]
    set ty [dict create]; set k 0
    foreach n $body {
        set yt [expr {$y + ($k - ([llength $body] - 1) / 2.0) * $pitch}]
        if {![dict exists $ty $n]} {dict set ty $n $yt}
        track $n $yt $xl
        incr k
    }
    if {[llength $gates] > 0} {track [lindex $gates 0] [+ $y $gty] $xl}
    if {[llength $gates] > 1} {track [lindex $gates 1] [- $y $gty] $xl}
    set x $x0
    foreach i $insts {
        place $cell $x $y
        set nf [g $cell nf]
        if {$i eq "-"} {
            # dummy: gate, drain and source shorted on metal1, at the top
            # and at the bottom alike, and to the supply
            rect m1 [- [strip $cell $x 0] 0.115] [expr {$y + $fw / 2.0 - 0.3}] [+ [strip $cell $x $nf] 0.115] [+ $y $gty 0.115]
            rect m1 [- [strip $cell $x 0] 0.115] [- $y $gty 0.115] [+ [strip $cell $x $nf] 0.115] [expr {$y - $fw / 2.0 + 0.3}]
            v1 [strip $cell $x 0] [dict get $ty $supply]
        } else {
            lassign [nets $i] nd ng ns
            if {$outer eq "s"} {lassign [list $ns $nd] nd ns}
            for {set k 0} {$k <= $nf} {incr k} {
                v1 [strip $cell $x $k] [dict get $ty [expr {$k % 2 ? $ns : $nd}]]
            }
            # join the fingers' gate contacts, top and bottom
            foreach s {1 -1} {
                set yg [expr {$y + $s * $gty}]
                rect m1 [+ [strip $cell $x 0] 0.25] [- $yg 0.115] [- [strip $cell $x $nf] 0.25] [+ $yg 0.115]
            }
            set s [expr {$ng eq [lindex $gates 0] ? 1 : -1}]
            v1 $x [expr {$y + $s * $gty}] h
        }
        set x [+ $x $dx]
    }
}

# stub_row: small devices side by side at pitch dx (further for a long one),
# their diffusions starting at yb, each with a top gate contact only; metal1
# stubs run down from drain and source to tracks under the row and up from
# the gate to tracks over it. UNDER, when given, is the order of the tracks
# under the row from the top down (a net may come twice: the stubs go to its
# first track). Returns the top of the gate tracks and the last device's x.
proc stub_row {insts x0 yb dx {under {}}} {
    set sd {}; set gates {}; set top 0
    foreach i $insts {
        set c [devcell $i 1 1 1]
        lappend sd [lindex [nets $i] 0] [lindex [nets $i] 2]
        lappend gates [lindex [nets $i] 1]
        set top [expr {max($top, $yb + [g $c fw] / 2.0 + [g $c gty])}]
    }
    if {$under eq ""} {set under [order $sd]}
    foreach n $sd {if {$n ni $under} {error "stub_row: no track for $n"}}
    set gates [order $gates]
    set xl [expr {$x0 - 1.0}]
    set ty [dict create]; set k 0
    foreach n $under {
        set yt [expr {$yb - 0.7 * (1 + $k)}]
        if {![dict exists $ty $n]} {dict set ty $n $yt}
        track $n $yt $xl
        incr k
    }
    foreach n $gates {dict set tg $n [expr {$top + 0.7 * ([lsearch $gates $n] + 1)}]; track $n [dict get $tg $n] $xl}
    set x $x0; set prev {}
    foreach i $insts {
        set c [devcell $i 1 1 1]
        if {$prev ne ""} {set x [expr {$x + max($dx, ([g $prev dw] + [g $c dw]) / 2.0 + 1.0)}]}
        set prev $c
        set fw [g $c fw]
        place $c $x [expr {$yb + $fw / 2.0}]
        lassign [nets $i] nd ng ns
        foreach k {0 1} n [list $nd $ns] {
            set xs [strip $c $x $k]
            set yt [dict get $ty $n]
            rect m1 [- $xs 0.115] [- $yt 0.16] [+ $xs 0.115] [+ $yb [expr {min(0.2, $fw / 2.0)}]]
            v1 $xs $yt
        }
        set yg [expr {$yb + $fw / 2.0 + [g $c gty]}]
        set yt [dict get $tg $ng]
        rect m1 [- $x 0.115] $yg [+ $x 0.115] [+ $yt 0.16]
        v1 $x $yt
    }
    return [list [expr {$top + 0.7 * [llength $gates]}] $x]
}

# a tap ring (centre line x1 y1 x2 y2) by the kit's procs, tied to the
# supply's tracks where they cross its right side
proc ring {kind x1 y1 x2 y2 supply} {
    load trokel_gaincell
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    if {$kind eq "p"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
    foreach t $::TRACKS {
        lassign $t n y
        if {$n eq $supply && $y > $y1 && $y < $y2} {tie $x2 [+ $x2 0.6] $y}
    }
}

load trokel_gaincell
set RIGHT 0.0   ;# right edge of the device column so far (ring centre lines)

# --- C: the cascodes, MC and MD, 4 x 4 with dummy columns ---
# Units of two fingers, so each unit is its own mirror image and so is each
# row. The tracks of a row read the same from the bottom up as its mirror
# from the top down; gate tracks of one net above and below keep it so.
# Sources go on the outer strips, so that each drain (XAC among them) is one
# strip. The shunts' drains (VDD) go outer instead, so that INP and INN take
# one strip a unit.
set cu [devcell XMRA 2]
set ch [expr {[g $cu gty] + 0.3}]
set cdx 2.4   ;# unit pitch: diffusions 0.53 apart
set cdy [expr {2 * [g $cu gty] + 1.45}]
set cbody {OUTP NOA VSS XAC INP VSS INN XBC VSS NOB OUTN}
set sbody {NRA RP VSS NS CM3 NS VSS RN NRB}
set dbody {INP VSS VDD VSS INN}
set y [expr {1.3 + $ch}]
foreach row {
    {- XMOA XMCA XMCB XMOB -}
    {- XMCA XMOA XMOB XMCB -}
    {- XMS  XMRA XMRB XMS  -}
    {- XMDA XMDA XMDB XMDB -}
} body [list $cbody $cbody $sbody $dbody] gate {VB VB VB XR} outer {s s s d} {
    unit_row $row XMRA 2 1 2.2 $y $cdx VSS $body [list $gate $gate] $outer
    set y [+ $y $cdy]
}
set xr [expr {2.2 + 5 * $cdx + 2.2}]
set yc1 [expr {$y - $cdy + $ch + 1.3}]
ring p 0 0 $xr $yc1 VSS
set RIGHT [expr {max($RIGHT, $xr)}]
set ybase [+ $yc1 2.0]

# --- Q: the translinear quad, 4 x 8 with the dummy ring ---
set qc [devcell XM1A1 2]
set qdx 2.9   ;# unit pitch: diffusions 0.53 apart, drain vias 0.8 apart
set qdy [expr {2 * [g $qc gty] + 1.45}]   ;# gate tracks of two rows 1.45 apart, a VSS shield between
set qh [expr {[g $qc gty] + 0.3}]
# The two matched rows are mirror images about the line between them: the
# upper row holds, column by column, the units of the other side, and its
# tracks are the lower row's mirrored and in reverse order. M1a, M1b, M2a,
# M2b each have one unit in either row, in columns that sum to five, so all
# four share the array's centre.
set quad {
    {- -    -     -     XM1R  -     -     -}
    {- XM3A XM2A1 XM1A1 XM1B1 XM2B1 XM2RB -}
    {- XM3B XM2B2 XM1B2 XM1A2 XM2A2 XM2RA -}
    {- -    -     -     -     -     -     -}
}
# the tracks of the lower matched row, bottom up (NRA or NRB: the replica
# the row holds), and its gate tracks (top, bottom); the gate tracks that
# face each other between the rows (XA below, XB above) have a VSS track
# between them, and the dummy rows a VSS track facing the matched rows
set qbody {INN VSS NOB S2 NS NRA NRB NOA VSS INP}
set qgates {XA XB}
set qtracks [list {VSS} {VSS} $qbody $qgates [lreverse [mirror $qbody]] [mirror [lreverse $qgates]] {VSS XR} {XR VSS}]
set yq0 $ybase
set y [expr {$ybase + 1.3 + $qh}]
set k 0
foreach row [lreverse $quad] {body gates} $qtracks {
    unit_row $row XM1A1 2 1 2.45 $y $qdx VSS $body $gates
    if {$k == 1} {track VSS [+ $y [/ $qdy 2.0]] [expr {[strip $qc 2.45 0] - 0.4}]}
    set y [+ $y $qdy]
    incr k
}
set xr [expr {2.45 + 7 * $qdx + 2.45}]
set yq1 [expr {$y - $qdy + $qh + 1.3}]
ring p 0 $yq0 $xr $yq1 VSS
set RIGHT [expr {max($RIGHT, $xr)}]
set ybase [+ $yq1 2.0]

# --- SN: small nfets ---
# tracks under the row, top down: the quad's gates and the inputs each
# between two VSS shields
set under {VSS D4 CMS ENB VSS XA VSS INP VSS INN VSS XB VSS}
set ysn0 $ybase
lassign [stub_row {XM4 XMEN3 XMEN4 XMEN6 XMEN7 XMEN5 XMI2} 2.0 [expr {$ysn0 + 1.2 + 0.7 * [llength $under]}] 2.4 $under] ytop xlast
set xr [+ $xlast 1.6]
ring p 0 $ysn0 $xr [+ $ytop 1.2] VSS
set RIGHT [expr {max($RIGHT, $xr)}]
set ybase [+ $ytop 1.2 3.0]

# --- P: n-well with the M5/M6 array, the MB/MREF mirror and the small
# pfets ---
set yp0 $ybase
set pc [devcell XM5A 2]
set ph [expr {[g $pc gty] + 0.3}]
set pdx 3.4   ;# unit pitch: diffusions 0.5 apart
set y [expr {$yp0 + 1.3 + $ph}]
# each row holds both sides alike: tracks symmetric about XR, with D4 on
# either side (the upper one a shield) and VDD outside; sources on the
# outer strips, so that XA and XB are one strip a unit
foreach row {
    {- XM6A1 XM6B1 XM5A XM6R1 XM6B2 XM6A2 -}
    {- XM6B3 XM6A3 XM6R2 XM5B XM6A4 XM6B4 -}
} {
    unit_row $row XM5A 2 1 2.4 $y $pdx VDD {VDD XA D4 XR D4 XB VDD} {D4} s
    set y [expr {$y + 2 * $ph + 0.8}]
}
set xr [expr {2.4 + 7 * $pdx + 2.4}]
set mc [devcell XMB 1 2]
set mh [expr {[g $mc gty] + 0.3}]
set y [expr {$y - $ph - 0.8 + 1.0 + $mh}]
unit_row {XMB XMREF XMREF XMB} XMB 1 2 4.0 $y 5.4 VDD
set xr [expr {max($xr, 4.0 + 3 * 5.4 + 3.6)}]
lassign [stub_row {XMEN1 XMEN2 XMI1 XMSH} 2.2 [expr {$y + $mh + 1.2 + 0.7 * 5}] 2.4] y xlast
set xr [expr {max($xr, $xlast + 3.6)}]
set y [+ $y 1.2]
ring n 0 $yp0 $xr $y VDD
set RIGHT [expr {max($RIGHT, $xr)}]

# --- channel: one metal3 strap a net, at a 0.8 um pitch; "-" leaves a
# pitch empty. Mirror-symmetric for every pair: the two straps of a pair
# side by side (INP and INN apart, with a VSS shield between them; XA and
# XB apart, each beside its own loop pin XAC or XBC), a VSS shield on either
# side, the same length, so that every other strap, and every track that
# crosses them on its way to its own strap further right, sees both alike.
# The VSS straps left of the last are shields, tied by every VSS track that
# runs past them to the last. ---
set straps {VSS - INP - VSS - INN - VSS - XA XAC VSS XBC XB - VSS NOA NOB VSS OUTP OUTN VSS NRA NRB VSS RP RN VSS NS CM3 S2 IB EN ENB D4 VB XR VDD CMS VSS}
set x [expr {$RIGHT + 1.5}]
set SHIELDS {}; set SX [dict create]
foreach n $straps {
    if {$n eq "VSS" && [dict exists $SX VSS]} {lappend SHIELDS [dict get $SX VSS]}
    if {$n ne "-"} {dict set SX $n $x}
    set x [+ $x 0.8]
}
set straps [lsort -unique [lsearch -all -inline -not $straps -]]
foreach n $straps {dict set SY $n {}}
proc reach {n y} {dict lappend ::SY $n $y}
foreach t $TRACKS {
    lassign $t n y xl
    set xs [dict get $SX $n]
    rect m2 $xl [- $y 0.15] [+ $xs 0.3] [+ $y 0.15]
    v2 $xs $y
    if {$n eq "VSS"} {foreach xv $SHIELDS {v2 $xv $y}}
    reach $n $y
}

# --- XCC: the kit's MIM generator, right of the channel ---
set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w [dict get $D XCC w] l [dict get $D XCC l]]]
set cc trokel_gc_cap_mim_m3_1_w[dict get $D XCC w]_l[dict get $D XCC l]
load $cc
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
set s $S
box values -1000000 -1000000 1000000 1000000
select area m3
lassign [lmap v [select bbox] {expr {$v * $s}}] bx1 by1 bx2 by2
box values -1000000 -1000000 1000000 1000000
select area mimcap
lassign [lmap v [select bbox] {expr {$v * $s}}] cx1 cy1 cx2 cy2
select clear
set G($cc) [dict create cx 0 cy 0]
set xm [expr {[dict get $SX VSS] + 0.2 + 2.5 - $bx1}]
set ym [expr {($yq0 + $yq1) / 2.0}]
place $cc $xm $ym
# top plate (CMS) on metal4 to its strap
set xs [dict get $SX CMS]
rect m4 [- $xs 0.3] [- $ym 0.5] [+ $xm $cx1 2.0] [+ $ym 0.5]
v3 $xs $ym
reach CMS $ym
# bottom plate (VSS): the generator's metal4 strip on its right side, under
# the capacitor and back to the VSS strap
set yb [expr {$ym + $by1 - 1.8}]
set xs [dict get $SX VSS]
rect m4 [+ $xm $cx2 1.0] [- $yb 0.4] [+ $xm $bx2] [+ $ym $by1 0.5]
rect m4 [- $xs 0.3] [- $yb 0.4] [+ $xm $bx2] [+ $yb 0.4]
v3 $xs $yb
reach VSS $yb

# --- RS: the kit's snake of high-resistance poly, right of the channel
# above XCC, both ends at its foot ---
set legs 12
set rw [dict get $D XRS w]
# Draw each leg longer than l / legs: Magic measures the snake on its
# centre line, where each end leg gives 2.08 um to its contact head and
# each bend adds 0.13 um.
set leg [expr {round(([dict get $D XRS l] + 2 * 2.08 - 0.13 * ($legs - 1)) / $legs / 0.005) * 0.005}]
set model [string map {. p} sky130_fd_pr__res_high_po_[format %.2f $rw]]
set rc [string map {. p} trokel_gc_[string range $model 14 end]_l[f $leg]_x$legs]
load $rc
box values 0 0 0 0
sky130::${model}_draw [dict merge [sky130::${model}_defaults] [list w $rw l $leg nx $legs m 1 snake 1 guard 0]]
box values -1000000 -1000000 1000000 1000000
select area
lassign [lmap v [select bbox] {expr {$v * $s}}] rx1 ry1 rx2 ry2
box values -1000000 -1000000 1000000 1000000
select area xpc
lassign [lmap v [select bbox] {expr {$v * $s}}] hx1 hy1 hx2 hy2
select clear
set G($rc) [dict create cx 0 cy 0]
set xo [expr {round(([dict get $SX VSS] + 0.2 + 2.5 - $rx1) * 100) / 100.0}]
set yo [expr {round(($ym + $by2 + 4.5 - $hy1) * 100) / 100.0}]
place $rc $xo $yo
# each end: a contact on the head, metal1 down to a row of its own under
# the snake, vias up to metal4 (metal3 at least 0.24 um^2) and metal4 back
# to the net's strap
set yh [expr {$yo + ($hy1 + $hy2) / 2.0}]
foreach xt [list [expr {$xo + $hx1 + $rw / 2.0}] [expr {$xo + $hx2 - $rw / 2.0}]] \
        n [lrange [dict get $D XRS nets] 0 1] yw [list [expr {$yo + $hy1 - 1.0}] [expr {$yo + $hy1 - 2.2}]] {
    rect mcon [- $xt 0.085] [- $yh 0.085] [+ $xt 0.085] [+ $yh 0.085]
    rect m1 [- $xt 0.145] [- $yw 0.16] [+ $xt 0.145] [+ $yh 0.145]
    v1 $xt $yw
    v2 $xt $yw
    v3 $xt $yw
    rect m3 [- $xt 0.25] [- $yw 0.25] [+ $xt 0.25] [+ $yw 0.25]
    set xs [dict get $SX $n]
    rect m4 [- $xs 0.3] [- $yw 0.3] $xt [+ $yw 0.3]
    v3 $xs $yw
    reach $n $yw
}

# straps and port labels, in the order of the subcircuit's ports; a strap
# that nothing reaches is drawn at the foot of the channel
set fh [open spice/trokel_gaincell.sp]
regexp -nocase -line {^\.subckt\s+trokel_gaincell\s+(.*)$} [read $fh] -> ports
close $fh
foreach n $ports {if {![dict exists $SX $n]} {error "port $n has no strap"}}
# the two straps of a pair span the same height (their union), the shields
# that of all the pairs and of every VSS track (each is tied to them)
foreach {p q} $PAIRS {
    foreach n [list $p $q] {dict set SY $n [concat [dict get $SY $p] [dict get $SY $q]]}
}
set all {}
foreach n $PAIRS {set all [concat $all [dict get $SY $n]]}
foreach t $TRACKS {if {[lindex $t 0] eq "VSS"} {lappend all [lindex $t 1]}}
set all [lsort -real $all]
foreach xs $SHIELDS {
    rect m3 [- $xs 0.2] [- [lindex $all 0] 0.3] [+ $xs 0.2] [+ [lindex $all end] 0.3]
}
foreach n $straps {
    set ys [lsort -real [dict get $SY $n]]
    if {$ys eq ""} {set ys 0.5}
    set a [lindex $ys 0]; set b [lindex $ys end]
    set xs [dict get $SX $n]
    if {$b - $a < 1.0} {set b [+ $a 1.0]}
    rect m3 [- $xs 0.2] [- $a 0.3] [+ $xs 0.2] [+ $b 0.3]
    if {[set i [lsearch $ports $n]] >= 0} {
        box values [f [- $xs 0.2]]um [f [- $b 0.3]]um [f [+ $xs 0.2]]um [f [+ $b 0.3]]um
        label $n c m3
        port make [+ $i 1]
    }
}

select top cell
gds write build/gds/trokel_gaincell.gds
quit -noprompt
