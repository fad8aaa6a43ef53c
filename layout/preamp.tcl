drc off
cellname rename (UNNAMED) preamp

# HELPERS
# Lengths are in um and snap to the 5 nm grid.
proc g {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc cut {type x y {half 0.1}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The generator puts the corner of a cell at the box, so the cell is moved to centre it
proc place {device name x y args} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [g [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [g [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [g [expr {abs($dx)}]]um }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [g [expr {abs($dy)}]]um }
    select clear
}

# A pin is reached by a Metal4 column from its net's track in the channel
set pins {}
proc pin {net kind lo hi y {dir 1}} {
    # a resistor pad takes its column anywhere on its Metal2
    if {$kind eq "pad"} {
        set lo [expr {$lo - 0.25}]
        set hi [expr {$hi + 0.25}]
    }
    lappend ::pins [list $net $kind $lo $hi $y $dir]
}

# MOSFET
# Fingers are vertical, contact k sits at x + (k - nf/2) * pitch. Drains take the even contacts
# and sources the odd ones, each on its own Metal3 strap across the fingers.
proc pitch {l} { return [expr {$l + 0.38}] }
proc terminal {x l nf k} { return [expr {$x + ($k - $nf / 2.0) * [pitch $l]}] }
proc halfwidth {l nf} { return [expr {$nf * [pitch $l] / 2.0 + 0.59}] }

proc strap {net x l nf y contacts} {
    set xs {}
    foreach k $contacts { lappend xs [terminal $x $l $nf $k] }
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    # a lone contact gets a wider pad, which leaves its column more room
    set reach 0.45
    if {[llength $xs] == 1} { set reach [expr {max(0.45, min(1.5, ([pitch $l] - 0.3) / 2.0))}] }
    rect m3 [expr {$lo - $reach}] [expr {$y - 0.135}] [expr {$hi + $reach}] [expr {$y + 0.135}]
    foreach cx $xs { cut via2 $cx $y }
    if {$net ne ""} { pin $net m3 [expr {$lo - $reach + 0.15}] [expr {$hi + $reach - 0.15}] $y }
}

# yb is the outer bottom edge of the guard ring, shared by the row. Gates are joined on a Metal3
# strap along the bars nearest the channel: the upper ones of NMOS, the lower ones of PMOS.
set tabs {}
proc mos {name type w l nf x yb d gate s {stack 0}} {
    set y [expr {$yb + $w / 2.0 + 0.67}]
    lappend ::tabs [list $x $yb]
    set even {}
    set odd {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} { lappend odd $k } else { lappend even $k }
    }
    if {$stack} {
        set even 0
        set odd $nf
    }
    if {$w >= 1} {
        place $type $name $x $y w $w l $l nf $nf guard 1 conn_gates 0
        # the source strap lies beside the gate strap, so that the drain does not run along the gate
        set upper [expr {$y + $w / 2.0 - 0.245}]
        set lower [expr {$y - $w / 2.0 + 0.235}]
        if {$type eq "sg13_hv_nmos"} {
            strap $d $x $l $nf $lower $even
            strap $s $x $l $nf $upper $odd
        } else {
            strap $d $x $l $nf $upper $even
            strap $s $x $l $nf $lower $odd
        }
        set bar [expr {$type eq "sg13_hv_nmos" ? $y + $w / 2.0 + 0.22 : $y - $w / 2.0 - 0.22}]
        set side [expr {$type eq "sg13_hv_nmos" ? 1 : -1}]
        for {set k 0} {$k < $nf} {incr k} {
            set cx [expr {[terminal $x $l $nf $k] + [pitch $l] / 2.0}]
            cut via2 $cx $bar
            # the gate contacts of short fingers get too little Metal2 from the generator (M2.d),
            # so it is lengthened away from the fingers
            if {$l < 1.0} {
                foreach face {1 -1} {
                    rect m2 [expr {$cx - 0.14}] [expr {$y + $face * ($w / 2.0 + 0.075)}] [expr {$cx + 0.14}] [expr {$y + $face * ($w / 2.0 + 0.62)}]
                }
            }
        }
        # a lone short finger's gate strap is kept to the Metal3 area rule (M3.d)
        set lo [expr {min([terminal $x $l $nf 0] + 0.19, $x - 0.3)}]
        set hi [expr {max([terminal $x $l $nf $nf] - 0.19, $x + 0.3)}]
        rect m3 $lo [expr {$bar - $side * 0.105}] $hi [expr {$bar + $side * 0.18}]
        if {$gate ne ""} { pin $gate m3 [expr {$lo + 0.15}] [expr {$hi - 0.15}] [expr {$bar + $side * 0.04}] }
        return
    }
    # Narrow fingers get no Metal2 from the generator, whose small pieces would break the area
    # and spacing rules. The used contacts and the upper gate bars are taken up here instead.
    place $type $name $x $y w $w l $l nf $nf guard 1 conn_gates 0 viasrc 0 viadrn 0 viagate 0
    foreach k [concat $even $odd] {
        set cx [terminal $x $l $nf $k]
        cut via1 $cx $y
        rect m2 [expr {$cx - 0.35}] [expr {$y - 0.105}] [expr {$cx + 0.35}] [expr {$y + 0.105}]
    }
    strap $d $x $l $nf $y $even
    strap $s $x $l $nf $y $odd
    set bar [expr {$y + $w / 2.0 + 0.22}]
    for {set k 0} {$k < $nf} {incr k} {
        set cx [expr {[terminal $x $l $nf $k] + [pitch $l] / 2.0}]
        rect m1 [expr {$cx - 0.3}] [expr {$bar - 0.105}] [expr {$cx + 0.3}] [expr {$bar + 0.105}]
        cut via1 $cx $bar
    }
    set lo [expr {[terminal $x $l $nf 0] + 0.45}]
    set hi [expr {[terminal $x $l $nf $nf] - 0.45}]
    rect m2 $lo [expr {$bar - 0.105}] $hi [expr {$bar + 0.2}]
    pin $gate bar [expr {$lo + 0.15}] [expr {$hi - 0.15}] $bar 1
}

# Interdigitated pair in one device: pattern letters per finger, A and B the two halves and
# D a dummy. Contacts between unlike halves are the common source, the others drains. A dummy
# is tied wholly to the drain beside it, gate included, so that it is off and drops out of LVS.
proc pair {name type w l pattern x yb source drainA drainB gateA gateB} {
    set nf [string length $pattern]
    set y [expr {$yb + $w / 2.0 + 0.67}]
    lappend ::tabs [list $x $yb]
    place $type $name $x $y w $w l $l nf $nf guard 1 conn_gates 0
    set net {}
    for {set k 0} {$k <= $nf} {incr k} {
        set left [expr {$k > 0 ? [string index $pattern [expr {$k - 1}]] : "D"}]
        set right [expr {$k < $nf ? [string index $pattern $k] : "D"}]
        if {$left eq "D" && $right eq "D"} {
            lappend net ?
        } elseif {$left eq "D"} {
            lappend net $right
        } elseif {$right eq "D" || $left eq $right} {
            lappend net $left
        } else {
            lappend net S
        }
    }
    for {set k 0} {$k <= $nf} {incr k} {
        if {[lindex $net $k] eq "?"} { lset net $k [lindex $net [expr {$k == 0 ? 1 : $k - 1}]] }
    }
    foreach letter {S A B} {
        set list_$letter {}
    }
    for {set k 0} {$k <= $nf} {incr k} { lappend list_[lindex $net $k] $k }
    strap $source $x $l $nf [expr {$y - $w / 2.0 + 0.235}] $list_S
    strap $drainA $x $l $nf [expr {$y + $w / 2.0 - 0.245}] $list_A
    strap $drainB $x $l $nf $y $list_B

    # gates of A on the upper bars, of B on the lower ones
    set top [expr {$y + $w / 2.0 + 0.22}]
    set bottom [expr {$y - $w / 2.0 - 0.22}]
    set as {}
    set bs {}
    for {set k 0} {$k < $nf} {incr k} {
        set cx [expr {[terminal $x $l $nf $k] + [pitch $l] / 2.0}]
        switch [string index $pattern $k] {
            A { cut via2 $cx $top; lappend as $cx }
            B { cut via2 $cx $bottom; lappend bs $cx }
            D {
                cut via2 $cx $top
                rect m3 [expr {$cx - 0.15}] [expr {$y + $w / 2.0 - 0.38}] [expr {$cx + 0.15}] [expr {$top + 0.105}]
            }
        }
    }
    set lo [tcl::mathfunc::min {*}$as]
    set hi [tcl::mathfunc::max {*}$as]
    rect m3 [expr {$lo - 0.3}] [expr {$top - 0.105}] [expr {$hi + 0.3}] [expr {$top + 0.18}]
    pin $gateA m3 [expr {$lo - 0.15}] [expr {$hi + 0.15}] [expr {$top + 0.04}]
    set lo [tcl::mathfunc::min {*}$bs]
    set hi [tcl::mathfunc::max {*}$bs]
    rect m3 [expr {$lo - 0.3}] [expr {$bottom - 0.18}] [expr {$hi + 0.3}] [expr {$bottom + 0.105}]
    pin $gateB m3 [expr {$lo - 0.15}] [expr {$hi + 0.15}] [expr {$bottom - 0.04}]
}

# Metal1 rail under the guard rings of a row, kept off the rings and joined to each by a tab so
# that the ring does not become a wide line beside the gate bars
proc rail {net x1 x2 yb taps} {
    rect m1 $x1 [expr {$yb - 1.0}] $x2 [expr {$yb - 0.4}]
    foreach tab $::tabs {
        lassign $tab x y
        if {abs($y - $yb) < 1e-6 && $x > $x1 && $x < $x2} {
            rect m1 [expr {$x - 0.15}] [expr {$yb - 0.4}] [expr {$x + 0.15}] [expr {$yb + 0.1}]
        }
    }
    foreach x $taps { pin $net rail [expr {max($x - 3.0, $x1 + 0.3)}] [expr {min($x + 3.0, $x2 - 0.3)}] [expr {$yb - 0.7}] -1 }
}

# Row packing: devices left to right from x with a gap between guard rings
proc pack {x gap spec} {
    set out {}
    foreach {l nf} $spec {
        set half [halfwidth $l $nf]
        lappend out [expr {$x + $half}]
        set x [expr {$x + 2 * $half + $gap}]
    }
    return $out
}

# FLOOR PLAN
# Ten columns of MIM units above and below a horizontal routing channel, devices under them
set columnpitch 31.0
proc column {i} { return [expr {1.0 + 15.5 + $i * $::columnpitch}] }
set blockwidth [expr {2.0 + 10 * $columnpitch}]
set center 156.0

# Channel tracks from the bottom. Quiet and noisy nets are kept apart by supply tracks.
set tracklist {
    VSS 1.2 OUT 0.3 amp_out 0.3 FAST 0.3 G30 0.3 G100 0.3 G300 0.3 VDDA 1.2
    IBIAS 0.3 tail 0.3 mirror 0.3 miller 0.3 small 0.3 int_ref 0.3 int_b 0.3 int_c 0.3
    null_mirror 0.3 null_tail 0.3 fast_gate 0.3 rep 0.3 rep_mid 0.3 snubber 0.3 VREF 0.3 INP 0.3
    INN 0.3 bump_left 0.3 bump_right 0.3 bump_tail 0.3 fade 0.3 bump_mid 0.3 bump_out 0.3 trim 0.3
    VSS_shield 0.6 stage1 0.3 plus 0.3 minus 0.3 hold 0.3 p30 0.3 p100 0.3 p300 0.3 m30 0.3
    m100 0.3 m300 0.3 VDDA_shield 1.2
}
set channelbottom 125.0
set y [expr {$channelbottom + 4.0}]
foreach {net width} $tracklist {
    set track($net) [expr {$y + $width / 2.0}]
    set y [expr {$y + $width + ($width > 0.4 ? 0.5 : 0.3)}]
}
set channeltop [expr {$y + 4.0}]

# NMOS ROWS
set rowN1 [expr {$channelbottom - 11.5}]
set rowN2 [expr {$rowN1 - 9.5}]
set rowN3 [expr {$rowN2 - 9.5}]
set rowN4 [expr {$rowN3 - 9.5}]
set rowN5 [expr {$rowN4 - 9.5}]

lassign [pack 26.0 3.0 {16 6 10 1 10 1 4 1 4 1 4 1 8 2 8 2 8 8}] xnull xb1 xb2 xb7 xfast xfl x3 x4 x6
pair xmnull sg13_hv_nmos 8 16 ABBA $xnull $rowN1 null_tail null_mirror hold OUT VREF
mos xmbump1 sg13_hv_nmos 2 10 1 $xb1 $rowN1 bump_left OUT bump_tail
mos xmbump2 sg13_hv_nmos 2 10 1 $xb2 $rowN1 bump_right VREF bump_tail
mos xmbump7 sg13_hv_nmos 2 4 1 $xb7 $rowN1 bump_out bump_out VSS
mos xmfast sg13_hv_nmos 1.25 4 1 $xfast $rowN1 null_tail bump_out VSS
mos xmfast_low sg13_hv_nmos 2.75 4 1 $xfl $rowN1 null_tail fast_gate VSS
mos xm3 sg13_hv_nmos 4 8 2 $x3 $rowN1 mirror mirror VSS
mos xm4 sg13_hv_nmos 4 8 2 $x4 $rowN1 stage1 mirror VSS
mos xm6 sg13_hv_nmos 4 8 8 $x6 $rowN1 amp_out stage1 VSS
rail VSS 24.0 296.6 $rowN1 [list 24.8 [expr {$xb1 - 7.3}] [expr {$x6 - 35.6}] 295.8]

lassign [pack 22.0 3.0 {4 12 4 18 4 8 1 1 8 1 8 10}] xsd xts xbt xfp xfd xnt
mos xmsmall_diode sg13_hv_nmos 2 4 12 $xsd $rowN2 small small VSS
mos xmtrim_sink sg13_hv_nmos 2 4 18 $xts $rowN2 mirror small VSS
mos xmbump_tail sg13_hv_nmos 2 4 8 $xbt $rowN2 bump_tail fade VSS
mos xmnull_tail sg13_hv_nmos 0.5 8 10 $xnt $rowN2 null_tail int_ref VSS 1
mos xmfade_pass sg13_hv_nmos 1 1 1 $xfp $rowN2 fade FAST small
mos xmfade_down sg13_hv_nmos 0.5 8 1 $xfd $rowN2 fade small VSS
rail VSS 20.0 307.2 $rowN2 [list 20.8 [expr {$xts - 41.5}] [expr {$xfp - 2.9}] 306.4]

# The mirror of ten trim copies is split in four rows of 30 fingers
lassign [pack 22.0 3.0 {4 30 4 30}] xr1 xr2
mos xmrep_sink1 sg13_hv_nmos 2 4 30 $xr1 $rowN3 rep small VSS
mos xmrep_sink2 sg13_hv_nmos 2 4 30 $xr2 $rowN3 rep small VSS
rail VSS 20.0 292.0 $rowN3 [list 20.8 [expr {$xr2 - 67.8}] 291.2]
mos xmrep_sink3 sg13_hv_nmos 2 4 30 $xr1 $rowN4 rep small VSS
mos xmrep_sink4 sg13_hv_nmos 2 4 30 $xr2 $rowN4 rep small VSS
rail VSS 20.0 292.0 $rowN4 [list 20.8 [expr {$xr2 - 67.8}] 291.2]

# Tail reference diodes and the switches of the steps
lassign [pack 22.0 3.0 {2 3 0.5 1 0.5 1 0.5 1 0.5 1 0.5 1 0.5 1 2 6 2 16}] xia xib100 xib300 xic300 xfp30 xfp100 xfo300 xib xic
mos xmint_a sg13_hv_nmos 4 2 3 $xia $rowN5 int_ref int_ref VSS
mos xmint_b sg13_hv_nmos 5.5 2 6 $xib $rowN5 int_b int_ref VSS
mos xmint_b100 sg13_hv_nmos 4 0.5 1 $xib100 $rowN5 int_ref G100 int_b
mos xmint_b300 sg13_hv_nmos 4 0.5 1 $xib300 $rowN5 int_ref G300 int_b
mos xmint_c300 sg13_hv_nmos 4 0.5 1 $xic300 $rowN5 int_ref G300 int_c
mos xmfast_pass30 sg13_hv_nmos 1 0.5 1 $xfp30 $rowN5 fast_gate G30 bump_out
mos xmfast_pass100 sg13_hv_nmos 1 0.5 1 $xfp100 $rowN5 fast_gate G100 bump_out
mos xmfast_off300 sg13_hv_nmos 1 0.5 1 $xfo300 $rowN5 fast_gate G300 VSS
mos xmint_c sg13_hv_nmos 6 2 16 $xic $rowN5 int_c int_ref VSS
rail VSS 20.0 [expr {$xic + 22.2}] $rowN5 [list 20.8 [expr {$xib - 9.2}] [expr {$xic + 21.4}]]

# PMOS ROWS
set rowP2 [expr {$channeltop - 2.0}]
set rowP1 [expr {$rowP2 + 7.5}]

lassign [pack 49.5 3.0 {10 10 10 10}] xrep1 xrep2
mos xmrep1 sg13_hv_pmos 1 10 10 $xrep1 $rowP2 rep rep rep_mid
mos xmrep2 sg13_hv_pmos 1 10 10 $xrep2 $rowP2 rep_mid rep VDDA
rail VDDA 48.0 264.0 $rowP2 [list 48.8 [expr {$xrep2 - 54.0}] 263.2]

set xpair $center
lassign [pack 56.7 3.0 {10 1 10 1 10 1 10 1 2 1 2 1 2 1 2 1}] xn3 xn4 xt2 xt1 xb3 xb4 xb5 xb6
lassign [pack 173.75 3.0 {2 8 2 4 2 1 2 1 2 16}] xtail xbias xsmall xint xload
pair xm12 sg13_hv_pmos 20 1.5 DABBAABBAABBAD $xpair $rowP1 tail mirror stage1 minus plus
mos xmnull3 sg13_hv_pmos 10 10 1 $xn3 $rowP1 null_mirror null_mirror VDDA
mos xmnull4 sg13_hv_pmos 10 10 1 $xn4 $rowP1 hold null_mirror VDDA
mos xmtrim2 sg13_hv_pmos 1.5 10 1 $xt2 $rowP1 trim hold VDDA
mos xmtrim1 sg13_hv_pmos 1.5 10 1 $xt1 $rowP1 mirror hold trim
mos xmbump3 sg13_hv_pmos 8 2 1 $xb3 $rowP1 bump_left bump_left VDDA
mos xmbump4 sg13_hv_pmos 8 2 1 $xb4 $rowP1 bump_right bump_right VDDA
mos xmbump5 sg13_hv_pmos 8 2 1 $xb5 $rowP1 bump_mid bump_left VDDA
mos xmbump6 sg13_hv_pmos 8 2 1 $xb6 $rowP1 bump_out bump_right bump_mid
mos xmtail sg13_hv_pmos 6 2 8 $xtail $rowP1 tail IBIAS VDDA
mos xmbias sg13_hv_pmos 6 2 4 $xbias $rowP1 IBIAS IBIAS VDDA
mos xmsmall sg13_hv_pmos 1.5 2 1 $xsmall $rowP1 small IBIAS VDDA
mos xmint sg13_hv_pmos 1.5 2 1 $xint $rowP1 int_ref IBIAS VDDA
mos xmload sg13_hv_pmos 6 2 16 $xload $rowP1 amp_out IBIAS VDDA
set pairhalf [halfwidth 1.5 14]
rail VDDA 55.5 [expr {$xpair - $pairhalf - 1.0}] $rowP1 [list 56.3]
rail VDDA [expr {$xpair + $pairhalf + 1.0}] 264.6 $rowP1 [list 263.8]
# the pair's own well is tail
rail tail [expr {$xpair - 6.0}] [expr {$xpair + 6.0}] $rowP1 [list [expr {$xpair - 5.4}] [expr {$xpair + 5.4}]]

# TAP SWITCHES
# Three pairs left of the PMOS rows, just above the channel's quiet tracks. The channel straps of
# a switch are led out on one side and its gate strap on the other, towards its twin, so that the
# select's column keeps 2.4 um from the quiet ones.
proc tapswitch {name x yb drain gate source side} {
    mos $name sg13_hv_nmos 4 0.5 1 $x $yb "" "" ""
    set y [expr {$yb + 2.67}]
    set far [expr {$x + $side * 3.0}]
    foreach {net ys} [list $drain [expr {$y - 1.765}] $source [expr {$y + 1.755}]] {
        rect m3 [expr {min($x, $far)}] [expr {$ys - 0.135}] [expr {max($x, $far)}] [expr {$ys + 0.135}]
        pin $net m3 [expr {min($x + $side * 1.2, $far - $side * 0.15)}] [expr {max($x + $side * 1.2, $far - $side * 0.15)}] $ys
    }
    set bar [expr {$y + 2.22}]
    set end [expr {$x - $side * 2.3}]
    rect m3 [expr {min($x, $end)}] [expr {$bar - 0.105}] [expr {max($x, $end)}] [expr {$bar + 0.18}]
    pin $gate m3 [expr {min($x - $side * 1.5, $end + $side * 0.15)}] [expr {max($x - $side * 1.5, $end + $side * 0.15)}] [expr {$bar + 0.04}]
}
tapswitch xmsw_plus30 6.0 $rowP2 plus G30 p30 -1
tapswitch xmsw_minus30 11.06 $rowP2 minus G30 m30 1
tapswitch xmsw_plus100 17.36 $rowP2 plus G100 p100 -1
tapswitch xmsw_minus100 22.42 $rowP2 minus G100 m100 1
tapswitch xmsw_plus300 28.72 $rowP2 plus G300 p300 -1
tapswitch xmsw_minus300 33.78 $rowP2 minus G300 m300 1
rail VSS 3.0 36.0 $rowP2 [list 3.8 20.0 35.2]

# GAIN RESISTORS
# Two rows of 96 rppd units. Columns alternate plus side (A) and minus side (B) with one dummy at
# each end, and units 22 and 23 of both sides are dummies too, which keeps the pattern of the
# array. Each side runs from unit 24 of the upper row to its right end, back along the lower row
# and forward along the upper row from its left end to unit 21.
set rowR2 [expr {$rowP1 + 21.34 + 5.0 + 7.6}]
set rowR1 [expr {$rowR2 + 18.55}]
set unitpitch 1.48
foreach row {1 2} {
    place rppd xrarray$row $center [set rowR$row] w 1.0 l 14.3 nx 96 bar 0 guard 0
}
proc unit {side k} {
    set column [expr {2 * $k + ($side eq "A" ? 1 : 2)}]
    return [expr {$::center + ($column - 47.5) * $::unitpitch}]
}
# pad faces: +1 top, -1 bottom; A joins on Metal1, B on Metal2 one track further out
proc link {side row k1 k2 face} {
    bridge $side [expr {[set ::rowR$row] + $face * 7.39}] [unit $side $k1] [unit $side $k2] $face
}
proc bridge {side pad x1 x2 face} {
    if {$side eq "A"} {
        set track [expr {$pad + $face * 0.6}]
        set layer m1
    } else {
        set track [expr {$pad + $face * 1.25}]
        set layer m2
    }
    foreach x [list $x1 $x2] { rect $layer [expr {$x - 0.15}] $pad [expr {$x + 0.15}] [expr {$track + $face * 0.15}] }
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$track - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$track + 0.15}]
}
# order of one side's units as {row k}
set path {}
for {set k 24} {$k <= 46} {incr k} { lappend path [list 1 $k] }
for {set k 46} {$k >= 0} {incr k -1} { lappend path [list 2 $k] }
for {set k 0} {$k <= 21} {incr k} { lappend path [list 1 $k] }
foreach side {A B} {
    set face 1
    set previous {}
    foreach unit $path {
        lassign $unit row k
        if {$previous ne ""} {
            lassign $previous prow pk
            if {$prow == $row} {
                link $side $row $pk $k $face
            } elseif {$row == 2} {
                # upper row's right end down to the lower row, straight across the gap
                set x [unit $side $k]
                set layer [expr {$side eq "A" ? "m1" : "m2"}]
                rect $layer [expr {$x - 0.15}] [expr {$rowR2 + 7.39}] [expr {$x + 0.15}] [expr {$rowR1 - 7.39}]
            } else {
                # lower row's left end leaves at its far side: Metal3 over the unit
                set x [unit $side $k]
                cut via2 $x [expr {$rowR2 - 7.39}]
                cut via2 $x [expr {$rowR1 - 7.39}]
                rect m3 [expr {$x - 0.15}] [expr {$rowR2 - 7.54}] [expr {$x + 0.15}] [expr {$rowR1 - 7.24}]
            }
        }
        # the unit is left at the far face from where it was entered
        set entry [expr {$previous ne "" && [lindex $previous 0] != $row ? ($row == 2 ? 1 : -1) : $face}]
        set face [expr {-$entry}]
        set previous $unit
    }
}
pin p30 pad [unit A 25] [unit A 25] [expr {$rowR1 - 7.39}] -1
pin m30 pad [unit B 25] [unit B 25] [expr {$rowR1 - 7.39}] -1
pin VREF pad [unit A 21] [unit A 21] [expr {$rowR1 - 7.39}] -1
pin OUT pad [unit B 21] [unit B 21] [expr {$rowR1 - 7.39}] -1
# dummies shorted to VSS
foreach {row column} {1 0 1 95 2 0 2 95 1 45 1 46 1 47 1 48} {
    set x [expr {$center + ($column - 47.5) * $unitpitch}]
    set yc [set rowR$row]
    rect m1 [expr {$x - 0.3}] [expr {$yc - 7.5}] [expr {$x + 0.3}] [expr {$yc + 7.5}]
    pin VSS pad $x $x [expr {$yc - 7.39}] -1
}

