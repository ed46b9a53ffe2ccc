# Magic script: draws ldo_core (offset pump and pass device) with the kit's generators.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_core.tcl
# Writes $::env(LAYOUT_OUT) (default build/layout/ldo_core.gds).

# SIZES (edit, then make layout and signoff extract)
set PASS_NF   52     ;# pass-device fingers
set PASS_W    20.0   ;# pass-device finger width, um
set PASS_L    0.35
set UNIT      27.2   ;# bucket unit MIM side, um; two units a 3 pF bucket
set NCD       8      ;# VE to VOUT bypass units, 1.48 pF each
set SAMP_W    1.5    ;# sample switches XM1C, XM1M, XM1B
set SAMP_L    0.15
set XFER_W    3.0    ;# transfer switch XMS
set XFER_L    0.15
set TG_L_E    0.35   ;# bootstrap transfer pfet XMTG, VE side
set TG_L_G    0.7    ;# and VG side: its gate rises later, so VE lifts an entering slice first
set CB_W      8.0    ;# bootstrap MIM side, um (8.5 breaks capm.8 against the via2 beside it)

# PITCHES
set TP   0.56   ;# metal2 track pitch in a device row
set SP   1.5    ;# metal3 spine pitch in a slice, past the bucket nets
set CP   0.9    ;# metal2 and metal3 track pitch in the bucket array
set GAP  3.0    ;# gap between unit rows, for the M and BT joins and M's lead

set out build/layout/ldo_core.gds
if {[info exists ::env(LAYOUT_OUT)]} {set out $::env(LAYOUT_OUT)}

snap internal

# ---------- painting, in um ----------
proc g {v} {return [expr {round($v * 200.0)}]}
proc B {x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box [g $x1] [g $y1] [g $x2] [g $y2]
}
proc P {layer x1 y1 x2 y2} {B $x1 $y1 $x2 $y2; paint $layer}
proc C {layer x y w h} {P $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}]}
proc V1h {x y} {C m1 $x $y 0.38 0.26; C m2 $x $y 0.38 0.3; C via1 $x $y 0.26 0.26}
proc V1 {x y} {C m1 $x $y 0.26 0.38; C m2 $x $y 0.38 0.3; C via1 $x $y 0.26 0.26}
proc V2 {x y} {C m2 $x $y 0.4 0.4; C m3 $x $y 0.5 0.5; C via2 $x $y 0.28 0.28}
proc V3 {x y} {C m3 $x $y 0.5 0.5; C m4 $x $y 0.5 0.5; C via3 $x $y 0.32 0.32}
proc MC {x y} {C li $x $y 0.17 0.35; C m1 $x $y 0.23 0.35; C mcon $x $y 0.17 0.17}
proc label_on {name layer x y} {C $layer $x $y 0.4 0.4; B $x $y $x $y; label $name c $layer; port make}

# kit device at (x, y), origin at its centre
proc dev {name gen x y params} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$params
    set cd [instance list celldef $name]
    select cell $name
    delete
    getcell $cd child 0 0 parent [g $x] [g $y]
    identify $name
    select clear
}

# a device's half width in a row (its pocket included) and the gap after it
proc dev_half {kind l} {
    set hx [expr {$l / 2.0 + 0.29 + 0.69}]
    if {$kind eq "nx"} {set hx [expr {$hx + 2.1}]}
    return $hx
}
proc dev_gap {kind} {
    set gap 0.5
    if {$kind eq "p"} {set gap [expr {$gap + 0.9}]}
    if {$kind eq "nx"} {set gap [expr {$gap + 0.5}]}
    return $gap
}

