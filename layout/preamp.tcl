crashbackups stop
drc off
snap internal
source layout/draw.tcl
set port_order {RFIN OUT VBN VDD VSS}

# DEVICE CELLS
set nmos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 52 guard 0]
set pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 80 guard 0]
set coupling [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20 nx 2 ny 2]
set bias_res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 6.42]
set feedback_res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l 1.39]

cellname create preamp
load preamp

# PLACEMENT, centres
set xd 28.0
set yn 0.0
set yp 37.0
set xc 0.0
set yc2 $yp
set yc1 -7.4
set xr 35.5
set yr1 1.0
set yr2 21.0
set east 38.0

# TRANSISTOR ROWS
# Each device is turned so that its fingers run east-west, one stripe every 0.48 um, sources on
# every even stripe. Columns gather the sources on the west part of the fingers and the drains on
# the narrower east part. Each stripe's metal 1 is widened for via 1 only under its own
# column, since the stripes' sidewall coupling is most of the capacitance on OUT. Gate
# contacts alternate between the two ends of the fingers, so a metal 1 loop joins both ends and
# carries metal 2 along its sides.
proc row {cell nf y ring_diff ring_contact} {
    global xd
    getcell $cell 90 child 0 0 parent [um $xd] [um $y]
    set half [expr {$nf * 0.24}]
    set reach [expr {$half + 0.13}]
    for {set j 0} {$j <= $nf} {incr j} {
        set ys [expr {$y - $half + 0.48 * $j}]
        lassign [expr {$j % 2 ? {1.15 2.35} : {-2.35 0.45}}] x0 x1
        rect m1 [expr {$xd + $x0}] [expr {$ys - 0.13}] [expr {$xd + $x1}] [expr {$ys + 0.13}]
        rect via1 [expr {$xd + $x0}] [expr {$ys - 0.13}] [expr {$xd + $x1}] [expr {$ys + 0.13}]
    }
    set y0 [expr {$y - $reach - 0.6}]
    set y1 [expr {$y + $reach + 0.6}]
    foreach side {-1 1} {
        set inner [expr {$xd + $side * 2.66}]
        set outer [expr {$xd + $side * 3.4}]
        set mid [expr {$xd + $side * 2.85}]
        rect m1 [expr {min($inner, $outer)}] $y0 [expr {max($inner, $outer)}] $y1
        rect m2 [expr {min($mid, $outer)}] [expr {$y0 + 0.1}] [expr {max($mid, $outer)}] [expr {$y1 - 0.1}]
        via via1 [expr {min($mid, $outer)}] [expr {$y0 + 0.1}] [expr {max($mid, $outer)}] [expr {$y1 - 0.1}]
        rect m1 [expr {$xd - 3.4}] [expr {$side > 0 ? $y1 - 0.4 : $y0}] [expr {$xd + 3.4}] [expr {$side > 0 ? $y1 : $y0 + 0.4}]
    }
    rect m3 [expr {$xd - 3.4}] [expr {$y0 + 0.1}] [expr {$xd - 2.85}] [expr {$y1 - 0.1}]
    via via2 [expr {$xd - 3.4}] [expr {$y0 + 0.1}] [expr {$xd - 2.85}] [expr {$y1 - 0.1}]
    ring $ring_diff $ring_contact [expr {$xd - 4.1}] [expr {$y - $reach - 1.3}] [expr {$xd + 4.1}] [expr {$y + $reach + 1.3}]
    return [list $y0 $y1 [expr {$y - $reach}] [expr {$y + $reach}]]
}

# A source column (west, metal 2 to 5) or drain column (east, metal 2 to 4), with its vias
proc column {side y0 y1} {
    global xd
    if {$side eq "west"} {
        set x0 [expr {$xd - 2.45}]
        set x1 [expr {$xd + 0.55}]
    } else {
        set x0 [expr {$xd + 1.05}]
        set x1 [expr {$xd + 2.45}]
    }
    rect m2 $x0 $y0 $x1 $y1
    foreach layer {m3 m4} cut {via2 via3} {
        rect $layer [expr {$x0 + 0.1}] $y0 [expr {$x1 - 0.1}] $y1
        via $cut [expr {$x0 + 0.1}] $y0 [expr {$x1 - 0.1}] $y1
    }
    if {$side eq "west"} {
        rect m5 [expr {$x0 + 0.1}] $y0 [expr {$x1 - 0.1}] $y1
        rect via4 [expr {$x0 + 0.4}] [expr {$y0 + 0.3}] [expr {$x1 - 0.4}] [expr {$y1 - 0.3}]
    }
}

lassign [row $nmos 52 $yn psd psc] n_bar0 n_bar1 n_low n_high
lassign [row $pmos 80 $yp nsd nsc] p_bar0 p_bar1 p_low p_high
set n_ring [expr {$n_low - 1.3}]
set p_ring [expr {$p_high + 1.3}]
rect nwell [expr {$xd - 4.7}] [expr {$p_low - 1.9}] [expr {$xd + 4.7}] [expr {$p_high + 1.9}]

