# Verilog model and specify mapping tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::verilog
package require forgedelay::specify

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set small [file join $cases verilog_tt.lib]
set small_sdf [file join $cases verilog_map.sdf]
set forgedelay [file join [fd::root] bin forgedelay]
set ::fd::quiet 1

set cells [fd::cells::load]
set iso1n sky130_fd_sc_hd__lpflow_inputiso1n_1
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set small_cells [list $iso1n $latch]

proc failure_message {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, returned: $message"
    }
    return $message
}

proc run {args} {
    set status [catch {exec [info nameofexecutable] $::forgedelay {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# Write a text file with some text replaced, under a name of its own
proc variant {path name replacements} {
    set text [::fd::slurp $path]
    set changed [string map $replacements $text]
    if {$changed eq $text} {
        error "variant $name changes nothing"
    }
    return [makeFile $changed $name]
}

# Models of the small library in a folder of their own
proc small_models {name} {
    set folder [makeDirectory $name]
    fd::verilog::write $::small $::cells $::small_cells $folder
    return $folder
}

proc model_path {folder cell} {
    return [file join $folder $cell.v]
}

# Replace text in one written model, failing when nothing changes
proc edit_model {folder cell replacements} {
    set path [model_path $folder $cell]
    set text [fd::slurp $path]
    set changed [string map $replacements $text]
    if {$changed eq $text} {
        error "the edit of $cell changes nothing"
    }
    fd::write_file $path $changed
}

# Comment and item pairs of a model's specify block
proc specify_pairs {path} {
    set pairs {}
    set comment ""
    set inside 0
    foreach line [split [fd::slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "specify"} {
            set inside 1
            continue
        }
        if {$line eq "endspecify"} {
            break
        }
        if {!$inside} {
            continue
        }
        if {[string match //* $line]} {
            set comment $line
            continue
        }
        lappend pairs [list $comment $line]
        set comment ""
    }
    return $pairs
}

# Tables named by an item's comment, each as {TABLE POINT}, and a negative value
proc named_entries {comment} {
    if {![regexp {^// tt (.*)$} $comment -> text]} {
        error "comment '$comment' names no tt entry"
    }
    set negative ""
    if {[regexp {^(.*) is (\S+) ns, written as 0 because a negative limit is illegal$} $text -> text negative]} {
    }
    set named {}
    foreach part [split [string map {" and " \u0001} $text] \u0001] {
        if {![regexp {^(.*) at (.*)$} $part -> tables point_text]} {
            error "comment part '$part' has no point"
        }
        set point {}
        foreach axis [split [string map {", " \u0001} $point_text] \u0001] {
            if {![regexp {^(\S+) (\S+) (ns|pF)$} $axis -> variable value]} {
                error "comment axis '$axis' is not VARIABLE VALUE UNIT"
            }
            lappend point $variable $value
        }
        foreach table [split [string map {", " \u0001} $tables] \u0001] {
            lappend named [list $table $point]
        }
    }
    return [list $named $negative]
}

# Liberty arc that a specify item describes, found without the writer
proc item_arc {library cell item} {
    if {[regexp {^\$(setup|hold)\((.*)\);$} $item -> kind arguments]} {
        set arguments [lmap argument [split $arguments ,] {string trim $argument}]
        if {$kind eq "setup"} {
            lassign $arguments data reference limit
        } else {
            lassign $arguments reference data limit
        }
        set want [list [lindex $data 1] [lindex $reference 1] ${kind}_[expr {[lindex $reference 0] eq "negedge" ? "falling" : "rising"}] ""]
        set tables [list [expr {[lindex $data 0] eq "posedge" ? "rise_constraint" : "fall_constraint"}]]
        set values [list $limit]
    } elseif {[regexp {^(?:if \((.*)\) )?\((posedge )?(\w+) => \(?(\w+)[^)]*\)?\) = \((\S+), (\S+)\);$} $item -> condition edge from to rise fall]} {
        set type [expr {$edge eq "" ? "combinational" : "rising_edge"}]
        set want [list $to $from $type $condition]
        set tables {cell_rise cell_fall}
        set values [list $rise $fall]
    } else {
        error "item '$item' is not read by the test"
    }
    foreach arc [dict get $library cells $cell arcs] {
        if {[list [dict get $arc pin] [dict get $arc related] [dict get $arc type] [dict get $arc sdf_cond]] eq $want} {
            return [list $arc $tables $values]
        }
    }
    error "no arc $want in $cell"
}

# Table value at a point named by its variables, and the point's positions
proc entry_at {table point} {
    set value [dict get $table values]
    set positions {}
    foreach axis {1 2} {
        if {![dict exists $table variable_$axis]} {
            continue
        }
        set variable [dict get $table variable_$axis]
        set index [dict get $table index_$axis]
        set position [lsearch -real -exact $index [dict get $point $variable]]
        if {$position < 0} {
            error "[dict get $point $variable] is no $variable of the table"
        }
        lappend positions $position
        set value [lindex $value $position]
    }
    return [list $value $positions]
}

# Every default of a model against the entry that its comment names
#
# Each row is the item, the tables, whether each point is the middle one,
# and whether each written value equals its entry, or 0 for a negative one.
proc check_defaults {path library cell} {
    set rows {}
    foreach pair [specify_pairs $path] {
        lassign $pair comment item
        lassign [named_entries $comment] named negative
        lassign [item_arc $library $cell $item] arc tables values
        if {[lmap entry $named {lindex $entry 0}] ne $tables} {
            error "item '$item' names [lmap entry $named {lindex $entry 0}], expected $tables"
        }
        set middle {}
        set equal {}
        foreach entry $named written $values {
            lassign $entry name point
            set table [dict get $arc tables $name]
            lassign [entry_at $table $point] value positions
            set expected {}
            foreach axis {1 2} {
                if {[dict exists $table index_$axis]} {
                    lappend expected [expr {[llength [dict get $table index_$axis]] / 2}]
                }
            }
            lappend middle [expr {$positions eq $expected}]
            if {$value < 0} {
                lappend equal [expr {$written == 0 && $negative ne "" && $negative == $value}]
            } else {
                lappend equal [expr {$written == $value && $negative eq ""}]
            }
        }
        lappend rows [list $item $tables $middle $equal]
    }
    return $rows
}

# Evaluate a function string by Tcl's expr
proc evaluate_function {text values} {
    set expression [string map {& " && " | " || "} $text]
    dict for {name value} $values {
        set expression [regsub -all "\\m$name\\M" $expression $value]
    }
    return [expr $expression]
}

# Evaluate gate lines in their written order
proc evaluate_gates {lines values} {
    foreach line $lines {
        if {![regexp {^(buf|not|and|or) \((\w+), (.*)\);$} $line -> gate target inputs]} {
            error "gate line '$line' is not read by the test"
        }
        set inputs [lmap input [split $inputs ,] {dict get $values [string trim $input]}]
        switch -- $gate {
            buf { set value [lindex $inputs 0] }
            not { set value [expr {![lindex $inputs 0]}] }
            and { set value [expr {[tcl::mathfunc::min {*}$inputs]}] }
            or  { set value [expr {[tcl::mathfunc::max {*}$inputs]}] }
        }
        dict set values $target $value
    }
    return $values
}

# Compile models with Icarus and return its messages other than the
# expected note that timing checks are not simulated
proc icarus_compile {output args} {
    if {[auto_execok iverilog] eq ""} {
        error "iverilog is not on the PATH, so the models cannot be compiled"
    }
    set status [catch {exec iverilog -gspecify -o $output {*}$args 2>@1} messages]
    set other {}
    foreach line [split $messages \n] {
        if {$line eq "" || [string match "*: warning: Timing checks are not supported." $line]} {
            continue
        }
        lappend other $line
    }
    return [list $status $other]
}

puts "writing the models of the small library"
set small_folder [small_models small]
set small_library [fd::libtiming::read $small]

# The built tt library, or the committed one where none is built
set real_liberty [file join [fd::root] build lib tt_025C_1v80 forgedelay_tt_025C_1v80.lib]
if {![file isfile $real_liberty]} {
    set real_liberty [file join [fd::root] liberty tt_025C_1v80 forgedelay_tt_025C_1v80.lib]
}
puts "writing the models of [fd::relative $real_liberty]"
set real_folder [makeDirectory real]
fd::verilog::write $real_liberty $cells [dict keys $cells] $real_folder

# Defaults
test verilog-1 "each default of the small library is the middle entry that its comment names" -body {
    set rows {}
    foreach cell $small_cells {
        foreach row [check_defaults [model_path $small_folder $cell] $small_library $cell] {
            lappend rows [join $row " | "]
        }
    }
    join $rows \n
} -result {(A => X) = (0.1452, 0.2752); | cell_rise cell_fall | 1 1 | 1 1
if (!A) (SLEEP_B => X) = (0.2092, 0.3382); | cell_rise cell_fall | 1 1 | 1 1
(D => Q) = (0.2732, 0.4152); | cell_rise cell_fall | 1 1 | 1 1
(posedge SLEEP_B => (Q +: D)) = (0.2862, 0.4322); | cell_rise cell_fall | 1 1 | 1 1
$setup(posedge D, negedge SLEEP_B, 0); | rise_constraint | 1 | 1
$setup(negedge D, negedge SLEEP_B, 0.2602); | fall_constraint | 1 | 1
$hold(negedge SLEEP_B, posedge D, 0.0772); | rise_constraint | 1 | 1
$hold(negedge SLEEP_B, negedge D, 0); | fall_constraint | 1 | 1}

test verilog-2 "a table with the load first is named in its own order, at index 2 of 4 loads and 1 of 3 slews" -body {
    lindex [specify_pairs [model_path $small_folder $iso1n]] 1 0
} -result {// tt cell_rise at input_net_transition 0.1 ns, total_output_net_capacitance 0.02 pF and cell_fall at total_output_net_capacitance 0.02 pF, input_net_transition 0.1 ns}

test verilog-3 "the middle entry is found on a 3 by 4 and a 4 by 3 grid" -body {
    set arcs [dict get $small_library cells $latch arcs]
    set rows {}
    foreach arc $arcs {
        if {[dict get $arc type] eq "setup_falling"} {
            foreach name {rise_constraint fall_constraint} {
                lappend rows [fd::verilog::middle [dict get $arc tables $name]]
            }
        }
    }
    set rows
} -result {{point {related_pin_transition 0.1 constrained_pin_transition 0.6} value -0.0001} {point {related_pin_transition 0.3 constrained_pin_transition 0.2} value 0.2602}}

test verilog-4 "a setup limit just below 0 is written as 0 and named, and 0 and just above are written as they are" -body {
    set rows {}
    foreach {name value} {below -0.0001 zero 0.0000 above 0.0001} {
        set path $small
        if {$value ne "-0.0001"} {
            set path [variant $small verilog_setup_$name.lib [list "-0.0039, -0.0001, 0.0303" "-0.0039, $value, 0.0303"]]
        }
        set folder [makeDirectory setup_$name]
        set result [fd::verilog::write $path $cells [list $latch] $folder]
        set pair [lsearch -inline -index 1 [specify_pairs [model_path $folder $latch]] {$setup(posedge D*}]
        lappend rows [list $name [lindex $pair 1] [string match "* is * ns, written as 0 *" [lindex $pair 0]] \
            [lmap row [dict get $result negatives] {list [dict get $row kind] [dict get $row data] [dict get $row value]}]]
    }
    join $rows \n
} -result {below {$setup(posedge D, negedge SLEEP_B, 0);} 1 {{setup {posedge D} -0.0001} {hold {negedge D} -0.0123}}
zero {$setup(posedge D, negedge SLEEP_B, 0);} 0 {{hold {negedge D} -0.0123}}
above {$setup(posedge D, negedge SLEEP_B, 0.0001);} 0 {{hold {negedge D} -0.0123}}}

test verilog-5 "a negative hold is written as 0 with its entry in the comment" -body {
    lindex [specify_pairs [model_path $small_folder $latch]] end
} -result {{// tt fall_constraint at related_pin_transition 0.3 ns, constrained_pin_transition 0.2 ns is -0.0123 ns, written as 0 because a negative limit is illegal} {$hold(negedge SLEEP_B, negedge D, 0);}}

test verilog-6 "the command prints each negative limit as it writes it" -setup {
    set out [makeDirectory command_negative]
    set tt [file join [fd::root] liberty tt_025C_1v80 forgedelay_tt_025C_1v80.lib]
} -body {
    lassign [run verilog -liberty $tt -out $out] status output
    list $status [lsearch -all -inline [split $output \n] "verilog: negative*"] [llength [glob -directory [file join $out verilog] *.v]]
} -cleanup {
    file delete -force $out
} -match glob -result {0 {{verilog: negative limit written as 0: $setup(posedge D, negedge SLEEP_B) of sky130_fd_sc_hd__lpflow_inputisolatch_1, tt rise_constraint at * is -* ns} {verilog: negative limit written as 0: $hold(negedge D, negedge SLEEP_B) of sky130_fd_sc_hd__lpflow_inputisolatch_1, tt fall_constraint at * is -* ns}} 6}

test verilog-7 "every model of the built tt library, or the committed one, takes its named middle entries" -body {
    set library [fd::libtiming::read $real_liberty]
    set bad {}
    set count 0
    foreach cell [dict keys $cells] {
        foreach row [check_defaults [model_path $real_folder $cell] $library $cell] {
            incr count
            lassign $row item tables middle equal
            if {0 in $middle || 0 in $equal} {
                lappend bad "$cell: $row"
            }
        }
    }
    list $count $bad
} -result {14 {}}

test verilog-8 "the first line names the Liberty and the timescale follows" -body {
    lrange [split [fd::slurp [model_path $small_folder $iso1n]] \n] 0 1
} -result {{// Generated by `forgedelay verilog` from tests/cases/verilog_tt.lib (tt_025C_1v80); do not edit} {`timescale 1ns/1ps}}

# Refusals of the writer
test verilog-9 "a missing Liberty fails" -body {
    failure_message {fd::verilog::write [file join $cases nokit_missing.lib] $cells $small_cells [makeDirectory missing]}
} -result {Liberty file tests/cases/nokit_missing.lib not found; the models take their defaults from the tt_025C_1v80 library}

test verilog-10 "a cell missing from the Liberty fails" -body {
    failure_message {fd::verilog::write $small $cells sky130_fd_sc_hd__lpflow_isobufsrc_8 [makeDirectory missing_cell]}
} -result {cell sky130_fd_sc_hd__lpflow_isobufsrc_8 is not in tests/cases/verilog_tt.lib}

test verilog-11 "a missing delay table and a missing constraint table fail" -body {
    set delay [variant $small verilog_no_fall.lib {{cell_fall (delay_4x3)} {cell_falls (delay_4x3)}}]
    set constraint [variant $small verilog_no_hold_rise.lib [list "hold_falling;\n                rise_constraint " "hold_falling;\n                rise_constraints "]]
    list [failure_message {fd::verilog::write $delay $cells [list $latch] [makeDirectory no_fall]}] \
        [failure_message {fd::verilog::write $constraint $cells [list $latch] [makeDirectory no_hold]}]
} -result {{cell sky130_fd_sc_hd__lpflow_inputisolatch_1: the Liberty has no cell_fall table for Q combinational D} {cell sky130_fd_sc_hd__lpflow_inputisolatch_1: the Liberty has no rise_constraint table for D hold_falling SLEEP_B}}

test verilog-12 "a missing arc fails with its condition" -body {
    set path [variant $small verilog_no_when.lib {{when : "!A";} {when : "A";}}]
    failure_message {fd::verilog::write $path $cells [list $iso1n] [makeDirectory no_when]}
} -result {cell sky130_fd_sc_hd__lpflow_inputiso1n_1: the Liberty has no combinational arc from SLEEP_B to X when !A}

test verilog-13 "a Liberty of another corner is refused" -body {
    set path [variant $small verilog_ss.lib {forgedelay_tt_025C_1v80 forgedelay_ss_n40C_1v60}]
    failure_message {fd::verilog::write $path $cells $small_cells [makeDirectory ss]}
} -match glob -result {*verilog_ss.lib is corner ss_n40C_1v60, but the models take their defaults from tt_025C_1v80}

test verilog-14 "the command fails on a missing Liberty and on one without every cell" -setup {
    set out [makeDirectory command_refusals]
} -body {
    list [run verilog -liberty [file join $cases nokit_missing.lib] -out $out] [run verilog -liberty $small -out $out -quiet]
} -cleanup {
    file delete -force $out
} -result {{1 {forgedelay: Liberty file tests/cases/nokit_missing.lib not found; the models take their defaults from the tt_025C_1v80 library}} {1 {forgedelay: cell sky130_fd_sc_hd__lpflow_inputiso0p_1 is not in tests/cases/verilog_tt.lib}}}

# Functions
test verilog-15 "each cell's function is built from gates that agree with it on every input" -body {
    set rows {}
    dict for {cell description} $cells {
        set names [fd::cells::inputs $cells $cell]
        if {[dict exists $description latch]} {
            lappend names {*}[dict get $description latch names]
        }
        dict for {pin info} [dict get $description pins] {
            if {![dict exists $info function]} {
                continue
            }
            set function [dict get $info function]
            lassign [fd::verilog::gates $function $pin $names $cell] wires lines
            set disagree 0
            for {set vector 0} {$vector < (1 << [llength $names])} {incr vector} {
                set values {}
                foreach name $names bit [lrange [split [format %08b $vector] ""] end-[expr {[llength $names] - 1}] end] {
                    dict set values $name $bit
                }
                if {[dict get [evaluate_gates $lines $values] $pin] != [evaluate_function $function $values]} {
                    incr disagree
                }
            }
            lappend rows "[string range $cell 17 end] $function: [join $lines { }] disagree $disagree"
        }
    }
    join $rows \n
} -result {lpflow_inputiso0p_1 (A&!SLEEP): not (X_1, SLEEP); and (X, A, X_1); disagree 0
lpflow_isobufsrc_8 (A&!SLEEP): not (X_1, SLEEP); and (X, A, X_1); disagree 0
lpflow_inputiso1n_1 (A|!SLEEP_B): not (X_1, SLEEP_B); or (X, A, X_1); disagree 0
lpflow_clkbufkapwr_2 (A): buf (X, A); disagree 0
lpflow_lsbuf_lh_isowell_4 (A): buf (X, A); disagree 0
lpflow_inputisolatch_1 IQ: buf (Q, IQ); disagree 0}

test verilog-16 "nested functions merge like operators and keep precedence" -body {
    set rows {}
    foreach text {"!(A|B)&C" "A&B&C" "(A&B)|(C&!A)" "!!A" "A|B&C"} {
        lassign [fd::verilog::gates $text Y {A B C} test] wires lines
        set disagree 0
        for {set vector 0} {$vector < 8} {incr vector} {
            set values [dict create A [expr {$vector & 1}] B [expr {($vector >> 1) & 1}] C [expr {($vector >> 2) & 1}]]
            if {[dict get [evaluate_gates $lines $values] Y] != [evaluate_function $text $values]} {
                incr disagree
            }
        }
        lappend rows "$text: [join $lines { }] disagree $disagree"
    }
    join $rows \n
} -result {!(A|B)&C: or (Y_2, A, B); not (Y_1, Y_2); and (Y, Y_1, C); disagree 0
A&B&C: and (Y, A, B, C); disagree 0
(A&B)|(C&!A): and (Y_1, A, B); not (Y_3, A); and (Y_2, C, Y_3); or (Y, Y_1, Y_2); disagree 0
!!A: not (Y_1, A); not (Y, Y_1); disagree 0
A|B&C: and (Y_1, B, C); or (Y, A, Y_1); disagree 0}

test verilog-17 "a garbled function fails" -body {
    set rows {}
    foreach text {"(A&)" "(A&!SLEEP" "A SLEEP" "A^SLEEP" "" "A)" "&A" "(A&Z)"} {
        lappend rows [failure_message {fd::verilog::gates $text X {A SLEEP} "cell c"}]
    }
    join $rows \n
} -result {cell c: function "(A&)" has ')' where a name, ! or ( should stand
cell c: function "(A&!SLEEP" has the end where ')' should close a parenthesis
cell c: function "A SLEEP" has 'SLEEP' where it should end
cell c: function "A^SLEEP" has '^', which is not a name, !, &, | or a parenthesis
cell c: the function is empty
cell c: function "A)" has ')' where it should end
cell c: function "&A" has '&' where a name, ! or ( should stand
cell c: the function reads Z, which is neither an input nor a state of the cell}

test verilog-18 "a garbled function in the cell list fails the writer" -body {
    set garbled [dict replace $cells $iso1n [dict replace [dict get $cells $iso1n] pins \
        [dict replace [dict get $cells $iso1n pins] X [dict replace [dict get $cells $iso1n pins X] function "(A|!SLEEP_B"]]]]
    failure_message {fd::verilog::write $small $garbled [list $iso1n] [makeDirectory garbled_function]}
} -result {cell sky130_fd_sc_hd__lpflow_inputiso1n_1 pin X: function "(A|!SLEEP_B" has the end where ')' should close a parenthesis}

test verilog-19 "an inner wire that clashes with a pin fails" -body {
    failure_message {fd::verilog::gates "A&!X_1" X {A X_1} "cell c"}
} -result {cell c: the inner wire X_1 would clash with a port or a state of the same name}

# Latch
test verilog-20 "the latch is a UDP, open while SLEEP_B is 1 and holding while it is 0, that drives Q through a gate" -body {
    set text [fd::slurp [model_path $small_folder $latch]]
    list [regexp -inline {primitive \S+ \(IQ, D, SLEEP_B\);} $text] \
        [regexp -all -inline {        [01?] [01x?] : [01?] : [01-];} $text] \
        [regexp -inline {\S+_latch latch \(IQ, D, SLEEP_B\);} $text] [regexp -inline {buf \(Q, IQ\);} $text]
} -result {{{primitive sky130_fd_sc_hd__lpflow_inputisolatch_1_latch (IQ, D, SLEEP_B);}} {{        0 1 : ? : 0;} {        1 1 : ? : 1;} {        ? 0 : ? : -;} {        0 x : 0 : 0;} {        1 x : 1 : 1;}} {{sky130_fd_sc_hd__lpflow_inputisolatch_1_latch latch (IQ, D, SLEEP_B);}} {{buf (Q, IQ);}}}

# Icarus
test verilog-21 "Icarus compiles every written model with -gspecify" -body {
    set rows {}
    foreach path [lsort [glob -directory $real_folder *.v]] {
        lappend rows [list [file tail $path] {*}[icarus_compile [file join [temporaryDirectory] model.vvp] $path]]
    }
    join $rows \n
} -cleanup {
    file delete [file join [temporaryDirectory] model.vvp]
} -result {sky130_fd_sc_hd__lpflow_clkbufkapwr_2.v 0 {}
sky130_fd_sc_hd__lpflow_inputiso0p_1.v 0 {}
sky130_fd_sc_hd__lpflow_inputiso1n_1.v 0 {}
sky130_fd_sc_hd__lpflow_inputisolatch_1.v 0 {}
sky130_fd_sc_hd__lpflow_isobufsrc_8.v 0 {}
sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4.v 0 {}}

test verilog-22 "the latch opens, holds and delays its edges by the specify defaults in Icarus" -setup {
    set bench [makeFile {`timescale 1ns/1ps
module bench;
    reg D, SLEEP_B;
    wire Q;
    sky130_fd_sc_hd__lpflow_inputisolatch_1 dut (.Q(Q), .D(D), .SLEEP_B(SLEEP_B));
    initial begin
        D = 0; SLEEP_B = 1;
        #5 D = 1;
        #5 SLEEP_B = 0;
        #5 D = 0;
        #5 SLEEP_B = 1;
        #5 $finish;
    end
    always @(Q) $display("Q %b at %0.3f", Q, $realtime);
endmodule
} latch_bench.v]
} -body {
    lassign [icarus_compile [file join [temporaryDirectory] latch.vvp] $bench [model_path $small_folder $latch]] status messages
    if {$status || [llength $messages]} {
        error "iverilog: $messages"
    }
    set lines {}
    foreach line [split [exec vvp -n [file join [temporaryDirectory] latch.vvp]] \n] {
        if {[string match "Q *" $line]} {
            lappend lines $line
        }
    }
    join $lines \n
} -cleanup {
    file delete [file join [temporaryDirectory] latch.vvp]
} -result {Q 0 at 0.415
Q 1 at 5.273
Q 0 at 20.432}

# Specify parser
test verilog-23 "each item form gives the key of its SDF entry" -body {
    set rows {}
    foreach statement {
        "(A => X) = (0.1, 0.2)"
        "if (!A) (SLEEP_B => X) = (0.1, 0.2)"
        "if ((A)) ( SLEEP => X ) = ( 1:2:3 , 4:5:6 )"
        "(posedge SLEEP_B => (Q +: D)) = (0.3, 0.4)"
        "(negedge CLK => (Q -: D)) = 0.3"
        "$setup(posedge D, negedge SLEEP_B, 0)"
        "$hold(negedge SLEEP_B, posedge D, 0.01)"
        "$hold (negedge SLEEP_B , negedge D , 1e-3)"
    } {
        lappend rows [fd::specify::item_key $statement]
    }
    join $rows \n
} -result {IOPATH {} {} A X
IOPATH !A {} SLEEP_B X
IOPATH A {} SLEEP X
IOPATH {} posedge SLEEP_B Q
IOPATH {} negedge CLK Q
SETUP posedge D negedge SLEEP_B
HOLD posedge D negedge SLEEP_B
HOLD negedge D negedge SLEEP_B}

test verilog-24 "other statements are not items" -body {
    set rows {}
    foreach statement {
        "(A *> X) = (0.1, 0.2)"
        "(A => X) = (0.1, 0.2, 0.3)"
        "(A => X = (0.1, 0.2)"
        "if () (A => X) = (0.1, 0.2)"
        "if (A (SLEEP => X) = (0.1, 0.2)"
        "$width(posedge SLEEP_B, 0.2)"
        "$setup(posedge D, negedge SLEEP_B)"
        "$setup(posedge D, negedge SLEEP_B, x)"
        "$hold(rising SLEEP_B, posedge D, 0)"
        "specparam tRise = 0.1"
        "(A => X) = (0.1, abc)"
    } {
        lappend rows [list $statement [fd::specify::item_key $statement]]
    }
    lsearch -all -inline -not -index 1 $rows {}
} -result {}

# Mapping
set map_folder [small_models map]

test verilog-25 "the small SDF and models map one to one" -body {
    set result [fd::specify::check $small_sdf $map_folder]
    list [fd::specify::summary $result] [dict get $result failures] [lindex [split [string trim [fd::specify::report [dict create small $result]]] \n] end]
} -result {{2 instances, 8 entries, 8 items, 8 matched one to one, 5 INTERCONNECT entries skipped} {} {result: pass}}

test verilog-26 "an SDF with one extra entry fails, naming it" -body {
    set path [variant $small_sdf verilog_map_extra.sdf {"(IOPATH A X (0.112246" "(IOPATH D X (0.1) (0.2))\n        (IOPATH A X (0.112246"}]
    set result [fd::specify::check $path $map_folder]
    list [fd::specify::passed $result] [dict get $result failures]
} -result {0 {{instance u_iso1 (sky130_fd_sc_hd__lpflow_inputiso1n_1): entry (IOPATH D X) matches 0 specify items}}}

test verilog-27 "an SDF that gives one entry twice fails on the item" -body {
    set path [variant $small_sdf verilog_map_twice.sdf {"(IOPATH D Q (0.120644" "(IOPATH D Q (0.1) (0.2))\n        (IOPATH D Q (0.120644"}]
    dict get [fd::specify::check $path $map_folder] failures
} -result {{instance u_latch (sky130_fd_sc_hd__lpflow_inputisolatch_1): item '(D => Q) = (0.2732, 0.4152);' (line 32) matches 2 SDF entries}}

test verilog-28 "a model with one extra item fails, naming it" -setup {
    set folder [small_models extra_item]
    edit_model $folder $iso1n {"    endspecify" "        (SLEEP_B => X) = (1, 1);\n    endspecify"}
} -body {
    dict get [fd::specify::check $small_sdf $folder] failures
} -result {{instance u_iso1 (sky130_fd_sc_hd__lpflow_inputiso1n_1): item '(SLEEP_B => X) = (1, 1);' (line 20) matches 0 SDF entries}}

test verilog-29 "an entry that matches a duplicated item fails" -setup {
    set folder [small_models duplicated]
    edit_model $folder $iso1n {"(A => X) = (0.1452, 0.2752);" "(A => X) = (0.1452, 0.2752);\n        ( A=>X ) = (1, 2);"}
} -body {
    dict get [fd::specify::check $small_sdf $folder] failures
} -result {{instance u_iso1 (sky130_fd_sc_hd__lpflow_inputiso1n_1): entry (IOPATH A X) matches 2 specify items}}

test verilog-30 "an edge, a condition or a check's edge that differs fails both ways" -body {
    set rows {}
    foreach {name replacements} {
        edge {"(IOPATH (posedge SLEEP_B) Q" "(IOPATH SLEEP_B Q"}
        condition {"(COND !A (IOPATH" "(COND A (IOPATH"}
        check {"(HOLD (posedge D)" "(HOLD (negedge D)"}
    } {
        set path [variant $small_sdf verilog_map_$name.sdf $replacements]
        lappend rows {*}[dict get [fd::specify::check $path $map_folder] failures]
    }
    join $rows \n
} -result {instance u_latch (sky130_fd_sc_hd__lpflow_inputisolatch_1): entry (IOPATH SLEEP_B Q) matches 0 specify items
instance u_latch (sky130_fd_sc_hd__lpflow_inputisolatch_1): item '(posedge SLEEP_B => (Q +: D)) = (0.2862, 0.4322);' (line 34) matches 0 SDF entries
instance u_iso1 (sky130_fd_sc_hd__lpflow_inputiso1n_1): entry (COND A (IOPATH SLEEP_B X)) matches 0 specify items
instance u_iso1 (sky130_fd_sc_hd__lpflow_inputiso1n_1): item 'if (!A) (SLEEP_B => X) = (0.2092, 0.3382);' (line 19) matches 0 SDF entries
instance u_latch (sky130_fd_sc_hd__lpflow_inputisolatch_1): item '$hold(negedge SLEEP_B, posedge D, 0.0772);' (line 40) matches 0 SDF entries
instance u_latch (sky130_fd_sc_hd__lpflow_inputisolatch_1): item '$hold(negedge SLEEP_B, negedge D, 0);' (line 42) matches 2 SDF entries}

test verilog-31 "a garbled specify line fails with its line" -body {
    set rows {}
    foreach {name replacements} {
        width {"    endspecify" "        $width(posedge SLEEP_B, 0.2);\n    endspecify"}
        paren {"(A => X) = (0.1452, 0.2752);" "(A => X = (0.1452, 0.2752);"}
        semicolon {"if (!A) (SLEEP_B => X) = (0.2092, 0.3382);" "if (!A) (SLEEP_B => X) = (0.2092, 0.3382)"}
        endspecify {"    endspecify\n" ""}
    } {
        set folder [small_models garbled_$name]
        edit_model $folder $iso1n $replacements
        lappend rows {*}[dict get [fd::specify::check $small_sdf $folder] failures]
    }
    join $rows \n
} -match glob -result {instance u_iso1 (sky130_fd_sc_hd__lpflow_inputiso1n_1): no model, */garbled_width/sky130_fd_sc_hd__lpflow_inputiso1n_1.v:20: unparsed line in specify: '$width(posedge SLEEP_B, 0.2);'
instance u_iso1 (sky130_fd_sc_hd__lpflow_inputiso1n_1): no model, */garbled_paren/sky130_fd_sc_hd__lpflow_inputiso1n_1.v:17: unparsed line in specify: '(A => X = (0.1452, 0.2752);'
instance u_iso1 (sky130_fd_sc_hd__lpflow_inputiso1n_1): no model, */garbled_semicolon/sky130_fd_sc_hd__lpflow_inputiso1n_1.v:19: unparsed line in specify: 'if (!A) (SLEEP_B => X) = (0.2092, 0.3382)' has no closing ;
instance u_iso1 (sky130_fd_sc_hd__lpflow_inputiso1n_1): no model, */garbled_endspecify/sky130_fd_sc_hd__lpflow_inputiso1n_1.v:15: specify has no endspecify}

test verilog-32 "a missing model file and a CELLTYPE with no model fail" -setup {
    set folder [small_models missing_model]
    file delete [model_path $folder $latch]
} -body {
    set unknown [variant $small_sdf verilog_map_unknown.sdf {{(CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1n_1")} {(CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")}}]
    concat [dict get [fd::specify::check $small_sdf $folder] failures] [dict get [fd::specify::check $unknown $map_folder] failures]
} -match glob -result {{instance u_latch (sky130_fd_sc_hd__lpflow_inputisolatch_1): no model, model file */missing_model/sky130_fd_sc_hd__lpflow_inputisolatch_1.v not found} {instance u_iso1 (sky130_fd_sc_hd__lpflow_inputiso0p_1): no model, model file */map/sky130_fd_sc_hd__lpflow_inputiso0p_1.v not found}}

test verilog-33 "a model file without its module fails" -setup {
    set folder [small_models renamed]
    edit_model $folder $iso1n [list "module $iso1n " "module other "]
} -body {
    dict get [fd::specify::check $small_sdf $folder] failures
} -match glob -result {{instance u_iso1 (sky130_fd_sc_hd__lpflow_inputiso1n_1): no model, */renamed/sky130_fd_sc_hd__lpflow_inputiso1n_1.v: module sky130_fd_sc_hd__lpflow_inputiso1n_1 not found}}

test verilog-34 "a top cell that holds an IOPATH needs a model" -body {
    set path [variant $small_sdf verilog_map_top.sdf {"(INTERCONNECT data1 u_iso1/A" "(IOPATH data1 held (0.1) (0.2))\n        (INTERCONNECT data1 u_iso1/A"}]
    dict get [fd::specify::check $path $map_folder] failures
} -match glob -result {{the top cell (wall): no model, model file */map/wall.v not found}}

test verilog-35 "a missing or garbled SDF fails" -body {
    set garbled [variant $small_sdf verilog_map_garbled.sdf {"(IOPATH A X (0.112246:0.147921:0.235894)" "(IOPATH A X (0.112246:0.147921:0.235894"}]
    list [dict get [fd::specify::check [file join $cases nokit_missing.sdf] $map_folder] failures] \
        [fd::specify::passed [fd::specify::check $garbled $map_folder]]
} -match glob -result {{{the SDF could not be read: SDF file */tests/cases/nokit_missing.sdf not found}} 0}

test verilog-36 "the report ends with result: fail when one set fails, and with no set" -body {
    set good [fd::specify::check $small_sdf $map_folder]
    set bad [fd::specify::check [file join $cases nokit_missing.sdf] $map_folder]
    list [lindex [split [string trim [fd::specify::report [dict create cold $good hot $bad]]] \n] end] \
        [lindex [split [string trim [fd::specify::report [dict create cold $bad hot $good]]] \n] end] \
        [string trim [fd::specify::report {}]]
} -result {{result: fail} {result: fail} {failed: no corner set was checked

result: fail}}

test verilog-37 "the command writes mapping.txt and exits 1 on a failing set" -setup {
    set out [makeDirectory command_mapping]
    file mkdir [file join $out sdf]
    file copy $map_folder [file join $out verilog]
    file copy $small_sdf [file join $out sdf iso_wall_cold.sdf]
    file copy [variant $small_sdf verilog_map_hot.sdf {"(IOPATH A X (0.112246" "(IOPATH D X (0.1) (0.2))\n        (IOPATH A X (0.112246"}] \
        [file join $out sdf iso_wall_hot.sdf]
} -body {
    set cold [run mapping -set cold -out $out]
    set both [run mapping -out $out]
    list $cold [lindex $both 0] [lsearch -all -inline [split [lindex $both 1] \n] "*failed*"] \
        [lindex [split [string trim [fd::slurp [file join $out checks mapping.txt]]] \n] end]
} -cleanup {
    file delete -force $out
} -match glob -result {{0 {mapping: cold: *iso_wall_cold.sdf onto the models in *verilog
mapping: cold: 2 instances, 8 entries, 8 items, 8 matched one to one, 5 INTERCONNECT entries skipped
mapping: result: pass, written to */checks/mapping.txt}} 1 {{mapping: hot: failed: instance u_iso1 (sky130_fd_sc_hd__lpflow_inputiso1n_1): entry (IOPATH D X) matches 0 specify items}} {result: fail}}

cleanupTests
