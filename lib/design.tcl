# Test design mapping and parasitics

package require forgedelay::util
package provide forgedelay::design 1.0

namespace eval ::fd::design {
    variable name iso_wall
}

proc ::fd::design::source_folder {} {
    return [file join [::fd::root] design]
}

# Map the test design with Yosys and the written Liberty
#
# A Yosys warning fails the mapping, because a latch or cell that Yosys
# could not place is reported only as a warning.
proc ::fd::design::map {liberty folder} {
    variable name
    if {![file isfile $liberty]} {
        ::fd::fail "Liberty $liberty not found, so the test design cannot be mapped"
    }
    if {[auto_execok yosys] eq ""} {
        ::fd::fail "yosys is not on PATH, so the test design cannot be mapped"
    }
    file mkdir $folder
    set mapped [file join $folder ${name}_mapped.v]
    set log [file join $folder yosys.log]
    file delete $mapped

    # Fill in the script's Liberty and output
    set template [::fd::slurp [file join [::fd::root] synth $name.ys]]
    set script [string map [list LIBERTY $liberty OUTPUT $mapped] $template]
    set script_path [::fd::write_file [file join $folder $name.ys] $script]

    if {[catch {exec -ignorestderr yosys -q -l $log -s $script_path 2>@1} output]} {
        ::fd::fail "yosys failed on [::fd::relative $script_path], see [::fd::relative $log]: [string range $output 0 400]"
    }
    set warnings [regexp -all -inline -line {^(?:Warning|ERROR).*$} [::fd::slurp $log]]
    if {[llength $warnings] > 0} {
        ::fd::fail "yosys warned while mapping, see [::fd::relative $log]: [lindex $warnings 0]"
    }
    if {![file isfile $mapped]} {
        ::fd::fail "yosys wrote no mapped netlist, see [::fd::relative $log]"
    }
    return $mapped
}

# Strip Verilog comments
proc ::fd::design::strip {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    return $text
}

# Read a flat structural netlist as Yosys writes it
proc ::fd::design::read_netlist {path} {
    set text [strip [::fd::slurp $path]]
    set identifier {[A-Za-z_][A-Za-z0-9_$]*}
    set modules [regexp -all -inline "module\\s+($identifier)\\s*\\(" $text]
    if {[llength $modules] != 2} {
        ::fd::fail "$path: expected one module, found [expr {[llength $modules] / 2}]"
    }
    set module [lindex $modules 1]
    if {![regexp {module\s+[^;]*;(.*)endmodule} $text -> body]} {
        ::fd::fail "$path: module $module has no body ending in endmodule"
    }

    set ports {}
    set wires {}
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {[regexp "^(input|output|inout) ($identifier)\$" $statement -> direction port]} {
            if {$direction eq "inout"} {
                ::fd::fail "$path: port $port is inout, which the test design does not use"
            }
            dict set ports $port $direction
            continue
        }
        if {[regexp "^wire ($identifier)\$" $statement -> wire]} {
            dict set wires $wire 1
            continue
        }
        if {[regexp "^($identifier) ($identifier) \\((.*)\\)\$" $statement -> cell instance connections]} {
            if {[dict exists $instances $instance]} {
                ::fd::fail "$path: instance $instance appears twice"
            }
            set pins {}
            foreach connection [split $connections ,] {
                set connection [string trim $connection]
                if {![regexp "^\\.($identifier) ?\\( ?($identifier) ?\\)\$" $connection -> pin net]} {
                    ::fd::fail "$path: instance $instance: connection '$connection' is not .PIN(NET)"
                }
                if {[dict exists $pins $pin]} {
                    ::fd::fail "$path: instance $instance connects pin $pin twice"
                }
                dict set pins $pin $net
            }
            dict set instances $instance [dict create cell $cell pins $pins]
            continue
        }
        ::fd::fail "$path: cannot read the statement '[string range $statement 0 80]'"
    }
    if {[dict size $instances] == 0} {
        ::fd::fail "$path: module $module has no instance"
    }
    dict for {instance data} $instances {
        dict for {pin net} [dict get $data pins] {
            if {![dict exists $wires $net] && ![dict exists $ports $net]} {
                ::fd::fail "$path: instance $instance pin $pin is on $net, which is not declared"
            }
        }
    }
    return [dict create module $module ports $ports instances $instances]
}