# INPUT PIECES
# Each step's two pieces are one generator row over the array's input end. The 30 row drops onto
# units A24 and B24, its top is level with the 100 row's and the 100 row's bottom with the 300
# row's, so each tap is one link. Dummies close the group at both ends.
proc piece {name x bottom l nx} {
    set y [expr {$bottom + $l / 2.0 + 0.61}]
    place rppd $name $x $y w 1.0 l $l nx $nx bar 0 guard 0
    return [list [expr {$y - $l / 2.0 - 0.24}] [expr {$y + $l / 2.0 + 0.24}]]
}
# the pieces' columns fall half a pitch off the array's pins or over units that have none
set x30 [unit A 24]
set x100 [expr {$x30 + 2.5 * $unitpitch}]
set x300 [expr {$x100 + 5.5 * $unitpitch}]
set bottom30 [expr {$rowR1 + 10.0}]
set bottom100 [expr {$bottom30 + 15.79 - 8.74}]
lassign [piece xrpiece30 $x30 $bottom30 15.79 3] low30 high30
lassign [piece xrpiece100 [expr {$x100 + $unitpitch / 2.0}] $bottom100 8.74 2] low100 high100
lassign [piece xrpiece300 [expr {$x300 + $unitpitch}] $bottom100 3.8 3] low300 high300
foreach {side layer dx} {A m1 0 B m2 1.48} {
    set x [expr {$x30 + $dx}]
    rect $layer [expr {$x - 0.15}] [expr {$rowR1 + 7.39}] [expr {$x + 0.15}] $low30
    bridge $side $high30 $x [expr {$x100 + $dx}] 1
    bridge $side $low100 [expr {$x100 + $dx}] [expr {$x300 + $dx}] -1
}
pin p100 pad $x30 $x30 $high30 1
pin m100 pad [expr {$x30 + $unitpitch}] [expr {$x30 + $unitpitch}] $high30 1
pin p300 pad $x100 $x100 $low100 -1
pin m300 pad [expr {$x100 + $unitpitch}] [expr {$x100 + $unitpitch}] $low100 -1
pin INP pad $x300 $x300 $high300 1
pin INN pad [expr {$x300 + $unitpitch}] [expr {$x300 + $unitpitch}] $high300 1
# the left dummy is tied down to unit 23 of side B, the right one has a column of its own
set x [expr {$x30 - $unitpitch}]
rect m1 [expr {$x - 0.3}] [expr {$rowR1 + 7.0}] [expr {$x + 0.3}] [expr {$high30 + 0.11}]
set x [expr {$x300 + 2 * $unitpitch}]
rect m1 [expr {$x - 0.3}] [expr {$low300 - 0.11}] [expr {$x + 0.3}] [expr {$high300 + 0.11}]
pin VSS pad $x $x $low300 -1

