# error_amp layout

drc off
units microns

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hline {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# paint one cut from metal n to metal n+1 with square pads
# A cut onto a generator's gate bar gets a lower pad of the bar's height (flat), because a square
# pad leaves notches under the metal2 spacing rule there.
proc via {level x y {flat 0}} {
    if {$flat} {
        rect m$level [expr {$x - 0.3}] [expr {$y - 0.145}] [expr {$x + 0.3}] [expr {$y + 0.145}]
    } else {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect m[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to {flat 0}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y [expr {$level == $from && $flat}]
    }
}

# join two metal2 points by metal3; an end marked g lands on a gate bar
proc riser {x y1 y2 {ends {}}} {
    via 2 $x $y1 [expr {[string index $ends 0] eq "g"}]
    via 2 $x $y2 [expr {[string index $ends 1] eq "g"}]
    vline m3 $x $y1 $y2
}

# join two metal2 points by metal4
proc spine {x y1 y2 {ends {}}} {
    stack $x $y1 2 4 [expr {[string index $ends 0] eq "g"}]
    stack $x $y2 2 4 [expr {[string index $ends 1] eq "g"}]
    vline m4 $x $y1 $y2
}

proc bus {y args} {hline m2 [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args] $y}

proc ptap {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::subconn_draw
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# draw a transistor cell centred on its origin, with its guard ring and gate vias
proc transistor {name kind w l nf {extra {}}} {
    load $name -force
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${kind}_defaults] \
        [dict create w $w l $l nf $nf guard 1 doports 0 viasrc 0 viadrn 0 viagate 100 conn_gates 1] $extra]
    sg13g2::${kind}_draw $parameters
    select top cell
    set ::geometry($name) [list $w $l $nf {*}[box values]]
}

# draw a resistor array centred on its origin
# The generators draw at the origin whatever the box, so each array is a cell of its own. Magic
# writes rhigh exactly as rppd, so every rhigh body gets a label that finish_gds.py reads.
proc resistor {name kind length count} {
    load $name -force
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] \
        [dict create w 0.5 l $length nx $count m 1 bar 0 guard 0 vias 0 doports 0]]
    if {$kind eq "rhigh"} {
        for {set i 0} {$i < $count} {incr i} {
            set x [unit_x 0 $count $i]
            box values [um [expr {$x - 0.1}]] -0.1um [um [expr {$x + 0.1}]] 0.1um
            label rhigh c xpolyres
        }
    }
}

proc place {name x y} {
    getcell $name child 0 0 parent [um $x] [um $y] 0
    set ::at($name) [list $x $y]
}

proc width_of {name} {
    lassign $::geometry($name) w l nf x1 y1 x2 y2
    expr {$x2 - $x1}
}

proc left_of {name} {expr {[lindex $::at($name) 0] - [width_of $name] / 2.0}}
proc right_of {name} {expr {[lindex $::at($name) 0] + [width_of $name] / 2.0}}

proc pitch {name} {expr {[lindex $::geometry($name) 1] + 0.38}}

# contact column k and gate k of a placed transistor
proc cx {name k} {
    lassign $::geometry($name) w l nf
    expr {[lindex $::at($name) 0] + ($k - $nf / 2.0) * [pitch $name]}
}

proc gx {name k} {
    lassign $::geometry($name) w l nf
    expr {[lindex $::at($name) 0] + ($k + 0.5 - $nf / 2.0) * [pitch $name]}
}

# gate contact row above (1) or below (-1) the channel
proc gy {name side} {
    lassign $::geometry($name) w
    expr {[lindex $::at($name) 1] + $side * ($w / 2.0 + 0.22)}
}

# guard ring centre line on the right and on the top or bottom
proc ring_x {name} {
    lassign $::geometry($name) w l nf
    expr {[lindex $::at($name) 0] + $nf * [pitch $name] / 2.0 + 0.51}
}

proc ring_y {name side} {
    lassign $::geometry($name) w
    expr {[lindex $::at($name) 1] + $side * ($w / 2.0 + 0.59)}
}

# paint a metal2 track over the listed columns, reaching on to the x values given
proc track {name y columns {reach {}}} {
    set xs $reach
    foreach k $columns {
        set x [cx $name $k]
        via 1 $x $y
        lappend xs $x
    }
    hline m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.4
}

# resistor unit positions in an array centred on x0, and the head rows
proc unit_x {x0 count index} {expr {$x0 + ($index - ($count - 1) / 2.0) * 0.98}}
proc head {y0 length side} {expr {$y0 + $side * ($length / 2.0 + 0.24)}}

# strap the heads of neighbouring units
proc strap {x0 count i1 i2 y} {
    rect m1 [expr {[unit_x $x0 $count $i1] - 0.23}] [expr {$y - 0.145}] \
        [expr {[unit_x $x0 $count $i2] + 0.23}] [expr {$y + 0.145}]
}

# bias mirrors from IBIAS, 4/1 fingers
foreach {name nf} {ms1 6 ms2 6 mt 4 mb0 1 qt 2 ct 2 mb1 1 mb2 8 ar 1} {
    transistor ea_$name sg13_hv_nmos 4 1 $nf
}

# cascodes, replica, monitor pair
transistor ea_m3 sg13_hv_nmos 5 0.5 4
transistor ea_m4 sg13_hv_nmos 5 0.5 4
transistor ea_mc1 sg13_hv_nmos 2.5 0.5 1
transistor ea_c2 sg13_hv_nmos 5 1 2
transistor ea_c1 sg13_hv_nmos 5 1 2

# overshoot clamp, fingers xq2 xq2 xq2 xq1
transistor ea_q sg13_lv_nmos 4 1 4 {conn_gates 0}

