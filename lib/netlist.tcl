# Netlist converter

package require forgedelay::util
package require forgedelay::cells
package require forgedelay::kit
package provide forgedelay::netlist 1.0

namespace eval ::fd::netlist {
    # CDL model names that the combined model library defines with the
    # sky130_fd_pr__ prefix
    variable models {
        nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt
        special_nfet_01v8 special_pfet_01v8_hvt
    }
    variable kept_parameters {m w l mult sa sb sd}
    variable dropped_parameters {topography area perim}

    # The kit's CDL gives topography a word (normal), not a number
    variable word_parameters {topography}

    variable directions {I input O output B inout}
}

# Check a SPICE number, which may end in a scale factor
proc ::fd::netlist::is_spice_number {value} {
    return [regexp -nocase {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)(e[-+]?[0-9]+)?(meg|mil|[tgkmunpfa])?$} $value]
}

# Split a device card into name, nodes, model and parameters
proc ::fd::netlist::parse_device {where tokens} {
    variable word_parameters

    set name [lindex $tokens 0]
    set kind [string toupper [string index $name 0]]
    set fields {}
    set parameters {}
    foreach token [lrange $tokens 1 end] {
        if {[llength $parameters] == 0 && [string first = $token] < 0} {
            lappend fields $token
        } else {
            lappend parameters $token
        }
    }

    # Take the nodes and model by element kind
    switch -- $kind {
        M {
            if {[llength $fields] < 5} {
                ::fd::fail "$where: device $name has too few fields (4 nodes and a model are needed)"
            }
            if {[llength $fields] > 5} {
                ::fd::fail "$where: device $name: parameter '[lindex $fields 5]' has no '='"
            }
            set nodes [lrange $fields 0 3]
            set model [lindex $fields 4]
        }
        R - C - D {
            if {[llength $fields] < 3} {
                ::fd::fail "$where: device $name has too few fields (2 nodes and a model or value are needed)"
            }
            if {[llength $fields] > 3} {
                ::fd::fail "$where: device $name: parameter '[lindex $fields 3]' has no '='"
            }
            set nodes [lrange $fields 0 1]
            set model [lindex $fields 2]
        }
        X {
            set slash [lsearch -exact $fields /]
            if {$slash >= 0} {
                if {$slash != [llength $fields] - 2} {
                    ::fd::fail "$where: instance $name needs exactly one subcircuit name after '/'"
                }
                set nodes [lrange $fields 0 $slash-1]
            } else {
                set nodes [lrange $fields 0 end-1]
            }
            set model [lindex $fields end]
            if {[llength $nodes] == 0 || $model eq "/"} {
                ::fd::fail "$where: instance $name has too few fields (nodes and a subcircuit are needed)"
            }
        }
        default {
            ::fd::fail "$where: device $name is of an unknown element kind '$kind'"
        }
    }

    # Read the parameters in order
    set ordered {}
    foreach token $parameters {
        set equals [string first = $token]
        if {$equals < 0} {
            ::fd::fail "$where: device $name: parameter '$token' has no '='"
        }
        set key [string range $token 0 $equals-1]
        set value [string range $token $equals+1 end]
        if {$key eq "" || $value eq ""} {
            ::fd::fail "$where: device $name: parameter '$token' is garbled"
        }
        if {[dict exists $ordered $key]} {
            ::fd::fail "$where: device $name: parameter $key is given twice"
        }
        if {[string tolower $key] ni $word_parameters && ![is_spice_number $value]} {
            ::fd::fail "$where: device $name: parameter $key has the non-numeric value '$value'"
        }
        lappend ordered $key $value
    }
    return [dict create name $name nodes $nodes model $model parameters $ordered]
}

