crashbackups stop
drc off
snap internal
source layout/draw.tcl
set port_order {IREF VG VBN VCAS VCAS_B VCAS_REP ICMP IBUF ICOMP ILAD B_ON_N B_OFF REP_ON_N REP_OFF VDD VSS}

# TRANSISTORS, name {kind w l nf} with w the width of one finger
# The rows are placed from these sizes, so a size changes on its line here and in the schematic.
# M1 and M3 are the halves of the schematic's M1[1:0] and M3[1:0]; D1 to D3 are dummies.
array set device {
    D1   {nfet 20 8 1}
    M1A  {nfet 20 8 1}
    M3A  {nfet 20 8 1}
    M3B  {nfet 20 8 1}
    M1B  {nfet 20 8 1}
    D2   {nfet 20 8 1}
    M5   {nfet 8 8 1}
    M7   {nfet 8 8 1}
    D3   {nfet 8 8 1}
    M2   {nfet 10 1 2}
    M4   {nfet 10 1 2}
    M6   {nfet 4 1 1}
    M8   {nfet 4 1 1}
    M9   {pfet 10 1 4}
    M11  {pfet 10 1 4}
    M13  {pfet 10 1 4}
    M15  {pfet 10 1 22}
    M10  {pfet 10 0.5 2}
    M12  {pfet 10 0.5 2}
    M14  {pfet 10 0.5 2}
    M16  {pfet 11 0.5 10}
    M19  {nfet 5 0.15 2}
}

# VBN branch: M17 and M18 feed the VBN diode M20
set device(M17) {pfet 10 1 30}
set device(M18) {pfet 10 0.5 15}
set device(M20) {nfet 3.6 0.15 1}

foreach name [array names device] {
    lassign $device($name) kind w l nf
    set cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 w $w l $l nf $nf guard 0]
}

# Thick oxide: the cascode gate switches, and M25, M19's cascode
array set thick {
    M21  {pfet 10 0.5 4}
    M23  {pfet 10 0.5 20}
    M22  {nfet 10 0.5 1}
    M24  {nfet 10 0.5 1}
    M25  {nfet 10 0.5 2}
}
foreach name [array names thick] {
    set device($name) $thick($name)
    lassign $thick($name) kind w l nf
    set cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_g5v0d10v5 w $w l $l nf $nf guard 0]
}

# RESISTORS AND CAPACITORS
set r1_length 6.59
set r2_length 13.48
set r3_length 1.85
set r4_length 82.45
set r1_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l $r1_length]
set r2_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l $r2_length]
set r3_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $r3_length]
set r4_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l $r4_length]
set c1_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set c3_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20 nx 2 ny 2]

# Replica divider: R5 and R6 each three units side by side in one generator cell
set r5_length 0.9
set r6_length 82.45
set r5_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $r5_length nx 3]
set r6_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l $r6_length nx 3]

cellname create bias_mirror
load bias_mirror

# HELPERS
# Stripe pitch; fingers of minimum length stand apart for their alternating gate contacts.
proc pitch {name} {
    global device
    lassign $device($name) kind w l nf
    return [expr {$nf > 1 ? max($l + 0.29, 0.48) : $l + 0.29}]
}

proc half_width {name} {
    global device
    return [expr {[lindex $device($name) 3] * [pitch $name] / 2.0 + 0.145}]
}

# West end of the tracks that start at a placed device
proc track_start {name} {
    global at
    return [expr {[lindex $at($name) 0] - [half_width $name] - 0.4}]
}

# Source or drain stripe k of a placed device
proc stripe {name k} {
    global device at
    lassign $at($name) x y
    return [expr {$x + ($k - [lindex $device($name) 3] / 2.0) * [pitch $name]}]
}

# Tap strip whose metal 1 runs past its end contacts
proc strip {diff contact dir at from to} {
    tap $diff $contact $dir $at $from $to
    if {$dir eq "h"} {
        rect m1 [expr {$from - 0.1}] [expr {$at - 0.2}] [expr {$to + 0.1}] [expr {$at + 0.2}]
    } else {
        rect m1 [expr {$at - 0.2}] [expr {$from - 0.1}] [expr {$at + 0.2}] [expr {$to + 0.1}]
    }
}

proc run {layer x0 x1 y half} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

