crashbackups stop
drc off
snap internal
set gds_file build/layout/pa_core.gds
set merged_file build/layout/pa_core_merged.spice
set ext_dir build/layout/ext

source layout/draw.tcl
set port_order {IN VG VCAS VCAS_B VCAS_REP PW OUT REP VDD VSS VSS_B VSS_REP}

# HELPERS
# Metal 3 rectangle joined by via 2 to the metal 2 below it, and by via 3 to a metal 4 span.
proc lift {x0 x1 y0 y1 track strap} {
    rect m3 $x0 $y0 $x1 $y1
    if {$track ne ""} {
        lassign $track t0 t1
        via via2 $x0 $t0 $x1 $t1
    }
    if {$strap ne ""} {
        lassign $strap s0 s1
        rect m4 $x0 $s0 $x1 $s1
        via via3 $x0 $s0 $x1 $s1
    }
}

# Metal 1 on each of a unit's eleven source and drain fingers, joined by via 1 to the unit's own
# source or drain track on metal 2.
proc fingers {tracks pitch height width} {
    upvar #0 $tracks track
    for {set k 0} {$k <= 10} {incr k} {
        lassign $track([expr {$k % 2 ? "drain" : "source"}]) t0 t1
        set x [expr {$pitch * ($k - 5)}]
        rect m1 [expr {$x - 0.13}] -$height [expr {$x + 0.13}] $height
        rect via1 [expr {$x - 0.13}] [expr {$t0 + 0.1}] [expr {$x + 0.13}] [expr {$t1 - 0.1}]
    }
    foreach side {source drain} { rect m2 -$width [lindex $track($side) 0] $width [lindex $track($side) 1] }
}

# DEVICE CELLS
set cs_device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 10 guard 0]
set cas_device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 10 l 0.5 nf 10 guard 0]
set r1_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 5.5]
set r2_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 0.7]
set c1_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.5 l 22.5 nx 2 ny 2]
set c2_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 27 l 27 nx 2 ny 2]
set c2_rep_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 27 l 27 nx 1 ny 2]
set c3_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 26 l 26 nx 3 ny 2]

# CS UNITS
# Each unit has its own diffusion, so main and replica share no source, and each ties its own
# fingers together so that an extraction of the hierarchy can merge them into one device a unit.
# Metal 2 tracks gather the fingers, metal 3 lifts take them to the row straps on metal 4, and the
# two gate lanes run through every column on metal 3.
set cs_pitch 5.8
array set cs_track {source {-2.45 -0.45} drain {0.45 2.45}}
array set cs_lane {source {-2.75 -1.15} drain {-0.85 0.75} GATE {1.05 1.65} VG {1.95 2.55}}

# Six row straps, sources below and drains above. A replica strap is twice as wide as a half's,
# since its row carries twice the current. Every unit and every strap end meets its strap through
# one row of via 3 cuts (cs_band high), so that a replica unit has a main unit's cuts and a replica
# strap end twice a half's.
array set cs_strap {
    VSS        {-3.45 -2.775}
    VSS_REP    {-2.475 -1.125}
    VSS_B      {-0.825 -0.15}
    SOURCE_A   {0.15 0.825}
    REP_SOURCE {1.125 2.475}
    SOURCE_B   {2.775 3.45}
}
set cs_band 0.675

proc band {net} {
    global cs_strap cs_band
    lassign $cs_strap($net) s0 s1
    set middle [expr {($s0 + $s1) / 2}]
    return [list [expr {$middle - $cs_band / 2}] [expr {$middle + $cs_band / 2}]]
}

proc cs_base {name} {
    global cs_device
    cellname create $name
    load $name
    place_flat $cs_device 0 0
    rect dnwell -2.9 -3.4 2.9 3.4
    rect pwell -2.9 -3.4 2.9 3.4
}

