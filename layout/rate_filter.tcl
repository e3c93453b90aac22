# ============================================================================
# rate_filter.tcl  Rate filter core drawn with the kit's generators
# ============================================================================
#
# Batch Magic script (make layout). Writes the GDS named by $env(OUT).
# Devices come from sg13g2::sg13_lv_*mos and sg13g2::cap_cmim; the script
# places them in rows and wires them on fixed layers:
#   Metal1/2  inside the generated devices; gate and tap stubs; stack joints
#   Metal3    vertical stubs: drain and source up, gate down
#   Metal4    horizontal tracks, one a net in each zone between rows
#   Metal5    vertical risers that join a net's tracks; capacitor bottom
#   TopMetal1 capacitor top plates and their straps to their net's riser

# ----------------------------------------------------------------------------
# Sizes: instance type finger-w l nf drain gate source (um)
# ----------------------------------------------------------------------------
# Each schematic device is split into units of one finger or a few; units
# of one device are in parallel, and LVS merges them. D, G and S = vdd on a
# PMOS (vss on an NMOS) make a dummy.

# Capacitor groups: top-plate net, side (um), count, columns; bottom plates
# go to vss. The first group stands next to the risers.
set caps {
    {t2 36.5 1 1}
    {vc 61.5 4 2}
}

set devs [dict create]
proc dev {name type w l nf d g s} {
    global devs
    dict set devs $name [list $type $w $l $nf $d $g $s]
}

# Series stack of ten short NMOS, drawn left to right from the drain; the
# joints between neighbours are Metal2 bars, not tracks
set joints [list]
proc stack {name w d g s} {
    global joints
    set units [list]
    for {set k 0} {$k < 10} {incr k} {
        set top [expr {$k == 0 ? $d : "[string tolower $name]_$k"}]
        set bot [expr {$k == 9 ? $s : "[string tolower $name]_[expr {$k + 1}]"}]
        dev $name$k n $w 0.13 1 $top $g $bot
        if {$k > 0} {lappend joints $top}
        lappend units $name$k
    }
    return $units
}

# Tail: ib diode MPB (10 units of 1u/20u) and MPT (9 units), interleaved;
# the NMOS mirror and the sinks off nt as stacks
for {set i 0} {$i < 10} {incr i} {dev MPB$i p 1 20 1 ib ib vdd}
for {set i 0} {$i < 9}  {incr i} {dev MPT$i p 1 20 1 nt ib vdd}
set sinks [concat \
    [stack MNT 1.5 nt    nt vss] \
    [stack MTL 1.8 cs    nt vss] \
    [stack MS3 6   g3    nt vss] \
    [stack MSS 1.5 sn    nt vss] \
    [stack MSO 1.5 vrate nt vss]]

# Input pair (two 5u/420u units each) and bump devices (two 2u/84u each)
dev M1a  n 5 420 1 d1  vpulse cs
dev M2a  n 5 420 1 d2  vrate  cs
dev M1b  n 5 420 1 d1  vpulse cs
dev M2b  n 5 420 1 d2  vrate  cs
dev MB1a n 2 84  1 xb  vpulse cs
dev MB2a n 2 84  1 vdd vrate  xb
dev MB1b n 2 84  1 xb  vpulse cs
dev MB2b n 2 84  1 vdd vrate  xb

# Divisions: diode in two 10u/70u units around its 4u/280u output unit,
# narrow cascodes on the MPCB diode's gate
foreach k {1 2} {
    set dn d$k
    set xn x$k
    set cn [expr {$k == 1 ? "vc" : "t2"}]
    dev MP${k}Da p 10 70  1 $dn $dn vdd
    dev MP${k}O  p 4  280 1 $xn $dn vdd
    dev MP${k}Db p 10 70  1 $dn $dn vdd
    dev MP${k}C  p 0.15 1 1 $cn vcp $xn
}
dev MPCB p 0.15 30 1 vcp vcp vdd

