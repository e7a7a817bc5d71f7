# Common-centroid order

# Writes an order table for an array of rows x columns units shared by paths,
# rows counted from 0 at the top. Every path gets the same number of units and
# its centroid at the array's centre, and the search swaps units with a fixed
# seed until every condition holds.
#
# Without GAP the array is drawn at one pitch. Each path also gets the same
# number of sides on the array's edge, the same number along the split above
# row split_row, and as many units above the split as under it, so that the
# switch row's gap moves no centroid. The search starts from point-symmetric
# pairs.
#
# With GAP, a fraction of a pitch written like 3/5, a gap opens above row
# split_row, and CHANNEL opens a channel of that fraction before column
# CHANNEL_COLUMN. Every path then gets the same sums of x and of y, counted in
# whole parts of a pitch with the real gap and channel, and the same number of
# open sides, those that face no unit at one pitch. The table carries the gap
# and the channel as directives for the check and the tilers.
#   tclsh layout/tile/centroid_order.tcl ROWS COLUMNS PATHS SPLIT_ROW SEED ?GAP ?CHANNEL_COLUMN CHANNEL??
namespace eval order {
    variable swaps 200000
}

# Whole number of at least a least value
proc order::count {text name least} {
    if {![regexp {^[0-9]+$} $text]} {
        error "$name '$text' is no whole number"
    }
    set value [string trimleft $text 0]
    if {$value eq ""} { set value 0 }
    if {$value < $least} {
        error "$name $value is less than $least"
    }
    return $value
}

# Numerator and denominator of a positive fraction written like 3/5
proc order::fraction {text name} {
    if {![regexp {^(-?)([0-9]+)/([0-9]+)$} $text -> sign numerator denominator]} {
        error "$name '$text' is no fraction like 3/5"
    }
    set numerator [string trimleft $numerator 0]
    set denominator [string trimleft $denominator 0]
    if {$denominator eq ""} {
        error "$name '$text' has a zero denominator"
    }
    if {$sign eq "-"} {
        error "$name '$text' is negative"
    }
    if {$numerator eq ""} {
        error "$name '$text' is zero"
    }
    return [list $numerator $denominator]
}

# Figures of each unit for an array at one pitch: x and y from the centre in
# half pitches, sides on the edge, sides along the split, and +1 above the
# split or -1 under it
proc order::split_figures {rows columns split} {
    set figures {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set outer 0
            if {$r == 0 || $r == $rows - 1} { incr outer }
            if {$c == 0 || $c == $columns - 1} { incr outer }
            set inner [expr {$split > 0 && ($r == $split - 1 || $r == $split) ? 1 : 0}]
            set balance [expr {$split > 0 ? ($r < $split ? 1 : -1) : 0}]
            lappend figures [list [expr {2 * $c - ($columns - 1)}] [expr {2 * $r - ($rows - 1)}] $outer $inner $balance]
        }
    }
    return $figures
}

# Figures of each unit with the gap and the channel: x and y from the centre
# in halves of 1/denominator pitch, and the open sides
proc order::gap_figures {rows columns split gap channel_column channel} {
    lassign $gap gap_numerator gap_denominator
    lassign $channel channel_numerator channel_denominator
    set width [expr {($columns - 1) * $channel_denominator + $channel_numerator}]
    set height [expr {($rows - 1) * $gap_denominator + $gap_numerator}]
    set figures {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$c * $channel_denominator + ($c >= $channel_column ? $channel_numerator : 0)}]
            set y [expr {$r * $gap_denominator + ($r >= $split ? $gap_numerator : 0)}]
            set open 0
            if {$r == 0 || $r == $split} { incr open }
            if {$r == $rows - 1 || $r == $split - 1} { incr open }
            if {$c == 0 || $c == $channel_column} { incr open }
            if {$c == $columns - 1 || $c == $channel_column - 1} { incr open }
            lappend figures [list [expr {2 * $x - $width}] [expr {2 * $y - $height}] $open]
        }
    }
    return $figures
}

# Cost of one path: weighted distance of its sums from the targets
proc order::path_cost {sums targets weights} {
    set cost 0
    foreach sum $sums target $targets weight $weights {
        incr cost [expr {$weight * abs($sum - $target)}]
    }
    return $cost
}

# Point-symmetric start: unit i and its opposite go to the same path
proc order::symmetric_start {total paths} {
    set assignment [lrepeat $total 0]
    for {set i 0} {$i < $total / 2} {incr i} {
        lset assignment $i [expr {$i % $paths}]
        lset assignment [expr {$total - 1 - $i}] [expr {$i % $paths}]
    }
    return $assignment
}

