# ============================================================================
# rate_filter.tcl  Rate filter core, drawn row by row for its nets
# ============================================================================
#
# Batch Magic script (make layout). Writes the GDS named by $env(OUT).
# Devices come from sg13g2::sg13_lv_*mos and sg13g2::cap_cmim, one finger a
# unit. Layers:
#   Metal1     taps; source and poly-stripe ties to their tap; gate drops
#   Metal2     drain and source strips; joints of neighbouring strips; jogs
#   Metal3     vertical stubs and verticals
#   Metal4     horizontal tracks in the zones between rows
#   Metal5 up  capacitor plates and their landings only, none under them
#
# Rows from the bottom: four turn rows (T0-T3), the stack row (S), four pair
# rows (P0-P3), the two divisions facing each other (D1, D2), the tail (B).
# The capacitors stand over the turn, stack and division rows at the right.

units microns

proc snap {v} {return [expr {round($v / 0.005) * 0.005}]}
proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]; set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]; set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc vbox {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
# Stacked vias from Metal a to b; a Magic via area holds the cut and its
# enclosure, and 0.4 um pads clear every metal's minimum area
proc vias {x y a b} {
    for {set m $a} {$m <= $b} {incr m} {vbox metal$m $x $y 0.4 0.4}
    for {set m $a} {$m < $b} {incr m} {vbox via$m $x $y 0.2 0.2}
}
proc vert {x y1 y2} {rect metal3 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.145}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.145}]}
proc track {y x1 x2} {rect metal4 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]}
proc land {x y} {vbox via3 $x $y 0.2 0.2}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

