# SDF reader tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::sdf_read

set cases [file join [file dirname [file normalize [info script]]] cases]
set ns_file [file join $cases sdf_1ns.sdf]
set ps_file [file join $cases sdf_1ps.sdf]

proc failure_message {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, returned: $message"
    }
    return $message
}

# Write the 1ns case with some text replaced, under a name of its own
proc variant {name replacements} {
    global ns_file
    set text [::fd::slurp $ns_file]
    set changed [string map $replacements $text]
    if {$changed eq $text} {
        error "variant $name changes nothing"
    }
    return [makeFile $changed sdf_$name.sdf]
}

proc case {name} {
    global cases
    return [file join $cases sdf_$name.sdf]
}

proc cell {sdf instance} {
    foreach cell [dict get $sdf cells] {
        if {[dict get $cell instance] eq $instance} {
            return $cell
        }
    }
    error "no cell $instance"
}

puts "parsing the 1ns and 1ps cases"
set ns [fd::sdf_read::parse $ns_file]
set ps [fd::sdf_read::parse $ps_file]

# Header and scale
test sdf_read-1 "the header keeps each entry's text" -body {
    dict get $ns header
} -result {SDFVERSION 3.0 DESIGN iso_wall DATE {2026-12-21 03:00:00} VENDOR forgedelay PROGRAM {forgedelay sdf} VERSION 1dcad0b DIVIDER / VOLTAGE 1.95:1.80:1.60 PROCESS ff:tt:ss TEMPERATURE -40:25:-40 TIMESCALE 1ns}

test sdf_read-2 "each time unit gives its factor to ns" -body {
    set factors {}
    foreach unit {1ps 10ps 100ps 1us {1 ns} 100fs 10ns 1s} {
        set path [variant scale_[string map {" " _} $unit] [list "(TIMESCALE 1ns)" "(TIMESCALE $unit)"]]
        lappend factors [dict get [fd::sdf_read::parse $path] scale]
    }
    set factors
} -result {0.001 0.01 0.1 1000.0 1.0 0.0001 10.0 1000000000.0}

test sdf_read-3 "the same file at 1ns and at 1ps with values times 1000 gives the same entries" -body {
    set ns_entries [fd::sdf_read::entries $ns]
    set ps_entries [fd::sdf_read::entries $ps]
    list [dict size $ns_entries] [expr {$ns_entries eq $ps_entries}] [dict get $ps_entries {IOPATH u_iso2 A X rise}] [dict get $ps scale]
} -result {18 1 {0.1 0.15 0.25} 0.001}

test sdf_read-4 "entries give one key for each delay edge and each check" -body {
    dict keys [fd::sdf_read::entries $ns]
} -result {{INTERCONNECT u_sleep_buf/X u_iso0/SLEEP rise} {INTERCONNECT u_sleep_buf/X u_iso0/SLEEP fall} {INTERCONNECT u_iso2/X {out\[0\]} rise} {INTERCONNECT u_iso2/X {out\[0\]} fall} {IOPATH u_iso2 A X rise} {IOPATH u_iso2 A X fall} {COND u_iso2 A SLEEP X rise} {COND u_iso2 A SLEEP X fall} {IOPATH {u_bank\[3\]} A X rise} {IOPATH {u_bank\[3\]} A X fall} {IOPATH u_latch D Q rise} {IOPATH u_latch D Q fall} {IOPATH u_latch posedge SLEEP_B Q rise} {IOPATH u_latch posedge SLEEP_B Q fall} {SETUP u_latch posedge D negedge SLEEP_B} {SETUP u_latch negedge D negedge SLEEP_B} {HOLD u_latch posedge D negedge SLEEP_B} {HOLD u_latch negedge D negedge SLEEP_B}}

# Delays and checks
test sdf_read-5 "a COND IOPATH keeps its condition" -body {
    set iopath [lindex [dict get [cell $ns u_iso2] iopaths] 1]
    list [dict get $iopath cond] [dict get $iopath from] [dict get $iopath to] [dict get $iopath rise] [dict get $iopath fall]
} -result {A SLEEP X {0.121 0.202 0.303} {0.111 0.212 0.313}}

