# SDF proofs in OpenSTA

package require forgedelay::util
package require forgedelay::sta
package require forgedelay::sdf_read
package require forgedelay::libtiming
package provide forgedelay::sdf_check 1.0

namespace eval ::fd::sdf_check {
    # Annotated and field values against OpenSTA's calculation
    variable value_pct 1.0
    variable value_ps 1.0

    # Path arrivals against the sums of SDF entries (DR-14)
    variable sum_ps 0.005

    # Fields against their own corner's calculation, and wires against
    # OpenSTA's Elmore delays
    variable field_ps 0.005
    variable wire_pct 1.0

    variable fields {min typ max}

    # Arc types that OpenSTA's report_dcalc gives a delay arc
    variable delay_types {combinational rising_edge falling_edge {Latch D to Q} {Latch En to Q}}

    # Analysis side of each field in a one-corner session
    variable field_side {min min typ max max max}
}

# Allowance of a comparison in ns: a share of the reference or a floor in ps
proc ::fd::sdf_check::allowance {reference pct ps} {
    return [expr {max(abs($reference) * $pct / 100.0, $ps / 1000.0)}]
}

# Compare one value, returning a row
proc ::fd::sdf_check::compare {what value reference pct ps} {
    set limit [allowance $reference $pct $ps]
    set error [expr {$value - $reference}]
    return [dict create what $what value $value reference $reference error $error limit $limit \
        pass [expr {abs($error) <= $limit}]]
}

# Sections of a session's log, split at its "== NAME" lines
#
# A log that does not reach the script's last section was cut short.
proc ::fd::sdf_check::sections {text} {
    set sections {}
    set name ""
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^== (.+)$} $line -> next]} {
            if {$name ne ""} {
                dict set sections $name [join $lines \n]
            }
            set name $next
            set lines {}
            continue
        }
        lappend lines $line
    }
    if {$name ne "end"} {
        ::fd::fail "the OpenSTA log stops before its last section"
    }
    return $sections
}

proc ::fd::sdf_check::section {sections name} {
    if {![dict exists $sections $name]} {
        ::fd::fail "the OpenSTA log has no section '$name'"
    }
    return [dict get $sections $name]
}

# Wire delays of report_edges, min and max for each output edge
proc ::fd::sdf_check::edges {text from to} {
    set result {}
    set header 0
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {[regexp {^(\S+) -> (\S+) wire$} $line -> first second]} {
            if {$first ne $from || $second ne $to} {
                ::fd::fail "report_edges: expected the wire $from -> $to, found $first -> $second"
            }
            set header 1
            continue
        }
        if {[regexp {^([\^v]) -> ([\^v]) (\S+):(\S+)$} $line -> in out low high]} {
            if {!$header || $in ne $out || ![::fd::is_number $low] || ![::fd::is_number $high]} {
                ::fd::fail "report_edges: cannot read '$line' for the wire $from -> $to"
            }
            dict set result [expr {$out eq "^" ? "rise" : "fall"}] [dict create min $low max $high]
            continue
        }
        ::fd::fail "report_edges: cannot read '$line' for the wire $from -> $to"
    }
    foreach edge {rise fall} {
        if {![dict exists $result $edge]} {
            ::fd::fail "report_edges: the wire $from -> $to has no $edge edge"
        }
    }
    return $result
}

# Arcs of the parsed SDF: cell arcs, check arcs and wires, as pin pairs
proc ::fd::sdf_check::arcs {parsed} {
    set cell_arcs {}
    set wires {}
    set latch_data {}
    foreach cell [dict get $parsed cells] {
        set instance [dict get $cell instance]
        foreach path [dict get $cell iopaths] {
            set pair [list $instance/[dict get $path from] $instance/[dict get $path to]]
            if {$pair ni $cell_arcs} {
                lappend cell_arcs $pair
            }
        }
        foreach check [dict get $cell checks] {
            set pair [list $instance/[dict get $check reference] $instance/[dict get $check data]]
            if {$pair ni $cell_arcs} {
                lappend cell_arcs $pair
            }
            set data_pin $instance/[dict get $check data]
            if {$data_pin ni $latch_data} {
                lappend latch_data $data_pin
            }
        }
        foreach wire [dict get $cell interconnects] {
            lappend wires [list [dict get $wire from] [dict get $wire to]]
        }
    }
    return [dict create cells $cell_arcs wires $wires latch_data $latch_data]
}

