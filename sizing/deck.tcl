# Deck runner

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Model includes for one corner, composed as the kit's own library sections are
proc deck::header {corner {seed ""}} {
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
    set mismatch [expr {$seed eq "" ? 0 : 1}]
    foreach param [list MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1] {
        lappend lines ".param $param"
    }
    if {$mismatch} {
        lappend lines ".options seed=$seed"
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

# Split a run's parameters into numbers, kit cells named as text and the
# mismatch seed. A seed of a whole number from 1 turns the kit's mismatch on.
proc deck::split_params {params} {
    set numbers [dict create]
    set cells [dict create]
    set seed ""
    dict for {name value} $params {
        if {$name eq "seed"} {
            if {![string is integer -strict $value] || $value < 1} {
                error "deck: the seed must be a whole number of at least 1, not $value"
            }
            set seed $value
        } elseif {[string is double -strict $value]} {
            dict set numbers $name $value
        } elseif {[regexp {^sky130_fd_sc_hd__[a-z0-9_]+$} $value]} {
            dict set cells $name $value
        } else {
            error "deck: parameter $name = $value is neither a number nor a sky130_fd_sc_hd cell"
        }
    }
    return [list $numbers $cells $seed]
}

# Put each kit cell named by a parameter in place of @NAME@
proc deck::cells {text cells path} {
    dict for {name cell} $cells {
        if {[string first "@$name@" $text] < 0} {
            error "deck: $path has no @$name@ for the cell $cell"
        }
        set text [string map [list "@$name@" $cell] $text]
    }
    if {[regexp {@([a-z_]+)@} $text -> left]} {
        error "deck: $path needs a cell for @$left@"
    }
    return $text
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

    lassign [deck::split_params $params] numbers cells seed
    set lines [list $title [deck::header $corner $seed]]
    dict for {name value} $numbers {
        lappend lines ".param $name=$value"
    }
    lappend lines [deck::cells [deck::repeats [deck::paths $body] $numbers] $cells $path]

    # keep a finished run of the same deck, settings and project includes
    set text [join $lines "\n"]
    set init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    set key [deck::key $text $init]
    if {[deck::finished $folder $key]} {
        return 1
    }

    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle $text
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle $init
    close $handle
    set handle [open [file join $folder key] w]
    puts -nonewline $handle $key
    close $handle
    return 0
}

# Digest of a run: its deck, its settings and every file it includes from
# the project. The kit's model files are left out, so a new kit needs a
# clean build.
proc deck::key {text init} {
    variable root
    set parts [list $text $init]
    foreach {all path} [regexp -all -inline -line {^\.include\s+(\S+)} $text] {
        if {[string first $root [file normalize $path]] == 0} {
            if {![file readable $path]} {
                error "deck: the included file $path cannot be read"
            }
            set handle [open $path]
            lappend parts [read $handle]
            close $handle
        }
    }
    return [deck::digest [join $parts "\n"]]
}

# SHA-1 of a text, from coreutils' sha1sum, which is many times faster than
# tcllib's sha1 on the kit-sized decks of a study
proc deck::digest {text} {
    if {[catch {exec sha1sum << $text} output]} {
        error "deck: sha1sum failed: $output"
    }
    if {![regexp {^([0-9a-f]{40})\s} $output -> digest]} {
        error "deck: sha1sum printed no digest: $output"
    }
    return $digest
}

# True where a folder holds a run of this key that ended cleanly
proc deck::finished {folder key} {
    foreach name {key status run.txt} {
        if {![file readable [file join $folder $name]]} { return 0 }
    }
    set handle [open [file join $folder key]]
    set old [read $handle]
    close $handle
    set handle [open [file join $folder status]]
    set status [string trim [read $handle]]
    close $handle
    return [expr {$old eq $key && $status eq "0"}]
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
    if {![deck::prepare $corner $path $params $folder]} {
        if {[catch {exec {*}[deck::command $folder]} message]} {
            if {![file isdirectory $folder]} {
                error "deck: the run folder $folder was removed while ngspice ran"
            }
            error "deck: [file tail $path] at [dict get $corner name] could not run: $message"
        }
    }
    return [deck::collect $corner $path $expected $folder]
}

# Run many decks, at most workers at a time, each in its own folder.
# jobs: list of {corner path params expected folder}; returns their figures in
# order. A run whose failure matches the pattern allowed gives {failed
# message} in place of its figures; any other failure stops them all.
proc deck::run_many {jobs workers {allowed ""}} {
    set waiting {}
    foreach job $jobs {
        lassign $job corner path params expected folder
        if {![deck::prepare $corner $path $params $folder]} {
            lappend waiting $folder
        }
    }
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
        if {[catch {deck::collect $corner $path $expected $folder} figures]} {
            if {$allowed eq "" || ![string match $allowed $figures]} {
                error $figures
            }
            set figures [dict create failed $figures]
        }
        lappend results $figures
    }
    return $results
}
