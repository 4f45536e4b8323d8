# Kit reader

package require forgedelay::util
package provide forgedelay::kit 1.0

namespace eval ::fd::kit {
    variable settings [dict create root "" kit sky130A library sky130_fd_sc_hd]

    # Numeric header attributes, read here and restated by the Liberty writer
    variable header_numbers {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library default_max_transition
        nom_process nom_voltage nom_temperature
    }
    variable texts
    variable raw_texts
    variable cell_order
    variable cell_index
    variable headers
    variable grid_cache
    variable lef_texts
    variable token_pattern {"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+|"}
    variable table_names {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
}

# Choose the kit root, kit name and cell library
proc ::fd::kit::configure {args} {
    variable settings
    foreach {option value} $args {
        switch -- $option {
            -root    { dict set settings root $value }
            -kit     { dict set settings kit $value }
            -library { dict set settings library $value }
            default  { ::fd::fail "unknown kit option $option" }
        }
    }
    return $settings
}

# Paths of the kit's files, failing on a kit that is not installed
proc ::fd::kit::paths {} {
    variable settings
    set root [dict get $settings root]
    if {$root eq ""} {
        set root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    }
    set kit [dict get $settings kit]
    set library [dict get $settings library]
    set top [file join $root $kit]
    if {![file isdirectory $top]} {
        ::fd::fail "kit $kit not found under $root"
    }
    set reference [file join $top libs.ref $library]
    if {![file isdirectory $reference]} {
        ::fd::fail "cell library $library not found in kit $kit ($reference)"
    }
    return [dict create \
        root $root kit $kit library $library \
        cdl [file join $reference cdl $library.cdl] \
        verilog [file join $reference verilog $library.v] \
        lef [file join $reference lef $library.lef] \
        libdir [file join $reference lib] \
        models [file join $top libs.tech combined sky130.lib.spice]]
}

# Liberty file of one corner
#
# A CORNER that ends in .lib is taken as the path of a Liberty file, which
# lets the tests point the reader at their own small files.
proc ::fd::kit::liberty_path {corner} {
    if {[string match *.lib $corner]} {
        set path [file normalize $corner]
        if {![file isfile $path]} {
            ::fd::fail "Liberty file $path not found"
        }
        return $path
    }
    set paths [paths]
    set folder [dict get $paths libdir]
    set path [file join $folder [dict get $paths library]__$corner.lib]
    if {![file isfile $path]} {
        ::fd::fail "no Liberty for corner $corner in $folder"
    }
    return $path
}

# Read a Liberty and index its cells, again only when the file changed
#
# The raw text is compared, not the file's time, because a test can rewrite
# a library within one second.
proc ::fd::kit::load_liberty {path} {
    variable texts
    variable raw_texts
    variable raw_texts
    variable cell_order
    variable cell_index
    set raw [::fd::slurp $path]
    if {[info exists texts($path)] && $raw_texts($path) eq $raw} {
        return
    }
    ::fd::say "reading $path"
    set raw_texts($path) $raw
    set text [strip_comments $raw $path]
    regsub -all {\\[ \t\r]*\n} $text " " text

    # Find every cell group start
    set order {}
    set index [dict create]
    foreach {whole name} [regexp -all -indices -inline {\mcell\s*\(\s*"?([^"\s(){};:,]+)"?\s*\)\s*\{} $text] {
        dict lappend index [string range $text {*}$name] [llength $order]
        lappend order [lindex $whole 0]
    }

    set texts($path) $text
    set cell_order($path) $order
    set cell_index($path) $index
}

# Remove C-style comments
proc ::fd::kit::strip_comments {text path} {
    set result ""
    set position 0
    while {[set start [string first /* $text $position]] >= 0} {
        set end [string first */ $text [expr {$start + 2}]]
        if {$end < 0} {
            ::fd::fail "$path: comment opened at character $start is never closed"
        }
        append result [string range $text $position [expr {$start - 1}]] " "
        set position [expr {$end + 2}]
    }
    append result [string range $text $position end]
    return $result
}

# Split Liberty text into tokens
proc ::fd::kit::tokens {text} {
    variable token_pattern
    return [regexp -all -inline $token_pattern $text]
}

proc ::fd::kit::is_value {token} {
    if {[string index $token 0] eq "\""} {
        return [expr {[string length $token] >= 2 && [string index $token end] eq "\""}]
    }
    return [expr {$token ne "" && [string first $token "(){};:,"] < 0}]
}

proc ::fd::kit::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Parse statements up to the closing brace of the enclosing group
#
# Returns a list of the statements and a flag that is 1 when a closing
# brace ended them. Each statement is {attribute NAME VALUE},
# {complex NAME ARGUMENTS} or {group NAME ARGUMENTS STATEMENTS}.
proc ::fd::kit::parse_body {tokens indexName context} {
    upvar 1 $indexName i
    set count [llength $tokens]
    set statements {}
    while {$i < $count} {
        set name [lindex $tokens $i]
        incr i
        if {$name eq "\}"} {
            return [list $statements 1]
        }
        if {![is_value $name] || [string index $name 0] eq "\""} {
            ::fd::fail "$context: cannot parse the text at '$name'"
        }
        set next [lindex $tokens $i]
        incr i
        switch -- $next {
            : {
                set value [lindex $tokens $i]
                incr i
                if {$i > $count || ![is_value $value]} {
                    ::fd::fail "$context: attribute $name has no readable value"
                }
                if {[lindex $tokens $i] eq ";"} {
                    incr i
                }
                lappend statements [list attribute $name [unquote $value]]
            }
            ( {
                set arguments [parse_arguments $tokens i "$context: $name"]
                if {[lindex $tokens $i] eq "\{"} {
                    incr i
                    set inner "$context > $name ([join $arguments {, }])"
                    lassign [parse_body $tokens i $inner] body closed
                    if {!$closed} {
                        ::fd::fail "$inner: unbalanced braces, the group is never closed"
                    }
                    lappend statements [list group $name $arguments $body]
                } else {
                    if {[lindex $tokens $i] eq ";"} {
                        incr i
                    }
                    lappend statements [list complex $name $arguments]
                }
            }
            default {
                ::fd::fail "$context: cannot parse $name, expected ':' or '(' but found '$next'"
            }
        }
    }
    return [list $statements 0]
}

# Parse a parenthesised argument list
proc ::fd::kit::parse_arguments {tokens indexName context} {
    upvar 1 $indexName i
    set arguments {}
    set expect value
    while {$i < [llength $tokens]} {
        set token [lindex $tokens $i]
        incr i
        if {$token eq ")" && !($expect eq "value" && [llength $arguments] > 0)} {
            return $arguments
        }
        if {$expect eq "value" && [is_value $token]} {
            lappend arguments [unquote $token]
            set expect comma
        } elseif {$expect eq "comma" && $token eq ","} {
            set expect value
        } else {
            ::fd::fail "$context: cannot parse the argument list at '$token'"
        }
    }
    ::fd::fail "$context: argument list has no closing parenthesis"
}

# Read a comma-separated list of numbers
proc ::fd::kit::numbers {text context} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![::fd::is_number $item]} {
            ::fd::fail "$context: '$item' is not a number"
        }
        lappend result $item
    }
    return $result
}