# ---------- one row of devices with its own metal2 tracks ----------
# devs: {name kind w l gate src drn body} with kind n, p or nx (nfet in a deep n-well pocket).
# The gate leaves up to the upper tracks, source, drain and body leave down on metal1.
# ext: net -> x of its spine; the track runs there and climbs to metal3.
# Returns a dict of track y per net ("u NET" and "d NET").
proc row {x0 yc devs upper lower links ext} {
    global TP
    set xs {}
    set x $x0
    set stubs {}
    set hmax 0
    set k 0
    foreach d $devs {
        lassign $d name kind w l gn sn dn bn
        if {$kind eq "link"} {
            set x [expr {$x + 0.6}]
            lappend stubs [list link $x $name]
            set x [expr {$x + 0.6}]
            continue
        }
        set hx [expr {$l / 2.0 + 0.29 + 0.69}]
        set hy [expr {$w / 2.0 + 0.92}]
        set x [expr {$x + [dev_half $kind $l]}]
        if {$kind eq "p"} {set gen sky130_fd_pr__pfet_01v8_lvt} else {set gen sky130_fd_pr__nfet_01v8}
        dev $name $gen $x $yc [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagl 100]
        set xsd [expr {$l / 2.0 + 0.145}]
        set xb [expr {-($l / 2.0 + 0.715)}]
        lappend stubs [list up [expr {$x}] [expr {$yc + $w / 2.0 + 0.12}] $gn]
        lappend stubs [list dn [expr {$x - $xsd}] [expr {$yc - $w / 2.0 - 0.1}] $sn]
        lappend stubs [list dn [expr {$x + $xsd}] [expr {$yc - $w / 2.0 - 0.1}] $dn]
        lappend stubs [list dn [expr {$x + $xb}] [expr {$yc - $w / 2.0 - 0.3}] $bn]
        if {$kind eq "nx"} {
            # deep n-well pocket: the kit's ring, tapped to VIN
            set e 1.4
            B [expr {$x - $hx - $e}] [expr {$yc - $hy - $e}] [expr {$x + $hx + $e}] [expr {$yc + $hy + $e}]
            sky130::deep_nwell_draw
            set ty [expr {$yc - $hy - $e - 0.03}]
            set tx [expr {$x - $hx - 0.2}]
            MC $tx $ty
            lappend stubs [list dn $tx $ty VIN]
        }
        if {$hy > $hmax} {set hmax $hy}
        set x [expr {$x + [dev_half $kind $l] + [dev_gap $kind]}]
    }
    set tracks {}
    set i 0
    foreach n $upper {dict set tracks "u $n" [expr {$yc + $hmax + 0.6 + $i * $TP}]; incr i}
    set i 0
    foreach n $lower {dict set tracks "d $n" [expr {$yc - $hmax - 0.6 - $i * $TP}]; incr i}
    # spans of each track
    set span {}
    foreach s $stubs {
        if {[lindex $s 0] eq "link"} {
            set n [lindex $s 2]
            foreach side {u d} {dict lappend span "$side $n" [lindex $s 1]}
        } else {
            lassign $s dir sx sy n
            if {$dir eq "up"} {set key "u $n"} else {set key "d $n"}
            dict lappend span $key $sx
        }
    }
    dict for {n xp} $ext {
        foreach side {u d} {if {[dict exists $tracks "$side $n"]} {dict lappend span "$side $n" $xp}}
    }
    dict for {key xl} $span {
        if {![dict exists $tracks $key]} {error "no track for $key"}
        set ty [dict get $tracks $key]
        set xl [lsort -real $xl]
        P m2 [expr {[lindex $xl 0] - 0.19}] [expr {$ty - 0.15}] [expr {[lindex $xl end] + 0.19}] [expr {$ty + 0.15}]
    }
    # stubs
    foreach s $stubs {
        if {[lindex $s 0] eq "link"} {
            set n [lindex $s 2]
            set sx [lindex $s 1]
            set y1 [dict get $tracks "d $n"]
            set y2 [dict get $tracks "u $n"]
            P m1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
            V1 $sx $y1
            V1 $sx $y2
            continue
        }
        lassign $s dir sx sy n
        if {$dir eq "up"} {set key "u $n"} else {set key "d $n"}
        set ty [dict get $tracks $key]
        P m1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] $ty
        V1 $sx $ty
    }
    dict for {n xp} $ext {
        foreach side {u d} {
            if {[dict exists $tracks "$side $n"]} {V2 $xp [dict get $tracks "$side $n"]}
        }
    }
    return [list $x $tracks [expr {$yc - $hmax - 0.6 - ([llength $lower] - 1) * $TP - 0.5}] [expr {$yc + $hmax + 0.6 + ([llength $upper] - 1) * $TP + 0.5}]]
}

# kit device def made once, placed many times
proc place {cd name x y} {
    box 0 0 0 0
    getcell $cd child 0 0 parent [g $x] [g $y]
    identify $name
    select clear
}
proc gendef {gen params} {
    box 0 0 0 0
    magic::gencell sky130::$gen tmpdev {*}$params
    set cd [instance list celldef tmpdev]
    select cell tmpdev
    delete
    select clear
    return $cd
}