# Preamble that sets a session's variables
proc ::fd::sdf_check::preamble {variables} {
    set lines {}
    dict for {name value} $variables {
        lappend lines [list set $name $value]
    }
    return "[join $lines \n]\n"
}

# Files and values that every session of a set reads
proc ::fd::sdf_check::inputs {name design_folder sdf_folder wires} {
    set root [::fd::root]
    set inputs [dict create \
        design iso_wall \
        netlist [file join $design_folder iso_wall_mapped.v] \
        spef [file join $design_folder iso_wall.spef] \
        sdf [file join $sdf_folder iso_wall_$name.sdf] \
        icarus [file join $sdf_folder iso_wall_${name}_icarus.sdf] \
        liberty_record [file join $sdf_folder iso_wall_$name.liberty] \
        constraints [file join $root sta iso_wall_constraints.tcl] \
        input_slew [dict get $wires input_slew] \
        output_load [dict get $wires output_load]]
    foreach key {netlist spef sdf icarus liberty_record constraints} {
        if {![file isfile [dict get $inputs $key]]} {
            ::fd::fail "set $name: [::fd::relative [dict get $inputs $key]] not found"
        }
    }
    return $inputs
}

# Delay or check of one dcalc edge, with its annotated value
proc ::fd::sdf_check::dcalc_edges {text from to} {
    set found {}
    foreach set [::fd::sta::dcalc $text] {
        foreach edge [dict get $set edges] {
            lappend found [dict merge $edge [dict create type [dict get $set type] sense [dict get $set sense] \
                cell [dict get $set cell]]]
        }
    }
    if {[llength $found] == 0} {
        ::fd::fail "report_dcalc printed no arc from $from to $to"
    }
    return $found
}

# Edge of a dcalc list by its input and output edges, and its timing type
proc ::fd::sdf_check::pick {edges from_edge to_edge {types ""} {what ""}} {
    set matches {}
    foreach edge $edges {
        if {$from_edge ne "" && [dict get $edge from_edge] ne $from_edge} {
            continue
        }
        if {[dict get $edge to_edge] ne $to_edge} {
            continue
        }
        if {$types ne "" && [dict get $edge type] ni $types} {
            continue
        }
        lappend matches $edge
    }
    if {[llength $matches] != 1} {
        ::fd::fail "report_dcalc gives [llength $matches] arcs for $what, expected one"
    }
    return [lindex $matches 0]
}

proc ::fd::sdf_check::sta_edge {edge} {
    return [expr {$edge eq "rise" ? "r" : "f"}]
}

# Edge that an IOPATH's input takes for an output edge, "" where any will do
proc ::fd::sdf_check::iopath_from_edge {path} {
    switch -- [dict get $path from_edge] {
        posedge { return r }
        negedge { return f }
        default { return "" }
    }
}

# SDF value of one step of a path, in ns after the file's TIMESCALE
#
# A step inside an instance is its IOPATH, and a step between instances
# its INTERCONNECT. The field is min on min paths and max on max paths.
proc ::fd::sdf_check::step_value {parsed from to from_edge edge side} {
    set field [expr {$side eq "min" ? 0 : 2}]
    set edge_name [expr {$edge eq "r" ? "rise" : "fall"}]
    set from_instance [file dirname $from]
    set to_instance [file dirname $to]
    foreach cell [dict get $parsed cells] {
        set instance [dict get $cell instance]
        if {$from_instance eq $to_instance && $instance eq $from_instance && $from_instance ne "."} {
            set matches {}
            foreach path [dict get $cell iopaths] {
                if {[dict get $path from] ne [file tail $from] || [dict get $path to] ne [file tail $to]} {
                    continue
                }
                set needed [iopath_from_edge $path]
                if {$needed ne "" && $needed ne $from_edge} {
                    continue
                }
                lappend matches $path
            }
            if {[llength $matches] != 1} {
                ::fd::fail "the SDF holds [llength $matches] IOPATH entries for $from to $to ($from_edge to $edge)"
            }
            return [lindex [dict get [lindex $matches 0] $edge_name] $field]
        }
        foreach wire [dict get $cell interconnects] {
            if {[dict get $wire from] eq $from && [dict get $wire to] eq $to} {
                return [lindex [dict get $wire $edge_name] $field]
            }
        }
    }
    ::fd::fail "the SDF holds no entry for the step $from to $to"
}

