# Shared Tcl test helpers

set passed 0
set failed 0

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

# Expect an error whose text holds a phrase
proc fails {name phrase script} {
    set ok [expr {[catch {uplevel #0 $script} message] && [string match "*$phrase*" $message]}]
    if {!$ok} { puts "        got: $message" }
    record $name $ok
}

proc near {a b {tolerance 0.003}} { expr {abs($a - $b) <= $tolerance} }

# Print the closing line; true when every case passed
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    return [expr {$failed == 0}]
}