# input pair, fingers xm1 xm2 xm2 xm1, and its dummies
transistor ea_pair sg13_lv_nmos 5 2 4 {conn_gates 0 guard 0}
transistor ea_dummy sg13_lv_nmos 5 2 1 {guard 0 viagate 0 botc 0}

# PMOS on VIN, mirror fingers D xm5 xm5 xm6 xm6 xm6 xm6 xm5 xm5 D
transistor ea_m56 sg13_hv_pmos 12 1 10 {conn_gates 0}
transistor ea_mp2 sg13_hv_pmos 8 2 2
transistor ea_mp1 sg13_hv_pmos 8 2 2
transistor ea_cp2 sg13_hv_pmos 4 1 1
transistor ea_cp1 sg13_hv_pmos 4 1 1
transistor ea_mu sg13_hv_pmos 4 0.5 4

# clamp PMOS on VOUT
transistor ea_qp1 sg13_lv_pmos 1 0.5 1
transistor ea_qp2 sg13_lv_pmos 2.5 0.5 10

# class-AB pull-up: sense copy on VOUT, comparison node, gain stages
transistor ea_qp3 sg13_lv_pmos 1.33 0.5 1
transistor ea_ad sg13_hv_nmos 2 1 1
transistor ea_ao sg13_hv_nmos 4 1 4
transistor ea_apd sg13_hv_pmos 4 0.5 1
transistor ea_apu sg13_hv_pmos 5 0.5 2
transistor ea_apb sg13_hv_pmos 2 2 1

# monitor hysteresis and the switch's clamped rails, the diode pairs as two-finger stacks
transistor ea_ce sg13_hv_nmos 5 5 2
transistor ea_ib sg13_hv_pmos 5 0.5 4
transistor ea_hy sg13_hv_pmos 4 1 1
transistor ea_i2 sg13_hv_pmos 4 1 1
transistor ea_eb sg13_hv_pmos 2 1 2 {conn_gates 0}
transistor ea_el sg13_hv_pmos 2 1 2 {conn_gates 0}

# resistors in units of the schematic's segment length
resistor ea_deg rppd 92 20
resistor ea_rs rppd 73 2
resistor ea_re rhigh 50 16
resistor ea_rd rhigh 54 20
resistor ea_rh rhigh 40 20

load error_amp -force

# floorplan
set top_edge 101.0
set right_edge 176.5
set bias_y 15.0
set row2_y 28.6
set pair_x 75.07
set pair_y 55.0
set pmos_y 89.7
set vin_y 98.3
set deg_x 12.98
set deg_y 50.0
set rs_x 24.0
set rs_y 54.74
set re_x 34.0
set re_y 29.0
set rd_x 53.0
set rd_y 31.0

# metal2 channels: B under the bias row, A over it, C over the second row
set low [dict create enlo 2.3 enlo_mid 50.5]
set b [dict create sbl 4.8 sq 5.5 st 6.2 sb0 6.9 ss1 7.6 ss2 8.3 sb1 9.0 sc 9.7 en 10.4 vdiv 11.1 sar 11.8]
set a [dict create tail 19.0 vrep 19.7 vout 20.4 qt 21.1 pb 21.8 comp 22.5 ct 23.2]
set c [dict create fb 34.5 ref 35.2 qd 35.9 vcas 36.6 cd 37.3 en 38.0 gate 38.7 vout 39.4]

# metal4 lane between the resistors and the transistors
set lane [dict create en 64.8 vout 64.8 qd 65.5]

# place the resistor field
foreach {name x y} [list ea_deg $deg_x $deg_y ea_rs $rs_x $rs_y ea_re $re_x $re_y ea_rd $rd_x $rd_y] {
    place $name $x $y
}

# wire the degeneration units in bias row order, with two series pairs
set deg_bottom [head $deg_y 92 -1]
set deg_top [head $deg_y 92 1]
set groups {0 2 ss1 3 5 ss2 6 7 st 8 8 sb0 10 10 sq 11 11 sc 12 12 sb1 14 17 sbl 18 18 sar}
foreach {first last net} $groups {
    strap $deg_x 20 $first $last $deg_bottom
    set x [unit_x $deg_x 20 [expr {($first + $last) / 2}]]
    via 1 $x $deg_bottom
    riser $x $deg_bottom [dict get $b $net]
}
foreach {first last} {0 7 8 9 10 11 12 13 14 17 18 19} {strap $deg_x 20 $first $last $deg_top}

# take the far ends to the ring
foreach i {9 13 19} {
    set x [unit_x $deg_x 20 $i]
    rect m1 [expr {$x - 0.23}] 0.5 [expr {$x + 0.23}] $deg_bottom
}
foreach i {0 11 16} {
    set x [unit_x $deg_x 20 $i]
    rect m1 [expr {$x - 0.23}] $deg_top [expr {$x + 0.23}] [expr {$top_edge - 0.5}]
}

# wire xrs, vrep and tail at the bottom
set rs_bottom [head $rs_y 73 -1]
strap $rs_x 2 0 1 [head $rs_y 73 1]
foreach {i net} {0 vrep 1 tail} {
    via 1 [unit_x $rs_x 2 $i] $rs_bottom
    riser [unit_x $rs_x 2 $i] $rs_bottom [dict get $a $net]
}

# wire xre, vss at the first unit and en at the last
set re_bottom [head $re_y 50 -1]
set re_top [head $re_y 50 1]
for {set i 0} {$i < 15} {incr i} {
    strap $re_x 16 $i [expr {$i + 1}] [expr {$i % 2 ? $re_bottom : $re_top}]
}
via 1 [unit_x $re_x 16 15] $re_bottom
riser [unit_x $re_x 16 15] $re_bottom [dict get $b en]

