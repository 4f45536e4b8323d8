# Specify mapping check

package require forgedelay::util
package require forgedelay::netlist
package require forgedelay::sdf_read
package provide forgedelay::specify 1.0

namespace eval ::fd::specify {
    variable name {[A-Za-z_][A-Za-z0-9_$]*}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Line of a character offset in a text
proc ::fd::specify::line_of {text offset} {
    return [expr {[regexp -all \n [string range $text 0 $offset-1]] + 1}]
}

# Condition text without spaces and without parentheses around the whole
proc ::fd::specify::condition_key {text} {
    set text [regsub -all {\s+} $text ""]
    for {set count 0} {$count < [string length $text]} {incr count} {
        if {[string index $text 0] ne "(" || [closing $text 0] != [string length $text] - 1} {
            break
        }
        set text [string range $text 1 end-1]
    }
    return $text
}

# Offset of the parenthesis that closes the one at start, or -1
proc ::fd::specify::closing {text start} {
    set depth 0
    for {set offset $start} {$offset < [string length $text]} {incr offset} {
        switch -- [string index $text $offset] {
            ( { incr depth }
            ) {
                incr depth -1
                if {$depth == 0} {
                    return $offset
                }
            }
        }
    }
    return -1
}

# Edge and name of a timing check event, or "" when it is not one
proc ::fd::specify::event {text} {
    variable name
    if {[regexp "^(?:(posedge|negedge)\\s+)?($name)\$" [string trim $text] -> edge port]} {
        return [list $edge $port]
    }
    return ""
}

# Whether a delay value is a number or a min:typ:max triple of numbers
proc ::fd::specify::is_delay {text} {
    set fields [split [string trim $text] :]
    if {[llength $fields] ni {1 3}} {
        return 0
    }
    foreach field $fields {
        if {![::fd::is_number [string trim $field]]} {
            return 0
        }
    }
    return 1
}

# Key of one specify item, or "" when the statement is not an item
#
# A path is {IOPATH CONDITION EDGE FROM TO}, and a check is {SETUP|HOLD
# DATA_EDGE DATA REFERENCE_EDGE REFERENCE}, the forms that an SDF entry
# gives.
proc ::fd::specify::item_key {statement} {
    variable name
    set text [string trim [regsub -all {\s+} $statement " "]]

    # Setup and hold, data event first in $setup and reference first in $hold
    if {[regexp {^\$(setup|hold) ?\((.*)\)$} $text -> kind arguments]} {
        set arguments [split $arguments ,]
        if {[llength $arguments] != 3 || ![::fd::is_number [string trim [lindex $arguments 2]]]} {
            return ""
        }
        set first [event [lindex $arguments 0]]
        set second [event [lindex $arguments 1]]
        if {$first eq "" || $second eq ""} {
            return ""
        }
        if {$kind eq "setup"} {
            return [list SETUP {*}$first {*}$second]
        }
        return [list HOLD {*}$second {*}$first]
    }

    # Path, with its condition when it has one
    set condition ""
    if {[regexp {^if ?\(} $text]} {
        set open [string first ( $text]
        set close [closing $text $open]
        if {$close < 0} {
            return ""
        }
        set condition [condition_key [string range $text $open+1 $close-1]]
        if {$condition eq ""} {
            return ""
        }
        set text [string trim [string range $text $close+1 end]]
    }
    set pattern "^\\( ?(?:(posedge|negedge) )?($name) ?=> ?(?:($name)|\\( ?($name) ?\[-+\]?: ?($name) ?\\)) ?\\) ?= ?(?:\\((.*)\\)|(\[^(),\]+))\$"
    if {![regexp $pattern $text -> edge from plain_to data_to source values bare]} {
        return ""
    }
    set values [split [expr {$bare ne "" ? $bare : $values}] ,]
    if {[llength $values] ni {1 2}} {
        return ""
    }
    foreach value $values {
        if {![is_delay $value]} {
            return ""
        }
    }
    set to [expr {$plain_to ne "" ? $plain_to : $data_to}]
    return [list IOPATH $condition $edge $from $to]
}

# Specify items of a module in a Verilog file
#
# Each item is a dict of key, text and line. Any other statement inside
# specify and endspecify fails with its line.
proc ::fd::specify::items {path module} {
    if {![file isfile $path]} {
        ::fd::fail "model file [::fd::relative $path] not found"
    }
    set text [::fd::netlist::verilog_text $path]
    set where [::fd::relative $path]

    # Find the one module of that name
    set pattern "\\mmodule\\s+[string map {$ \\$} $module]\\M"
    set starts [regexp -all -indices -inline $pattern $text]
    if {[llength $starts] == 0} {
        ::fd::fail "$where: module $module not found"
    }
    if {[llength $starts] > 1} {
        ::fd::fail "$where: module $module is defined [llength $starts] times"
    }
    set start [lindex $starts 0 0]
    if {![regexp -indices -start $start {\mendmodule\M} $text end]} {
        ::fd::fail "$where:[line_of $text $start]: module $module has no endmodule"
    }
    set finish [lindex $end 0]

    # Read each specify block
    set items {}
    set offset $start
    foreach block [regexp -all -indices -inline -start $start {\mspecify\M} [string range $text 0 $finish-1]] {
        set open [lindex $block 1]
        if {![regexp -indices -start $open {\mendspecify\M} $text close] || [lindex $close 0] > $finish} {
            ::fd::fail "$where:[line_of $text [lindex $block 0]]: specify has no endspecify"
        }
        set body_start [expr {$open + 1}]
        set body [string range $text $body_start [lindex $close 0]-1]
        set position 0
        foreach statement [split $body \;] {
            set statement_start [expr {$body_start + $position}]
            incr position [expr {[string length $statement] + 1}]
            set trimmed [string trim $statement]
            if {$trimmed eq ""} {
                continue
            }

            # Name the line where the statement's text begins
            set lead [expr {[string length $statement] - [string length [string trimleft $statement]]}]
            set line [line_of $text [expr {$statement_start + $lead}]]
            if {$position > [string length $body]} {
                ::fd::fail "$where:$line: unparsed line in specify: '$trimmed' has no closing ;"
            }
            set key [item_key $trimmed]
            if {$key eq ""} {
                ::fd::fail "$where:$line: unparsed line in specify: '[regsub -all {\s+} $trimmed { }];'"
            }
            lappend items [dict create key $key text "[regsub -all {\s+} $trimmed { }];" line $line]
        }
    }
    return $items
}

# Key and text of each entry of an SDF cell, INTERCONNECT left out
proc ::fd::specify::entries {cell} {
    set entries {}
    foreach iopath [dict get $cell iopaths] {
        set from [dict get $iopath from]
        set edge [dict get $iopath from_edge]
        set port [expr {$edge eq "" ? $from : "($edge $from)"}]
        set text "(IOPATH $port [dict get $iopath to])"
        set condition [dict get $iopath cond]
        if {$condition ne ""} {
            set text "(COND $condition $text)"
        }
        lappend entries [dict create key [list IOPATH [condition_key $condition] $edge $from [dict get $iopath to]] text $text]
    }
    foreach check [dict get $cell checks] {
        set key [list [dict get $check kind]]
        set ports {}
        foreach side {data reference} {
            set edge [dict get $check ${side}_edge]
            lappend key $edge [dict get $check $side]
            lappend ports [expr {$edge eq "" ? [dict get $check $side] : "($edge [dict get $check $side])"}]
        }
        lappend entries [dict create key $key text "([dict get $check kind] [join $ports])"]
    }
    return $entries
}

proc ::fd::specify::count {list key} {
    set found 0
    foreach element $list {
        if {[dict get $element key] eq $key} {
            incr found
        }
    }
    return $found
}

# Map every SDF entry onto the specify items of its cell's model, both ways
#
# folder holds one model file CELLTYPE.v for each cell type. A top cell
# that holds only INTERCONNECT entries needs no model.
proc ::fd::specify::check {sdf_path folder} {
    set result [dict create sdf $sdf_path folder $folder instances 0 top 0 entries 0 skipped 0 \
        items 0 matched 0 failures {}]
    try {
        set sdf [::fd::sdf_read::parse $sdf_path]
    } trap {FORGEDELAY} {message} {
        dict lappend result failures "the SDF could not be read: $message"
        return $result
    }

    set models {}
    foreach cell [dict get $sdf cells] {
        set celltype [dict get $cell celltype]
        set instance [dict get $cell instance]
        set entries [entries $cell]
        dict incr result skipped [llength [dict get $cell interconnects]]
        if {$instance in {"" *} && [llength $entries] == 0} {
            dict incr result top
            continue
        }
        dict incr result instances
        dict incr result entries [llength $entries]
        set name [expr {$instance in {"" *} ? "the top cell" : "instance $instance"}]

        # Read each cell type's model once
        if {![dict exists $models $celltype]} {
            set path [file join $folder $celltype.v]
            if {[catch {items $path $celltype} found]} {
                dict set models $celltype [dict create failure $found]
            } else {
                dict set models $celltype [dict create items $found]
            }
        }
        set model [dict get $models $celltype]
        if {[dict exists $model failure]} {
            dict lappend result failures "$name ($celltype): no model, [dict get $model failure]"
            continue
        }
        set items [dict get $model items]
        dict incr result items [llength $items]

        foreach entry $entries {
            set found [count $items [dict get $entry key]]
            if {$found != 1} {
                dict lappend result failures "$name ($celltype): entry [dict get $entry text] matches $found specify items"
            }
        }
        foreach item $items {
            set found [count $entries [dict get $item key]]
            if {$found == 1 && [count $items [dict get $item key]] == 1} {
                dict incr result matched
            } elseif {$found != 1} {
                dict lappend result failures "$name ($celltype): item '[dict get $item text]' (line [dict get $item line]) matches $found SDF entries"
            }
        }
    }
    return $result
}

proc ::fd::specify::passed {result} {
    return [expr {[llength [dict get $result failures]] == 0}]
}

# Summary line of one set's result
proc ::fd::specify::summary {result} {
    return "[dict get $result instances] instances, [dict get $result entries] entries, [dict get $result items] items, [dict get $result matched] matched one to one, [dict get $result skipped] INTERCONNECT entries skipped"
}

# Report of every set's mapping
#
# results maps each set's name to its result.
proc ::fd::specify::report {results} {
    set lines {}
    set failed 0
    dict for {name result} $results {
        lappend lines "set $name: [::fd::relative [dict get $result sdf]] onto [::fd::relative [dict get $result folder]]"
        lappend lines "  instances: [dict get $result instances] (top cells of INTERCONNECT only: [dict get $result top])"
        lappend lines "  entries: [dict get $result entries] (INTERCONNECT skipped: [dict get $result skipped])"
        lappend lines "  items: [dict get $result items]"
        lappend lines "  matched one to one: [dict get $result matched]"
        foreach failure [dict get $result failures] {
            lappend lines "  failed: $failure"
            set failed 1
        }
        lappend lines ""
    }
    if {[dict size $results] == 0} {
        lappend lines "failed: no corner set was checked" ""
        set failed 1
    }
    lappend lines "result: [expr {$failed ? "fail" : "pass"}]"
    return "[join $lines \n]\n"
}
