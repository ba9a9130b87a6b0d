# trim_divider layout

drc off

# geometry in um
# The rppd array is centred on the origin: column c, row r has its centre at (X c, Y r).
set pitch_x 1.48
set pitch_y 2.38
set columns 22
set rows 31
set tap_column 20
set band_split 21
set level_x0 22.0
set level_pitch 5.0
set strip 0.255
set pad 1.22
set inv_p_y 38.9
set inv_n_y 40.3

proc um {value} {format %.3fum $value}
proc X {column} {expr {($column - 10.5) * $::pitch_x}}
proc Y {row} {expr {($row - 15) * $::pitch_y}}
proc gap {row} {expr {[Y $row] - $::pitch_y / 2}}
proc level_x {level} {expr {$::level_x0 + $level * $::level_pitch}}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# paint one cut with square pads on the metals listed
proc cut {type x y metals {half 0.2}} {
    foreach metal $metals {
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stack cuts from metal "from" up to metal "to", with no pad on "from" where it is narrow
proc stack {x y from to {first_pad 1}} {
    for {set level $from} {$level < $to} {incr level} {
        set metals [list m[expr {$level + 1}]]
        if {$level > $from || $first_pad} {lappend metals m$level}
        cut via$level $x $y $metals
    }
}

proc place {cell x y {orient 0}} {
    getcell $cell child 0 0 parent [um $x] [um $y] $orient
}

proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc ptap {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::subconn_draw
}

# device cells
load trim_switch -force
box values 0 0 0 0
sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] \
    {w 2 l 0.13 nf 1 doports 0 viasrc 0 viadrn 0 viagate 0}]

# Each inverter half has its gate contact on the side facing the other half.
load trim_inv_p -force
box values 0 0 0 0
sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] \
    {w 1 l 0.13 nf 1 doports 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}]

load trim_inv_n -force
box values 0 0 0 0
sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
    {w 0.5 l 0.13 nf 1 doports 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1}]

load trim_cap -force
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 17.3 l 17.3 nx 1 ny 1 doports 0}]

load trim_divider -force

# draw the unit array, 31 rows of 22 units
box values 0 0 0 0
sg13g2::rppd_draw [dict create w 1 l 1 m $rows nx $columns bar 0 guard 0]

# chain helpers: jumper across a row gap, strap between neighbouring heads
proc jumper {column row} {
    rect m1 [expr {[X $column] - 0.48}] [expr {[Y [expr {$row - 1}]] + 0.70}] \
        [expr {[X $column] + 0.48}] [expr {[Y $row] - 0.70}]
}

proc strap {column1 column2 row side} {
    if {$side eq "top"} {
        set y1 [expr {[Y $row] + 0.70}]
        set y2 [expr {[Y $row] + 1.00}]
    } else {
        set y1 [expr {[Y $row] - 1.00}]
        set y2 [expr {[Y $row] - 0.70}]
    }
    rect m1 [expr {[X $column1] - 0.48}] $y1 [expr {[X $column2] + 0.48}] $y2
}

# wire the bottom leg: tap31, then up column 19 and on in a serpentine, 385 units to vss
strap 19 20 0 bottom
for {set column 19} {$column >= 2} {incr column -1} {
    for {set row 1} {$row < $band_split} {incr row} {jumper $column $row}
    if {$column % 2} {
        strap [expr {$column - 1}] $column [expr {$band_split - 1}] top
    } else {
        strap [expr {$column - 1}] $column 0 bottom
    }
}
for {set row 1} {$row <= 6} {incr row} {jumper 1 $row}

# wire the top leg: vout into column 1 at row 27, 184 units to tap0
for {set row 28} {$row < $rows} {incr row} {jumper 1 $row}
for {set column 2} {$column <= 19} {incr column} {
    for {set row [expr {$band_split + 1}]} {$row < $rows} {incr row} {jumper $column $row}
}
for {set column 1} {$column <= 19} {incr column 2} {
    strap $column [expr {$column + 1}] [expr {$rows - 1}] top
    if {$column < 19} {
        strap [expr {$column + 1}] [expr {$column + 2}] $band_split bottom
    }
}