# wire xrd1 (9 units) and xrd2 (11 units), vdiv between them at the bottom
set rd_bottom [head $rd_y 54 -1]
set rd_top [head $rd_y 54 1]
for {set i 0} {$i < 19} {incr i} {
    strap $rd_x 20 $i [expr {$i + 1}] [expr {$i % 2 ? $rd_top : $rd_bottom}]
}
via 1 [unit_x $rd_x 20 8] $rd_bottom
riser [unit_x $rd_x 20 8] $rd_bottom [dict get $b vdiv]
set x [unit_x $rd_x 20 19]
rect m1 [expr {$x - 0.15}] $rd_top [expr {$x + 0.15}] [expr {$top_edge - 0.5}]

# place the bias row, IBIAS diode near the middle
set x 66.0
foreach name {ms1 ms2 mt mb0 qt ct mb1 mb2 ar} {
    place ea_$name [expr {$x + [width_of ea_$name] / 2.0}] $bias_y
    set x [expr {$x + [width_of ea_$name]}]
}

# put drains on a track above the centre and sources below
set drain_y [expr {$bias_y + 1.0}]
set source_y [expr {$bias_y - 1.0}]
foreach name {ms1 ms2 mt mb0 qt ct mb1 mb2 ar} {
    lassign $::geometry(ea_$name) w l nf
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} {lappend sources $k} else {lappend drains $k}
    }
    track ea_$name $drain_y $drains
    track ea_$name $source_y $sources
}

# join every gate on one IBIAS line, with the diode's drain
set ibias_y [gy ea_ms1 1]
hline m2 [cx ea_ms1 0] [cx ea_ar 1] $ibias_y 0.29
riser [cx ea_mb0 0] $drain_y $ibias_y {-g}

# take the sources down to the degeneration buses
set sources [dict create ss1 ms1 ss2 ms2 st mt sb0 mb0 sq qt sc ct sb1 mb1 sbl mb2 sar ar]
foreach {first last net} $groups {
    set x [cx ea_[dict get $sources $net] 1]
    riser $x $source_y [dict get $b $net]
    bus [dict get $b $net] [unit_x $deg_x 20 [expr {($first + $last) / 2}]] $x
}

# take the drains up to channel A
riser [cx ea_mt 0] $drain_y [dict get $a tail]
riser [cx ea_qt 0] $drain_y [dict get $a qt]
riser [cx ea_ct 0] $drain_y [dict get $a ct]
riser [cx ea_mb1 0] $drain_y [dict get $a pb]
riser [cx ea_mb2 2] $drain_y [dict get $a vout]
riser [cx ea_ms2 0] $drain_y [dict get $a comp]

# join the guard rings along the bottom
set ring_bottom [ring_y ea_ms1 -1]
rect m1 65.6 [expr {$ring_bottom - 0.08}] [ring_x ea_ar] [expr {$ring_bottom + 0.08}]

# place the second row
set x 66.0
foreach {name gap} {m3 0 m4 0 mc1 0 q 3.6 c2 1.5 c1 0} {
    set x [expr {$x + $gap}]
    place ea_$name [expr {$x + [width_of ea_$name] / 2.0}] $row2_y
    set x [expr {$x + [width_of ea_$name]}]
}

# place the input pair over the cascodes
# Every other substrate tie stays more than 20 um from the pair, so the pair's own ring alone
# meets LU.b for it, and leaving that ring out must fail.
place ea_pair $pair_x $pair_y
place ea_dummy [expr {$pair_x - 6.85}] $pair_y
place ea_dummy [expr {$pair_x + 6.85}] $pair_y

# join the row's guard rings at mid height
foreach {left right} {m3 m4 m4 mc1 mc1 q q c2 c2 c1} {
    rect m1 [expr {[right_of ea_$left] - 0.5}] [expr {$row2_y - 0.15}] \
        [expr {[left_of ea_$right] + 0.5}] [expr {$row2_y + 0.15}]
}

# wire the cascodes, sources straight down to the sinks
set casc_d [expr {$row2_y + 1.2}]
set casc_s [expr {$row2_y - 1.2}]
track ea_m3 $casc_d {0 2 4}
track ea_m3 $casc_s {1 3} [cx ea_pair 0]
track ea_m4 $casc_d {0 2 4}
track ea_m4 $casc_s {1 3}

# join the cascode gates and the replica on vcas
set vcas_x [gx ea_mc1 0]
hline m2 [cx ea_m3 0] $vcas_x [gy ea_m3 1] 0.29
track ea_mc1 [expr {$row2_y + 0.5}] {0} $vcas_x
track ea_mc1 [expr {$row2_y - 0.5}] {1}
via 2 $vcas_x [gy ea_mc1 1] 1
via 2 $vcas_x [gy ea_m3 1] 1
riser $vcas_x [expr {$row2_y + 0.5}] [dict get $c vcas]
riser [cx ea_mc1 1] [expr {$row2_y - 0.5}] [dict get $a vrep]

# wire the clamp, qd alone on the last column
track ea_q [expr {$row2_y + 0.5}] {0 2}
track ea_q [expr {$row2_y - 0.5}] {1 3}
via 1 [cx ea_q 4] $row2_y
riser [cx ea_q 4] $row2_y [dict get $c qd]
riser [cx ea_q 0] [expr {$row2_y + 0.5}] [dict get $c vout]
riser [cx ea_q 2] [expr {$row2_y + 0.5}] [dict get $a vout]
riser [cx ea_q 1] [expr {$row2_y - 0.5}] [dict get $a qt]

