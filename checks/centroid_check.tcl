# Common-centroid check

# Checks an array of units, each named u_p<path>_r<row>_c<column>, in a
# Magic .mag file, or an order table of path numbers, one line a row, with
# its gap and channel directives.
# Every path must have its centroid at the array's centre within the
# tolerance, the same number of units, and the same number of edge sides,
# the sides of its units that face no other unit.
#   tclsh checks/centroid_check.tcl FILE ?TOLERANCE_UM?
namespace eval centroid {
    variable tolerance 0.01
}

# Unit centres by path from a .mag file, in microns
proc centroid::from_layout {text} {
    set scale 0.01
    if {[regexp {magscale\s+(\d+)\s+(\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set units {}
    set pattern {\nuse\s+\S+\s+u_p(\d+)_r(\d+)_c(\d+)[^\n]*\n(?:timestamp[^\n]*\n)?transform\s+(-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*\nbox\s+(-?\d+) (-?\d+) (-?\d+) (-?\d+)}
    foreach {all path row column a b c d e f x0 y0 x1 y1} [regexp -all -inline $pattern $text] {
        set cx [expr {($x0 + $x1) / 2.0}]
        set cy [expr {($y0 + $y1) / 2.0}]
        set x [expr {($a * $cx + $b * $cy + $c) * $scale}]
        set y [expr {($d * $cx + $e * $cy + $f) * $scale}]
        lappend units [list $path $x $y [expr {($x1 - $x0) * $scale}] [expr {($y1 - $y0) * $scale}]]
    }
    set named [regexp -all {\nuse\s+\S+\s+u_p} $text]
    if {$named != [llength $units]} {
        error "[expr {$named - [llength $units]}] units could not be read"
    }
    return $units
}

# Fraction of a pitch written like 3/5, from a directive line
proc centroid::fraction {text line} {
    if {![regexp {^0*([1-9][0-9]*)/0*([1-9][0-9]*)$} $text -> numerator denominator]} {
        error "garbled directive '$line': '$text' is no positive fraction like 3/5"
    }
    return [expr {double($numerator) / $denominator}]
}

# Unit centres by path from an order table, one pitch a unit. The
# directives gap ROW FRACTION and channel COLUMN FRACTION open a gap above
# row ROW and a channel before column COLUMN, each a fraction of a pitch.
proc centroid::from_table {text} {
    set rows {}
    set places [dict create gap {-1 0.0} channel {-1 0.0}]
    set given {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {$name in {gap channel}} {
            if {[llength $words] != 3 || ![regexp {^[0-9]+$} [lindex $words 1]]} {
                error "garbled directive '$line': write $name [expr {$name eq "gap" ? "ROW" : "COLUMN"}] FRACTION"
            }
            if {$name in $given} {
                error "second $name directive '$line'"
            }
            lappend given $name
            scan [lindex $words 1] %d index
            dict set places $name [list $index [centroid::fraction [lindex $words 2] $line] $line]
            continue
        }
        foreach word $words {
            if {![string is integer -strict $word] || $word < 0} {
                error "'$word' is no path number"
            }
        }
        lappend rows $words
    }

    # check the gap and the channel lie inside the array
    set columns [tcl::mathfunc::max 0 {*}[lmap row $rows {llength $row}]]
    lassign [dict get $places gap] gap_row gap gap_line
    lassign [dict get $places channel] channel_column channel channel_line
    if {"gap" in $given && ($gap_row < 1 || $gap_row >= [llength $rows])} {
        error "directive '$gap_line' opens no gap between the [llength $rows] rows"
    }
    if {"channel" in $given && ($channel_column < 1 || $channel_column >= $columns)} {
        error "directive '$channel_line' opens no channel between the $columns columns"
    }

    # place the units
    set units {}
    set r 0
    foreach row $rows {
        set c 0
        foreach path $row {
            set x [expr {$c + ($channel_column >= 0 && $c >= $channel_column ? $channel : 0.0)}]
            set y [expr {-($r + ($gap_row >= 0 && $r >= $gap_row ? $gap : 0.0))}]
            lappend units [list $path $x $y 1.0 1.0]
            incr c
        }
        incr r
    }
    return $units
}

# Figures of every path: units, centroid offset and edge sides
proc centroid::measure {units} {
    if {[llength $units] == 0} {
        error "no unit found"
    }
    set xs [lmap unit $units {lindex $unit 1}]
    set ys [lmap unit $units {lindex $unit 2}]
    set centre_x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set centre_y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]

    # count the sides that face another unit
    set paths [dict create]
    foreach unit $units {
        lassign $unit path x y width height
        set sides 4
        foreach other $units {
            lassign $other - ox oy
            set dx [expr {abs($ox - $x)}]
            set dy [expr {abs($oy - $y)}]
            if {(abs($dx - $width) < 0.01 && $dy < 0.01) || (abs($dy - $height) < 0.01 && $dx < 0.01)} {
                incr sides -1
            }
        }
        dict lappend paths $path [list $x $y $sides]
    }

    set figures [dict create]
    dict for {path members} $paths {
        set count [llength $members]
        set sum_x 0.0
        set sum_y 0.0
        set edges 0
        foreach member $members {
            lassign $member x y sides
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
            incr edges $sides
        }
        set offset [expr {hypot($sum_x / $count - $centre_x, $sum_y / $count - $centre_y)}]
        dict set figures $path [dict create units $count offset $offset edges $edges]
    }
    return $figures
}

# Verdict on the figures: a list of failures, empty when the array passes
proc centroid::judge {figures tolerance} {
    set failures {}
    set paths [lsort -integer [dict keys $figures]]
    set first [lindex $paths 0]
    foreach path $paths {
        set offset [dict get $figures $path offset]
        if {$offset > $tolerance + 1e-9} {
            lappend failures "path $path's centroid is [format %.4f $offset] um from the centre (tolerance $tolerance um)"
        }
        foreach figure {units edges} {
            if {[dict get $figures $path $figure] != [dict get $figures $first $figure]} {
                lappend failures "path $path has [dict get $figures $path $figure] $figure, path $first has [dict get $figures $first $figure]"
            }
        }
    }
    return $failures
}

proc centroid::main {arguments} {
    variable tolerance
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: centroid_check.tcl FILE ?TOLERANCE_UM?"
    }
    lassign $arguments path limit
    if {$limit ne ""} {
        if {![string is double -strict $limit] || $limit < 0} {
            error "tolerance '$limit' is no length"
        }
        set tolerance $limit
    }
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string match *.mag $path]} {
        if {![string match "magic*" $text]} {
            error "$path is no Magic layout"
        }
        set units [centroid::from_layout $text]
    } else {
        set units [centroid::from_table $text]
    }
    set figures [centroid::measure $units]
    set failures [centroid::judge $figures $tolerance]
    set worst [tcl::mathfunc::max {*}[lmap {name values} $figures {dict get $values offset}]]
    if {[llength $failures]} {
        puts "centroid_check: [file tail $path]: FAIL: [join $failures {; }]"
        return 1
    }
    puts "centroid_check: [file tail $path]: PASS: [dict size $figures] paths of [dict get [lindex $figures 1] units] units, [dict get [lindex $figures 1] edges] edge sides each, centroids within [format %.4f $worst] um"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {centroid::main $argv} status]} {
        puts "centroid_check: FAIL: $status"
        exit 1
    }
    exit $status
}