# The source lift runs down and the drain lift up, so at its strap each lift can widen over both
# lanes (eight via 3 cuts, for the largest input's current).
proc cs_unit {name drain source gate} {
    global cs_track cs_strap cs_lane
    cs_base $name
    fingers cs_track 0.48 2.5 2.7
    set w0 [lindex $cs_lane(source) 0]
    set w1 [lindex $cs_lane(drain) 1]
    foreach {side net} [list source $source drain $drain] {
        lassign $cs_lane($side) x0 x1
        set y0 [expr {min([lindex $cs_track($side) 0], [lindex $cs_strap($net) 0])}]
        set y1 [expr {max([lindex $cs_track($side) 1], [lindex $cs_strap($net) 1])}]
        lift $x0 $x1 $y0 $y1 $cs_track($side) ""
        lassign $cs_strap($net) s0 s1
        lassign [band $net] b0 b1
        rect m3 $w0 $s0 $w1 $s1
        rect m4 $w0 $s0 $w1 $s1
        via via3 $w0 $b0 $w1 $b1
    }
    rect m1 -2.6 2.66 2.6 3.4
    rect m1 -2.6 -3.4 2.6 -2.66
    lassign $cs_lane($gate) x0 x1
    set x [expr {($x0 + $x1) / 2}]
    foreach {y0 y1} {2.66 3.4 -3.4 -2.66} {
        rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.09}] [expr {$x + 0.13}] [expr {$y1 - 0.09}]
        rect m2 [expr {$x - 0.28}] $y0 [expr {$x + 0.28}] $y1
        rect via2 [expr {$x - 0.2}] [expr {$y0 + 0.12}] [expr {$x + 0.2}] [expr {$y1 - 0.12}]
    }
    rect m3 $x0 -3.4 $x1 3.4
}

proc cs_dummy {name} {
    global cs_track cs_strap cs_lane
    cs_base $name
    rect m1 -2.55 -3.4 2.55 3.4
    lassign $cs_track(source) t0 t1
    rect via1 -2.3 [expr {$t0 + 0.1}] 2.3 [expr {$t1 - 0.1}]
    rect m2 -2.7 $t0 2.7 $t1
    lift {*}$cs_lane(source) [lindex $cs_strap(VSS) 0] $t1 $cs_track(source) $cs_strap(VSS)
}

cs_unit cs_main_a SOURCE_A VSS GATE
cs_unit cs_main_b SOURCE_B VSS_B GATE
cs_unit cs_replica REP_SOURCE VSS_REP VG
cs_dummy cs_dummy

# CASCODE UNITS
# Drain fingers meet on the upper metal 2 track and source fingers on the lower one. The drain
# leaves upward in its lane on the left (metal 4 for OUT, metal 3 for REP) and the source leaves
# downward on metal 3 on the right, so OUT and its source never run side by side.
set cas_pitch 8.52
array set cas_track {drain {1.9 4.9} source {-4.9 -1.9}}
array set cas_lane {OUT {-4.1 -1.5} REP {-4.1 -2.9} gate {-0.8 -0.2} source {0.9 4.0}}

proc cas_unit {name drain} {
    global cas_device cas_track cas_lane
    cellname create $name
    load $name
    place_flat $cas_device 0 0
    fingers cas_track 0.79 5.0 4.16
    lassign $cas_lane($drain) x0 x1
    lift $x0 $x1 {*}$cas_track(drain) $cas_track(drain) [expr {$drain eq "OUT" ? $cas_track(drain) : ""}]
    lassign $cas_lane(source) x0 x1
    lift $x0 $x1 {*}$cas_track(source) $cas_track(source) ""
    lassign $cas_lane(gate) x0 x1
    set x [expr {($x0 + $x1) / 2}]
    foreach {y0 y1} {5.16 5.9 -5.9 -5.16} {
        rect m1 -3.785 $y0 3.785 $y1
        rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.09}] [expr {$x + 0.13}] [expr {$y1 - 0.09}]
        rect m2 [expr {$x - 0.28}] $y0 [expr {$x + 0.28}] $y1
        rect via2 [expr {$x - 0.2}] [expr {$y0 + 0.12}] [expr {$x + 0.2}] [expr {$y1 - 0.12}]
    }
    rect m3 $x0 -5.9 $x1 5.9
}