# join REF on the xq2 gates, fb alone on xq1
hline m2 [gx ea_q 0] [gx ea_q 2] [gy ea_q 1]
riser [expr {[gx ea_q 1] + 0.6}] [gy ea_q 1] [dict get $c ref] g
riser [gx ea_q 3] [gy ea_q 1] [dict get $c fb] g

# wire the monitor pair
track ea_c2 $casc_d {0 2}
track ea_c2 $casc_s {1}
track ea_c1 $casc_d {0 2}
track ea_c1 $casc_s {1}
riser [cx ea_c2 1] $casc_s [dict get $a ct]
riser [cx ea_c1 1] $casc_s [dict get $a ct]
riser [cx ea_c2 0] $casc_d [dict get $c en]
riser [cx ea_c1 0] $casc_d [dict get $c cd]
riser [cx ea_c2 1] [gy ea_c2 1] [dict get $c ref] g

# bring vdiv up the right edge onto the lower gate bar of xc1
set edge_x 121.26
riser $edge_x [dict get $b vdiv] [gy ea_c1 -1] {-g}
hline m2 [gx ea_c1 0] $edge_x [gy ea_c1 -1] 0.29

# join both rows and the pair's ring to the outer ring on the left
rect m1 65.6 0.5 65.95 [expr {$pair_y - 3.75}]
rect m1 65.6 [expr {$row2_y - 0.15}] [expr {[left_of ea_m3] + 0.5}] [expr {$row2_y + 0.15}]
rect m1 65.6 [expr {$bias_y - 0.15}] [expr {[left_of ea_ms1] + 0.5}] [expr {$bias_y + 0.15}]

# draw the pair's substrate ring
ptap [expr {$pair_x - 9.45}] [expr {$pair_y - 4.25}] [expr {$pair_x + 9.45}] [expr {$pair_y - 3.75}]
ptap [expr {$pair_x - 9.45}] [expr {$pair_y + 3.75}] [expr {$pair_x + 9.45}] [expr {$pair_y + 4.25}]
ptap [expr {$pair_x - 9.45}] [expr {$pair_y - 3.75}] [expr {$pair_x - 8.95}] [expr {$pair_y + 3.75}]
ptap [expr {$pair_x + 8.95}] [expr {$pair_y - 3.75}] [expr {$pair_x + 9.45}] [expr {$pair_y + 3.75}]

# tie each dummy's gate and both columns to the ring
foreach dummy_x [list [expr {$pair_x - 6.85}] [expr {$pair_x + 6.85}]] {
    rect m1 [expr {$dummy_x - 0.15}] [expr {$pair_y + 2.64}] [expr {$dummy_x + 0.15}] [expr {$pair_y + 3.8}]
    foreach side {-1 1} {
        set column [expr {$dummy_x + $side * 1.19}]
        rect m1 [expr {$column - 0.13}] [expr {$pair_y - 3.8}] [expr {$column + 0.13}] [expr {$pair_y - 2.3}]
    }
}

# put n1 on the outer columns, tail on c1 and c3, comp alone on c2
track ea_pair [expr {$pair_y + 1.5}] {0 4}
track ea_pair $pair_y {1 3}
via 1 [cx ea_pair 2] [expr {$pair_y - 1.5}]

# drop n1 through the xm3 sources to the xms1 drains
riser [cx ea_pair 0] [expr {$pair_y + 1.5}] $casc_s
riser [cx ea_pair 0] $casc_s $drain_y

# drop tail to channel A
riser [cx ea_pair 1] $pair_y [dict get $a tail]

# drop comp through the xm4 sources to channel A
riser [cx ea_pair 2] [expr {$pair_y - 1.5}] $casc_s
riser [cx ea_pair 2] $casc_s [dict get $a comp]

# join REF on the inner gates from below
hline m2 [gx ea_pair 1] [gx ea_pair 2] [gy ea_pair -1]
riser [gx ea_pair 2] [gy ea_pair -1] [dict get $c ref] g

# join fb on the outer gates with a metal3 bar over the pair
set fb_x [expr {$pair_x + 9.93}]
via 2 [gx ea_pair 0] [gy ea_pair 1] 1
via 2 [gx ea_pair 3] [gy ea_pair 1] 1
hline m3 [gx ea_pair 0] $fb_x [gy ea_pair 1]
vline m3 $fb_x [gy ea_pair 1] [dict get $c fb]
via 2 $fb_x [dict get $c fb]

# place the PMOS row
set x 66.0
foreach name {m56 mp2 mp1 cp2 cp1 mu} {
    place ea_$name [expr {$x + [width_of ea_$name] / 2.0}] $pmos_y
    set x [expr {$x + [width_of ea_$name]}]
}
set pmos_end $x

# join the n-tap rings and take them up to the vin bus
foreach {left right} {m56 mp2 mp2 mp1 mp1 cp2 cp2 cp1 cp1 mu} {
    rect m1 [expr {[ring_x ea_$left] - 0.08}] [expr {$pmos_y - 0.15}] \
        [expr {2 * [lindex $::at(ea_$right) 0] - [ring_x ea_$right] + 0.08}] [expr {$pmos_y + 0.15}]
}
foreach name {m56 mp1} {
    set x [expr {[lindex $::at(ea_$name) 0] + 1.2}]
    rect m1 [expr {$x - 0.15}] [ring_y ea_$name 1] [expr {$x + 0.15}] $vin_y
    via 1 $x $vin_y
}

# run vin from the top of xrd1 along the top of the block
set x [unit_x $rd_x 20 0]
stack $x $rd_top 1 3
riser $x $rd_top $vin_y
hline m2 $x $pmos_end $vin_y

