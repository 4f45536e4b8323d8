# Verilog cell models

package require forgedelay::util
package require forgedelay::cells
package require forgedelay::libtiming
package provide forgedelay::verilog 1.0

namespace eval ::fd::verilog {
    # Corner whose tables give the specify defaults
    variable corner tt_025C_1v80

    variable units {
        input_net_transition ns
        total_output_net_capacitance pF
        related_pin_transition ns
        constrained_pin_transition ns
    }

    variable path_edges {combinational "" rising_edge posedge falling_edge negedge}
    variable check_kinds {setup_rising setup setup_falling setup hold_rising hold hold_falling hold}
}

# Tokens of a function string
proc ::fd::verilog::function_tokens {text context} {
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $text] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*|[!&|()])$} $token]} {
            ::fd::fail "$context: function \"$text\" has '$token', which is not a name, !, &, | or a parenthesis"
        }
        lappend tokens $token
    }
    if {[llength $tokens] == 0} {
        ::fd::fail "$context: the function is empty"
    }
    return $tokens
}

# Parse a function into a tree of {name N}, {not T}, {and T T ...} and {or T T ...}
proc ::fd::verilog::parse_function {text context} {
    set tokens [function_tokens $text $context]
    set position 0
    set tree [parse_or $tokens position $text $context]
    if {$position < [llength $tokens]} {
        ::fd::fail "$context: function \"$text\" has '[lindex $tokens $position]' where it should end"
    }
    return $tree
}

proc ::fd::verilog::parse_or {tokens positionName text context} {
    upvar 1 $positionName position
    set terms [list [parse_and $tokens position $text $context]]
    while {[lindex $tokens $position] eq "|"} {
        incr position
        lappend terms [parse_and $tokens position $text $context]
    }
    return [combine or $terms]
}

proc ::fd::verilog::parse_and {tokens positionName text context} {
    upvar 1 $positionName position
    set factors [list [parse_factor $tokens position $text $context]]
    while {[lindex $tokens $position] eq "&"} {
        incr position
        lappend factors [parse_factor $tokens position $text $context]
    }
    return [combine and $factors]
}

proc ::fd::verilog::parse_factor {tokens positionName text context} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [list not [parse_factor $tokens position $text $context]]
    }
    if {$token eq "("} {
        set inner [parse_or $tokens position $text $context]
        if {[lindex $tokens $position] ne ")"} {
            set found [expr {$position < [llength $tokens] ? "'[lindex $tokens $position]'" : "the end"}]
            ::fd::fail "$context: function \"$text\" has $found where ')' should close a parenthesis"
        }
        incr position
        return $inner
    }
    if {[regexp {^[A-Za-z_]} $token]} {
        return [list name $token]
    }
    set found [expr {$token eq "" ? "the end" : "'$token'"}]
    ::fd::fail "$context: function \"$text\" has $found where a name, ! or ( should stand"
}

# One gate of an operator, its operands of the same operator merged
proc ::fd::verilog::combine {operator operands} {
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    set merged {}
    foreach operand $operands {
        if {[lindex $operand 0] eq $operator} {
            lappend merged {*}[lrange $operand 1 end]
        } else {
            lappend merged $operand
        }
    }
    return [list $operator {*}$merged]
}

# Gate primitives that drive output from a function
#
# names are the nets the function may read. Returns the wires and the gate
# lines. Inner wires are named after the output, and one that clashes with
# a port or a state name fails.
proc ::fd::verilog::gates {text output names context} {
    set tree [parse_function $text $context]
    set wires {}
    set lines {}
    drive $tree $output $output $names wires lines $context
    foreach wire $wires {
        if {$wire in $names} {
            ::fd::fail "$context: the inner wire $wire would clash with a port or a state of the same name"
        }
    }
    return [list $wires $lines]
}

proc ::fd::verilog::drive {tree target output names wiresName linesName context} {
    upvar 1 $wiresName wires $linesName lines
    set operator [lindex $tree 0]
    if {$operator eq "name"} {
        set name [lindex $tree 1]
        if {$name ni $names} {
            ::fd::fail "$context: the function reads $name, which is neither an input nor a state of the cell"
        }
        lappend lines "buf ($target, $name);"
        return
    }
    set inputs {}
    foreach operand [lrange $tree 1 end] {
        lappend inputs [operand $operand $output $names wires lines $context]
    }
    set gate [dict get {not not and and or or} $operator]
    lappend lines "$gate ($target, [join $inputs {, }]);"
}

