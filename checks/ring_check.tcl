# Guard ring check

# Passes when every device of a cell lies inside a closed ring of p+ substrate
# tap. Run it in Magic with these variables in the environment:
#   RING_CELL    cell name
#   RING_LAYOUT  its GDS, or else its .mag, named after the cell
#   RING_RUN     a folder for the flattened copy
# The tap is psubdiff, psubdiffcont and their MV forms. Wiring, the pwell that
# Magic's GDS reader draws around every diffusion, and fill, obstruction and
# comment layers may lie anywhere. Every other layer, which holds the wells,
# diffusions, poly, transistors, resistors, diodes and MiM plates, must lie in
# a region that the tap closes on all four sides. Tap that touches only at a
# corner does not close a ring.

set ring_tap {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
set ring_free {
    pwell locali corelocali viali metal1 metal2 metal3 metal4 metal5
    via1 via2 via3 via4 mrdlcontact metalrdl pi2 ubm glass fillblock comment
}
set ring_free_patterns {obs* *fill error_*}
set ring_skip {labels properties checkpaint end}

proc ring_fail {cell message} {
    puts "ring_check: $cell: FAIL: $message"
    exit 1
}

# Run a reader and fail on any error it reports
# Watch what Magic writes to stderr, because it reports a bad file only as a
# message and goes on with an empty or partial cell.
proc read_checked {cell path script} {
    set ::ring_messages {}
    rename ::puts ::ring_puts
    proc ::puts {args} {
        if {[llength $args] >= 2 && [lindex $args end-1] eq "stderr"} {
            lappend ::ring_messages [string trim [lindex $args end]]
        }
        ::ring_puts {*}$args
    }
    set failed [catch {uplevel #0 $script} message]
    rename ::puts {}
    rename ::ring_puts ::puts
    if {$failed} {
        ring_fail $cell "reading $path stopped: $message"
    }
    foreach line $::ring_messages {
        if {[string match -nocase *error* $line] || [string match -nocase "*couldn't*" $line]} {
            ring_fail $cell "reading $path reported: $line"
        }
    }
}

# Load the cell from its GDS or .mag
proc load_layout {cell path} {
    if {![file isfile $path] || ![file readable $path]} {
        ring_fail $cell "layout $path cannot be read"
    }
    if {[string match *.mag $path]} {
        if {[file rootname [file tail $path]] ne $cell} {
            ring_fail $cell "layout $path holds no cell $cell"
        }
        addpath [file dirname $path]
        read_checked $cell $path [list load [file rootname $path]]
    } else {
        read_checked $cell $path [list gds read $path]
    }
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        ring_fail $cell "layout $path has no cell $cell"
    }
    foreach name [cellname list allcells] {
        if {[lsearch -exact [cellname flags $name] not-found] >= 0} {
            ring_fail $cell "subcell $name of layout $path cannot be found"
        }
    }
    load $cell
}

# Flatten the cell and save the copy in the run folder
# Return the saved file and the microns in one of its units.
proc save_flat {cell run} {
    set flat ring_check_flat
    if {[cellname list exists $flat] ne "0"} {
        ring_fail $cell "the layout already holds a cell named $flat"
    }
    select top cell
    flatten -nolabels $flat
    load $flat
    set path [file join $run $flat]
    file delete $path.mag
    save $path
    if {![file readable $path.mag]} {
        ring_fail $cell "saving the flattened copy wrote no $path.mag"
    }

    # scale from the tech and the file header
    units microns
    box values 0 0 1um 1um
    units internal
    set per_micron [lindex [box values] 2]
    lassign [tech lambda] lambda_num lambda_den
    set handle [open $path.mag]
    set text [read $handle]
    close $handle
    set scale_num 1
    set scale_den 1
    regexp -line {^magscale (\d+) (\d+)$} $text -> scale_num scale_den
    set micron [expr {double($scale_num) / $scale_den * $lambda_den / $lambda_num / $per_micron}]
    return [list $path.mag $micron]
}

# Read the flattened rectangles as a dict from type to rectangle list
proc read_rects {cell path} {
    global ring_skip
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set rects [dict create]
    set type ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^<< (\S+) >>$} $line -> type]} {
            continue
        }
        switch -- [lindex $words 0] {
            rect {
                if {[lsearch -exact $ring_skip $type] >= 0} continue
                if {$type eq "" || [llength $words] != 5} {
                    ring_fail $cell "the flattened copy has a bad line: $line"
                }
                dict lappend rects $type [lrange $words 1 4]
            }
            use {
                ring_fail $cell "flattening left a subcell: $line"
            }
        }
    }
    return $rects
}