# Turn: two 3u/700u units each, its cascode, buffer stack and source follower
dev MN3Da n 3 700 1 t2 g3 sn
dev MN3Oa n 3 700 1 y3 g3 sn
dev MN3Ob n 3 700 1 y3 g3 sn
dev MN3Db n 3 700 1 t2 g3 sn
dev MN3C  n 0.15 20 1 vc t2 y3
set buffer [stack MF3 1.5 vdd t2 g3]
dev MSF   n 1 420 1 vcp vpulse sn

# Output follower
dev MFO n 0.15 1 1 vdd vc vrate

# Dummies at the ends of matched rows
foreach k {0 1 2 3} {dev DPM$k p 1 20 1 vdd vdd vdd}
foreach k {0 1 2 3} {dev DPD$k p 10 2 1 vdd vdd vdd}
foreach k {0 1 2 3 4 5 6 7} {dev DN3$k n 3 2 1 vss vss vss}
foreach k {0 1 2 3 4 5 6 7} {dev DNP$k n 5 2 1 vss vss vss}

# ----------------------------------------------------------------------------
# Floorplan: rows from the bottom, units left to right
# ----------------------------------------------------------------------------
# A row is {type units ?bulk?}: its tap strip (and a PMOS row's NWell) goes
# to vss or vdd unless a bulk net is named. The turn's units stand in
# ABBA order over four rows; the pair's units likewise, with the bump units
# at opposite ends, so both pairs share one centroid.

set rows [list \
    {n {DN30 MN3Da DN31}} \
    {n {DN32 MN3Oa DN33}} \
    {n {DN34 MN3Ob DN35}} \
    {n {DN36 MN3Db DN37}} \
    {n {DNP0 MB1a M1a DNP1}} \
    {n {DNP2 MB2a M2a DNP3}} \
    {n {DNP4 M2b MB2b DNP5}} \
    {n {DNP6 M1b MB1b DNP7}} \
    [list n [concat MSF $sinks MN3C $buffer MFO]] \
    {p {DPD0 MP1Da MP1O MP1Db DPD1 MP1C}} \
    {p {DPD2 MP2Da MP2O MP2Db DPD3 MP2C}} \
    {p {DPM0 MPB0 MPT0 MPB1 MPT1 MPB2 MPT2 MPB3 MPT3 MPB4 MPT4 MPB5 MPT5 MPB6 MPT6 MPB7 MPT7 MPB8 MPT8 MPB9 DPM1 MPCB}} \
]

set ports {vdd vss vpulse ib vrate}

# Inner nets that benches probe get a label too (not a port)
set probes {vc}

# ----------------------------------------------------------------------------
# Drawing rules of this script (um)
# ----------------------------------------------------------------------------