# SNUBBER AND SINGLE RESISTORS
set rowS [expr {$rowR1 + 20.0}]
set xsnubber 115.56
# twelve units in series with a dummy at each end, joined top and bottom in turn; the row grew to
# the left, as the columns right of it carry the bump circuit's wires
place rppd xrsnubber $xsnubber $rowS w 1.0 l 14.3 nx 14 bar 0 guard 0
proc snubberunit {i} { return [expr {$::xsnubber + ($i - 6.5) * $::unitpitch}] }
for {set i 1} {$i < 12} {incr i} {
    set face [expr {$i % 2 ? -1 : 1}]
    set pad [expr {$rowS + $face * 7.39}]
    rect m1 [snubberunit $i] [expr {$pad - 0.145}] [snubberunit [expr {$i + 1}]] [expr {$pad + 0.145}]
}
pin snubber pad [snubberunit 1] [snubberunit 1] [expr {$rowS + 7.39}] 1
pin INN pad [snubberunit 12] [snubberunit 12] [expr {$rowS + 7.39}] 1
foreach i {0 13} {
    set x [snubberunit $i]
    rect m1 [expr {$x - 0.3}] [expr {$rowS - 7.5}] [expr {$x + 0.3}] [expr {$rowS + 7.5}]
    pin VSS pad $x $x [expr {$rowS - 7.39}] -1
}