# Net that carries an operand, a new wire unless it is a plain name
proc ::fd::verilog::operand {tree output names wiresName linesName context} {
    upvar 1 $wiresName wires $linesName lines
    if {[lindex $tree 0] eq "name"} {
        set name [lindex $tree 1]
        if {$name ni $names} {
            ::fd::fail "$context: the function reads $name, which is neither an input nor a state of the cell"
        }
        return $name
    }
    set wire ${output}_[expr {[llength $wires] + 1}]
    lappend wires $wire
    drive $tree $wire $output $names wires lines $context
    return $wire
}

# Middle entry of a table: index floor(n/2) on each axis
proc ::fd::verilog::middle {table} {
    set point {}
    set value [dict get $table values]
    foreach axis {1 2} {
        if {![dict exists $table index_$axis]} {
            continue
        }
        set index [dict get $table index_$axis]
        set position [expr {[llength $index] / 2}]
        lappend point [dict get $table variable_$axis] [lindex $index $position]
        set value [lindex $value $position]
    }
    return [dict create point $point value $value]
}

# A point as text, each variable with its value and unit
proc ::fd::verilog::point_text {point} {
    variable units
    set parts {}
    dict for {variable value} $point {
        set unit [expr {[dict exists $units $variable] ? " [dict get $units $variable]" : ""}]
        lappend parts "$variable [::fd::num $value]$unit"
    }
    return [join $parts {, }]
}

# Liberty arc of a cell by pin, related pin, timing type and condition
proc ::fd::verilog::library_arc {library cell pin related type when context} {
    set arcs [::fd::libtiming::arc_index [dict get $library cells $cell arcs]]
    if {[dict exists $arcs [list $pin $related $type $when]]} {
        return [dict get $arcs [list $pin $related $type $when]]
    }
    set condition [expr {$when eq "" ? "" : " when $when"}]
    ::fd::fail "$context: the Liberty has no $type arc from $related to $pin$condition"
}

proc ::fd::verilog::arc_table {arc name context} {
    if {![dict exists $arc tables $name]} {
        ::fd::fail "$context: the Liberty has no $name table for [::fd::libtiming::describe $arc]"
    }
    return [dict get $arc tables $name]
}

# Specify items of one cell with their comments
#
# Returns the lines and the negative limits that were written as 0.
proc ::fd::verilog::specify_items {cells cell library} {
    variable path_edges
    variable check_kinds
    set context "cell $cell"
    set lines {}
    set negatives {}

    # Paths from each delay arc
    foreach arc [::fd::cells::arcs $cells $cell] {
        set type [dict get $arc type]
        if {![dict exists $path_edges $type]} {
            ::fd::fail "$context: arc type $type has no specify path"
        }
        set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
        set related [dict get $arc related]
        set pin [dict get $arc pin]
        set found [library_arc $library $cell $pin $related $type $when $context]
        set entries {}
        foreach name {cell_rise cell_fall} {
            dict set entries $name [middle [arc_table $found $name $context]]
        }
        set rise [dict get $entries cell_rise]
        set fall [dict get $entries cell_fall]
        if {[dict get $rise point] eq [dict get $fall point]} {
            lappend lines "// tt cell_rise, cell_fall at [point_text [dict get $rise point]]"
        } else {
            lappend lines "// tt cell_rise at [point_text [dict get $rise point]] and cell_fall at [point_text [dict get $fall point]]"
        }

        set edge [dict get $path_edges $type]
        if {$edge eq ""} {
            set path "($related => $pin)"
        } else {
            if {![dict exists $cells $cell latch data_in]} {
                ::fd::fail "$context: the $type arc from $related to $pin needs the latch's data input as its data source"
            }
            set path "($edge $related => ($pin +: [dict get $cells $cell latch data_in]))"
        }
        set condition [dict get $found sdf_cond]
        if {$condition ne ""} {
            set path "if ($condition) $path"
        }
        lappend lines "$path = ([::fd::num [dict get $rise value]], [::fd::num [dict get $fall value]]);"
    }

    # Setup and hold of each constraint, a negative limit written as 0
    foreach constraint [::fd::cells::constraints $cells $cell] {
        set type [dict get $constraint type]
        if {$type eq "min_pulse_width"} {
            continue
        }
        if {![dict exists $check_kinds $type]} {
            ::fd::fail "$context: constraint type $type has no timing check"
        }
        set kind [dict get $check_kinds $type]
        set data [dict get $constraint pin]
        set reference [dict get $constraint related]
        set reference_event "[expr {[string match *_rising $type] ? "posedge" : "negedge"}] $reference"
        set found [library_arc $library $cell $data $reference $type "" $context]
        foreach {name data_edge} {rise_constraint posedge fall_constraint negedge} {
            set entry [middle [arc_table $found $name $context]]
            set value [dict get $entry value]
            set where "tt $name at [point_text [dict get $entry point]]"
            if {$value < 0} {
                lappend lines "// $where is [::fd::num $value] ns, written as 0 because a negative limit is illegal"
                lappend negatives [dict create cell $cell kind $kind data "$data_edge $data" \
                    reference $reference_event table $name point [dict get $entry point] value $value]
                set value 0
            } else {
                lappend lines "// $where"
            }
            if {$kind eq "setup"} {
                lappend lines "\$setup($data_edge $data, $reference_event, [::fd::num $value]);"
            } else {
                lappend lines "\$hold($reference_event, $data_edge $data, [::fd::num $value]);"
            }
        }
    }
    return [list $lines $negatives]
}

