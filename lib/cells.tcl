# Cell list reader

package require forgedelay::util
package provide forgedelay::cells 1.0

namespace eval ::fd::cells {}

# Read the cell list as data, dropping comment lines
proc ::fd::cells::load {{path ""}} {
    if {$path eq ""} {
        set path [file join [::fd::root] cells cells.tcl]
    }
    set lines {}
    foreach line [split [::fd::slurp $path] \n] {
        if {[string match "#*" [string trim $line]]} {
            continue
        }
        lappend lines $line
    }
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        ::fd::fail "$path: the cell list is not a Tcl dict of cell names"
    }
    dict for {cell description} $text {
        check $path $cell $description
    }
    return $text
}

# Check one cell's description
proc ::fd::cells::check {path cell description} {
    if {[catch {dict size $description}]} {
        ::fd::fail "$path: $cell: description is not a dict"
    }
    foreach key [dict keys $description] {
        if {$key ni {attributes pg_pins pins arcs bistable latch constraints}} {
            ::fd::fail "$path: $cell: unknown key '$key'"
        }
    }
    if {[dict exists $description bistable] && ![string is boolean -strict [dict get $description bistable]]} {
        ::fd::fail "$path: $cell: bistable must be true or false"
    }
    foreach key {pg_pins pins} {
        if {![dict exists $description $key] || [dict size [dict get $description $key]] == 0} {
            ::fd::fail "$path: $cell: no $key"
        }
    }
    dict for {pin info} [dict get $description pins] {
        if {![dict exists $info direction] || [dict get $info direction] ni {input output}} {
            ::fd::fail "$path: $cell: pin $pin needs direction input or output"
        }
    }
    dict for {pin info} [dict get $description pg_pins] {
        foreach key {pg_type voltage_name} {
            if {![dict exists $info $key]} {
                ::fd::fail "$path: $cell: pg_pin $pin has no $key"
            }
        }
    }
    set pins [dict get $description pins]
    if {[dict exists $description latch]} {
        set latch [dict get $description latch]
        foreach key {names data_in enable} {
            if {[catch {dict exists $latch $key} present] || !$present} {
                ::fd::fail "$path: $cell: the latch has no $key"
            }
        }
        foreach key {data_in enable} {
            set pin [dict get $latch $key]
            if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne "input"} {
                ::fd::fail "$path: $cell: the latch's $key $pin is not an input"
            }
        }
    }
    set constraints [expr {[dict exists $description constraints] ? [dict get $description constraints] : {}}]
    foreach constraint $constraints {
        foreach key {pin related type class} {
            if {[catch {dict exists $constraint $key} present] || !$present} {
                ::fd::fail "$path: $cell: constraint '$constraint' has no $key"
            }
        }
        if {[dict get $constraint type] ni {setup_falling hold_falling min_pulse_width}} {
            ::fd::fail "$path: $cell: constraint type '[dict get $constraint type]' is not setup_falling, hold_falling or min_pulse_width"
        }
        if {![dict exists $description latch]} {
            ::fd::fail "$path: $cell: constraints need a latch"
        }
        foreach key {pin related} {
            set pin [dict get $constraint $key]
            if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne "input"} {
                ::fd::fail "$path: $cell: constraint [dict get $constraint type] on $pin, which is not an input"
            }
        }
    }
    set arcs [expr {[dict exists $description arcs] ? [dict get $description arcs] : {}}]
    foreach arc $arcs {
        foreach key {related pin sense type class side} {
            if {![dict exists $arc $key]} {
                ::fd::fail "$path: $cell: arc '$arc' has no $key"
            }
        }
        set related [dict get $arc related]
        set output [dict get $arc pin]
        if {![dict exists $pins $related] || [dict get $pins $related direction] ne "input"} {
            ::fd::fail "$path: $cell: arc from $related, which is not an input"
        }
        if {![dict exists $pins $output] || [dict get $pins $output direction] ne "output"} {
            ::fd::fail "$path: $cell: arc to $output, which is not an output"
        }
        if {[dict get $arc sense] ni {positive_unate negative_unate non_unate}} {
            ::fd::fail "$path: $cell: arc $related to $output has sense '[dict get $arc sense]'"
        }
        dict for {pin level} [dict get $arc side] {
            if {![dict exists $pins $pin] || $level ni {0 1}} {
                ::fd::fail "$path: $cell: arc $related to $output has side state '$pin=$level'"
            }
        }
    }
}

# Every port of a cell with its direction, pg_pins counted as inputs
proc ::fd::cells::ports {cells cell} {
    if {![dict exists $cells $cell]} {
        ::fd::fail "cell $cell is not in the cell list"
    }
    set ports {}
    dict for {pin info} [dict get $cells $cell pins] {
        dict set ports $pin [dict get $info direction]
    }
    foreach pin [dict keys [dict get $cells $cell pg_pins]] {
        dict set ports $pin input
    }
    return $ports
}

# Signal inputs of a cell, in list order
proc ::fd::cells::inputs {cells cell} {
    set inputs {}
    dict for {pin info} [dict get $cells $cell pins] {
        if {[dict get $info direction] eq "input"} {
            lappend inputs $pin
        }
    }
    return $inputs
}

proc ::fd::cells::constraints {cells cell} {
    if {[dict exists $cells $cell constraints]} {
        return [dict get $cells $cell constraints]
    }
    return {}
}

proc ::fd::cells::arcs {cells cell} {
    if {[dict exists $cells $cell arcs]} {
        return [dict get $cells $cell arcs]
    }
    return {}
}