# wire the tap string, tap k at the gap over row 30 - k
for {set row 1} {$row < $rows} {incr row} {jumper $tap_column $row}
set tap_y {}
for {set tap 0} {$tap < 32} {incr tap} {lappend tap_y [gap [expr {31 - $tap}]]}
rect m1 [expr {[X $tap_column] - 0.25}] [expr {[gap 0] - 0.2}] \
    [expr {[X $tap_column] + 0.25}] [expr {[Y 0] - 0.70}]
rect m1 [expr {[X $tap_column] - 0.25}] [expr {[Y 30] + 0.70}] \
    [expr {[X $tap_column] + 0.25}] [expr {[gap 31] + 0.2}]

# short every dummy on itself: the end columns and the spare slots of column 1
set bottom_rail 37.5
foreach column {0 21} {
    rect m1 [expr {[X $column] - 0.48}] -$bottom_rail [expr {[X $column] + 0.48}] [expr {[Y 30] + 0.86}]
}
rect m1 [expr {[X 1] - 0.48}] [expr {[Y 6] + 0.70}] [expr {[X 1] + 0.48}] [expr {[Y 26] + 0.86}]
foreach row {10 24} {
    rect m1 [X 0] [expr {[gap $row] - 0.15}] [X 1] [expr {[gap $row] + 0.15}]
}

# substrate ties and vss rails on three sides
set left_tie -17.1
set top_rail_y 41.2
set right_edge 45.4
ptap -17.5 -38.0 $left_tie 41.95
ptap -17.5 -38.0 15.0 -37.6
ptap -17.5 41.45 45.3 41.95
rect m1 -17.65 -38.1 [expr {[X 21] + 0.48}] -$bottom_rail
rect m1 -17.65 -38.1 -16.95 42.2
rect m1 -17.65 $top_rail_y 45.35 42.2

# take vout from the bottom head of row 27 up to a rail over the array
rect m1 [expr {[X 1] - 0.48}] [expr {[Y 27] - 1.16}] [expr {[X 1] + 0.48}] [expr {[Y 27] - 0.70}]
cut via1 [X 1] [expr {[Y 27] - 0.93}] {m2}
rect m2 [expr {[X 1] - 0.2}] [expr {[Y 27] - 1.13}] [expr {[X 1] + 0.2}] 37.8
rect m2 -18.5 37.4 18.3 37.8
cut via1 18.1 37.6 {m2}

# nwell of the selector and inverters, tied to vout on both sides
rect nwell 17.1 -37.7 $right_edge [expr {$inv_p_y + 0.715}]
ntap 17.67 -37.3 18.53 37.85
ntap 44.07 -37.3 44.93 37.85
rect m1 17.55 37.55 45.05 37.85

# bring every tap out on metal3 to the first selector level
foreach y $tap_y {
    stack [X $tap_column] $y 1 3
    rect m3 [X $tap_column] [expr {$y - 0.15}] [level_x 0] [expr {$y + 0.15}]
}

# widen both gate contacts of a switch to take a via
proc place_switch {x y} {
    place trim_switch $x $y 90
    rect m1 [expr {$x - 1.45}] [expr {$y - 0.2}] [expr {$x - 1.115}] [expr {$y + 0.2}]
    rect m1 [expr {$x + 1.115}] [expr {$y - 0.2}] [expr {$x + 1.45}] [expr {$y + 0.2}]
}

# selector tree, level 0 at the taps and level 4 at fb
# A switch sits on its child's line with the parent side facing its partner. The even child
# takes tt on the left pad, the odd child tb on the right.
set child_y $tap_y
for {set level 0} {$level < 5} {incr level} {
    set xc [level_x $level]
    set parent_y {}
    foreach {even odd} $child_y {
        set toward [expr {$odd > $even ? 1 : -1}]
        set even_y [expr {$even + $toward * $strip}]
        set odd_y [expr {$odd - $toward * $strip}]
        place_switch $xc $even_y
        place_switch $xc $odd_y
        stack $xc $even 1 3 0
        stack $xc $odd 1 3 0
        cut via1 [expr {$xc - $pad}] $even_y {}
        cut via1 [expr {$xc + $pad}] $odd_y {}

        set mid [expr {($even + $odd) / 2}]
        set reach [expr {abs($odd - $even) / 2 - 2 * $strip + 0.13}]
        rect m1 [expr {$xc - 0.3}] [expr {$mid - $reach}] [expr {$xc + 0.3}] [expr {$mid + $reach}]
        stack $xc $mid 1 3
        rect m3 $xc [expr {$mid - 0.15}] [expr {$level < 4 ? [level_x [expr {$level + 1}]] : 47.5}] [expr {$mid + 0.15}]
        lappend parent_y $mid
    }

    # gate lines from the lowest switch up to the inverters
    set bottom [expr {[tcl::mathfunc::min {*}$child_y] - 0.5}]
    rect m2 [expr {$xc - $pad - 0.15}] $bottom [expr {$xc - $pad + 0.15}] [expr {$inv_p_y + 0.055}]
    rect m2 [expr {$xc + $pad - 0.15}] $bottom [expr {$xc + $pad + 0.15}] [expr {$inv_n_y + 0.245}]
    set child_y $parent_y
}

