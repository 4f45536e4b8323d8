# SDF writer

package require forgedelay::util
package require forgedelay::table
package require forgedelay::design
package require forgedelay::libtiming
package provide forgedelay::sdf 1.0

namespace eval ::fd::sdf {
    variable fields {min typ max}

    # Corners that fill each field of a set
    variable sets {
        cold {min ff_n40C_1v95 typ tt_025C_1v80 max ss_n40C_1v60}
        hot  {min ff_100C_1v95 typ tt_025C_1v80 max ss_100C_1v60}
    }

    # Slew kept where two arcs drive one pin: the least on min paths and
    # the greatest elsewhere, as OpenSTA merges them for each analysis
    variable merge {min min typ max max max}

    variable edges {rise fall}
    variable digits %.6f
}

# Corners of a named set
proc ::fd::sdf::set_corners {name} {
    variable sets
    if {![dict exists $sets $name]} {
        ::fd::fail "unknown corner set '$name', expected one of: [join [dict keys $sets] {, }]"
    }
    return [dict get $sets $name]
}

# Refuse a set whose corners differ in their timing groups
#
# libraries maps each field to a library read by libtiming.
proc ::fd::sdf::check_libraries {name libraries} {
    variable fields
    set differences {}
    set first [dict get $libraries min]
    foreach field {typ max} {
        foreach difference [::fd::libtiming::same_groups $first [dict get $libraries $field]] {
            if {$difference ni $differences} {
                lappend differences $difference
            }
        }
    }
    if {[llength $differences] > 0} {
        ::fd::fail "set $name: its corners differ in their timing groups, so OpenSTA could not read them as one set: [join $differences {; }]"
    }
}

# Output edge and the input edge that causes it, for one arc
proc ::fd::sdf::causes {arc context} {
    set type [dict get $arc type]
    set sense [dict get $arc sense]
    switch -- $type {
        combinational {
            switch -- $sense {
                positive_unate { return {rise rise fall fall} }
                negative_unate { return {rise fall fall rise} }
                default { ::fd::fail "$context: a combinational arc of sense '$sense' has no single input edge" }
            }
        }
        rising_edge { return {rise rise fall rise} }
        falling_edge { return {rise fall fall fall} }
        default { ::fd::fail "$context: timing type '$type' is not a delay arc" }
    }
}

proc ::fd::sdf::is_delay {arc} {
    return [expr {[dict get $arc type] in {combinational rising_edge falling_edge}}]
}

proc ::fd::sdf::is_check {arc} {
    return [expr {[dict get $arc type] in {setup_rising setup_falling hold_rising hold_falling}}]
}

# Capacitance of one load for an edge: a pin's own, or the port load
proc ::fd::sdf::load_pin_capacitance {library netlist load edge output_load} {
    if {[string first / $load] < 0} {
        return $output_load
    }
    lassign [split $load /] instance pin
    set cell [dict get $netlist instances $instance cell]
    return [dict get $library cells $cell pins $pin ${edge}_capacitance]
}

# Load pins of a net with their capacitance for an edge
proc ::fd::sdf::pin_caps {library netlist spef_net edge output_load} {
    set caps {}
    foreach load [dict get $spef_net loads] {
        dict set caps $load [load_pin_capacitance $library $netlist $load $edge $output_load]
    }
    return $caps
}