# ---------- SLICE: sample row and two bootstrapped switch rows, metal3 spine on the right ----------
load ldo_core_slice -force
edit
# bucket nets first, on the array's track pitch; VE and VG each between supplies, the switching
# nets last, 1.5 um apart against coupling
set SPINE {CT M BT VIN VE VSS VG VR VAIN ONB PH2 PH1}

proc bsw_devs {p S D R} {
    global XFER_W XFER_L TG_L_E TG_L_G
    return [list \
        [list ${p}XMS nx $XFER_W $XFER_L $p.G $S $D $S] \
        [list ${p}XMBS n 0.5 0.15 $p.G $R $p.BT VSS] \
        [list ${p}XMY n 0.5 0.15 $p.G $p.BT $p.Y VSS] \
        [list ${p}XMY2 n 0.5 0.15 PH2 $p.BT $p.Y VSS] \
        [list ${p}XMB0 n 0.5 0.15 ONB VSS $p.BT VSS] \
        [list ${p}XMG0 n 0.5 0.15 ONB VSS $p.X VSS] \
        [list ${p}XMG1 n 0.5 0.5 VIN $p.X $p.G VSS] \
        [list $p.G link] [list $p.Y link] [list VIN link] \
        [list ${p}XMTG p 1 [expr {$D eq "VG" ? $TG_L_G : $TG_L_E}] $p.Y $p.T $p.G $p.T] \
        [list ${p}XMPT p 1 1 $p.G VIN $p.T $p.T] \
        [list ${p}XMPY p 0.55 1 PH2 VIN $p.Y VIN]]
}
# width of a row, as row steps through it
proc row_width {devs} {
    set x 0
    foreach d $devs {
        lassign $d name kind w l
        if {$kind eq "link"} {set x [expr {$x + 1.2}]; continue}
        set x [expr {$x + 2 * [dev_half $kind $l] + [dev_gap $kind]}]
    }
    return $x
}
# spine x of each net, right of the widest row
set SX0 [expr {[row_width [bsw_devs E CT VE CT]] + 4.0}]
set spx {}
set i 0
foreach n $SPINE {
    if {$i < 3} {dict set spx $n [expr {$SX0 + $i * $CP}]} else {dict set spx $n [expr {$SX0 + 2 * $CP + ($i - 2) * $SP}]}
    incr i
}
proc ext_of {nets} {
    global spx
    set e {}
    foreach n $nets {dict set e $n [dict get $spx $n]}
    return $e
}
# sample row
set rc [row 0 0 [list \
    [list XM1C n $SAMP_W $SAMP_L PH1 VR CT VSS] \
    [list XM1M n $SAMP_W $SAMP_L PH1 VSS M VSS] \
    [list XM1B n $SAMP_W $SAMP_L PH1 VAIN BT VSS] \
    [list XINVN n 0.5 0.15 PH2 VSS ONB VSS] \
    [list XINVP p 1 0.35 PH2 VIN ONB VIN]] \
    {PH1 PH2} {CT VR M VSS BT VAIN ONB VIN} {} [ext_of {PH1 PH2 CT VR M VSS BT VAIN ONB VIN}]]
