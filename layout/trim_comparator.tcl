crashbackups stop
drc off
snap internal
source layout/draw.tcl
set port_order {REP ICMP ICOMP OUT VDD VSS}

# HELPERS
proc pin2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc pin3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
}

# Horizontal (h) or vertical (v) strap of a given width centred on a line.
proc strap {layer dir at from to {width 0.4}} {
    set half [expr {$width / 2.0}]
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    if {$dir eq "h"} {
        rect $layer $low [expr {$at - $half}] $high [expr {$at + $half}]
    } else {
        rect $layer [expr {$at - $half}] $low [expr {$at + $half}] $high
    }
}

# DEVICE CELLS
# Every transistor has its own guard ring, with metal 1 on the ring's left and right sides.
set ring_options {guard 1 viagl 100 viagr 100}
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 l 8.55 nx 11 m 11 guard 0]
set load_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 107.3 nx 4 guard 0]
set pair_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 10 l 2 nf 1 {*}$ring_options]
set tail_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 10 l 1 nf 2 {*}$ring_options]
set second_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 1 {*}$ring_options]
set sink_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 2 nf 1 {*}$ring_options]
set mirror_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 1 {*}$ring_options]
set invn_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 {*}$ring_options]
set invp_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 {*}$ring_options]

cellname create trim_comparator
load trim_comparator

# SENSE RESISTOR ARRAY
# One generator cell of 11 x 11 equal units, centred on the origin, with dummies all round. R_ref
# is the centre row, so it shares the array's centroid with R_rep, whose strings are vertical
# pairs of units in the two row pairs above it and the two below.
set pitch_x 6.21
set pitch_y 13.23
place $unit_cell 0 0

proc unit_x {i} { return [expr {($i - 5) * $::pitch_x}] }
proc unit_y {j} { return [expr {(5 - $j) * $::pitch_y}] }

# Metal 1 over a unit end, top (t) or bottom (b), as the generator draws it.
proc head {i j side} {
    set x [unit_x $i]
    set y [unit_y $j]
    if {$side eq "t"} {
        return [list [expr {$x - 2.845}] [expr {$y + 4.25}] [expr {$x + 2.845}] [expr {$y + 6.295}]]
    }
    return [list [expr {$x - 2.845}] [expr {$y - 6.295}] [expr {$x + 2.845}] [expr {$y - 4.25}]]
}

# Every active unit end is contacted alike, by via 1 over the whole end to a metal 2 pad.
for {set i 1} {$i <= 9} {incr i} {
    for {set j 1} {$j <= 9} {incr j} {
        foreach side {t b} {
            lassign [head $i $j $side] x0 y0 x1 y1
            rect m2 $x0 $y0 $x1 $y1
            via via1 $x0 $y0 $x1 $y1
        }
    }
}

# Dummies: the outer ring of units lies under one metal 1 frame, which ties both ends of each to
# the tap ring (VSS).
set inner_x [expr {[unit_x 1] - 3.365}]
set inner_y [expr {[unit_y 1] + 6.935}]
rect m1 -36.2 $inner_y 36.2 74.7
rect m1 -36.2 -74.7 36.2 [expr {-$inner_y}]
rect m1 -36.2 -74.7 $inner_x 74.7
rect m1 [expr {-$inner_x}] -74.7 36.2 74.7
ring psd psc -36 -74.5 36 74.5

# R_rep strings: VDD end, the joined middle (metal 1 and 2 across the gap) and the REP end.
# The row pairs below R_ref mirror those above it.
set vdd_ends {}
set rep_ends {}
foreach {upper lower vdd_side} {1 2 t 3 4 t 6 7 b 8 9 b} {
    for {set i 1} {$i <= 9} {incr i} {
        lassign [head $i $upper b] x0 y0 x1 y1
        lassign [head $i $lower t] - - - y_top
        rect m1 $x0 $y_top $x1 $y1
        rect m2 $x0 $y_top $x1 $y1
        if {$vdd_side eq "t"} {
            lappend vdd_ends [head $i $upper t]
            lappend rep_ends [head $i $lower b]
        } else {
            lappend rep_ends [head $i $upper t]
            lappend vdd_ends [head $i $lower b]
        }
    }
}