# wire the mirror: vin on the sources and the dummy ends, d1 and gate on the drains
set d1_y [expr {$pmos_y + 3.0}]
set vin_track [expr {$pmos_y - 3.0}]
track ea_m56 $d1_y {2 8} [cx ea_m3 2]
track ea_m56 $pmos_y {4 6}
track ea_m56 $vin_track {0 1 3 5 7 9 10}
riser [cx ea_m56 5] $vin_track $vin_y

# tie the dummy gates to vin from below
foreach k {0 9} {
    vline m2 [gx ea_m56 $k] [gy ea_m56 -1] $vin_track
}

# join the active gates on d1 along the top
hline m2 [gx ea_m56 1] [gx ea_m56 8] [gy ea_m56 1]
riser [cx ea_m56 2] $d1_y [gy ea_m56 1] {-g}

# drop d1 to the xm3 drains
spine [cx ea_m3 2] $d1_y $casc_d

# run gate over the PMOS row, down to channel C
# Its drop stays 7 um clear of the fb drop beside the pair.
set gate_x 92.5
set gate_turn [expr {$pmos_y + 2.5}]
stack [cx ea_m56 6] $pmos_y 2 4
vline m4 [cx ea_m56 6] $pmos_y $gate_turn
hline m4 [cx ea_m56 6] $gate_x $gate_turn
vline m4 $gate_x $gate_turn [dict get $c gate]
stack $gate_x [dict get $c gate] 2 4
riser [cx ea_m4 2] [dict get $c gate] $casc_d

# wire the bias PMOS, xmp1 diode on pb and xmp2 drain on vcas
foreach name {mp2 mp1} {
    track ea_$name [expr {$pmos_y + 1.0}] {0 2}
    track ea_$name [expr {$pmos_y - 1.0}] {1}
    riser [cx ea_$name 1] [expr {$pmos_y - 1.0}] $vin_y
}
hline m2 [cx ea_mp2 0] [cx ea_mp1 2] [gy ea_mp1 1] 0.29
riser [cx ea_mp1 0] [expr {$pmos_y + 1.0}] [gy ea_mp1 1] {-g}
spine [cx ea_mp1 2] [expr {$pmos_y + 1.0}] [dict get $a pb]
spine [cx ea_mp2 0] [expr {$pmos_y + 1.0}] [dict get $c vcas]

# strap the sources of the monitor PMOS and the pull-up to their rings
foreach name {cp2 cp1} {
    track ea_$name [expr {$pmos_y + 1.0}] {0} [expr {[cx ea_$name 0] + 0.3}]
    rect m1 [expr {[cx ea_$name 1] - 0.13}] [expr {$pmos_y - 0.5}] [expr {[ring_x ea_$name] + 0.08}] [expr {$pmos_y + 0.5}]
}

# wire cd, the xcp1 diode and both gates
set cd_x [expr {[cx ea_cp1 0] + 0.3}]
hline m2 [gx ea_cp2 0] [gx ea_cp1 0] [gy ea_cp1 1] 0.29
riser $cd_x [expr {$pmos_y + 1.0}] [gy ea_cp1 1] {-g}
spine $cd_x [expr {$pmos_y + 1.0}] [dict get $c cd]

# wire en from the xcp2 drain to the pull-up's gate and down to channel C
set en_x [expr {[cx ea_cp2 0] + 0.3}]
spine $en_x [expr {$pmos_y + 1.0}] [dict get $c en]

# drop the pull-up drains onto the gate bus, sources up to vin
track ea_mu [expr {$pmos_y + 1.0}] {0 2 4}
track ea_mu [expr {$pmos_y - 1.0}] {1 3}
riser [cx ea_mu 1] [expr {$pmos_y - 1.0}] $vin_y
riser [cx ea_mu 3] [expr {$pmos_y - 1.0}] $vin_y
set mu_x [expr {[cx ea_mu 0] + 0.3}]
spine $mu_x [expr {$pmos_y + 1.0}] [dict get $c gate]

# place the clamp PMOS above the divider
set qp_y 67.0
place ea_qp2 [expr {61.5 - [width_of ea_qp2] / 2.0}] $qp_y
place ea_qp1 [expr {61.5 - [width_of ea_qp2] - [width_of ea_qp1] / 2.0}] [expr {$qp_y + 0.75}]

# take the xqp2 drains to the divider's vss line and its sources down the lane
track ea_qp2 [expr {$qp_y + 0.5}] {0 2 4 6 8 10} [unit_x $rd_x 20 19]
via 1 [unit_x $rd_x 20 19] [expr {$qp_y + 0.5}]
track ea_qp2 [expr {$qp_y - 0.5}] {1 3 5 7 9} [dict get $lane vout]
via 1 [expr {[ring_x ea_qp2] + 0.1}] [expr {$qp_y - 0.5}]
spine [dict get $lane vout] [expr {$qp_y - 0.5}] [dict get $c vout]

# wire the xqp1 diode and qd along the gates
set qd_y [gy ea_qp2 1]
hline m2 [gx ea_qp1 0] [gx ea_qp2 9] $qd_y 0.29
track ea_qp1 [expr {$qp_y + 0.75}] {0} [gx ea_qp1 0]
riser [gx ea_qp1 0] [expr {$qp_y + 0.75}] $qd_y {-g}
rect m1 [expr {[cx ea_qp1 1] - 0.13}] [expr {$qp_y + 0.5}] [expr {[ring_x ea_qp1] + 0.08}] [expr {$qp_y + 1.0}]
rect m1 [expr {[ring_x ea_qp1] - 0.08}] [expr {$qp_y - 0.15}] [expr {2 * [lindex $::at(ea_qp2) 0] - [ring_x ea_qp2] + 0.08}] [expr {$qp_y + 0.15}]
hline m2 [gx ea_qp2 9] [dict get $lane qd] $qd_y 0.29
spine [dict get $lane qd] $qd_y [dict get $c qd] g