proc type_class {type} {
    global ring_tap ring_free ring_free_patterns
    if {[lsearch -exact $ring_tap $type] >= 0} { return tap }
    if {[lsearch -exact $ring_free $type] >= 0} { return free }
    foreach pattern $ring_free_patterns {
        if {[string match $pattern $type]} { return free }
    }
    return device
}

# Union-find over slab gaps
proc root {node} {
    global parent
    while {$parent($node) ne $node} {
        set parent($node) $parent($parent($node))
        set node $parent($node)
    }
    return $node
}

proc join_nodes {a b} {
    global parent
    set parent([root $a]) [root $b]
}

# Index of the slab that holds y, the last slab start at or below it
proc slab_at {starts y} {
    set low 0
    set high [expr {[llength $starts] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $starts $middle] <= $y} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# Cut the plane into horizontal slabs at every tap edge. In each slab the tap
# covers some x spans and leaves gaps. Gaps of neighbouring slabs that share
# any point join, so a corner-only touch of tap leaks. Gaps joined to the
# margin form the outside, and the other gaps are the inside of a ring.
proc enclosure {tap bounds} {
    global parent
    lassign $bounds left bottom right top
    set ys [list $bottom $top]
    foreach rect $tap {
        lassign $rect x0 y0 x1 y1
        lappend ys $y0 $y1
    }
    set ys [lsort -integer -unique $ys]
    set count [expr {[llength $ys] - 1}]

    # spread the tap over the slabs
    for {set k 0} {$k < $count} {incr k} { set covered($k) {} }
    foreach rect $tap {
        lassign $rect x0 y0 x1 y1
        set first [lsearch -exact -integer -sorted $ys $y0]
        set last [lsearch -exact -integer -sorted $ys $y1]
        for {set k $first} {$k < $last} {incr k} {
            lappend covered($k) [list $x0 $x1]
        }
    }

    # find each slab's gaps
    array unset parent
    set parent(outside) outside
    for {set k 0} {$k < $count} {incr k} {
        set gaps {}
        set from $left
        foreach span [lsort -integer -index 0 $covered($k)] {
            lassign $span x0 x1
            if {$x0 > $from} { lappend gaps [list $from $x0] }
            if {$x1 > $from} { set from $x1 }
        }
        if {$from < $right} { lappend gaps [list $from $right] }
        set slab_gaps($k) $gaps
        for {set g 0} {$g < [llength $gaps]} {incr g} {
            set parent($k.$g) $k.$g
            lassign [lindex $gaps $g] x0 x1
            if {$x0 == $left || $x1 == $right} { join_nodes $k.$g outside }
        }
    }

    # join gaps that touch across a slab edge
    for {set k 1} {$k < $count} {incr k} {
        set below $slab_gaps([expr {$k - 1}])
        set above $slab_gaps($k)
        set i 0
        set j 0
        while {$i < [llength $below] && $j < [llength $above]} {
            lassign [lindex $below $i] a0 a1
            lassign [lindex $above $j] b0 b1
            if {max($a0, $b0) <= min($a1, $b1)} {
                join_nodes [expr {$k - 1}].$i $k.$j
            }
            if {$a1 < $b1} { incr i } else { incr j }
        }
    }

    # mark the inside gaps
    set outside [root outside]
    set inside 0
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set marked {}
        for {set g 0} {$g < [llength $slab_gaps($k)]} {incr g} {
            set in [expr {[root $k.$g] ne $outside}]
            if {$in} { incr inside }
            lappend marked [concat [lindex $slab_gaps($k) $g] $in]
        }
        lappend result $marked
    }
    return [list [lrange $ys 0 end-1] $result $inside]
}

