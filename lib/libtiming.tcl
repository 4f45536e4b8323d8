# Liberty timing reader

package require forgedelay::util
package require forgedelay::kit
package require forgedelay::table
package provide forgedelay::libtiming 1.0

namespace eval ::fd::libtiming {
    variable table_names {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}

    # Word for each template variable in messages about a table's axes
    variable axis_words {
        input_net_transition slew
        total_output_net_capacitance load
        related_pin_transition {related slew}
        constrained_pin_transition {constrained slew}
    }
}

# Timing view of one written Liberty
proc ::fd::libtiming::read {path} {
    if {![file isfile $path]} {
        ::fd::fail "Liberty file $path not found"
    }
    lassign [::fd::kit::library_statements $path] library statements
    set context "$path: library header"
    if {![regexp {^forgedelay_([A-Za-z0-9_]+)$} $library -> corner]} {
        ::fd::fail "$context: library '$library' is not named forgedelay_CORNER"
    }
    set result [dict create path $path library $library corner $corner]
    set attributes [::fd::kit::attributes $statements]

    # Check the units
    set unit [::fd::kit::single $attributes time_unit $context]
    if {$unit ne "1ns"} {
        ::fd::fail "$context: time_unit is '$unit', but timing is read in 1ns"
    }
    dict set result time_unit $unit
    set units [::fd::kit::complex_statements $statements capacitive_load_unit]
    if {[llength $units] != 1} {
        ::fd::fail "$context has [llength $units] capacitive_load_unit lines, expected one"
    }
    lassign [lindex $units 0] scale name
    if {[llength [lindex $units 0]] != 2 || ![::fd::is_number $scale] || $scale != 1
            || [string tolower $name] ne "pf"} {
        ::fd::fail "$context: capacitive_load_unit is '[join [lindex $units 0] {, }]', but loads are read in 1 pF"
    }
    dict set result capacitive_load_unit [list 1 pF]

    # Read the nominal conditions
    foreach name {nom_voltage nom_temperature default_max_transition} {
        dict set result $name [::fd::kit::single_number $attributes $name $context]
    }
    if {[dict exists $attributes nom_process]} {
        dict set result nom_process [::fd::kit::single_number $attributes nom_process $context]
    }

    set templates [templates $statements $context]

    # Read every cell
    set cells [dict create]
    foreach cell [::fd::kit::cell_names $path] {
        if {[dict exists $cells $cell]} {
            ::fd::fail "$path: cell $cell appears twice"
        }
        dict set cells $cell [cell $path $cell $templates]
    }
    if {[dict size $cells] == 0} {
        ::fd::fail "$path has no cell group"
    }
    dict set result cells $cells
    return $result
}

# Table templates of the library header, name -> variables and indices
proc ::fd::libtiming::templates {statements context} {
    set templates [dict create]
    foreach statement $statements {
        lassign $statement kind name arguments body
        if {$kind ne "group" || $name ne "lu_table_template"} {
            continue
        }
        set where "$context: lu_table_template ([join $arguments {, }])"
        if {[llength $arguments] != 1} {
            ::fd::fail "$where: a template takes one name"
        }
        set template [lindex $arguments 0]
        if {[dict exists $templates $template]} {
            ::fd::fail "$where is defined twice"
        }
        set attributes [::fd::kit::attributes $body]
        if {[dict exists $attributes variable_3]} {
            ::fd::fail "$where has three variables, and only one or two are read"
        }
        set entry [dict create variable_1 [::fd::kit::single $attributes variable_1 $where]]
        if {[dict exists $attributes variable_2]} {
            dict set entry variable_2 [::fd::kit::single $attributes variable_2 $where]
        }
        foreach index {index_1 index_2} {
            set lines [::fd::kit::complex_statements $body $index]
            if {[llength $lines] > 1} {
                ::fd::fail "$where has more than one $index"
            }
            if {[llength $lines] == 1} {
                dict set entry $index [split_numbers [lindex $lines 0]]
            }
        }
        dict set templates $template $entry
    }
    return $templates
}

