# OpenSTA runs and report readers

package require forgedelay::util
package provide forgedelay::sta 1.0

namespace eval ::fd::sta {
    variable program sta
    variable flags {-no_init -no_splash -exit}

    # Lines of a log quoted in a failure
    variable quoted 3

    # Description lines of report_checks that carry no pin
    variable kinds {
        {clock network delay (propagated)} clock_network
        {clock network delay (ideal)} clock_network
        {clock network delay} clock_network
        {clock source latency} clock_source_latency
        {clock reconvergence pessimism} clock_reconvergence
        {clock uncertainty} clock_uncertainty
        {input external delay} input_delay
        {output external delay} output_delay
        {time borrowed from endpoint} time_borrowed
        {time given to startpoint} time_given
        {library setup time} check
        {library hold time} check
    }
}

# Run an OpenSTA script and return its log
proc ::fd::sta::run {script log} {
    variable program
    variable flags
    variable quoted
    set executable [auto_execok $program]
    if {$executable eq ""} {
        ::fd::fail "OpenSTA ($program) is not on the PATH"
    }
    set script_path [file rootname $log].tcl
    if {[file normalize $script_path] eq [file normalize $log]} {
        ::fd::fail "OpenSTA log $log would overwrite its own script"
    }
    ::fd::write_file $script_path $script

    # Redirect both streams, so that a line on stderr is no exec error
    set status 0
    if {[catch {exec {*}$executable {*}$flags $script_path >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            ::fd::fail "OpenSTA did not run for $script_path: $message"
        }
    }
    set text [::fd::slurp $log]

    # Collect warnings and errors
    set flagged {}
    foreach line [split $text \n] {
        if {[regexp {^(Warning|Error)} $line]} {
            lappend flagged $line
        }
    }
    set quote [join [lrange $flagged 0 $quoted-1] "\n  "]
    if {$status != 0} {
        ::fd::fail "OpenSTA exited with status $status on $script_path (log $log)[expr {$quote eq "" ? "" : ":\n  $quote"}]"
    }
    if {[llength $flagged] > 0} {
        ::fd::fail "OpenSTA printed [llength $flagged] warning or error lines on $script_path (log $log):\n  $quote"
    }
    return $text
}

# Fail on a report line that cannot be placed
proc ::fd::sta::garbled {what number line} {
    ::fd::fail "$what: line $number cannot be read: '$line'"
}

# Column names and the position of each one's last character
proc ::fd::sta::columns {header} {
    set columns {}
    foreach match [regexp -all -indices -inline {[A-Za-z]+} $header] {
        lassign $match first last
        set name [string range $header $first $last]
        if {$name eq "Description"} {
            return [list $columns $first]
        }
        lappend columns $name $last
    }
    return {}
}

# Split a point line into its column values and its description
proc ::fd::sta::cells {columns line} {
    set values {}
    set start 0
    foreach {name last} $columns {
        set field [string trim [string range $line $start $last]]
        if {$field ne "" && ![::fd::is_number $field]} {
            return {}
        }
        dict set values $name $field
        set start [expr {$last + 1}]
    }
    return [list $values [string trim [string range $line $start end]]]
}

# One point of a path from its columns and description
proc ::fd::sta::point {values description} {
    variable kinds
    set point [dict create incr [dict get $values Delay] arrival [dict get $values Time]]
    foreach {name key} {Slew slew Cap cap Fanout fanout} {
        if {[dict exists $values $name] && [dict get $values $name] ne ""} {
            dict set point $key [dict get $values $name]
        }
    }

    # Pin, port or edge
    if {[regexp {^([\^v]) (\S+) \(([^()]+)\)$} $description -> edge pin cell]} {
        dict set point kind pin
        dict set point pin $pin
        dict set point edge [expr {$edge eq "^" ? "r" : "f"}]
        dict set point cell $cell
        return $point
    }
    if {[regexp {^clock (\S+) \((rise|fall) edge\)$} $description -> clock edge]} {
        dict set point kind clock_edge
        dict set point clock $clock
        dict set point edge [string index $edge 0]
        return $point
    }
    set edge ""
    regexp {^([\^v]) (.*)$} $description -> edge description
    if {![dict exists $kinds $description]} {
        return {}
    }
    dict set point kind [dict get $kinds $description]
    dict set point label $description
    if {$edge ne ""} {
        dict set point edge [expr {$edge eq "^" ? "r" : "f"}]
    }
    return $point
}

# Paths of report_checks -format full_clock_expanded
proc ::fd::sta::paths {text} {
    set what "report_checks"
    set paths {}
    set state outside
    set number 0
    set columns {}
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set trimmed [string trim $line]

        # Path header
        if {[regexp {^Startpoint: (\S+)} $line -> startpoint]} {
            if {$state ni {outside borrowing}} {
                garbled $what $number $line
            }
            if {[info exists path]} {
                lappend paths [finish $what $path $number]
            }
            set path [dict create startpoint $startpoint endpoint "" path_type "" points {} required_points {}]
            set state header
            continue
        }
        if {$state eq "outside"} {
            if {$trimmed ne ""} {
                garbled $what $number $line
            }
            continue
        }
        switch -- $state {
            header {
                if {[regexp {^Endpoint: (\S+)} $line -> endpoint]} {
                    dict set path endpoint $endpoint
                } elseif {[regexp {^Path Group: (\S+)$} $line -> group]} {
                    dict set path group $group
                } elseif {[regexp {^Path Type: (min|max)$} $line -> type]} {
                    dict set path path_type $type
                } elseif {[regexp {Description$} $line]} {
                    lassign [columns $line] columns
                    if {![dict exists $columns Delay] || ![dict exists $columns Time]} {
                        garbled $what $number $line
                    }
                    set state rule
                } elseif {$trimmed ne ""} {
                    garbled $what $number $line
                }
            }
            rule {
                if {![regexp {^-+$} $trimmed]} {
                    garbled $what $number $line
                }
                set state data
            }
            data - required {
                set side [expr {$state eq "data" ? "points" : "required_points"}]
                if {$trimmed eq ""} {
                    continue
                }
                set split [cells $columns $line]
                if {$split eq ""} {
                    garbled $what $number $line
                }
                lassign $split values description
                set numbers [lmap {name value} $values {if {$value eq ""} continue; set value}]
                if {$state eq "data" && $description eq "data arrival time" && [llength $numbers] == 1} {
                    dict set path data_arrival [dict get $values Time]
                    set state required
                    continue
                }
                if {$state eq "required" && $description eq "data required time" && [llength $numbers] == 1} {
                    dict set path required [dict get $values Time]
                    set state summary
                    continue
                }
                if {[regexp {^(\S+) \(net\)$} $description -> net] && [llength $numbers] == 0} {
                    if {[llength [dict get $path $side]] == 0} {
                        garbled $what $number $line
                    }
                    set points [dict get $path $side]
                    lset points end [dict replace [lindex $points end] net $net]
                    dict set path $side $points
                    continue
                }
                if {$description eq "(Path is unconstrained)" && [llength $numbers] == 0} {
                    dict set path unconstrained 1
                    set state borrowing
                    continue
                }
                if {[dict get $values Delay] eq "" || [dict get $values Time] eq ""} {
                    garbled $what $number $line
                }
                set point [point $values $description]
                if {$point eq ""} {
                    garbled $what $number $line
                }
                if {[dict get $point kind] eq "check"} {
                    if {$state ne "required" || [dict exists $path check_line]} {
                        garbled $what $number $line
                    }
                    dict set path check_line [dict create label $description value [dict get $point incr] place required]
                }
                dict lappend path $side $point
            }
            summary {
                if {$trimmed eq "" || [regexp {^-+$} $trimmed]} {
                    continue
                }
                if {[regexp {^(-?[0-9.]+)\s+data (required|arrival) time$} $trimmed -> value which]} {
                    set key [expr {$which eq "required" ? "required" : "data_arrival"}]
                    if {abs(abs($value) - abs([dict get $path $key])) > 1e-12} {
                        ::fd::fail "$what: line $number repeats the $which time as $value, not [dict get $path $key]"
                    }
                    continue
                }
                if {[regexp {^(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)$} $trimmed -> value verdict]} {
                    dict set path slack $value
                    dict set path verdict $verdict
                    set state borrowing
                    continue
                }
                garbled $what $number $line
            }
            borrowing {
                if {$trimmed eq "" || [regexp {^-+$} $trimmed]} {
                    continue
                }
                if {$trimmed eq "Time Borrowing Information"} {
                    if {[dict exists $path borrowing]} {
                        garbled $what $number $line
                    }
                    dict set path borrowing {}
                    continue
                }
                if {[dict exists $path borrowing] && [regexp {^(.*\S)\s+(-?[0-9.]+)$} $trimmed -> label value] && [::fd::is_number $value]} {
                    dict set path borrowing $label $value
                    if {$label eq "library setup time"} {
                        if {[dict exists $path check_line]} {
                            garbled $what $number $line
                        }
                        # The borrowing table prints the setup with its sign
                        # reversed, as the term added to the pulse width.
                        dict set path check_line [dict create label $label value $value place borrowing]
                    }
                    continue
                }
                garbled $what $number $line
            }
        }
    }
    if {![info exists path]} {
        ::fd::fail "$what: no path in the report"
    }
    lappend paths [finish $what $path $number]
    return $paths
}

