# SNAPPING AND SHAPES
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc place {cell x y} { getcell $cell child 0 0 parent [um $x] [um $y] }

# A device flattened into the cell being drawn, so that its straps and its fingers share one cell.
proc place_flat {cell x y} {
    select cell [place $cell $x $y]
    flatten -doinplace
    select clear
}

# Port label, numbered in the schematic's port order, which the drawing script keeps in port_order.
proc tag {name layer x0 y0 x1 y1} {
    global port_order
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# VIAS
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

# Via 1 pad on a finger or gate contact, with the metal 1 widened to hold it.
proc pin1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A via between two metals over a rectangle, inset in both.
proc via {cut x0 y0 x1 y1} {
    rect $cut [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# TAPS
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

# MERGED EXTRACTION
# Magic writes parallel fingers as one finger with M copies, which would give a whole device a
# single finger's mismatch. Each becomes one device of M fingers with its total width and
# junctions. Where drain and source are one node (a dummy), Magic already gives every copy the
# whole area. With hierarchy off, the cells' devices merge across the whole block. The lines come
# back for the caller to finish and write.
proc merged_netlist {file folder {hierarchy on}} {
    file mkdir $folder
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice hierarchy $hierarchy
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge conservative
    ext2spice -p $folder -o $file

    set netlist [open $file]
    set lines {}
    foreach line [split [read $netlist] \n] {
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

        # A dummy with every terminal on one net carries nothing, and LVS drops it too.
        set model [lsearch -glob $line sky130_fd_pr__*]
        if {[string match X* $line] && $model > 1 && [llength [lsort -unique [lrange $line 1 [expr {$model - 1}]]]] == 1} continue
        lappend lines $line
    }
    close $netlist
    return $lines
}

proc write_netlist {file lines} {
    set netlist [open $file w]
    puts -nonewline $netlist [join $lines \n]
    close $netlist
}

# A drawn block read back from its GDS and extracted flat, so that the fingers of each transistor
# merge into one device. Magic does not recognise the kit's resistor cells as devices until they
# come back from GDS.
proc merged_from_gds {cell gds file folder} {
    cellname rename $cell ${cell}_drawn
    gds read $gds
    load $cell
    write_netlist $file [merged_netlist $file $folder off]
}