# UDP of a latch that is open while its enable is 1
proc ::fd::verilog::latch_primitive {name state data enable} {
    return [list \
        "primitive $name ($state, $data, $enable);" \
        "    output $state;" \
        "    input $data, $enable;" \
        "    reg $state;" \
        "" \
        "    table" \
        "    // $data $enable : $state : $state+" \
        "        0 1 : ? : 0;" \
        "        1 1 : ? : 1;" \
        "        ? 0 : ? : -;" \
        "        0 x : 0 : 0;" \
        "        1 x : 1 : 1;" \
        "    endtable" \
        "endprimitive"]
}

# Text of one cell's model
#
# source names the Liberty in the first line. Returns the text and the
# negative limits written as 0.
proc ::fd::verilog::model {cells cell library source} {
    set context "cell $cell"
    if {![dict exists $cells $cell]} {
        ::fd::fail "$context is not in the cell list"
    }
    if {![dict exists $library cells $cell]} {
        ::fd::fail "$context is not in [::fd::relative [dict get $library path]]"
    }
    set pins [dict get $cells $cell pins]
    set outputs {}
    set inputs {}
    dict for {pin info} $pins {
        if {[dict get $info direction] eq "output"} {
            lappend outputs $pin
        } else {
            lappend inputs $pin
        }
    }

    set lines [list "// Generated by `forgedelay verilog` from $source; do not edit" "`timescale 1ns/1ps" ""]

    # Latch state from a primitive
    set names $inputs
    set body {}
    set wires {}
    if {[dict exists $cells $cell latch]} {
        set latch [dict get $cells $cell latch]
        lassign [dict get $latch names] state state_inverted
        set primitive ${cell}_latch
        lappend lines {*}[latch_primitive $primitive $state [dict get $latch data_in] [dict get $latch enable]] ""
        lappend wires $state
        lappend body "$primitive latch ($state, [dict get $latch data_in], [dict get $latch enable]);"
        lappend names $state

        # Add the inverted state only where a function reads it
        if {$state_inverted ne ""} {
            lappend names $state_inverted
            foreach pin $outputs {
                if {[dict exists $pins $pin function]
                        && $state_inverted in [function_tokens [dict get $pins $pin function] "$context pin $pin"]} {
                    lappend wires $state_inverted
                    lappend body "not ($state_inverted, $state);"
                    break
                }
            }
        }
    }

    # Gates of each output's function
    foreach pin $outputs {
        if {![dict exists $pins $pin function]} {
            ::fd::fail "$context: output $pin has no function"
        }
        lassign [gates [dict get $pins $pin function] $pin $names "$context pin $pin"] inner gate_lines
        lappend wires {*}$inner
        lappend body {*}$gate_lines
    }

    lassign [specify_items $cells $cell $library] items negatives

    lappend lines "`celldefine" "module $cell ([join [concat $outputs $inputs] {, }]);"
    foreach pin $outputs {
        lappend lines "    output $pin;"
    }
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    if {[llength $wires] > 0} {
        lappend lines "" "    wire [join $wires {, }];"
    }
    lappend lines ""
    foreach line $body {
        lappend lines "    $line"
    }
    lappend lines "" "    specify"
    foreach line $items {
        lappend lines "        $line"
    }
    lappend lines "    endspecify" "endmodule" "`endcelldefine"
    return [list "[join $lines \n]\n" $negatives]
}

# Write the model of each cell into folder
#
# Returns the written paths and the negative limits written as 0.
proc ::fd::verilog::write {liberty cells names folder} {
    variable corner
    if {![file isfile $liberty]} {
        ::fd::fail "Liberty file [::fd::relative $liberty] not found; the models take their defaults from the $corner library"
    }
    set library [::fd::libtiming::read $liberty]
    if {[dict get $library corner] ne $corner} {
        ::fd::fail "[::fd::relative $liberty] is corner [dict get $library corner], but the models take their defaults from $corner"
    }
    set source "[::fd::relative $liberty] ($corner)"
    set paths {}
    set negatives {}
    foreach cell $names {
        lassign [model $cells $cell $library $source] text cell_negatives
        lappend paths [::fd::write_file [file join $folder $cell.v] $text]
        lappend negatives {*}$cell_negatives
    }
    return [dict create paths $paths negatives $negatives]
}