# the upper pad steps aside on Metal2 so that its column clears the lower pad
proc single {name x y l upper lower} {
    place rppd $name $x $y w 1.0 l $l bar 0 guard 0
    set pad [expr {$l / 2.0 + 0.24}]
    rect m2 $x [expr {$y + $pad - 0.185}] [expr {$x + 1.4}] [expr {$y + $pad + 0.185}]
    pin $upper pad [expr {$x + 1.0}] [expr {$x + 1.0}] [expr {$y + $pad}] 1
    pin $lower pad $x $x [expr {$y - $pad}] -1
}
single xrzero 240.0 $rowR2 14.3 stage1 miller
single xrout 290.0 $rowR2 1.0 amp_out OUT

# CAPACITORS
# Units hang from the channel's edges: row A above it, row B below it, each unit's edge on the
# channel side aligned. Plates of one capacitor are joined on Metal5 and TopMetal1.
set edgeA [expr {$channeltop - 0.5}]
set edgeB [expr {$channelbottom + 0.5}]
proc cap {name size i row} { return [capat $name $size [column $i] $row] }
proc capat {name size x row} {
    set half [expr {$size / 2.0 + 0.6}]
    set y [expr {$row eq "A" ? $::edgeA + $half : $::edgeB - $half}]
    place cap_cmim $name $x $y w $size l $size
    return [list $x $y $size]
}
# bottom plate on a Metal5 tab, top plate through TopMetal1 to a Metal5 landing, both reaching
# into the channel
# a unit under 8 um gets narrower Metal5 tabs, which would otherwise meet between its quarter points
proc capterminals {unit row top bottom} {
    lassign $unit x y size
    set face [expr {$row eq "A" ? -1 : 1}]
    set edge [expr {$y + $face * ($size / 2.0 + 0.6)}]
    set xb [expr {$x - $size / 4.0}]
    set xt [expr {$x + $size / 4.0}]
    set tab [expr {$size < 8 ? 0.5 : 1.0}]
    rect m5 [expr {$xb - $tab}] [expr {$edge - $face * 0.3}] [expr {$xb + $tab}] [expr {$edge + $face * 2.5}]
    pin $bottom m5 [expr {$xb - $tab + 0.3}] [expr {$xb + $tab - 0.3}] [expr {$edge + $face * 1.8}]
    rect m6 [expr {$xt - 1.0}] [expr {$edge - $face * 3.0}] [expr {$xt + 1.0}] [expr {$edge + $face * 4.0}]
    rect m5 [expr {$xt - $tab - 0.3}] [expr {$edge + $face * 1.0}] [expr {$xt + $tab + 0.3}] [expr {$edge + $face * 4.0}]
    cut via5 $xt [expr {$edge + $face * 1.6}] 0.4
    pin $top m5 [expr {$xt - $tab}] [expr {$xt + $tab}] [expr {$edge + $face * 3.4}]
}
proc capjoin {first last} {
    lassign $first x1 y1 size
    lassign $last x2 y2
    set half [expr {$size / 2.0}]
    rect m5 [expr {min($x1, $x2) - $half - 0.6}] [expr {min($y1, $y2) - $half - 0.6}] [expr {max($x1, $x2) + $half + 0.6}] [expr {max($y1, $y2) + $half + 0.6}]
    rect m6 [expr {min($x1, $x2) - $half + 0.2}] [expr {min($y1, $y2) - $half + 0.2}] [expr {max($x1, $x2) + $half - 0.2}] [expr {max($y1, $y2) + $half - 0.2}]
}