# Items of a quoted comma-separated list, not yet checked as numbers
proc ::fd::libtiming::split_numbers {arguments} {
    return [lmap item [split [join $arguments ,] ,] {string trim $item}]
}

# Area, pins and timing arcs of one cell
proc ::fd::libtiming::cell {path cell templates} {
    set context "$path: cell $cell"
    set body [::fd::kit::cell_body $path $cell]
    set area [::fd::kit::single_number [::fd::kit::attributes $body] area $context]

    set pins [dict create]
    set arcs {}
    set keys {}
    foreach statement $body {
        lassign $statement kind name arguments pin_body
        if {$kind ne "group" || $name ne "pin"} {
            continue
        }
        foreach pin $arguments {
            if {[dict exists $pins $pin]} {
                ::fd::fail "$context: pin $pin is written twice"
            }
            dict set pins $pin [pin $pin_body "$context pin $pin"]

            # Collect the pin's timing arcs
            foreach timing $pin_body {
                lassign $timing kind name arguments timing_body
                if {$kind ne "group" || $name ne "timing"} {
                    continue
                }
                foreach arc [arcs $pin $timing_body $templates "$context pin $pin"] {
                    set key [list $pin [dict get $arc related] [dict get $arc type] [dict get $arc when]]
                    if {$key in $keys} {
                        ::fd::fail "$context pin $pin: two timing groups for [describe $arc]"
                    }
                    lappend keys $key
                    lappend arcs $arc
                }
            }
        }
    }
    if {[dict size $pins] == 0} {
        ::fd::fail "$context has no pins"
    }
    return [dict create area $area pins $pins arcs $arcs]
}

# Direction, capacitances, limit and function of one pin
proc ::fd::libtiming::pin {body context} {
    set attributes [::fd::kit::attributes $body]
    set direction [::fd::kit::single $attributes direction $context]
    if {$direction ni {input output inout internal}} {
        ::fd::fail "$context: direction '$direction' is not input, output, inout or internal"
    }
    set result [dict create direction $direction]
    foreach name {capacitance rise_capacitance fall_capacitance max_capacitance} {
        dict set result $name ""
        if {[dict exists $attributes $name]} {
            dict set result $name [::fd::kit::single_number $attributes $name $context]
        }
    }
    dict set result function ""
    if {[dict exists $attributes function]} {
        dict set result function [::fd::kit::single $attributes function $context]
    }
    dict set result clock 0
    if {[dict exists $attributes clock]} {
        set clock [::fd::kit::single $attributes clock $context]
        if {![string is boolean -strict $clock]} {
            ::fd::fail "$context: clock is '$clock', not true or false"
        }
        dict set result clock [string is true $clock]
    }

    # Require what a load and its limit are taken from
    if {$direction in {input inout}} {
        foreach name {rise_capacitance fall_capacitance} {
            if {[dict get $result $name] eq ""} {
                ::fd::fail "$context: $direction pin has no $name"
            }
        }
    }
    if {$direction in {output inout} && [dict get $result max_capacitance] eq ""} {
        ::fd::fail "$context: $direction pin has no max_capacitance"
    }
    return $result
}