# R_ref serpentine, one unit a column: top and bottom nets of each unit. Ends of one net in
# neighbouring columns are joined on metal 1 and 2.
set ref_units {{VDD REF1} {REF2 REF1} {REF2 REF3} {REF4 REF3} {REF4 REF5} {REF6 REF5} {REF6 REF7} {REF8 REF7} {REF8 ICMP}}
for {set i 1} {$i < 9} {incr i} {
    foreach side {t b} index {0 1} {
        set net [lindex $ref_units [expr {$i - 1}] $index]
        if {$net ne [lindex $ref_units $i $index]} continue
        lassign [head $i 5 $side] x0 y0 x1 y1
        lassign [head [expr {$i + 1}] 5 $side] x2
        rect m1 $x1 $y0 $x2 $y1
        rect m2 $x1 $y0 $x2 $y1
    }
}
for {set i 1} {$i <= 9} {incr i} {
    foreach side {t b} index {0 1} {
        if {[lindex $ref_units [expr {$i - 1}] $index] eq "VDD"} { lappend vdd_ends [head $i 5 $side] }
    }
}

# REP PLATE (metal 3) AND VDD PLATE (metal 4)
# REP ends drop onto the metal 3 plate over the whole array. VDD ends rise through holes in it on
# metal 3 islands to the metal 4 plate above, which R_ref's top end shares with R_rep.
rect m3 -35.5 -84 35.5 73
foreach end $vdd_ends {
    lassign $end x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    box [um [expr {$x - 2.1}]] [um [expr {$y0 - 0.5}]] [um [expr {$x + 2.1}]] [um [expr {$y1 + 0.5}]]
    erase m3
    rect m3 [expr {$x - 1.6}] $y0 [expr {$x + 1.6}] $y1
    via via2 [expr {$x - 1.6}] $y0 [expr {$x + 1.6}] $y1
    via via3 [expr {$x - 1.6}] $y0 [expr {$x + 1.6}] $y1
}
foreach end $rep_ends { via via2 {*}$end }
rect m4 -35.5 -74 35.5 83

# REP feed: the plate runs on south to a pad, doubled on metal 4 for the route from pa_core.
rect m4 -34 -84 34 -76
via via3 -34 -84 34 -76
tag REP m4 -1 -82 1 -78

# KELVIN LINES
# The REP sense leaves the plate at mid-height on its east edge, where the plate is at the mean
# of the R_rep ends, and carries no current. ICMP leaves R9's end on two lines: the sense to the
# input pair and the feed that the reference current takes to its port.
strap m2 h 2.2 30.0 38.7 0.5
via via2 30.0 1.95 32.0 2.45
lassign [head 9 5 b] x0 y0 x1 y1
strap m2 h -4.65 $x1 39.2
strap m2 h -6.0 $x1 37.8
tag ICMP m2 37.0 -6.2 37.8 -5.8

# INPUT PAIR, ABBA with a dummy at each end
# M4a and M4b (REP) take their gates from above, M5a and M5b (ICMP) from below. Each unit's drain
# faces the row's outer end, so both sides carry current in both directions.
set pair_y 0
set pair_x {42 46.4 50.8 55.2 59.6 64.0}
array set pair_role {1 {FIRSTA TAIL1 REP} 2 {FIRSTB TAIL1 ICMP} 3 {TAIL1 FIRSTB ICMP} 4 {TAIL1 FIRSTA REP}}
array set track {FIRSTA 3.5 FIRSTB 2.5 TAIL1 -3.0 REP 6.8 ICMP -6.8}
foreach x $pair_x { place $pair_cell $x $pair_y }
foreach k {0 5} {
    set x [lindex $pair_x $k]
    rect m1 [expr {$x - 1.83}] -5.76 [expr {$x + 1.83}] 5.76
}
for {set k 1} {$k <= 4} {incr k} {
    set x [lindex $pair_x $k]
    lassign $pair_role($k) left right gate
    pin1 [expr {$x - 1.145}] $track($left)
    pin1 [expr {$x + 1.145}] $track($right)
    set y [expr {$gate eq "REP" ? 5.4 : -5.4}]
    pin1 $x $y
    strap m2 v $x $y $track($gate)
}
for {set k 0} {$k < 5} {incr k} {
    set x [lindex $pair_x $k]
    rect m1 [expr {$x + 1.8}] -5.76 [expr {$x + 2.6}] 5.76
}
strap m2 h $track(FIRSTA) 45.1 71.165
strap m2 h $track(FIRSTB) 49.5 72.335
strap m2 h $track(TAIL1) 47.4 58.6
strap m2 h $track(REP) 38.3 59.76
strap m2 h $track(ICMP) 38.8 55.36
strap m2 v 38.5 1.95 7.0
strap m2 v 39.0 -7.0 -4.45