# Ends of a resistor cell: metal 1 half width, and inner and outer edge from the centre
proc terminal {length width} {
    return [list [expr {$width / 2.0 - 0.05}] [expr {$length / 2.0 - 0.055}] [expr {$length / 2.0 + 2.05}]]
}

# Devices of a row left to right, diffusions gap apart; returns the last diffusion edge
proc row {names x y gap} {
    global cell at
    foreach name $names {
        set x [expr {$x + [half_width $name]}]
        set at($name) [list $x $y]
        place $cell($name) $x $y
        set x [expr {$x + [half_width $name] + $gap}]
    }
    return [expr {$x - $gap}]
}

# Stripes by via 1 to their metal 2 tracks, even stripes to the first net and odd ones to the
# second; the gate contacts of every finger on one bar, which rises to the row's gate line.
proc wire {name nets tracks gate_line} {
    global device at
    upvar #0 $tracks track
    lassign $device($name) kind w l nf
    lassign $at($name) x y
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [stripe $name $k]
        set yt [expr {$y + $track([lindex $nets [expr {$k % 2}]])}]
        rect m1 [expr {$xs - 0.13}] [expr {$yt - 0.3}] [expr {$xs + 0.13}] [expr {$yt + 0.3}]
        rect via1 [expr {$xs - 0.13}] [expr {$yt - 0.2}] [expr {$xs + 0.13}] [expr {$yt + 0.2}]
    }
    set above [expr {$w / 2.0 + ($kind eq "nfet" ? 0.16 : 0.205)}]
    set pad [expr {max($l / 2.0 - 0.02, 0.145) - [pitch $name] / 2.0}]
    rect m1 [expr {[stripe $name 0] - $pad}] [expr {$y + $above}] [expr {[stripe $name $nf] + $pad}] [expr {$y + $w / 2.0 + 0.6}]
    rect m1 [expr {$x - 0.3}] [expr {$y + $above}] [expr {$x + 0.3}] [expr {$gate_line + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$gate_line - 0.2}] [expr {$x + 0.13}] [expr {$gate_line + 0.2}]
}

# Dummy under one sheet of metal 1, tied to the VSS track
proc dummy {name vss} {
    global device at
    lassign $device($name) kind w l nf
    lassign $at($name) x y
    set h [half_width $name]
    rect m1 [expr {$x - $h}] [expr {$y - $w / 2.0 - 0.39}] [expr {$x + $h}] [expr {$y + $w / 2.0 + 0.39}]
    rect via1 [expr {$x - $h + 0.3}] [expr {$y + $vss - 0.3}] [expr {$x + $h - 0.3}] [expr {$y + $vss + 0.3}]
}