# Read an index vector, which must rise strictly
proc ::fd::kit::index_vector {arguments context} {
    set vector [numbers [join $arguments ,] $context]
    for {set k 1} {$k < [llength $vector]} {incr k} {
        if {[lindex $vector $k] <= [lindex $vector $k-1]} {
            ::fd::fail "$context: index does not rise strictly at [lindex $vector $k-1], [lindex $vector $k]"
        }
    }
    return $vector
}

# Collect a group's simple attributes as name -> list of values
proc ::fd::kit::attributes {statements} {
    set result [dict create]
    foreach statement $statements {
        if {[lindex $statement 0] eq "attribute"} {
            dict lappend result [lindex $statement 1] [lindex $statement 2]
        }
    }
    return $result
}

# Take one attribute that must appear exactly once
proc ::fd::kit::single {attributes name context} {
    if {![dict exists $attributes $name]} {
        ::fd::fail "$context has no $name"
    }
    set values [dict get $attributes $name]
    if {[llength $values] > 1} {
        ::fd::fail "$context sets $name more than once"
    }
    return [lindex $values 0]
}

proc ::fd::kit::single_number {attributes name context} {
    set value [single $attributes $name $context]
    if {![::fd::is_number $value]} {
        ::fd::fail "$context: $name is not a number ('$value')"
    }
    return $value
}

