# Liberty writer

package require forgedelay::util
package require forgedelay::cells
package require forgedelay::kit
package require forgedelay::deck
package require forgedelay::table
package provide forgedelay::liberty 1.0

namespace eval ::fd::liberty {}

proc ::fd::liberty::quote {text} {
    return "\"$text\""
}

proc ::fd::liberty::join_numbers {values} {
    set formatted {}
    foreach value $values {
        lappend formatted [::fd::num $value]
    }
    return [join $formatted {, }]
}

# One NLDM table group
proc ::fd::liberty::table {indent name template table} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad    index_1 (\"[join_numbers [dict get $table index_1]]\");"
    lappend lines "$pad    index_2 (\"[join_numbers [dict get $table index_2]]\");"
    set rows {}
    foreach row [dict get $table values] {
        lappend rows "\"[join_numbers $row]\""
    }
    lappend lines "$pad    values ([join $rows ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

# One-dimensional table group, such as a pulse width limit
proc ::fd::liberty::vector_table {indent name template table} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad    index_1 (\"[join_numbers [dict get $table index_1]]\");"
    lappend lines "$pad    values (\"[join_numbers [dict get $table values]]\");"
    lappend lines "$pad\}"
    return [join $lines \n]
}

proc ::fd::liberty::template_name {table} {
    return "delay_[llength [dict get $table index_1]]x[llength [dict get $table index_2]]"
}

proc ::fd::liberty::constraint_template_name {table} {
    set name "constraint_[llength [dict get $table index_1]]"
    if {[llength [dict get $table index_2]] > 0} {
        append name "x[llength [dict get $table index_2]]"
    }
    return $name
}

# Variables and sizes of a template, as variable -> index length
proc ::fd::liberty::delay_template {table} {
    return [list input_net_transition [llength [dict get $table index_1]] \
        total_output_net_capacitance [llength [dict get $table index_2]]]
}

proc ::fd::liberty::constraint_template {table} {
    set template [list related_pin_transition [llength [dict get $table index_1]]]
    if {[llength [dict get $table index_2]] > 0} {
        lappend template constrained_pin_transition [llength [dict get $table index_2]]
    }
    return $template
}

# Library header restated from the kit's header for the corner
proc ::fd::liberty::header {name header templates} {
    set lines {}
    lappend lines "library ([quote $name]) \{"
    lappend lines "    technology (cmos);"
    lappend lines "    delay_model : table_lookup;"
    foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        lappend lines "    $key : [quote [dict get $header $key]];"
    }
    lassign [dict get $header capacitive_load_unit] value unit
    lappend lines "    capacitive_load_unit ([::fd::num $value], $unit);"
    foreach key $::fd::kit::header_numbers {
        lappend lines "    $key : [::fd::num [dict get $header $key]];"
    }
    set conditions [dict get $header operating_conditions]
    lappend lines "    operating_conditions ([quote [dict get $conditions name]]) \{"
    foreach key {process voltage temperature} {
        lappend lines "        $key : [::fd::num [dict get $conditions $key]];"
    }
    lappend lines "        tree_type : [dict get $conditions tree_type];"
    lappend lines "    \}"
    lappend lines "    default_operating_conditions : [quote [dict get $conditions name]];"
    dict for {supply voltage} [dict get $header voltage_map] {
        lappend lines "    voltage_map ($supply, [::fd::num $voltage]);"
    }

    # Restate the driver waveform that the decks used
    set waveform [dict get $header driver_waveform]
    lappend lines "    lu_table_template (driver_waveform_template) \{"
    lappend lines "        variable_1 : input_net_transition;"
    lappend lines "        variable_2 : normalized_voltage;"
    lappend lines "        index_1 (\"[join_numbers [dict get $waveform index_1]]\");"
    lappend lines "        index_2 (\"[join_numbers [dict get $waveform index_2]]\");"
    lappend lines "    \}"
    lappend lines "    normalized_driver_waveform (driver_waveform_template) \{"
    lappend lines "        driver_waveform_name : [quote [dict get $waveform name]];"
    lappend lines "        index_1 (\"[join_numbers [dict get $waveform index_1]]\");"
    lappend lines "        index_2 (\"[join_numbers [dict get $waveform index_2]]\");"
    set rows {}
    foreach row [dict get $waveform values] {
        lappend rows "\"[join_numbers $row]\""
    }
    lappend lines "        values ([join $rows ", \\\n            "]);"
    lappend lines "    \}"

    # Write each template with placeholder indices
    dict for {template variables} $templates {
        lappend lines "    lu_table_template ($template) \{"
        set axis 0
        foreach {variable count} $variables {
            lappend lines "        variable_[incr axis] : $variable;"
        }
        set axis 0
        foreach {variable count} $variables {
            set points {}
            for {set i 1} {$i <= $count} {incr i} { lappend points $i }
            lappend lines "        index_[incr axis] (\"[join $points {, }]\");"
        }
        lappend lines "    \}"
    }
    return [join $lines \n]
}

