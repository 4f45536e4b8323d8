# Pending list reader

package require forgedelay::util
package provide forgedelay::pending 1.0

namespace eval ::fd::pending {
    # Keys of rows that would stand on an accuracy check
    variable accuracy_patterns {
        *:reference *:reference:*
        *:arcs *:arcs:*
        check:unseen* check:kit_median* check:timed_paths*
    }
}

# Read the rows of a pending list as {key reason line}
proc ::fd::pending::read {path} {
    set rows {}
    set keys {}
    set number 0
    foreach line [split [::fd::slurp $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string match "#*" $text]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $text -> key reason]} {
            ::fd::fail "$path line $number: a row needs a key and a reason: '$text'"
        }
        if {![regexp {^[A-Za-z0-9_*.-]+(:[^:\s]+){1,2}$} $key]} {
            ::fd::fail "$path line $number: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        if {$key in $keys} {
            ::fd::fail "$path line $number: key '$key' is listed twice"
        }
        lappend keys $key
        lappend rows [list $key [string trim $reason] $number]
    }
    return $rows
}

# Rows that stand on an accuracy check, which may never be pending
proc ::fd::pending::accuracy_rows {rows} {
    variable accuracy_patterns
    set found {}
    foreach row $rows {
        set key [lindex $row 0]
        foreach pattern $accuracy_patterns {
            if {[string match $pattern $key]} {
                lappend found $row
                break
            }
        }
    }
    return $found
}

# Reason of a part left out of a corner's library, listed as left_out:CORNER:ITEM
#
# The item is a cell, or CELL/TABLE as the characterisation names a left-out
# table. An empty result means that the part is not listed.
proc ::fd::pending::left_out {corner item {path ""}} {
    if {$path eq ""} {
        set path [file join [::fd::root] signoff pending]
    }
    foreach row [read $path] {
        if {[lindex $row 0] eq "left_out:$corner:$item"} {
            return [lindex $row 1]
        }
    }
    return ""
}

# Listed left-out parts of a corner, item to reason
proc ::fd::pending::left_out_items {corner {path ""}} {
    if {$path eq ""} {
        set path [file join [::fd::root] signoff pending]
    }
    set items {}
    foreach row [read $path] {
        if {[string match "left_out:$corner:*" [lindex $row 0]]} {
            dict set items [string range [lindex $row 0] [string length "left_out:$corner:"] end] [lindex $row 1]
        }
    }
    return $items
}