set ybot_s [lindex $rc 2]
# bootstrapped switch rows: G (to VG, bucket B) below, E (to VE, bucket C) above
set bsw_upper {G ONB PH2 VIN Y}
set bsw_lower {BT T S D R VSS X G Y VIN}
proc bsw_row {p S D R yc} {
    global bsw_upper bsw_lower CB_W
    set up {}; foreach n $bsw_upper {if {[llength [split $n .]] == 1 && $n in {G Y BT T X}} {lappend up $p.$n} else {lappend up $n}}
    set lo {}
    foreach n $bsw_lower {
        if {$n eq "R" && $R eq $S} continue
        if {$n eq "S"} {lappend lo $S} elseif {$n eq "D"} {lappend lo $D} elseif {$n eq "R"} {lappend lo $R} elseif {$n in {G Y BT T X}} {lappend lo $p.$n} else {lappend lo $n}
    }
    set r [row 0 $yc [bsw_devs $p $S $D $R] $up $lo {} [ext_of [lsort -unique [list VIN VSS PH2 ONB $S $D $R]]]]
    set tr [lindex $r 1]
    # bootstrap capacitor over the nfets: bottom plate down to BT, top plate to T on the left
    set ybt [dict get $tr "d $p.BT"]
    set yt [dict get $tr "d $p.T"]
    set mx 14.0
    set my [expr {$ybt + 4.4}]
    place [gendef sky130_fd_pr__cap_mim_m3_1 [list w $CB_W l $CB_W]] ${p}XCB $mx $my
    P m3 [expr {$mx - 0.3}] [expr {$ybt - 0.25}] [expr {$mx + 0.3}] [expr {$my - $CB_W / 2.0}]
    V2 $mx $ybt
    set tx [expr {$mx - $CB_W / 2.0 - 2.7}]
    P m4 $tx [expr {$my - 0.3}] [expr {$mx - $CB_W / 2.0}] [expr {$my + 0.3}]
    V3 $tx $my
    P m3 [expr {$tx - 0.25}] $yt [expr {$tx + 0.25}] $my
    V2 $tx $yt
    # T track reaches the pad
    P m2 [expr {$tx - 0.2}] [expr {$yt - 0.15}] [expr {[lindex $r 0] - 0.5}] [expr {$yt + 0.15}]
    return $r
}
# a switch row reaches this far below its centre; the E row sits 2.5 um further up so that the
# two deep n-well pockets keep their 6.3 um
set BLO [expr {$XFER_W / 2.0 + 0.92 + 0.6 + 9 * $TP + 0.5}]
set rg [bsw_row G BT VG CT [expr {[lindex $rc 3] + $BLO + 0.6}]]
set ra [bsw_row E CT VE CT [expr {[lindex $rg 3] + $BLO + 2.5}]]
set ytop_s [lindex $ra 3]
set xend_s [expr {[dict get $spx PH1] + 1.0}]
foreach n $SPINE {
    set x [dict get $spx $n]
    P m3 [expr {$x - 0.2}] $ybot_s [expr {$x + 0.2}] $ytop_s
}
puts "slice: rows end at [lindex $rc 0] [lindex $rg 0] [lindex $ra 0], spine $SX0..$xend_s, height $ybot_s..$ytop_s"

# ---------- TOP ----------
load ldo_core -force
edit
set UH [expr {$UNIT / 2.0 + 0.2}]        ;# unit's metal3 half height
set UW [expr {$UNIT / 2.0 + 0.93}]       ;# unit's metal3 half width
set SLW [expr {$xend_s + 1.5}]
set PITCH [expr {max(2 * $UW + 7.0, $SLW)}]
set RP [expr {2 * $UH + $GAP}]
proc ux {c} {global PITCH; return [expr {$c * $PITCH}]}
proc uy {r} {global RP; return [expr {-$r * $RP}]}
# channel track x right of column c, j = 0..2 (CT M BT of the column's slice)
proc tx {c j} {global UW CP; return [expr {[ux $c] + $UW + 1.2 + $j * $CP}]}