test sdf_read-6 "a COND with a name and an expression in parentheses keeps the expression" -body {
    set path [variant named_cond {{(COND A (IOPATH} {(COND "clamp" (A & !B) (IOPATH}}]
    dict get [lindex [dict get [cell [fd::sdf_read::parse $path] u_iso2] iopaths] 1] cond
} -result {(A & !B)}

test sdf_read-7 "a single value fills min, typ and max, and a negative IOPATH is kept" -body {
    set iopath [lindex [dict get [cell $ns {u_bank\[3\]}] iopaths] 0]
    list [dict get $iopath rise] [dict get $iopath fall]
} -result {{0.075 0.075 0.075} {-0.002 0.001 0.004}}

test sdf_read-8 "one INTERCONNECT triple stands for rise and fall" -body {
    set interconnect [lindex [dict get [cell $ns ""] interconnects] 1]
    list [dict get $interconnect rise] [dict get $interconnect fall]
} -result {{0.007 0.008 0.009} {0.007 0.008 0.009}}

test sdf_read-9 "an edge on an IOPATH input is kept" -body {
    set iopath [lindex [dict get [cell $ns u_latch] iopaths] 1]
    list [dict get $iopath from_edge] [dict get $iopath from] [dict get [lindex [dict get [cell $ns u_latch] iopaths] 0] from_edge]
} -result {posedge SLEEP_B {}}

test sdf_read-10 "SETUP and HOLD keep data first and reference second with their edges" -body {
    lmap check [dict get [cell $ns u_latch] checks] {
        list [dict get $check kind] [dict get $check data_edge] [dict get $check data] \
            [dict get $check reference_edge] [dict get $check reference] [dict get $check value]
    }
} -result {{SETUP posedge D negedge SLEEP_B {0.11 0.22 0.33}} {SETUP negedge D negedge SLEEP_B {0.12 0.23 0.34}} {HOLD posedge D negedge SLEEP_B {0.0 0.0 0.0}} {HOLD negedge D negedge SLEEP_B {0.013 0.024 0.035}}}

test sdf_read-11 "escaped bus names survive as written and unescaped" -body {
    set top [cell $ns ""]
    set bank [cell $ns {u_bank\[3\]}]
    set interconnect [lindex [dict get $top interconnects] 1]
    list [dict get $bank instance] [dict get $bank instance_plain] [dict get $bank celltype] \
        [dict get $interconnect to] [dict get $interconnect to_plain] [dict get $top instance] [dict get $top celltype]
} -result {{u_bank\[3\]} {u_bank[3]} sky130_fd_sc_hd__lpflow_inputiso0p_1 {out\[0\]} {out[0]} {} iso_wall}

test sdf_read-12 "a top cell written INSTANCE * keeps its star and its INTERCONNECT ports" -body {
    set sdf [fd::sdf_read::parse [variant star {"(INSTANCE)" "(INSTANCE *)"}]]
    list [dict get [lindex [dict get $sdf cells] 0] instance] [lindex [dict keys [fd::sdf_read::entries $sdf]] 0]
} -result {* {INTERCONNECT u_sleep_buf/X u_iso0/SLEEP rise}}

test sdf_read-13 "an INTERCONNECT inside an instance is named from the top" -body {
    set path [variant inner_interconnect {{(IOPATH A X (0.1:0.15:0.25) (0.09:0.14:0.23))} {(INTERCONNECT n1/X n2/A (0.01))}}]
    lsearch -inline -all [dict keys [fd::sdf_read::entries [fd::sdf_read::parse $path]]] {INTERCONNECT u_iso2/n*}
} -result {{INTERCONNECT u_iso2/n1/X u_iso2/n2/A rise} {INTERCONNECT u_iso2/n1/X u_iso2/n2/A fall}}

# Refused files
test sdf_read-14 "a negative SETUP is refused with its instance" -body {
    failure_message {fd::sdf_read::parse [case negative_setup]}
} -match glob -result {*sdf_negative_setup.sdf line 51: negative SETUP (-0.012:0.23:0.34 ns) at u_latch}

test sdf_read-15 "a negative HOLD is refused with its instance" -body {
    failure_message {fd::sdf_read::parse [case negative_hold]}
} -match glob -result {*sdf_negative_hold.sdf line 53: negative HOLD (0.013:-0.024:0.035 ns) at u_latch}

test sdf_read-16 "a negative check in the top cell names the top cell" -body {
    set path [variant top_hold {{(INSTANCE)} {(INSTANCE) (TIMINGCHECK (HOLD d clk (-0.001)))}}]
    failure_message {fd::sdf_read::parse $path}
} -match glob -result {*line 17: negative HOLD (-0.001:-0.001:-0.001 ns) at the top cell}

test sdf_read-17 "an empty triple is refused" -body {
    failure_message {fd::sdf_read::parse [case empty_triple]}
} -match glob -result {*sdf_empty_triple.sdf line 29: IOPATH A X has an empty value ()}

test sdf_read-18 "a garbled number is refused" -body {
    failure_message {fd::sdf_read::parse [case garbled]}
} -match glob -result {*sdf_garbled.sdf line 47: IOPATH D Q has '0.3l' in (0.21:0.3l:0.51), which is not a number}

test sdf_read-19 "a triple of two fields is refused" -body {
    failure_message {fd::sdf_read::parse [variant two_fields {(0.2:0.3:0.5) (0.2:0.5)}]}
} -match glob -result {*line 48: IOPATH D Q has '0.2:0.5', which is not one number or a min:typ:max triple}

test sdf_read-20 "an unbalanced file is refused" -body {
    failure_message {fd::sdf_read::parse [case unbalanced]}
} -match glob -result {*sdf_unbalanced.sdf: unbalanced parentheses, '(' on line 2 is never closed}

# The extra parenthesis closes u_iso2's CELL early, so the count only
# fails at the file's last line.
test sdf_read-21 "a closing parenthesis too many is refused" -body {
    failure_message {fd::sdf_read::parse [variant extra_close {{(INSTANCE u_iso2)} {(INSTANCE u_iso2))}}]}
} -match glob -result {*line 56: unbalanced parentheses, ')' closes nothing}

test sdf_read-22 "an unknown keyword is refused with its line" -body {
    failure_message {fd::sdf_read::parse [case unknown_keyword]}
} -match glob -result {*sdf_unknown_keyword.sdf line 52: unknown keyword WIDTH in TIMINGCHECK}

test sdf_read-23 "unknown keywords are refused at every level" -body {
    lmap {name replacement} {
        delayfile {{(DESIGN "iso_wall")} {(DESIGNER "iso_wall")}}
        cell {{(INSTANCE u_latch)} {(INSTANCE u_latch) (LABEL)}}
        delay {{(DELAY (ABSOLUTE} {(DELAY (INCREMENT}}
        absolute {{(COND A (IOPATH} {(CONDELSE (IOPATH}}
        edge {{(SETUP (posedge D)} {(SETUP (anyedge D)}}
    } {
        failure_message {fd::sdf_read::parse [variant keyword_$name $replacement]}
    }
} -match glob -result {{*line 5: unknown keyword DESIGNER in DELAYFILE} {*line 46: unknown keyword LABEL in CELL} {*line 47: unknown keyword INCREMENT in DELAY} {*line 31: unknown keyword CONDELSE in ABSOLUTE} {*line 51: unknown keyword ANYEDGE in SETUP, expected posedge or negedge}}

test sdf_read-24 "a missing TIMESCALE is refused" -body {
    failure_message {fd::sdf_read::parse [case no_timescale]}
} -match glob -result {*sdf_no_timescale.sdf: the header has no TIMESCALE}

test sdf_read-25 "a missing SDFVERSION is refused" -body {
    failure_message {fd::sdf_read::parse [variant no_version {{(SDFVERSION "3.0")} {}}]}
} -match glob -result {*: the header has no SDFVERSION}

test sdf_read-26 "an unknown time unit is refused" -body {
    list [failure_message {fd::sdf_read::parse [variant minutes {{(TIMESCALE 1ns)} {(TIMESCALE 1min)}}]}] \
        [failure_message {fd::sdf_read::parse [variant three_ns {{(TIMESCALE 1ns)} {(TIMESCALE 3ns)}}]}]
} -match glob -result {{*: TIMESCALE '1min' is not 1, 10 or 100 of s, ms, us, ns, ps or fs} {*: TIMESCALE '3ns' is not 1, 10 or 100 of s, ms, us, ns, ps or fs}}

test sdf_read-27 "a DIVIDER other than / is refused, and so is none" -body {
    list [failure_message {fd::sdf_read::parse [variant dot {{(DIVIDER /)} {(DIVIDER .)}}]}] \
        [failure_message {fd::sdf_read::parse [variant no_divider {{(DIVIDER /)} {}}]}]
} -match glob -result {{*: DIVIDER is '.', but instance paths use /} {*: the header has no DIVIDER, so the default '.' would split instance paths, which use /}}

test sdf_read-28 "a CELL without CELLTYPE or INSTANCE is refused" -body {
    list [failure_message {fd::sdf_read::parse [variant no_celltype {{(CELLTYPE "sky130_fd_sc_hd__lpflow_inputisolatch_1")} {}}]}] \
        [failure_message {fd::sdf_read::parse [variant no_instance {{(INSTANCE u_iso2)} {}}]}]
} -match glob -result {{*line 44: CELL has no CELLTYPE} {*line 25: CELL has no INSTANCE}}

test sdf_read-29 "the same delay given twice is refused by entries" -body {
    set path [variant twice {{(IOPATH D Q (0.2:0.3:0.5) (0.21:0.31:0.51))} {(IOPATH D Q (0.2:0.3:0.5) (0.21:0.31:0.51)) (IOPATH D Q (0.2))}}]
    failure_message {fd::sdf_read::entries [fd::sdf_read::parse $path]}
} -result {the SDF gives IOPATH u_latch D Q rise twice}

test sdf_read-30 "a missing file is refused with its name" -body {
    failure_message {fd::sdf_read::parse [case absent]}
} -match glob -result {SDF file *sdf_absent.sdf not found}

cleanupTests