# Read every subcircuit of a CDL file
proc ::fd::netlist::read_cdl {path} {
    variable directions
    set text [::fd::slurp $path]

    # Join continuation lines into cards
    set cards {}
    set number 0
    set last -1
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq ""} {
            continue
        }
        if {[string match -nocase {\*.PININFO*} $line]} {
            lappend cards [list $number pininfo [string range $line 9 end]]
        } elseif {[string index $line 0] eq "*"} {
            continue
        } elseif {[string index $line 0] eq "+"} {
            if {$last < 0} {
                ::fd::fail "$path:$number: continuation line with nothing to continue"
            }
            set card [lindex $cards $last]
            lset cards $last 2 "[lindex $card 2] [string range $line 1 end]"
        } else {
            lappend cards [list $number card $line]
            set last [expr {[llength $cards] - 1}]
        }
    }

    # Sort the cards into subcircuits
    set library [dict create]
    set open ""
    foreach card $cards {
        lassign $card number kind line
        set where $path:$number
        set tokens [regexp -all -inline {\S+} $line]
        set first [string toupper [lindex $tokens 0]]

        if {$kind eq "pininfo"} {
            if {$open eq ""} {
                ::fd::fail "$where: *.PININFO outside a subcircuit"
            }
            foreach entry $tokens {
                if {![regexp {^([^:]+):([A-Za-z])$} $entry -> pin letter]
                        || ![dict exists $directions [string toupper $letter]]} {
                    ::fd::fail "$where: garbled *.PININFO entry '$entry' (NAME:I, NAME:O or NAME:B)"
                }
                if {[dict exists $cell pininfo $pin]} {
                    ::fd::fail "$where: *.PININFO lists $pin twice"
                }
                dict set cell pininfo $pin [string toupper $letter]
            }
        } elseif {$first eq ".SUBCKT"} {
            if {$open ne ""} {
                ::fd::fail "$path:[dict get $cell line]: .SUBCKT $open has no .ENDS before line $number"
            }
            set open [lindex $tokens 1]
            if {$open eq ""} {
                ::fd::fail "$where: .SUBCKT without a name"
            }
            if {[dict exists $library $open]} {
                ::fd::fail "$where: subcircuit $open is defined twice (first at line [dict get $library $open line])"
            }
            set ports [lrange $tokens 2 end]
            foreach port $ports {
                if {[string first = $port] >= 0} {
                    ::fd::fail "$where: .SUBCKT $open has the parameter '$port', which is not read"
                }
                if {[llength [lsearch -all -exact $ports $port]] > 1} {
                    ::fd::fail "$where: .SUBCKT $open lists port $port twice"
                }
            }
            set cell [dict create name $open source $path line $number \
                ports $ports pininfo [dict create] devices {}]
            set names [dict create]
        } elseif {$first eq ".ENDS"} {
            if {$open eq ""} {
                ::fd::fail "$where: .ENDS without .SUBCKT"
            }
            set closing [lindex $tokens 1]
            if {$closing ne "" && $closing ne $open} {
                ::fd::fail "$where: .ENDS $closing closes .SUBCKT $open"
            }
            dict set library $open $cell
            set open ""
        } elseif {[string index $first 0] eq "."} {
            ::fd::fail "$where: unknown card [lindex $tokens 0]"
        } else {
            if {$open eq ""} {
                ::fd::fail "$where: device [lindex $tokens 0] outside a subcircuit"
            }
            set device [parse_device $where $tokens]
            set name [dict get $device name]
            if {[dict exists $names $name]} {
                ::fd::fail "$where: device $name appears twice in $open"
            }
            dict set names $name 1
            dict set device line $number
            dict lappend cell devices $device
        }
    }

    if {$open ne ""} {
        ::fd::fail "$path:[dict get $cell line]: .SUBCKT $open has no .ENDS"
    }
    if {[dict size $library] == 0} {
        ::fd::fail "$path: no .SUBCKT found"
    }
    return $library
}

# Estimate a device's drain and source geometry from its strips
#
# One row of m fingers has m + 1 diffusion strips: the ends sa and sb long,
# the inner ones sd long, source and drain in turn from the source end. A
# strip of length d adds w*d to its terminal's area and 2(w + d) to its
# perimeter. The totals are divided by m, because ngspice multiplies an
# instance by m.
proc ::fd::netlist::junctions {where parameters} {
    set values [dict create m 1]
    foreach token $parameters {
        lassign [split $token =] key value
        dict set values $key $value
    }
    foreach key {w sa sb sd} {
        if {![dict exists $values $key]} {
            ::fd::fail "$where: no $key, so its drain and source geometry cannot be estimated"
        }
        if {[dict get $values $key] <= 0} {
            ::fd::fail "$where: $key=[dict get $values $key] is not a positive length"
        }
    }
    set fingers [dict get $values m]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        ::fd::fail "$where: m=$fingers is not a positive whole number of fingers"
    }

    # Sum the strips of each terminal
    set width [dict get $values w]
    set area {source 0.0 drain 0.0}
    set perimeter {source 0.0 drain 0.0}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        if {$strip == 0} {
            set length [dict get $values sa]
        } elseif {$strip == $fingers} {
            set length [dict get $values sb]
        } else {
            set length [dict get $values sd]
        }
        set terminal [expr {$strip % 2 ? "drain" : "source"}]
        dict set area $terminal [expr {[dict get $area $terminal] + $width * $length}]
        dict set perimeter $terminal [expr {[dict get $perimeter $terminal] + 2.0 * ($width + $length)}]
    }

    set estimated {}
    foreach {key kind terminal} {ad area drain as area source pd perimeter drain ps perimeter source} {
        lappend estimated $key=[format %.6g [expr {[dict get [set $kind] $terminal] / $fingers}]]
    }
    return $estimated
}