# Ports of a netlist in one direction, in their declared order
proc ::fd::design::ports {netlist direction} {
    set found {}
    dict for {port given} [dict get $netlist ports] {
        if {$given eq $direction} {
            lappend found $port
        }
    }
    return $found
}

# Check that the netlist holds every library cell and only library cells
proc ::fd::design::check_cells {netlist library_cells} {
    set used {}
    dict for {instance data} [dict get $netlist instances] {
        set cell [dict get $data cell]
        if {$cell ni $library_cells} {
            ::fd::fail "instance $instance is a $cell, which is not a cell of the library"
        }
        dict lappend used $cell $instance
    }
    set missing [lmap cell $library_cells {expr {[dict exists $used $cell] ? [continue] : $cell}}]
    if {[llength $missing] > 0} {
        ::fd::fail "the mapped design holds no [join $missing {, no }]"
    }
    return $used
}

# Drivers and loads of every net
#
# directions maps each cell to its pins' directions. A pin is named
# INSTANCE/PIN and a port by its own name.
proc ::fd::design::connectivity {netlist directions} {
    set nets {}
    dict for {port direction} [dict get $netlist ports] {
        if {$direction eq "input"} {
            dict set nets $port driver $port
            dict set nets $port driver_kind port
        } else {
            add_load nets $port $port
        }
    }
    dict for {instance data} [dict get $netlist instances] {
        set cell [dict get $data cell]
        if {![dict exists $directions $cell]} {
            ::fd::fail "instance $instance: cell $cell has no pin directions"
        }
        set cell_pins [dict get $directions $cell]
        dict for {pin direction} $cell_pins {
            if {![dict exists $data pins $pin]} {
                ::fd::fail "instance $instance: pin $pin of $cell is not connected"
            }
        }
        dict for {pin net} [dict get $data pins] {
            if {![dict exists $cell_pins $pin]} {
                ::fd::fail "instance $instance: $cell has no pin $pin"
            }
            if {[dict get $cell_pins $pin] eq "output"} {
                if {[dict exists $nets $net driver]} {
                    ::fd::fail "net $net has two drivers, [dict get $nets $net driver] and $instance/$pin"
                }
                dict set nets $net driver $instance/$pin
                dict set nets $net driver_kind pin
            } else {
                add_load nets $net $instance/$pin
            }
        }
    }
    dict for {net data} $nets {
        if {![dict exists $data driver]} {
            ::fd::fail "net $net has no driver"
        }
        if {![dict exists $data loads]} {
            ::fd::fail "net $net drives nothing"
        }
    }
    return $nets
}

proc ::fd::design::add_load {netsName net load} {
    upvar 1 $netsName nets
    set loads {}
    if {[dict exists $nets $net loads]} {
        set loads [dict get $nets $net loads]
    }
    dict set nets $net loads [linsert $loads end $load]
}

# Read the wire parasitics
#
# The file is Tcl run in a safe interpreter that knows only input_slew,
# output_load and net.
proc ::fd::design::read_wires {path} {
    if {![file isfile $path]} {
        ::fd::fail "wire parasitics $path not found"
    }
    set reader [interp create -safe]
    $reader eval {
        set result [dict create nets {}]
        proc input_slew {value} { dict set ::result input_slew $value }
        proc output_load {value} { dict set ::result output_load $value }
        proc net {name capacitance branches} {
            if {[dict exists $::result nets $name]} {
                error "net $name is given twice"
            }
            dict set ::result nets $name [dict create capacitance $capacitance branches $branches]
        }
    }
    try {
        $reader eval [::fd::slurp $path]
        set wires [$reader eval {set result}]
    } on error {message} {
        ::fd::fail "$path: $message"
    } finally {
        interp delete $reader
    }

    foreach key {input_slew output_load} {
        if {![dict exists $wires $key]} {
            ::fd::fail "$path: no $key"
        }
        set value [dict get $wires $key]
        if {![::fd::is_number $value] || $value <= 0} {
            ::fd::fail "$path: $key '$value' is not a positive number"
        }
    }
    dict for {net data} [dict get $wires nets] {
        check_value $path "net $net capacitance" [dict get $data capacitance]
        if {[catch {dict size [dict get $data branches]}] || [dict size [dict get $data branches]] == 0} {
            ::fd::fail "$path: net $net has no branch list of TARGET {R C}"
        }
        dict for {target branch} [dict get $data branches] {
            if {[llength $branch] != 2} {
                ::fd::fail "$path: net $net branch to $target is '$branch', not {R C}"
            }
            lassign $branch resistance capacitance
            check_value $path "net $net branch to $target resistance" $resistance
            check_value $path "net $net branch to $target capacitance" $capacitance
        }
    }
    return $wires
}