# BUCKET ARRAY: slice k's four units fill column k, C in rows 0 and 3 and B in rows 1 and 2, so
# its C and B share a centroid and every slice has the same routes (unequal routes made slices
# deliver unequal offsets: a tone at one slice's period in VOUT). Every top plate (metal4) is on
# M, which then faces no fixed net; C's bottom plate is CT, which VE drives; B's bottom plate is
# BT, over a metal2 shield tied to CT, so BT's plate faces CT and not the substrate. Charge that
# M or BT lend to fixed nets comes out of B and is lost offset; charge on CT comes from VE.
# Ring of dummy units around, both plates on VSS.
set ucd [gendef sky130_fd_pr__cap_mim_m3_1 [list w $UNIT l $UNIT]]
set yhigh [expr {[uy -1] + $UH + 3.0}]
set xtp [expr {$UNIT / 2.0 - 2.0}]         ;# top plate's east edge region, clear of the bottom-plate strip
for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        set x [ux $c]; set y [uy $r]
        if {$r < 0 || $r > 3 || $c < 0 || $c > 7} {
            place $ucd DUM_${r}_$c $x $y
            # top and bottom plate together, tied to VSS through the ring
            P m4 [expr {$x + $xtp}] [expr {$y - 1.0}] [expr {$x + $UW - 0.02}] [expr {$y + 1.0}]
            continue
        }
        if {$r == 0 || $r == 3} {set kind C; set bot 0} else {set kind B; set bot 2}
        place $ucd XS${c}_XC${kind}[expr {$r < 2 ? 0 : 1}] $x $y
        if {$kind eq "C" || $r == 1} {
            # bottom plate (metal3) east to its track; row 2's BT joins row 1's below
            P m3 [expr {$x + $UW - 0.1}] [expr {$y - 0.3}] [tx $c $bot] [expr {$y + 0.3}]
            V2 [tx $c $bot] $y
        }
        if {$r < 3} {
            # M: top plates joined on metal4 across the gap below
            P m4 [expr {$x - 4.0}] [expr {$y - 13.0}] [expr {$x + 4.0}] [expr {[uy [expr {$r + 1}]] + 13.0}]
        }
    }
    if {$r == 1} {
        for {set c 0} {$c <= 7} {incr c} {
            set x [ux $c]
            # BT: B's two bottom plates joined on metal3 across their gap
            P m3 [expr {$x - $UW}] [uy 2] [expr {$x + $UW}] [uy 1]
            # metal2 shield under B, out to the CT track
            P m2 [expr {$x - $UW - 1.0}] [expr {[uy 2] - $UH - 1.0}] [expr {[tx $c 0] + 0.15}] [expr {[uy 1] + $UH + 1.0}]
        }
    }
}
# M's lead: from the join in the gap under row 0, east on metal4 to its track
set ygm [expr {[uy 0] - $UH - $GAP / 2.0}]
for {set c 0} {$c <= 7} {incr c} {
    P m4 [expr {[ux $c] + 3.0}] [expr {$ygm - 0.3}] [expr {[tx $c 1] + 0.25}] [expr {$ygm + 0.3}]
    V3 [tx $c 1] $ygm
    V2 [tx $c 1] $ygm
}
# dummy ring joined on metal4
for {set c -1} {$c <= 7} {incr c} {
    foreach r {-1 4} {
        P m4 [expr {[ux $c] + $xtp}] [expr {[uy $r] - 1.0}] [expr {[ux [expr {$c + 1}]] - 5.0}] [expr {[uy $r] + 1.0}]
    }
}
for {set r -1} {$r <= 3} {incr r} {
    foreach c {-1 8} {
        P m4 [expr {[ux $c] - 6.0}] [uy $r] [expr {[ux $c] - 4.0}] [uy [expr {$r + 1}]]
    }
}
# channel tracks (metal2), each from its lowest lead up to the slice: CT from row 3, M from the
# gap under row 0, BT from row 1
foreach n {0 1 2} y0 [list [expr {[uy 3] - 0.3}] [expr {$ygm - 0.3}] [expr {[uy 1] - 0.3}]] {
    for {set k 0} {$k < 8} {incr k} {
        set xa [tx $k $n]
        P m2 [expr {$xa - 0.15}] $y0 [expr {$xa + 0.15}] $yhigh
    }
}

