crashbackups stop
drc off
snap internal
set gds_file build/layout/pa_core.gds
set merged_file build/layout/pa_core_merged.spice
set ext_dir build/layout/ext

# HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc place {cell x y} { getcell $cell child 0 0 parent [um $x] [um $y] }

# A device flattened into a unit cell, so that the unit's own straps and its fingers share one cell.
proc place_flat {cell x y} {
    select cell [place $cell $x $y]
    flatten -doinplace
    select clear
}

# Port label, numbered in the schematic's port order
proc tag {name layer x0 y0 x1 y1} {
    set order {IN VG VCAS PW OUT REP VDD VSS}
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make [expr {[lsearch $order $name] + 1}]
}

# Metal 1 to metal 4 at one spot, each via inset in its metals.
proc stack {x y {top 4}} {
    rect m1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    if {$top == 4} {
        rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

# Tap strip centred on a line, horizontal (h) or vertical (v), with contacts up to metal 1.
proc tap {diff contact dir at from to} {
    foreach {layer half} [list $diff 0.3 $contact 0.15 li 0.25 mcon 0.1 m1 0.2] {
        if {$dir eq "h"} {
            rect $layer $from [expr {$at - $half}] $to [expr {$at + $half}]
        } else {
            rect $layer [expr {$at - $half}] $from [expr {$at + $half}] $to
        }
    }
}

proc ring {diff contact x0 y0 x1 y1} {
    tap $diff $contact h $y0 [expr {$x0 - 0.3}] [expr {$x1 + 0.3}]
    tap $diff $contact h $y1 [expr {$x0 - 0.3}] [expr {$x1 + 0.3}]
    tap $diff $contact v $x0 $y0 $y1
    tap $diff $contact v $x1 $y0 $y1
}

# Vertical metal 3 stripe tied by via 2 to every metal 2 track of its net that it crosses.
proc stripe {x0 x1 y0 y1 tracks} {
    rect m3 $x0 $y0 $x1 $y1
    foreach {t0 t1} $tracks {
        rect via2 [expr {$x0 + 0.1}] [expr {$t0 + 0.1}] [expr {$x1 - 0.1}] [expr {$t1 - 0.1}]
    }
}

proc bus {x0 x1 y0 y1} { rect m4 $x0 $y0 $x1 $y1 }

proc drop {x0 x1 y0 y1} {
    rect via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.2}] [expr {$x1 - 0.1}] [expr {$y1 - 0.2}]
}

# DEVICE CELLS
set cs_device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 10 guard 0]
set cs_end_device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 guard 0]
set cas_device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 10 l 0.5 nf 10 guard 0]
set r1_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 5.5]
set r2_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 0.7]
set c1_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.5 l 22.5 nx 2 ny 2]
set c2_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 27 l 27 nx 3 ny 3]
set c3_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 26 l 26 nx 2 ny 3]

# UNIT CELLS
# Each unit ties its own fingers together, so an extraction of the hierarchy can merge
# them into one device a unit. The arrays add the shared tracks and stripes on top.
array set cs_track {VSS {-2.45 -0.75} SOURCE {-0.45 1.05} REP_SOURCE {1.35 2.45}}
array set cas_track {OUT {-4.9 -2.0} SOURCE {-1.7 1.2} REP {1.5 3.0} REP_SOURCE {3.3 4.9}}

proc fingers {count pitch height source drain} {
    global cs_track cas_track
    set tracks [expr {$height < 3 ? "cs_track" : "cas_track"}]
    for {set k 0} {$k <= $count} {incr k} {
        lassign [set ${tracks}([expr {$k % 2 ? $drain : $source}])] t0 t1
        set x [expr {$pitch * ($k - $count / 2.0)}]
        rect m1 [expr {$x - 0.13}] -$height [expr {$x + 0.13}] $height
        rect via1 [expr {$x - 0.13}] [expr {$t0 + 0.1}] [expr {$x + 0.13}] [expr {$t1 - 0.1}]
    }
}