# Delays, slews, loads and checks of the design at one corner
#
# design holds the mapped netlist, the SPEF nets and the wires' input slew
# and output load. rule is max to keep the greatest slew where two arcs
# drive one pin, or min to keep the least.
proc ::fd::sdf::timing {design library rule} {
    variable edges
    set netlist [dict get $design netlist]
    set spef [dict get $design spef_nets]
    set input_slew [dict get $design input_slew]
    set output_load [dict get $design output_load]
    set corner [dict get $library corner]

    # Find each pin's net
    set net_of {}
    dict for {net data} $spef {
        dict set net_of [dict get $data driver] $net
        foreach load [dict get $data loads] {
            dict set net_of $load $net
        }
    }

    # Load of each driving pin for each edge, and its wires' delays
    set loads {}
    set interconnects {}
    dict for {net data} $spef {
        set driver [dict get $data driver]
        foreach edge $edges {
            set caps [pin_caps $library $netlist $data $edge $output_load]
            set total [dict get $data total]
            dict for {load capacitance} $caps {
                set total [expr {$total + $capacitance}]
            }
            dict set loads $driver $edge $total
            dict for {load delay} [::fd::design::elmore $net $data $caps] {
                dict set interconnects [list $driver $load] $edge $delay
            }
        }
    }

    # Slews of the input ports, then each load pin takes its driver's
    set slews {}
    dict for {port direction} [dict get $netlist ports] {
        if {$direction eq "input"} {
            dict set slews $port [dict create rise $input_slew fall $input_slew]
        }
    }

    # Walk the instances in topological order, a bounded number of passes
    set pending [dict keys [dict get $netlist instances]]
    set iopaths {}
    set checks {}
    set passes 0
    while {[llength $pending] > 0} {
        if {[incr passes] > [dict size [dict get $netlist instances]] + 1} {
            ::fd::fail "$corner: instances [join $pending {, }] lie on a loop, so their slews cannot be ordered"
        }
        set waiting {}
        foreach instance $pending {
            set data [dict get $netlist instances $instance]
            set cell [dict get $data cell]
            if {![dict exists $library cells $cell]} {
                ::fd::fail "$corner: instance $instance is a $cell, which the library does not hold"
            }
            set arcs [dict get $library cells $cell arcs]

            # Wait until every input pin's driver has its slews
            set ready 1
            dict for {pin info} [dict get $library cells $cell pins] {
                if {[dict get $info direction] ne "input"} {
                    continue
                }
                if {![dict exists $net_of $instance/$pin]} {
                    ::fd::fail "$corner: instance $instance pin $pin lies on no net of the SPEF"
                }
                set driver [dict get $spef [dict get $net_of $instance/$pin] driver]
                if {![dict exists $slews $driver]} {
                    set ready 0
                    break
                }
                dict set slews $instance/$pin [dict get $slews $driver]
            }
            if {!$ready} {
                lappend waiting $instance
                continue
            }
            timing_instance $library $corner $instance $cell $arcs $rule slews loads iopaths checks
        }
        set pending $waiting
    }
    return [dict create corner $corner slews $slews loads $loads iopaths $iopaths checks $checks \
        interconnects $interconnects]
}