set hold 28.55
foreach row {A B} {
    set face [expr {$row eq "A" ? 1 : -1}]
    set edge [set edge$row]
    set near0 [cap xchold${row}0 $hold 0 $row]
    set near1 [cap xchold${row}1 $hold 1 $row]
    # three full rows further out
    set first {}
    for {set r 0} {$r < 3} {incr r} {
        set y [expr {$edge + $face * (30.65 + 0.8 + 14.875 + $r * 30.6)}]
        for {set i 0} {$i < 10} {incr i} {
            set x [column $i]
            place cap_cmim xchold$row[expr {2 + $r * 10 + $i}] $x $y w $hold l $hold
            if {$first eq ""} { set first [list $x $y $hold] }
            set last [list $x $y $hold]
        }
    }
    capjoin $first $last
    capjoin $near0 [list [lindex $near1 0] [expr {[lindex $first 1] - $face * 1.0}] $hold]
    capterminals $near0 $row hold rep
}

set snub {}
for {set i 2} {$i < 8} {incr i} { lappend snub [cap xcsnubber$i 29.45 $i A] }
capjoin [lindex $snub 0] [lindex $snub end]
capterminals [lindex $snub 0] A INP snubber
set m1 [cap xcmiller1 23.6 8 A]
set m2 [cap xcmiller2 23.6 9 A]
capjoin $m1 $m2
capterminals $m1 A miller amp_out