# bring en from xre up the lane
spine [dict get $lane en] [dict get $b en] [dict get $c en]

# place the class-AB pull-up right of the monitor: comparison row, sense copy, PMOS row
set ab_y 47.0
set sense_y 55.5
set boost_y 65.0
set x 104.5
foreach name {ad ao} {
    place ea_$name [expr {$x + [width_of ea_$name] / 2.0}] $ab_y
    set x [expr {$x + [width_of ea_$name]}]
}
place ea_qp3 118.5 $sense_y
set x 107.5
foreach name {apu apd apb} {
    place ea_$name [expr {$x + [width_of ea_$name] / 2.0}] $boost_y
    set x [expr {$x + [width_of ea_$name]}]
}

# join the comparison row's rings and drop them to the bias row's ring
rect m1 [expr {[right_of ea_ad] - 0.5}] [expr {$ab_y - 0.15}] [expr {[left_of ea_ao] + 0.5}] [expr {$ab_y + 0.15}]
set x [expr {[ring_x ea_ao] - 0.3}]
rect m1 [expr {$x - 0.15}] [ring_y ea_mb2 1] [expr {$x + 0.15}] [ring_y ea_ao -1]

# sources of the comparison row on one vss track, strapped to the rings
set ab_vss [expr {$ab_y - 0.4}]
track ea_ad $ab_vss {1}
track ea_ao $ab_vss {1 3} [cx ea_ad 1]
rect m1 [expr {[cx ea_ad 1] - 0.13}] [expr {$ab_vss - 0.2}] [expr {[ring_x ea_ad] + 0.08}] [expr {$ab_y + 0.4}]

# ab: xar drain up the right side onto the xao gates, the xad diode and the sense copy's drain
set ab_x [cx ea_ar 0]
set ab_gate_y [gy ea_ao 1]
riser $ab_x $drain_y $ab_gate_y
hline m2 [gx ea_ad 0] $ab_x $ab_gate_y 0.29
track ea_ad [expr {$ab_y + 0.4}] {0}
riser [cx ea_ad 0] [expr {$ab_y + 0.4}] [gy ea_ad 1] {-g}
rect m2 [expr {[gx ea_ad 0] - 0.15}] [gy ea_ad 1] [expr {[gx ea_ad 0] + 0.15}] $ab_gate_y
via 1 [cx ea_qp3 0] $sense_y
riser [cx ea_qp3 0] $sense_y $ab_gate_y

# sense copy: source and ring on vout, gate on qd from channel C
via 1 [cx ea_qp3 1] $sense_y
riser [cx ea_qp3 1] $sense_y [dict get $c vout]
rect m1 [expr {[cx ea_qp3 1] - 0.13}] [expr {$sense_y - 0.4}] [expr {[ring_x ea_qp3] + 0.08}] [expr {$sense_y + 0.4}]
set qd_up_x 116.0
riser $qd_up_x [dict get $c qd] [gy ea_qp3 1] {-g}
hline m2 $qd_up_x [gx ea_qp3 0] [gy ea_qp3 1] 0.29

# pu: the xao drains up to the xapd diode, the xapb drain and the xapu gates
set vin_low [expr {$boost_y - 0.6}]
set drain_high [expr {$boost_y + 0.6}]
track ea_ao [expr {$ab_y + 1.0}] {0 2 4}
track ea_apd $drain_high {0} [cx ea_apb 0]
via 1 [cx ea_apb 0] $drain_high
riser [cx ea_ao 4] [expr {$ab_y + 1.0}] $drain_high
riser [cx ea_apd 0] $drain_high [gy ea_apd 1] {-g}
hline m2 [gx ea_apu 0] [gx ea_apd 0] [gy ea_apu 1] 0.29
rect m2 [expr {[gx ea_apd 0] - 0.15}] [gy ea_apd 1] [expr {[gx ea_apd 0] + 0.15}] [gy ea_apu 1]

# xapu drains onto the gate spine
track ea_apu $drain_high {0 2} $mu_x
stack $mu_x $drain_high 2 4

# xapb gate from the pb spine
hline m2 [cx ea_mp1 2] [gx ea_apb 0] [gy ea_apb -1] 0.29
stack [cx ea_mp1 2] [gy ea_apb -1] 2 4

# vin: sources and rings on one track, up the right side to the vin bus
set vin_x 134.5
track ea_apu $vin_low {1} $vin_x
track ea_apd $vin_low {1}
track ea_apb $vin_low {1}
foreach name {apd apb} {
    rect m1 [expr {[cx ea_$name 1] - 0.13}] [expr {$boost_y - 0.4}] [expr {[ring_x ea_$name] + 0.08}] [expr {$boost_y + 0.4}]
}
riser $vin_x $vin_low $vin_y
hline m2 $pmos_end $vin_x $vin_y
foreach {left right} {apu apd apd apb} {
    rect m1 [expr {[ring_x ea_$left] - 0.08}] [expr {$boost_y - 0.15}] \
        [expr {2 * [lindex $::at(ea_$right) 0] - [ring_x ea_$right] + 0.08}] [expr {$boost_y + 0.15}]
}