# TRIM inverters over their levels, complement output on the left
proc inverter {x} {
    global inv_p_y inv_n_y top_rail_y
    place trim_inv_p $x $inv_p_y
    place trim_inv_n $x $inv_n_y
    rect m1 [expr {$x - 0.13}] [expr {$inv_p_y + 0.545}] [expr {$x + 0.13}] [expr {$inv_n_y - 0.295}]
    rect poly [expr {$x - 0.15}] [expr {$inv_p_y + 0.7}] [expr {$x + 0.15}] [expr {$inv_n_y - 0.45}]
    rect m1 [expr {$x - 0.385}] 37.55 [expr {$x - 0.125}] [expr {$inv_p_y - 0.4}]
    rect m1 [expr {$x - 0.385}] [expr {$inv_n_y + 0.2}] [expr {$x - 0.125}] $top_rail_y
    cut via1 [expr {$x + 0.255}] [expr {$inv_p_y - 0.095}] {}
    cut via1 [expr {$x + 0.255}] [expr {$inv_n_y + 0.095}] {}
    rect m2 [expr {$x + 0.105}] [expr {$inv_p_y - 0.245}] [expr {$x + 0.405}] [expr {$inv_n_y + 0.245}]
}

set arm_y [expr {$inv_p_y + 0.825}]
for {set bit 0} {$bit < 5} {incr bit} {
    set xc [level_x $bit]
    inverter [expr {$xc - 1.0}]
    inverter [expr {$xc + 1.0}]

    # tt jog from the left output to its gate line
    rect m2 [expr {$xc - $pad - 0.15}] [expr {$inv_p_y - 0.245}] [expr {$xc - 0.595}] [expr {$inv_p_y + 0.055}]

    # tb into the left inverter over metal3
    rect m1 [expr {$xc - 2.0}] [expr {$arm_y - 0.15}] [expr {$xc - 1.0}] [expr {$arm_y + 0.15}]
    stack [expr {$xc - 1.8}] $arm_y 1 3
    cut via2 [expr {$xc + 1.255}] $arm_y {m3} 0.15
    rect m3 [expr {$xc - 2.0}] [expr {$arm_y - 0.15}] [expr {$xc + 1.405}] [expr {$arm_y + 0.15}]

    # trim pin into the right inverter on metal4
    rect m1 [expr {$xc + 1.0}] [expr {$arm_y - 0.15}] [expr {$xc + 2.1}] [expr {$arm_y + 0.15}]
    stack [expr {$xc + 1.85}] $arm_y 1 4
    rect m4 [expr {$xc + 1.7}] $arm_y [expr {$xc + 2.0}] 42.6
}

# feed-forward capacitor over the selector, top plate on fb
set cap_x 27.5
place trim_cap $cap_x 0
stack 18.1 0 1 5
rect m5 17.9 -0.3 [expr {$cap_x - 9.0}] 0.3
stack 47.5 0 3 5
rect via5 47.18 -0.32 47.82 0.32
rect m6 [expr {$cap_x + 8.0}] -0.9 48.4 0.9

# ports in the schematic's order, every one on metal
proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
pin vout 1 m2 -18.5 37.4 -18.1 37.8
pin vss 2 m1 -17.65 41.2 -17.25 42.2
pin fb 3 m3 47.3 -0.15 47.7 0.15
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {[level_x $bit] + 1.7}]
    pin trim$bit [expr {$bit + 4}] m4 $x 42.2 [expr {$x + 0.3}] 42.6
}

select top cell
gds write trim_divider.gds
quit -noprompt
