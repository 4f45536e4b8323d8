# SDF reader

package require forgedelay::util
package provide forgedelay::sdf_read 1.0

namespace eval ::fd::sdf_read {
    variable token_pattern {//.*$|"(?:[^"\\]|\\.)*"|[()]|(?:[^\s()"\\/]|/(?!/)|\\.)+|"|\\$}

    variable header_keywords {
        SDFVERSION DESIGN DATE VENDOR PROGRAM VERSION DIVIDER
        VOLTAGE PROCESS TEMPERATURE TIMESCALE
    }

    # Multiplier and divisor of each unit to ns. Values below 1 ns are
    # divided rather than multiplied, so that 150 ps reads exactly as the
    # double of 0.15 ns.
    variable units {
        s {1000000000 1}
        ms {1000000 1}
        us {1000 1}
        ns {1 1}
        ps {1 1000}
        fs {1 1000000}
    }
}

# Parse one SDF file into its header, time scale and cells
proc ::fd::sdf_read::parse {path} {
    if {![file isfile $path]} {
        ::fd::fail "SDF file $path not found"
    }
    set nodes [tree [tokens [::fd::slurp $path] $path] $path]

    # Find the one DELAYFILE
    if {[llength $nodes] == 0} {
        ::fd::fail "$path: the file holds no DELAYFILE"
    }
    set top [lindex $nodes 0]
    if {[keyword $top] ne "DELAYFILE"} {
        ::fd::fail "$path line [line $top]: the file does not begin with DELAYFILE"
    }
    if {[llength $nodes] > 1} {
        ::fd::fail "$path line [line [lindex $nodes 1]]: text follows the DELAYFILE"
    }

    # Read the header and keep the cells for later
    variable header_keywords
    set header [dict create]
    set cell_nodes {}
    foreach node [lrange [children $top] 1 end] {
        set name [keyword $node]
        if {$name eq "CELL"} {
            lappend cell_nodes $node
            continue
        }
        if {$name ni $header_keywords} {
            refuse_unknown $path $node DELAYFILE
        }
        if {[dict exists $header $name]} {
            ::fd::fail "$path line [line $node]: $name is given twice"
        }
        dict set header $name [header_text $path $node]
    }
    foreach name {SDFVERSION TIMESCALE} {
        if {![dict exists $header $name]} {
            ::fd::fail "$path: the header has no $name"
        }
    }
    if {![dict exists $header DIVIDER]} {
        ::fd::fail "$path: the header has no DIVIDER, so the default '.' would split instance paths, which use /"
    }
    if {[dict get $header DIVIDER] ne "/"} {
        ::fd::fail "$path: DIVIDER is '[dict get $header DIVIDER]', but instance paths use /"
    }
    lassign [timescale [dict get $header TIMESCALE] $path] multiplier divisor

    set cells {}
    foreach node $cell_nodes {
        lappend cells [cell $path $node $multiplier $divisor]
    }
    return [dict create header $header scale [expr {double($multiplier) / $divisor}] cells $cells]
}

# Tokens of the text, each as {TEXT LINE}, without comments
proc ::fd::sdf_read::tokens {text path} {
    variable token_pattern
    set result {}
    set number 0
    foreach text_line [split $text \n] {
        incr number
        foreach token [regexp -all -inline -- $token_pattern $text_line] {
            if {[string match //* $token]} {
                continue
            }
            if {$token eq "\""} {
                ::fd::fail "$path line $number: a quoted string is not closed on its line"
            }
            if {$token eq "\\"} {
                ::fd::fail "$path line $number: a backslash ends the line"
            }
            lappend result [list $token $number]
        }
    }
    return $result
}

# Nest the tokens by their parentheses
#
# Each node is {atom TEXT LINE} or {list CHILDREN LINE}. A stack is used
# instead of recursion, so a deep file cannot exhaust the interpreter.
proc ::fd::sdf_read::tree {tokens path} {
    set stack {}
    set current {}
    set openings {}
    foreach token $tokens {
        lassign $token text number
        switch -- $text {
            ( {
                lappend stack $current
                lappend openings $number
                set current {}
            }
            ) {
                if {[llength $stack] == 0} {
                    ::fd::fail "$path line $number: unbalanced parentheses, ')' closes nothing"
                }
                set node [list list $current [lindex $openings end]]
                set current [lindex $stack end]
                lappend current $node
                set stack [lrange $stack 0 end-1]
                set openings [lrange $openings 0 end-1]
            }
            default {
                lappend current [list atom $text $number]
            }
        }
    }
    if {[llength $stack] > 0} {
        ::fd::fail "$path: unbalanced parentheses, '(' on line [lindex $openings end] is never closed"
    }
    foreach node $current {
        if {[lindex $node 0] eq "atom"} {
            ::fd::fail "$path line [line $node]: '[lindex $node 1]' stands outside any parentheses"
        }
    }
    return $current
}

proc ::fd::sdf_read::line {node} {
    return [lindex $node 2]
}

proc ::fd::sdf_read::children {node} {
    return [lindex $node 1]
}

proc ::fd::sdf_read::is_atom {node} {
    return [expr {[lindex $node 0] eq "atom"}]
}

# Upper-case keyword that opens a list node, or "" when there is none
proc ::fd::sdf_read::keyword {node} {
    if {[is_atom $node]} {
        return ""
    }
    set first [lindex [children $node] 0]
    if {$first eq "" || ![is_atom $first] || [string index [lindex $first 1] 0] eq "\""} {
        return ""
    }
    return [string toupper [lindex $first 1]]
}

# Fail on a node that is not known where it stands
proc ::fd::sdf_read::refuse_unknown {path node within} {
    if {[is_atom $node]} {
        ::fd::fail "$path line [line $node]: unexpected '[lindex $node 1]' in $within"
    }
    set name [keyword $node]
    if {$name eq ""} {
        ::fd::fail "$path line [line $node]: a group without a keyword in $within"
    }
    ::fd::fail "$path line [line $node]: unknown keyword $name in $within"
}

proc ::fd::sdf_read::unquote {text} {
    if {[string index $text 0] eq "\"" && [string index $text end] eq "\""} {
        return [string range $text 1 end-1]
    }
    return $text
}

# Name with its escapes removed (out\[0\] becomes out[0])
proc ::fd::sdf_read::unescape {name} {
    return [regsub -all {\\(.)} $name {\1}]
}

# Text of a header entry, quotes removed
proc ::fd::sdf_read::header_text {path node} {
    set items [lrange [children $node] 1 end]
    set name [keyword $node]
    foreach item $items {
        if {![is_atom $item]} {
            ::fd::fail "$path line [line $item]: $name holds a group, expected text"
        }
    }
    set words [lmap item $items {unquote [lindex $item 1]}]

    # SDF allows a space between the TIMESCALE number and its unit
    if {$name eq "TIMESCALE"} {
        return [join $words ""]
    }
    return [join $words " "]
}

# Multiplier and divisor that take the file's time unit to ns
proc ::fd::sdf_read::timescale {text path} {
    variable units
    if {![regexp {^(1|10|100)(?:\.0*)?([A-Za-z]+)$} $text -> number unit]
            || ![dict exists $units [string tolower $unit]]} {
        ::fd::fail "$path: TIMESCALE '$text' is not 1, 10 or 100 of s, ms, us, ns, ps or fs"
    }
    lassign [dict get $units [string tolower $unit]] multiplier divisor
    if {$divisor > 1} {
        set divisor [expr {$divisor / $number}]
    } else {
        set multiplier [expr {$multiplier * $number}]
    }
    return [list $multiplier $divisor]
}

# Cell type, instance and the delays and checks of one CELL
proc ::fd::sdf_read::cell {path node multiplier divisor} {
    set celltype ""
    set instance ""
    set found {}
    set iopaths {}
    set interconnects {}
    set checks {}
    foreach child [lrange [children $node] 1 end] {
        set name [keyword $child]
        switch -- $name {
            CELLTYPE - INSTANCE {
                if {$name in $found} {
                    ::fd::fail "$path line [line $child]: $name is given twice in a CELL"
                }
                lappend found $name
                set items [lrange [children $child] 1 end]
                set limit [expr {$name eq "CELLTYPE" ? 1 : 0}]
                if {[llength $items] > 1 || [llength $items] < $limit
                        || ([llength $items] == 1 && ![is_atom [lindex $items 0]])} {
                    ::fd::fail "$path line [line $child]: $name takes one name"
                }
                set text [expr {[llength $items] ? [unquote [lindex $items 0 1]] : ""}]
                set [string tolower $name] $text
            }
            DELAY {
                foreach part [lrange [children $child] 1 end] {
                    if {[keyword $part] ne "ABSOLUTE"} {
                        refuse_unknown $path $part DELAY
                    }
                    foreach entry [lrange [children $part] 1 end] {
                        switch -- [keyword $entry] {
                            IOPATH {
                                lappend iopaths [iopath $path $entry "" $multiplier $divisor]
                            }
                            COND {
                                lappend iopaths [cond $path $entry $multiplier $divisor]
                            }
                            INTERCONNECT {
                                lappend interconnects [interconnect $path $entry $multiplier $divisor]
                            }
                            default {
                                refuse_unknown $path $entry ABSOLUTE
                            }
                        }
                    }
                }
            }
            TIMINGCHECK {
                foreach entry [lrange [children $child] 1 end] {
                    if {[keyword $entry] ni {SETUP HOLD}} {
                        refuse_unknown $path $entry TIMINGCHECK
                    }
                    lappend checks [check $path $entry $multiplier $divisor]
                }
            }
            default {
                refuse_unknown $path $child CELL
            }
        }
    }
    foreach name {CELLTYPE INSTANCE} {
        if {$name ni $found} {
            ::fd::fail "$path line [line $node]: CELL has no $name"
        }
    }

    # Name the instance in each check's refusal of a negative value
    foreach check $checks {
        set value [dict get $check value]
        foreach field $value {
            if {$field < 0} {
                ::fd::fail "$path line [dict get $check line]: negative [dict get $check kind] ([join $value :] ns) at [described $instance]"
            }
        }
    }
    set checks [lmap check $checks {dict remove $check line}]

    return [dict create celltype $celltype instance $instance instance_plain [unescape $instance] \
        iopaths $iopaths interconnects $interconnects checks $checks]
}

proc ::fd::sdf_read::described {instance} {
    return [expr {$instance in {"" *} ? "the top cell" : $instance}]
}

# Port with its edge, as {EDGE NAME}
proc ::fd::sdf_read::port {path node within} {
    if {[is_atom $node]} {
        set text [lindex $node 1]
        if {[string index $text 0] eq "\""} {
            ::fd::fail "$path line [line $node]: $within names a port with a quoted string"
        }
        return [list "" $text]
    }
    set items [children $node]
    set edge [string tolower [lindex $items 0 1]]
    if {[llength $items] != 2 || ![is_atom [lindex $items 0]] || ![is_atom [lindex $items 1]]
            || $edge ni {posedge negedge}} {
        set name [keyword $node]
        if {$name eq ""} {
            ::fd::fail "$path line [line $node]: $within holds a group where a port was expected"
        }
        ::fd::fail "$path line [line $node]: unknown keyword $name in $within, expected posedge or negedge"
    }
    return [list $edge [lindex $items 1 1]]
}

# Minimum, typical and maximum of one value group, scaled to ns
proc ::fd::sdf_read::triple {path node within multiplier divisor} {
    if {[is_atom $node]} {
        ::fd::fail "$path line [line $node]: $within has '[lindex $node 1]' where a value in parentheses was expected"
    }
    set items [children $node]
    if {[llength $items] == 0} {
        ::fd::fail "$path line [line $node]: $within has an empty value ()"
    }
    if {[llength $items] > 1 || ![is_atom [lindex $items 0]]} {
        ::fd::fail "$path line [line $node]: $within has a value that is not one number or a min:typ:max triple"
    }
    set text [lindex $items 0 1]
    set fields [split $text :]
    if {[llength $fields] == 1} {
        set fields [list $text $text $text]
    }
    if {[llength $fields] != 3} {
        ::fd::fail "$path line [line $node]: $within has '$text', which is not one number or a min:typ:max triple"
    }
    set result {}
    foreach field $fields {
        if {![::fd::is_number $field]} {
            ::fd::fail "$path line [line $node]: $within has '$field' in ($text), which is not a number"
        }
        if {$divisor > 1} {
            lappend result [expr {double($field) / $divisor}]
        } else {
            lappend result [expr {double($field) * $multiplier}]
        }
    }
    return $result
}

# Rise and fall triples, where one triple stands for both
proc ::fd::sdf_read::rise_fall {path node items within multiplier divisor} {
    if {[llength $items] == 0 || [llength $items] > 2} {
        ::fd::fail "$path line [line $node]: $within has [llength $items] delay values, expected one or two"
    }
    set rise [triple $path [lindex $items 0] $within $multiplier $divisor]
    set fall $rise
    if {[llength $items] == 2} {
        set fall [triple $path [lindex $items 1] $within $multiplier $divisor]
    }
    return [list $rise $fall]
}

# One IOPATH, under a condition or none
proc ::fd::sdf_read::iopath {path node condition multiplier divisor} {
    set items [lrange [children $node] 1 end]
    if {[llength $items] < 3} {
        ::fd::fail "$path line [line $node]: IOPATH needs an input, an output and a delay"
    }
    lassign [port $path [lindex $items 0] IOPATH] from_edge from
    set to_node [lindex $items 1]
    if {![is_atom $to_node]} {
        ::fd::fail "$path line [line $to_node]: IOPATH output must be a plain port"
    }
    set to [lindex $to_node 1]
    set within "IOPATH $from $to"
    lassign [rise_fall $path $node [lrange $items 2 end] $within $multiplier $divisor] rise fall
    return [dict create cond $condition from $from from_plain [unescape $from] from_edge $from_edge \
        to $to to_plain [unescape $to] rise $rise fall $fall]
}

# IOPATH under COND, with the condition text as written
proc ::fd::sdf_read::cond {path node multiplier divisor} {
    set items [lrange [children $node] 1 end]
    set last [lindex $items end]
    if {[llength $items] < 2 || [keyword $last] ne "IOPATH"} {
        ::fd::fail "$path line [line $node]: COND must hold a condition and then one IOPATH"
    }
    set condition [lrange $items 0 end-1]

    # Skip the condition's optional name
    if {[is_atom [lindex $condition 0]] && [string index [lindex $condition 0 1] 0] eq "\""} {
        set condition [lrange $condition 1 end]
    }
    set text [string trim [render $condition]]
    if {$text eq ""} {
        ::fd::fail "$path line [line $node]: COND has no condition"
    }
    return [iopath $path $last $text $multiplier $divisor]
}

# Condition nodes back as text
proc ::fd::sdf_read::render {nodes} {
    set words {}
    foreach node $nodes {
        if {[is_atom $node]} {
            lappend words [lindex $node 1]
        } else {
            lappend words "([render [children $node]])"
        }
    }
    return [join $words " "]
}

# One INTERCONNECT between two ports
proc ::fd::sdf_read::interconnect {path node multiplier divisor} {
    set items [lrange [children $node] 1 end]
    if {[llength $items] < 3 || ![is_atom [lindex $items 0]] || ![is_atom [lindex $items 1]]} {
        ::fd::fail "$path line [line $node]: INTERCONNECT needs two ports and a delay"
    }
    set from [lindex $items 0 1]
    set to [lindex $items 1 1]
    lassign [rise_fall $path $node [lrange $items 2 end] "INTERCONNECT $from $to" $multiplier $divisor] rise fall
    return [dict create from $from from_plain [unescape $from] to $to to_plain [unescape $to] rise $rise fall $fall]
}

# One SETUP or HOLD, data port first and reference port second
proc ::fd::sdf_read::check {path node multiplier divisor} {
    set kind [keyword $node]
    set items [lrange [children $node] 1 end]
    if {[llength $items] != 3} {
        ::fd::fail "$path line [line $node]: $kind needs a data port, a reference port and one value"
    }
    lassign [port $path [lindex $items 0] $kind] data_edge data
    lassign [port $path [lindex $items 1] $kind] reference_edge reference
    set value [triple $path [lindex $items 2] "$kind $data $reference" $multiplier $divisor]
    return [dict create kind $kind data $data data_plain [unescape $data] data_edge $data_edge \
        reference $reference reference_plain [unescape $reference] reference_edge $reference_edge \
        value $value line [line $node]]
}

# Every delay and check of a parsed file as a one-line key and its triple
#
# An INTERCONNECT port is given from the top, so one inside an instance's
# CELL gets the instance path in front.
proc ::fd::sdf_read::entries {sdf} {
    set result [dict create]
    foreach cell [dict get $sdf cells] {
        set instance [dict get $cell instance]
        foreach iopath [dict get $cell iopaths] {
            set from [dict get $iopath from]
            if {[dict get $iopath from_edge] ne ""} {
                set from [list [dict get $iopath from_edge] $from]
            }
            if {[dict get $iopath cond] eq ""} {
                set key [list IOPATH $instance {*}$from [dict get $iopath to]]
            } else {
                set key [list COND $instance [dict get $iopath cond] {*}$from [dict get $iopath to]]
            }
            foreach edge {rise fall} {
                add_entry result [list {*}$key $edge] [dict get $iopath $edge]
            }
        }
        set prefix [expr {$instance in {"" *} ? "" : "$instance/"}]
        foreach interconnect [dict get $cell interconnects] {
            foreach edge {rise fall} {
                add_entry result [list INTERCONNECT $prefix[dict get $interconnect from] \
                    $prefix[dict get $interconnect to] $edge] [dict get $interconnect $edge]
            }
        }
        foreach check [dict get $cell checks] {
            set key [list [dict get $check kind] $instance]
            foreach side {data reference} {
                if {[dict get $check ${side}_edge] ne ""} {
                    lappend key [dict get $check ${side}_edge]
                }
                lappend key [dict get $check $side]
            }
            add_entry result $key [dict get $check value]
        }
    }
    return $result
}

proc ::fd::sdf_read::add_entry {resultName key value} {
    upvar 1 $resultName result
    if {[dict exists $result $key]} {
        ::fd::fail "the SDF gives [join $key] twice"
    }
    dict set result $key $value
}
