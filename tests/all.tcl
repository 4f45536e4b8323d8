# forgedelay test runner

package require tcltest 2.5
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]

# Take -file PATTERN for this runner and pass the rest to tcltest
set pattern *.test
set options {}
foreach {option value} $argv {
    if {$option eq "-file"} {
        set pattern $value
    } else {
        lappend options $option $value
    }
}

# Keep temporary files out of the source tree
set scratch [file join $top build tests]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0
set failures {}

# Run each test file in its own interpreter and collect its counts
set paths [lsort [glob -nocomplain -directory $here $pattern]]
if {[llength $paths] == 0} {
    puts "no test file matches $pattern"
    puts "0 passed, 1 failed"
    exit 1
}
foreach path $paths {
    set name [file tail $path]
    puts "== $name"
    flush stdout
    set child [interp create]
    $child eval [list set ::argv {}]
    $child eval [list lappend auto_path [file join [file dirname $here] lib]]
    $child eval {package require tcltest 2.5}
    file mkdir [file join $scratch [file rootname $name]]
    $child eval [list tcltest::configure -verbose {start pass fail error} \
        -tmpdir [file join $scratch [file rootname $name]] {*}$options]
    $child eval {
        proc tcltest::cleanupTestsHook {} {
            variable numTests
            set ::__counts [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
        }
    }
    if {[catch {$child eval [list source $path]} message]} {
        puts "$name: error while loading: $message"
        incr failed
        lappend failures "$name (did not load)"
    } elseif {![$child eval {info exists ::__counts}]} {
        puts "$name: ran no cleanupTests"
        incr failed
        lappend failures "$name (no counts)"
    } else {
        lassign [$child eval {set ::__counts}] filePassed fileFailed fileSkipped
        incr passed $filePassed
        incr failed $fileFailed
        if {$fileFailed > 0} {
            lappend failures "$name ($fileFailed failed)"
        }
        # a skipped test is never a pass
        if {$fileSkipped > 0} {
            incr failed $fileSkipped
            lappend failures "$name ($fileSkipped skipped)"
        }
    }
    interp delete $child
}

if {[llength $failures] > 0} {
    puts "failing files: [join $failures {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