# Delays and output slews of one instance, and its checks
proc ::fd::sdf::timing_instance {library corner instance cell arcs rule slewsName loadsName iopathsName checksName} {
    upvar 1 $slewsName slews $loadsName loads $iopathsName iopaths $checksName checks
    variable edges
    set output_slews {}
    foreach arc $arcs {
        set pin [dict get $arc pin]
        set related [dict get $arc related]
        set context "$corner: instance $instance ($cell) arc $related to $pin"
        set tables [dict get $arc tables]

        if {[is_check $arc]} {
            set kind [string toupper [lindex [split [dict get $arc type] _] 0]]
            set reference_edge [expr {[string match *_rising [dict get $arc type]] ? "rise" : "fall"}]
            foreach {name data_edge} {rise_constraint rise fall_constraint fall} {
                if {![dict exists $tables $name]} {
                    ::fd::fail "$context: the $kind check has no $name"
                }
                set value [::fd::libtiming::lookup_by [dict get $tables $name] [list \
                    related_pin_transition [dict get $slews $instance/$related $reference_edge] \
                    constrained_pin_transition [dict get $slews $instance/$pin $data_edge]]]
                lappend checks [dict create instance $instance cell $cell kind $kind \
                    data $pin data_edge $data_edge reference $related reference_edge $reference_edge value $value]
            }
            continue
        }
        if {![is_delay $arc]} {
            continue
        }

        # Check the load against the pin's max_capacitance
        set driver $instance/$pin
        set limit [dict get $library cells $cell pins $pin max_capacitance]
        foreach edge $edges {
            set load [dict get $loads $driver $edge]
            if {$load > $limit} {
                ::fd::fail "$context: the $edge load [::fd::num $load] pF is past max_capacitance [::fd::num $limit] pF"
            }
        }

        set entry [dict create instance $instance cell $cell from $related to $pin \
            type [dict get $arc type] when [dict get $arc when] sdf_cond [dict get $arc sdf_cond]]
        foreach {edge input_edge} [causes $arc $context] {
            set slew [dict get $slews $instance/$related $input_edge]
            set load [dict get $loads $driver $edge]
            set point [list input_net_transition $slew total_output_net_capacitance $load]
            foreach {kind name} [list delay cell_$edge slew ${edge}_transition] {
                if {![dict exists $tables $name]} {
                    ::fd::fail "$context: no $name table"
                }
                dict set entry $kind $edge [::fd::libtiming::lookup_by [dict get $tables $name] $point]
            }
            dict set entry input_slew $edge $slew
            dict set entry load $edge $load

            # Keep the worst slew for the field
            set value [dict get $entry slew $edge]
            if {[dict exists $output_slews $pin $edge]} {
                set kept [dict get $output_slews $pin $edge]
                if {($rule eq "max" && $value < $kept) || ($rule eq "min" && $value > $kept)} {
                    set value $kept
                }
            }
            dict set output_slews $pin $edge $value
        }
        lappend iopaths $entry
    }
    dict for {pin values} $output_slews {
        dict set slews $instance/$pin $values
    }
}

# Timing of one field
#
# Delays take the field's slews. A setup is a max check and a hold a min
# check in every field, so each takes the slews that OpenSTA gives its
# check, whichever field it fills.
proc ::fd::sdf::field_timing {design library field} {
    variable merge
    set by_rule {}
    foreach rule {max min} {
        dict set by_rule $rule [timing $design $library $rule]
    }
    set result [dict get $by_rule [dict get $merge $field]]
    set checks {}
    foreach {kind rule} {SETUP max HOLD min} {
        foreach entry [dict get $by_rule $rule checks] {
            if {[dict get $entry kind] eq $kind} {
                lappend checks $entry
            }
        }
    }
    dict set result checks $checks
    return $result
}

# Number in the file's unit, ns
proc ::fd::sdf::format_value {value} {
    variable digits
    set text [format $digits $value]
    if {$text eq "-0.000000"} {
        set text 0.000000
    }
    return $text
}

proc ::fd::sdf::triple {values} {
    return "([join [lmap value $values {format_value $value}] :])"
}

# One value of an entry in each field, in min typ max order
#
# The entry is found in each field's list by its keys, and the value is
# read at the path below it.
proc ::fd::sdf::across {timings list keys args} {
    variable fields
    return [lmap field $fields {dict get [find [dict get $timings $field $list] $keys] {*}$args}]
}

# One wire's delay in each field
proc ::fd::sdf::wire_values {timings pair edge} {
    variable fields
    return [lmap field $fields {dict get $timings $field interconnects $pair $edge}]
}

# Find an entry of a per-corner list by its keys
proc ::fd::sdf::find {list keys} {
    foreach entry $list {
        set match 1
        dict for {key value} $keys {
            if {[dict get $entry $key] ne $value} {
                set match 0
                break
            }
        }
        if {$match} {
            return $entry
        }
    }
    ::fd::fail "no entry with $keys"
}

# Header value triple from each field's library
proc ::fd::sdf::header_triple {libraries key format} {
    variable fields
    return [join [lmap field $fields {format $format [dict get $libraries $field $key]}] :]
}

