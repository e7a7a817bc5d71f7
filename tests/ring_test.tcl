# Ring generator tests

set root [file normalize [file join [file dirname [info script]] ..]]
addpath [file join $root layout leaf]
addpath [file join $root tests cases ring]
source [file join $root layout tile ring.tcl]
units microns
snap internal
units microns
source [file join $root tests lib.tcl]


# Check the inner box against the core and the strip pitch
proc ring_case {core cell clearance} {
    lassign [festoon::bbox tap_strip] sx0 sy0 sx1 sy1
    set length [expr {$sx1 - $sx0}]
    set width [expr {$sy1 - $sy0}]
    lassign [festoon::bbox $core] cx0 cy0 cx1 cy1
    lassign [festoon::ring $core $cell $clearance] ix0 iy0 ix1 iy1 strip_width
    set across [expr {($ix1 - $ix0 + 2 * $width) / $length}]
    set up [expr {($iy1 - $iy0) / $length}]
    set ok [expr {[near $strip_width $width]
        && [near $across [expr {round($across)}]] && [near $up [expr {round($up)}]]
        && $cx0 - $ix0 >= $clearance - 0.003 && $ix1 - $cx1 >= $clearance - 0.003
        && $cy0 - $iy0 >= $clearance - 0.003 && $iy1 - $cy1 >= $clearance - 0.003}]
    lassign [festoon::bbox $cell] ox0 oy0 ox1 oy1
    set ok [expr {$ok && [near $ox0 [expr {$ix0 - $width}]] && [near $oy1 [expr {$iy1 + $width}]]}]
    record "ring around $core, clearance $clearance" $ok
}


puts "ring generator"
ring_case nfet_switch_core ring_switch 1.0
ring_case mim_unit_core ring_mim 1.0
ring_case nfet_switch_core ring_switch_wide 2.37
fails "missing core" "cannot be loaded" {festoon::ring no_such_core ring_missing 1.0}
fails "empty core" "is empty" {festoon::ring empty_core ring_empty 1.0}
fails "missing strip" "cannot be loaded" {festoon::ring nfet_switch_core ring_nostrip 1.0 no_such_strip}
if {![finish]} { exit 1 }
quit -noprompt