# Check that a parsed path is whole
proc ::fd::sta::finish {what path number} {
    set name "path from [dict get $path startpoint] ending before line $number"
    foreach key {endpoint path_type data_arrival} {
        if {[value_of $path $key] eq ""} {
            ::fd::fail "$what: $name has no $key"
        }
    }
    if {[llength [dict get $path points]] == 0} {
        ::fd::fail "$what: $name has no points"
    }
    if {![dict exists $path unconstrained]} {
        foreach key {required slack} {
            if {[value_of $path $key] eq ""} {
                ::fd::fail "$what: $name has no $key"
            }
        }
    }
    if {[dict exists $path borrowing] && [dict size [dict get $path borrowing]] == 0} {
        ::fd::fail "$what: $name has an empty Time Borrowing Information"
    }
    return $path
}

# Value of a key, or empty
proc ::fd::sta::value_of {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return ""
}

# Arcs of report_dcalc
proc ::fd::sta::dcalc {text} {
    set what "report_dcalc"
    set sets {}
    set state outside
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set trimmed [string trim $line]

        # Arc set header
        if {[regexp {^Library: (\S+)$} $line -> library]} {
            if {$state ni {outside between}} {
                garbled $what $number $line
            }
            lappend sets [dict create library $library cell "" sense "" type "" edges {}]
            set state set_header
            continue
        }
        switch -- $state {
            outside {
                if {$trimmed ne ""} {
                    garbled $what $number $line
                }
            }
            set_header {
                set current [lindex $sets end]
                if {[regexp {^Cell: (\S+)$} $line -> cell]} {
                    dict set current cell $cell
                } elseif {[regexp {^Arc sense: (\S+)$} $line -> sense]} {
                    dict set current sense $sense
                } elseif {[regexp {^Arc type: (.+)$} $line -> type]} {
                    dict set current type $type
                    set state edge
                } else {
                    garbled $what $number $line
                }
                lset sets end $current
            }
            edge - between {
                if {$trimmed eq ""} {
                    continue
                }
                if {![regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> from from_edge to to_edge]} {
                    garbled $what $number $line
                }
                set edge [dict create from $from from_edge [expr {$from_edge eq "^" ? "r" : "f"}] \
                    to $to to_edge [expr {$to_edge eq "^" ? "r" : "f"}] annotated 0 variables {} table_values {}]
                set state pvt
            }
            pvt {
                if {![regexp {^P = (\S+) V = (\S+) T = (\S+)$} $line -> process voltage temperature]} {
                    garbled $what $number $line
                }
                dict set edge pvt [list $process $voltage $temperature]
                set state table
            }
            table {
                # Two-axis table, or one-axis table after its own heading
                if {[regexp {^------- ([a-z_]+) = (\S+)$} $line -> variable value]} {
                    dict set edge variables $variable $value
                    set state table_second
                } elseif {$line eq "Table is indexed by"} {
                    set state table_axis
                } else {
                    garbled $what $number $line
                }
            }
            table_second {
                if {![regexp {^\|       ([a-z_]+) = (\S+)$} $line -> variable value]} {
                    garbled $what $number $line
                }
                dict set edge variables $variable $value
                set state table_index
            }
            table_index {
                if {![regexp {^\|\s+-?[0-9.]+(\s+-?[0-9.]+)*$} $line]} {
                    garbled $what $number $line
                }
                set state table_rule
            }
            table_rule {
                if {![regexp {^v\s+-+$} $line]} {
                    garbled $what $number $line
                }
                set state table_rows
            }
            table_rows - table_value {
                if {[regexp {^-?[0-9.]+ \|(\s+-?[0-9.]+)+$} $line]} {
                    set state table_value
                } elseif {$state eq "table_value" && [regexp {^Table value = (\S+)$} $line -> value]} {
                    dict lappend edge table_values $value
                    set state table_scale
                } else {
                    garbled $what $number $line
                }
            }
            table_axis {
                if {![regexp {^  ([a-z_]+) = (\S+)$} $line -> variable value]} {
                    garbled $what $number $line
                }
                dict set edge variables $variable $value
                set state table_axis_index
            }
            table_axis_index {
                if {![regexp {^  -?[0-9.]+(\s+-?[0-9.]+)*$} $line]} {
                    garbled $what $number $line
                }
                set state table_axis_rule
            }
            table_axis_rule {
                if {![regexp {^    -+$} $line]} {
                    garbled $what $number $line
                }
                set state table_axis_row
            }
            table_axis_row {
                if {![regexp {^\| -?[0-9.]+(\s+-?[0-9.]+)*$} $line]} {
                    garbled $what $number $line
                }
                set state table_value
            }
            table_scale {
                if {![regexp {^PVT scale factor = (\S+)$} $line -> value]} {
                    garbled $what $number $line
                }
                dict set edge scale $value
                set state result
            }
            result {
                if {![regexp {^(Delay|Slew|Check) = (\S+)$} $line -> name value]
                        || [dict exists $edge [string tolower $name]] || ![::fd::is_number $value]} {
                    garbled $what $number $line
                }
                dict set edge [string tolower $name] $value
                set state [expr {$name eq "Delay" ? "slew_table" : "tail"}]
            }
            slew_table {
                if {$trimmed ne ""} {
                    garbled $what $number $line
                }
                set state table
            }
            tail {
                if {$trimmed eq ""} {
                    continue
                }
                if {[regexp {^Annotated value = (\S+)$} $line -> value] && [::fd::is_number $value]
                        && ![dict get $edge annotated]} {
                    dict set edge annotated 1
                    dict set edge annotated_value $value
                } elseif {[regexp {^\.+$} $trimmed]} {
                    set current [lindex $sets end]
                    dict lappend current edges $edge
                    lset sets end $current
                    set state between
                } else {
                    garbled $what $number $line
                }
            }
        }
    }
    if {[llength $sets] == 0} {
        ::fd::fail "$what: no arc in the report"
    }
    if {$state ne "between"} {
        ::fd::fail "$what: the report ends inside an arc"
    }

    # Require the values that each arc type carries
    foreach set $sets {
        set name "[dict get $set cell] [dict get $set type] arc"
        if {[llength [dict get $set edges]] == 0} {
            ::fd::fail "$what: $name has no edge"
        }
        set needed [expr {[dict get $set sense] eq "" ? {check} : {delay slew}}]
        foreach edge [dict get $set edges] {
            foreach key $needed {
                if {![dict exists $edge $key]} {
                    ::fd::fail "$what: $name [dict get $edge from] -> [dict get $edge to] has no $key"
                }
            }
        }
    }
    return $sets
}