cas_unit cas_main_a OUT
cas_unit cas_main_b OUT
cas_unit cas_replica REP

cellname create pa_core
load pa_core

# BUSES (metal 4), name {x0 x1 y0 y1}
# Widths follow the largest input's currents (doc/layout.rst). Each replica path is drawn as wide,
# for its current, as the half's path that it copies, so REP_SOURCE and VSS_REP are twice a half's,
# up to the ports where the top cell ties them. VSS carries half A's sources and every return
# that carries no DC.
array set buses {
    SOURCE_A     {-38.15 198.5 -14.5 -8.5}
    SOURCE_B     {-38.15 198.5 -21.0 -15.0}
    REP_SOURCE   {-38.15 198.5 -33.5 -21.5}
    VSS_B        {-38.15 60.05 -39.4 -34.0}
    VSS          {-38.15 249 -45.3 -39.9}
    VSS_REP      {-38.15 56.25 -56.6 -45.8}
    GATE         {-20 50.1 -59.6 -57.1}
    VG           {-20 43.5 -63.1 -60.6}
    OUT          {77 194 60.5 72.5}
    REP          {77 194 73.0 75.5}
    CAS_GATE     {66 196 76.0 78.0}
    CAS_GATE_B   {66 196 78.5 80.5}
    REP_CAS_GATE {66 229 81.0 83.0}
}
foreach name [array names buses] {
    lassign $buses($name) x0 x1 y0 y1
    rect m4 $x0 $y0 $x1 $y1
}

# CS ARRAY
# Rows alternate M R R M and R M M R, so neither kind holds both row ends, and the halves A and B
# alternate by row within each column. A, B and the replica each keep the array's centroid.
# Rows 0 and 6 and the two end columns are dummy units.
set cs_rows {0 7.2 15.6 22.8 30.0 38.4 45.6}
set cs_pattern {
    {D D D D D D D D D D}
    {D A R R B B R R A D}
    {D R B A R R A B R D}
    {D B R R A A R R B D}
    {D R A B R R B A R D}
    {D A R R B B R R A D}
    {D D D D D D D D D D}
}
array set cs_cell {A cs_main_a B cs_main_b R cs_replica D cs_dummy}
set cs_left [expr {-1.5 * $cs_pitch}]
set cs_columns [llength [lindex $cs_pattern 0]]

for {set i 0} {$i < [llength $cs_rows]} {incr i} {
    set y [lindex $cs_rows $i]
    for {set j 0} {$j < $cs_columns} {incr j} {
        place $cs_cell([lindex $cs_pattern $i $j]) [expr {($j - 1) * $cs_pitch}] $y
    }
}

# Row straps run out to metal 3 collectors on both sides. Collectors, name {x0 x1}: their order on
# each side sets how far each source path runs, and this order holds the mean source drops of A,
# B and the replica within 0.02 mV of each other at 16 mA (scripts/source_paths.py). Collectors
# are over 3 um wide, so they keep 0.4 um from other metal 3 (met3.3d). The left side starts that
# far from the end dummies' lifts, and the right side nearer the array, where no lift lies beside it.
set cs_centre [expr {3.5 * $cs_pitch}]
array set collector_left {
    SOURCE_B   {-12.35 -8.95}
    VSS_B      {-16.15 -12.75}
    SOURCE_A   {-19.95 -16.55}
    VSS_REP    {-27.15 -20.35}
    REP_SOURCE {-34.35 -27.55}
    VSS        {-38.15 -34.75}
}
array set collector_right {
    SOURCE_B   {45.65 49.05}
    VSS_REP    {49.45 56.25}
    VSS_B      {56.65 60.05}
    SOURCE_A   {60.45 63.85}
    REP_SOURCE {64.25 71.05}
    VSS        {71.45 74.85}
}
set collector_top 43.8