# SUPPLIES (metal 4 and 5), sources and rings
# The source columns carry 7 mA (11.6 mA at ff) to their straps, and the ports sit on metal 5
# right over the column ends, so the top level ties on where the current leaves the rows.
set vss_strap [list [expr {$xd - 4.5}] [expr {$n_low - 4.4}] $east [expr {$n_low - 0.7}]]
set vdd_strap [list [expr {$xd - 4.5}] [expr {$p_high + 0.7}] $east [expr {$p_high + 4.4}]]
foreach strap [list $vss_strap $vdd_strap] {
    rect m4 {*}$strap
    rect m5 {*}$strap
    lassign $strap x0 y0 x1 y1
    rect via4 [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
}
column west [lindex $vss_strap 1] $n_high
column west $p_low [lindex $vdd_strap 3]
foreach dx {1.3 3.0} {
    stack [expr {$xd + $dx}] $n_ring
    stack [expr {$xd + $dx}] $p_ring
}

# OUT: one drain column through both rows, and a metal 4 strap east between them
column east $n_low $p_high
set out_strap [list [expr {$xd + 1.15}] [expr {$n_bar1 + 0.5}] $east [expr {$p_bar0 - 0.2}]]
rect m4 {*}$out_strap

# COUPLING CAPACITORS
# Top plates (RFIN) are joined by a metal 5 plate over both arrays. Each array's bottom plates are
# joined on metal 3 between its columns, and a metal 3 sheet takes them to the west side of the
# gate loop of their own row.
foreach {cy bar0 bar1 gate} [list $yc1 $n_bar0 $n_bar1 GATE_N $yc2 $p_bar0 $p_bar1 GATE_P] {
    place $coupling $xc $cy
    rect m3 [expr {$xc - 0.7}] [expr {$cy - 21.0}] [expr {$xc + 0.7}] [expr {$cy + 21.0}]
    rect m3 [expr {$xc + 21.5}] [expr {$bar0 + 0.1}] [expr {$xd - 2.85}] [expr {$bar1 - 0.1}]
    box [um [expr {$xc + 22.5}]] [um $cy] [um [expr {$xc + 23.5}]] [um [expr {$cy + 1}]]
    label $gate c m3
    # via 4 over each unit's top plate, at the generator's plate corners
    foreach px {-22.06 1.0} {
        foreach py {-20.6 1.0} {
            set x0 [expr {$xc + $px}]
            set y0 [expr {$cy + $py}]
            rect via4 [expr {$x0 + 1.0}] [expr {$y0 + 1.0}] [expr {$x0 + 18.6}] [expr {$y0 + 18.6}]
        }
    }
}
set rfin_plate [list [expr {$xc - 21.5}] [expr {$yc1 - 20.0}] [expr {$xc + 20.0}] [expr {$yc2 + 20.0}]]
rect m5 {*}$rfin_plate

# R1, GATE_N TO VBN
# VBN leaves south from the lower end, away from the RF straps.
place $bias_res $xr $yr1
set top [expr {$yr1 + 4.2}]
set bottom [expr {$yr1 - 4.2}]
rect via1 [expr {$xr - 0.25}] [expr {$top - 0.8}] [expr {$xr + 0.25}] [expr {$top + 0.8}]
rect m2 [expr {$xd + 2.85}] [expr {$top - 0.4}] [expr {$xr + 0.3}] [expr {$top + 0.4}]
rect via1 [expr {$xr - 0.25}] [expr {$bottom - 0.8}] [expr {$xr + 0.25}] [expr {$bottom + 0.8}]
set vbn_end [expr {[lindex $vss_strap 1] - 2.0}]
rect m2 [expr {$xr - 0.4}] $vbn_end [expr {$xr + 0.4}] [expr {$bottom + 0.8}]

# R2, OUT TO GATE_P
place $feedback_res $xr $yr2
set top [expr {$yr2 + 1.7}]
set bottom [expr {$yr2 - 1.7}]
rect via1 [expr {$xr - 0.9}] [expr {$top - 0.6}] [expr {$xr + 0.9}] [expr {$top + 0.6}]
rect m2 [expr {$xd + 2.85}] [expr {$top - 0.4}] [expr {$xr + 0.9}] [expr {$top + 0.4}]
stack $xr $bottom
rect m4 [expr {$xr - 0.4}] [lindex $out_strap 3] [expr {$xr + 0.4}] [expr {$bottom + 0.4}]

# PORT LABELS
tag RFIN m5 [expr {$xc - 21.0}] [expr {$yc2 - 22.0}] [expr {$xc - 19.0}] [expr {$yc2 - 20.0}]
tag OUT m4 [expr {$east - 1.0}] [lindex $out_strap 1] $east [lindex $out_strap 3]
tag VBN m2 [expr {$xr - 0.4}] $vbn_end [expr {$xr + 0.4}] [expr {$vbn_end + 0.8}]
tag VDD m5 [expr {$xd - 2.0}] [lindex $vdd_strap 1] [expr {$xd + 0.1}] [lindex $vdd_strap 3]
tag VSS m5 [expr {$xd - 2.0}] [lindex $vss_strap 1] [expr {$xd + 0.1}] [lindex $vss_strap 3]

# OUTPUT
gds write build/layout/preamp.gds

# MERGED EXTRACTION
merged_from_gds preamp build/layout/preamp.gds build/layout/preamp_merged.spice build/layout/ext_preamp
quit -noprompt