set cells [dict create]
proc gen {type w l} {
    global cells
    set key "$type $w $l"
    if {![dict exists $cells $key]} {
        # Shorten the gate contacts of a long gate to 2 um: at full length
        # they add 1.6 pF to g3 along the turn's 700 um gates, and on a
        # narrow finger they come within 0.12 um of its contact Metal1 (M1.b)
        set pcov [expr {$l > 2.5 ? [format %.4f [expr {200.0 / $l}]] : ($w < 0.3 && $l >= 1.0 ? 50 : 100)}]
        if {$type eq "cap"} {
            set c [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        } else {
            set c [magic::gencell_makecell sg13g2::sg13_lv_${type}mos w $w l $l nf 1 m 1 \
                       conn_gates 0 viagate 0 doports 0 guard 0 polycov $pcov]
        }
        load $c
        select top cell
        dict set cells $key [list $c {*}[box values]]
        load rate_filter
        units microns
    }
    return [dict get $cells $key]
}

cellname create rate_filter
load rate_filter

# unit NAME TYPE W L X YC PADY: a single-finger unit, its box's left edge at
# X, centred on YC, its gate dropped to a via pad (Metal1 to 3) at PADY
# below or above. U(NAME) holds strips, pad, centre and box.
proc unit {name type w l x yc pady} {
    global U
    lassign [gen $type $w $l] c x0 y0 x1 y1
    set xl [snap $x]
    set yl [snap [expr {$yc + $y0}]]
    box values ${xl}um ${yl}um ${xl}um ${yl}um
    getcell $c
    set xc [expr {$xl - $x0}]
    set hs [expr {$x1 - ($type eq "p" ? 0.31 : 0.0) - 0.15}]
    set xsl [snap [expr {$xc - $hs}]]
    set xsr [snap [expr {$xc + $hs}]]
    foreach xs [list $xsl $xsr] side {-1 1} {
        vbox metal2 $xs $yc 0.2 0.8
        # a narrow finger's contact Metal1 is under its minimum area
        if {$w < 0.45} {
            rect metal1 [expr {$xs - 0.15 * $side}] [expr {$yc - 0.105}] [expr {$xs + 0.3 * $side}] [expr {$yc + 0.105}]
        }
    }
    # a long gate's pad sits 0.5 um left of its centre above, right below,
    # so that two rows facing one zone never share a stub's x; the unused
    # contact takes a Metal1 stub for its minimum area
    set below [expr {$pady < $yc}]
    set xg [snap [expr {$xc + ($l > 2.5 ? ($below ? 0.5 : -0.5) : 0.0)}]]
    set ylo [expr {$yc + $y0 + 0.15}]
    set yhi [expr {$yc + $y1 - 0.15}]
    if {$below} {
        rect metal1 [expr {$xg - 0.1}] $pady [expr {$xg + 0.1}] $ylo
        rect metal1 [expr {$xc - 0.1}] $yhi [expr {$xc + 0.1}] [expr {$yhi + 0.6}]
    } else {
        rect metal1 [expr {$xg - 0.1}] $yhi [expr {$xg + 0.1}] $pady
        rect metal1 [expr {$xc - 0.1}] [expr {$ylo - 0.6}] [expr {$xc + 0.1}] $ylo
    }
    vias $xg $pady 1 3
    set U($name) [list $xsl $xsr $xg $pady $yc [expr {$xc + $x0}] [expr {$xc + $x1}]]
}
proc sx {name side} {global U; return [lindex $U($name) [expr {$side eq "l" ? 0 : 1}]]}
proc ycen {name} {global U; return [lindex $U($name) 4]}
proc xpad {name} {global U; return [lindex $U($name) 2]}

# Strip, or gate pad, to a track at y
proc up {name side y} {
    set x [sx $name $side]
    vbox via2 $x [ycen $name] 0.2 0.2
    vert $x [ycen $name] $y
    land $x $y
}
proc gate {name y} {
    global U
    vert [xpad $name] [lindex $U($name) 3] $y
    land [xpad $name] $y
}

# Metal2 joint of two neighbouring strips
proc bar {a sa b sb} {
    rect metal2 [sx $a $sa] [expr {[ycen $a] - 0.15}] [sx $b $sb] [expr {[ycen $a] + 0.15}]
}

# Metal2 jog from a strip by dx to a Via2; returns its x
proc jog {name side dx} {
    set x [sx $name $side]
    set y [ycen $name]
    set xe [snap [expr {$x + $dx}]]
    rect metal2 $x [expr {$y - 0.1}] $xe [expr {$y + 0.1}]
    vbox metal2 $xe $y 0.4 0.4
    vbox via2 $xe $y 0.2 0.2
    return $xe
}

# Source ties to the tap: Metal1 from a long-gate unit's strip; Metal2 and
# Via1 from a stack's end, whose neighbours' gate pads stand too close for
# Metal1
proc tie {name side ytap} {
    rect metal1 [expr {[sx $name $side] - 0.1}] $ytap [expr {[sx $name $side] + 0.1}] [ycen $name]
}
proc mtie {x yc ytap} {
    rect metal2 [expr {$x - 0.1}] $ytap [expr {$x + 0.1}] $yc
    vbox metal2 $x $ytap 0.4 0.4
    vbox via1 $x $ytap 0.2 0.2
}

# Tap strip from x1 to x2, its Metal1 from m1 to x2
proc tap {type x1 x2 m1 y} {
    rect [expr {$type eq "p" ? "nsd" : "psd"}] $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    rect [expr {$type eq "p" ? "nsc" : "psc"}] [expr {$x1 + 0.07}] [expr {$y - 0.15}] [expr {$x2 - 0.07}] [expr {$y + 0.15}]
    rect metal1 $m1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Gate-poly stripes over field at both ends of a matched row (units a to
# b), where a neighbour's gate would stand, so the end units keep the poly
# spacing of two units in a row. Each is tied by a poly contact and Metal1
# to the row's tap at ytap: a floating stripe extracts as a floating net,
# and ngspice's gmin stepping fails on it.
set dev_gap 0.6
proc ends {type a b yb yt ytap} {
    global U dev_gap
    set edge [expr {$dev_gap + 0.34 + ($type eq "p" ? 0.31 : 0.0)}]
    set xl [expr {[lindex $U($a) 5] - $edge}]
    set xr [expr {[lindex $U($b) 6] + $edge}]
    foreach x1 [list [expr {$xl - 1.0}] $xr] {
        rect poly $x1 $yb [expr {$x1 + 1.0}] $yt
        set yp [expr {$ytap < $yb ? $yb + 0.15 : $yt - 0.15}]
        vbox pc [expr {$x1 + 0.5}] $yp 0.16 0.16
        rect metal1 [expr {$x1 + 0.37}] [expr {min($yp - 0.13, $ytap)}] [expr {$x1 + 0.63}] [expr {max($yp + 0.13, $ytap)}]
    }
}

# Zone above a row top: track k at ztrk(top, k); next tap at ztap(top, n)
proc ztrk {top k} {return [snap [expr {$top + 0.8 + 0.6 * $k}]]}
proc ztap {top n} {return [snap [expr {$top + 1.3 + 0.6 * $n}]]}

set pitch_stack 1.41          ;# 0.81 um stack unit and dev_gap
set xvss -3.5                 ;# left supply lines (Metal1)
set xvcp 512.0                ;# channel verticals between pair and caps
set xnt  512.6

# ----------------------------------------------------------------------------
# Turn: MN3D, MN3O as two 3u/700u units each, D O O D over T0-T3
# ----------------------------------------------------------------------------
# Drains at the right end: t2 joins T0 and T3 on its strip, y3 joins T1
# and T2 on a jog beside it. Sources sn join on the left strips, gates g3
# on one vertical at the centre.

set turn {MN3Da MN3Oa MN3Ob MN3Db}
set ytap 0.5
foreach n $turn {
    set yc [expr {$ytap + 1.5 + 1.87}]
    unit $n n 3 700 0 $yc [expr {$ytap + 0.8}]
    tap n -2.2 702.9 $xvss $ytap
    ends n $n $n [expr {$ytap + 0.35}] [expr {$yc + 1.87}] $ytap
    set top [expr {$yc + 1.87}]
    set ytap [ztap $top 0]
}
# right verticals: t2 on the turn's drain strips, then y3, vc, vdd
set xt2  [sx MN3Da r]
set xy3  [expr {$xt2 + 0.6}]
set xvc  [expr {$xt2 + 1.2}]
set xvdd [expr {$xt2 + 1.8}]
# Zone T3-S: sn, g3, y3 low; nt and t2 high
set yz1 [ztrk $top 0]
set yz2 [ztrk $top 1]
foreach n $turn {vbox via2 [sx $n l] [ycen $n] 0.2 0.2}
foreach n {MN3Da MN3Db} {vbox via2 $xt2 [ycen $n] 0.2 0.2}
foreach n {MN3Oa MN3Ob} {jog $n r 0.6}
set xg3 [xpad MN3Da]
foreach x [list [sx MN3Da l] $xg3 $xy3] y0 [list [ycen MN3Da] [lindex $U(MN3Da) 3] [ycen MN3Oa]] {
    vert $x $y0 $yz1
    land $x $yz1
}

# ----------------------------------------------------------------------------
# Stack row S
# ----------------------------------------------------------------------------
# Left: MSS (drawn from vss), MSF, MTL, MNT (drawn from vss); between the
# nt and g3 verticals, MFO, its gate pad under vc's capacitor landing at
# x 529.5; right: MSO, MS3 (from vss), MF3, MN3C. Stacks run one stage a
# unit with Metal2 joints; their strips go up and their gates down, since a
# 0.13 um gate's pad stands within 0.26 um of its strips.

set ytapS [ztap $top 2]
set ycS [expr {$ytapS + 1.5 + 3.37}]
set ypS [expr {$ytapS + 0.8}]
set ypSa [expr {$ycS + 3.37 + 0.7}]
tap n 0 699.6 $xvss $ytapS

proc stack {name w x0 dir} {
    global ycS ypS pitch_stack
    set units {}
    for {set k 0} {$k < 10} {incr k} {
        set i [expr {$dir > 0 ? $k : 9 - $k}]
        unit $name$i n $w 0.13 [expr {$x0 + $k * $pitch_stack}] $ycS $ypS
        lappend units $name$i
    }
    for {set k 1} {$k < 10} {incr k} {bar [lindex $units [expr {$k - 1}]] r [lindex $units $k] l}
    return $units
}
# dir 1: stage 0 (the drain end) at the left; -1: stage 9 (vss) at the left
set MSS [stack MSS 1.5 0 -1]
unit MSF n 0.3 420 14.1 $ycS $ypSa
set MTL [stack MTL 1.8 435.38 1]
set MNT [stack MNT 1.5 449.48 -1]
unit MFO n 0.5 10 524.66 $ycS $ypSa
set MSO [stack MSO 3 634.34 1]
set MS3 [stack MS3 6 648.44 -1]
set MF3 [stack MF3 3 662.54 -1]
unit MN3C n 0.15 20 676.64 $ycS $ypS

bar MSS0 r MSF l
bar MTL9 r MNT9 l
bar MSO9 r MS39 l
bar MS30 r MF39 l
set x [expr {[sx MSS9 l] - 0.5}]
rect metal2 [expr {$x - 0.1}] [expr {$ycS - 0.1}] [sx MSS9 l] [expr {$ycS + 0.1}]
mtie $x $ycS $ytapS
mtie [expr {([sx MTL9 r] + [sx MNT9 l]) / 2.0}] $ycS $ytapS
mtie [expr {([sx MSO9 r] + [sx MS39 l]) / 2.0}] $ycS $ytapS

# Zone T3-S
track $yz1 [sx MN3Da l] [sx MSF l]                        ;# sn
up MSF l $yz1
track $yz1 $xg3 560.0                                     ;# g3
track $yz1 [sx MN3C l] $xy3                               ;# y3
up MN3C l $yz1
track $yz2 [xpad MSS9] [xpad MS30]                        ;# nt
foreach n [concat $MSS $MTL $MNT $MSO $MS3] {gate $n $yz2}
land $xnt $yz2
track $yz2 [xpad MF39] $xt2                               ;# t2
foreach n [concat $MF3 MN3C] {gate $n $yz2}
land $xt2 $yz2

# Zone S-P0: slot a vpulse, vcp, g3, vc; b cs, nt, vdd; c vrate. MFO's
# gate and MF30's drain mfd cross it on their own verticals, to the vc
# track over D1 and to the tail zone.
set topS [expr {$ypSa + 0.2}]
set yA [ztrk $topS 0]
set yB [ztrk $topS 1]
set yC [ztrk $topS 2]
gate MSF $yA
up MSF r $yA
track $yA [xpad MSF] 253.0                        ;# vpulse
track $yA [sx MSF r] $xvcp                                ;# vcp
track $yA 560.0 [sx MS30 r]                               ;# g3
vert 560.0 $yz1 $yA
foreach y [list $yz1 $yA] {land 560.0 $y}
up MS30 r $yA
track $yA [sx MN3C r] $xvc                                ;# vc
up MN3C r $yA
land $xvc $yA
up MTL0 l $yB
up MNT0 r $yB
track $yB [sx MNT0 r] $xnt                                ;# nt
land $xnt $yB
up MFO r $yB
track $yB [sx MFO r] $xvdd                                ;# vdd
land $xvdd $yB
up MSO0 l $yC
up MFO l $yC
track $yC 253.6 [sx MSO0 l]                               ;# vrate

# ----------------------------------------------------------------------------
# Pair rows P0-P3: M1, M2 (5u/420u units) and MB1, MB2 (2u/84u units)
# ----------------------------------------------------------------------------
# P0: MB1a M1a   P1: MB2a M2a   P2: M2b MB2b   P3: M1b MB1b
# The array is symmetric under a half turn about its centre, net for net.
# M1's drains stand at P0's right and P3's left end, M2's at P1's right and
# P2's left end. P0 and P1 drop their gates into the zone between them,
# P2 and P3 into theirs; every zone between pair rows is two tracks high,
# so the rows stand at one pitch and every pair centroid is the array's.

foreach k {0 1 2 3} {
    set ytP($k) [expr {[ztap $topS 3] + $k * (1.5 + 5.74 + 0.9 + 1.3 + 2 * 0.6)}]
    set ycP($k) [expr {$ytP($k) + 1.5 + 2.87}]
    set upP($k) [expr {$ycP($k) + 3.57}]
    set dnP($k) [expr {$ytP($k) + 0.8}]
}
unit MB1a n 2 84  0      $ycP(0) $upP(0)
unit M1a  n 5 420 85.28  $ycP(0) $upP(0)
unit MB2a n 2 84  0      $ycP(1) $dnP(1)
unit M2a  n 5 420 85.28  $ycP(1) $dnP(1)
unit M2b  n 5 420 0      $ycP(2) $upP(2)
unit MB2b n 2 84  421.28 $ycP(2) $upP(2)
unit M1b  n 5 420 0      $ycP(3) $dnP(3)
unit MB1b n 2 84  421.28 $ycP(3) $dnP(3)
foreach k {0 1 2 3} a {MB1a MB2a M2b M1b} b {M1a M2a MB2b MB1b} {
    tap n -2.2 508.2 $xvss $ytP($k)
    ends n $a $b [expr {$ytP($k) + 0.35}] [expr {$ycP($k) + 2.87}] $ytP($k)
}
set yvp1 [ztrk [expr {$upP(0) + 0.2}] 0]
set yvr1 [ztrk [expr {$upP(0) + 0.2}] 1]
set yxb  [ztrk [expr {$upP(1) + 0.2}] 0]
set yvd2 [ztrk [expr {$upP(1) + 0.2}] 1]
set yvr3 [ztrk [expr {$upP(2) + 0.2}] 0]
set yvp3 [ztrk [expr {$upP(2) + 0.2}] 1]
set topP [expr {$upP(3) + 0.2}]

# Gates: vpulse and vrate meet on verticals at 253.0 and 253.6
gate MB1a $yvp1
gate M1a  $yvp1
track $yvp1 [xpad MB1a] [xpad M1a]                             ;# vpulse
gate MB2a $yvr1
gate M2a  $yvr1
track $yvr1 [xpad MB2a] [xpad M2a]                             ;# vrate
gate M2b  $yvr3
gate MB2b $yvr3
track $yvr3 [xpad M2b] [xpad MB2b]                             ;# vrate
gate M1b  $yvp3
gate MB1b $yvp3
track $yvp3 [xpad M1b] [xpad MB1b]                             ;# vpulse
vert 253.0 $yA $yvp3
foreach y [list $yA $yvp1 $yvp3] {land 253.0 $y}
vert 253.6 $yC $yvr3
foreach y [list $yC $yvr1 $yvr3] {land 253.6 $y}

# Sources cs: joints in P0 and P3, verticals down to the cs track
bar MB1a r M1a l
bar M1b r MB1b l
up M2a l $yB
vbox via2 [sx M1a l] $ycP(0) 0.2 0.2
track $yB [sx M1a l] [sx MTL0 l]                               ;# cs
up M1b r $yB
vbox via2 [sx M2b r] $ycP(2) 0.2 0.2

# xb and MB2's vdd drains in the middle zone
up MB1a l $yxb
vbox via2 [sx MB2a l] $ycP(1) 0.2 0.2
up MB1b r $yxb
vbox via2 [sx MB2b r] $ycP(2) 0.2 0.2
track $yxb [sx MB1a l] [sx MB1b r]                             ;# xb
up MB2a r $yvd2
up MB2b l $yvd2
track $yvd2 [sx MB2a r] $xvdd                                  ;# vdd
land $xvdd $yvd2

# Drains d1, d2: a vertical at each end of the array, jogged out of the
# strips in the same order at both ends, joined above P3
set yTop1 [ztrk $topP 0]
set yTop2 [ztrk $topP 1]
set xr1 [jog M1a r 1.2]
set xr2 [jog M2a r 0.6]
set xl2 [jog M2b l -0.6]
set xl1 [jog M1b l -1.2]
foreach x [list $xr1 $xr2 $xl1 $xl2] n {M1a M2a M1b M2b} y [list $yTop1 $yTop2 $yTop1 $yTop2] {
    vert $x [ycen $n] $y
    land $x $y
}
track $yTop1 $xl1 $xr1                                         ;# d1
track $yTop2 $xl2 $xr2                                         ;# d2

# ----------------------------------------------------------------------------
# Divisions D1, D2: diode in two 10u/70u units around its 4u/280u output
# ----------------------------------------------------------------------------
# D1 drops its gates up and D2 down into one zone between them, so d1 and
# d2 see the same tracks in mirror order: d1 x1 vc vcp t2 x2 d2. The
# cascodes stand right of the divisions, left of the vcp vertical.

set ytapD1 [ztap $topP 2]
set ycD1 [expr {$ytapD1 + 1.5 + 5.37}]
set topD1 [expr {$ycD1 + 5.37}]
set ym [list]
for {set k 0} {$k < 7} {incr k} {lappend ym [ztrk [expr {$topD1 + 0.9}] $k]}
lassign $ym yd1 yx1 yvc yvcp yt2 yx2 yd2
set ycD2 [expr {$topD1 + 0.9 + 1.3 + 6 * 0.6 + 0.9 + 0.3 + 5.37}]
set ytapD2 [expr {$ycD2 + 5.37 + 1.5}]
foreach k {1 2} yc [list $ycD1 $ycD2] yt [list $ytapD1 $ytapD2] \
        yp [list [expr {$ycD1 + 6.07}] [expr {$ycD2 - 6.07}]] {
    unit MP${k}Da p 10 70  0      $yc $yp
    unit MP${k}O  p 4  280 71.9   $yc $yp
    unit MP${k}Db p 10 70  353.8  $yc $yp
    unit MP${k}C  p 0.15 4 430.0  $yc $yp
    tap p -2.6 699.6 $xvss $yt
    ends p MP${k}Da MP${k}Db [expr {min($yc - 5.37, $yt + 0.35)}] [expr {max($yc + 5.37, $yt - 0.35)}] $yt
    bar MP${k}Da r MP${k}O l
    tie MP${k}Da r $yt
    tie MP${k}Db l $yt
    tie MP${k}O l $yt
}
rect metal1 $xvss [expr {$ytapD1 - 0.2}] [expr {$xvdd + 0.2}] [expr {$ytapD1 + 0.2}]
vias $xvdd $ytapD1 1 3
vert $xvdd $yB $ytapD1

foreach k {1 2} yd [list $yd1 $yd2] yx [list $yx1 $yx2] xv [list $xl1 $xl2] {
    foreach n [list MP${k}Da MP${k}O MP${k}Db] {gate $n $yd}
    up MP${k}Da l $yd
    up MP${k}Db r $yd
    track $yd $xv [sx MP${k}Db r]                               ;# d1, d2
    vert $xv [expr {$k == 1 ? $yTop1 : $yTop2}] $yd
    land $xv $yd
    up MP${k}O r $yx
    up MP${k}C l $yx
    track $yx [sx MP${k}O r] [sx MP${k}C l]                     ;# x1, x2
    gate MP${k}C $yvcp
}
up MP1C r $yvc
track $yvc [sx MP1C r] $xvc                                    ;# vc
vert $xvc $yA $yvc
land $xvc $yvc
gate MFO $yvc
up MP2C r $yt2
track $yt2 [sx MP2C r] $xt2                                    ;# t2
vert $xt2 [ycen MN3Da] $yt2
land $xt2 $yt2
track $yvcp $xvcp [lindex $U(MP1C) 2]                          ;# vcp
land $xvcp $yvcp

# ----------------------------------------------------------------------------
# Tail row B: MPB and MPT 1u/20u units alternating, B T B ... B; MPCB, MPF
# ----------------------------------------------------------------------------
# It shares D2's tap; gates and strips go up into the top zone. MPF stands
# right of the vcp and nt verticals.

set ycB [expr {$ytapD2 + 1.5 + 0.87}]
set ypB [expr {$ycB + 1.57}]
for {set k 0} {$k < 19} {incr k} {
    set n [expr {$k % 2 ? "MPT[expr {$k / 2}]" : "MPB[expr {$k / 2}]"}]
    unit $n p 1 20 [expr {$k * 21.9}] $ycB $ypB
    lappend tail $n
}
ends p MPB0 MPB9 [expr {$ytapD2 + 0.35}] [expr {$ycB + 0.87}] $ytapD2
unit MPCB p 0.15 60 419.4 $ycB $ypB
tie MPCB r $ytapD2
unit MPF p 0.15 30 515.0 $ycB $ypB
tie MPF r $ytapD2
set yib [ztrk [expr {$ycB + 2.47}] 0]
set ynt [ztrk [expr {$ycB + 2.47}] 1]
foreach n $tail {gate $n $yib}
for {set i 0} {$i < 9} {incr i} {
    up MPB$i l $yib
    up MPT$i r $ynt
    bar MPB$i r MPT$i l
    tie MPB$i r $ytapD2
}
up MPB9 l $yib
tie MPB9 r $ytapD2
track $yib [sx MPB0 l] [lindex $U(MPB9) 2]                     ;# ib
track $ynt [sx MPT0 r] $xnt                                    ;# nt
vert $xnt $yz2 $ynt
land $xnt $ynt
gate MPCB $yib
up MPCB l $yib
track $yib [sx MPCB l] $xvcp                                   ;# vcp
vert $xvcp $yA $yib
foreach y [list $yA $yib] {land $xvcp $y}
gate MPF $yib
up MPF l $yib
up MF30 r $yib
track $yib [sx MPF l] [sx MF30 r]                              ;# mfd

# NWell over D1, D2 and the tail with their taps
rect nwell -2.9 [expr {$ytapD1 - 0.6}] 700.2 [expr {$ypB + 0.5}]

# Supply lines: Metal1 on the left joins the taps
rect metal1 [expr {$xvss - 0.2}] 0.3 [expr {$xvss + 0.2}] [expr {$ytP(3) + 0.2}]
rect metal1 [expr {$xvss - 0.2}] [expr {$ytapD1 - 0.2}] [expr {$xvss + 0.2}] [expr {$ytapD2 + 0.2}]

# ----------------------------------------------------------------------------
# Capacitors: four 61.5 um units on vc (2 by 2), one 36.5 um on t2
# ----------------------------------------------------------------------------
# vc's array stands at x 531.1 to 659.5, CC3 right of it. Bottom plates
# (Metal5) join across the gaps and reach vss by a via stack on T0's tap
# beside CC3. Top plates join on TopMetal1 down each column; vc lands left
# of its array on the vc track, t2 above CC3 on its vertical.

set cvc [lindex [gen cap 61.5 61.5] 0]
set ct2 [lindex [gen cap 36.5 36.5] 0]
load rate_filter
units microns
foreach {x y c} {531.1 0 cvc 596.8 0 cvc 531.1 65.7 cvc 596.8 65.7 cvc 663.0 2.0 ct2} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell [set $c]
}
rect metal5 593.8 0 596.8 128.4
rect metal5 531.1 62.7 659.5 65.7
rect metal5 659.5 0 663.0 39.7
vias 661.25 0.5 1 5
foreach xm {562.45 628.15} {rect metal6 [expr {$xm - 2.5}] 1.0 [expr {$xm + 2.5}] 127.4}
rect metal6 528.9 [expr {$yvc - 2.5}] 658.5 [expr {$yvc + 2.5}]
proc topland {x y a} {
    vias $x $y $a 5
    vbox metal5 $x $y 1.2 1.2
    vbox via5 $x $y 0.8 0.8
    vbox metal6 $x $y 1.8 1.8
}
topland 529.5 $yvc 4
topland $xt2 $ycP(0) 3
rect metal6 [expr {$xt2 - 1.5}] 20.85 [expr {$xt2 + 0.6}] [expr {$ycP(0) + 0.6}]

# ----------------------------------------------------------------------------
# Labels: ports, and the inner nets of every matched group
# ----------------------------------------------------------------------------

proc tag {net layer x y {port 0}} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
    if {$port} {port make}
}
foreach {net x y} [list vss $xvss 10.0 vdd $xvss $ycD1] {tag $net metal1 $x $y 1}
foreach {net x y} [list vpulse 240.0 $yA vrate 300.0 $yC ib 100.0 $yib] {tag $net metal4 $x $y 1}
foreach {net x y} [list d1 200.0 $yTop1 d2 200.0 $yTop2 xb 200.0 $yxb cs 200.0 $yB \
        y3 690.0 $yz1 g3 400.0 $yz1 x1 400.0 $yx1 x2 400.0 $yx2 nt 480.0 $yB vc 600.0 $yvc] {
    tag $net metal4 $x $y
}
tag t2 metal3 $xt2 20.0

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "rate_filter: [box values] um"
gds write $env(OUT)
quit -noprompt