set dev_gap   0.6     ;# between unit boxes in a row
set trk_w     0.3     ;# Metal4 track
set trk_pitch 0.6
set stub_w    0.2     ;# Metal3 stub
set via_w     0.2     ;# Magic via areas hold the cut and its 5 nm enclosure
set pad_w     0.4     ;# stacked-via pads, above the metal minimum area
set zone_gap  0.5     ;# zone edge to device or tap
set gate_drop 0.7     ;# gate strip to gate pad
set tap_h     0.3     ;# tap contact height
set strip_m2_h 0.8    ;# drain/source Metal2, above the 0.144 um2 minimum
set riser_w   0.3
set riser_pitch 1.0
set riser_gap 3.0     ;# device area to first riser
set cap_gap   3.0
set strap_w   5.0     ;# capacitor plate straps, under the 30 um slot width

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc snap {v} {return [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc vbox {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Stacked vias from layer a to layer b (1 = Metal1 .. 5 = Metal5) at x y
proc via_stack {x y a b} {
    global pad_w via_w
    for {set m $a} {$m <= $b} {incr m} {vbox metal$m $x $y $pad_w $pad_w}
    for {set m $a} {$m < $b} {incr m} {vbox via$m $x $y $via_w $via_w}
}

# Generated cell for one unit, cached by its parameters
set cells [dict create]
proc unit_cell {type w l nf} {
    global cells
    set key "$type $w $l $nf"
    if {![dict exists $cells $key]} {
        set gen [expr {$type eq "p" ? "sg13g2::sg13_lv_pmos" : "sg13g2::sg13_lv_nmos"}]
        # Shorten the gate contacts of a long gate to 2 um: at full length
        # they add 1.6 pF to g3 along the turn's 700 um gates, and on a
        # narrow finger they come within 0.12 um of its contact Metal1 (M1.b)
        if {$l > 2.5} {
            set pcov [format %.4f [expr {200.0 / $l}]]
        } elseif {$w < 0.3 && $l >= 1.0} {
            set pcov 50
        } else {
            set pcov 100
        }
        set c [magic::gencell_makecell $gen w $w l $l nf $nf m 1 \
                   conn_gates [expr {$nf > 1}] viagate 0 doports 0 guard 0 polycov $pcov]
        dict set cells $key $c
    }
    return [dict get $cells $key]
}

proc cell_box {c} {
    load $c
    select top cell
    return [box values]
}

# ----------------------------------------------------------------------------
# Cells and their geometry
# ----------------------------------------------------------------------------
# A generated cell has the diffusion's centre at its origin and its box
# from x0 y0 to x1 y1 (symmetric while both gate contacts are drawn).
# Strip pitch: NMOS box = nf pitches + 0.30 of end contact; a PMOS box adds
# 0.31 of NWell each side. The bottom gate contact's centre sits 0.15 above
# the box's bottom.

units microns
set geom [dict create]
dict for {name d} $devs {
    lassign $d type w l nf
    set c [unit_cell $type $w $l $nf]
    if {![dict exists $geom $c]} {
        lassign [cell_box $c] x0 y0 x1 y1
        set well [expr {$type eq "p" ? 0.62 : 0.0}]
        set pitch [expr {($x1 - $x0 - 0.30 - $well) / $nf}]
        dict set geom $c [list $x0 $y0 $x1 $y1 $pitch]
    }
}

cellname create rate_filter
load rate_filter
units microns

# ----------------------------------------------------------------------------
# Rows and zones
# ----------------------------------------------------------------------------
# Zone z lies under row z: the drain/source tracks of row z-1 at its
# bottom, the gate tracks of row z at its top, so stubs from below and
# from above never share a height.

proc ordered_nets {names idxs} {
    global devs joints
    set out [list]
    foreach n $names {
        foreach i $idxs {
            set net [lindex [dict get $devs $n] $i]
            if {$net ni $joints && [lsearch $out $net] < 0} {lappend out $net}
        }
    }
    return $out
}

set nrows [llength $rows]
set tracks [dict create]     ;# zone -> list of {part net}
for {set z 0} {$z <= $nrows} {incr z} {
    set t [list]
    if {$z > 0} {
        foreach net [ordered_nets [lindex $rows [expr {$z - 1}] 1] {4 6}] {lappend t [list ds $net]}
    }
    if {$z < $nrows} {
        foreach net [ordered_nets [lindex $rows $z 1] {5}] {lappend t [list g $net]}
    }
    dict set tracks $z $t
}

# Track heights, row heights
set y 0.0
set trk_y [dict create]      ;# "z part net" -> y
set row_y [list]
for {set z 0} {$z <= $nrows} {incr z} {
    set y [expr {$y + $zone_gap}]
    foreach t [dict get $tracks $z] {
        dict set trk_y "$z [lindex $t 0] [lindex $t 1]" [snap [expr {$y + $trk_pitch / 2.0}]]
        set y [expr {$y + $trk_pitch}]
    }
    set y [expr {$y + $zone_gap}]
    if {$z == $nrows} break
    set dn 0.0
    set up 0.0
    foreach n [lindex $rows $z 1] {
        lassign [dict get $devs $n] type w l nf
        lassign [dict get $geom [unit_cell $type $w $l $nf]] x0 y0 x1 y1
        set dn [expr {max($dn, -$y0)}]
        set up [expr {max($up, $y1)}]
    }
    set ytap [snap [expr {$y + 0.3}]]
    set ygp  [snap [expr {$ytap + 0.8}]]
    set yc   [snap [expr {$ygp + $gate_drop + $dn}]]
    set yrt  [expr {$yc + $up}]
    lappend row_y [list $ytap $ygp $yc $yrt]
    set y $yrt
}
set ytop $y

# ----------------------------------------------------------------------------
# Devices, stubs and taps
# ----------------------------------------------------------------------------

set stubs [list]             ;# {track-key x y_from}
set row_x [list]
set xmax 0.0
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $rows $r] rtype names
    lassign [lindex $row_y $r] ytap ygp yc yrt
    set x 0.0
    set joint_x [dict create]
    foreach n $names {
        lassign [dict get $devs $n] type w l nf d g s
        if {$w < 0.45 && $nf > 1} {error "$n: a finger under 0.45 um is drawn alone"}
        set c [unit_cell $type $w $l $nf]
        lassign [dict get $geom $c] x0 y0 x1 y1 pitch
        set xl [snap $x]
        set yl [snap [expr {$yc + $y0}]]
        box values ${xl}um ${yl}um ${xl}um ${yl}um
        getcell $c
        set xc [expr {$xl - $x0}]
        # drain and source strips alternate, drain first
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [snap [expr {$xc + ($k - $nf / 2.0) * $pitch}]]
            set net [expr {$k % 2 ? $s : $d}]
            vbox metal2 $xs $yc 0.2 $strip_m2_h
            if {$net in $joints} {
                dict lappend joint_x $net $xs
                continue
            }
            lappend stubs [list "[expr {$r + 1}] ds $net" $xs $yc]
            vbox via2 $xs $yc $via_w $via_w
            # a narrow finger's contact Metal1 is under its minimum area
            if {$w < 0.45} {
                set side [expr {$k == 0 ? -1 : 1}]
                rect metal1 [expr {$xs - 0.15 * $side}] [expr {$yc - 0.105}] \
                    [expr {$xs + 0.3 * $side}] [expr {$yc + 0.105}]
            }
        }
        # gate: Metal1 drop from the bottom contact to a stacked pad
        set xg [snap [expr {$xc + (int($nf / 2) - $nf / 2.0 + 0.5) * $pitch}]]
        set ygs [expr {$yl + 0.15}]
        rect metal1 [expr {$xg - 0.1}] $ygp [expr {$xg + 0.1}] $ygs
        # the unused top contact of a short gate is under the Metal1 area
        set ygt [expr {$yc + $y1 - 0.15}]
        rect metal1 [expr {$xg - 0.1}] $ygt [expr {$xg + 0.1}] [expr {$ygt + 0.6}]
        via_stack $xg $ygp 1 3
        lappend stubs [list "$r g $g" $xg $ygp]
        set x [expr {$x + $x1 - $x0 + $dev_gap}]
    }
    # stack joints: a Metal2 bar between the two neighbouring strips
    dict for {net xs} $joint_x {
        if {[llength $xs] != 2} {error "joint $net: [llength $xs] strips"}
        rect metal2 [lindex $xs 0] [expr {$yc - 0.15}] [lindex $xs 1] [expr {$yc + 0.15}]
    }
    set rowx [expr {$x - $dev_gap}]
    set xmax [expr {max($xmax, $rowx)}]
    lappend row_x $rowx
    puts [format "row %2d %s: %7.2f um wide, %6.2f to %6.2f um" $r $rtype $rowx $ytap $yrt]
}

