crashbackups stop
drc off
snap internal
set gds_file build/layout/bb_buffer.gds

source layout/draw.tcl
set port_order {INP INN OUT IBUF VDD VSS}

# HELPERS
# Stripe nets of a device from left to right: sources on the even stripes, drains on the odd.
proc alternate {count even odd} {
    set nets {}
    for {set k 0} {$k < $count} {incr k} { lappend nets [expr {$k % 2 ? $odd : $even}] }
    return $nets
}

# Metal 1 on each source and drain stripe of a device centred at x, y, widened for its via, and a
# via 1 from each stripe to the metal 2 track of its net (y offsets from the row centre).
proc stripes {x y pitch half nets tracks} {
    upvar #0 $tracks track
    set count [llength $nets]
    for {set k 0} {$k < $count} {incr k} {
        set sx [expr {$x + $pitch * ($k - ($count - 1) / 2.0)}]
        rect m1 [expr {$sx - 0.13}] [expr {$y - $half}] [expr {$sx + 0.13}] [expr {$y + $half}]
        lassign $track([lindex $nets $k]) t0 t1
        rect via1 [expr {$sx - 0.13}] [expr {$y + max($t0, -$half) + 0.1}] [expr {$sx + 0.13}] [expr {$y + min($t1, $half) - 0.1}]
    }
}

# Via 2 and via 3 from a metal 2 track up to metal 4, without touching metal 1.
proc lift {x0 y0 x1 y1} {
    foreach layer {m2 m3 m4} { rect $layer $x0 $y0 $x1 $y1 }
    via via2 $x0 $y0 $x1 $y1
    via via3 $x0 $y0 $x1 $y1
}

# DEVICE CELLS
set m1_device [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 8 l 1 nf 8 guard 0]
set m2_device [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 8 l 1 nf 24 guard 0]
set m8_device [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 8 l 1 nf 200 guard 0]
set pair_device [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 10 l 0.5 nf 2 guard 0]
set mirror_device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 8 l 0.5 nf 1 guard 0]
set m7_device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 10 l 0.15 nf 30 guard 0]
set r1_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 3.85]
set c1_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 24 l 24 nx 1 ny 1]

cellname create bb_buffer_devices
load bb_buffer_devices

# PMOS ROW (VDD N-WELL)
# M2, M1 and M8 share gate IBUF, so one n-well holds them side by side at the same 8 um finger.
# Sources meet on the upper metal 2 track, each device's drains on its own lower track, and metal 1
# straps along both ends of the fingers join every gate contact.
set pmos_y 17.0
array set pmos_track {VDD {1.0 3.6} TAIL {-3.6 -1.0} IBUF {-3.6 -1.0} OUT {-3.6 -1.0}}
set left 1.2
foreach {name cell nf drain} [list M2 $m2_device 24 TAIL M1 $m1_device 8 IBUF M8 $m8_device 200 OUT] {
    set half [expr {$nf * 0.645 + 0.325}]
    set x [expr {$left + $half}]
    place $cell $x $pmos_y
    stripes $x $pmos_y 1.29 4.0 [alternate [expr {$nf + 1}] VDD $drain] pmos_track
    lassign $pmos_track($drain) t0 t1
    rect m2 [expr {$x - $half + 0.2}] [expr {$pmos_y + $t0}] [expr {$x + $half - 0.2}] [expr {$pmos_y + $t1}]
    set centre($name) $x
    set left [expr {$x + $half + 1.0}]
}
set pmos_right [expr {$left - 1.0}]
set pmos_ring [expr {$pmos_right + 1.2}]

rect m1 0.65 [expr {$pmos_y + 4.205}] [expr {$pmos_right - 0.2}] [expr {$pmos_y + 4.5}]
rect m1 0.65 [expr {$pmos_y - 4.5}] [expr {$pmos_right - 0.2}] [expr {$pmos_y - 4.205}]
rect m1 0.65 [expr {$pmos_y - 4.5}] 0.95 [expr {$pmos_y + 4.5}]

