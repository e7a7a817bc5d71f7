# Deck runner

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Model includes for one corner, composed as the kit's own library sections are
proc deck::header {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "deck: PDK_ROOT is not set"
    }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set models [file join $env(PDK_ROOT) $pdk libs.tech combined]
    if {![file isdirectory $models]} {
        error "deck: no model folder $models"
    }
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$process ni {tt ss ff sf fs}} {
        error "deck: unknown process $process"
    }
    foreach {kind value} [list res $res cap $cap] {
        if {$value ni {nom high low}} {
            error "deck: unknown $kind corner $value"
        }
    }
    set rescap [string map {nom typical} "res_${res}__cap_${cap}"]
    set lines [list "* [dict get $corner name]: $process, [dict get $corner vdd] V, [dict get $corner temp] C, res $res, cap $cap"]
    foreach param {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $param"
    }
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        set path [file join $models $file]
        if {![file readable $path]} {
            error "deck: model file $path is missing"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $lines "\n"]
}

# Substitute the paths a deck may name
proc deck::paths {text} {
    global env
    variable root
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set cells [file join $env(PDK_ROOT) $pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    return [string map [list @ROOT@ $root @SC_HD@ $cells] $text]
}

# Expand the runner's repeat blocks: the lines between ".repeat NAME" and
# ".endrepeat" stand NAME times, with # replaced by 1, 2 and so on. NAME is a
# parameter of the run and must be a whole number of at least 1.
proc deck::repeats {text params} {
    set out {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp {^\.repeat\s+(\w+)\s*$} $line -> name]} {
            if {$inside} {
                error "deck: a .repeat block is not closed before another opens"
            }
            if {![dict exists $params $name] || ![string is integer -strict [dict get $params $name]]
                    || [dict get $params $name] < 1} {
                error "deck: .repeat needs $name as a whole number of at least 1"
            }
            set count [dict get $params $name]
            set block {}
            set inside 1
            continue
        }
        if {[regexp {^\.endrepeat\s*$} $line]} {
            if {!$inside} {
                error "deck: .endrepeat without .repeat"
            }
            for {set i 1} {$i <= $count} {incr i} {
                foreach kept $block {
                    lappend out [string map [list # $i] $kept]
                }
            }
            set inside 0
            continue
        }
        if {$inside} {
            lappend block $line
        } else {
            lappend out $line
        }
    }
    if {$inside} {
        error "deck: a .repeat block is not closed"
    }
    return [join $out "\n"]
}

# Read "name = number" lines; every expected name must appear once with a number
proc deck::figures {text expected where} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name ni $expected} continue
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "deck: $where printed $name = $value, which is no number"
            }
            if {[dict exists $figures $name]} {
                error "deck: $where printed $name twice"
            }
            dict set figures $name [expr {double($value)}]
        }
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "deck: $where printed no $name"
        }
    }
    return $figures
}

# Write a run folder for one deck at one corner with parameters
proc deck::prepare {corner path params folder} {
    if {![file readable $path]} {
        error "deck: $path cannot be read"
    }
    set handle [open $path]
    set body [read $handle]
    close $handle
    set title [lindex [split $body "\n"] 0]
    set body [join [lrange [split $body "\n"] 1 end] "\n"]

    set lines [list $title [deck::header $corner]]
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    lappend lines [deck::repeats [deck::paths $body] $params]

    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle [join $lines "\n"]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $handle
}

# Read a finished run folder
proc deck::collect {corner path expected folder} {
    set where "[file tail $path] at [dict get $corner name]"
    set status_file [file join $folder status]
    if {![file readable $status_file]} {
        error "deck: $where left no exit status"
    }
    set handle [open $status_file]
    set status [string trim [read $handle]]
    close $handle
    set handle [open [file join $folder run.txt]]
    set output [read $handle]
    close $handle
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*error\y|fatal|could not find a valid modelname|simulation interrupted|timestep too small} $line]} {
            error "deck: $where failed: [string trim $line]"
        }
    }
    if {$status ne "0"} {
        error "deck: $where failed: ngspice exited $status"
    }
    return [deck::figures $output $expected $where]
}

# Command that runs ngspice in a folder and leaves its exit status there
proc deck::command {folder} {
    return [list sh -c "cd '$folder' && ngspice -b run.sp > run.txt 2>&1; echo \$? > status.part && mv status.part status"]
}

# Run one deck at one corner with parameters, in its own folder, and read its figures
proc deck::run {corner path params expected folder} {
    deck::prepare $corner $path $params $folder
    exec {*}[deck::command $folder]
    return [deck::collect $corner $path $expected $folder]
}

# Run many decks, at most workers at a time, each in its own folder.
# jobs: list of {corner path params expected folder}; returns their figures in order.
proc deck::run_many {jobs workers} {
    foreach job $jobs {
        lassign $job corner path params expected folder
        deck::prepare $corner $path $params $folder
    }
    set waiting [lmap job $jobs {lindex $job 4}]
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $workers && [llength $waiting]} {
            set folder [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            exec {*}[deck::command $folder] &
            lappend running $folder
        }
        after 200
        set running [lmap folder $running {
            expr {[file exists [file join $folder status]] ? [continue] : $folder}
        }]
    }
    set results {}
    foreach job $jobs {
        lassign $job corner path params expected folder
        lappend results [deck::collect $corner $path $expected $folder]
    }
    return $results
}