# A collector meets its bus over the height of a half's bus only, so that the replica's, twice as
# wide, has twice a half's cuts.
array set bus_band {VSS 5.4 VSS_B 5.4 VSS_REP 5.4 SOURCE_A 6.0 SOURCE_B 6.0 REP_SOURCE 6.0}
foreach net [array names collector_left] {
    foreach {c0 c1} [concat $collector_left($net) $collector_right($net)] {
        lassign $buses($net) b0 b1 bottom bus_top
        rect m3 $c0 [expr {$bottom + 0.2}] $c1 $collector_top
        via via3 $c0 [expr {$bus_top - $bus_band($net)}] $c1 $bus_top
        lappend collector_x($net) $c0 $c1
    }
}
set strap_x0 [lindex $collector_left(VSS) 0]
set strap_x1 [lindex $collector_right(VSS) 1]
for {set i 0} {$i < [llength $cs_rows]} {incr i} {
    set y [lindex $cs_rows $i]
    set nets [expr {$i == 0 || $i == 6 ? "VSS" : [array names cs_strap]}]
    foreach net $nets {
        lassign $cs_strap($net) s0 s1
        lassign [band $net] b0 b1
        rect m4 $strap_x0 [expr {$y + $s0}] $strap_x1 [expr {$y + $s1}]
        foreach {c0 c1} $collector_x($net) { via via3 $c0 [expr {$y + $b0}] $c1 [expr {$y + $b1}] }
    }
}

# Gate lanes of every active column, down to their buses
set lane_top [expr {[lindex $cs_rows 5] + 3.4}]
for {set j 0} {$j < 8} {incr j} {
    foreach net {GATE VG} {
        lassign $cs_lane($net) x0 x1
        lassign $buses($net) b0 b1 bottom bus_top
        set x [expr {$j * $cs_pitch}]
        rect m3 [expr {$x + $x0}] [expr {$bottom + 0.2}] [expr {$x + $x1}] $lane_top
        via via3 [expr {$x + $x0}] $bottom [expr {$x + $x1}] $bus_top
    }
}

# P-WELL TAPS (PW) AND DEEP N-WELL WITH ITS N-WELL RING (VDD)
# Two tap rows keep every CS diffusion within reach of a tap (LU.2.1), symmetric about the centre
# row. The ring and the tap rows carry a metal 2 mesh, and the ring's upper side meets the p-well
# bypass on metal 4 along its whole length.
set tap_x0 [expr {$cs_left - 0.9}]
set tap_x1 [expr {2 * $cs_centre - $tap_x0}]
set tap_y0 -4.2
set tap_y1 49.8
ring psd psc $tap_x0 $tap_y0 $tap_x1 $tap_y1
foreach y {11.4 34.2} { tap psd psc h $y $tap_x0 $tap_x1 }
foreach y [list $tap_y0 11.4 34.2 $tap_y1] {
    set half [expr {$y == 11.4 || $y == 34.2 ? 0.5 : 0.7}]
    rect m1 $tap_x0 [expr {$y - 0.5}] $tap_x1 [expr {$y + 0.5}]
    rect m2 [expr {$tap_x0 - 0.7}] [expr {$y - $half}] [expr {$tap_x1 + 0.7}] [expr {$y + $half}]
    via via1 $tap_x0 [expr {$y - 0.45}] $tap_x1 [expr {$y + 0.45}]
}
foreach x [list $tap_x0 $tap_x1] {
    rect m1 [expr {$x - 0.5}] $tap_y0 [expr {$x + 0.5}] $tap_y1
    rect m2 [expr {$x - 0.7}] [expr {$tap_y0 - 0.7}] [expr {$x + 0.7}] [expr {$tap_y1 + 0.7}]
    via via1 [expr {$x - 0.45}] $tap_y0 [expr {$x + 0.45}] $tap_y1
}
set pw_strap [list [expr {$tap_x0 - 0.7}] [expr {$tap_y1 - 0.7}] [expr {$tap_x1 + 0.7}] [expr {$tap_y1 + 0.7}]]
rect m3 {*}$pw_strap
rect m4 {*}$pw_strap
via via2 {*}$pw_strap
via via3 {*}$pw_strap

