# Bench taps writer tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases bench]
source [file join $root benches bench_taps.tcl]
source [file join $root tests lib.tcl]

proc deck_of {name} {
    global cases
    return [taps::deck [taps::read_budget [file join $cases $name.tcl]]]
}

puts "written deck"
set text [deck_of budget_good]
record "the slow corners take 256 ps edges" [string match "*vdd < 1.7 ? 256.0p*" $text]
record "fast takes its fastest edge of 91.2 ps" [string match "*vdd > 1.9 ? 91.2p*" $text]
record "tt takes its slowest edge of 184.8 ps" [string match "*: 184.8p)*" $text]
record "the spacing excess is 17.65 ps at 100 MHz and 14.53 ps at 200 MHz" [string match "*flo < 150e6 ? 17.65p : 14.53p*" $text]
record "every odd tap comes early" [expr {[regexp -all {excess\} \{ramp\}} $text] == 4 && [string match "*\{2 * period / 8 - excess\}*" $text]}]
record "eight tap buffers of the budget's cell" [expr {[regexp -all {sky130_fd_sc_hd__clkbuf_8} $text] == 8}]

puts "committed deck"
set handle [open [file join $root benches bench_taps.sp]]
set committed [read $handle]
close $handle
record "benches/bench_taps.sp is what the writer makes of params/clock_budget.tcl" \
    [expr {$committed eq [taps::deck [taps::read_budget [file join $root params clock_budget.tcl]]]}]

puts "bad budgets"
fails "a missing budget" "cannot be read" {taps::read_budget [file join $cases none.tcl]}
fails "a garbled budget" "cannot be read as Tcl" {deck_of budget_garbled}
fails "a budget without the 200 MHz excess" "no spacing_excess_ps(200)" {deck_of budget_no_200}
fails "slow corners with two slowest edges" "slowest edges differ" {deck_of budget_slow_differ}
fails "a negative edge" "not a positive number" {deck_of budget_negative}
fails "four phases" "written for 8 phases" {deck_of budget_four}

exit [expr {[finish] ? 0 : 1}]