proc ::fd::design::check_value {path what value} {
    if {![::fd::is_number $value] || $value < 0} {
        ::fd::fail "$path: $what '$value' is not a number of zero or more"
    }
}

# Check that the wires and the nets name the same pins
proc ::fd::design::check_wires {nets wires} {
    dict for {net data} $nets {
        if {![dict exists $wires nets $net]} {
            ::fd::fail "net $net has no wire parasitics"
        }
        set branches [dict get $wires nets $net branches]
        foreach load [dict get $data loads] {
            if {![dict exists $branches $load]} {
                ::fd::fail "net $net: load $load has no branch in the wire parasitics"
            }
        }
        foreach target [dict keys $branches] {
            if {$target ni [dict get $data loads]} {
                ::fd::fail "net $net: the wire parasitics give a branch to $target, which is not a load of the net"
            }
        }
    }
    foreach net [dict keys [dict get $wires nets]] {
        if {![dict exists $nets $net]} {
            ::fd::fail "the wire parasitics give net $net, which the design does not have"
        }
    }
}

# Total wire capacitance of a net
proc ::fd::design::wire_capacitance {wires net} {
    set total [dict get $wires nets $net capacitance]
    foreach {target branch} [dict get $wires nets $net branches] {
        set total [expr {$total + [lindex $branch 1]}]
    }
    return $total
}

# SPEF node name of a port or an INSTANCE/PIN
proc ::fd::design::node {name} {
    return [string map {/ :} $name]
}

# Write the wires as SPEF, one star a net
proc ::fd::design::spef {netlist nets wires {date ""}} {
    if {$date eq ""} {
        set date [clock format [clock seconds] -format "%a %b %d %H:%M:%S %Y"]
    }
    set lines [list \
        {*SPEF "IEEE 1481-1998"} \
        "*DESIGN \"[dict get $netlist module]\"" \
        "*DATE \"$date\"" \
        {*VENDOR "forgedelay"} \
        {*PROGRAM "forgedelay design"} \
        {*VERSION "1.0"} \
        {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 NS} \
        {*C_UNIT 1 PF} \
        {*R_UNIT 1 KOHM} \
        {*L_UNIT 1 HENRY} \
        "" \
        "*PORTS"]
    dict for {port direction} [dict get $netlist ports] {
        lappend lines "$port [expr {$direction eq "input" ? "I" : "O"}]"
    }

    foreach net [lsort [dict keys $nets]] {
        set data [dict get $nets $net]
        set driver [dict get $data driver]
        lappend lines "" "*D_NET $net [::fd::num [wire_capacitance $wires $net]]" "*CONN"
        if {[dict get $data driver_kind] eq "port"} {
            lappend lines "*P $driver I"
        } else {
            lappend lines "*I [node $driver] O"
        }
        foreach load [dict get $data loads] {
            if {[string first / $load] < 0} {
                lappend lines "*P $load O"
            } else {
                lappend lines "*I [node $load] I"
            }
        }

        # Capacitance at the driver and at each branch's end
        lappend lines "*CAP" "1 [node $driver] [::fd::num [dict get $wires nets $net capacitance]]"
        set count 1
        dict for {target branch} [dict get $wires nets $net branches] {
            lappend lines "[incr count] [node $target] [::fd::num [lindex $branch 1]]"
        }
        lappend lines "*RES"
        set count 0
        dict for {target branch} [dict get $wires nets $net branches] {
            lappend lines "[incr count] [node $driver] [node $target] [::fd::num [lindex $branch 0]]"
        }
        lappend lines "*END"
    }
    return "[join $lines \n]\n"
}