# Stubs to their tracks
set span [dict create]       ;# track-key -> {xmin xmax}
foreach st $stubs {
    lassign $st key x y0
    set yt [dict get $trk_y $key]
    set ya [expr {min($y0, $yt) - 0.145}]
    set yb [expr {max($y0, $yt) + 0.145}]
    rect metal3 [expr {$x - $stub_w / 2.0}] $ya [expr {$x + $stub_w / 2.0}] $yb
    vbox via3 $x $yt $via_w $via_w
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------
# A net gets a riser when its tracks are more than one, or when it is a
# port or a row's bulk.

set net_tracks [dict create]
dict for {key sp} $span {
    dict lappend net_tracks [lindex $key 2] $key
}
proc row_bulk {row} {
    lassign $row rtype names bulk
    if {$bulk ne ""} {return $bulk}
    return [expr {$rtype eq "p" ? "vdd" : "vss"}]
}
set last_nets [list]
foreach cg $caps {lappend last_nets [lindex $cg 0]}
lappend last_nets vss
set riser_nets [list]
dict for {net keys} $net_tracks {
    if {$net in $last_nets} continue
    if {[llength $keys] > 1 || $net in $ports} {lappend riser_nets $net}
}
foreach row $rows {
    set net [row_bulk $row]
    if {$net ni $riser_nets && $net ni $last_nets} {lappend riser_nets $net}
}
# vss first, next to the capacitor's plates; top-plate risers carry a
# 1.2 um TopVia1 landing, so they stand 2 um apart
set riser_x [dict create]
set x [expr {$xmax + $riser_gap}]
dict set riser_x vss [snap $x]
foreach net [lrange $last_nets 0 end-1] {
    set x [expr {$x + 2.0}]
    dict set riser_x $net [snap $x]
}
set x [expr {$x + 2.0}]
foreach net $riser_nets {
    dict set riser_x $net [snap $x]
    set x [expr {$x + $riser_pitch}]
}

# Tracks, with via4 onto their riser
set riser_span [dict create]
proc riser_reach {net y} {
    global riser_span
    if {[dict exists $riser_span $net]} {
        lassign [dict get $riser_span $net] a b
        dict set riser_span $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
    } else {
        dict set riser_span $net [list $y $y]
    }
}
dict for {key sp} $span {
    lassign $sp a b
    set net [lindex $key 2]
    set yt [dict get $trk_y $key]
    if {[dict exists $riser_x $net]} {
        set xr [dict get $riser_x $net]
        set b [expr {max($b, $xr)}]
        vbox via4 $xr $yt $via_w $via_w
        riser_reach $net $yt
    }
    rect metal4 [expr {$a - 0.15}] [expr {$yt - $trk_w / 2.0}] \
        [expr {$b + 0.15}] [expr {$yt + $trk_w / 2.0}]
}

# Taps: one strip under each row, Metal1 out to the bulk riser
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $rows $r] rtype names
    lassign [lindex $row_y $r] ytap ygp yc yrt
    set rowx [lindex $row_x $r]
    set net [row_bulk [lindex $rows $r]]
    set xr [dict get $riser_x $net]
    if {$rtype eq "p"} {
        rect nwell -0.6 [expr {$ytap - 0.6}] [expr {$rowx + 0.6}] [expr {$yrt + 0.3}]
        set c nsc; set dif nsd
    } else {
        set c psc; set dif psd
    }
    rect $dif 0.0 [expr {$ytap - $tap_h / 2.0 - 0.07}] $rowx [expr {$ytap + $tap_h / 2.0 + 0.07}]
    rect $c 0.07 [expr {$ytap - $tap_h / 2.0}] [expr {$rowx - 0.07}] [expr {$ytap + $tap_h / 2.0}]
    rect metal1 0.02 [expr {$ytap - $tap_h / 2.0 - 0.05}] [expr {$xr + 0.2}] [expr {$ytap + $tap_h / 2.0 + 0.05}]
    via_stack $xr $ytap 1 5
    riser_reach $net $ytap
}