# Rows and listed arcs of report_annotated_delay or report_annotated_check
proc ::fd::sta::annotated {text} {
    set what "annotated report"
    set reports {}
    set state outside
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set trimmed [string trim $line]

        # Table heading
        if {$trimmed eq "Not"} {
            if {$state ni {outside lists}} {
                garbled $what $number $line
            }
            lappend reports [dict create rows {} total {} lists {}]
            set list ""
            set state heading
            continue
        }
        switch -- $state {
            outside {
                if {$trimmed ne ""} {
                    garbled $what $number $line
                }
            }
            heading {
                if {![regexp {^(Delay|Check) type\s+Total\s+Annotated\s+Annotated$} $line -> kind]} {
                    garbled $what $number $line
                }
                set current [lindex $reports end]
                dict set current kind [string tolower $kind]
                lset reports end $current
                set state rule
            }
            rule {
                if {![regexp {^-+$} $trimmed]} {
                    garbled $what $number $line
                }
                set state rows
            }
            rows {
                set current [lindex $reports end]
                if {[regexp {^-+$} $trimmed]} {
                    set state total
                } elseif {[regexp {^(\S.*\S)\s+([0-9]+)\s+([0-9]+)\s+([0-9]+)$} $line -> label total done missing]} {
                    if {[dict exists $current rows $label]} {
                        garbled $what $number $line
                    }
                    dict set current rows $label [dict create total $total annotated $done not_annotated $missing]
                } else {
                    garbled $what $number $line
                }
                lset reports end $current
            }
            total {
                if {![regexp {^([0-9]+)\s+([0-9]+)\s+([0-9]+)$} $trimmed -> total done missing]} {
                    garbled $what $number $line
                }
                set current [lindex $reports end]
                dict set current total [dict create total $total annotated $done not_annotated $missing]
                lset reports end $current
                set state lists
            }
            lists {
                if {$trimmed eq ""} {
                    continue
                }
                set current [lindex $reports end]
                if {$trimmed in {"Annotated Arcs" "Unannotated Arcs"}} {
                    set list [expr {$trimmed eq "Annotated Arcs" ? "annotated" : "not_annotated"}]
                    if {[dict exists $current lists $list]} {
                        garbled $what $number $line
                    }
                    dict set current lists $list {}
                } elseif {$list ne ""
                        && [regexp {^ (\S.*?) +(\S+) -> (\S+) ?(.*)$} $line -> kind from to condition]} {
                    set arc [dict create kind $kind from $from to $to condition [string trim $condition]]
                    dict set current lists $list [linsert [dict get $current lists $list] end $arc]
                } else {
                    garbled $what $number $line
                }
                lset reports end $current
            }
        }
    }
    if {[llength $reports] == 0} {
        ::fd::fail "$what: no table in the report"
    }
    if {$state ne "lists"} {
        ::fd::fail "$what: the report ends inside a table"
    }

    # Check the sums of each table
    foreach report $reports {
        if {[dict size [dict get $report rows]] == 0} {
            ::fd::fail "$what: the [dict get $report kind] table has no rows"
        }
        set sums {total 0 annotated 0 not_annotated 0}
        dict for {label row} [dict get $report rows] {
            if {[dict get $row annotated] + [dict get $row not_annotated] != [dict get $row total]} {
                ::fd::fail "$what: row '$label' does not add up: $row"
            }
            foreach key {total annotated not_annotated} {
                dict incr sums $key [dict get $row $key]
            }
        }
        dict for {key value} $sums {
            if {[dict get $report total $key] != $value} {
                ::fd::fail "$what: the [dict get $report kind] table's total of $key is [dict get $report total $key], but its rows add up to $value"
            }
        }
    }
    return $reports
}