# Swap units of the same group with a fixed seed until every path meets its
# targets. Groups holds, for each group, the indices of its units.
proc order::search {figures assignment groups paths seed targets weights schedule} {
    variable swaps
    set group_of {}
    set index 0
    foreach members $groups {
        foreach unit $members {
            dict set group_of $unit $index
        }
        incr index
    }

    # sum each path's figures
    set sums [lrepeat $paths [lrepeat [llength $targets] 0]]
    foreach path $assignment figure $figures {
        lset sums $path [lmap sum [lindex $sums $path] value $figure {expr {$sum + $value}}]
    }
    set costs [lmap path_sums $sums {order::path_cost $path_sums $targets $weights}]
    set cost [tcl::mathop::+ {*}$costs]

    # swap with a fixed seed
    expr {srand($seed)}
    set total [llength $figures]
    lassign $schedule temperature floor cooling
    for {set step 0} {$step < $swaps && $cost > 0} {incr step} {
        set a [expr {int(rand() * $total)}]
        set members [lindex $groups [dict get $group_of $a]]
        set b [lindex $members [expr {int(rand() * [llength $members])}]]
        set path_a [lindex $assignment $a]
        set path_b [lindex $assignment $b]
        if {$path_a == $path_b} continue
        set sums_a [lmap sum [lindex $sums $path_a] from [lindex $figures $a] to [lindex $figures $b] {expr {$sum - $from + $to}}]
        set sums_b [lmap sum [lindex $sums $path_b] from [lindex $figures $b] to [lindex $figures $a] {expr {$sum - $from + $to}}]
        set cost_a [order::path_cost $sums_a $targets $weights]
        set cost_b [order::path_cost $sums_b $targets $weights]
        set trial_cost [expr {$cost - [lindex $costs $path_a] - [lindex $costs $path_b] + $cost_a + $cost_b}]
        if {$trial_cost <= $cost || rand() < exp(($cost - $trial_cost) / $temperature)} {
            lset assignment $a $path_b
            lset assignment $b $path_a
            lset sums $path_a $sums_a
            lset sums $path_b $sums_b
            lset costs $path_a $cost_a
            lset costs $path_b $cost_b
            set cost $trial_cost
        }
        set temperature [expr {max($floor, $temperature * $cooling)}]
    }
    if {$cost > 0} {
        error "no order found within $swaps swaps (cost $cost)"
    }
    return $assignment
}

# Counts of a path's units in each row whose y figures sum to zero, the
# path's centroid on the centre, each as a list of counts by row
proc order::row_profiles {units values {sum 0}} {
    set value [lindex $values 0]
    set rest [lrange $values 1 end]
    if {[llength $rest] == 0} {
        return [expr {$sum + $units * $value == 0 ? [list [list $units]] : {}}]
    }
    set profiles {}
    for {set count 0} {$count <= $units} {incr count} {
        set reached [expr {$sum + $count * $value}]
        set left [expr {$units - $count}]
        if {$reached + $left * [tcl::mathfunc::min {*}$rest] > 0 || $reached + $left * [tcl::mathfunc::max {*}$rest] < 0} continue
        foreach profile [order::row_profiles $left $rest $reached] {
            lappend profiles [concat $count $profile]
        }
    }
    return $profiles
}

# Row profiles for every path that together fill each row, as a list that
# holds the list of indices into profiles, or an empty list when none do. No
# row can overfill, and the profiles hold every unit, so each row fills.
proc order::fill_rows {profiles paths columns {filled ""} {first 0}} {
    variable dead_ends
    if {$filled eq ""} {
        set dead_ends [dict create]
        set filled [lrepeat [llength [lindex $profiles 0]] 0]
    }
    if {$paths == 0} {
        return {{}}
    }
    if {[dict exists $dead_ends "$filled $paths $first"]} {
        return {}
    }
    for {set index $first} {$index < [llength $profiles]} {incr index} {
        set trial [lmap count $filled add [lindex $profiles $index] {expr {$count + $add}}]
        if {[tcl::mathfunc::max {*}$trial] > $columns} continue
        set rest [order::fill_rows $profiles [expr {$paths - 1}] $columns $trial $index]
        if {[llength $rest]} {
            return [list [concat $index [lindex $rest 0]]]
        }
    }
    dict set dead_ends "$filled $paths $first" 1
    return {}
}

# Counts of units right of the channel that let a path's x sum reach the
# centre: units x extent / 2 - numerator x count must be a multiple of the
# denominator, for an even units x extent
proc order::admissible {units extent fraction} {
    lassign $fraction numerator denominator
    set counts {}
    for {set count 0} {$count <= $units} {incr count} {
        if {($units * $extent / 2 - $numerator * $count) % $denominator == 0} {
            lappend counts $count
        }
    }
    return $counts
}