set o1 [cap xcoutput1 25.4 2 B]
set o2 [cap xcoutput2 25.4 3 B]
capjoin $o1 $o2
capterminals $o1 B amp_out VSS
set b1 [cap xcbias1 25.4 4 B]
set b2 [cap xcbias2 25.4 5 B]
capjoin $b1 $b2
capterminals $b1 B IBIAS VDDA
# single units from XCbias out to the block's edge at equal gaps, which leaves room for XCint
set singles {xcsmall 26 small VSS xcint 26 int_ref VSS xcrep 26 rep VDDA xccomp 5.1 hold FAST xcfade 18 fade VSS}
set left [expr {[column 5] + 25.4 / 2.0 + 0.6}]
set room [expr {$blockwidth - 1.6 - $left}]
foreach {name size top bottom} $singles { set room [expr {$room - $size - 1.2}] }
set space [expr {$room / 5.0}]
foreach {name size top bottom} $singles {
    set x [expr {$left + $space + $size / 2.0 + 0.6}]
    capterminals [capat $name $size $x B] B $top $bottom
    set left [expr {$x + $size / 2.0 + 0.6}]
}

# WIRING
# Columns are taken narrowest pin first, at least 0.6 um apart, and 2.4 um apart between a
# quiet net and a noisy one.
proc kind {net} {
    if {$net in {plus minus hold stage1 p30 p100 p300 m30 m100 m300}} { return quiet }
    if {$net in {OUT amp_out FAST G30 G100 G300}} { return noisy }
    return any
}
set columns {}
proc free {x net low high} {
    foreach used $::columns {
        lassign $used ux unet ulow uhigh
        if {$low > $uhigh + 0.6 || $high < $ulow - 0.6} { continue }
        if {$unet eq $net && abs($x - $ux) < 1e-6} { continue }
        set room 0.6
        if {[lsort [list [kind $net] [kind $unet]]] eq {noisy quiet}} { set room 2.4 }
        if {abs($x - $ux) < $room - 1e-6} { return 0 }
    }
    return 1
}
proc take {lo hi net low high} {
    set middle [expr {($lo + $hi) / 2.0}]
    for {set step 0} {$step <= ($hi - $lo) / 0.3 + 1} {incr step} {
        foreach x [list [expr {$middle + $step * 0.3}] [expr {$middle - $step * 0.3}]] {
            set x [g $x]
            if {$x >= $lo - 1e-6 && $x <= $hi + 1e-6 && [free $x $net $low $high]} {
                lappend ::columns [list $x $net $low $high]
                return $x
            }
        }
    }
    error "no column for $net in $lo .. $hi"
}