# Via stack from a metal 1 gate strap up to a metal 3 stripe segment, centred on x.
proc gate_lift {x y0 y1} {
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.09}] [expr {$x + 0.13}] [expr {$y1 - 0.09}]
    rect m2 [expr {$x - 0.28}] $y0 [expr {$x + 0.28}] $y1
    rect via2 [expr {$x - 0.2}] [expr {$y0 + 0.12}] [expr {$x + 0.2}] [expr {$y1 - 0.12}]
}

proc cs_unit {name drain} {
    global cs_device cs_track
    cellname create $name
    load $name
    place_flat $cs_device 0 0
    rect dnwell -2.4 -3.4 2.4 3.4
    rect pwell -2.4 -3.4 2.4 3.4
    fingers 10 0.48 2.5 VSS $drain
    foreach net [list VSS $drain] { rect m2 -2.4 [lindex $cs_track($net) 0] 2.4 [lindex $cs_track($net) 1] }
    rect m1 -1.825 2.66 2.305 3.4
    rect m1 -2.305 -3.4 1.825 -2.66
    gate_lift 1.75 2.66 3.4
    gate_lift 1.75 -3.4 -2.66
    rect m3 1.4 -3.4 2.1 3.4
}

proc cs_dummy {name} {
    global cs_device
    cellname create $name
    load $name
    place_flat $cs_device 0 0
    rect dnwell -2.4 -3.4 2.4 3.4
    rect pwell -2.4 -3.4 2.4 3.4
    rect m1 -2.4 -3.4 2.4 3.4
    rect via1 -2.0 -2.35 2.0 -0.85
    rect m2 -2.4 -2.45 2.4 -0.75
}

# Two-finger dummy at a row end; side is 1 at the left end and -1 at the right end.
proc cs_end {name side} {
    global cs_end_device
    cellname create $name
    load $name
    place_flat $cs_end_device 0 0
    rect dnwell -0.6 -3.4 0.6 3.4
    rect pwell -0.6 -3.4 0.6 3.4
    rect m1 [expr {-0.6 * $side}] -2.5 [expr {0.595 * $side}] 2.5
    rect m1 [expr {-0.6 * $side}] -3.4 [expr {0.28 * $side}] 3.4
    rect via1 -0.3 -2.35 0.1 -0.85
    rect m2 -0.6 -2.45 0.6 -0.75
}

proc cas_unit {name source drain} {
    global cas_device cas_track
    cellname create $name
    load $name
    place_flat $cas_device 0 0
    fingers 10 0.79 5.0 $source $drain
    foreach net [list $source $drain] { rect m2 -4.26 [lindex $cas_track($net) 0] 4.26 [lindex $cas_track($net) 1] }
    foreach {y0 y1} {5.16 5.9 -5.9 -5.16} {
        rect m1 -3.785 $y0 3.785 $y1
        gate_lift 3.62 $y0 $y1
    }
    rect m3 3.29 -5.9 3.96 5.9
}

cs_unit cs_main SOURCE
cs_unit cs_replica REP_SOURCE
cs_dummy cs_dummy
cs_end cs_end_left 1
cs_end cs_end_right -1
cas_unit cas_main SOURCE OUT
cas_unit cas_replica REP_SOURCE REP

cellname create pa_core
load pa_core

# BUSES (metal 4), name {x0 x1 y0 y1}
# SOURCE, VSS and OUT are 10 um wide, for 68 mA of average and 149 mA of RMS current.
array set buses {
    SOURCE     {-3 136.5 -22 -12}
    REP_SOURCE {-3 136.5 -26 -23}
    VSS        {-68 143.4 -37 -27}
    GATE       {-20 50.1 -40.5 -38}
    VG         {-20 36 -44 -41.5}
    OUT        {50.6 136.5 90 100}
    REP        {50.6 136.5 101 104}
    CAS_GATE   {18 136.5 105 107}
}
foreach name [array names buses] { bus {*}$buses($name) }