set well_x0 [expr {$tap_x0 - 0.3 - 1.0}]
set well_x1 [expr {$tap_x1 + 0.3 + 1.0}]
set well_y0 [expr {$tap_y0 - 0.3 - 1.0}]
set well_y1 [expr {$tap_y1 + 0.3 + 1.0}]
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

# C3, PW TO VSS, above the CS array
# The top plates are reached at the array's own metal 4 stubs from a strap that comes down onto
# the p-well strap at six points. The bottom plates meet on metal 3 along the lower edge, which
# the two VSS collectors reach.
set c3_x $cs_centre
set c3_bottom [expr {$well_y1 + 2.0 + 1.6}]
set c3_y [expr {$c3_bottom + 27.6}]
place_flat $c3_cell $c3_x $c3_y
rect m4 [expr {$c3_x - 30.8}] [expr {$c3_bottom - 2.0}] [expr {$c3_x + 29.4}] [expr {$c3_bottom - 0.3}]
foreach dx {-29.79 -0.73 28.33} {
    rect m4 [expr {$c3_x + $dx - 0.26}] [expr {$c3_bottom - 0.5}] [expr {$c3_x + $dx + 0.26}] [expr {$c3_bottom + 0.6}]
}
foreach x {-7 4 15 26 37 48} {
    rect m4 [expr {$x - 1.0}] [lindex $pw_strap 3] [expr {$x + 1.0}] [expr {$c3_bottom - 2.0}]
}
rect m3 [lindex $collector_x(VSS) 0] [expr {$c3_bottom + 0.2}] [lindex $collector_x(VSS) 3] [expr {$c3_bottom + 1.2}]
foreach {x0 x1} $collector_x(VSS) { rect m3 $x0 $collector_top $x1 [expr {$c3_bottom + 1.2}] }

# CASCODE ARRAY
# Columns hold one kind each, so a column needs one lane a net: 3 of A, 3 of B and 8 of the
# replica, the two outer replica columns one unit short at the centre row. The replica columns
# are mirrored about the centre, and A and B are each other's mirror.
set cas_x0 83
set cas_rows 5
set cas_pattern {R A R B R A R R B R A R B R}
set cas_columns [llength $cas_pattern]
set cas_last [expr {$cas_x0 + ($cas_columns - 1) * $cas_pitch}]
set cas_top [expr {13.2 * ($cas_rows - 1)}]
array set cas_cell {A cas_main_a B cas_main_b R cas_replica}
array set cas_source {A SOURCE_A B SOURCE_B R REP_SOURCE}
array set cas_gate {A CAS_GATE B CAS_GATE_B R REP_CAS_GATE}

for {set j 0} {$j < $cas_columns} {incr j} {
    set kind [lindex $cas_pattern $j]
    set x [expr {$cas_x0 + $j * $cas_pitch}]
    set rows {}
    for {set i 0} {$i < $cas_rows} {incr i} {
        if {$kind eq "R" && ($j == 0 || $j == $cas_columns - 1) && $i == 2} continue
        place $cas_cell($kind) $x [expr {13.2 * $i}]
        lappend rows [expr {13.2 * $i}]
    }
    set low [lindex $rows 0]
    set high [lindex $rows end]

    # drain up, on metal 4 for OUT and metal 3 for REP
    if {$kind eq "R"} {
        lassign $cas_lane(REP) x0 x1
        lassign $buses(REP) b0 b1 bottom bus_top
        rect m3 [expr {$x + $x0}] [expr {$low + 1.9}] [expr {$x + $x1}] [expr {$bus_top - 0.2}]
        via via3 [expr {$x + $x0}] $bottom [expr {$x + $x1}] $bus_top
    } else {
        lassign $cas_lane(OUT) x0 x1
        rect m4 [expr {$x + $x0}] [expr {$low + 1.9}] [expr {$x + $x1}] [lindex $buses(OUT) 3]
    }

    # source down, gate up
    lassign $cas_lane(source) x0 x1
    lassign $buses($cas_source($kind)) b0 b1 bottom bus_top
    rect m3 [expr {$x + $x0}] [expr {$bottom + 0.2}] [expr {$x + $x1}] [expr {$high - 1.9}]
    via via3 [expr {$x + $x0}] $bottom [expr {$x + $x1}] $bus_top
    lassign $cas_lane(gate) x0 x1
    lassign $buses($cas_gate($kind)) b0 b1 bottom bus_top
    rect m3 [expr {$x + $x0}] [expr {$low - 5.9}] [expr {$x + $x1}] [expr {$bus_top - 0.2}]
    via via3 [expr {$x + $x0}] $bottom [expr {$x + $x1}] $bus_top
}