# TAILS AND BIAS DIODE, M3 (TAIL2), M1 (ICOMP) and M2 (TAIL1)
# The outer fingers are sources, tied to their rings; the middle one is the drain.
set tail_y -20
set tail_x {46 51 56}
foreach x $tail_x {
    place $tail_cell $x $tail_y
    foreach side {-1 1} {
        set x0 [expr {$x + $side * 1.175}]
        set x1 [expr {$x + $side * 1.975}]
        rect m1 [expr {min($x0, $x1)}] [expr {$tail_y - 5}] [expr {max($x0, $x1)}] [expr {$tail_y + 5}]
    }
    rect m1 [expr {$x - 1.125}] [expr {$tail_y + 5.16}] [expr {$x + 1.125}] [expr {$tail_y + 5.39}]
    pin1 $x [expr {$tail_y + 5.4}]
    strap m2 v $x [expr {$tail_y + 5.4}] -13.0
}
rect m1 50.885 [expr {$tail_y + 4.9}] 51.115 [expr {$tail_y + 5.2}]
strap m2 h -13.2 44.8 56.2
tag ICOMP m2 44.8 -13.4 45.6 -13.0
foreach {x0 x1} {47.9 49.1 52.9 54.1} { rect m1 $x0 -25.76 $x1 -14.24 }
pin1 46 -17
strap m2 h -17 45.84 47.7 0.32
pin2 47.5 -17
strap m3 v 47.5 -17 22
pin1 56 -17
pin2 56 -17
strap m3 v 56 -17 -3
pin2 56 -3

# SECOND STAGE AND NMOS MIRROR, M6 M7 (pair), M12 M13 (mirror), M14 (inverter)
set second_y 22
place $second_cell 46 $second_y
place $second_cell 50 $second_y
place $sink_cell 55 $second_y
place $sink_cell 60 $second_y
place $invn_cell 64.5 $second_y
rect m1 64.355 21.0 64.645 21.34

# pair: MIRA and MIRB drains outside, TAIL2 sources facing each other
pin1 45.605 22
pin1 46.395 22
pin1 49.605 22
pin1 50.395 22
strap m2 h 22 46.235 49.765
pin2 47.5 22
strap m2 h 22 44.8 45.765 0.32
pin2 45.0 22
strap m2 h 22 50.235 51.4 0.32
pin2 51.2 22
pin1 46 24.4
strap m2 v 46 24.4 25.6
strap m2 h 25.4 45.8 71.165
pin1 50 19.6
strap m2 v 50 18.2 19.6
strap m2 h 18.4 49.8 72.335

# mirror: M12 a diode, sources to the rings
rect m1 53.17 21 54.0 23
rect m1 58.17 21 59.0 23
rect m1 55.9 22.9 56.26 23.39
pin1 55 23.4
pin1 60 23.4
strap m2 h 23.4 54.84 60.16
pin2 55.5 23.4

# DECIDE from M13's drain to the inverter's gate
pin1 61.145 22
strap m2 v 61.145 21.84 24.2 0.32
strap m2 h 24.0 60.985 64.66
pin1 64.5 22.9
strap m2 v 64.5 22.74 24.2 0.32
pin2 62.5 24.0
strap m3 v 62.5 24.0 36.6

# inverter NMOS: source to the ring, drain (OUT) east to its riser
rect m1 63.595 21.5 64.395 22.5
pin1 64.72 22
strap m2 h 22 64.56 66.7 0.32
pin2 66.5 22
strap m3 v 66.5 22 40
tag OUT m3 66.3 30 66.7 31

foreach {x0 x1} {47.0 49.0 51.0 53.25 56.75 58.25 61.75 63.7} { rect m1 $x0 20.3 $x1 23.7 }

# PMOS ROW, M10 (DECIDE) M8 (MIRA) M9 (MIRB) M11 (SINK) and the inverter PMOS M15
set pmos_y 40
foreach x {44 47.4 50.8 54.2} { place $mirror_cell $x $pmos_y }
place $invp_cell 58.5 $pmos_y
rect m1 58.355 41.205 58.645 41.55
rect nwell 42.3 36.8 59.8 43.2

# sources to the rings
foreach {x0 x1} {42.67 43.5 48.0 48.83 49.37 50.2 52.97 53.7} { rect m1 $x0 38.5 $x1 41.5 }
rect m1 57.595 39.5 58.395 40.5