# Convert one CDL subcircuit to ngspice text
proc ::fd::netlist::convert {cell} {
    variable models
    variable kept_parameters
    variable dropped_parameters

    set name [dict get $cell name]
    set lines [list ".subckt $name [join [dict get $cell ports]]"]
    foreach device [dict get $cell devices] {
        set device_name [dict get $device name]
        set where "[dict get $cell source]:[dict get $device line]: $name device $device_name"
        if {[string toupper [string index $device_name 0]] ne "M"} {
            ::fd::fail "$where: only MOS devices are converted"
        }

        set model [string tolower [dict get $device model]]
        if {$model ni $models} {
            ::fd::fail "$where: unknown model '[dict get $device model]'"
        }

        # Keep the model parameters in order
        set parameters {}
        foreach {key value} [dict get $device parameters] {
            set lower [string tolower $key]
            if {$lower in $dropped_parameters} {
                continue
            }
            if {$lower ni $kept_parameters} {
                ::fd::fail "$where: unknown parameter '$key'"
            }

            # A scale factor here would change the meaning of the micron values
            if {![::fd::is_number $value]} {
                ::fd::fail "$where: parameter $key=$value is not a plain number"
            }
            lappend parameters $lower=$value
        }

        lappend lines [join [list X$device_name {*}[dict get $device nodes] \
            sky130_fd_pr__$model {*}$parameters {*}[junctions $where $parameters]]]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Read a Verilog file with its comments blanked and its line breaks kept
proc ::fd::netlist::verilog_text {path} {
    set text [::fd::slurp $path]
    set clean ""
    set start 0
    while {[regexp -indices -start $start {//|/\*|"} $text match]} {
        lassign $match first last
        append clean [string range $text $start $first-1]
        switch -- [string range $text $first $last] {
            // {
                set start [string first \n $text $last]
                if {$start < 0} {
                    set start [string length $text]
                }
            }
            /* {
                set end [string first */ $text $last+1]
                if {$end < 0} {
                    set line [expr {[regexp -all \n [string range $text 0 $first]] + 1}]
                    ::fd::fail "$path:$line: comment is never closed"
                }
                set breaks [regexp -all \n [string range $text $first $end]]
                append clean " [string repeat \n $breaks]"
                set start [expr {$end + 2}]
            }
            default {
                set end [string first \" $text $last+1]
                set newline [string first \n $text $last+1]
                if {$end < 0 || ($newline >= 0 && $newline < $end)} {
                    set line [expr {[regexp -all \n [string range $text 0 $first]] + 1}]
                    ::fd::fail "$path:$line: string is never closed"
                }
                append clean [string range $text $first $end]
                set start [expr {$end + 1}]
            }
        }
    }
    append clean [string range $text $start end]
    return $clean
}

# Port directions of every definition of a module in cleaned Verilog text
proc ::fd::netlist::module_variants {text path cell} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $cell]} {
        ::fd::fail "'$cell' is not a Verilog module name"
    }
    set pattern "\\mmodule\\s+[string map {$ \\$} $cell]\\s*\\("
    set variants {}
    foreach match [regexp -all -indices -inline $pattern $text] {
        set start [lindex $match 0]
        set line [expr {[regexp -all \n [string range $text 0 $start]] + 1}]
        set where "$path:$line"
        set end [string first endmodule $text $start]
        if {$end < 0} {
            ::fd::fail "$where: module $cell has no endmodule"
        }
        set body [string range $text $start $end-1]

        # Read the port list
        if {![regexp {^module\s+\S+\s*\(([^)]*)\)\s*;(.*)$} $body -> port_list rest]} {
            ::fd::fail "$where: module $cell has a header that could not be read"
        }
        set ports {}
        foreach item [split $port_list ,] {
            set port [string trim $item]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $port]} {
                ::fd::fail "$where: module $cell has the port list item '$port', which could not be read"
            }
            if {$port in $ports} {
                ::fd::fail "$where: module $cell lists port $port twice"
            }
            lappend ports $port
        }

        # Read the direction declarations
        set declared [dict create]
        foreach statement [split $rest \;] {
            set statement [string trim $statement]
            if {![regexp {^(input|output|inout)\M\s*(.*)$} $statement -> direction names]} {
                continue
            }
            regsub {^(wire|reg)\M\s*} $names "" names
            regsub {^\[[^]]*\]\s*} $names "" names
            foreach item [split $names ,] {
                set port [string trim $item]
                if {$port ni $ports} {
                    ::fd::fail "$where: module $cell declares $direction '$port', which is not in its port list"
                }
                if {[dict exists $declared $port]} {
                    ::fd::fail "$where: module $cell declares port $port twice"
                }
                dict set declared $port $direction
            }
        }

        set directions [dict create]
        foreach port $ports {
            if {![dict exists $declared $port]} {
                ::fd::fail "$where: module $cell declares no direction for port $port"
            }
            dict set directions $port [dict get $declared $port]
        }
        lappend variants [list $line $directions]
    }
    return $variants
}

