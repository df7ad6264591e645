crashbackups stop
drc off
snap internal
source layout/draw.tcl
set port_order {D4 D3 D2 D1 D0 ILAD OUT VDD VSS}

# HELPERS
# Metal 1 onto a local interconnect strip
proc pin0 {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc vline {layer x y0 y1 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc hline {layer y x0 x1 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

# Tap strip with its contacts on local interconnect only, so that metal 1 crosses it freely.
proc strip {diff contact y x0 x1} {
    rect $diff $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect $contact [expr {$x0 + 0.3}] [expr {$y - 0.15}] [expr {$x1 - 0.3}] [expr {$y + 0.15}]
    rect li [expr {$x0 + 0.2}] [expr {$y - 0.25}] [expr {$x1 - 0.2}] [expr {$y + 0.25}]
}

# DEVICE CELLS
# The string and its two dummies are one generator row of 34 units, 3.33 um apart.
set unit_l 3.5
set string_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l $unit_l nx 34 guard 1 viagl 100 viagr 100 viagt 96 viagb 96]
set switch_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]
set inv_n_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 1]
set inv_p_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]

cellname create bb_ladder
load bb_ladder

# FLOORPLAN
# Transistors are turned a quarter so that each has its source pad on top, its drain pad below
# and its gate pad to the west. Rows run down from the string, one per bit, 3.2 um apart.
set string_y [expr {3.0 + $unit_l / 2 + 2.73}]
set pitch 3.33
set row_pitch 3.2
set gate_rise 0.75
set track 1.6
set x_nmos -55.2
set x_pmos -57.6
set x_vdd -59.2
set x_west -60.2
set x_vss 56.935
proc gap_x {j} { return [expr {($j - 16) * $::pitch}] }
proc unit_x {i} { return [expr {($i - 16.5) * $::pitch}] }
proc row_y {b} { return [expr {-$b * $::row_pitch}] }

# STRING
# Unit i of the row is R(i-1); units 0 and 33 are dummies. R(k) runs from tap k to tap k+1, so
# odd taps join two units at the top and even taps at the bottom. Every gap carries a metal 2
# line over its whole height, so each unit sees the same metal, and the taps go down on these
# lines to the switch row.
place $string_cell 0 $string_y
# The generator snaps its end contacts, so straps keep to the middle 1.8 um of each 2 um end.
set head_mid [expr {$unit_l / 2 + 1.0}]
set head_top_mid [expr {$string_y + $head_mid}]
set head_bottom_mid [expr {$string_y - $head_mid}]
set head_top [list [expr {$head_top_mid - 0.9}] [expr {$head_top_mid + 0.9}]]
set head_bottom [list [expr {$head_bottom_mid - 0.9}] [expr {$head_bottom_mid + 0.9}]]
set head_outer [expr {$head_mid + 0.9}]
for {set j 0} {$j < 32} {incr j} {
    set x [gap_x $j]
    if {$j % 2} {
        lassign $head_top y0 y1
        set y_via $head_top_mid
    } else {
        lassign $head_bottom y0 y1
        set y_via $head_bottom_mid
    }
    rect m1 [expr {$x - 0.26}] $y0 [expr {$x + 0.26}] $y1
    pin1 $x $y_via
    vline m2 $x $track [lindex $head_top 1] 0.3
}

# ILAD at R31's bottom end, which faces the east dummy across the last gap: a half strap only.
set x_ilad [expr {[gap_x 32] - 0.08}]
rect m1 [expr {[gap_x 32] - 0.26}] [lindex $head_bottom 0] [expr {[gap_x 32] + 0.05}] [lindex $head_bottom 1]
pin1 $x_ilad $head_bottom_mid
vline m2 $x_ilad $head_bottom_mid [expr {$string_y + $head_outer + 1.5}] 0.3
tag ILAD m2 [expr {$x_ilad - 0.15}] [expr {$string_y + $head_outer + 1.1}] [expr {$x_ilad + 0.15}] [expr {$string_y + $head_outer + 1.5}]

# The ring's metal 1 sides stop short of its corners, so they are joined here.
set ring_in [expr {$unit_l / 2 + 2.53}]
set ring_out [expr {$unit_l / 2 + 2.76}]
foreach side {-1 1} {
    foreach {x0 x1} {-57.05 -54.6 54.6 57.05} {
        rect m1 $x0 [expr {$string_y + $side * $ring_in}] $x1 [expr {$string_y + $side * $ring_out}]
    }
}

# Dummies: both ends to the ring. The west dummy's bottom end is also R0's, so the string's
# current reaches the VSS port there on a few squares of metal 1, and the ring's metal 1 carries
# only the taps' and inverters' currents.
foreach {x0 x1} [list -57.05 [expr {[unit_x 0] - 1.405}] [expr {[unit_x 33] + 1.405}] 57.05] {
    foreach span [list $head_top $head_bottom] {
        lassign $span y0 y1
        rect m1 $x0 $y0 $x1 $y1
    }
}