# ----------------------------------------------------------------------------
# Capacitor groups
# ----------------------------------------------------------------------------
# The groups stand side by side, the first next to the risers, in the
# space that the short rows leave at the right of the longest ones; Metal4
# tracks and tap Metal1 pass under them. Bottom plates (Metal5) go to the
# vss riser, top plates (TopMetal1) to their net's riser through TopVia1.
# A group's top-plate strap runs only on its rows that clear the groups to
# its right.

set cap_geo [list]
set capw_all 0.0
foreach cg $caps {
    lassign $cg net side count ncol
    set cs [expr {$side + 1.2}]
    set nrow [expr {($count + $ncol - 1) / $ncol}]
    set ncols [expr {min($ncol, $count)}]
    set capw [expr {$ncols * $cs + ($ncols - 1) * $cap_gap}]
    lappend cap_geo [list $cs $nrow $ncols $capw]
    set capw_all [expr {$capw_all + $capw + $cap_gap}]
}
set xcl [expr {$xmax - $capw_all}]
set ycap ""
for {set r $nrows} {$r > 0} {incr r -1} {
    if {[lindex $row_x [expr {$r - 1}]] + 1.0 > $xcl} break
}
set ycap [expr {$r == 0 ? 0.0 : [lindex $row_y [expr {$r - 1}] 3] + 1.0}]