# One path's arrival against the sum of its SDF entries
#
# Steps are taken between neighbouring pins. A line between two pins that
# is not a pin (time given to a latch's startpoint) is no SDF entry, so its
# increment is taken out of the arrival.
proc ::fd::sdf_check::path_sum {parsed path} {
    variable sum_ps
    set side [dict get $path path_type]
    set previous ""
    set first ""
    set given 0.0
    set sum 0.0
    set steps 0
    foreach point [dict get $path points] {
        if {[dict get $point kind] ne "pin"} {
            if {$first ne ""} {
                set given [expr {$given + [dict get $point incr]}]
                set previous ""
            }
            continue
        }
        if {$first eq ""} {
            set first $point
        }
        if {$previous ne ""} {
            set sum [expr {$sum + [step_value $parsed [dict get $previous pin] [dict get $point pin] \
                [dict get $previous edge] [dict get $point edge] $side]}]
            incr steps
        }
        set previous $point
    }
    if {$steps == 0} {
        ::fd::fail "the $side path from [dict get $path startpoint] to [dict get $path endpoint] has no step between pins"
    }
    set arrival [expr {[dict get $path data_arrival] - [dict get $first arrival] - $given}]
    set row [compare "$side path [dict get $path startpoint] to [dict get $path endpoint] ([dict get $point edge]), $steps steps" \
        $arrival $sum 0.0 $sum_ps]
    return $row
}

# Prove a set's SDF in one OpenSTA session under bc_wc
#
# libraries maps min and max to the set's ff and ss Liberty paths.
proc ::fd::sdf_check::proof {name inputs parsed libraries folder} {
    variable delay_types
    variable value_pct
    variable value_ps
    set arcs [arcs $parsed]
    set variables [dict merge [dict filter $inputs key design netlist spef sdf constraints input_slew output_load] \
        [dict create min_liberty [dict get $libraries min] max_liberty [dict get $libraries max] \
            arcs [dict get $arcs cells] latch_data [dict get $arcs latch_data]]]
    set script "[preamble $variables]source [list [file join [::fd::root] sta proof.tcl]]\n"
    ::fd::say "$name: OpenSTA proof under bc_wc with [::fd::relative [dict get $libraries min]] -min and [::fd::relative [dict get $libraries max]] -max"
    set log [::fd::sta::run $script [file join $folder proof_$name.log]]
    set sections [sections $log]
    set rows {}

    # Every arc annotated
    foreach kind {delay check} {
        ::fd::sta::require_annotated [section $sections "annotated $kind"]
    }

    # Annotated IOPATH values against OpenSTA's own calculation
    set libraries_read {}
    foreach side {min max} {
        dict set libraries_read $side [::fd::libtiming::read [dict get $libraries $side]]
    }
    set slews {}
    foreach cell [dict get $parsed cells] {
        set instance [dict get $cell instance]
        foreach path [dict get $cell iopaths] {
            set from $instance/[dict get $path from]
            set to $instance/[dict get $path to]
            foreach side {min max} {
                set edges [dcalc_edges [section $sections "dcalc $side $from $to"] $from $to]
                foreach edge {rise fall} {
                    set what "IOPATH $from to $to $edge, $side"
                    set found [pick $edges [iopath_from_edge $path] [sta_edge $edge] $delay_types $what]
                    if {![dict get $found annotated]} {
                        ::fd::fail "$what is not annotated from the SDF"
                    }
                    lappend rows [dict merge [compare $what [dict get $found annotated_value] [dict get $found delay] \
                        $value_pct $value_ps] {check iopath}]
                }
            }
        }

        # Slews at each check arc for the Liberty lookups
        foreach check [dict get $cell checks] {
            set from $instance/[dict get $check reference]
            set to $instance/[dict get $check data]
            foreach side {min max} {
                dict set slews $side $to [dcalc_edges [section $sections "dcalc $side $from $to"] $from $to]
            }
        }
    }

    # Path arrivals against the sums of SDF entries
    set path_count 0
    foreach side {max min} {
        set paths [::fd::sta::paths [section $sections "paths $side"]]
        if {[llength $paths] == 0} {
            ::fd::fail "report_checks printed no $side path"
        }
        foreach path $paths {
            lappend rows [dict merge [path_sum $parsed $path] {check sum}]
            incr path_count
        }
    }

    # Setup on max paths and hold on min paths at the latch
    foreach cell [dict get $parsed cells] {
        set instance [dict get $cell instance]
        foreach check [dict get $cell checks] {
            set kind [dict get $check kind]
            set side [expr {$kind eq "SETUP" ? "max" : "min"}]
            set pin $instance/[dict get $check data]
            set reference $instance/[dict get $check reference]
            set edge [expr {[dict get $check data_edge] eq "posedge" ? "rise" : "fall"}]
            lappend rows [dict merge [latch_check $sections $slews $libraries_read $instance $check $side $pin $reference $edge] \
                {check timing}]
        }
    }
    return [dict create rows $rows paths $path_count]
}

