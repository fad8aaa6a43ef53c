drc off
cellname rename (UNNAMED) comparator
set vias {}

# HELPERS
# Coordinates are in um. Vias are collected and painted last, because paint over a via
# replaces it with plain metal.

proc r {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc hw {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    r $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vw {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    r $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

proc via {type x y {pads 1}} {
    lappend ::vias [list $type $x $y]
    if {!$pads} return
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach m [dict get $metals $type] {
        r $m [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# A device pin on metal2: via2 on the pin, via3 offset by dx dy, metal4 leaves from there.
proc pin {x y dx dy} {
    set x2 [expr {$x + $dx}]
    set y2 [expr {$y + $dy}]
    via via2 $x $y 0
    lappend ::vias [list via3 $x2 $y2]
    r metal3 [expr {min($x,$x2) - 0.15}] [expr {min($y,$y2) - 0.15}] [expr {max($x,$x2) + 0.15}] [expr {max($y,$y2) + 0.15}]
    r metal4 [expr {$x2 - 0.1}] [expr {$y2 - 0.15}] [expr {$x2 + 0.1}] [expr {$y2 + 0.15}]
    return [list $x2 $y2]
}

# Metal4 from a pin to a metal3 track
proc drop {xy ytrack} {
    lassign $xy x y
    vw metal4 $x $y $ytrack 0.2
    vw metal4 $x [expr {$ytrack - 0.15}] [expr {$ytrack + 0.15}] 0.2
    via via3 $x $ytrack 0
}

proc device {name type cx cy args} {
    box 0 0 0 0
    eval magic::gencell sg13g2::$type $name $args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
}

# Stack of vias from metal lo to metal hi, stepping up in y
proc stack {x y lo hi} {
    set names {1 via1 2 via2 3 via3 4 via4}
    for {set k $lo} {$k < $hi} {incr k} {
        set yy [expr {$y + 0.5 * ($k - $lo)}]
        via [dict get $names $k] $x $yy
        if {$k > $lo} {
            r metal$k [expr {$x - 0.15}] [expr {$yy - 0.65}] [expr {$x + 0.15}] [expr {$yy + 0.15}]
        }
    }
}

# Metal4 up to metal5 and TopVia1 to a TopMetal1 pad
proc topvia {x y} {
    lappend ::vias [list via4 $x [expr {$y - 0.8}]]
    r metal4 [expr {$x - 0.15}] [expr {$y - 0.95}] [expr {$x + 0.15}] [expr {$y - 0.65}]
    r metal5 [expr {$x - 0.5}] [expr {$y - 1.2}] [expr {$x + 0.5}] [expr {$y + 0.7}]
    lappend ::vias [list via5big $x [expr {$y + 0.2}]]
}

# LADDER
# 44 rppd units in one row at a 3 um pitch: dummies at both ends, XRH and XRL in the middle.
# The top string sits on odd places left of the middle and even places right of it, the bottom
# string the other way round, so both strings share one centroid with XRH and XRL.
proc lx {i} { return [expr {3.0 + 3.0 * $i}] }
set yl 17.0
set ytop [expr {$yl + 11.78}]
set ybot [expr {$yl - 11.78}]

proc place {string k} {
    if {$string eq "T"} {
        if {$k <= 10} { return [expr {2 * $k - 1}] } else { return [expr {64 - 2 * $k}] }
    } else {
        if {$k <= 10} { return [expr {43 - 2 * $k}] } else { return [expr {2 * $k - 20}] }
    }
}

set names {}
for {set i 0} {$i < 44} {incr i} { lappend names dummy }
for {set k 1} {$k <= 20} {incr k} {
    lset names [place T $k] XRT$k
    lset names [place B $k] XRB$k
}
lset names 21 XRH
lset names 22 XRL
for {set i 0} {$i < 44} {incr i} {
    set n [lindex $names $i]
    if {$n eq "dummy"} { set n XRD$i }
    device $n rppd [lx $i] $yl w 2 l 23 bar 0 guard 0
}

# tracks: 1 (metal2 over a metal2 stub) and 2 (metal2 over a metal1 stub), above and below
proc ty {side trk} {
    set yp [expr {$side > 0 ? $::ytop : $::ybot}]
    set off [expr {$trk == 1 ? 1.0 : 2.1}]
    return [expr {$yp + $side * $off}]
}

proc stub {i side trk} {
    set x [lx $i]
    set yp [expr {$side > 0 ? $::ytop : $::ybot}]
    set yt [ty $side $trk]
    if {$trk == 1} {
        r metal2 [expr {$x - 0.3}] $yp [expr {$x + 0.3}] [expr {$yt + 0.3 * $side}]
    } else {
        r metal1 [expr {$x - 0.3}] $yp [expr {$x + 0.3}] [expr {$yt + 0.3 * $side}]
        via via1 $x $yt 0
    }
}

proc link {i j side trk} {
    stub $i $side $trk
    stub $j $side $trk
    hw metal2 [lx $i] [lx $j] [ty $side $trk] 0.6
}

foreach {string trk} {T 1 B 2} {
    for {set k 1} {$k < 20} {incr k} {
        if {$k == 10} continue
        link [place $string $k] [place $string [expr {$k + 1}]] [expr {$k % 2 ? -1 : 1}] $trk
    }
}

# long links between the halves on metal3; the bottom string climbs over the top one on metal4
set yl1 [expr {$ytop + 3.3}]
set yl2 [expr {$ytop + 4.5}]
foreach i {19 42} {
    stub $i 1 1
    hw metal2 [expr {[lx $i] - 0.3}] [expr {[lx $i] + 0.3}] [ty 1 1] 0.6
    via via2 [lx $i] [ty 1 1]
    vw metal3 [lx $i] [ty 1 1] $yl1
}
hw metal3 [lx 19] [lx 42] $yl1
stub 2 1 2
hw metal2 [expr {[lx 2] - 0.3}] [expr {[lx 2] + 0.6}] [ty 1 2] 0.6
via via2 [expr {[lx 2] + 0.3}] [ty 1 2]
vw metal3 [expr {[lx 2] + 0.3}] [ty 1 2] $yl2
stub 23 1 2
hw metal2 [expr {[lx 23] - 0.6}] [expr {[lx 23] + 0.6}] [ty 1 2] 0.6
via via2 [expr {[lx 23] - 0.3}] [ty 1 2]
hw metal3 [expr {[lx 23] - 0.3}] [expr {[lx 23] + 0.3}] [ty 1 2]
via via3 [expr {[lx 23] + 0.3}] [ty 1 2]
vw metal4 [expr {[lx 23] + 0.3}] [ty 1 2] $yl2
via via3 [expr {[lx 23] + 0.3}] $yl2
hw metal3 [expr {[lx 2] + 0.3}] [expr {[lx 23] + 0.3}] $yl2

# ends: LADP and LADN leave sideways, HREF and LREF go up, VREF goes down
stub 1 1 1
hw metal2 0.3 [lx 1] [ty 1 1] 0.6
stub 41 1 2
hw metal2 [lx 41] 143.7 [ty 1 2] 0.6
stub 21 1 1
stub 24 1 1
set xhref 63.0
set xlref 69.6
set xrefin 66.0
hw metal2 [expr {$xhref - 0.3}] [lx 24] [ty 1 1] 0.6
stub 20 1 2
stub 22 1 2
hw metal2 [lx 20] 70.3 [ty 1 2] 0.6
link 21 22 -1 1
set xvref [expr {([lx 21] + [lx 22]) / 2.0}]
vw metal2 $xvref [ty -1 1] 0.3 0.6

# dummies to the ring
foreach i {0 43} {
    vw metal1 [lx $i] $ytop 34.7 0.6
    vw metal1 [lx $i] $ybot 1.0 0.6
}

# SUBSTRATE RING AND VSS RAIL
# The top side of the ladder's ring is the VSS rail of the NMOS row above it.
foreach {x1 y1 x2 y2} {0.2 0.6 134.8 1.4  0.2 0.6 1.0 35.0  134.0 0.6 134.8 35.0  0.2 34.4 134.8 35.0} {
    r psubdiff $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {0.35 0.85 134.65 1.15  0.45 0.85 0.75 34.55  134.25 0.85 134.55 34.55  0.35 34.55 134.65 34.85} {
    r psc $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {0.2 0.6 134.8 1.4  0.2 0.6 1.0 35.0  134.0 0.6 134.8 35.0  0.0 34.2 144.0 35.2} {
    r metal1 $x1 $y1 $x2 $y2
}

# DECOUPLING CAPACITORS
# Four cap_cmim units over the ladder: XCH left of the middle, XCL right of it. Bottom plates
# are VREF on one metal5 strip, top plates are joined on TopMetal1.
set yc 17.3
device XCH1 cap_cmim 22.1 $yc w 25.38 l 25.38
device XCH2 cap_cmim 50.2 $yc w 25.38 l 25.38
device XCL1 cap_cmim 84.8 $yc w 25.38 l 25.38
device XCL2 cap_cmim 112.9 $yc w 25.38 l 25.38
r metal5 8.8 2.0 126.2 4.1
r metal6 34.0 12.0 38.3 22.0
r metal6 96.7 12.0 101.0 22.0
stack $xvref 2.3 2 5

# HREF and LREF down to the top plates
via via2 65.5 [ty 1 1]
via via3 65.5 [expr {[ty 1 1] - 0.4}]
r metal3 65.35 [expr {[ty 1 1] - 0.55}] 65.65 [expr {[ty 1 1] + 0.15}]
vw metal4 65.5 [expr {[ty 1 1] - 0.4}] 23.2 0.3
topvia 65.5 24.0
r metal6 62.0 22.9 66.3 25.0
vw metal4 $xlref 17.2 60.43 0.3
topvia $xlref 18.0
r metal6 68.8 17.3 73.0 19.0

# NMOS ROW
# Ring bottoms sit 1.2 um above the VSS rail and join it through short metal1 stubs.
set yn 36.4
device XMN1 sg13_hv_nmos 30.0 [expr {$yn + 3.17}] w 5 l 16 nf 1 guard 1
device XMN2 sg13_hv_nmos 48.64 [expr {$yn + 3.17}] w 5 l 16 nf 1 guard 1
device XMN7 sg13_hv_nmos 64.5 [expr {$yn + 1.17}] w 1 l 0.5 nf 1 guard 1
device XMN8 sg13_hv_nmos 67.5 [expr {$yn + 1.17}] w 1 l 0.5 nf 1 guard 1
set right {
    XMN9 80.0 1 1 X1 HOLD VSS
    XMN3 83.6 0.5 1 X2 X1 VSS
    XMN5 87.2 1 0.5 OUT X2 VSS
    XMN10 90.8 1 1 OUT HOLD VSS
    XMS4 94.4 1 1 SN OUT VSS
    XMS5 98.0 1 1 SELH OUT SN
    XMS6 101.6 1 1 VDDA SELH SN
    XMS8 105.2 0.5 1 SELL SELH VSS
}
foreach {name x w l d g s} $right {
    set half [expr {$w == 0.5 ? 0.92 : 1.17}]
    device $name sg13_hv_nmos $x [expr {$yn + $half}] w $w l $l nf 1 guard 1
}
foreach x {22.0 38.0 40.5 57.0 63.8 65.2 66.8 68.2} {
    r metal1 [expr {$x - 0.15}] 35.0 [expr {$x + 0.15}] [expr {$yn + 0.16}]
}
foreach {name x w l d g s} $right {
    r metal1 [expr {$x - 1.2}] 35.0 [expr {$x - 0.9}] [expr {$yn + 0.16}]
}

# PMOS ROW
# Ring tops sit under the VDDA rail. The input pair has its own well on TAIL, kept clear of it.
set yp 62.1
device XMP1 sg13_hv_pmos 48.0 55.0 w 10 l 2 nf 10 guard 1
device XMP7 sg13_hv_pmos 64.5 [expr {$yp - 1.67}] w 2 l 0.5 nf 1 guard 1
device XMP8 sg13_hv_pmos 67.9 [expr {$yp - 1.67}] w 2 l 0.5 nf 1 guard 1
device XMPB sg13_hv_pmos 97.8 [expr {$yp - 3.17}] w 5 l 4 nf 10 guard 1
set pright {
    XMP5 125.0 2 0.5 OUT X2 P4
    XMS1 129.0 2 1 SP OUT VDDA
    XMS2 133.0 2 1 SELH OUT SP
    XMS3 137.0 2 1 VSS SELH SP
    XMS7 141.0 1 1 SELL SELH VDDA
}
foreach {name x w l d g s} $pright {
    set half [expr {$w == 1 ? 1.17 : 1.67}]
    device $name sg13_hv_pmos $x [expr {$yp - $half}] w $w l $l nf 1 guard 1
}
r nwell 120.0 55.2 143.0 62.8
r metal1 0.0 62.5 144.0 63.5
foreach x {63.7 68.7 76.0 97.8 119.6 124.0 128.0 132.0 136.0 140.0} {
    r metal1 [expr {$x - 0.15}] [expr {$yp - 0.16}] [expr {$x + 0.15}] 62.5
}

# INPUT PAIR
# Ten fingers, dummy-A-A-B-B-B-B-A-A-dummy, on diffusions T T D1 T X1 T X1 T D1 T T.
set px 48.0
proc pd {k} { return [expr {$::px - 11.9 + 2.38 * $k}] }
proc pg {k} { return [expr {$::px - 10.71 + 2.38 * $k}] }
r metal1 [expr {$px - 12.5}] 52.0 [expr {$px - 11.8}] 58.0
r metal1 [expr {$px + 11.8}] 52.0 [expr {$px + 12.5}] 58.0
hw metal3 [pd 0] [pd 10] 58.0 1.0
hw metal3 [pd 2] [pd 8] 55.0 1.0
hw metal3 [pd 4] [pd 6] 52.0 1.0
foreach k {0 1 3 5 7 9 10} { via via2 [pd $k] 58.0 0 }
foreach k {2 8} { via via2 [pd $k] 55.0 0 }
foreach k {4 6} { via via2 [pd $k] 52.0 0 }
hw metal3 [pg 1] [pg 8] 60.22 0.3
foreach k {1 2 7 8} { via via2 [pg $k] 60.22 0 }
hw metal3 [pg 3] $xrefin 49.78 0.3
foreach k {3 4 5 6} { via via2 [pg $k] 49.78 0 }
foreach k {0 9} {
    via via2 [pg $k] 60.22 0
    vw metal3 [pg $k] 58.0 60.22
}

# MIRROR ROW
# One ten-finger device: dummy, XMPT, XMPB, XMP3, XMP4, dummy on V V TAIL V IBIAS V X2 V P4 V V.
proc md {k} { return [expr {75.9 + 4.38 * $k}] }
proc mg {k} { return [expr {78.09 + 4.38 * $k}] }
r metal1 75.3 57.0 76.0 60.0
r metal1 119.6 57.0 120.3 60.0
hw metal3 [md 0] [md 10] 57.4 0.8
foreach k {0 1 3 5 7 9 10} { via via2 [md $k] 57.4 0 }
hw metal3 [mg 1] [mg 8] 61.65 0.4
foreach k {1 2 3 4 5 6 7 8} { via via2 [mg $k] 61.65 0 }
foreach k {0 9} {
    via via2 [mg $k] 56.21 0
    vw metal3 [mg $k] 56.21 57.4
}
via via2 [md 4] 60.0 0
vw metal3 [md 4] 60.0 61.65
set mtail [pin [md 2] 60.3 0 -0.4]
set mx2 [pin [md 6] 60.3 0 -0.4]
set mp4 [pin [md 8] 60.3 0 -0.4]

# METAL2 AREA
# The generator's gate pads at l = 0.5 um and its strips at w = 0.5 um are under the Metal2
# minimum area, so they are lengthened away from the gate.
foreach {x cy ext} {64.5 37.57 0.575 67.5 37.57 0.575 87.2 37.57 0.575 64.5 60.43 1.075 67.9 60.43 1.075 125.0 60.43 1.075} {
    r metal2 [expr {$x - 0.14}] [expr {$cy + $ext}] [expr {$x + 0.14}] [expr {$cy + $ext + 0.725}]
    r metal2 [expr {$x - 0.14}] [expr {$cy - $ext}] [expr {$x + 0.14}] [expr {$cy - $ext - 0.725}]
}
foreach x {83.6 105.2} {
    r metal2 [expr {$x - 1.1}] 37.12 [expr {$x - 0.59}] 37.52
    r metal2 [expr {$x + 0.59}] 37.12 [expr {$x + 1.1}] 37.52
}

# SOURCES TO RINGS
proc tie {x y} { r metal1 [expr {$x + 0.1}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}] }
tie 38.19 39.57
tie 56.83 39.57
foreach {name x w l d g s} $right {
    if {$s eq "VSS"} {
        set half [expr {$w == 0.5 ? 0.92 : 1.17}]
        set ds [expr {$l == 0.5 ? 0.44 : 0.69}]
        tie [expr {$x + $ds}] [expr {$yn + $half}]
    }
}
foreach {name x w l d g s} $pright {
    if {$s eq "VDDA"} {
        set half [expr {$w == 1 ? 1.17 : 1.67}]
        tie [expr {$x + 0.69}] [expr {$yp - $half}]
    }
}

# CHANNEL TRACKS
set t {HOLD 39.6 SELH 41.0 SELL 41.8 SN 42.6 OUT 43.4 X2 44.2 D1 44.5 X1 46.0 TAIL 47.2 P4 54.8 SP 56.4}

# input side
set p [pin 21.81 39.57 0 0.4]
drop $p [dict get $t D1]
set p [pin 30.0 42.29 0 0.4]
drop $p [dict get $t D1]
set p [pin 48.64 42.29 0 0.4]
drop $p [dict get $t D1]
set p [pin 40.45 39.57 0 0.4]
drop $p [dict get $t X1]
via via3 41.6 55.0
vw metal4 41.6 55.0 [dict get $t D1] 0.3
via via3 41.6 [dict get $t D1]
hw metal3 21.81 48.64 [dict get $t D1]
via via3 $px 52.0
vw metal4 $px 52.0 [dict get $t X1] 0.3
via via3 $px [dict get $t X1]
hw metal3 40.45 83.6 [dict get $t X1]
via via3 59.4 58.0
vw metal4 59.4 58.0 [dict get $t TAIL] 0.3
via via3 59.4 [dict get $t TAIL]
hw metal3 59.4 [md 2] [dict get $t TAIL]
drop $mtail [dict get $t TAIL]

# IN to the top edge
set ytop_edge 91.9
via via3 $px 60.22
vw metal4 $px 60.22 [expr {$ytop_edge - 0.2}] 0.4

# tap switches: HREF, REFIN and LREF on metal4 columns
foreach {x y} [list $xhref [ty 1 1] $xlref [ty 1 2]] {
    via via2 $x $y
    via via3 $x [expr {$y + 0.45}]
    vw metal3 $x $y [expr {$y + 0.45}]
}
vw metal4 $xhref [expr {[ty 1 1] + 0.45}] 60.43 0.3
vw metal4 $xrefin 37.57 60.43 0.3
via via3 $xrefin 49.78
foreach y {37.57 60.43} {
    via via2 64.06 $y 0
    via via2 64.94 $y 0
    hw metal3 $xhref 64.06 $y
    hw metal3 64.94 [expr {$y > 50 ? 67.46 : 67.06}] $y
    via via3 $xhref $y
    via via3 $xrefin $y
}
via via2 67.06 37.57 0
via via2 67.94 37.57 0
hw metal3 67.94 $xlref 37.57
via via3 $xlref 37.57
via via2 67.46 60.43 0
via via2 68.34 60.43 0
hw metal3 68.34 $xlref 60.43
via via3 $xlref 60.43

# The gates leave the switches on metal4 away from REFIN and the taps, and SELH and SELL
# run over the supply rails to their trunks.
set xselh 75.0
set xsell 75.8
foreach {x y ysel trunk} {64.5 36.85 35.6 75.0  67.5 36.85 34.8 75.8  67.9 61.65 63.5 75.0  64.5 61.65 62.7 75.8} {
    set dy [expr {$ysel < $y ? -0.45 : 0.45}]
    drop [pin $x $y 0 $dy] $ysel
    hw metal3 $x $trunk $ysel
    via via3 $trunk $ysel
}
vw metal4 $xselh 35.6 63.5 0.3
vw metal4 $xsell 34.8 62.7 0.3
via via3 $xselh 41.0
via via3 $xsell 41.8

# right side, NMOS pins up, PMOS pins down
foreach {name x w l d g s} $right {
    set half [expr {$w == 0.5 ? 0.92 : 1.17}]
    set cy [expr {$yn + $half}]
    set ds [expr {$l == 0.5 ? 0.44 : 0.69}]
    set gy [expr {$cy + $half - 0.45}]
    if {$w == 0.5} {
        set dp [pin [expr {$x - $ds}] $cy 0 0.45]
    } else {
        set dp [pin [expr {$x - $ds}] [expr {$cy - 0.15}] 0 0.35]
    }
    if {$d ne "VDDA"} {
        drop $dp [dict get $t $d]
    } else {
        vw metal4 [lindex $dp 0] [lindex $dp 1] 57.4 0.2
        via via3 [lindex $dp 0] 57.4
    }
    set gp [pin $x $gy 0 0.4]
    drop $gp [dict get $t $g]
    if {$s ne "VSS"} {
        set sp [pin [expr {$x + $ds}] [expr {$cy - 0.15}] 0 0.35]
        drop $sp [dict get $t $s]
    }
}
foreach {name x w l d g s} $pright {
    set half [expr {$w == 1 ? 1.17 : 1.67}]
    set cy [expr {$yp - $half}]
    set ds [expr {$l == 0.5 ? 0.44 : 0.69}]
    set gy [expr {$cy - $half + 0.45}]
    set dp [pin [expr {$x - $ds}] [expr {$cy + 0.15}] 0 -0.35]
    if {$d ne "VSS"} { drop $dp [dict get $t $d] }
    set gp [pin $x $gy 0 -0.4]
    drop $gp [dict get $t $g]
    if {$s ne "VDDA"} {
        set sp [pin [expr {$x + $ds}] [expr {$cy + 0.15}] 0 -0.35]
        drop $sp [dict get $t $s]
    }
}
drop $mx2 [dict get $t X2]
drop $mp4 [dict get $t P4]

# XMS3 drain down to the VSS rail
vw metal4 136.31 [expr {$yp - 1.67 - 0.2}] 36.0 0.2
stack 136.31 35.0 1 4

foreach {net x1 x2} {HOLD 80.0 143.85 SELH 75.0 141.0 SELL 75.8 140.31 SN 93.71 102.29
                     OUT 86.76 143.85 X2 82.91 125.0 P4 110.94 125.44 SP 128.31 137.69} {
    hw metal3 $x1 $x2 [dict get $t $net]
}

# BIAS CAPACITOR
# XCB sits above the mirror: IBIAS on TopMetal1, VDDA on its metal5 plate.
device XCB cap_cmim 108.0 78.3 w 26 l 26
via via3 92.5 61.65
vw metal4 92.5 61.65 [expr {$ytop_edge - 0.2}] 0.4
topvia 92.5 71.0
r metal6 91.6 69.9 96.0 72.5
r metal5 100.0 63.9 103.0 65.2
stack 101.5 62.8 1 5

# PORTS
proc edgepin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
edgepin VSS metal1 0.0 34.2 0.4 35.2
edgepin VDDA metal1 0.0 62.5 0.4 63.5
edgepin LADP metal2 0.0 [expr {[ty 1 1] - 0.3}] 0.4 [expr {[ty 1 1] + 0.3}]
edgepin LADN metal2 143.6 [expr {[ty 1 2] - 0.3}] 144.0 [expr {[ty 1 2] + 0.3}]
edgepin VREF metal2 [expr {$xvref - 0.3}] 0.0 [expr {$xvref + 0.3}] 0.4
edgepin IN metal4 [expr {$px - 0.2}] [expr {$ytop_edge - 0.4}] [expr {$px + 0.2}] $ytop_edge
edgepin IBIAS metal4 92.3 [expr {$ytop_edge - 0.4}] 92.7 $ytop_edge
edgepin OUT metal3 143.6 [expr {[dict get $t OUT] - 0.15}] 144.0 [expr {[dict get $t OUT] + 0.15}]
edgepin HOLD metal3 143.6 [expr {[dict get $t HOLD] - 0.15}] 144.0 [expr {[dict get $t HOLD] + 0.15}]

# VIAS
foreach v $vias {
    lassign $v type x y
    if {$type eq "via5big"} {
        r via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    } else {
        r $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

select top cell
save comparator
gds write comparator.gds
quit -noprompt