# CS ARRAY
# The replica columns mirror about the centre, so the replica shares the array's centroid.
# Rows 0 and 6 are dummy units, and every row ends in a two-finger dummy.
set cs_pitch 4.8
set cs_columns {M R R M M R R M}
set cs_rows {0 7.2 15.6 22.8 30.0 38.4 45.6}
set cs_last [expr {([llength $cs_columns] - 1) * $cs_pitch}]
set cs_left -3.48
set cs_right [expr {$cs_last + 3.48}]
array set cs_cell {M cs_main R cs_replica}
array set cs_drain {M SOURCE R REP_SOURCE}
array set cs_gate {M GATE R VG}

foreach y $cs_rows {
    set dummy_row [expr {$y == 0 || $y == 45.6}]
    place cs_end_left -2.88 $y
    place cs_end_right [expr {$cs_last + 2.88}] $y
    foreach net {VSS SOURCE REP_SOURCE} {
        if {$net eq "VSS" || !$dummy_row} {
            lassign $cs_track($net) t0 t1
            rect m2 $cs_left [expr {$y + $t0}] $cs_right [expr {$y + $t1}]
        }
    }
    if {$dummy_row} {
        rect m1 $cs_left [expr {$y - 3.4}] $cs_right [expr {$y + 3.4}]
    }
    for {set j 0} {$j < [llength $cs_columns]} {incr j} {
        set kind [lindex $cs_columns $j]
        place [expr {$dummy_row ? "cs_dummy" : $cs_cell($kind)}] [expr {$j * $cs_pitch}] $y
    }
}

for {set j 0} {$j < [llength $cs_columns]} {incr j} {
    set x [expr {$j * $cs_pitch}]
    set kind [lindex $cs_columns $j]
    set top [expr {45.6 + 3.5}]
    foreach {net x0 x1} [list VSS -2.2 -0.7 $cs_drain($kind) -0.4 1.1 $cs_gate($kind) 1.4 2.1] {
        set tracks {}
        if {$net ne $cs_gate($kind)} {
            foreach y $cs_rows {
                if {$net eq "VSS" || ($y != 0 && $y != 45.6)} {
                    lassign $cs_track($net) t0 t1
                    lappend tracks [expr {$y + $t0}] [expr {$y + $t1}]
                }
            }
        }
        lassign $buses($net) b0 b1 bottom bus_top
        stripe [expr {$x + $x0}] [expr {$x + $x1}] [expr {$bottom + 0.4}] $top $tracks
        drop [expr {$x + $x0}] [expr {$x + $x1}] $bottom $bus_top
    }
}

# P-WELL TAPS (PW) AND DEEP N-WELL WITH ITS N-WELL RING (VDD)
# Two tap rows keep every CS diffusion within reach of a tap (LU.2.1), symmetric about the centre row.
set tap_x0 -4.3
set tap_x1 [expr {$cs_last + 4.3}]
ring psd psc $tap_x0 -4.2 $tap_x1 49.8
foreach y {11.4 34.2} { tap psd psc h $y $tap_x0 $tap_x1 }
set well_x0 [expr {$tap_x0 - 0.3 - 1.0}]
set well_x1 [expr {$tap_x1 + 0.3 + 1.0}]
set well_y0 [expr {-4.5 - 1.0}]
set well_y1 [expr {50.1 + 1.0}]
rect pwell $well_x0 $well_y0 $well_x1 $well_y1
rect dnwell [expr {$well_x0 - 1.1}] [expr {$well_y0 - 1.1}] [expr {$well_x1 + 1.1}] [expr {$well_y1 + 1.1}]
foreach {x0 y0 x1 y1} [list \
        [expr {$well_x0 - 2.0}] [expr {$well_y0 - 2.0}] [expr {$well_x1 + 2.0}] $well_y0 \
        [expr {$well_x0 - 2.0}] $well_y1 [expr {$well_x1 + 2.0}] [expr {$well_y1 + 2.0}] \
        [expr {$well_x0 - 2.0}] $well_y0 $well_x0 $well_y1 \
        $well_x1 $well_y0 [expr {$well_x1 + 2.0}] $well_y1] {
    rect nwell $x0 $y0 $x1 $y1
}
ring nsd nsc [expr {$well_x0 - 1.0}] [expr {$well_y0 - 1.0}] [expr {$well_x1 + 1.0}] [expr {$well_y1 + 1.0}]
tag VDD m1 [expr {$well_x0 - 1.2}] 20 [expr {$well_x0 - 0.8}] 21
tag PW m1 [expr {$tap_x0 - 0.2}] 20 [expr {$tap_x0 + 0.2}] 21