# Fail unless every arc of an annotated report is annotated
proc ::fd::sta::require_annotated {text} {
    set problems {}
    foreach report [annotated $text] {
        set kind [dict get $report kind]
        set missing {}
        dict for {label row} [dict get $report rows] {
            if {[dict get $row not_annotated] > 0} {
                lappend missing "$label ([dict get $row not_annotated])"
            }
        }
        if {![dict exists $report lists not_annotated]} {
            if {[llength $missing] > 0} {
                lappend problems "$kind rows not annotated: [join $missing {, }] (no list of arcs: run the report with -report_unannotated)"
            }
            continue
        }
        set arcs [lmap arc [dict get $report lists not_annotated] {
            string trim "[dict get $arc kind] [dict get $arc from] -> [dict get $arc to] [dict get $arc condition]"
        }]
        if {[llength $arcs] != [dict get $report total not_annotated]} {
            lappend problems "$kind table counts [dict get $report total not_annotated] arcs not annotated but lists [llength $arcs]"
        }
        if {[llength $missing] > 0} {
            lappend problems "$kind rows not annotated: [join $missing {, }]; arcs: [join $arcs {; }]"
        }
    }
    if {[llength $problems] > 0} {
        ::fd::fail "not every arc is annotated: [join $problems {. }]"
    }
    return 1
}