# SLICES above their columns, spine's CT M BT over the column's channel tracks
set ys0 [expr {$yhigh + 1.0 - $ybot_s}]
for {set k 0} {$k < 8} {incr k} {
    set xo [expr {[tx $k 0] - [dict get $spx CT]}]
    box 0 0 0 0
    getcell ldo_core_slice child 0 0 parent [g $xo] [g $ys0]
    identify XS$k
    select clear
    foreach n {CT M BT} j {0 1 2} {
        P m3 [expr {[tx $k $j] - 0.2}] $yhigh [expr {[tx $k $j] + 0.2}] [expr {$ys0 + $ybot_s + 0.5}]
        V2 [tx $k $j] $yhigh
    }
}
# BUSES (metal4) above the slices; pins at their left ends
set ytop [expr {$ys0 + $ytop_s}]
# risers on metal4 down the left side; each bus starts at its riser, and a bus lower down has
# its riser further right, so no riser crosses another net's bus
# VSS2, a second VSS line fed by the slices' spines, keeps VE off the reference buses
set BUSES {VSS 2.0 VG 1.0 VIN 3.0 VE 1.0 VSS2 1.0 VR 1.0 VAIN 1.0}
set xleft [expr {[ux -1] - $UW - 16.0}]
set xvin [expr {$xleft + 1.5}]
set xvg  [expr {$xleft + 5.0}]
set xvss [expr {$xleft + 8.0}]
set bus0 [dict create VSS [expr {$xvss - 1.0}] VG [expr {$xvg - 0.5}] VIN [expr {$xvin - 1.5}] VE [expr {$xleft - 3.0}] VSS2 [expr {$xvss + 3.0}] VR $xleft VAIN $xleft]
set xright [expr {[tx 7 0] - [dict get $spx CT] + $xend_s}]
set yb [expr {$ytop + 2.0}]
set busy {}
foreach {n w} $BUSES {
    set yb [expr {$yb + $w / 2.0 + 0.5}]
    dict set busy $n $yb
    P m4 [dict get $bus0 $n] [expr {$yb - $w / 2.0}] $xright [expr {$yb + $w / 2.0}]
    set yb [expr {$yb + $w / 2.0 + 0.5}]
}
set ypin [expr {$yb + 2.0}]
for {set k 0} {$k < 8} {incr k} {
    set xo [expr {[tx $k 0] - [dict get $spx CT]}]
    foreach n {VSS VIN VE VG VR VAIN VSS2} {
        if {$n eq "VSS2"} {set x [expr {$xo + [dict get $spx VSS]}]} else {set x [expr {$xo + [dict get $spx $n]}]}
        P m3 [expr {$x - 0.2}] $ytop [expr {$x + 0.2}] [dict get $busy $n]
        V3 $x [dict get $busy $n]
    }
    foreach n {PH1 PH2} {
        set x [expr {$xo + [dict get $spx $n]}]
        P m3 [expr {$x - 0.2}] $ytop [expr {$x + 0.2}] $ypin
        label_on ${n}_$k m3 $x [expr {$ypin - 0.2}]
    }
}
foreach n {VE VR VAIN} {label_on $n m4 [expr {$xleft + 0.3}] [dict get $busy $n]}

# VSS riser to the dummy ring
P m4 [expr {$xvss - 1.0}] [uy -1] [expr {$xvss + 1.0}] [dict get $busy VSS]
P m4 [expr {$xvss - 1.0}] [expr {[uy -1] - 1.0}] [expr {[ux -1]}] [expr {[uy -1] + 1.0}]
label_on VSS m4 $xvss [dict get $busy VSS]

# PASS DEVICE: interdigitated fingers, source stripes to the VIN strap above the middle,
# drain stripes to the VOUT strap below, gates to a metal2 strap along the top
set ypass [expr {[uy 4] - $UH - 6.0 - $PASS_W / 2.0}]
set half [expr {($PASS_NF * $PASS_L + ($PASS_NF + 1) * 0.29) / 2.0}]
set xmoff0 [expr {$xvg + 2.0}]
set xpass [expr {$xmoff0 + 12.0 + $half}]
dev XMP sky130_fd_pr__pfet_01v8_lvt $xpass $ypass [list w $PASS_W l $PASS_L nf $PASS_NF guard 1 topc 1 botc 0 viagl 100]
set fp [expr {$PASS_L + 0.29}]
set yin1 [expr {$ypass + 0.25}]
set yin2 [expr {$ypass + $PASS_W / 2.0 - 0.6}]
set yout1 [expr {$ypass - $PASS_W / 2.0 + 0.0}]
set yout2 [expr {$ypass - 0.25}]
set yg [expr {$ypass + $PASS_W / 2.0 + 0.12}]
for {set i 0} {$i <= $PASS_NF} {incr i} {
    set x [expr {$xpass - $half + 0.145 + $i * $fp}]
    if {$i % 2 == 0} {set y1 $yin1; set y2 $yin2} else {set y1 $yout1; set y2 $yout2}
    P m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
    P via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
}
for {set j 0} {$j < $PASS_NF} {incr j 4} {
    V1h [expr {$xpass - $half + 0.29 + $PASS_L / 2.0 + $j * $fp}] $yg
}
set xl [expr {$xpass - $half}]
set xr [expr {$xpass + $half}]
set xbar [expr {$xl - 0.425}]
P m2 [expr {$xbar - 0.2}] $yin1 $xr $yin2
P m2 $xl $yout1 [expr {$xr + 3.0}] $yout2
P via2 $xl [expr {$yin1 + 0.1}] $xr [expr {$yin2 - 0.1}]
P via2 $xl [expr {$yout1 + 0.1}] $xr [expr {$yout2 - 0.1}]
P m3 [expr {$xvin - 1.5}] $yin1 $xr $yin2
P m3 $xl $yout1 [expr {$xr + 3.0}] $yout2
P m2 $xvg [expr {$yg - 0.15}] $xr [expr {$yg + 0.15}]
P m1 [expr {$xl + 0.2}] [expr {$yg - 0.1}] [expr {$xr - 0.2}] [expr {$yg + 0.1}]
# n-well ring to VIN
P m1 [expr {$xbar - 0.13}] $yin1 [expr {$xbar + 0.13}] $yin2
P via1 [expr {$xbar - 0.13}] [expr {$yin1 + 0.1}] [expr {$xbar + 0.13}] [expr {$yin2 - 0.1}]
# risers
P m4 [expr {$xvin - 1.5}] $yin1 [expr {$xvin + 1.5}] [dict get $busy VIN]
P via3 [expr {$xvin - 1.0}] [expr {$yin1 + 0.1}] [expr {$xvin + 1.0}] [expr {$yin2 - 0.1}]
label_on VIN m4 $xvin [dict get $busy VIN]
P m4 [expr {$xvg - 0.5}] $yg [expr {$xvg + 0.5}] [dict get $busy VG]
V2 $xvg $yg
V3 $xvg $yg
label_on VG m4 $xvg [dict get $busy VG]
label_on VOUT m3 [expr {$xr + 2.5}] [expr {($yout1 + $yout2) / 2.0}]