# Whether an arc's condition names exactly one state of the cell's other inputs
proc ::fd::sdf::single_state {library cell arc} {
    set when [dict get $arc when]
    set inputs {}
    dict for {pin data} [dict get $library cells $cell pins] {
        if {[dict get $data direction] eq "input" && $pin ne [dict get $arc related]} {
            lappend inputs $pin
        }
    }
    set named {}
    foreach literal [split [string map {" " ""} $when] &] {
        if {![regexp {^!?([A-Za-z_][A-Za-z0-9_]*)$} $literal -> pin] || $pin ni $inputs || $pin in $named} {
            return 0
        }
        lappend named $pin
    }
    return [expr {[llength $named] == [llength $inputs]}]
}

# Write the SDF text of a set
#
# timings maps each field to its corner's timing. Options: icarus (1 to
# write COND as a plain IOPATH and leave out TIMINGCHECK), substitutes (a
# dict of fields filled from another corner, named in the header), date and
# version.
proc ::fd::sdf::compose {name design libraries timings args} {
    variable fields
    set options [dict merge {icarus 0 substitutes {} date "" version ""} $args]
    set netlist [dict get $design netlist]
    set date [dict get $options date]
    if {$date eq ""} {
        set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S" -gmt 1]
    }
    set corners [lmap field $fields {dict get $libraries $field corner}]
    set processes [lmap corner $corners {lindex [split $corner _] 0}]

    # Header
    set lines {}
    lappend lines "// Generated by forgedelay sdf -set $name[expr {[dict get $options icarus] ? " -for icarus" : ""}] from the Liberty of [join $corners {, }]; do not edit"
    dict for {field corner} [dict get $options substitutes] {
        lappend lines "// The $field field is filled from $corner, a substitute for the set's own corner"
    }
    lappend lines "(DELAYFILE" \
        "  (SDFVERSION \"3.0\")" \
        "  (DESIGN \"[dict get $netlist module]\")" \
        "  (DATE \"$date\")" \
        "  (VENDOR \"forgedelay\")" \
        "  (PROGRAM \"forgedelay sdf\")"
    if {[dict get $options version] ne ""} {
        lappend lines "  (VERSION \"[dict get $options version]\")"
    }
    lappend lines "  (DIVIDER /)" \
        "  (VOLTAGE [header_triple $libraries nom_voltage %.2f])" \
        "  (PROCESS \"[join $processes :]\")" \
        "  (TEMPERATURE [header_triple $libraries nom_temperature %g])" \
        "  (TIMESCALE 1ns)"

    # Interconnect of the top cell
    lappend lines "  (CELL" "    (CELLTYPE \"[dict get $netlist module]\")" "    (INSTANCE)" "    (DELAY" "      (ABSOLUTE"
    foreach pair [lsort [dict keys [dict get $timings min interconnects]]] {
        lassign $pair driver load
        lappend lines "        (INTERCONNECT $driver $load [triple [wire_values $timings $pair rise]] [triple [wire_values $timings $pair fall]])"
    }
    lappend lines "      )" "    )" "  )"

    # One cell for each instance
    set instances [lsort [dict keys [dict get $netlist instances]]]
    foreach instance $instances {
        set cell [dict get $netlist instances $instance cell]
        lappend lines "  (CELL" "    (CELLTYPE \"$cell\")" "    (INSTANCE $instance)" "    (DELAY" "      (ABSOLUTE"
        foreach entry [dict get $timings min iopaths] {
            if {[dict get $entry instance] ne $instance} {
                continue
            }
            set keys [dict create instance $instance from [dict get $entry from] to [dict get $entry to] \
                when [dict get $entry when]]
            set rise [across $timings iopaths $keys delay rise]
            set fall [across $timings iopaths $keys delay fall]
            set from [dict get $entry from]
            switch -- [dict get $entry type] {
                rising_edge { set from "(posedge $from)" }
                falling_edge { set from "(negedge $from)" }
            }
            set path "(IOPATH $from [dict get $entry to] [triple $rise] [triple $fall])"
            set condition [dict get $entry sdf_cond]
            if {$condition ne "" && [dict get $options icarus]} {
                set arc [dict create related [dict get $entry from] when [dict get $entry when]]
                if {![single_state [dict get $libraries min] $cell $arc]} {
                    ::fd::fail "instance $instance: the arc [dict get $entry from] to [dict get $entry to] when '[dict get $entry when]' has more than one enabling state, so it cannot be written as a plain IOPATH"
                }
                set condition ""
            }
            if {$condition ne ""} {
                set path "(COND $condition $path)"
            }
            lappend lines "        $path"
        }
        lappend lines "      )" "    )"

        # Setup and hold, with a negative limit written as 0
        set checks [lmap entry [dict get $timings min checks] {
            expr {[dict get $entry instance] eq $instance ? $entry : [continue]}
        }]
        if {[llength $checks] > 0 && ![dict get $options icarus]} {
            lappend lines "    (TIMINGCHECK"
            foreach entry $checks {
                set keys [dict filter $entry key kind data data_edge reference reference_edge instance]
                set limits [lmap value [across $timings checks $keys value] {expr {$value < 0 ? 0.0 : $value}}]
                set data "([edge_word [dict get $entry data_edge]] [dict get $entry data])"
                set reference "([edge_word [dict get $entry reference_edge]] [dict get $entry reference])"
                lappend lines "      ([dict get $entry kind] $data $reference [triple $limits])"
            }
            lappend lines "    )"
        }
        lappend lines "  )"
    }
    lappend lines ")"
    return "[join $lines \n]\n"
}