# Port directions of the module variant that has the power pins
proc ::fd::netlist::module_ports {text path cell} {
    set variants [module_variants $text $path $cell]
    if {[llength $variants] == 0} {
        ::fd::fail "$path: module $cell not found"
    }

    # The kit wraps each cell in ifdefs, and only the variants that carry power pins list VPWR
    set powered {}
    foreach variant $variants {
        if {[dict exists [lindex $variant 1] VPWR]} {
            lappend powered $variant
        }
    }
    if {[llength $powered] == 0} {
        ::fd::fail "$path: no definition of module $cell lists the power pin VPWR"
    }

    lassign [lindex $powered 0] first_line first_ports
    foreach variant [lrange $powered 1 end] {
        lassign $variant line ports
        if {$ports ne $first_ports} {
            ::fd::fail "$path: the definitions of module $cell with power pins disagree (line $first_line: $first_ports, line $line: $ports)"
        }
    }
    return $first_ports
}

proc ::fd::netlist::verilog_ports {path cell} {
    return [module_ports [verilog_text $path] $path $cell]
}

# Compare a cell's ports in the CDL, the Verilog and the cell list
proc ::fd::netlist::compare_ports {cell cdl verilog listed} {
    variable directions

    set subckt [dict get $cdl ports]
    set pininfo [dict create]
    dict for {pin letter} [dict get $cdl pininfo] {
        dict set pininfo $pin [dict get $directions $letter]
    }

    set union $subckt
    foreach source [list $pininfo $verilog $listed] {
        foreach pin [dict keys $source] {
            if {$pin ni $union} {
                lappend union $pin
            }
        }
    }

    set differences {}
    foreach pin $union {
        set seen [expr {$pin in $subckt ? "present" : "missing"}]
        set values {}
        foreach source [list $pininfo $verilog $listed] {
            lappend values [expr {[dict exists $source $pin] ? [dict get $source $pin] : "missing"}]
        }
        if {$seen eq "missing" || "missing" in $values || [llength [lsort -unique $values]] > 1} {
            lassign $values from_pininfo from_verilog from_list
            lappend differences "$pin (CDL .SUBCKT $seen, CDL *.PININFO $from_pininfo, Verilog $from_verilog, cell list $from_list)"
        }
    }
    if {[llength $differences] > 0} {
        ::fd::fail "$cell: ports differ between the kit's CDL, the kit's Verilog and the cell list: [join $differences {, }]"
    }
}

# Confirm the ports and write one ngspice netlist a cell
proc ::fd::netlist::write {args} {
    set options [dict create -cells "" -out "" -celllist ""]
    if {[llength $args] % 2 != 0} {
        ::fd::fail "netlist write: option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            ::fd::fail "netlist write: unknown option $option (-cells, -out or -celllist)"
        }
        dict set options $option $value
    }

    # Resolve the cells and their listed ports
    set cell_list [::fd::cells::load [dict get $options -celllist]]
    set cells [dict get $options -cells]
    if {$cells eq ""} {
        set cells [dict keys $cell_list]
    }
    set listed [dict create]
    foreach cell $cells {
        dict set listed $cell [::fd::cells::ports $cell_list $cell]
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [file join [::fd::root] netlists plain]
    }

    # Read the kit once for every cell
    set kit [::fd::kit::paths]
    set cdl_path [dict get $kit cdl]
    set verilog_path [dict get $kit verilog]
    ::fd::say "netlist: reading $cdl_path"
    set library [read_cdl $cdl_path]
    ::fd::say "netlist: reading $verilog_path"
    set verilog [verilog_text $verilog_path]

    # Check every cell before writing any file
    set texts [dict create]
    foreach cell $cells {
        if {![dict exists $library $cell]} {
            ::fd::fail "$cell: not found in the kit's CDL ($cdl_path)"
        }
        set cdl [dict get $library $cell]
        compare_ports $cell $cdl [module_ports $verilog $verilog_path $cell] [dict get $listed $cell]
        dict set texts $cell [convert $cdl]
        ::fd::say "netlist: $cell ports agree, [llength [dict get $cdl devices]] devices"
    }

    # Write the netlists
    set header "* Generated by forgedelay netlist from the kit's CDL ([file tail $cdl_path]). Do not edit.\n"
    set paths {}
    dict for {cell text} $texts {
        lappend paths [::fd::write_file [file join $out $cell.spice] $header$text]
    }
    ::fd::say "netlist: wrote [llength $paths] netlists to $out"
    return $paths
}