# place the monitor's rows: deglitch capacitor left of the comparison row, PMOS row over the boost row
set hys_y 75.5
place ea_ce [expr {104.5 - [width_of ea_ce] / 2.0 - 0.2}] $ab_y
set x 100.0
foreach name {eb ib hy i2 el} {
    place ea_$name [expr {$x + [width_of ea_$name] / 2.0}] $hys_y
    set x [expr {$x + [width_of ea_$name]}]
}

# deglitch capacitor: gate on the en spine, everything else on its ring
rect m1 [expr {[right_of ea_ce] - 0.5}] [expr {$ab_y - 0.15}] [expr {[left_of ea_ad] + 0.5}] [expr {$ab_y + 0.15}]
track ea_ce $ab_vss {0 1 2} [cx ea_ad 1]
rect m1 [expr {[cx ea_ce 2] - 0.13}] [expr {$ab_vss - 0.2}] [expr {[ring_x ea_ce] + 0.08}] [expr {$ab_y + 0.4}]
hline m2 [gx ea_ce 0] [gx ea_ce 1] [gy ea_ce 1] 0.29
stack $en_x [gy ea_ce 1] 2 4

# join the PMOS row's rings, strap the stacks' outer columns to their rings
foreach {left right} {eb ib ib hy hy i2 i2 el} {
    rect m1 [expr {[ring_x ea_$left] - 0.08}] [expr {$hys_y - 0.15}] \
        [expr {2 * [lindex $::at(ea_$right) 0] - [ring_x ea_$right] + 0.08}] [expr {$hys_y + 0.15}]
}
foreach name {eb el} {
    set ring_left [expr {2 * [lindex $::at(ea_$name) 0] - [ring_x ea_$name]}]
    rect m1 [expr {$ring_left - 0.08}] [expr {$hys_y - 0.4}] [expr {[cx ea_$name 0] + 0.13}] [expr {$hys_y + 0.4}]
}

# tie each stack's first gate to its middle column and its second gate to its last column
foreach name {eb el} {
    via 1 [cx ea_$name 1] [expr {$hys_y + 0.5}]
    rect m2 [expr {[gx ea_$name 0] - 0.15}] [expr {$hys_y + 0.5}] [expr {[gx ea_$name 0] + 0.15}] [gy ea_$name 1]
    hline m2 [gx ea_$name 0] [cx ea_$name 1] [expr {$hys_y + 0.5}]
    via 1 [cx ea_$name 2] [expr {$hys_y - 0.5}]
    rect m2 [expr {[gx ea_$name 1] - 0.15}] [gy ea_$name -1] [expr {[gx ea_$name 1] + 0.15}] [expr {$hys_y - 0.5}]
    hline m2 [gx ea_$name 1] [cx ea_$name 2] [expr {$hys_y - 0.5}]
}

# vin on one track from xib to xi2, fed from the boost row's track
set hys_vin [expr {$hys_y - 0.6}]
set hys_drain [expr {$hys_y + 0.6}]
track ea_ib $hys_vin {1 3} [cx ea_i2 1]
foreach name {hy i2} {
    rect m1 [expr {[cx ea_$name 1] - 0.13}] [expr {$hys_y - 0.4}] [expr {[ring_x ea_$name] + 0.08}] [expr {$hys_y + 0.4}]
}
track ea_hy $hys_vin {1}
track ea_i2 $hys_vin {1}
riser 118.0 $vin_low $hys_vin

# en onto the xib gates from the en spine
hline m2 $en_x [gx ea_ib 3] [gy ea_ib -1] 0.29
stack $en_x [gy ea_ib -1] 2 4

# enb on metal3 over the row: xib drains, the stack's top, the xhy and xi2 gates, and the rhigh to vss
set enb_y 80.5
track ea_ib $hys_drain {0 2 4}
riser [cx ea_ib 4] $hys_drain $enb_y
riser [gx ea_eb 1] [gy ea_eb 1] $enb_y {g-}
riser [gx ea_hy 0] [gy ea_hy 1] $enb_y {g-}
hline m2 [gx ea_hy 0] [gx ea_i2 0] [gy ea_hy 1] 0.29

# en2: xi2 drain and the switch's gate, to the rhigh from the column
set en2_y 81.5
track ea_i2 $hys_drain {0}
riser [cx ea_i2 0] $hys_drain $en2_y
riser [gx ea_mu 3] $en2_y [gy ea_mu -1] {-g}

# vtop: xhy drain down to a track over the pair and across to the divider's tap
set vtop_y 70.0
track ea_hy $hys_drain {0}
riser [cx ea_hy 0] $vtop_y $hys_drain
set tap_x [expr {([unit_x $rd_x 20 1] + [unit_x $rd_x 20 2]) / 2.0}]
via 1 $tap_x $rd_top
riser $tap_x $rd_top $vtop_y
hline m2 $tap_x [cx ea_hy 0] $vtop_y

# enlo: the last stack's top gate out to the right
set enlo_y 79.5
set enlo_x 129.5
riser [gx ea_el 1] [gy ea_el 1] $enlo_y {g-}
hline m2 [gx ea_el 1] $enlo_x $enlo_y

# place the three rhigh arrays of the switch's rails in the right column
# Each is 20 units of 40 um in series, ends at the top.
set rh_top_y 74.0
set rh_low_y 26.0
set rh [dict create rb {142.0 74.0} rel {164.0 74.0} re2 {143.0 26.0}]
dict for {name spot} $rh {
    lassign $spot x0 y0
    getcell ea_rh child 0 0 parent [um $x0] [um $y0] 0
    set top [head $y0 40 1]
    set bottom [head $y0 40 -1]
    for {set i 0} {$i < 19} {incr i} {
        strap $x0 20 $i [expr {$i + 1}] [expr {$i % 2 ? $top : $bottom}]
    }
}