# Simple and complex attributes as the kit spells them
#
# A list of numbers is a complex attribute such as input_voltage_range, a
# number or a boolean stays bare, and any other value is quoted.
proc ::fd::liberty::attributes {indent attributes} {
    set pad [string repeat " " $indent]
    set lines {}
    dict for {key value} $attributes {
        if {[llength $value] > 1} {
            foreach number $value {
                if {![::fd::is_number $number]} {
                    ::fd::fail "attribute $key: '$value' is neither one value nor a list of numbers"
                }
            }
            lappend lines "$pad$key ([join_numbers $value]);"
        } elseif {[::fd::is_number $value] || $value in {true false}} {
            lappend lines "$pad$key : $value;"
        } else {
            lappend lines "$pad$key : [quote $value];"
        }
    }
    return $lines
}

# One timing group
proc ::fd::liberty::timing {cell arc} {
    set lines [list "            timing () \{"]
    lappend lines "                related_pin : [quote [dict get $arc related]];"
    lappend lines "                timing_sense : [dict get $arc sense];"
    lappend lines "                timing_type : [dict get $arc type];"
    if {[dict exists $arc when]} {
        lappend lines "                when : [quote [dict get $arc when]];"
        lappend lines "                sdf_cond : [quote [dict get $arc sdf_cond]];"
    }
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        set table [dict get $arc tables $name]
        ::fd::table::check_grid "$cell [dict get $arc related] to [dict get $arc pin] $name" $table
        lappend lines [table 16 $name [template_name $table] $table]
    }
    lappend lines "            \}"
    return [join $lines \n]
}

# Check one constraint table, a grid or a vector along index_1
proc ::fd::liberty::check_constraint_table {what table} {
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            ::fd::fail "$what: the table has no $key"
        }
    }
    if {[llength [dict get $table index_2]] > 0} {
        ::fd::table::check_grid $what $table {{related slew} {constrained slew}}
        return
    }
    set index_1 [dict get $table index_1]
    set values [dict get $table values]
    ::fd::table::check_index $index_1 "$what related slews"
    if {[llength $values] != [llength $index_1]} {
        ::fd::fail "$what: [llength $values] values for [llength $index_1] related slews"
    }
    foreach x $index_1 value $values {
        if {![::fd::is_number $value]} {
            ::fd::fail "$what: '$value' at related slew $x is not a number"
        }
    }
}

# Checked tables of one constraint, as name -> table in writing order
proc ::fd::liberty::constraint_tables {cell constraint} {
    foreach key {pin related type tables} {
        if {![dict exists $constraint $key]} {
            ::fd::fail "$cell: a constraint has no $key"
        }
    }
    set what "$cell pin [dict get $constraint pin] related [dict get $constraint related] [dict get $constraint type]"
    set tables [dict get $constraint tables]
    foreach name [dict keys $tables] {
        if {$name ni {rise_constraint fall_constraint}} {
            ::fd::fail "$what: $name is not a constraint table"
        }
    }
    set result {}
    foreach name {rise_constraint fall_constraint} {
        if {[dict exists $tables $name]} {
            check_constraint_table "$what $name" [dict get $tables $name]
            dict set result $name [dict get $tables $name]
        }
    }
    if {[dict size $result] == 0} {
        ::fd::fail "$what: the constraint has no table"
    }
    return $result
}

# One timing group of a setup, hold or pulse width constraint
proc ::fd::liberty::constraint {cell constraint} {
    set tables [constraint_tables $cell $constraint]
    set lines [list "            timing () \{"]
    lappend lines "                related_pin : [quote [dict get $constraint related]];"
    lappend lines "                timing_type : [dict get $constraint type];"
    if {[dict exists $constraint related_output_pin]} {
        lappend lines "                related_output_pin : [quote [dict get $constraint related_output_pin]];"
    }
    dict for {name table} $tables {
        set template [constraint_template_name $table]
        if {[llength [dict get $table index_2]] > 0} {
            lappend lines [table 16 $name $template $table]
        } else {
            lappend lines [vector_table 16 $name $template $table]
        }
    }
    lappend lines "            \}"
    return [join $lines \n]
}

# Latch group of a cell with state
proc ::fd::liberty::latch {cell latch} {
    foreach key {names data_in enable} {
        if {![dict exists $latch $key]} {
            ::fd::fail "$cell: the latch has no $key"
        }
    }
    set names [lmap name [dict get $latch names] {quote $name}]
    set lines [list "        latch ([join $names ,]) \{"]
    lappend lines "            data_in : [quote [dict get $latch data_in]];"
    lappend lines "            enable : [quote [dict get $latch enable]];"
    lappend lines "        \}"
    return $lines
}

