# Filter wiring test helpers

# Exit status and output of the check run as a command
proc check {name arguments} {
    global root scratch
    set command [list [info nameofexecutable] [file join $root checks filter_wiring.tcl] --run [file join $scratch $name] {*}$arguments]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list -1 $output]
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}