# Where a rectangle lies: inside, outside or across the tap
proc placement {starts slabs rect} {
    lassign $rect x0 y0 x1 y1
    set k [slab_at $starts $y0]
    set where inside
    while {$k < [llength $starts] && [lindex $starts $k] < $y1} {
        set found 0
        foreach gap [lindex $slabs $k] {
            lassign $gap g0 g1 in
            if {$g0 <= $x0 && $x1 <= $g1} {
                set found 1
                if {!$in} { set where outside }
                break
            }
        }
        if {!$found} { return across }
        incr k
    }
    return $where
}

proc microns {rect micron} {
    set values {}
    foreach value $rect { lappend values [format %.3f [expr {$value * $micron}]] }
    lassign $values x0 y0 x1 y1
    return "($x0, $y0) to ($x1, $y1) um"
}

proc main {} {
    global env ring_cell
    if {[info exists env(RING_CELL)] && $env(RING_CELL) ne ""} {
        set ring_cell $env(RING_CELL)
    }
    foreach name {RING_CELL RING_LAYOUT RING_RUN} {
        if {![info exists env($name)] || $env($name) eq ""} {
            ring_fail $ring_cell "$name is not set"
        }
    }
    set cell $env(RING_CELL)
    set run [file normalize $env(RING_RUN)]
    file mkdir $run
    drc off

    # flatten and sort the shapes
    load_layout $cell [file normalize $env(RING_LAYOUT)]
    lassign [save_flat $cell $run] flat micron
    set rects [read_rects $cell $flat]
    set tap {}
    set devices {}
    set all {}
    dict for {type list} $rects {
        set class [type_class $type]
        foreach rect $list {
            lappend all $rect
            if {$class eq "tap"} { lappend tap $rect }
            if {$class eq "device"} { lappend devices [list $type $rect] }
        }
    }
    if {[llength $all] == 0} {
        ring_fail $cell "the layout holds no shapes"
    }
    if {[llength $tap] == 0} {
        ring_fail $cell "no substrate tap, so there is no ring"
    }

    # find the regions the tap closes
    set left [tcl::mathfunc::min {*}[lmap rect $all {lindex $rect 0}]]
    set bottom [tcl::mathfunc::min {*}[lmap rect $all {lindex $rect 1}]]
    set right [tcl::mathfunc::max {*}[lmap rect $all {lindex $rect 2}]]
    set top [tcl::mathfunc::max {*}[lmap rect $all {lindex $rect 3}]]
    set bounds [list [expr {$left - 1}] [expr {$bottom - 1}] [expr {$right + 1}] [expr {$top + 1}]]
    lassign [enclosure $tap $bounds] starts slabs inside
    if {$inside == 0} {
        ring_fail $cell "the substrate tap closes no region, so the ring is open"
    }
    if {[llength $devices] == 0} {
        ring_fail $cell "no device, diffusion, poly or MiM shape for the ring to guard"
    }

    # place every device shape
    set outside {}
    set across {}
    foreach device $devices {
        lassign $device type rect
        switch -- [placement $starts $slabs $rect] {
            outside { lappend outside $device }
            across { lappend across $device }
        }
    }
    set total [llength $devices]
    if {[llength $across] > 0} {
        lassign [lindex $across 0] type rect
        ring_fail $cell "$type at [microns $rect $micron] crosses the ring tap ([llength $across] of $total shapes)"
    }
    if {[llength $outside] > 0} {
        lassign [lindex $outside 0] type rect
        ring_fail $cell "$type at [microns $rect $micron] lies outside the ring ([llength $outside] of $total shapes)"
    }
    set types [lsort -unique [lmap device $devices {lindex $device 0}]]
    puts "ring_check: $cell: PASS: all $total shapes of {$types} lie inside a closed ring of substrate tap"
}

# Fail on any error, so that a crash is never a pass
set ring_cell ?
if {[catch {main} message]} {
    ring_fail $ring_cell "check stopped: $message"
}
quit -noprompt