# One cell group
proc ::fd::liberty::cell {cells cell data} {
    set description [dict get $cells $cell]
    set lines [list "    cell ([quote $cell]) \{"]
    lappend lines "        area : [::fd::num [dict get $data area]];"
    if {[dict exists $description attributes]} {
        lappend lines {*}[attributes 8 [dict get $description attributes]]
    }
    if {[dict exists $description latch]} {
        lappend lines {*}[latch $cell [dict get $description latch]]
    }

    # Check the constraints and their pins
    set constraints {}
    if {[dict exists $data constraints]} {
        set constraints [dict get $data constraints]
    }
    foreach constraint $constraints {
        constraint_tables $cell $constraint
        if {![dict exists $description pins [dict get $constraint pin]]} {
            ::fd::fail "$cell: a [dict get $constraint type] constraint names pin [dict get $constraint pin], which the cell list does not give"
        }
    }

    # Write leakage in every state and their mean
    set total 0.0
    set count 0
    foreach {when value} [dict get $data leakage] {
        set total [expr {$total + $value}]
        incr count
    }
    if {$count == 0} {
        ::fd::fail "$cell: no leakage state was measured"
    }
    lappend lines "        cell_leakage_power : [::fd::num [expr {$total / $count}]];"
    foreach {when value} [dict get $data leakage] {
        lappend lines "        leakage_power () \{"
        lappend lines "            when : [quote $when];"
        lappend lines "            value : [::fd::num $value];"
        lappend lines "        \}"
    }

    dict for {pin info} [dict get $description pg_pins] {
        lappend lines "        pg_pin ([quote $pin]) \{"
        lappend lines "            voltage_name : [quote [dict get $info voltage_name]];"
        lappend lines "            pg_type : [dict get $info pg_type];"
        if {[dict get $info pg_type] in {nwell pwell}} {
            lappend lines "            physical_connection : device_layer;"
        }
        if {[dict exists $info related_bias_pin]} {
            lappend lines "            related_bias_pin : [quote [dict get $info related_bias_pin]];"
        }
        lappend lines "        \}"
    }

    dict for {pin info} [dict get $description pins] {
        lappend lines "        pin ([quote $pin]) \{"
        lappend lines "            direction : [dict get $info direction];"
        foreach key {related_power_pin related_ground_pin} {
            if {[dict exists $info $key]} {
                lappend lines "            $key : [quote [dict get $info $key]];"
            }
        }
        if {[dict get $info direction] eq "input"} {
            if {![dict exists $data capacitance $pin]} {
                ::fd::fail "$cell: no capacitance measured for input $pin"
            }
            set rise [dict get $data capacitance $pin rise]
            set fall [dict get $data capacitance $pin fall]
            lappend lines "            capacitance : [::fd::num [expr {($rise + $fall) / 2.0}]];"
            lappend lines "            rise_capacitance : [::fd::num $rise];"
            lappend lines "            fall_capacitance : [::fd::num $fall];"
        } else {
            foreach key {function power_down_function} {
                if {[dict exists $info $key]} {
                    lappend lines "            $key : [quote [dict get $info $key]];"
                }
            }
            if {[dict exists $data max_capacitance $pin]} {
                lappend lines "            max_capacitance : [::fd::num [dict get $data max_capacitance $pin]];"
            }
        }
        if {[dict exists $info attributes]} {
            lappend lines {*}[attributes 12 [dict get $info attributes]]
        }
        foreach arc [dict get $data arcs] {
            if {[dict get $arc pin] eq $pin} {
                lappend lines [timing $cell $arc]
            }
        }
        foreach constraint $constraints {
            if {[dict get $constraint pin] eq $pin} {
                lappend lines [constraint $cell $constraint]
            }
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

# Whole library text of one corner
proc ::fd::liberty::library {characterisation {cells ""}} {
    if {$cells eq ""} {
        set cells [::fd::cells::load]
    }
    set corner [dict get $characterisation corner]
    set name "forgedelay_[dict get $corner name]"

    # Write the cells first, so that a garbled table fails with its own
    # message before its template is sized.
    set cell_parts {}
    dict for {cell data} [dict get $characterisation cells] {
        lappend cell_parts [cell $cells $cell $data]
    }

    # Collect one template for each table size
    set templates {}
    dict for {cell data} [dict get $characterisation cells] {
        foreach arc [dict get $data arcs] {
            dict for {table_name table} [dict get $arc tables] {
                dict set templates [template_name $table] [delay_template $table]
            }
        }
        if {[dict exists $data constraints]} {
            foreach constraint [dict get $data constraints] {
                dict for {table_name table} [dict get $constraint tables] {
                    dict set templates [constraint_template_name $table] [constraint_template $table]
                }
            }
        }
    }

    set parts {}
    lappend parts "/* Generated by `forgedelay liberty` from [::fd::deck::simulator] runs on the kit's [dict get [::fd::kit::paths] kit] models. Do not edit. */"
    lappend parts [header $name [dict get $characterisation header] $templates]
    lappend parts {*}$cell_parts
    lappend parts "\}"
    return [join $parts \n\n]\n
}