# Count of each path's units right of the channel: the two admissible counts
# either side of an even share, the higher one for the first paths
proc order::right_counts {size paths admissible setting} {
    set share [expr {double($size) / $paths}]
    set low [lindex [lmap count $admissible {expr {$count <= $share ? $count : [continue]}}] end]
    set high [lindex [lmap count $admissible {expr {$count >= $share ? $count : [continue]}}] 0]
    if {$low eq "" || $high eq ""} {
        error "no order exists $setting: no count of a path's units right of the channel puts its centroid on the centre"
    }
    set highs [expr {$high == $low ? 0 : ($size - $paths * $low) / ($high - $low)}]
    if {$highs * $high + ($paths - $highs) * $low != $size} {
        error "the $size units right of the channel cannot share among $paths paths in counts of $low and $high"
    }
    return [concat [lrepeat $highs $high] [lrepeat [expr {$paths - $highs}] $low]]
}

# Each path's units right of the channel in each row, from its units in each
# row and its count right of the channel. Take first what a path cannot
# place in later rows, then share the rest by the greatest need.
proc order::split_rows {counts right per_row} {
    set paths [llength $counts]
    set rows [llength [lindex $counts 0]]
    set need $right
    set split [lrepeat $paths {}]
    for {set r 0} {$r < $rows} {incr r} {
        set taken {}
        for {set path 0} {$path < $paths} {incr path} {
            set later [tcl::mathop::+ 0 {*}[lrange [lindex $counts $path] [expr {$r + 1}] end]]
            lappend taken [expr {max(0, [lindex $need $path] - $later)}]
            if {[lindex $taken end] > [lindex $counts $path $r]} {
                error "the units right of the channel cannot share among the rows"
            }
        }
        set free [expr {$per_row - [tcl::mathop::+ {*}$taken]}]
        while {$free > 0} {
            set best -1
            for {set path 0} {$path < $paths} {incr path} {
                set more [expr {min([lindex $need $path], [lindex $counts $path $r]) - [lindex $taken $path]}]
                if {$more > 0 && ($best < 0 || [lindex $need $path] - [lindex $taken $path] > [lindex $need $best] - [lindex $taken $best])} {
                    set best $path
                }
            }
            if {$best < 0} break
            lset taken $best [expr {[lindex $taken $best] + 1}]
            incr free -1
        }
        if {$free != 0} {
            error "the units right of the channel cannot share among the rows"
        }
        for {set path 0} {$path < $paths} {incr path} {
            lset split $path [concat [lindex $split $path] [lindex $taken $path]]
            lset need $path [expr {[lindex $need $path] - [lindex $taken $path]}]
        }
    }
    return $split
}

# Start for an array with a gap and a channel, and its groups of units, one
# for each row's side of the channel. Setting names the gap and the channel
# in the errors.
proc order::gap_start {figures rows columns paths channel_column channel setting} {
    set units [expr {$rows * $columns / $paths}]

    # Give each path row counts whose y sums hit the centre, nearest an even
    # share first, and swap only within rows, because few such counts exist
    # and a free swap seldom reaches them.
    set values {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend values [lindex $figures [expr {$r * $columns}] 1]
    }
    set profiles [order::row_profiles $units $values]
    if {[llength $profiles] == 0} {
        error "no order exists $setting: no count of a path's $units units by row puts its centroid on the centre"
    }
    set share [expr {double($columns) / $paths}]
    set profiles [lmap entry [lsort -real -index 0 [lmap profile $profiles {
        list [tcl::mathop::+ {*}[lmap count $profile {expr {($count - $share) ** 2}}]] $profile
    }]] {lindex $entry 1}]
    set chosen [lindex [order::fill_rows $profiles $paths $columns] 0]
    if {[llength $chosen] == 0} {
        error "no order exists $setting: a path's $units units can lie in the rows only as [join [lmap profile $profiles {join $profile /}] {, }], and no $paths of these fill $columns units a row"
    }
    set counts [lmap index $chosen {lindex $profiles $index}]

    # Give each path a count right of the channel whose x sum can hit the
    # centre, and swap only within each row's side of the channel, for the
    # same reason.
    lassign $channel numerator denominator
    set width [expr {($columns - 1) * $denominator + $numerator}]
    if {$units * $width % 2} {
        error "no order exists $setting: the x centroid of $units units cannot reach the centre"
    }
    set right [order::right_counts [expr {$rows * ($columns - $channel_column)}] $paths \
        [order::admissible $units $width $channel] $setting]
    set right_by_row [order::split_rows $counts $right [expr {$columns - $channel_column}]]

    # fill each row's sides one path after another
    set assignment {}
    set groups {}
    for {set r 0} {$r < $rows} {incr r} {
        foreach side {left right} {
            set remaining [lmap count $counts split $right_by_row {
                expr {$side eq "right" ? [lindex $split $r] : [lindex $count $r] - [lindex $split $r]}
            }]
            set members {}
            while {[tcl::mathop::+ {*}$remaining] > 0} {
                for {set path 0} {$path < $paths} {incr path} {
                    if {[lindex $remaining $path] > 0} {
                        lappend members [llength $assignment]
                        lappend assignment $path
                        lset remaining $path [expr {[lindex $remaining $path] - 1}]
                    }
                }
            }
            lappend groups $members
        }
    }
    return [list $assignment $groups]
}