# SWITCH TREE
# Switch j of level b picks node j of the level above with bit b (odd j) or its complement
# (even j). Each sits midway between the two switches it follows, and their drains meet on a
# metal 2 track 1.6 um below the row, which is also the next row's source level.
for {set j 0} {$j < 32} {incr j} { set column(0,$j) [gap_x $j] }
for {set b 1} {$b < 5} {incr b} {
    for {set j 0} {$j < [expr {32 >> $b}]} {incr j} {
        set column($b,$j) [expr {($column([expr {$b - 1}],[expr {2 * $j}]) + $column([expr {$b - 1}],[expr {2 * $j + 1}])) / 2.0}]
    }
}
for {set b 0} {$b < 5} {incr b} {
    set y [row_y $b]
    set count [expr {32 >> $b}]
    set last_odd 0
    set last_even 0
    for {set j 0} {$j < $count} {incr j} {
        set x $column($b,$j)
        getcell $switch_cell 90 child 0 0 parent [um [expr {$x - 0.155}]] [um $y]
        vline m1 $x [expr {$y + 0.2}] [expr {$y + $track}]
        pin1 $x [expr {$y + $track}]
        vline m1 $x [expr {$y - 0.2}] [expr {$y - $track}]
        pin1 $x [expr {$y - $track}]
        set gate [expr {$x - 0.775}]
        set rise [expr {$j % 2 ? $gate_rise : -$gate_rise}]
        rect m1 [expr {$gate - 0.115}] [expr {$y + min(0, $rise)}] [expr {$gate + 0.115}] [expr {$y + max(0, $rise)}]
        pin1 $gate [expr {$y + $rise}]
        if {$j % 2} { set last_odd $gate } else { set last_even $gate }
    }
    for {set j 0} {$j < $count} {incr j 2} {
        hline m2 [expr {$y - $track}] [expr {$column($b,$j) - 0.16}] [expr {$column($b,[expr {$j + 1}]) + 0.16}]
    }

    # bit inverter at the west end of the row
    getcell $inv_n_cell 90 child 0 0 parent [um $x_nmos] [um $y]
    getcell $inv_p_cell 90 child 0 0 parent [um $x_pmos] [um $y]
    set n_col [expr {$x_nmos + 0.155}]
    set p_col [expr {$x_pmos + 0.18}]
    foreach gate [list [expr {$x_nmos - 0.37}] [expr {$x_pmos - 0.64}]] {
        rect m1 [expr {$gate - 0.115}] $y [expr {$gate + 0.115}] [expr {$y + $gate_rise}]
        pin1 $gate [expr {$y + $gate_rise}]
    }
    foreach col [list $n_col $p_col] {
        vline m1 $col [expr {$y - 0.2}] [expr {$y - $gate_rise}]
        pin1 $col [expr {$y - $gate_rise}]
    }
    vline m1 $n_col [expr {$y + 0.2}] [expr {$y + $track}]
    pin0 $n_col [expr {$y + $track}]
    vline m1 $p_col [expr {$y + 0.2}] [expr {$y + $track}]

    # gate lines: the bit from its port, the complement from the inverter
    hline m2 [expr {$y + $gate_rise}] $x_west [expr {$last_odd + 0.16}]
    hline m2 [expr {$y - $gate_rise}] [expr {$p_col - 0.16}] [expr {$last_even + 0.16}]
    tag D$b m2 $x_west [expr {$y + $gate_rise - 0.16}] [expr {$x_west + 0.3}] [expr {$y + $gate_rise + 0.16}]
}
set y_out [expr {[row_y 4] - $track}]
tag OUT m2 [expr {$column(4,0) - 0.16}] [expr {$y_out - 0.16}] [expr {$column(4,1) + 0.16}] [expr {$y_out + 0.16}]

# TAPS
# A substrate strip above every row and below the last, joined to the string's ring by a metal 1
# spine on the east side; an n-well column on the west holds the inverters' PMOS and their taps.
set strip_west [expr {$x_nmos - 0.7}]
for {set b 0} {$b <= 5} {incr b} {
    set y [expr {[row_y $b] + $track}]
    strip psd psc $y $strip_west 57.3
    pin0 $x_vss $y
    strip nsd nsc $y [expr {$x_vdd - 0.5}] [expr {$x_pmos + 0.8}]
    pin0 $x_vdd $y
    hline m1 $y $x_vdd [expr {$x_pmos + 0.295}] 0.29
}
rect nwell [expr {$x_vdd - 0.7}] [expr {[row_y 5] + $track - 0.5}] [expr {$x_pmos + 1.3}] [expr {$track + 0.5}]
vline m1 $x_vss [expr {[row_y 5] + $track - 0.2}] $string_y
vline m1 $x_vdd [expr {[row_y 5] + $track - 0.2}] [expr {$track + 0.2}] 0.3
tag VDD m1 [expr {$x_vdd - 0.15}] [expr {$track - 0.2}] [expr {$x_vdd + 0.15}] [expr {$track + 0.2}]
tag VSS m1 -57.05 [lindex $head_bottom 0] [expr {[unit_x 0] - 1.405}] [lindex $head_bottom 1]

# OUTPUT
gds write build/layout/bb_ladder.gds
quit -noprompt