# Name and statements of a Liberty's library group before its first cell
proc ::fd::kit::library_statements {path} {
    variable texts
    variable raw_texts
    variable cell_order
    load_liberty $path
    set text $texts($path)
    set context "$path: library header"

    # Parse the text before the first cell
    set order $cell_order($path)
    if {[llength $order] > 0} {
        set text [string range $text 0 [lindex $order 0]-1]
    }
    set tokens [tokens $text]
    if {[lrange $tokens 0 1] ne {library (} || [lindex $tokens 3] ne ")" || [lindex $tokens 4] ne "\{"
            || ![is_value [lindex $tokens 2]]} {
        ::fd::fail "$context: the file does not begin with a library group"
    }
    set i 5
    lassign [parse_body $tokens i $context] statements closed
    if {$closed && ([llength $order] > 0 || $i < [llength $tokens])} {
        ::fd::fail "$context: the library group closes before the end of the file"
    }
    if {!$closed && [llength $order] == 0} {
        ::fd::fail "$context: unbalanced braces, the library group is never closed"
    }
    return [list [unquote [lindex $tokens 2]] $statements]
}

# Library header conventions of one corner
proc ::fd::kit::header {corner} {
    variable headers
    set path [liberty_path $corner]
    if {[info exists headers($path)]} {
        return $headers($path)
    }
    lassign [library_statements $path] library statements
    set context "$path: library header"
    set result [dict create library $library]
    set attributes [attributes $statements]

    # Read the units
    foreach name {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit} {
        set value [single $attributes $name $context]
        if {![regexp {^([0-9.]+)[A-Za-z]+$} $value -> scale] || ![::fd::is_number $scale]} {
            ::fd::fail "$context: $name is not a unit ('$value')"
        }
        dict set result $name $value
    }
    set units [complex_statements $statements capacitive_load_unit]
    if {[llength $units] != 1} {
        ::fd::fail "$context has [llength $units] capacitive_load_unit lines, expected one"
    }
    set unit [lindex $units 0]
    if {[llength $unit] != 2 || ![::fd::is_number [lindex $unit 0]] || ![regexp {^[A-Za-z]+$} [lindex $unit 1]]} {
        ::fd::fail "$context: capacitive_load_unit is not a number and a unit ('[join $unit {, }]')"
    }
    dict set result capacitive_load_unit $unit

    # Read the thresholds and limits
    variable header_numbers
    foreach name $header_numbers {
        dict set result $name [single_number $attributes $name $context]
    }

    # Read the default operating conditions
    set default [single $attributes default_operating_conditions $context]
    dict set result default_operating_conditions $default
    set found {}
    foreach statement $statements {
        lassign $statement kind name arguments body
        if {$kind eq "group" && $name eq "operating_conditions" && $arguments eq [list $default]} {
            lappend found $body
        }
    }
    if {[llength $found] != 1} {
        ::fd::fail "$context has [llength $found] operating_conditions groups named $default, expected one"
    }
    set where "$context: operating_conditions $default"
    set conditions [attributes [lindex $found 0]]
    set operating [dict create name $default]
    foreach name {process voltage temperature} {
        dict set operating $name [single_number $conditions $name $where]
    }
    dict set operating tree_type [single $conditions tree_type $where]
    dict set result operating_conditions $operating

    # Read the voltage map
    set map [dict create]
    foreach arguments [complex_statements $statements voltage_map] {
        lassign $arguments name volts
        if {[llength $arguments] != 2 || ![::fd::is_number $volts]} {
            ::fd::fail "$context: voltage_map is not a name and a number ('[join $arguments {, }]')"
        }
        if {[dict exists $map $name]} {
            ::fd::fail "$context: voltage_map names $name more than once"
        }
        dict set map $name $volts
    }
    if {[dict size $map] == 0} {
        ::fd::fail "$context has no voltage_map"
    }
    dict set result voltage_map $map

    dict set result driver_waveform [driver_waveform $statements $context]

    # Find the degrade percentage the header declares
    foreach arguments [complex_statements $statements define] {
        if {[lindex $arguments 0] eq "violation_delay_degrade_pct"} {
            dict set result violation_delay_degrade_pct [degrade_pct $path]
            break
        }
    }

    set headers($path) $result
    return $result
}

# Arguments of every complex attribute with one name
proc ::fd::kit::complex_statements {statements wanted} {
    set result {}
    foreach statement $statements {
        lassign $statement kind name arguments
        if {$kind eq "complex" && $name eq $wanted} {
            lappend result $arguments
        }
    }
    return $result
}

# Read the normalized driver waveform
proc ::fd::kit::driver_waveform {statements context} {
    set found {}
    foreach statement $statements {
        lassign $statement kind name arguments body
        if {$kind eq "group" && $name eq "normalized_driver_waveform"} {
            lappend found $body
        }
    }
    if {[llength $found] != 1} {
        ::fd::fail "$context has [llength $found] normalized_driver_waveform groups, expected one"
    }
    set body [lindex $found 0]
    set where "$context: normalized_driver_waveform"
    set waveform [dict create name [single [attributes $body] driver_waveform_name $where]]
    foreach name {index_1 index_2 values} {
        set lines [complex_statements $body $name]
        if {[llength $lines] != 1} {
            ::fd::fail "$where has [llength $lines] $name lines, expected one"
        }
        set arguments [lindex $lines 0]
        if {$name eq "values"} {
            set rows {}
            foreach row $arguments {
                lappend rows [numbers $row "$where: values"]
            }
            dict set waveform values $rows
        } else {
            dict set waveform $name [index_vector $arguments "$where: $name"]
        }
    }

    # Check the table shape against its indices
    set rows [dict get $waveform values]
    set columns [llength [dict get $waveform index_2]]
    if {[llength $rows] != [llength [dict get $waveform index_1]]} {
        ::fd::fail "$where: values has [llength $rows] rows but index_1 has [llength [dict get $waveform index_1]] entries"
    }
    foreach row $rows {
        if {[llength $row] != $columns} {
            ::fd::fail "$where: a values row has [llength $row] entries but index_2 has $columns"
        }
    }
    return $waveform
}

# First violation_delay_degrade_pct value anywhere in the file
#
# The header only declares this attribute with define(), and the value
# itself sits in the cells' timing groups.
proc ::fd::kit::degrade_pct {path} {
    variable texts
    variable raw_texts
    set text $texts($path)
    set name violation_delay_degrade_pct
    set position 0
    while {[set start [string first $name $text $position]] >= 0} {
        set position [expr {$start + [string length $name]}]
        set line [string range $text $start [expr {$start + 200}]]
        if {[regexp {^violation_delay_degrade_pct\s*:\s*("[^"]*"|[^\s;]*)} $line -> value]} {
            set value [unquote $value]
            if {![::fd::is_number $value]} {
                ::fd::fail "$path: $name is not a number ('$value')"
            }
            return $value
        }
    }
    ::fd::fail "$path: $name is declared but no timing group sets it"
}

# Cell names of a Liberty file in file order
proc ::fd::kit::cell_names {path} {
    variable cell_index
    load_liberty $path
    return [dict keys $cell_index($path)]
}

# Parse one cell's group, found by brace matching
proc ::fd::kit::cell_body {path cell} {
    variable texts
    variable raw_texts
    variable cell_order
    variable cell_index
    load_liberty $path
    if {![dict exists $cell_index($path) $cell]} {
        ::fd::fail "$path: cell $cell not found"
    }
    set positions [dict get $cell_index($path) $cell]
    if {[llength $positions] > 1} {
        ::fd::fail "$path: cell $cell appears [llength $positions] times"
    }
    set position [lindex $positions 0]
    set order $cell_order($path)
    set last [expr {$position == [llength $order] - 1}]
    set end [expr {$last ? "end" : [lindex $order $position+1] - 1}]
    set tokens [tokens [string range $texts($path) [lindex $order $position] $end]]

    set context "$path: cell $cell"
    set i 5
    lassign [parse_body $tokens i $context] body closed
    if {!$closed} {
        ::fd::fail "$context: unbalanced braces, the cell group is never closed"
    }

    # Only the library's own closing brace may follow the last cell
    set rest [lrange $tokens $i end]
    if {[llength $rest] > 0 && !($last && $rest eq [list "\}"])} {
        ::fd::fail "$context: unbalanced braces, text follows the cell group's closing brace"
    }
    return $body
}

# Index vectors of a cell's timing tables
#
# Keys are Tcl lists {PIN RELATED TABLE WHEN TIMING_TYPE}, so the latch's
# setup_falling and hold_falling tables keep keys of their own. Two timing
# groups that give the same key must agree on their vectors. A table on the
# scalar template has empty vectors, and any other table without its own
# index_1 fails.
proc ::fd::kit::grids {corner cell} {
    variable grid_cache
    set path [liberty_path $corner]
    if {[info exists grid_cache($path,$cell)]} {
        return $grid_cache($path,$cell)
    }
    set body [cell_body $path $cell]

    # Gather the pin groups, also those inside buses and bundles
    set pins {}
    foreach statement $body {
        lassign $statement kind name arguments inner
        if {$kind ne "group"} {
            continue
        }
        if {$name eq "pin"} {
            lappend pins $arguments $inner
        } elseif {$name in {bus bundle}} {
            foreach member $inner {
                lassign $member memberKind memberName memberArguments memberBody
                if {$memberKind eq "group" && $memberName eq "pin"} {
                    lappend pins $memberArguments $memberBody
                }
            }
        }
    }

    set result [dict create]
    foreach {names inner} $pins {
        foreach pin $names {
            foreach statement $inner {
                lassign $statement kind name arguments timing
                if {$kind eq "group" && $name eq "timing"} {
                    set result [timing_grids $result $timing "$path: cell $cell pin $pin" $pin]
                }
            }
        }
    }
    if {[dict size $result] == 0} {
        ::fd::fail "$path: cell $cell has no timing tables"
    }
    set grid_cache($path,$cell) $result
    return $result
}

# Add one timing group's tables to the grids
proc ::fd::kit::timing_grids {result timing context pin} {
    variable table_names
    set attributes [attributes $timing]
    set related [single $attributes related_pin "$context timing group"]
    if {[llength $related] == 0} {
        ::fd::fail "$context timing group has an empty related_pin"
    }
    set context "$context related $related"
    set type [single $attributes timing_type "$context timing group"]
    set when ""
    if {[dict exists $attributes when]} {
        set when [single $attributes when "$context timing group"]
    }

    foreach statement $timing {
        lassign $statement kind table arguments body
        if {$kind ne "group" || $table ni $table_names} {
            continue
        }
        set where "$context $table"
        set vectors [dict create]
        foreach name {index_1 index_2} {
            set lines [complex_statements $body $name]
            if {[llength $lines] > 1} {
                ::fd::fail "$where has more than one $name"
            }
            if {[llength $lines] == 0} {
                if {$name eq "index_1" && $arguments ne "scalar"} {
                    ::fd::fail "$where has no index_1 of its own"
                }
                dict set vectors $name {}
            } else {
                dict set vectors $name [index_vector [lindex $lines 0] "$where $name"]
            }
        }

        foreach one $related {
            set key [list $pin $one $table $when $type]
            if {![dict exists $result $key]} {
                dict set result $key $vectors
                continue
            }
            set earlier [dict get $result $key]
            foreach name {index_1 index_2} {
                if {[dict get $earlier $name] ne [dict get $vectors $name]} {
                    set condition [expr {$when eq "" ? "" : " when $when"}]
                    ::fd::fail "$where: two $type groups$condition give different $name for the same table"
                }
            }
        }
    }
    return $result
}

# Read a LEF once
proc ::fd::kit::load_lef {path} {
    variable lef_texts
    if {![info exists lef_texts($path)]} {
        ::fd::say "reading $path"
        set text [::fd::slurp $path]
        regsub -all -line {#.*$} $text "" text
        set lef_texts($path) $text
    }
    return $lef_texts($path)
}

# Cell area in square microns from the LEF SIZE
#
# LEF defaults to the kit's LEF and can name another file for the tests.
proc ::fd::kit::area {cell {lef ""}} {
    if {$lef eq ""} {
        set lef [dict get [paths] lef]
    }
    set text [load_lef $lef]

    # Cut out the macro's text
    set starts [regexp -all -indices -inline -line {^[ \t]*MACRO[ \t]+\S+[ \t]*$} $text]
    set begin -1
    set finish end
    foreach range $starts {
        set line [string trim [string range $text {*}$range]]
        if {$begin >= 0} {
            set finish [expr {[lindex $range 0] - 1}]
            break
        }
        if {[lindex $line 1] eq $cell && [llength $line] == 2} {
            set begin [lindex $range 0]
        }
    }
    if {$begin < 0} {
        ::fd::fail "$lef: macro $cell not found"
    }
    set macro [string range $text $begin $finish]
    set closed 0
    foreach line [split $macro \n] {
        if {[regsub -all {\s+} [string trim $line] " "] eq "END $cell"} {
            set closed 1
        }
    }
    if {!$closed} {
        ::fd::fail "$lef: macro $cell has no END $cell"
    }

    # Read the SIZE line
    set sizes [regexp -all -inline -line {^[ \t]*SIZE\M.*$} $macro]
    if {[llength $sizes] != 1} {
        ::fd::fail "$lef: macro $cell has [llength $sizes] SIZE lines, expected one"
    }
    set size [string trim [lindex $sizes 0]]
    if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $size -> width height]
            || ![::fd::is_number $width] || ![::fd::is_number $height]
            || $width <= 0 || $height <= 0} {
        ::fd::fail "$lef: macro $cell has a garbled SIZE line ($size)"
    }
    return [expr {$width * $height}]
}