# rb: enb at its first unit, vss at its last
lassign [dict get $rh rb] x0 y0
set x [unit_x $x0 20 0]
via 1 $x [head $y0 40 1]
riser $x [head $y0 40 1] $enb_y
hline m3 [gx ea_eb 1] [gx ea_hy 0] $enb_y
stack [gx ea_hy 0] $enb_y 3 4
stack $x $enb_y 3 4
hline m4 [gx ea_hy 0] $x $enb_y
set x [unit_x $x0 20 19]
rect m1 [expr {$x - 0.23}] [head $y0 40 1] [expr {$x + 0.23}] [expr {$top_edge - 0.5}]

# rel: enlo at its first unit, vss at its last
lassign [dict get $rh rel] x0 y0
set rel_x [unit_x $x0 20 0]
via 1 $rel_x [head $y0 40 1]
riser $rel_x [head $y0 40 1] [dict get $low enlo_mid]
set x [unit_x $x0 20 19]
rect m1 [expr {$x - 0.23}] [head $y0 40 1] [expr {$x + 0.23}] [expr {$top_edge - 0.5}]

# re2: en2 at its first unit, enlo at its last
lassign [dict get $rh re2] x0 y0
set x [unit_x $x0 20 0]
via 1 $x [head $y0 40 1]
riser $x [head $y0 40 1] $en2_y
hline m2 [gx ea_mu 3] $x $en2_y
set re2_x [unit_x $x0 20 19]
via 1 $re2_x [head $y0 40 1]
riser $re2_x [head $y0 40 1] [dict get $low enlo_mid]

# enlo trunk: xre's far end along the bottom, up the column's left side, across to rel and re2
set x [unit_x $re_x 16 0]
via 1 $x $re_bottom
rect m2 [expr {$x - 0.2}] [dict get $low enlo] [expr {$x + 0.2}] $re_bottom
hline m2 $x $enlo_x [dict get $low enlo]
via 2 $enlo_x [dict get $low enlo]
via 2 $enlo_x [dict get $low enlo_mid]
via 2 $enlo_x $enlo_y
vline m3 $enlo_x [dict get $low enlo] $enlo_y
hline m2 $enlo_x $rel_x [dict get $low enlo_mid]

# lay the channel buses
bus [dict get $a tail] [unit_x $rs_x 2 1] [cx ea_mt 0] [cx ea_pair 1]
bus [dict get $a vrep] [unit_x $rs_x 2 0] [cx ea_mc1 1]
bus [dict get $a vout] [cx ea_mb2 2] [cx ea_q 2]
bus [dict get $a qt] [cx ea_qt 0] [cx ea_q 1]
bus [dict get $a pb] [cx ea_mp1 2] [cx ea_mb1 0]
bus [dict get $a comp] [cx ea_pair 2] [cx ea_ms2 0]
bus [dict get $a ct] [cx ea_ct 0] [cx ea_c2 1] [cx ea_c1 1]
bus [dict get $b en] [unit_x $re_x 16 15] [dict get $lane en]
bus [dict get $b vdiv] [unit_x $rd_x 20 8] $edge_x
bus [dict get $c fb] $fb_x [gx ea_q 3]
bus [dict get $c ref] [gx ea_pair 2] [expr {[gx ea_q 1] + 0.6}] [cx ea_c2 1]
bus [dict get $c qd] [dict get $lane qd] [cx ea_q 4] $qd_up_x
bus [dict get $c vcas] $vcas_x [cx ea_mp2 0]
bus [dict get $c cd] $cd_x [cx ea_c1 0]
bus [dict get $c en] [dict get $lane en] $en_x [cx ea_c2 0]
bus [dict get $c gate] [cx ea_m4 2] $gate_x $mu_x
bus [dict get $c vout] [dict get $lane vout] [cx ea_q 0] [cx ea_qp3 1]

# draw the substrate ring around the block
ptap 0.5 0.5 [expr {$right_edge - 0.5}] 1.0
ptap 0.5 [expr {$top_edge - 1.0}] [expr {$right_edge - 0.5}] [expr {$top_edge - 0.5}]
ptap 0.5 1.0 1.0 [expr {$top_edge - 1.0}]
ptap [expr {$right_edge - 1.0}] 1.0 [expr {$right_edge - 0.5}] [expr {$top_edge - 1.0}]

# label the ports in the schematic's order
pin vin 1 m2 [expr {[unit_x $rd_x 20 0] + 1.0}] [expr {$vin_y - 0.15}] [expr {[unit_x $rd_x 20 0] + 1.4}] [expr {$vin_y + 0.15}]
pin vss 2 m1 0.5 0.5 1.0 1.0
pin ibias 3 m2 [cx ea_mb0 0] [expr {$ibias_y - 0.1}] [expr {[cx ea_mb0 0] + 0.3}] [expr {$ibias_y + 0.1}]
pin ref 4 m2 90.0 [expr {[dict get $c ref] - 0.1}] 90.4 [expr {[dict get $c ref] + 0.1}]
pin fb 5 m3 [expr {$fb_x - 0.1}] 45.0 [expr {$fb_x + 0.1}] 45.4
pin gate 6 m2 95.0 [expr {[dict get $c gate] - 0.1}] 95.4 [expr {[dict get $c gate] + 0.1}]
pin comp 7 m3 [expr {[cx ea_pair 2] - 0.1}] 44.0 [expr {[cx ea_pair 2] + 0.1}] 44.4
pin vout 8 m2 70.0 [expr {[dict get $c vout] - 0.1}] 70.4 [expr {[dict get $c vout] + 0.1}]

select top cell
gds write error_amp.gds
quit -noprompt