set order [lsort -real -index end [lmap p $pins { list $p [expr {[lindex $p 3] - [lindex $p 2]}] }]]
foreach entry $order {
    lassign [lindex $entry 0] net kind lo hi y dir
    set ytrack $track($net)
    set x [take $lo $hi $net [expr {min($y, $ytrack) - 1.2}] [expr {max($y, $ytrack) + 1.2}]]
    switch $kind {
        m3 { set top $y; cut via3 $x $y }
        m5 { set top $y; cut via4 $x $y }
        bar - pad {
            cut via2 $x $y
            rect m3 [expr {$x - 0.15}] [expr {$y - $dir * 0.105}] [expr {$x + 0.15}] [expr {$y + $dir * 0.6}]
            set top [expr {$y + $dir * 0.45}]
            cut via3 $x $top
        }
        rail {
            cut via1 $x $y
            rect m2 [expr {$x - 0.15}] [expr {$y - $dir * 0.15}] [expr {$x + 0.15}] [expr {$y + $dir * 0.6}]
            cut via2 $x [expr {$y + $dir * 0.45}]
            rect m3 [expr {$x - 0.15}] [expr {$y + $dir * 0.3}] [expr {$x + 0.15}] [expr {$y + $dir * 1.05}]
            set top [expr {$y + $dir * 0.9}]
            cut via3 $x $top
        }
    }
    rect m4 [expr {$x - 0.15}] [expr {min($top, $ytrack) - 0.15}] [expr {$x + 0.15}] [expr {max($top, $ytrack) + 0.15}]
    cut via3 $x $ytrack
    lappend reach($net) $x
}

