# Specification reader

namespace eval spec {}

# Parse a TOML value of the forms the limits file uses
proc spec::value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> inner]} { return $inner }
    if {[string is double -strict $text]} { return $text }
    if {$text in {true false}} { return $text }
    if {[regexp {^\[.*\]$|^\{.*\}$} $text]} { return $text }
    error "spec: cannot read the value '$text' at $where"
}

# Read the corners and spec rows of a limits file
# Returns a dict: corners -> {name -> fields}, rows -> {name -> fields}
proc spec::read {path} {
    if {![file readable $path]} {
        error "spec: $path cannot be read"
    }
    set handle [open $path]
    set lines [split [::read $handle] "\n"]
    close $handle

    set corners [dict create]
    set rows [dict create]
    set table ""
    set fields [dict create]
    set number 0
    foreach line [concat $lines [list {[[end]]}]] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> next]} {
            spec::store $table $fields corners rows
            set table $next
            set fields [dict create]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key text]} {
            error "spec: line $number of $path is not a key and value: $line"
        }
        if {$table in {corner spec}} {
            dict set fields $key [spec::value $text "line $number of $path"]
        }
    }
    if {[dict size $corners] == 0} {
        error "spec: $path has no corner"
    }
    return [dict create corners $corners rows $rows]
}

proc spec::store {table fields corners_name rows_name} {
    upvar $corners_name corners $rows_name rows
    if {$table eq "corner"} {
        foreach key {name process vdd temp} {
            if {![dict exists $fields $key]} {
                error "spec: a corner has no $key"
            }
        }
        foreach key {res cap} {
            if {![dict exists $fields $key]} { dict set fields $key nom }
        }
        dict set corners [dict get $fields name] $fields
    } elseif {$table eq "spec"} {
        if {![dict exists $fields name]} {
            error "spec: a spec row has no name"
        }
        dict set rows [dict get $fields name] $fields
    }
}

# The fields of one corner, or an error for a corner the specification lacks
proc spec::corner {spec name} {
    set corners [dict get $spec corners]
    if {![dict exists $corners $name]} {
        error "spec: corner $name is not in the specification ([join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# The bound of a row, min or max, or an error where the row has none
proc spec::bound {spec row side} {
    set rows [dict get $spec rows]
    if {![dict exists $rows $row]} {
        error "spec: row $row is not in the specification"
    }
    set fields [dict get $rows $row]
    if {![dict exists $fields $side]} {
        error "spec: row $row has no $side"
    }
    return [dict get $fields $side]
}