# Pin directions of every cell of the cell list
proc ::fd::design::directions {cells} {
    set result {}
    dict for {cell description} $cells {
        dict for {pin info} [dict get $description pins] {
            dict set result $cell $pin [dict get $info direction]
        }
    }
    return $result
}

# Map the design, check its cells, and write its SPEF
proc ::fd::design::build {liberty library_cells cells folder} {
    variable name
    set mapped [map $liberty $folder]
    set netlist [read_netlist $mapped]
    set used [check_cells $netlist $library_cells]
    set nets [connectivity $netlist [directions $cells]]
    set wires [read_wires [file join [source_folder] ${name}_wires.tcl]]
    check_wires $nets $wires
    set spef [::fd::write_file [file join $folder $name.spef] [spef $netlist $nets $wires]]
    return [dict create mapped $mapped spef $spef netlist $netlist nets $nets wires $wires used $used]
}

# Read a SPEF of grounded capacitors and resistors
#
# Each net gives its driver, loads, node capacitances and resistors. A
# coupling capacitor, an unknown unit or a section out of place fails.
proc ::fd::design::read_spef {path} {
    set text [::fd::slurp $path]
    set units {}
    set nets {}
    set net ""
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "//*" $line]} {
            continue
        }
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        switch -glob -- $keyword {
            *T_UNIT - *C_UNIT - *R_UNIT - *L_UNIT {
                dict set units [string range $keyword 1 end] [lrange $words 1 end]
            }
            *SPEF - *DESIGN - *DATE - *VENDOR - *PROGRAM - *VERSION - *DESIGN_FLOW - *DIVIDER - *DELIMITER - *BUS_DELIMITER {
                set section header
            }
            *PORTS {
                set section ports
            }
            *D_NET {
                if {$net ne ""} {
                    ::fd::fail "$where: *D_NET before the *END of net $net"
                }
                lassign $words -> net total
                if {$net eq "" || ![::fd::is_number $total]} {
                    ::fd::fail "$where: '$line' is not *D_NET NAME CAPACITANCE"
                }
                if {[dict exists $nets $net]} {
                    ::fd::fail "$where: net $net appears twice"
                }
                dict set nets $net [dict create total $total driver "" loads {} caps {} resistors {}]
                set section d_net
            }
            *CONN - *CAP - *RES {
                if {$net eq ""} {
                    ::fd::fail "$where: $keyword outside a *D_NET"
                }
                set section [string tolower [string range $keyword 1 end]]
            }
            *END {
                if {$net eq ""} {
                    ::fd::fail "$where: *END outside a *D_NET"
                }
                set net ""
                set section ""
            }
            default {
                spef_line $where $section $net $words nets
            }
        }
    }
    if {$net ne ""} {
        ::fd::fail "$path: net $net has no *END"
    }
    foreach {key wanted} {T_UNIT {1 NS} C_UNIT {1 PF} R_UNIT {1 KOHM}} {
        if {![dict exists $units $key] || [dict get $units $key] ne $wanted} {
            ::fd::fail "$path: *$key must be '$wanted'"
        }
    }
    if {[dict size $nets] == 0} {
        ::fd::fail "$path: no *D_NET"
    }
    dict for {name data} $nets {
        if {[dict get $data driver] eq ""} {
            ::fd::fail "$path: net $name has no driver in its *CONN"
        }
        set sum 0.0
        dict for {node capacitance} [dict get $data caps] {
            set sum [expr {$sum + $capacitance}]
        }
        if {abs($sum - [dict get $data total]) > 1e-9 + 1e-6 * abs($sum)} {
            ::fd::fail "$path: net $name gives a total of [dict get $data total] pF, its capacitors sum to [::fd::num $sum]"
        }
    }
    return $nets
}