proc ::fd::sdf::edge_word {edge} {
    return [expr {$edge eq "rise" ? "posedge" : "negedge"}]
}

# Negative setup and hold limits of a set, each written as 0
proc ::fd::sdf::negative_limits {timings} {
    variable fields
    set rows {}
    foreach field $fields {
        set timing [dict get $timings $field]
        foreach entry [dict get $timing checks] {
            if {[dict get $entry value] < 0} {
                lappend rows [dict create field $field corner [dict get $timing corner] \
                    instance [dict get $entry instance] kind [dict get $entry kind] \
                    data "[edge_word [dict get $entry data_edge]] [dict get $entry data]" \
                    reference "[edge_word [dict get $entry reference_edge]] [dict get $entry reference]" \
                    value [dict get $entry value]]
            }
        }
    }
    return $rows
}

# Entries whose fields are not in the order min, typ, max
#
# The order is reported and never enforced, because a hold can grow more
# negative toward the slow corner.
proc ::fd::sdf::out_of_order {timings} {
    variable edges
    set rows {}
    foreach entry [dict get $timings min iopaths] {
        set keys [dict create instance [dict get $entry instance] from [dict get $entry from] \
            to [dict get $entry to] when [dict get $entry when]]
        foreach edge $edges {
            set values [across $timings iopaths $keys delay $edge]
            lassign $values low typical high
            if {!($low <= $typical && $typical <= $high)} {
                lappend rows [list "IOPATH [dict get $entry instance] [dict get $entry from] [dict get $entry to] $edge" $values]
            }
        }
    }
    foreach pair [lsort [dict keys [dict get $timings min interconnects]]] {
        foreach edge $edges {
            set values [wire_values $timings $pair $edge]
            lassign $values low typical high
            if {!($low <= $typical && $typical <= $high)} {
                lappend rows [list "INTERCONNECT [join $pair { }] $edge" $values]
            }
        }
    }
    return $rows
}