# OpenSTA's setup or hold at the latch against the Liberty table at its slews
#
# OpenSTA prints a latch's setup in its time borrowing lines, negated, and
# its hold on the required side.
proc ::fd::sdf_check::latch_check {sections slews libraries instance check side pin reference edge} {
    variable value_pct
    variable value_ps
    set kind [dict get $check kind]
    set what "$kind of $pin $edge against [dict get $check reference_edge] $reference, $side path"
    set paths [::fd::sta::paths [section $sections "check $side $edge $pin"]]
    set values {}
    foreach path $paths {
        set last [lindex [lmap point [dict get $path points] {
            expr {[dict get $point kind] eq "pin" ? $point : [continue]}
        }] end]
        if {$last eq "" || [dict get $last pin] ne $pin || [dict get $last edge] ne [sta_edge $edge]} {
            continue
        }
        if {![dict exists $path check_line]} {
            continue
        }
        set label [dict get $path check_line label]
        set value [dict get $path check_line value]
        set wanted [expr {$kind eq "SETUP" ? "library setup time" : "library hold time"}]
        if {$label ne $wanted} {
            continue
        }
        if {$kind eq "SETUP"} {
            set value [expr {-$value}]
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        ::fd::fail "$what: report_checks printed no [string tolower $kind] time"
    }
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    if {$spread > 1e-6} {
        ::fd::fail "$what: report_checks printed [llength $values] different [string tolower $kind] times, [join $values {, }]"
    }

    # Liberty table at the slews OpenSTA gives the check arc
    set type [expr {$kind eq "SETUP" ? "setup" : "hold"}]
    set types [list $type ${type}_rising ${type}_falling]
    set found [pick [dict get $slews $side $pin] "" [sta_edge $edge] $types $what]
    set variables [dict get $found variables]
    set library [dict get $libraries $side]
    set cell [dict get $found cell]
    set table [constraint_table $library $cell [file tail $pin] [file tail $reference] $types $edge]
    set expected [::fd::libtiming::lookup_by $table [list \
        related_pin_transition [dict get $variables related_pin_transition] \
        constrained_pin_transition [dict get $variables constrained_pin_transition]]]
    set expected [expr {max(0.0, $expected)}]
    return [compare $what [lindex $values 0] $expected $value_pct $value_ps]
}

# Constraint table of a cell's check arc for the data edge
proc ::fd::sdf_check::constraint_table {library cell pin reference types edge} {
    if {![dict exists $library cells $cell]} {
        ::fd::fail "[dict get $library corner]: no cell $cell"
    }
    set tables {}
    foreach arc [dict get $library cells $cell arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related] eq $reference && [dict get $arc type] in $types} {
            if {[dict exists $arc tables ${edge}_constraint]} {
                lappend tables [dict get $arc tables ${edge}_constraint]
            }
        }
    }
    if {[llength $tables] != 1} {
        ::fd::fail "[dict get $library corner]: $cell has [llength $tables] ${edge}_constraint tables of $pin against $reference"
    }
    return [lindex $tables 0]
}

