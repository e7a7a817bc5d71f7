# Shared Tcl test helpers

set passed 0
set failed 0
set misses 0

# Record one case
proc record {name ok} {
    global passed failed
    if {$ok} {
        incr passed
        puts "  pass  $name"
    } else {
        incr failed
        puts "  FAIL  $name"
    }
}

# Record a case that is known to fail, as a listed miss that does not fail the run
proc miss {name ok} {
    global passed misses
    if {$ok} {
        incr passed
        puts "  pass  $name (listed as a miss; take it off the list)"
    } else {
        incr misses
        puts "  MISS  $name"
    }
}

# Expect an error whose text holds a phrase
proc fails {name phrase script} {
    set ok [expr {[catch {uplevel #0 $script} message] && [string match "*$phrase*" $message]}]
    if {!$ok} { puts "        got: $message" }
    record $name $ok
}

proc near {a b {tolerance 0.003}} { expr {abs($a - $b) <= $tolerance} }

# Print the closing line; true when every case passed
proc finish {} {
    global passed failed misses
    if {$misses > 0} {
        puts "$misses listed misses"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed == 0}]
}