# M1's drains reach the lower gate strap, which makes M1 the bias diode.
set x $centre(M1)
rect m2 [expr {$x - 0.4}] [expr {$pmos_y - 4.5}] [expr {$x + 0.4}] [expr {$pmos_y - 3.6}]
rect via1 [expr {$x - 0.3}] [expr {$pmos_y - 4.48}] [expr {$x + 0.3}] [expr {$pmos_y - 4.22}]

ring nsd nsc 0 [expr {$pmos_y - 5.4}] $pmos_ring [expr {$pmos_y + 5.4}]
rect nwell -0.6 [expr {$pmos_y - 6.0}] [expr {$pmos_ring + 0.6}] [expr {$pmos_y + 6.0}]
rect m2 -0.4 [expr {$pmos_y + 1.0}] [expr {$pmos_ring + 0.4}] [expr {$pmos_y + 3.6}]
foreach x [list 0 $pmos_ring] {
    rect m1 [expr {$x - 0.3}] [expr {$pmos_y + 1.0}] [expr {$x + 0.3}] [expr {$pmos_y + 3.6}]
    via via1 [expr {$x - 0.3}] [expr {$pmos_y + 1.0}] [expr {$x + 0.3}] [expr {$pmos_y + 3.6}]
}

# LOWER ROW
# Tracks on metal 2, by net: the upper one takes sources, the middle one the first-stage mirror
# and M7's drains, the lower one FIRST from the pair to M6, M7's gate and C1.
array set low_track {TAIL {2.2 4.2} VSS {2.2 4.2} MIRROR {-1.0 1.0} OUT {-1.0 1.0} FIRST {-4.2 -2.2}}

# INPUT PAIR (TAIL N-WELL)
# Each side is two halves drawn A B B A (A = M3A and M3B on INN, B = M4A and M4B on INP), so both
# sides share one centroid, with a dummy at each end. A gates are taken from the top of the
# fingers, B gates from the bottom, each on its own metal 2 line.
set pair_x {4.0 7.0 10.0 13.0 16.0 19.0}
foreach x $pair_x kind {D A B B A D} {
    place $pair_device $x 0
    if {$kind eq "D"} {
        rect m1 [expr {$x - 1.0}] -5.45 [expr {$x + 1.0}] 5.45
        rect via1 [expr {$x - 0.8}] 2.3 [expr {$x + 0.8}] 4.1
        continue
    }
    stripes $x 0 0.79 5.0 [list TAIL [expr {$kind eq "A" ? "MIRROR" : "FIRST"}] TAIL] low_track
    rect m1 [expr {$x - 0.625}] 5.205 [expr {$x + 0.625}] 5.5
    rect m1 [expr {$x - 0.625}] -5.5 [expr {$x + 0.625}] -5.205
    set y [expr {$kind eq "A" ? 5.22 : -5.48}]
    rect via1 [expr {$x - 0.45}] $y [expr {$x + 0.45}] [expr {$y + 0.26}]
}
rect m2 0.5 5.05 20.0 5.65
rect m2 0.5 -5.65 20.0 -5.05
ring nsd nsc 2.0 -6.0 21.0 6.0
rect nwell 1.4 -6.6 21.6 6.6
rect m2 1.6 2.2 21.4 4.2
foreach x {2.0 21.0} {
    rect m1 [expr {$x - 0.3}] 2.2 [expr {$x + 0.3}] 4.2
    via via1 [expr {$x - 0.3}] 2.2 [expr {$x + 0.3}] 4.2
}
rect m2 6.5 -1.0 27.7 1.0
rect m2 9.5 -4.2 51.2 -2.2

# NMOS: FIRST-STAGE MIRROR AND M7 (VSS SUBSTRATE)
# M5 and M6 sit side by side between dummies, with their gates strapped at both ends and M5's drain
# joined to the upper strap. M7's gate contacts alternate ends, so both straps meet at each end.
foreach x {25.0 27.0 29.0 31.0} kind {D M5 M6 D} {
    place $mirror_device $x 0
    switch $kind {
        D {
            rect m1 [expr {$x - 0.6}] -4.45 [expr {$x + 0.6}] 4.45
            rect via1 [expr {$x - 0.45}] 2.3 [expr {$x + 0.45}] 3.9
        }
        M5 { stripes $x 0 0.79 4.0 {VSS MIRROR} low_track }
        M6 { stripes $x 0 0.79 4.0 {VSS FIRST} low_track }
    }
}
rect m1 26.75 4.16 29.25 4.45
rect m1 26.75 -4.45 29.25 -4.16
rect m1 27.265 3.9 27.525 4.2