# Check each field of a set's SDF against its own corner in OpenSTA
#
# One session a corner under single analysis reads that corner's Liberty
# alone. Min fields are compared with its min side, because OpenSTA keeps
# the least slew on min paths, and typ and max fields with its max side.
proc ::fd::sdf_check::fields {name inputs parsed libraries folder} {
    variable delay_types
    variable fields
    variable field_side
    variable field_ps
    variable wire_pct
    set arcs [arcs $parsed]
    set rows {}
    foreach field $fields {
        set position [lsearch $fields $field]
        set side [dict get $field_side $field]
        set path [dict get $libraries $field]
        set variables [dict merge [dict filter $inputs key design netlist spef constraints input_slew output_load] \
            [dict create liberty $path arcs [dict get $arcs cells] wires [dict get $arcs wires]]]
        set script "[preamble $variables]source [list [file join [::fd::root] sta field.tcl]]\n"
        ::fd::say "$name: OpenSTA field check of the $field field with [::fd::relative $path]"
        set log [::fd::sta::run $script [file join $folder field_${name}_$field.log]]
        set sections [sections $log]

        foreach cell [dict get $parsed cells] {
            set instance [dict get $cell instance]

            # IOPATH fields against the corner's calculation
            foreach entry [dict get $cell iopaths] {
                set from $instance/[dict get $entry from]
                set to $instance/[dict get $entry to]
                set edges [dcalc_edges [section $sections "dcalc $side $from $to"] $from $to]
                foreach edge {rise fall} {
                    set what "IOPATH $from to $to $edge, $field field"
                    set found [pick $edges [iopath_from_edge $entry] [sta_edge $edge] $delay_types $what]
                    lappend rows [dict merge [compare $what [lindex [dict get $entry $edge] $position] \
                        [dict get $found delay] 0.0 $field_ps] [dict create check field field $field]]
                }
            }

            # Setup and hold fields, a negative limit taken as 0
            foreach check [dict get $cell checks] {
                set from $instance/[dict get $check reference]
                set to $instance/[dict get $check data]
                set kind [dict get $check kind]
                set edge [expr {[dict get $check data_edge] eq "posedge" ? "rise" : "fall"}]
                set type [string tolower $kind]
                set what "$kind of $to $edge against $from, $field field"
                set check_side [expr {$kind eq "SETUP" ? "max" : "min"}]
                set edges [dcalc_edges [section $sections "dcalc $check_side $from $to"] $from $to]
                set found [pick $edges "" [sta_edge $edge] [list $type ${type}_rising ${type}_falling] $what]
                set reference [expr {max(0.0, [dict get $found check])}]
                lappend rows [dict merge [compare $what [lindex [dict get $check value] $position] $reference 0.0 $field_ps] \
                    [dict create check field field $field]]
            }

            # Wires against OpenSTA's Elmore delays
            foreach wire [dict get $cell interconnects] {
                set from [dict get $wire from]
                set to [dict get $wire to]
                set delays [edges [section $sections "wire $from $to"] $from $to]

                # OpenSTA gives a wire driven by an input port ln 2 times its
                # Elmore delay, a step into one pole, and the Elmore delay
                # where a cell drives it
                set scale [expr {[string first / $from] < 0 ? 1.0 / log(2.0) : 1.0}]
                foreach edge {rise fall} {
                    set what "INTERCONNECT $from to $to $edge, $field field"
                    lappend rows [dict merge [compare $what [lindex [dict get $wire $edge] $position] \
                        [expr {[dict get $delays $edge $side] * $scale}] $wire_pct $field_ps] [dict create check field field $field]]
                }
            }
        }
    }
    return $rows
}