# CASCODE ARRAY
# 30 main (M) and 38 replica (R) units, the same after a half turn and after a mirror about
# the centre. The two empty slots (E) keep that symmetry.
set cas_pitch 8.52
set cas_x0 55.3
set cas_pattern {
    {R M R M R R M R M R}
    {M R M R M M R M R M}
    {R M R M R R M R M R}
    {E R M R R R R M R E}
    {R M R M R R M R M R}
    {M R M R M M R M R M}
    {R M R M R R M R M R}
}
set cas_rows [llength $cas_pattern]
set cas_columns [llength [lindex $cas_pattern 0]]
set cas_last [expr {$cas_x0 + ($cas_columns - 1) * $cas_pitch}]
set cas_top [expr {13.2 * ($cas_rows - 1)}]
array set cas_cell {M cas_main R cas_replica}
set cas_left [expr {$cas_x0 - 4.4}]
set cas_right [expr {$cas_last + 4.4}]

for {set i 0} {$i < $cas_rows} {incr i} {
    set y [expr {13.2 * $i}]
    foreach net {OUT SOURCE REP REP_SOURCE} {
        lassign $cas_track($net) t0 t1
        rect m2 $cas_left [expr {$y + $t0}] $cas_right [expr {$y + $t1}]
    }
    foreach {g0 g1} {5.16 5.9 -5.9 -5.16} {
        rect m1 [expr {$cas_x0 - 3.785}] [expr {$y + $g0}] [expr {$cas_last + 3.785}] [expr {$y + $g1}]
    }
    for {set j 0} {$j < $cas_columns} {incr j} {
        set kind [lindex $cas_pattern $i $j]
        if {$kind ne "E"} {
            place $cas_cell($kind) [expr {$cas_x0 + $j * $cas_pitch}] $y
        }
    }
}

for {set j 0} {$j < $cas_columns} {incr j} {
    set x [expr {$cas_x0 + $j * $cas_pitch}]
    foreach {net x0 x1} {OUT -4.11 -2.01 SOURCE -1.71 0.39 REP 0.69 1.69 REP_SOURCE 1.99 2.99 CAS_GATE 3.29 3.96} {
        set tracks {}
        if {$net ne "CAS_GATE"} {
            lassign $cas_track($net) t0 t1
            for {set i 0} {$i < $cas_rows} {incr i} {
                lappend tracks [expr {13.2 * $i + $t0}] [expr {13.2 * $i + $t1}]
            }
        }
        lassign $buses($net) b0 b1 bottom bus_top
        if {$bottom < 0} {
            stripe [expr {$x + $x0}] [expr {$x + $x1}] [expr {$bottom + 0.4}] [expr {$cas_top + 6.2}] $tracks
        } else {
            stripe [expr {$x + $x0}] [expr {$x + $x1}] -6.2 [expr {$bus_top - 0.4}] $tracks
        }
        drop [expr {$x + $x0}] [expr {$x + $x1}] $bottom $bus_top
    }
}

# CASCODE SUBSTRATE TAPS (VSS), between every row and around the array
set cas_ring_x0 [expr {$cas_x0 - 5.4}]
set cas_ring_x1 [expr {$cas_last + 4.095 + 1.3}]
ring mvpsd mvpsc $cas_ring_x0 -6.6 $cas_ring_x1 [expr {$cas_top + 6.6}]
for {set i 1} {$i < $cas_rows} {incr i} {
    tap mvpsd mvpsc h [expr {13.2 * $i - 6.6}] $cas_ring_x0 $cas_ring_x1
}