set xv [dict get $riser_x vss]
set xright $xmax
set ytop_right -1e9
foreach cg $caps geo $cap_geo {
    lassign $cg net side count ncol
    lassign $geo cs nrow ncols capw
    set cc [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    load rate_filter
    units microns
    set xq [dict get $riser_x $net]
    set xcap [expr {$xright - $capw}]
    set k 0
    for {set i 0} {$i < $nrow} {incr i} {
        for {set j 0} {$j < $ncol && $k < $count} {incr j; incr k} {
            set xl [snap [expr {$xcap + $j * ($cs + $cap_gap)}]]
            set yl [snap [expr {$ycap + $i * ($cs + $cap_gap)}]]
            box values ${xl}um ${yl}um ${xl}um ${yl}um
            getcell $cc
        }
    }
    set caph [expr {$nrow * $cs + ($nrow - 1) * $cap_gap}]
    set sw [expr {min($strap_w, $side / 3.0)}]
    set straps 0
    for {set i 0} {$i < $nrow} {incr i} {
        set ym [expr {$ycap + $i * ($cs + $cap_gap) + $cs / 2.0}]
        rect metal5 $xcap [expr {$ym - $sw / 2.0}] [expr {$xv + 0.15}] [expr {$ym + $sw / 2.0}]
        riser_reach vss [expr {$ym - $sw / 2.0}]
        riser_reach vss [expr {$ym + $sw / 2.0}]
        if {$ycap + $i * ($cs + $cap_gap) < $ytop_right + $cap_gap} continue
        rect metal6 [expr {$xcap + 1.0}] [expr {$ym - $sw / 2.0}] [expr {$xq + 1.0}] [expr {$ym + $sw / 2.0}]
        vbox metal5 $xq $ym 1.2 1.2
        vbox via5 $xq $ym 0.8 0.8
        riser_reach $net [expr {$ym - 0.6}]
        riser_reach $net [expr {$ym + 0.6}]
        incr straps
    }
    if {$straps == 0} {error "capacitor group $net: no row clears the groups to its right"}
    for {set j 0} {$j < $ncols} {incr j} {
        set xm [expr {$xcap + $j * ($cs + $cap_gap) + $cs / 2.0}]
        rect metal5 [expr {$xm - $sw / 2.0}] $ycap [expr {$xm + $sw / 2.0}] [expr {$ycap + $caph}]
        rect metal6 [expr {$xm - $sw / 2.0}] [expr {$ycap + 1.0}] [expr {$xm + $sw / 2.0}] [expr {$ycap + $caph - 1.0}]
    }
    puts [format "capacitor %s: %.2f to %.2f um, %.2f to %.2f um" $net $xcap $xright $ycap [expr {$ycap + $caph}]]
    set ytop_right [expr {max($ytop_right, $ycap + $caph)}]
    set xright [expr {$xcap - $cap_gap}]
}

# ----------------------------------------------------------------------------
# Risers and port labels
# ----------------------------------------------------------------------------

dict for {net sp} $riser_span {
    lassign $sp a b
    set xr [dict get $riser_x $net]
    rect metal5 [expr {$xr - $riser_w / 2.0}] [expr {$a - 0.2}] [expr {$xr + $riser_w / 2.0}] [expr {$b + 0.2}]
}
foreach net [concat $ports $probes] {
    lassign [dict get $riser_span $net] a b
    set xr [dict get $riser_x $net]
    set ym [snap [expr {($a + $b) / 2.0}]]
    box values [snap [expr {$xr - 0.1}]]um ${ym}um [snap [expr {$xr + 0.1}]]um [snap [expr {$ym + 0.2}]]um
    label $net c metal5
    if {$net in $ports} {port make}
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "rate_filter: [box values] um"
gds write $env(OUT)
quit -noprompt