set m7_x 41.345
place $m7_device $m7_x 0
stripes $m7_x 0 0.48 5.0 [alternate 31 VSS OUT] low_track
rect m1 33.55 5.16 49.15 5.5
rect m1 33.55 -5.5 49.15 -5.16
rect m1 33.55 -5.5 33.8 5.5
rect m1 48.9 -5.5 49.15 5.5
rect m2 [expr {$m7_x - 0.45}] -5.5 [expr {$m7_x + 0.45}] -2.2
rect via1 [expr {$m7_x - 0.35}] -5.47 [expr {$m7_x + 0.35}] -5.19
rect m2 33.9 -1.0 48.8 1.0

ring psd psc 23.0 -6.0 49.9 6.0
tap psd psc v 33.0 -6.0 6.0
rect m2 22.6 2.2 50.3 4.2
foreach x {23.0 33.0 49.9} {
    rect m1 [expr {$x - 0.3}] 2.2 [expr {$x + 0.3}] 4.2
    via via1 [expr {$x - 0.3}] 2.2 [expr {$x + 0.3}] 4.2
}

# RISERS ON METAL 3
# TAIL from M2's drains down to the pair, OUT from M8's drains down to M7's, 2 um wide for the
# output current.
foreach {x0 x1 y0 y1} [list 10.5 12.5 2.2 4.2 46.5 48.5 -1.0 1.0] {
    rect m3 $x0 $y0 $x1 [expr {$pmos_y - 1.0}]
    via via2 $x0 $y0 $x1 $y1
    via via2 $x0 [expr {$pmos_y - 3.6}] $x1 [expr {$pmos_y - 1.0}]
}

# R1 AND C1
# R1 runs from OUT at its upper end to ZERO at its lower end; ZERO meets C1's bottom plate on
# metal 3, and FIRST reaches the top plate on metal 4.
set r1_x 52.5
place $r1_cell $r1_x 0
stack $r1_x 2.9 3
stack $r1_x -2.9 3
rect m3 46.5 2.5 [expr {$r1_x + 0.4}] 3.3
set c1_x 69.0
place $c1_cell $c1_x 0
rect m3 [expr {$r1_x - 0.4}] -3.3 [expr {$c1_x - 12.5}] -2.5
lift 50.4 -3.6 51.2 -2.8
rect m4 51.2 -3.6 [expr {$c1_x - 9.0}] -2.8

# PORT LABELS
tag INN m2 0.5 5.05 1.5 5.65
tag INP m2 0.5 -5.65 1.5 -5.05
tag OUT m3 46.5 8.0 48.5 9.0
tag IBUF m1 [expr {$centre(M1) - 0.5}] [expr {$pmos_y + 4.25}] [expr {$centre(M1) + 0.5}] [expr {$pmos_y + 4.45}]
tag VDD m1 5.0 [expr {$pmos_y + 5.25}] 6.0 [expr {$pmos_y + 5.55}]
tag VSS m1 36.0 -6.15 37.0 -5.85

# INNER NET LABELS
foreach {name layer x0 y0 x1 y1} {TAIL m2 14.0 2.3 15.0 4.1 MIRROR m2 14.0 -0.9 15.0 0.9
        FIRST m2 14.0 -4.1 15.0 -2.3 ZERO m3 54.0 -3.2 55.0 -2.6} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}

# OUTPUT
flatten bb_buffer
load bb_buffer
file mkdir [file dirname $gds_file]
gds write $gds_file

# MERGED EXTRACTION
merged_from_gds bb_buffer $gds_file build/layout/bb_buffer_merged.spice build/layout/ext_bb_buffer
quit -noprompt