# C1, IN TO GATE
# Top plates are reached at the array's upper edge, bottom plates by metal 3 along its lower edge.
set c1_x 12
set c1_y [expr {[lindex $buses(VG) 2] - 3.5 - 24.1 - 2.5}]
place_flat $c1_cell $c1_x $c1_y
set c1_top [expr {$c1_y + 24.1}]
foreach dx {-13.51 12.05} {
    rect m4 [expr {$c1_x + $dx - 0.26}] [expr {$c1_top - 0.7}] [expr {$c1_x + $dx + 0.26}] [expr {$c1_top + 0.6}]
}
bus -12 36 [expr {$c1_top + 0.4}] [expr {$c1_top + 2.2}]
tag IN m4 10 [expr {$c1_top + 0.9}] 11 [expr {$c1_top + 1.7}]
rect m3 [expr {$c1_x - 24.96}] [expr {$c1_y - 24.7}] 49.6 [expr {$c1_y - 23.3}]
rect m3 47.6 [expr {$c1_y - 24.7}] 49.6 [expr {[lindex $buses(GATE) 3] - 0.2}]
drop 47.6 49.6 {*}[lrange $buses(GATE) 2 3]

# C3, PW TO VSS, beside the p-well ring
set c3_x -39.06
set c3_y 22.8
place_flat $c3_cell $c3_x $c3_y
foreach dx {-15.26 13.8} {
    rect m4 [expr {$c3_x + $dx - 0.26}] 63.6 [expr {$c3_x + $dx + 0.26}] 64.8
}
bus [expr {$c3_x - 28}] -3.0 64.6 66.6
rect m1 -4.7 49.4 -3.9 50.2
stack -4.3 49.8
bus -5.0 -3.0 49.4 66.6
lassign $buses(VSS) b0 b1 vss_bottom vss_top
rect m3 [expr {$c3_x - 28.46}] [expr {$vss_bottom + 0.2}] [expr {$c3_x + 28.46}] [expr {$c3_y - 40.6}]
drop [expr {$c3_x - 28.46}] [expr {$c3_x + 28.46}] $vss_bottom $vss_top

# C2, CAS_GATE TO VSS, above the cascodes
set c2_x 96.4
set c2_bottom [expr {[lindex $buses(CAS_GATE) 3] + 0.5}]
set c2_y [expr {$c2_bottom + 42.9}]
place_flat $c2_cell $c2_x $c2_y
foreach dx {-30.79 -0.73 29.33} {
    rect m4 [expr {$c2_x + $dx - 0.26}] [expr {$c2_bottom - 0.7}] [expr {$c2_x + $dx + 0.26}] [expr {$c2_bottom + 0.5}]
}
rect m3 [expr {$c2_x - 44.49}] [expr {$c2_y + 42.1}] [expr {$c2_x + 46.0}] [expr {$c2_y + 43.5}]
rect m3 [expr {$c2_x + 44.0}] [expr {$vss_bottom + 0.2}] [expr {$c2_x + 46.0}] [expr {$c2_y + 43.5}]
drop [expr {$c2_x + 44.0}] [expr {$c2_x + 46.0}] $vss_bottom $vss_top
foreach y {-6.6 19.8 46.2 72.6} {
    rect m1 [expr {$cas_ring_x1 - 0.2}] [expr {$y - 0.4}] [expr {$c2_x + 45.4}] [expr {$y + 0.4}]
    stack [expr {$c2_x + 45.0}] $y 3
}