# Sum of each figure over the array
proc order::totals {figures} {
    set totals [lrepeat [llength [lindex $figures 0]] 0]
    foreach figure $figures {
        set totals [lmap total $totals value $figure {expr {$total + $value}}]
    }
    return $totals
}

# Share of a count of sides that falls to each path
proc order::share {count name paths} {
    if {$count % $paths} {
        error "$count $name do not share evenly among $paths paths"
    }
    return [expr {$count / $paths}]
}

# Order table text from the command's arguments
proc order::table {arguments} {
    if {[llength $arguments] ni {5 6 8}} {
        error "usage: centroid_order.tcl ROWS COLUMNS PATHS SPLIT_ROW SEED ?GAP ?CHANNEL_COLUMN CHANNEL??"
    }
    lassign $arguments rows columns paths split seed gap channel_column channel
    set rows [order::count $rows rows 1]
    set columns [order::count $columns columns 1]
    set paths [order::count $paths paths 1]
    set split [order::count $split "split row" 0]
    set seed [order::count $seed seed 0]
    set total [expr {$rows * $columns}]
    if {$total % $paths} {
        error "$total units do not share evenly among $paths paths"
    }
    set title "# Common-centroid order of $paths paths in $rows rows of $columns units, split above row $split"
    set directives {}

    if {[llength $arguments] == 5} {
        set figures [order::split_figures $rows $columns $split]
        lassign [order::totals $figures] - - outer inner balance
        if {$balance != 0} {
            error "the split above row $split leaves unequal numbers of rows above and under it"
        }
        set targets [list 0 0 [order::share $outer "edge sides" $paths] [order::share $inner "split sides" $paths] 0]
        set weights {1 1 4 4 4}
        set schedule {2.0 0.05 0.9999}
        set assignment [order::symmetric_start $total $paths]
        set groups [list [lsearch -all $assignment *]]
    } else {
        if {$split < 1 || $split >= $rows} {
            error "a gap above row $split does not lie inside the $rows rows"
        }
        set gap_fraction [order::fraction $gap gap]
        lappend directives "gap $split $gap"
        set channel_fraction {0 1}
        if {[llength $arguments] == 6} {
            set channel_column $columns
        } else {
            set channel_column [order::count $channel_column "channel column" 0]
            if {$channel_column < 1 || $channel_column >= $columns} {
                error "a channel before column $channel_column does not lie inside the $columns columns"
            }
            set channel_fraction [order::fraction $channel channel]
            lappend directives "channel $channel_column $channel"
            append title ", channel before column $channel_column"
        }
        set figures [order::gap_figures $rows $columns $split $gap_fraction $channel_column $channel_fraction]
        lassign [order::totals $figures] x y open

        # Stop on an off-centre gap or channel, because equal sums would then
        # all miss the centre of the units' bounding box.
        if {$x != 0} {
            error "the channel before column $channel_column is off the array's centre, so no path can have its centroid there"
        }
        if {$y != 0} {
            error "the gap above row $split is off the array's centre, so no path can have its centroid there"
        }
        set targets [list 0 0 [order::share $open "open sides" $paths]]
        set weights {1 1 4}

        # Anneal hotter and longer, because a swap across the channel or
        # onto an edge column moves a sum by several steps at once.
        set schedule {10.0 0.5 0.99998}

        set setting "with a gap of $gap above row $split"
        if {[llength $arguments] == 8} {
            append setting " and a channel of $channel before column $channel_column"
        }
        lassign [order::gap_start $figures $rows $columns $paths $channel_column $channel_fraction $setting] assignment groups
    }

    set assignment [order::search $figures $assignment $groups $paths $seed $targets $weights $schedule]
    set lines [list $title "# Written by tclsh layout/tile/centroid_order.tcl [join $arguments]; run it again rather than edit."]
    lappend lines {*}$directives
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines [lrange $assignment [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {order::table $argv} table]} {
        puts stderr "centroid_order: $table"
        exit 1
    }
    puts $table
}