# VE TO VOUT BYPASS: units under the pass device, bottom plates on VOUT (which carries 200 pF
# anyway), top plates on VE
set ycd [expr {$yout1 - 4.0 - $UH}]
set xcd0 [expr {$xmoff0 + 40.0}]
set yve [expr {$ycd - $UH - 1.5}]
for {set i 0} {$i < $NCD} {incr i} {
    set x [expr {$xcd0 + $i * 35.0}]
    place $ucd XCD$i $x $ycd
    # VOUT: bottom plate up to the drain strap
    P m3 [expr {$x - 10.0}] [expr {$ycd + 13.0}] [expr {$x + 10.0}] [expr {$yout1 + 0.1}]
    # VE: top plate down to the bus
    P m4 [expr {$x - 5.0}] $yve [expr {$x + 5.0}] [expr {$ycd - 13.0}]
}
# VOUT strap on past the pass device, over the last units
P m3 $xr $yout1 [expr {$xcd0 + ($NCD - 1) * 35.0 + 10.0}] $yout2
# VE: a metal4 bus along the units' lower edge, fed by a riser down the left from VE's bus
P m4 [expr {$xleft - 3.0}] [expr {$yve - 0.5}] [expr {$xcd0 + ($NCD - 1) * 35.0 + 5.0}] [expr {$yve + 0.5}]
P m4 [expr {$xleft - 3.0}] [expr {$yve - 0.5}] [expr {$xleft - 2.0}] [dict get $busy VE]

# XMOFF beside the pass device: EN on its gate track
set xvin_off [expr {$xmoff0 + 7.0}]
set rm [row $xmoff0 [expr {$ypass - 8.0}] [list [list XMOFF p 2 1 EN VIN VG VIN]] {EN} {VIN VG} {} [dict create VIN $xvin_off VG $xvg]]
set trm [lindex $rm 1]
V3 $xvg [dict get $trm "d VG"]
P m4 [expr {$xvg - 0.5}] [dict get $trm "d VG"] [expr {$xvg + 0.5}] $yg
V3 $xvin_off [dict get $trm "d VIN"]
P m4 [expr {$xvin_off - 0.5}] [dict get $trm "d VIN"] [expr {$xvin_off + 0.5}] $yin2
P via3 [expr {$xvin_off - 0.34}] [expr {$yin1 + 0.1}] [expr {$xvin_off + 0.34}] [expr {$yin2 - 0.1}]
set yen [dict get $trm "u EN"]
P m2 [expr {$xmoff0 - 1.0}] [expr {$yen - 0.15}] [expr {$xmoff0 + 3.0}] [expr {$yen + 0.15}]
label_on EN m2 [expr {$xmoff0 - 0.8}] $yen

select top cell
puts "core bbox (um): [expr {[lindex [box values] 0] / 200.0}] [expr {[lindex [box values] 1] / 200.0}] [expr {[lindex [box values] 2] / 200.0}] [expr {[lindex [box values] 3] / 200.0}]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
