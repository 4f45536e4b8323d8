# Manifest tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::manifest

set work [makeDirectory manifest]
set corner tt_025C_1v80
set committed [file join [fd::root] liberty $corner]

# Count the committed corner's decks, which change whenever it is published again
set deck_count 0
foreach line [split [fd::slurp [file join $committed manifest.sha256]] \n] {
    if {[lindex $line 1] eq "deck"} {
        incr deck_count
    }
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# Copy what the command reads into a scratch project, with one committed corner
proc project {name} {
    set top [file join $::work $name]
    file mkdir [file join $top liberty] [file join $top netlists]
    foreach folder {bin lib cells decks signoff} {
        file copy [file join [fd::root] $folder] [file join $top $folder]
    }
    file copy [file join [fd::root] netlists plain] [file join $top netlists plain]
    file copy $::committed [file join $top liberty $::corner]
    return $top
}

# Run a scratch project's manifest command and return its exit status and output
proc run {top args} {
    puts "running forgedelay manifest in [file tail $top]"
    set status [catch {exec [info nameofexecutable] [file join $top bin forgedelay] manifest {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# Change one byte of a file in place
proc change_byte {path offset} {
    set channel [open $path r+]
    fconfigure $channel -translation binary
    seek $channel $offset
    set byte [read $channel 1]
    seek $channel $offset
    puts -nonewline $channel [expr {$byte eq "x" ? "y" : "x"}]
    close $channel
}

# Lines of the output that report a row or a verdict
proc verdicts {output} {
    lmap line [split $output \n] {
        if {![regexp {: (deck|model|liberty)[ :]|manifest check|failed:} $line]} {
            continue
        }
        set line
    }
}

# A manifest with one row of each kind, and lines to put in it
set digest [string repeat a 64]
proc manifest_file {name lines} {
    set path [file join $::work $name]
    fd::write_file $path [join $lines \n]\n
    return $path
}
set good_rows [list "# comment" "$digest  deck  tt/a.sp" "$digest  model  libs.tech/x.spice" "$digest  liberty  forgedelay_tt.lib"]

test manifest-1 "a manifest reads as kind, name and digest rows" -body {
    fd::manifest::read [manifest_file good $good_rows]
} -result [list [list deck tt/a.sp $digest] [list model libs.tech/x.spice $digest] [list liberty forgedelay_tt.lib $digest]]

test manifest-2 "a garbled line, an unknown kind and a short digest fail" -body {
    list [failure {fd::manifest::read [manifest_file garbled [linsert $good_rows 1 "not a row"]]}] \
        [failure {fd::manifest::read [manifest_file kind [linsert $good_rows 1 "$digest  wave  a.raw"]]}] \
        [failure {fd::manifest::read [manifest_file short [linsert $good_rows 1 "[string repeat a 63]  deck  b.sp"]]}]
} -match glob -result {{FORGEDELAY {*garbled line 2 is not DIGEST  KIND  NAME*}} {FORGEDELAY {*kind line 2 is not DIGEST*}} {FORGEDELAY {*short line 2 is not DIGEST*}}}

test manifest-3 "a manifest without model rows, a row listed twice and a missing manifest fail" -body {
    list [failure {fd::manifest::read [manifest_file no_model [lreplace $good_rows 2 2]]}] \
        [failure {fd::manifest::read [manifest_file twice [linsert $good_rows 1 "$digest  deck  tt/a.sp"]]}] \
        [failure {fd::manifest::read [file join $work absent.sha256]}]
} -match glob -result {{FORGEDELAY {*no_model lists no model}} {FORGEDELAY {*twice line 3: deck tt/a.sp is listed twice}} {FORGEDELAY {manifest */absent.sha256 is missing}}}

test manifest-4 "comparison names rows that differ, are missing or are extra" -body {
    set listed [list [list deck a.sp 1] [list deck b.sp 2] [list deck c.sp 3] [list model m 4]]
    fd::manifest::compare $listed [list [list a.sp 1] [list b.sp 9] [list d.sp 5]] deck
} -result {{deck a.sp match} {deck b.sp differs} {deck c.sp missing} {deck d.sp extra}}

test manifest-5 "a check with a failure or without rows does not pass" -body {
    list [fd::manifest::passed {rows {{deck a.sp match}} failures {}}] \
        [fd::manifest::passed {rows {{deck a.sp match}} failures {broken}}] \
        [fd::manifest::passed {rows {} failures {}}] \
        [fd::manifest::passed {rows {{deck a.sp match} {model m differs}} failures {}}]
} -result {1 0 0 0}

test manifest-6 "the record of later rounds reads back as written" -body {
    set later [dict create cells [list cell_a cell_b] decks [list [list a.round2 cell_a/A-X 2 {{0.1 0.2} {0.3 0.4}}]]]
    set path [file join $work later.txt]
    fd::write_file $path [fd::manifest::later_text tt $later]
    set read [fd::manifest::read_later $path]
    list [string equal [dict get $read cells] [dict get $later cells]] [string equal [dict get $read decks] [dict get $later decks]]
} -result {1 1}

test manifest-7 "a garbled record, one without cells and a missing one fail" -body {
    set garbled [manifest_file later_garbled [list "cells {a b}" "deck a.round2 a/A-X 2"]]
    set no_cells [manifest_file later_no_cells [list "deck a.round2 a/A-X 2 {}"]]
    list [failure {fd::manifest::read_later $garbled}] [failure {fd::manifest::read_later $no_cells}] \
        [failure {fd::manifest::read_later [file join $work absent.txt]}]
} -match glob -result {{FORGEDELAY {*line 2 is neither one cells line nor a deck line*}} {FORGEDELAY {*later_no_cells has no cells line}} {FORGEDELAY {record of later rounds */absent.txt is missing}}}

test manifest-8 "the tt corner's record makes its later rounds again, and a changed point changes its deck" -body {
    set later [fd::manifest::read_later [file join $committed later_rounds.txt]]
    set decks [fd::char::replay $corner $later]
    set entry [lindex [dict get $later decks] 0]
    set points [lindex $entry 3]
    set moved [lreplace $points 0 0 [list [expr {[lindex $points 0 0] * 1.01}] [lindex $points 0 1]]]
    dict set later decks [list [lreplace $entry 3 3 $moved]]
    set changed [lindex [fd::char::replay $corner $later] end]
    set name "$corner/[lindex $entry 0].sp"
    list [expr {[llength $decks] > 20}] [lindex $changed 0] [expr {[lindex $changed 1] ne [lindex [lsearch -inline -index 0 $decks $name] 1]}]
} -match glob -result {1 tt_025C_1v80/*.round2.sp 1}

test manifest-9 "a record naming an arc that the plan lacks fails" -body {
    set later [dict create cells [list sky130_fd_sc_hd__lpflow_inputiso0p_1] decks [list [list x.round2 sky130_fd_sc_hd__lpflow_inputiso0p_1/B-X 2 {{0.1 0.2}}]]]
    failure {fd::char::replay $corner $later}
} -match glob -result {FORGEDELAY {*names sky130_fd_sc_hd__lpflow_inputiso0p_1/B-X, which the plan of today's cell list lacks}}

# The committed corner passes, and one byte changed in its Liberty, in a model
# file of a copied kit or in a deck template fails it
test manifest-10 "the committed corner passes the command, which checks every committed corner by default" -setup {
    set top [project clean]
} -body {
    lassign [run $top] status output
    list $status [verdicts $output]
} -result [list 0 [list "tt_025C_1v80: deck: $deck_count of $deck_count match" {tt_025C_1v80: model: 194 of 194 match} {tt_025C_1v80: liberty: 1 of 1 match} {tt_025C_1v80: manifest check pass}]]

test manifest-11 "one byte changed in the committed Liberty fails the command" -setup {
    set top [project liberty]
    change_byte [file join $top liberty $corner forgedelay_$corner.lib] 200
} -body {
    lassign [run $top -corners committed] status output
    list $status [verdicts $output]
} -result [list 1 [list {tt_025C_1v80: liberty forgedelay_tt_025C_1v80.lib: differs} "tt_025C_1v80: deck: $deck_count of $deck_count match" {tt_025C_1v80: model: 194 of 194 match} {tt_025C_1v80: liberty: 0 of 1 match} {tt_025C_1v80: manifest check FAIL}]]

# The copied kit moves the model path that each deck names, so every deck differs too
test manifest-12 "one byte changed in a model file fails the command and names the file" -setup {
    set top [project model]
    set kit [file join $work model_pdk sky130A]
    file mkdir [file join $kit libs.ref] [file join $kit libs.tech]
    foreach library {sky130_fd_sc_hd sky130_fd_pr} {
        file link -symbolic [file join $kit libs.ref $library] [file join /opt/pdk/sky130A libs.ref $library]
    }
    file copy [file join /opt/pdk/sky130A libs.tech combined] [file join $kit libs.tech combined]
    change_byte [file join $kit libs.tech combined continuous parameters_fet_tt.spice] 40
    set kept [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) [file join $work model_pdk]
} -body {
    lassign [run $top -corners $corner] status output
    set lines [verdicts $output]
    list $status [lsearch -all -inline $lines *model*] [lindex $lines end]
} -cleanup {
    set ::env(PDK_ROOT) $kept
} -result {1 {{tt_025C_1v80: model libs.tech/combined/continuous/parameters_fet_tt.spice: differs} {tt_025C_1v80: model: 193 of 194 match}} {tt_025C_1v80: manifest check FAIL}}

test manifest-13 "one byte changed in a deck template fails the command" -setup {
    set top [project template]
    set template [file join $top decks capacitance_point.sp]
    fd::write_file $template "[fd::slurp $template]* one more line\n"
} -body {
    lassign [run $top -corners $corner] status output
    list $status [lindex [verdicts $output] end-3] [lindex [verdicts $output] end]
} -match glob -result [list 1 "tt_025C_1v80: deck: * of $deck_count match" {tt_025C_1v80: manifest check FAIL}]

test manifest-14 "the command fails when no corner is committed, and on a corner without a manifest" -setup {
    set top [project empty]
    file delete [file join $top liberty $corner manifest.sha256]
} -body {
    list [run $top] [lindex [run $top -corners $corner] 0]
} -match glob -result {{1 {forgedelay: no corner under liberty/ has a manifest}} 1}

# Lines of the output that report code rows, a failure or the verdict
proc code_verdicts {output} {
    lmap line [split $output \n] {
        if {![regexp {: code[ :]|manifest check|failed:} $line]} {
            continue
        }
        set line
    }
}

# Write a scratch project's manifest with its own code, as forgedelay liberty
# would, from the committed Liberty and the decks that the record makes today
proc written_project {name} {
    set top [project $name]
    puts "writing the manifest of $::corner in $name"
    set script {
        lassign $argv top corner
        lappend auto_path [file join $top lib]
        package require forgedelay::manifest
        set folder [file join [fd::root] liberty $corner]
        set decks {}
        foreach pair [fd::char::replay $corner [fd::manifest::read_later [file join $folder later_rounds.txt]]] {
            lassign $pair deck digest
            lappend decks $digest $deck
        }
        set settings [fd::deck::corner $corner [fd::kit::header $corner]]
        fd::write_file [file join $folder manifest.sha256] \
            [fd::manifest::text $settings $decks [file join $folder forgedelay_$corner.lib]]
    }
    set path [file join $::work write_manifest.tcl]
    fd::write_file $path $script
    exec [info nameofexecutable] $path $top $::corner
    return $top
}

set code_names [list decks/search_delay_margin.sp decks/search_hold.sp decks/search_hold_margin.sp decks/search_point.sp \
    decks/search_pulse.sp decks/search_reference.sp decks/search_setup.sp lib/constraint.tcl lib/constraint_grid.tcl lib/table.tcl]

test manifest-15 "the refinement and search code is named by its path in the project, and a code row reads back" -body {
    set files [fd::manifest::code]
    set table [lsearch -inline -index 0 -exact $files lib/table.tcl]
    set rows [fd::manifest::read [manifest_file code [linsert $good_rows end "$digest  code  lib/table.tcl"]]]
    list [lmap file $files {lindex $file 0}] \
        [string equal [lindex $table 1] [::sha2::sha256 -hex -filename [file join [fd::root] lib table.tcl]]] \
        [lindex $rows end]
} -result [list $code_names 1 [list code lib/table.tcl $digest]]

test manifest-16 "a code name that finds no file fails the writer, and the check leaves it out to report it missing" -setup {
    set kept $fd::manifest::code
    set fd::manifest::code {lib/table.tcl lib/absent_refinement.tcl}
} -body {
    list [failure {fd::manifest::code}] [lmap file [fd::manifest::code 0] {lindex $file 0}]
} -cleanup {
    set fd::manifest::code $kept
} -match glob -result {{FORGEDELAY {no file of the refinement and search code matches */lib/absent_refinement.tcl}} lib/table.tcl}

test manifest-17 "a manifest written in a copy of the project holds its code and passes there" -setup {
    set top [written_project written]
} -body {
    set rows [lsearch -all -inline [split [fd::slurp [file join $top liberty $corner manifest.sha256]] \n] "*  code  *"]
    lassign [run $top -corners $corner] status output
    list [lmap row $rows {lindex $row 2}] $status [code_verdicts $output] [lsearch -inline [verdicts $output] *deck:*]
} -result [list $code_names 0 {{tt_025C_1v80: code: 10 of 10 match} {tt_025C_1v80: manifest check pass}} "tt_025C_1v80: deck: $deck_count of $deck_count match"]

# No deck loads the grid refinement, so only its own row can catch the change
test manifest-18 "one byte changed in the constraint grid refinement fails the command and names the file" -setup {
    set top [written_project grid]
    # Change a letter of the title, so that the code still runs
    change_byte [file join $top lib constraint_grid.tcl] 2
} -body {
    lassign [run $top -corners $corner] status output
    list $status [code_verdicts $output] [lsearch -inline [verdicts $output] *deck:*]
} -result [list 1 {{tt_025C_1v80: code lib/constraint_grid.tcl: differs} {tt_025C_1v80: code: 9 of 10 match} {tt_025C_1v80: manifest check FAIL}} "tt_025C_1v80: deck: $deck_count of $deck_count match"]

test manifest-19 "a removed search template fails the command and names the file" -setup {
    set top [written_project removed]
    file delete [file join $top decks search_hold_margin.sp]
} -body {
    lassign [run $top -corners $corner] status output
    set lines [code_verdicts $output]
    list $status [lrange $lines 0 1] [lindex $lines end]
} -result {1 {{tt_025C_1v80: code decks/search_hold_margin.sp: missing} {tt_025C_1v80: code: 9 of 10 match}} {tt_025C_1v80: manifest check FAIL}}

test manifest-20 "an extra search template fails the command and names the file" -setup {
    set top [written_project extra]
    file copy [file join $top decks search_setup.sp] [file join $top decks search_extra.sp]
} -body {
    lassign [run $top -corners $corner] status output
    list $status [code_verdicts $output]
} -result {1 {{tt_025C_1v80: code decks/search_extra.sp: extra} {tt_025C_1v80: code: 10 of 11 match} {tt_025C_1v80: manifest check FAIL}}}

test manifest-21 "a manifest without code lines fails the command and asks for the corner again" -setup {
    set top [written_project no_code]
    set path [file join $top liberty $corner manifest.sha256]
    fd::write_file $path [join [lsearch -all -inline -not [split [fd::slurp $path] \n] "*  code  *"] \n]
} -body {
    lassign [run $top -corners $corner] status output
    list $status [code_verdicts $output] [lsearch -inline [verdicts $output] *deck:*]
} -match glob -result [list 1 {{tt_025C_1v80: code: 0 of 0 match} {tt_025C_1v80: failed: */liberty/tt_025C_1v80/manifest.sha256 lists no refinement and search code; characterise and publish the corner again} {tt_025C_1v80: manifest check FAIL}} "tt_025C_1v80: deck: $deck_count of $deck_count match"]

cleanupTests
