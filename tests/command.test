# Command line tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::util

set forgedelay [file join [fd::root] bin forgedelay]

# Run the command line and return its exit status and output
proc run {args} {
    set status [catch {exec [info nameofexecutable] $::forgedelay {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

test command-1 "a netlist folder that does not exist fails" -body {
    run all -netlists [file join [temporaryDirectory] nokit_netlists]
} -match glob -result {1 {forgedelay: -netlists: */nokit_netlists is not a folder}}

test command-2 "an unknown option fails and prints the usage" -body {
    run all -netlist here
} -match glob -result {1 {forgedelay: unknown option '-netlist'*usage: forgedelay COMMAND*}}

test command-3 "publish refuses a library made from other netlists" -setup {
    set out [makeDirectory publish]
    file mkdir [file join $out char] [file join $out lib tt_025C_1v80]
    fd::write_file [file join $out char tt_025C_1v80.dict] [dict create netlists build/studies/junction_cdl/netlists]
    fd::write_file [file join $out lib tt_025C_1v80 forgedelay_tt_025C_1v80.lib] "library (x) { }\n"
    fd::write_file [file join $out lib tt_025C_1v80 decks.sha256] ""
} -body {
    run publish -corners tt_025C_1v80 -out $out
} -cleanup {
    file delete -force $out
} -match glob -result {1 {forgedelay: tt_025C_1v80: the library in */lib/tt_025C_1v80 was made from build/studies/junction_cdl/netlists, and liberty/ holds only libraries of netlists/plain}}

cleanupTests