# Arcs of one timing group, one for each related pin
proc ::fd::libtiming::arcs {pin body templates context} {
    variable table_names
    set attributes [::fd::kit::attributes $body]
    set related_pins [::fd::kit::single $attributes related_pin "$context timing group"]
    if {[llength $related_pins] == 0} {
        ::fd::fail "$context timing group has an empty related_pin"
    }
    set where "$context related $related_pins"
    set type combinational
    if {[dict exists $attributes timing_type]} {
        set type [::fd::kit::single $attributes timing_type $where]
    }
    append where " $type"
    set values [dict create]
    foreach name {timing_sense when sdf_cond} {
        dict set values $name ""
        if {[dict exists $attributes $name]} {
            dict set values $name [::fd::kit::single $attributes $name $where]
        }
    }

    # Take when and sdf_cond only as a pair
    set when [dict get $values when]
    set sdf_cond [dict get $values sdf_cond]
    if {$when ne "" && $sdf_cond eq ""} {
        ::fd::fail "$where: when \"$when\" has no sdf_cond"
    }
    if {$sdf_cond ne "" && $when eq ""} {
        ::fd::fail "$where: sdf_cond \"$sdf_cond\" has no when"
    }

    # Read the tables
    set tables [dict create]
    foreach statement $body {
        lassign $statement kind name arguments table_body
        if {$kind ne "group" || $name ni $table_names} {
            continue
        }
        if {[dict exists $tables $name]} {
            ::fd::fail "$where: $name is written twice"
        }
        dict set tables $name [table $table_body $arguments $templates "$where $name"]
    }

    set arcs {}
    foreach related $related_pins {
        lappend arcs [dict create pin $pin related $related type $type \
            sense [dict get $values timing_sense] when $when sdf_cond $sdf_cond tables $tables]
    }
    return $arcs
}

# One table with its indices, values and the variables of its template
#
# A table without its own index takes the template's, as Liberty allows.
proc ::fd::libtiming::table {body arguments templates where} {
    variable axis_words
    if {[llength $arguments] != 1} {
        ::fd::fail "$where: the table names [llength $arguments] templates, expected one"
    }
    set name [lindex $arguments 0]
    if {![dict exists $templates $name]} {
        ::fd::fail "$where: template $name is not defined in the library header"
    }
    set template [dict get $templates $name]
    set two [dict exists $template variable_2]
    set axes [expr {$two ? {index_1 index_2} : {index_1}}]

    # Gather the indices and values as written
    set table [dict create]
    foreach index $axes {
        set lines [::fd::kit::complex_statements $body $index]
        if {[llength $lines] > 1} {
            ::fd::fail "$where has more than one $index"
        }
        if {[llength $lines] == 1} {
            dict set table $index [split_numbers [lindex $lines 0]]
        } elseif {[dict exists $template $index]} {
            dict set table $index [dict get $template $index]
        } else {
            ::fd::fail "$where has no $index, and template $name gives none"
        }
    }
    if {!$two && [llength [::fd::kit::complex_statements $body index_2]] > 0} {
        ::fd::fail "$where has an index_2, but template $name has one variable"
    }
    set lines [::fd::kit::complex_statements $body values]
    if {[llength $lines] != 1} {
        ::fd::fail "$where has [llength $lines] values lines, expected one"
    }
    set words {}
    foreach variable {variable_1 variable_2} {
        if {[dict exists $template $variable]} {
            set value [dict get $template $variable]
            dict set table $variable $value
            lappend words [expr {[dict exists $axis_words $value] ? [dict get $axis_words $value] : $value}]
        }
    }

    # Check the shape and every number
    if {$two} {
        dict set table values [lmap row [lindex $lines 0] {split_numbers [list $row]}]
        ::fd::table::check_grid $where $table $words
        return $table
    }
    set values [split_numbers [lindex $lines 0]]
    set index [dict get $table index_1]
    set word [lindex $words 0]
    ::fd::table::check_index $index "$where ${word}s"
    if {[llength $values] != [llength $index]} {
        ::fd::fail "$where: [llength $values] values for [llength $index] ${word}s"
    }
    foreach point $index value $values {
        if {![::fd::is_number $value]} {
            ::fd::fail "$where: '$value' at $word $point is not a number"
        }
    }
    dict set table values $values
    return $table
}

# Arc as text: pin, timing type, related pin and condition
proc ::fd::libtiming::describe {arc} {
    set text "[dict get $arc pin] [dict get $arc type] [dict get $arc related]"
    if {[dict get $arc when] ne ""} {
        append text " when [dict get $arc when]"
    }
    return $text
}