# MIRA and MIRB: diode joins and gate tracks, fed by risers from the second stage's drains
rect m1 46.64 41.9 46.95 42.435
rect m1 51.25 41.9 51.56 42.435
foreach x {44 47.4 50.8 54.2} { pin1 $x 42.45 }
strap m2 h 42.45 43.84 47.56
strap m2 h 42.45 50.64 54.36
strap m3 v 45.0 22 42.45
pin2 45.0 42.45
strap m3 v 51.2 22 42.45
pin2 51.2 42.45

# DECIDE to M10's drain and M15's gate
pin1 44.645 39.0
strap m2 v 44.645 36.4 39.16 0.32
pin1 58.5 38.55
strap m2 v 58.5 36.4 38.71 0.32
strap m2 h 36.6 44.48 62.7
pin2 62.5 36.6

# SINK from M11's drain down to the NMOS mirror
pin1 54.845 40
strap m2 h 40 54.685 55.7 0.32
pin2 55.5 40
strap m3 v 55.5 23.4 40

# OUT from M15's drain
pin1 58.72 40
strap m2 h 40 58.56 66.7 0.32
pin2 66.5 40

# ring bridges along the row, and VDD from the metal 4 strap
foreach {x0 x1} {45.2 46.2 48.6 49.6 52.0 53.0 55.4 57.7} { rect m1 $x0 38.0 $x1 42.0 }
pin1 49.1 40
pin2 49.1 40
strap m3 v 49.1 40 80
pin3 49.1 80

# LOADS, R82 (FIRSTA) and R83 (FIRSTB) side by side between two dummies
set load_x 71.5
set load_y 16.0
place $load_cell $load_x $load_y
ring psd psc 68.4 -41.0 74.6 73.0
set load_top [expr {$load_y + 53.595}]
set load_bottom [expr {$load_y - 53.595}]
foreach k {0 1 2 3} {
    set x [expr {$load_x + ($k - 1.5) * 1.17}]
    if {$k == 0 || $k == 3} {
        set x0 [expr {$k == 0 ? 68.4 : $x}]
        set x1 [expr {$k == 0 ? $x : 74.6}]
        rect m1 $x0 $load_top $x1 [expr {$load_top + 2.1}]
        rect m1 $x0 [expr {$load_bottom - 2.1}] $x1 $load_bottom
        continue
    }
    foreach {y0 y1} [list $load_top [expr {$load_top + 2.1}] [expr {$load_bottom - 2.1}] $load_bottom] {
        rect m2 [expr {$x - 0.295}] $y0 [expr {$x + 0.295}] $y1
        rect m3 [expr {$x - 0.295}] $y0 [expr {$x + 0.295}] $y1
        rect via1 [expr {$x - 0.17}] [expr {$y0 + 0.15}] [expr {$x + 0.17}] [expr {$y1 - 0.15}]
        rect via2 [expr {$x - 0.17}] [expr {$y0 + 0.15}] [expr {$x + 0.17}] [expr {$y1 - 0.15}]
    }
    rect via3 [expr {$x - 0.17}] [expr {$load_top + 0.15}] [expr {$x + 0.17}] [expr {$load_top + 1.95}]
    set top [expr {$k == 1 ? 25.4 : 18.4}]
    strap m3 v $x [expr {$load_bottom - 1.05}] $top 0.5
    pin2 $x $top
    pin2 $x [expr {$k == 1 ? $track(FIRSTA) : $track(FIRSTB)}]
}

# SUPPLIES
# VDD: the metal 4 plate runs on north to a strap over the transistors and the load tops.
rect m4 35.5 77 75 83
rect m4 69.3 [expr {$load_top - 0.2}] 73.7 83
tag VDD m4 -1 79 1 81

# VSS: the transistor rings join the array's and the loads' tap rings on metal 1.
rect m1 35.9 -1 40.4 1
rect m1 65.8 -1 68.4 1
rect m1 43.9 -25.76 44.3 21.5
rect m1 43.9 20.0 45.15 21.5
tag VSS m1 -36.2 0 -35.8 1

# OUTPUT
gds write build/layout/trim_comparator.gds

# MERGED EXTRACTION
merged_from_gds trim_comparator build/layout/trim_comparator.gds build/layout/trim_comparator_merged.spice build/layout/ext_trim_comparator
quit -noprompt