# TRACKS AND PORTS
set ports {VSS left VDDA right INP left INN left VREF left IBIAS left FAST left G30 left G100 left G300 left OUT right}
foreach {net width} $tracklist {
    set name [string map {_shield ""} $net]
    set xs {}
    if {$net eq $name && [info exists reach($name)]} { set xs $reach($name) }
    set lo [expr {[llength $xs] ? [tcl::mathfunc::min {*}$xs] - 0.3 : 1.0}]
    set hi [expr {[llength $xs] ? [tcl::mathfunc::max {*}$xs] + 0.3 : $blockwidth - 1.0}]
    if {[dict exists $ports $net]} {
        if {[dict get $ports $net] eq "left"} { set lo 0.0 } else { set hi $blockwidth }
    }
    if {$name in {VSS VDDA}} { set lo 0.0; set hi $blockwidth }
    set half [expr {$width / 2.0}]
    rect m3 $lo [expr {$track($net) - $half}] $hi [expr {$track($net) + $half}]
    if {[dict exists $ports $net]} {
        set xl [expr {[dict get $ports $net] eq "left" ? $lo : $hi - 1.0}]
        box values [g $xl]um [g [expr {$track($net) - $half}]]um [g [expr {$xl + 1.0}]]um [g [expr {$track($net) + $half}]]um
        label $net c m3
    }
}
# supply shields meet their rails at both ends of the channel
foreach {net x} [list VSS 0.5 VDDA 1.5 VSS [expr {$blockwidth - 0.5}] VDDA [expr {$blockwidth - 1.5}]] {
    set y1 $track($net)
    set y2 $track(${net}_shield)
    rect m4 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]
    cut via3 $x $y1
    cut via3 $x $y2
}

select top cell
save preamp
gds write preamp.gds
quit -noprompt
