# Netlist converter tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::netlist

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set committed [file join [file dirname $here] netlists plain]

set six {
    sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1n_1
    sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkbufkapwr_2
    sky130_fd_sc_hd__lpflow_inputisolatch_1 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
}

# Make a scratch folder
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# Keep the kit setting to restore after each test that changes it
set kit_setting [fd::kit::configure]
proc restore_kit {} {
    global kit_setting
    fd::kit::configure -root [dict get $kit_setting root] -kit [dict get $kit_setting kit] \
        -library [dict get $kit_setting library]
}

# Build a kit tree that holds the case CDL and Verilog
set case_kit [file join $scratch kit]
set case_library [file join $case_kit sky130A libs.ref sky130_fd_sc_hd]
file mkdir [file join $case_library cdl] [file join $case_library verilog]
file copy [file join $cases netlist_case.cdl] [file join $case_library cdl sky130_fd_sc_hd.cdl]
file copy [file join $cases netlist_case.v] [file join $case_library verilog sky130_fd_sc_hd.v]
set case_cells [file join $cases netlist_cells.tcl]

# Read one subcircuit's device cards from a CDL file without the converter
proc kit_devices {path cell} {
    set cards {}
    set inside 0
    foreach line [split [fd::slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".SUBCKT" && [lindex $words 1] eq $cell} {
            set inside 1
            continue
        }
        if {!$inside || [string match {\**} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[string match .ENDS* $line]} {
            break
        }
        if {[string match +* $line]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    return $cards
}

# Read a cdl case file
test netlist-1.1 "a case CDL reads with its ports, pin directions and devices" -body {
    set library [fd::netlist::read_cdl [file join $cases netlist_case.cdl]]
    set cell [dict get $library case_inv]
    list [dict size $library] [dict get $cell ports] [dict get $cell pininfo] \
        [dict get $cell line] [lindex [dict get $cell devices] 1]
} -result {6 {A VGND VNB VPB VPWR X} {A I VGND I VNB I VPB I VPWR I X O} 3 {name MN1 nodes {X A VGND VNB} model nfet_01v8 parameters {m 2 w 0.65 l 0.15 mult 1 sa 0.265 sb 0.265 sd 0.28 topography normal area 0.063 perim 1.14} line 8}}

test netlist-1.2 "a device with exactly four nodes and a model reads" -body {
    dict get [fd::netlist::read_cdl [file join $cases netlist_bare.cdl]] case_bare devices
} -result {{name MN1 nodes {X A VGND VNB} model nfet_01v8 parameters {} line 3}}

test netlist-1.3 "a device with one node too few fails" -body {
    fd::netlist::read_cdl [file join $cases netlist_few_fields.cdl]
} -returnCodes error -match glob -result "*netlist_few_fields.cdl:3: device MN1 has too few fields*"

test netlist-1.4 "a parameter without = fails" -body {
    fd::netlist::read_cdl [file join $cases netlist_no_equals.cdl]
} -returnCodes error -match glob -result "*netlist_no_equals.cdl:3: device MN1: parameter 'w0.65' has no '='"

test netlist-1.5 "a .SUBCKT without .ENDS fails" -body {
    fd::netlist::read_cdl [file join $cases netlist_no_ends.cdl]
} -returnCodes error -match glob -result "*netlist_no_ends.cdl:2: .SUBCKT case_open has no .ENDS"

test netlist-1.6 "a subcircuit defined twice fails" -body {
    fd::netlist::read_cdl [file join $cases netlist_twice.cdl]
} -returnCodes error -match glob -result "*netlist_twice.cdl:5: subcircuit case_twice is defined twice (first at line 2)"

test netlist-1.7 "a non-numeric parameter value fails" -body {
    fd::netlist::read_cdl [file join $cases netlist_non_numeric.cdl]
} -returnCodes error -match glob -result "*netlist_non_numeric.cdl:3: device MN1: parameter w has the non-numeric value 'wide'"

test netlist-1.8 "a garbled PININFO entry fails" -body {
    fd::netlist::read_cdl [file join $cases netlist_pininfo.cdl]
} -returnCodes error -match glob -result "*netlist_pininfo.cdl:3: garbled \\*.PININFO entry 'A-I'*"

test netlist-1.9 "a continuation line with nothing before it fails" -body {
    fd::netlist::read_cdl [file join $cases netlist_continuation.cdl]
} -returnCodes error -match glob -result "*netlist_continuation.cdl:1: continuation line with nothing to continue"

test netlist-1.10 "a CDL without a subcircuit fails" -body {
    fd::netlist::read_cdl [file join $cases netlist_empty.cdl]
} -returnCodes error -match glob -result "*netlist_empty.cdl: no .SUBCKT found"

test netlist-1.11 "a missing CDL file fails" -body {
    fd::netlist::read_cdl [file join $cases netlist_no_such_file.cdl]
} -returnCodes error -match glob -result "file not found: *netlist_no_such_file.cdl"

# Convert case cells
test netlist-2.1 "a case cell converts with its parameters in order" -body {
    fd::netlist::convert [dict get [fd::netlist::read_cdl [file join $cases netlist_case.cdl]] case_inv]
} -result {.subckt case_inv A VGND VNB VPB VPWR X
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 ad=0.265 as=0.265 pd=2.53 ps=2.53
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 ad=0.091 as=0.17225 pd=0.93 ps=1.83
.ends case_inv
}

test netlist-2.2 "an unknown parameter fails" -body {
    fd::netlist::convert [dict get [fd::netlist::read_cdl [file join $cases netlist_convert_bad.cdl]] case_parameter]
} -returnCodes error -match glob -result "*netlist_convert_bad.cdl:4: case_parameter device MN1: unknown parameter 'nf'"

test netlist-2.3 "an unknown model fails" -body {
    fd::netlist::convert [dict get [fd::netlist::read_cdl [file join $cases netlist_convert_bad.cdl]] case_model]
} -returnCodes error -match glob -result "*netlist_convert_bad.cdl:8: case_model device MN1: unknown model 'mystery_fet'"

test netlist-2.4 "a length with a scale factor fails" -body {
    fd::netlist::convert [dict get [fd::netlist::read_cdl [file join $cases netlist_convert_bad.cdl]] case_scaled]
} -returnCodes error -match glob -result "*netlist_convert_bad.cdl:12: case_scaled device MN1: parameter w=0.65u is not a plain number"

test netlist-2.5 "a device other than a MOSFET fails" -body {
    fd::netlist::convert [dict get [fd::netlist::read_cdl [file join $cases netlist_convert_bad.cdl]] case_resistor]
} -returnCodes error -match glob -result "*netlist_convert_bad.cdl:16: case_resistor device R1: only MOS devices are converted"

test netlist-2.6 "every device of the six committed netlists matches the kit's CDL" -body {
    set path [dict get [fd::kit::paths] cdl]
    set problems {}
    foreach cell $six {
        set converted [split [string trim [fd::slurp [file join $committed $cell.spice]]] \n]
        set cards [kit_devices $path $cell]
        set lines [lrange $converted 2 end-1]
        puts "  $cell: [llength $cards] CDL devices, [llength $lines] in netlists/plain"
        if {[llength $cards] == 0 || [llength $cards] != [llength $lines]} {
            lappend problems "$cell: device count"
            continue
        }
        foreach card $cards line $lines {
            set source [regexp -all -inline {\S+} $card]
            set result [regexp -all -inline {\S+} $line]
            set name [lindex $source 0]
            if {[lindex $result 0] ne "X$name"} {
                lappend problems "$cell $name: name [lindex $result 0]"
            }
            if {[lrange $result 1 4] ne [lrange $source 1 4]} {
                lappend problems "$cell $name: nodes [lrange $result 1 4]"
            }
            if {[lindex $result 5] ne "sky130_fd_pr__[lindex $source 5]"} {
                lappend problems "$cell $name: model [lindex $result 5]"
            }

            # Expect every CDL parameter but the three layout ones, in order, then the four estimates
            set expected {}
            foreach token [lrange $source 6 end] {
                lassign [split $token =] key value
                if {$key ni {topography area perim}} {
                    lappend expected $key $value
                }
            }
            set found {}
            foreach token [lrange $result 6 end-4] {
                lassign [split $token =] key value
                lappend found $key $value
            }
            set estimates [lmap token [lrange $result end-3 end] {lindex [split $token =] 0}]
            if {$estimates ne {ad as pd ps}} {
                lappend problems "$cell $name: ends with $estimates, not ad as pd ps"
            }
            if {[dict keys $found] ne [dict keys $expected]} {
                lappend problems "$cell $name: parameters [dict keys $found], CDL [dict keys $expected]"
            }
            foreach {key value} $found {
                if {$key in {topography area perim ad as pd ps}} {
                    lappend problems "$cell $name: $key kept"
                }
                if {![dict exists $expected $key]} {
                    lappend problems "$cell $name: $key=$value not in the CDL"
                } elseif {$value ne [dict get $expected $key]} {
                    lappend problems "$cell $name: $key=$value, CDL $key=[dict get $expected $key]"
                }
            }
            foreach key {sa sb sd} {
                if {![dict exists $found $key]} {
                    lappend problems "$cell $name: $key dropped"
                }
            }
        }
    }
    set problems
} -result {}

# Estimate drain and source geometry by the strip rule
proc estimates {line} {
    set values {}
    foreach token [lrange [regexp -all -inline {\S+} $line] 6 end] {
        lassign [split $token =] key value
        dict set values $key $value
    }
    return [dict filter $values key ad as pd ps]
}

# Compare estimates with hand values to 0.1 %
proc within {found expected} {
    set problems {}
    foreach key {ad as pd ps} {
        set value [dict get $found $key]
        set hand [dict get $expected $key]
        if {abs($value - $hand) > 0.001 * $hand} {
            lappend problems "$key=$value, by hand $hand"
        }
    }
    return $problems
}

proc committed_line {cell device} {
    foreach line [split [fd::slurp [file join $::committed $cell.spice]] \n] {
        if {[lindex $line 0] eq $device} {
            return $line
        }
    }
    error "$device not found in the committed $cell"
}

test netlist-2.7 "isobufsrc_8 XMMN1 (m = 8) carries the hand-calculated geometry" -body {
    # Five source strips (0.265, 3 x 0.28, 0.265) and four drain strips of 0.28, w = 0.65, over 8
    set line [committed_line sky130_fd_sc_hd__lpflow_isobufsrc_8 XMMN1]
    within [estimates $line] {as 0.1113125 ad 0.091 ps 1.155 pd 0.93}
} -result {}

test netlist-2.8 "inputiso0p_1 XMI8 (one finger) carries the hand-calculated geometry" -body {
    # One source strip of sa and one drain strip of sb, both 0.265, w = 0.42
    set line [committed_line sky130_fd_sc_hd__lpflow_inputiso0p_1 XMI8]
    within [estimates $line] {as 0.1113 ad 0.1113 ps 1.37 pd 1.37}
} -result {}

test netlist-2.9 "unequal ends go to the source (sa) and to the last strip's terminal (sb)" -body {
    set text [fd::netlist::convert [dict get [fd::netlist::read_cdl [file join $cases netlist_junctions.cdl]] case_ends]]
    lassign [lrange [split $text \n] 1 3] three one bare
    # m = 3: source 0.2 + 0.25, drain 0.25 + 0.3, w = 0.5, over 3
    # m = 1 and no m: source 0.2, drain 0.3
    list [within [estimates $three] {as 0.075 ad 0.0916667 ps 0.966667 pd 1.033333}] \
        [within [estimates $one] {as 0.1 ad 0.15 ps 1.4 pd 1.6}] \
        [within [estimates $bare] {as 0.1 ad 0.15 ps 1.4 pd 1.6}]
} -result {{} {} {}}

foreach {number cell message} {
    10 case_no_sa {*netlist_junctions.cdl:10: case_no_sa device MN1: no sa, so its drain and source geometry cannot be estimated}
    11 case_no_sb {*netlist_junctions.cdl:14: case_no_sb device MN1: no sb, so *}
    12 case_no_sd {*netlist_junctions.cdl:18: case_no_sd device MN7: no sd, so *}
    13 case_half_finger {*case_half_finger device MN1: m=1.5 is not a positive whole number of fingers}
    14 case_no_width {*case_no_width device MN1: w=0 is not a positive length}
} {
    test netlist-2.$number "a device that the strip rule cannot estimate fails: $cell" -body {
        fd::netlist::convert [dict get [fd::netlist::read_cdl [file join $cases netlist_junctions.cdl]] $cell]
    } -returnCodes error -match glob -result $message
}

# Read Verilog ports
test netlist-3.1 "the kit's isobufsrc_8 module with power pins gives its ports" -body {
    fd::netlist::verilog_ports [dict get [fd::kit::paths] verilog] sky130_fd_sc_hd__lpflow_isobufsrc_8
} -result {X output SLEEP input A input VPWR input VGND input VPB input VNB input}

test netlist-3.2 "two agreeing power variants are taken and the variant without power is passed over" -body {
    fd::netlist::verilog_ports [file join $cases netlist_case.v] case_inv
} -result {X output A input VPWR input VGND input VPB input VNB input}

test netlist-3.3 "power variants that disagree fail" -body {
    fd::netlist::verilog_ports [file join $cases netlist_case.v] case_split
} -returnCodes error -match glob -result "*netlist_case.v: the definitions of module case_split with power pins disagree (line 67: *, line 72: *)"

test netlist-3.4 "a missing module fails" -body {
    fd::netlist::verilog_ports [file join $cases netlist_case.v] case_absent
} -returnCodes error -match glob -result "*netlist_case.v: module case_absent not found"

test netlist-3.5 "a module without power pins fails" -body {
    fd::netlist::verilog_ports [file join $cases netlist_case.v] case_nopower
} -returnCodes error -match glob -result "*netlist_case.v: no definition of module case_nopower lists the power pin VPWR"

test netlist-3.6 "a port without a direction fails" -body {
    fd::netlist::verilog_ports [file join $cases netlist_case.v] case_nodirection
} -returnCodes error -match glob -result "*netlist_case.v:82: module case_nodirection declares no direction for port X"

test netlist-3.7 "an unclosed comment fails" -body {
    fd::netlist::verilog_ports [file join $cases netlist_open_comment.v] case_inv
} -returnCodes error -match glob -result "*netlist_open_comment.v:3: comment is never closed"

test netlist-3.8 "a missing Verilog file fails" -body {
    fd::netlist::verilog_ports [file join $cases netlist_no_such_file.v] case_inv
} -returnCodes error -match glob -result "file not found: *"

# Write netlists
test netlist-4.1 "the committed netlists equal what write produces now" -body {
    set out [file join $scratch regenerated]
    set paths [fd::netlist::write -out $out]
    set problems {}
    foreach cell $six {
        set fresh [file join $out $cell.spice]
        set kept [file join $committed $cell.spice]
        if {![file exists $kept]} {
            lappend problems "$cell: not committed"
        } elseif {[fd::slurp $fresh] ne [fd::slurp $kept]} {
            lappend problems "$cell: differs"
        }
    }
    set extra [lsort [glob -nocomplain -tails -directory $committed *]]
    list [llength $paths] $problems [expr {$extra eq [lsort [lmap cell $six {string cat $cell .spice}]]}]
} -result {6 {} 1}

test netlist-4.2 "a cell that agrees everywhere is written with its header" -setup {
    fd::kit::configure -root $case_kit
} -body {
    set out [file join $scratch written]
    set paths [fd::netlist::write -cells case_inv -out $out -celllist $case_cells]
    list [expr {$paths eq [list [file join $out case_inv.spice]]}] [fd::slurp [lindex $paths 0]]
} -cleanup {
    restore_kit
} -result {1 {* Generated by forgedelay netlist from the kit's CDL (sky130_fd_sc_hd.cdl). Do not edit.
.subckt case_inv A VGND VNB VPB VPWR X
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 ad=0.265 as=0.265 pd=2.53 ps=2.53
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 ad=0.091 as=0.17225 pd=0.93 ps=1.83
.ends case_inv
}}

test netlist-4.3 "a cell missing from the CDL fails" -setup {
    fd::kit::configure -root $case_kit
} -body {
    fd::netlist::write -cells case_nocdl -out [file join $scratch unused] -celllist $case_cells
} -cleanup {
    restore_kit
} -returnCodes error -match glob -result "case_nocdl: not found in the kit's CDL (*sky130_fd_sc_hd.cdl)"

test netlist-4.4 "a port named differently in the Verilog fails and names both ports" -setup {
    fd::kit::configure -root $case_kit
} -body {
    fd::netlist::write -cells case_vport -out [file join $scratch unused] -celllist $case_cells
} -cleanup {
    restore_kit
} -returnCodes error -result "case_vport: ports differ between the kit's CDL, the kit's Verilog and the cell list: X (CDL .SUBCKT present, CDL *.PININFO output, Verilog missing, cell list output), Y (CDL .SUBCKT missing, CDL *.PININFO missing, Verilog output, cell list missing)"

test netlist-4.5 "an extra pin in the cell list fails and is named" -setup {
    fd::kit::configure -root $case_kit
} -body {
    fd::netlist::write -cells case_listport -out [file join $scratch unused] -celllist $case_cells
} -cleanup {
    restore_kit
} -returnCodes error -result "case_listport: ports differ between the kit's CDL, the kit's Verilog and the cell list: B (CDL .SUBCKT missing, CDL *.PININFO missing, Verilog missing, cell list input)"

test netlist-4.6 "a direction that differs in the Verilog fails" -setup {
    fd::kit::configure -root $case_kit
} -body {
    fd::netlist::write -cells case_direction -out [file join $scratch unused] -celllist $case_cells
} -cleanup {
    restore_kit
} -returnCodes error -result "case_direction: ports differ between the kit's CDL, the kit's Verilog and the cell list: A (CDL .SUBCKT present, CDL *.PININFO input, Verilog output, cell list input)"

test netlist-4.7 "a direction that differs in the CDL PININFO fails" -setup {
    fd::kit::configure -root $case_kit
} -body {
    fd::netlist::write -cells case_pininfo -out [file join $scratch unused] -celllist $case_cells
} -cleanup {
    restore_kit
} -returnCodes error -result "case_pininfo: ports differ between the kit's CDL, the kit's Verilog and the cell list: X (CDL .SUBCKT present, CDL *.PININFO input, Verilog output, cell list output)"

test netlist-4.8 "a cell without a Verilog module fails" -setup {
    fd::kit::configure -root $case_kit
} -body {
    fd::netlist::write -cells case_nomodule -out [file join $scratch unused] -celllist $case_cells
} -cleanup {
    restore_kit
} -returnCodes error -match glob -result "*sky130_fd_sc_hd.v: module case_nomodule not found"

test netlist-4.9 "a failing cell stops the run before any file is written" -setup {
    fd::kit::configure -root $case_kit
} -body {
    set out [file join $scratch stopped]
    set code [catch {fd::netlist::write -out $out -celllist $case_cells} message]
    list $code [string match "case_vport: ports differ*" $message] [file exists $out]
} -cleanup {
    restore_kit
} -result {1 1 0}

test netlist-4.10 "the wrong kit name fails in the kit reader and in write" -setup {
    fd::kit::configure -kit nokit
} -body {
    set first [catch {fd::kit::paths} paths_message]
    set second [catch {fd::netlist::write -out [file join $scratch unused]} write_message]
    list $first [string match "kit nokit not found under *" $paths_message] \
        $second [string match "kit nokit not found under *" $write_message]
} -cleanup {
    restore_kit
} -result {1 1 1 1}

test netlist-4.11 "the kit setting is restored after the nokit test" -body {
    dict get [fd::kit::paths] kit
} -result sky130A

test netlist-4.12 "an unknown option fails" -body {
    fd::netlist::write -output here
} -returnCodes error -result "netlist write: unknown option -output (-cells, -out or -celllist)"

test netlist-4.13 "a cell that is not in the cell list fails" -setup {
    fd::kit::configure -root $case_kit
} -body {
    fd::netlist::write -cells case_absent -out [file join $scratch unused] -celllist $case_cells
} -cleanup {
    restore_kit
} -returnCodes error -result "cell case_absent is not in the cell list"

file delete -force $scratch
cleanupTests