# Timing groups that one library holds and the other lacks
proc ::fd::libtiming::same_groups {first second} {
    set names [list [dict get $first corner] [dict get $second corner]]

    # Name the libraries by path when both give one corner
    if {[lindex $names 0] eq [lindex $names 1]} {
        set names [list [dict get $first path] [dict get $second path]]
    }
    lassign $names first_name second_name
    set first_cells [dict get $first cells]
    set second_cells [dict get $second cells]

    set differences {}
    dict for {cell body} $first_cells {
        if {![dict exists $second_cells $cell]} {
            lappend differences "$second_name lacks $cell"
            continue
        }
        set first_arcs [arc_index [dict get $body arcs]]
        set second_arcs [arc_index [dict get $second_cells $cell arcs]]
        dict for {key arc} $first_arcs {
            if {![dict exists $second_arcs $key]} {
                lappend differences "$second_name lacks $cell [describe $arc]"
                continue
            }
            set first_tables [dict keys [dict get $arc tables]]
            set second_tables [dict keys [dict get $second_arcs $key tables]]
            foreach table $first_tables {
                if {$table ni $second_tables} {
                    lappend differences "$second_name lacks $cell [describe $arc] $table"
                }
            }
            foreach table $second_tables {
                if {$table ni $first_tables} {
                    lappend differences "$first_name lacks $cell [describe $arc] $table"
                }
            }
        }
        dict for {key arc} $second_arcs {
            if {![dict exists $first_arcs $key]} {
                lappend differences "$first_name lacks $cell [describe $arc]"
            }
        }
    }
    dict for {cell body} $second_cells {
        if {![dict exists $first_cells $cell]} {
            lappend differences "$first_name lacks $cell"
        }
    }
    return $differences
}

# Arcs of a cell keyed by pin, related pin, timing type and condition
proc ::fd::libtiming::arc_index {arcs} {
    set index [dict create]
    foreach arc $arcs {
        dict set index [list [dict get $arc pin] [dict get $arc related] [dict get $arc type] [dict get $arc when]] $arc
    }
    return $index
}

# Value of a table at a point given in the order of its variables
#
# Inside the grid this is bilinear, and outside it the last interval is
# extended linearly. A one-variable table takes no second value.
proc ::fd::libtiming::lookup {table x {y ""}} {
    foreach key {index_1 values variable_1} {
        if {![dict exists $table $key]} {
            ::fd::fail "lookup: the table has no $key"
        }
    }
    if {![dict exists $table variable_2]} {
        if {$y ne ""} {
            ::fd::fail "lookup: the table has one variable ([dict get $table variable_1]), but two values were given"
        }
        return [::fd::table::interpolate_1d [dict get $table index_1] [dict get $table values] $x]
    }
    if {$y eq ""} {
        ::fd::fail "lookup: the table has two variables ([dict get $table variable_1], [dict get $table variable_2]), but one value was given"
    }
    return [::fd::table::interpolate [dict get $table index_1] [dict get $table index_2] \
        [dict get $table values] $x $y]
}

# Value of a table at a point given as variable -> value
proc ::fd::libtiming::lookup_by {table point} {
    if {[llength $point] % 2} {
        ::fd::fail "lookup_by: the point '$point' is not pairs of variable and value"
    }
    set variables {}
    foreach key {variable_1 variable_2} {
        if {[dict exists $table $key]} {
            lappend variables [dict get $table $key]
        }
    }
    foreach variable [dict keys $point] {
        if {$variable ni $variables} {
            ::fd::fail "lookup_by: the table has no variable $variable, only [join $variables {, }]"
        }
    }
    set values {}
    foreach variable $variables {
        if {![dict exists $point $variable]} {
            ::fd::fail "lookup_by: no value given for the table's variable $variable"
        }
        lappend values [dict get $point $variable]
    }
    return [lookup $table {*}$values]
}