# CASCODE SUBSTRATE TAPS (VSS), between every row and around the array
set cas_ring_x0 [expr {$cas_x0 - 5.4}]
set cas_ring_x1 [expr {$cas_last + 5.4}]
ring mvpsd mvpsc $cas_ring_x0 -6.6 $cas_ring_x1 [expr {$cas_top + 6.6}]
for {set i 1} {$i < $cas_rows} {incr i} {
    tap mvpsd mvpsc h [expr {13.2 * $i - 6.6}] $cas_ring_x0 $cas_ring_x1
}

# C2, CASCODE GATES TO VSS
# A and B above the cascodes, the replica's beside them. Each top plate is reached from below at
# the array's own metal 4 stubs. A and B reach their gate buses through a 40 square metal 2
# resistor (5 ohm), which damps the gate network above the band and keeps the bare core's mu
# above 1; the replica's gates carry no RF and meet their bypass directly. Risers stand between
# the gate lanes. Bottom plates meet on metal 3 along the upper edges and come down to VSS on
# the right.
set c2_bottom [expr {[lindex $buses(REP_CAS_GATE) 3] + 2.5}]
set c2_y [expr {$c2_bottom + 28.6}]
set vss_riser {245 249}
lassign $buses(VSS) b0 b1 vss_bottom vss_top
foreach {net c2_x cell tabs feed} [list \
        CAS_GATE 117 $c2_cell {-15.76 14.3} {94.72 135.72} \
        CAS_GATE_B 180.5 $c2_cell {-15.76 14.3} {162.88 203.88} \
        REP_CAS_GATE 228 $c2_rep_cell {-0.73} {}] {
    place_flat $cell $c2_x $c2_y
    set risers {}
    foreach dx $tabs {
        set x [expr {$c2_x + $dx}]
        rect m4 [expr {$x - 0.5}] [expr {$c2_bottom - 1.6}] [expr {$x + 0.5}] [expr {$c2_bottom + 0.3}]
        lappend risers $x
    }
    if {$feed ne ""} {
        # damping resistor from its riser (x_riser) to the bar under the plates (x_bar)
        lassign $feed x_riser x_bar
        set r0 [expr {$c2_bottom - 1.8}]
        set r1 [expr {$c2_bottom - 0.8}]
        rect m4 [expr {$c2_x + [lindex $tabs 0] - 0.5}] [expr {$c2_bottom - 1.6}] [expr {$x_bar + 0.5}] $r1
        box [um [expr {$x_bar - 0.5}]] [um [expr {$c2_bottom - 1.6}]] [um [expr {$x_bar + 0.5}]] [um $r1]
        label [string map {CAS_GATE CAS_BYPASS} $net] c m4
        rect m3 [expr {$x_bar - 0.5}] [expr {$r0 - 0.1}] [expr {$x_bar + 0.5}] $r1
        via via3 [expr {$x_bar - 0.5}] [expr {$c2_bottom - 1.6}] [expr {$x_bar + 0.5}] $r1
        rect m2 [expr {$x_riser - 0.5}] $r0 [expr {$x_bar + 0.5}] $r1
        rect rm2 [expr {$x_riser + 0.5}] $r0 [expr {$x_bar - 0.5}] $r1
        foreach x [list $x_riser $x_bar] { via via2 [expr {$x - 0.5}] $r0 [expr {$x + 0.5}] $r1 }
        set risers [list $x_riser]
        set riser_top $r1
    } else {
        set riser_top [expr {$c2_bottom - 0.7}]
    }
    foreach x $risers {
        rect m3 [expr {$x - 0.5}] [lindex $buses($net) 2] [expr {$x + 0.5}] $riser_top
        via via3 [expr {$x - 0.5}] [lindex $buses($net) 2] [expr {$x + 0.5}] [lindex $buses($net) 3]
        if {$feed eq ""} {
            via via3 [expr {$x - 0.5}] [expr {$c2_bottom - 1.6}] [expr {$x + 0.5}] $riser_top
        }
    }
}
set c2_top [expr {$c2_y + 28.6}]
rect m3 [expr {117 - 29.46}] [expr {$c2_top - 0.8}] [lindex $vss_riser 1] [expr {$c2_top + 0.6}]
rect m3 [lindex $vss_riser 0] [expr {$vss_bottom + 0.2}] [lindex $vss_riser 1] [expr {$c2_top + 0.6}]
via via3 [lindex $vss_riser 0] $vss_bottom [lindex $vss_riser 1] $vss_top
foreach y [list -6.6 6.6 19.8 33.0 46.2 [expr {$cas_top + 6.6}]] {
    rect m1 [expr {$cas_ring_x1 - 0.2}] [expr {$y - 0.4}] [expr {[lindex $vss_riser 0] + 2.0}] [expr {$y + 0.4}]
    stack [expr {[lindex $vss_riser 0] + 1.6}] $y 3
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
rect m4 -12 [expr {$c1_top + 0.4}] 36 [expr {$c1_top + 2.2}]
tag IN m4 10 [expr {$c1_top + 0.9}] 11 [expr {$c1_top + 1.7}]
rect m3 [expr {$c1_x - 24.96}] [expr {$c1_y - 24.7}] 49.6 [expr {$c1_y - 23.3}]
rect m3 47.6 [expr {$c1_y - 24.7}] 49.6 [expr {[lindex $buses(GATE) 3] - 0.2}]
via via3 47.6 [lindex $buses(GATE) 2] 49.6 [lindex $buses(GATE) 3]

# R1, VG TO GATE
set r1_x -15
set r1_y [expr {[lindex $buses(VG) 2] - 10}]
place_flat $r1_cell $r1_x $r1_y
stack $r1_x [expr {$r1_y + 3.75}] 3
rect m3 [expr {$r1_x - 0.4}] [expr {$r1_y + 3.75}] [expr {$r1_x + 0.4}] [expr {[lindex $buses(VG) 3] - 0.2}]
via via3 [expr {$r1_x - 0.4}] [lindex $buses(VG) 2] [expr {$r1_x + 0.4}] [lindex $buses(VG) 3]
stack $r1_x [expr {$r1_y - 3.75}] 3
rect m3 -19.5 [expr {$r1_y - 4.15}] [expr {$r1_x + 0.4}] [expr {$r1_y - 3.35}]
rect m3 -19.5 [expr {$r1_y - 4.15}] -18.5 [expr {[lindex $buses(GATE) 3] - 0.2}]
via via3 -19.5 [lindex $buses(GATE) 2] -18.5 [lindex $buses(GATE) 3]

# R2, CASCODE GATE FEEDS, one a gate net, above the gate buses beside C3
foreach {port net r2_x} {VCAS CAS_GATE 67.5 VCAS_B CAS_GATE_B 70.5 VCAS_REP REP_CAS_GATE 73.5} {
    set r2_y [expr {[lindex $buses(REP_CAS_GATE) 3] + 5}]
    place_flat $r2_cell $r2_x $r2_y
    stack $r2_x [expr {$r2_y - 1.35}] 3
    rect m3 [expr {$r2_x - 0.4}] [lindex $buses($net) 2] [expr {$r2_x + 0.4}] [expr {$r2_y - 0.95}]
    via via3 [expr {$r2_x - 0.4}] [lindex $buses($net) 2] [expr {$r2_x + 0.4}] [lindex $buses($net) 3]
    rect m1 [expr {$r2_x - 0.3}] [expr {$r2_y + 0.4}] [expr {$r2_x + 0.3}] [expr {$r2_y + 2.3}]
    tag $port m1 [expr {$r2_x - 0.2}] [expr {$r2_y + 1.0}] [expr {$r2_x + 0.2}] [expr {$r2_y + 1.6}]
}

# PORT LABELS
foreach name {VSS VSS_B VSS_REP VG OUT REP} {
    lassign $buses($name) x0 x1 y0 y1
    tag $name m4 [expr {$x0 + 1}] $y0 [expr {$x0 + 2}] $y1
}

# INNER NET LABELS
# Benches probe these nets by their schematic names, which the merged extraction keeps only from labels.
foreach name {GATE SOURCE_A SOURCE_B REP_SOURCE CAS_GATE CAS_GATE_B REP_CAS_GATE} {
    lassign $buses($name) x0 x1 y0 y1
    box [um [expr {$x1 - 2}]] [um $y0] [um [expr {$x1 - 1}]] [um $y1]
    label $name c m4
}

# MERGED EXTRACTION
# The hierarchy is extracted before flattening, so parallel fingers merge within each unit only.
# ext2spice leaves two substrate nodes unconnected. The top cell's, named after a CS unit,
# is VSS. The one inside each CS unit is tied to the unit's p-well, which moves its deep
# n-well bottom capacitance (4 fF a unit) from VSS to PW.
set lines {}
set well ""
foreach line [merged_netlist $merged_file $ext_dir] {
    regexp {^\.subckt cs_\S+.* (w_\S+)} $line -> well
    if {$well ne ""} { set line [regsub -all {\mVSUBS\M} $line $well] }
    if {[string match .ends* $line]} { set well "" }
    lappend lines [regsub -all {cs_[a-z_]+_[0-9]+/VSUBS} $line VSS]
}

# ext2spice leaves the body of each metal resistor on a node of its own that only coupling
# capacitors touch, which has no DC path and makes the operating point singular. Each such node
# joins the resistor end that it couples to most, so its few femtofarads stay in the netlist.
set top [lsearch -glob $lines {.subckt pa_core *}]
set used [lrange [lindex $lines $top] 2 end]
set ends {}
foreach line [lrange $lines $top end] {
    if {[regexp {^[XMR]} $line]} { lappend used {*}[lrange $line 1 end] }
    if {[regexp {^R\S+ (\S+) (\S+)} $line -> one two]} { lappend ends $one $two }
}
array set coupling {}
foreach line [lrange $lines $top end] {
    if {![regexp {^C\S+ (\S+) (\S+) ([0-9.e+-]+)f} $line -> one two value]} continue
    foreach {body other} [list $one $two $two $one] {
        if {$body ni $used && $other in $ends && $value > [lindex [array get coupling $body] 1 1]} {
            set coupling($body) [list $other $value]
        }
    }
}
foreach body [array names coupling] {
    set end [lindex $coupling($body) 0]
    set joined {}
    foreach line $lines {
        if {[regexp {^C} $line]} {
            set line [regsub -all "(^| )[string map {# \\#} $body]( |$)" $line "\\1$end\\2"]
            if {[lindex $line 1] eq [lindex $line 2]} continue
        }
        lappend joined $line
    }
    set lines $joined
}

write_netlist $merged_file $lines

# OUTPUT
cellname rename pa_core pa_core_units
flatten pa_core
load pa_core
file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