# Riser (metal 3) from y0 to y1, with via 2 at each y in joins
proc riser {net y0 y1 joins} {
    global riser
    set x $riser($net)
    rect m3 [expr {$x - 0.3}] [expr {min($y0, $y1) - 0.3}] [expr {$x + 0.3}] [expr {max($y0, $y1) + 0.3}]
    foreach y $joins {
        rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Reference of one or two minimum-length fingers; each source stripe goes out to a vertical tap
# strip down to tap_y.
proc reference {name x y tap_y} {
    global device cell at
    lassign $device($name) kind w l nf
    set at($name) [list $x $y]
    place $cell($name) $x $y
    set top [expr {$y + $w / 2.0}]
    foreach {k side} [list 0 -1 $nf 1] {
        if {$k == 1} continue
        set xs [stripe $name $k]
        set xt [expr {$x + $side * ([half_width $name] + 0.9)}]
        strip psd psc v $xt $tap_y [expr {$top + 0.5}]
        run m1 $xs $xt $y 0.3
    }
}

# Reference with its gate tied to its drain (stripe 1), which rises to a metal 4 run
proc diode {name x y run tap_y} {
    global device
    lassign $device($name) kind w l nf
    reference $name $x $y $tap_y
    set xd [stripe $name 1]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    rect m1 [expr {$xd - 0.115}] [expr {$top - 0.1}] [expr {$xd + 0.115}] [expr {$top + 0.39}]
    if {$nf == 2} {
        rect m1 [expr {$xd - 0.115}] [expr {$bottom - 0.39}] [expr {$xd + 0.115}] [expr {$bottom + 0.1}]
    } else {
        # the lower gate contact alone is under metal 1's minimum area
        rect m1 [expr {$x - 0.145}] [expr {$bottom - 0.6}] [expr {$x + 0.145}] [expr {$bottom - 0.16}]
    }
    rect m1 [expr {$xd - 0.15}] [expr {$top + 0.36}] [expr {$xd + 0.15}] [expr {$run + 0.4}]
    stack $xd $run
}

# FLOORPLAN, centre lines of the rows, taps and runs
set n1_y 0
set n2_y 19.2
set p1_y 35.3
set p2_y 50.0
set diode_y 64.4
set cap_bottom 71.0
set r4_y -15.0
set r6_y -19.2
set rows_left 8.0
set ptap {-11.6 12.6 26.8}
set ntap {28.8 42.9 58.3}
set diode_tap 60.5
set trunk_x0 0.5
set trunk_x1 1.5
set trunk [expr {($trunk_x0 + $trunk_x1) / 2}]

# Tracks, offsets from each row's centre
array set n1_track {VSS -3.0 NSRC0 -1.5 NSRC1 -0.5 NSRC2 0.5 NSRC3 1.5}
array set n2_track {NSRC0 -3.5 NSRC1 -2.5 NSRC2 -1.5 NSRC3 -0.5 IBUF 0.5 PCAS 1.5 NGATE 2.5 ICMP 3.5}
array set p1_track {VDD -3.0 PSRC0 -1.5 PSRC1 -0.5 PSRC2 0.5 PSRC3 1.5 PSRC4 2.5}
array set p2_track {PSRC0 -4.5 PSRC1 -3.5 PSRC2 -2.5 PSRC3 -1.5 PSRC4 -0.5 PGATE 0.5 ICOMP 1.5 ILAD 2.5 VG 3.5 VBN 4.5}
set n1_gate [expr {$n1_y + 11.15}]
set n2_gate [expr {$n2_y + 6.15}]
set p1_gate [expr {$p1_y + 6.15}]
set p2_gate [expr {$p2_y + 6.9}]

# NMOS ROWS
# The long-L row holds M1 and M3 as halves in the order A B B A between dummies, so the ICMP
# copy shares the reference's centroid, then the two 1:5 copies. Sources are the left stripes.
set n1_right [row {D1 M1A M3A M3B M1B D2 M5 M7 D3} [expr {$rows_left + 1.4}] $n1_y 0.8]
set n2_right [row {M2 M4 M6 M8} [expr {$rows_left + 6.0}] $n2_y 1.5]
foreach name {M1A M1B} { wire $name {VSS NSRC0} n1_track $n1_gate }
foreach name {M3A M3B} { wire $name {VSS NSRC1} n1_track $n1_gate }
wire M5 {VSS NSRC2} n1_track $n1_gate
wire M7 {VSS NSRC3} n1_track $n1_gate
foreach name {D1 D2 D3} { dummy $name $n1_track(VSS) }
wire M2 {NSRC0 NGATE} n2_track $n2_gate
wire M4 {NSRC1 ICMP} n2_track $n2_gate
wire M6 {NSRC2 IBUF} n2_track $n2_gate
wire M8 {NSRC3 PCAS} n2_track $n2_gate

# PMOS ROWS
set p1_right [row {M9 M11 M13 M15 M17} [expr {$rows_left + 1.6}] $p1_y 1.4]
set p2_right [row {M10 M12 M14 M16 M18} [expr {$rows_left + 1.6}] $p2_y 1.4]
foreach {name drain} {M9 PSRC0 M11 PSRC1 M13 PSRC2 M15 PSRC3 M17 PSRC4} {
    wire $name [list VDD $drain] p1_track $p1_gate
}
foreach {name source drain} {M10 PSRC0 PGATE M12 PSRC1 ICOMP M14 PSRC2 ILAD M16 PSRC3 VG M18 PSRC4 VBN} {
    wire $name [list $source $drain] p2_track $p2_gate
}

# RISER CHANNEL, one metal 3 riser a net, east of the rows
set tap_right [expr {max($n1_right, $n2_right, $p1_right, $p2_right) + 1.6}]
set channel [expr {$tap_right + 2.0}]
set risers {NGATE NSRC0 NSRC1 NSRC2 NSRC3 PCAS PSRC0 PSRC1 PSRC2 PSRC3 PSRC4 PGATE VG VBN VDD VCAS}
for {set i 0} {$i < [llength $risers]} {incr i} {
    set riser([lindex $risers $i]) [expr {$channel + $i * 1.2}]
}
set edge [expr {$riser(VCAS) + 1.5}]

# TRACKS (metal 2), from the rows' west side to their riser, or to the east edge for a port
# VSS and VDD are wider and tie to their tap rings at both ends.
foreach {row_y tracks} [list $n1_y n1_track $n2_y n2_track $p1_y p1_track $p2_y p2_track] {
    foreach {net offset} [array get $tracks] {
        if {$net eq "VSS"} {
            set end [expr {$tap_right + 0.4}]
        } elseif {[info exists riser($net)]} {
            set end [expr {$riser($net) + 0.3}]
        } else {
            set end $edge
        }
        run m2 [expr {$rows_left - 0.4}] $end [expr {$row_y + $offset}] [expr {$net in {VSS VDD} ? 0.5 : 0.3}]
    }
}

# TAPS
# Substrate taps (VSS) round and between the NMOS rows, n-well taps (VDD) round and between the
# PMOS rows
ring psd psc $rows_left [lindex $ptap 0] $tap_right [lindex $ptap 2]
strip psd psc h [lindex $ptap 1] $rows_left $tap_right
ring nsd nsc $rows_left [lindex $ntap 0] $tap_right [lindex $ntap 2]
strip nsd nsc h [lindex $ntap 1] $rows_left $tap_right
rect nwell [expr {$rows_left - 0.7}] [expr {[lindex $ntap 0] - 0.7}] [expr {$tap_right + 0.7}] [expr {[lindex $ntap 2] + 0.7}]
foreach x [list $rows_left $tap_right] {
    foreach y [list [expr {$n1_y + $n1_track(VSS)}] [expr {$p1_y + $p1_track(VDD)}]] {
        rect m1 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
        via via1 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
    }
}

# GATE LINES (metal 2); IREF runs out to the west edge
set r1_x 4.0
set r2_x 4.0
run m2 [expr {$r1_x - 0.4}] [expr {$riser(NGATE) + 0.3}] $n1_gate 0.3
run m2 0.0 [expr {$n2_right + 0.5}] $n2_gate 0.3
run m2 [expr {$r2_x - 0.4}] [expr {$riser(PGATE) + 0.3}] $p1_gate 0.3
run m2 [expr {$r2_x - 0.4}] [expr {$riser(PCAS) + 0.3}] $p2_gate 0.3

# RISERS BETWEEN THE ROWS
set joins [list $n1_gate [expr {$n2_y + $n2_track(NGATE)}]]
riser NGATE {*}$joins $joins
foreach net {NSRC0 NSRC1 NSRC2 NSRC3} {
    set joins [list [expr {$n1_y + $n1_track($net)}] [expr {$n2_y + $n2_track($net)}]]
    riser $net {*}$joins $joins
}
set joins [list [expr {$n2_y + $n2_track(PCAS)}] $p2_gate]
riser PCAS {*}$joins $joins
foreach net {PSRC0 PSRC1 PSRC2 PSRC3 PSRC4} {
    set joins [list [expr {$p1_y + $p1_track($net)}] [expr {$p2_y + $p2_track($net)}]]
    riser $net {*}$joins $joins
}
set joins [list $p1_gate [expr {$p2_y + $p2_track(PGATE)}]]
riser PGATE {*}$joins $joins

# R1, IREF TO NGATE, west of the cascodes
# The generator's guard ring round each resistor ties its body to the substrate.
place $r1_cell $r1_x $n2_y
lassign [terminal $r1_length 0.69] half near far
rect m1 [expr {$r1_x - $half}] [expr {$n2_y + $near}] [expr {$r1_x + $half}] [expr {$n2_gate + 0.3}]
rect m1 [expr {$r1_x - $half}] [expr {$n1_gate - 0.3}] [expr {$r1_x + $half}] [expr {$n2_y - $near}]
foreach y [list $n1_gate $n2_gate] {
    via via1 [expr {$r1_x - $half}] [expr {$y - 0.3}] [expr {$r1_x + $half}] [expr {$y + 0.3}]
}

# R2, PGATE TO PCAS, west of the PMOS rows, its ends on the two gate lines
set r2_y [expr {($p1_gate + $p2_gate) / 2}]
place $r2_cell $r2_x $r2_y
lassign [terminal $r2_length 0.69] half near far
foreach y [list $p1_gate $p2_gate] {
    via via1 [expr {$r2_x - $half}] [expr {$y - 0.3}] [expr {$r2_x + $half}] [expr {$y + 0.3}]
}

# VSS TRUNK (metal 3) up the west edge, from R6 to the capacitors' bottom plates
rect m3 $trunk_x0 [expr {$r6_y - 1.67}] $trunk_x1 [expr {$cap_bottom + 4.0}]
foreach y [list [lindex $ptap 0] [lindex $ptap 2] $diode_tap] {
    run m1 $trunk [expr {$rows_left + 0.2}] $y 0.3
    stack $trunk $y 3
}

# R4, VCAS TO VSS, along the south edge, and R3, VDD TO VCAS, at its east end
# R3's lower end sits level with R4; its upper end goes west to the VDD riser.
set r4_x [expr {($riser(VCAS) + 1.0) / 2 - 0.5}]
getcell $r4_cell 90 child 0 0 parent [um $r4_x] [um $r4_y]
lassign [terminal $r4_length 0.69] half near far
run m1 $trunk [expr {$r4_x - $near}] $r4_y $half
stack $trunk $r4_y 3
lassign [terminal $r3_length 1.41] r3_half r3_near r3_far
set r3_x $riser(VCAS)
set r3_y [expr {$r4_y + ($r3_near + $r3_far) / 2}]
place $r3_cell $r3_x $r3_y
run m1 [expr {$r4_x + $near}] $r3_x $r4_y $half
stack $r3_x $r4_y 3
set vdd_y [expr {$r3_y + ($r3_near + $r3_far) / 2}]
run m1 [expr {$riser(VDD) - 0.4}] $r3_x $vdd_y 0.4
stack $riser(VDD) $vdd_y 3
riser VDD $vdd_y [expr {$p1_y + $p1_track(VDD)}] [list [expr {$p1_y + $p1_track(VDD)}]]

# R6, VCAS_REP TO VSS, right under R4 and the same way round
# Its three units are 1.17 um apart; their west ends go to the trunk as R4's does, their east
# ends meet on one metal 1 bar.
getcell $r6_cell 90 child 0 0 parent [um $r4_x] [um $r6_y]
lassign [terminal $r6_length 0.69] half near far
foreach dy {-1.17 0 1.17} {
    run m1 $trunk [expr {$r4_x - $near}] [expr {$r6_y + $dy}] $half
    stack $trunk [expr {$r6_y + $dy}] 3
}
rect m1 [expr {$r4_x + $near}] [expr {$r6_y - 1.17 - $half}] [expr {$r4_x + $far}] [expr {$r6_y + 1.17 + $half}]
set r6_east [expr {$r4_x + $near}]

# REFERENCES
# The VG reference M19 and the VBN reference M20 stand right under their own bypasses.
set c3_x [expr {$riser(VCAS) - 19.6}]
set c2_x [expr {$c3_x - 22.46 - 1.6 - 15.93}]
set c1_x 18.6
set vg_run [expr {$cap_bottom - 3.0}]
set vbn_run [expr {$cap_bottom - 1.7}]
strip psd psc h $diode_tap $rows_left [expr {$c2_x + 6.0}]
reference M19 $c1_x $diode_y $diode_tap
diode M20 $c2_x $diode_y $vbn_run $diode_tap

# M19's gate, VG
# Finger 1's gate contact is above the fingers and finger 0's below. The upper one rises to the
# VG run, the lower one comes round on metal 2 over the west tap strip.
lassign $device(M19) kind w l nf
set base [expr {$diode_y - $w / 2.0}]
set foot [expr {$base - 0.4}]
set upper [expr {$c1_x + [pitch M19] / 2}]
set lower [expr {$c1_x - [pitch M19] / 2}]
set west [expr {$c1_x - [half_width M19] - 0.9}]
rect m1 [expr {$upper - 0.145}] [expr {$diode_y + $w / 2.0 + 0.16}] [expr {$upper + 0.145}] $vg_run
stack $upper $vg_run
pin1 $lower $foot
run m2 $lower $west $foot 0.3
rect m2 [expr {$west - 0.3}] [expr {$foot - 0.3}] [expr {$west + 0.3}] [expr {$vg_run + 0.3}]
run m2 $west $upper $vg_run 0.3

# M25, M19's cascode, east of M19's tap strip
# Its fingers start level with M19's. The drain stripe takes a stack up to the VG run, the source
# stripes (VGX) meet M19's drain on metal 2 along M19's centre line, and the lower gate bar goes
# east on a VCAS line to the VCAS riser.
set m25_w [lindex $device(M25) 1]
set m25_x [expr {$c1_x + [half_width M19] + 0.9 + 2.0 + [half_width M25]}]
set at(M25) [list $m25_x [expr {$base + $m25_w / 2.0}]]
place $cell(M25) {*}$at(M25)
stack $m25_x $vg_run
foreach {name k} {M19 1 M25 0 M25 2} { pin1 [stripe $name $k] $diode_y }
run m2 [stripe M19 1] [stripe M25 2] $diode_y 0.3
rect m1 [expr {[stripe M25 0] + 0.165}] [expr {$base - 0.6}] [expr {[stripe M25 2] - 0.165}] [expr {$base - 0.16}]
rect via1 [expr {$m25_x - 0.13}] [expr {$foot - 0.13}] [expr {$m25_x + 0.13}] [expr {$foot + 0.13}]
run m2 [expr {$m25_x - 0.3}] [expr {$riser(VCAS) + 0.3}] $foot 0.3

# VG, VBN AND VCAS UP TO THE CAPACITORS
# VG and VBN turn west on metal 4 runs under the capacitors to their references and top plates.
riser VG [expr {$p2_y + $p2_track(VG)}] $vg_run [list [expr {$p2_y + $p2_track(VG)}]]
riser VBN [expr {$p2_y + $p2_track(VBN)}] $vbn_run [list [expr {$p2_y + $p2_track(VBN)}]]
foreach {net y cx} [list VG $vg_run $c1_x VBN $vbn_run $c2_x] {
    run m4 [expr {$cx - 0.4}] [expr {$riser($net) + 0.4}] $y 0.4
    stack $riser($net) $y
    rect m4 [expr {$cx - 2.0}] [expr {$y - 0.4}] [expr {$cx + 2.0}] [expr {$cap_bottom + 1.5}]
}
set vcas_top [expr {$cap_bottom - 3.5}]
riser VCAS $r4_y $vcas_top [list $foot]
rect via3 [expr {$riser(VCAS) - 0.2}] [expr {$vcas_top - 0.2}] [expr {$riser(VCAS) + 0.2}] [expr {$vcas_top + 0.2}]
rect m4 [expr {$riser(VCAS) - 1.0}] [expr {$vcas_top - 0.4}] [expr {$riser(VCAS) + 1.0}] [expr {$cap_bottom + 1.5}]

# CAPACITORS
# Bottom plates meet on metal 3 with the VSS trunk. C3's two columns of top plates join on a
# metal 4 bar along its north edge, clear of its bottom-plate straps.
set c1_y [expr {$cap_bottom + 15.2}]
set c3_y [expr {$cap_bottom + 21.6}]
place $c1_cell $c1_x $c1_y
place $c1_cell $c2_x $c1_y
place $c3_cell $c3_x $c3_y
rect m3 $trunk_x0 $cap_bottom [expr {$c3_x - 22.46}] [expr {$cap_bottom + 30.4}]
rect m3 [expr {$c3_x - 22.46}] [expr {$c3_y - 21.0}] [expr {$c3_x + 22.46}] [expr {$c3_y + 21.0}]
rect m4 [expr {$c3_x - 22.065}] [expr {$c3_y + 22.0}] [expr {$c3_x + 20.605}] [expr {$c3_y + 23.0}]
foreach {x0 x1} {-21.0 -3.5 2.0 19.5} {
    rect m4 [expr {$c3_x + $x0}] [expr {$c3_y + 20.0}] [expr {$c3_x + $x1}] [expr {$c3_y + 23.0}]
}

# SWITCHES, EAST OF THE RISER CHANNEL
# M21 and M23 share one thick-oxide n-well at VDD and M22 and M24 one p+ ring below it. VDD and
# VCAS come across on metal 2 from their risers; the pull-downs' VSS track continues the long-L
# row's. VCAS runs over M21 alone, so that no switching stripe couples into it.
array set hvn_track {VSS -3.0 VCAS_B -1.0 VCAS_REP 1.0}
array set hvp_track {VDD -3.5 VCAS -1.5 REP_TOP 0.5 VCAS_B 2.5}
set strip_left [expr {$edge + 4.0}]
set hvn_y [expr {$n1_y + $n1_track(VSS) - $hvn_track(VSS)}]
set hvp_y [expr {$hvn_y + 19.5}]
array set gate_offset {M22 6.15 M24 7.15 M23 6.9 M21 7.9}
set hvp_right [row {M21 M23} [expr {$strip_left + 1.4}] $hvp_y 1.4]
set hvn_right [row {M22 M24} [expr {$strip_left + 2.0}] $hvn_y 2.0]
foreach {name nets row_y tracks} [list M21 {VCAS VCAS_B} $hvp_y hvp_track M23 {VDD REP_TOP} $hvp_y hvp_track \
        M22 {VSS VCAS_B} $hvn_y hvn_track M24 {VSS VCAS_REP} $hvn_y hvn_track] {
    set gate($name) [expr {$row_y + $gate_offset($name)}]
    wire $name $nets $tracks $gate($name)
}
foreach {net offset} {VCAS_B 3.0 REP_TOP 4.2 VCAS_REP 5.4} {
    set riser($net) [expr {$hvp_right + $offset}]
}
set strip_edge [expr {$riser(VCAS_REP) + 1.5}]

# Taps, n+ round the PMOS and p+ round the NMOS, each tied to its supply track at both sides
set hvp_ring [list $strip_left [expr {$hvp_y - 6.8}] [expr {$hvp_right + 1.4}] [expr {$hvp_y + 9.2}]]
set hvn_ring [list [expr {$strip_left + 0.6}] [expr {$hvn_y - 6.8}] [expr {$hvn_right + 1.4}] [expr {$hvn_y + 8.6}]]
ring mvnsd mvnsc {*}$hvp_ring
ring mvpsd mvpsc {*}$hvn_ring
lassign $hvp_ring x0 y0 x1 y1
rect nwell [expr {$x0 - 0.7}] [expr {$y0 - 0.7}] [expr {$x1 + 0.7}] [expr {$y1 + 0.7}]
foreach {ring_box y} [list $hvp_ring [expr {$hvp_y + $hvp_track(VDD)}] $hvn_ring [expr {$hvn_y + $hvn_track(VSS)}]] {
    foreach x [list [lindex $ring_box 0] [lindex $ring_box 2]] {
        rect m1 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
        via via1 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
    }
}

# Tracks (metal 2)
run m2 [expr {$riser(VDD) - 0.3}] [expr {[lindex $hvp_ring 2] + 0.4}] [expr {$hvp_y + $hvp_track(VDD)}] 0.5
run m2 [expr {$riser(VCAS) - 0.3}] [expr {[lindex $at(M21) 0] + [half_width M21] + 0.4}] [expr {$hvp_y + $hvp_track(VCAS)}] 0.3
run m2 [track_start M23] [expr {$riser(REP_TOP) + 0.3}] [expr {$hvp_y + $hvp_track(REP_TOP)}] 0.3
run m2 [track_start M21] [expr {$riser(VCAS_B) + 0.3}] [expr {$hvp_y + $hvp_track(VCAS_B)}] 0.3
run m2 $tap_right [expr {[lindex $hvn_ring 2] + 0.4}] [expr {$hvn_y + $hvn_track(VSS)}] 0.5
run m2 [track_start M22] [expr {$riser(VCAS_B) + 0.3}] [expr {$hvn_y + $hvn_track(VCAS_B)}] 0.3
run m2 [track_start M24] [expr {$riser(VCAS_REP) + 0.3}] [expr {$hvn_y + $hvn_track(VCAS_REP)}] 0.3
foreach net {VDD VCAS} {
    set y [expr {$hvp_y + $hvp_track($net)}]
    riser $net $y $y [list $y]
}

# Gate lines (metal 2) out to the east edge
foreach name {M21 M23 M22 M24} {
    run m2 [expr {[lindex $at($name) 0] - 0.4}] $strip_edge $gate($name) 0.3
}

# R5, REP_TOP TO VCAS_REP, at the foot of the strip
# Its three units stand 1.89 um apart. Their lower ends sit level with R6's bar, so one metal 1
# run joins R6, R5 and the VCAS_REP riser.
lassign [terminal $r5_length 1.41] half near far
set r5_x [expr {$riser(VCAS_B) - 4.0}]
set r5_y [expr {$r6_y + ($near + $far) / 2}]
set r5_top [expr {$r5_y + ($near + $far) / 2}]
set span [expr {1.89 + $half}]
place $r5_cell $r5_x $r5_y
rect m1 [expr {$r5_x - $span}] [expr {$r5_y - $far}] [expr {$r5_x + $span}] [expr {$r5_y - $near}]
rect m1 [expr {$r5_x - $span}] [expr {$r5_y + $near}] [expr {$r5_x + $span}] [expr {$r5_y + $far}]
run m1 $r6_east $riser(VCAS_REP) $r6_y 0.3
run m1 $r5_x $riser(REP_TOP) $r5_top 0.3
stack $riser(VCAS_REP) $r6_y 3
stack $riser(REP_TOP) $r5_top 3

# Strip risers (metal 3)
set joins [list [expr {$hvn_y + $hvn_track(VCAS_B)}] [expr {$hvp_y + $hvp_track(VCAS_B)}]]
riser VCAS_B {*}$joins $joins
set top [expr {$hvp_y + $hvp_track(REP_TOP)}]
riser REP_TOP $r5_top $top [list $top]
set top [expr {$hvn_y + $hvn_track(VCAS_REP)}]
riser VCAS_REP $r6_y $top [list $top]

# PORT LABELS
tag IREF m2 0.0 [expr {$n2_gate - 0.3}] 0.4 [expr {$n2_gate + 0.3}]
foreach {net x half} [list VG $c1_x 2.0 VBN $c2_x 2.0 VCAS $riser(VCAS) 1.0] {
    tag $net m4 [expr {$x - $half}] $cap_bottom [expr {$x + $half}] [expr {$cap_bottom + 1.0}]
}
foreach {net y} [list ICMP [expr {$n2_y + $n2_track(ICMP)}] IBUF [expr {$n2_y + $n2_track(IBUF)}] \
        ICOMP [expr {$p2_y + $p2_track(ICOMP)}] ILAD [expr {$p2_y + $p2_track(ILAD)}]] {
    tag $net m2 [expr {$edge - 0.6}] [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
}
foreach {net name} {B_ON_N M21 REP_ON_N M23 B_OFF M22 REP_OFF M24} {
    tag $net m2 [expr {$strip_edge - 0.6}] [expr {$gate($name) - 0.3}] $strip_edge [expr {$gate($name) + 0.3}]
}
foreach {net y} [list VCAS_B [expr {$hvp_y + $hvp_track(VCAS_B)}] VCAS_REP [expr {$hvn_y + $hvn_track(VCAS_REP)}]] {
    tag $net m3 [expr {$riser($net) - 0.3}] [expr {$y - 1.3}] [expr {$riser($net) + 0.3}] [expr {$y - 0.3}]
}
tag VDD m3 [expr {$riser(VDD) - 0.3}] [expr {$vdd_y + 2.0}] [expr {$riser(VDD) + 0.3}] [expr {$vdd_y + 3.0}]
tag VSS m3 $trunk_x0 0.0 $trunk_x1 1.0

# INNER NET LABELS
foreach {net y} [list NGATE $n1_gate PGATE $p1_gate PCAS $p2_gate] {
    box [um [expr {$rows_left + 1.0}]] [um [expr {$y - 0.3}]] [um [expr {$rows_left + 1.5}]] [um [expr {$y + 0.3}]]
    label $net c m2
}
box [um [stripe M19 1]] [um [expr {$diode_y - 0.3}]] [um [stripe M25 0]] [um [expr {$diode_y + 0.3}]]
label VGX c m2

# OUTPUT
gds write build/layout/bias_mirror.gds

# MERGED EXTRACTION
merged_from_gds bias_mirror build/layout/bias_mirror.gds build/layout/bias_mirror_merged.spice build/layout/ext_bias_mirror
quit -noprompt
