# Common-centroid order

# Writes an order table for an array of rows x columns units shared by paths:
# every path gets the same number of units, its centroid at the array's centre,
# the same number of sides on the array's edge and the same number of sides
# along the split above row split_row, counting rows from 0 at the top. Each
# path also keeps as many units above the split as under it, so that the
# split's gap moves no centroid. The search starts from point-symmetric pairs and
# swaps units with a fixed seed until every condition holds.
#   tclsh layout/tile/centroid_order.tcl ROWS COLUMNS PATHS SPLIT_ROW SEED
namespace eval order {}

# Sides of each unit on the array's edge, and along the split
proc order::sides {rows columns split} {
    set outer {}
    set inner {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set sides 0
            if {$r == 0 || $r == $rows - 1} { incr sides }
            if {$c == 0 || $c == $columns - 1} { incr sides }
            lappend outer $sides
            lappend inner [expr {$split > 0 && ($r == $split - 1 || $r == $split) ? 1 : 0}]
        }
    }
    return [list $outer $inner]
}

proc order::cost {assignment rows columns split sides paths targets} {
    lassign $sides outer inner
    lassign $targets outer_target inner_target
    set sum_x [lrepeat $paths 0]
    set sum_y [lrepeat $paths 0]
    set sum_outer [lrepeat $paths 0]
    set sum_inner [lrepeat $paths 0]
    set balance [lrepeat $paths 0]
    set i 0
    foreach path $assignment {
        set r [expr {$i / $columns}]
        set c [expr {$i % $columns}]
        lset sum_x $path [expr {[lindex $sum_x $path] + 2 * $c - ($columns - 1)}]
        lset sum_y $path [expr {[lindex $sum_y $path] + 2 * $r - ($rows - 1)}]
        lset sum_outer $path [expr {[lindex $sum_outer $path] + [lindex $outer $i]}]
        lset sum_inner $path [expr {[lindex $sum_inner $path] + [lindex $inner $i]}]
        if {$split > 0} {
            lset balance $path [expr {[lindex $balance $path] + ($r < $split ? 1 : -1)}]
        }
        incr i
    }
    set cost 0
    for {set p 0} {$p < $paths} {incr p} {
        incr cost [expr {abs([lindex $sum_x $p]) + abs([lindex $sum_y $p])
            + 4 * abs([lindex $sum_outer $p] - $outer_target) + 4 * abs([lindex $sum_inner $p] - $inner_target)
            + 4 * abs([lindex $balance $p])}]
    }
    return $cost
}

proc order::search {rows columns paths split seed} {
    set total [expr {$rows * $columns}]
    if {$total % $paths} {
        error "$total units do not share evenly among $paths paths"
    }
    set sides [order::sides $rows $columns $split]
    set targets {}
    foreach class $sides name {edge split} {
        set count [tcl::mathop::+ {*}$class]
        if {$count % $paths} {
            error "$count $name sides do not share evenly among $paths paths"
        }
        lappend targets [expr {$count / $paths}]
    }

    # point-symmetric start
    set assignment [lrepeat $total 0]
    set pair 0
    for {set i 0} {$i < $total / 2} {incr i} {
        set path [expr {$pair % $paths}]
        lset assignment $i $path
        lset assignment [expr {$total - 1 - $i}] $path
        incr pair
    }

    # swap with a fixed seed
    expr {srand($seed)}
    set cost [order::cost $assignment $rows $columns $split $sides $paths $targets]
    set temperature 2.0
    for {set step 0} {$step < 200000 && $cost > 0} {incr step} {
        set a [expr {int(rand() * $total)}]
        set b [expr {int(rand() * $total)}]
        if {[lindex $assignment $a] == [lindex $assignment $b]} continue
        set trial $assignment
        lset trial $a [lindex $assignment $b]
        lset trial $b [lindex $assignment $a]
        set trial_cost [order::cost $trial $rows $columns $split $sides $paths $targets]
        if {$trial_cost <= $cost || rand() < exp(($cost - $trial_cost) / $temperature)} {
            set assignment $trial
            set cost $trial_cost
        }
        set temperature [expr {max(0.05, $temperature * 0.9999)}]
    }
    if {$cost > 0} {
        error "no order found within 200000 swaps (cost $cost)"
    }
    return $assignment
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: centroid_order.tcl ROWS COLUMNS PATHS SPLIT_ROW SEED"
        exit 1
    }
    lassign $argv rows columns paths split seed
    if {[catch {order::search $rows $columns $paths $split $seed} assignment]} {
        puts stderr "centroid_order: $assignment"
        exit 1
    }
    puts "# Common-centroid order of $paths paths in $rows rows of $columns units, split above row $split"
    puts "# Written by layout/tile/centroid_order.tcl $rows $columns $paths $split $seed; run it again rather than edit."
    for {set r 0} {$r < $rows} {incr r} {
        puts [lrange $assignment [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
}