# One line inside a SPEF section
proc ::fd::design::spef_line {where section net words netsName} {
    upvar 1 $netsName nets
    switch -- $section {
        header {
            ::fd::fail "$where: unknown header line '[join $words]'"
        }
        ports {
            if {[llength $words] != 2 || [lindex $words 1] ni {I O}} {
                ::fd::fail "$where: port line '[join $words]' is not NAME I|O"
            }
        }
        conn {
            lassign $words kind name direction
            if {[llength $words] != 3 || $kind ni {*P *I} || $direction ni {I O}} {
                ::fd::fail "$where: connection '[join $words]' is not *P|*I NAME I|O"
            }
            set name [string map {: /} $name]
            if {($kind eq "*P") == ($direction eq "I")} {
                if {[dict get $nets $net driver] ne ""} {
                    ::fd::fail "$where: net $net has a second driver $name"
                }
                dict set nets $net driver $name
            } else {
                dict set nets $net loads [linsert [dict get $nets $net loads] end $name]
            }
        }
        cap {
            if {[llength $words] != 3} {
                ::fd::fail "$where: capacitor '[join $words]' is not INDEX NODE VALUE (a coupling capacitor is not read)"
            }
            lassign $words -> node value
            if {![::fd::is_number $value]} {
                ::fd::fail "$where: capacitance '$value' is not a number"
            }
            dict set nets $net caps [string map {: /} $node] $value
        }
        res {
            if {[llength $words] != 4} {
                ::fd::fail "$where: resistor '[join $words]' is not INDEX NODE NODE VALUE"
            }
            lassign $words -> first second value
            if {![::fd::is_number $value]} {
                ::fd::fail "$where: resistance '$value' is not a number"
            }
            dict set nets $net resistors [linsert [dict get $nets $net resistors] end \
                [list [string map {: /} $first] [string map {: /} $second] $value]]
        }
        default {
            ::fd::fail "$where: '[join $words]' lies outside any section"
        }
    }
}

# Elmore delay from a net's driver to each load, in ns
#
# pin_caps gives the capacitance at each load pin (pF), added at its node.
# The resistors must form a tree rooted at the driver.
proc ::fd::design::elmore {net data pin_caps} {
    set driver [dict get $data driver]
    set caps [dict get $data caps]
    dict for {pin capacitance} $pin_caps {
        set present [expr {[dict exists $caps $pin] ? [dict get $caps $pin] : 0.0}]
        dict set caps $pin [expr {$present + $capacitance}]
    }

    # Build the tree from the driver, breadth first
    set neighbours {}
    foreach resistor [dict get $data resistors] {
        lassign $resistor first second value
        dict lappend neighbours $first [list $second $value]
        dict lappend neighbours $second [list $first $value]
    }
    set parent [dict create $driver {}]
    set order [list $driver]
    for {set position 0} {$position < [llength $order]} {incr position} {
        set node [lindex $order $position]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach link [dict get $neighbours $node] {
            lassign $link next value
            if {[dict exists $parent $next]} {
                if {[lindex [dict get $parent $node] 0] ne $next} {
                    ::fd::fail "net $net: its resistors form a loop at $next"
                }
                continue
            }
            dict set parent $next [list $node $value]
            lappend order $next
        }
    }
    foreach node [dict keys $caps] {
        if {![dict exists $parent $node]} {
            ::fd::fail "net $net: node $node is not connected to the driver $driver"
        }
    }

    # Sum the capacitance downstream of each node, leaves first
    set downstream {}
    foreach node $order {
        dict set downstream $node [expr {[dict exists $caps $node] ? [dict get $caps $node] : 0.0}]
    }
    foreach node [lreverse $order] {
        set up [dict get $parent $node]
        if {$up ne ""} {
            dict set downstream [lindex $up 0] [expr {[dict get $downstream [lindex $up 0]] + [dict get $downstream $node]}]
        }
    }

    # Add R times downstream C along the path to each node
    set delays [dict create $driver 0.0]
    foreach node [lrange $order 1 end] {
        lassign [dict get $parent $node] up value
        dict set delays $node [expr {[dict get $delays $up] + $value * [dict get $downstream $node]}]
    }
    set result {}
    foreach load [dict get $data loads] {
        if {![dict exists $delays $load]} {
            ::fd::fail "net $net: load $load is not reached from the driver $driver"
        }
        dict set result $load [dict get $delays $load]
    }
    return $result
}