# R1, VG TO GATE
set r1_x -15
set r1_y [expr {[lindex $buses(VG) 2] - 10}]
place_flat $r1_cell $r1_x $r1_y
stack $r1_x [expr {$r1_y + 3.75}] 3
rect m3 [expr {$r1_x - 0.4}] [expr {$r1_y + 3.75}] [expr {$r1_x + 0.4}] [expr {[lindex $buses(VG) 3] - 0.2}]
drop [expr {$r1_x - 0.4}] [expr {$r1_x + 0.4}] {*}[lrange $buses(VG) 2 3]
stack $r1_x [expr {$r1_y - 3.75}] 3
rect m3 -19.5 [expr {$r1_y - 4.15}] [expr {$r1_x + 0.4}] [expr {$r1_y - 3.35}]
rect m3 -19.5 [expr {$r1_y - 4.15}] -18.5 [expr {[lindex $buses(GATE) 3] - 0.2}]
drop -19.5 -18.5 {*}[lrange $buses(GATE) 2 3]

# R2, VCAS TO CAS_GATE
set r2_x 20
set r2_y [expr {[lindex $buses(CAS_GATE) 3] + 5}]
place_flat $r2_cell $r2_x $r2_y
stack $r2_x [expr {$r2_y - 1.35}]
bus [expr {$r2_x - 0.5}] [expr {$r2_x + 0.5}] [lindex $buses(CAS_GATE) 2] [expr {$r2_y - 0.95}]
rect m1 [expr {$r2_x - 0.3}] [expr {$r2_y + 0.4}] [expr {$r2_x + 0.3}] [expr {$r2_y + 2.3}]
tag VCAS m1 [expr {$r2_x - 0.2}] [expr {$r2_y + 1.0}] [expr {$r2_x + 0.2}] [expr {$r2_y + 1.6}]

# PORT LABELS
foreach name {VSS VG OUT REP} {
    lassign $buses($name) x0 x1 y0 y1
    tag $name m4 [expr {$x0 + 1}] $y0 [expr {$x0 + 2}] $y1
}

# INNER NET LABELS
# Benches probe these nets by their schematic names, which the merged extraction keeps only from labels.
foreach name {GATE SOURCE REP_SOURCE CAS_GATE} {
    lassign $buses($name) x0 x1 y0 y1
    box [um [expr {$x0 + 1}]] [um $y0] [um [expr {$x0 + 2}]] [um $y1]
    label $name c m4
}

# MERGED EXTRACTION
# The hierarchy is extracted before flattening, so parallel fingers merge within each unit only.
file mkdir $ext_dir
extract path $ext_dir
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -p $ext_dir -o $merged_file

# ext2spice leaves two substrate nodes unconnected. The top cell's, named after a CS unit,
# is VSS. The one inside each CS unit is tied to the unit's p-well, which moves its deep
# n-well bottom capacitance (4 fF a unit) from VSS to PW.
set netlist [open $merged_file]
set lines {}
set well ""
foreach line [split [read $netlist] \n] {
    regexp {^\.subckt cs_\S+.* (w_\S+)} $line -> well
    if {$well ne ""} { set line [regsub -all {\mVSUBS\M} $line $well] }
    if {[string match .ends* $line]} { set well "" }
    set line [regsub -all {cs_[a-z]+_[0-9]+/VSUBS} $line VSS]

    # Magic writes a unit as one finger with M copies, which would give the whole unit a single
    # finger's mismatch. Each unit becomes one device of M fingers, with its total width and junctions.
    # A dummy's drain and source are one node, whose whole area Magic already gives every copy.
    if {[regexp {^(X\S+ (\S+) \S+ (\S+) .* sky130_fd_pr__\S*fet\S*) (.*) M=([0-9]+)$} $line -> device drain source sizes copies]} {
        set fields {}
        foreach field $sizes {
            lassign [split $field =] key value
            if {$key eq "w" || ($key in {ad as pd ps} && $drain ne $source)} {
                set value [format %g [expr {$value * $copies}]]
            }
            lappend fields $key=$value
        }
        set line "$device [join $fields] nf=$copies"
    }
    lappend lines $line
}
close $netlist
set netlist [open $merged_file w]
puts -nonewline $netlist [join $lines \n]
close $netlist

# OUTPUT
cellname rename pa_core pa_core_units
flatten pa_core
load pa_core
file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