# Read the set's Icarus copy in OpenSTA, every delay arc annotated
proc ::fd::sdf_check::read_copy {name inputs libraries folder} {
    set variables [dict merge [dict filter $inputs key design netlist spef constraints input_slew output_load] \
        [dict create sdf [dict get $inputs icarus] min_liberty [dict get $libraries min] max_liberty [dict get $libraries max]]]
    set script "[preamble $variables]source [list [file join [::fd::root] sta read_copy.tcl]]\n"
    ::fd::say "$name: OpenSTA reading of the Icarus copy [::fd::relative [dict get $inputs icarus]]"
    set log [::fd::sta::run $script [file join $folder copy_$name.log]]
    ::fd::sta::require_annotated [section [sections $log] "annotated delay"]
    return 1
}

# Run every check of a set and write its report
#
# Returns the rows and the verdict. A check that cannot run fails the set.
proc ::fd::sdf_check::check {name inputs libraries folder} {
    set rows {}
    set failures {}
    set paths 0
    try {
        set parsed [::fd::sdf_read::parse [dict get $inputs sdf]]
    } trap {FORGEDELAY} {message} {
        return [dict create set $name rows {} failures [list "SDF: $message"] verdict fail paths 0]
    }
    try {
        set result [proof $name $inputs $parsed [dict create min [dict get $libraries min] max [dict get $libraries max]] $folder]
        lappend rows {*}[dict get $result rows]
        set paths [dict get $result paths]
    } trap {FORGEDELAY} {message} {
        lappend failures "proof: $message"
    }
    try {
        lappend rows {*}[fields $name $inputs $parsed $libraries $folder]
    } trap {FORGEDELAY} {message} {
        lappend failures "fields: $message"
    }
    try {
        read_copy $name $inputs [dict create min [dict get $libraries min] max [dict get $libraries max]] $folder
    } trap {FORGEDELAY} {message} {
        lappend failures "Icarus copy: $message"
    }
    foreach row $rows {
        if {![dict get $row pass]} {
            lappend failures "[dict get $row what]: [format_row $row]"
        }
    }
    set verdict [expr {[llength $failures] == 0 && [llength $rows] > 0 ? "pass" : "fail"}]
    if {[llength $rows] == 0 && [llength $failures] == 0} {
        lappend failures "no value was compared"
    }
    return [dict create set $name rows $rows failures $failures verdict $verdict paths $paths]
}

proc ::fd::sdf_check::format_row {row} {
    return [format "%.6f ns against %.6f ns, error %+.4f ps, allowance %.4f ps" [dict get $row value] \
        [dict get $row reference] [expr {[dict get $row error] * 1000}] [expr {[dict get $row limit] * 1000}]]
}

# Worst row of each kind of check, by its share of the allowance
proc ::fd::sdf_check::worst {rows} {
    set worst {}
    set counts {}
    foreach row $rows {
        set kind [dict get $row check]
        if {[dict exists $row field]} {
            append kind " [dict get $row field]"
        }
        set share [expr {[dict get $row limit] > 0 ? abs([dict get $row error]) / [dict get $row limit] : 0}]
        dict incr counts $kind
        if {![dict exists $worst $kind] || $share > [dict get $worst $kind share]} {
            dict set worst $kind [dict merge $row [dict create share $share]]
        }
    }
    dict for {kind count} $counts {
        dict set worst $kind count $count
    }
    return $worst
}

# Text of build/checks/sdf_SET.txt, ending with its result line
proc ::fd::sdf_check::report {result inputs libraries} {
    set lines [list "Generated by forgedelay sta for the [dict get $result set] set at [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC. Do not edit."]
    lappend lines "SDF: [::fd::relative [dict get $inputs sdf]]"
    dict for {field path} $libraries {
        lappend lines "$field field: [::fd::relative $path]"
    }
    lappend lines "paths compared: [dict get $result paths]" ""
    lappend lines "| Check | Compared | Worst entry | Error (ps) | Allowance (ps) |" "|---|---|---|---|---|"
    dict for {kind row} [worst [dict get $result rows]] {
        lappend lines [format "| %s | %d | %s | %+.4f | %.4f |" $kind [dict get $row count] [dict get $row what] \
            [expr {[dict get $row error] * 1000}] [expr {[dict get $row limit] * 1000}]]
    }
    lappend lines ""
    foreach failure [dict get $result failures] {
        lappend lines "failed: $failure"
    }
    lappend lines "result: [dict get $result verdict]"
    return "[join $lines \n]\n"
}