# Lines of a Markdown table, or "None." when it has no row
proc ::fd::sdf::markdown_table {columns rows} {
    if {[llength $rows] == 0} {
        return [list None.]
    }
    set lines [list "| [join $columns { | }] |" "|[string repeat ---| [llength $columns]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# Record of a set's loads, slews, negative limits and field order
proc ::fd::sdf::record {name timings} {
    variable fields
    set lines [list "# SDF of set $name: [join [lmap field $fields {format {%s %s} $field [dict get $timings $field corner]}] {, }]" ""]
    lappend lines "## Loads (pF) and slews (ns) of each arc, rise then fall" ""
    lappend lines "| Instance | Arc | Field | Input slew | Load | Output slew | Delay |" "|---|---|---|---|---|---|---|"
    foreach field $fields {
        foreach entry [dict get $timings $field iopaths] {
            set arc "[dict get $entry from] to [dict get $entry to]"
            if {[dict get $entry when] ne ""} {
                append arc " when [dict get $entry when]"
            }
            set cells {}
            foreach kind {input_slew load slew delay} {
                lappend cells "[format_value [dict get $entry $kind rise]], [format_value [dict get $entry $kind fall]]"
            }
            lappend lines "| [dict get $entry instance] | $arc | $field | [join $cells { | }] |"
        }
    }
    lappend lines "" "## Negative limits written as 0" ""
    set rows [lmap row [negative_limits $timings] {
        list [dict get $row instance] [dict get $row kind] [dict get $row data] [dict get $row reference] \
            [dict get $row field] [dict get $row corner] [format_value [dict get $row value]]
    }]
    lappend lines {*}[markdown_table {Instance Check Data Reference Field Corner {Liberty value (ns)}} $rows]
    lappend lines "" "## Fields not in the order min, typ, max" ""
    set rows [lmap row [out_of_order $timings] {
        list [lindex $row 0] [join [lmap value [lindex $row 1] {format_value $value}] { : }]
    }]
    lappend lines {*}[markdown_table {Entry {min : typ : max (ns)}} $rows]
    return "[join $lines \n]\n"
}

# Read the design that the SDF describes
proc ::fd::sdf::read_design {mapped spef wires_path} {
    set netlist [::fd::design::read_netlist $mapped]
    set wires [::fd::design::read_wires $wires_path]
    set spef_nets [::fd::design::read_spef $spef]
    return [dict create netlist $netlist spef_nets $spef_nets \
        input_slew [dict get $wires input_slew] output_load [dict get $wires output_load]]
}

# Write a set's SDF and its record, or its Icarus copy
#
# paths maps each field to a Liberty file. The option for is "" for the SDF
# and its record, or icarus for the copy. Returns the written paths and the
# negative limits.
proc ::fd::sdf::write {name design paths folder args} {
    variable fields
    set options [dict merge {substitutes {} date "" version "" for ""} $args]
    if {[dict get $options for] ni {"" icarus}} {
        ::fd::fail "set $name: no SDF copy for '[dict get $options for]', only for icarus"
    }
    set wanted [set_corners $name]
    set libraries {}
    foreach field $fields {
        set path [dict get $paths $field]
        set corner [dict get $wanted $field]
        if {[dict exists $options substitutes $field]} {
            set corner [dict get $options substitutes $field]
        }
        if {![file isfile $path]} {
            ::fd::fail "set $name: the $field field's corner $corner is not written ([::fd::relative $path] not found)"
        }
        set library [::fd::libtiming::read $path]
        if {[dict get $library corner] ne $corner} {
            ::fd::fail "set $name: [::fd::relative $path] is corner [dict get $library corner], but the $field field needs $corner"
        }
        dict set libraries $field $library
    }
    check_libraries $name $libraries

    set timings {}
    foreach field $fields {
        dict set timings $field [field_timing $design [dict get $libraries $field] $field]
    }
    set module [dict get $design netlist module]
    set common [list substitutes [dict get $options substitutes] date [dict get $options date] version [dict get $options version]]
    set sdf [file join $folder ${module}_$name.sdf]
    set icarus [file join $folder ${module}_${name}_icarus.sdf]
    set record [file join $folder ${module}_$name.txt]
    if {[dict get $options for] eq "icarus"} {
        ::fd::write_file $icarus [compose $name $design $libraries $timings icarus 1 {*}$common]
    } else {
        ::fd::write_file $sdf [compose $name $design $libraries $timings {*}$common]
        ::fd::write_file $record [record $name $timings]
        ::fd::write_file [file join $folder ${module}_$name.liberty] "[dict map {field path} $paths {file normalize $path}]\n"
    }
    return [dict create sdf $sdf icarus $icarus record $record negatives [negative_limits $timings] \
        disorder [out_of_order $timings] timings $timings libraries $libraries]
}
