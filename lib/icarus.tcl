# Icarus Verilog runs

package require forgedelay::util
package require forgedelay::design
package require forgedelay::stimulus
package require forgedelay::sdf_read
package provide forgedelay::icarus 1.0

namespace eval ::fd::icarus {
    variable compiler iverilog
    variable simulator vvp
    variable compile_flags {-gspecify -ginterconnect}

    # Delay selection flag of each field, and the name Icarus gives it
    variable selections {max {-Tmax MAXIMUM} min {-Tmin MINIMUM}}

    variable testbench_module tb
    variable instance dut
    variable compiled iso_wall.vvp

    # Lines that the testbench prints, which are no simulator message
    variable change_pattern {^change (\S+) (\S+) ([01xz])$}
    variable end_pattern {^end (\S+)$}

    # Times of the testbench are written on its 1 ps precision
    variable precision_ns 0.001
}

# Corner of each field, as the SDF's leading comment lines name them
proc ::fd::icarus::sdf_corners {path} {
    if {![file isfile $path]} {
        ::fd::fail "SDF [::fd::relative $path] not found"
    }
    foreach line [split [::fd::slurp $path] \n] {
        if {![string match //* $line]} {
            break
        }
        if {[regexp {from the Liberty of ([^ ,;]+), ([^ ,;]+), ([^ ,;]+)} $line -> min typ max]} {
            return [dict create min $min typ $typ max $max]
        }
    }
    ::fd::fail "[::fd::relative $path] does not name the corners of its fields in its first lines"
}

# Model files of a folder, every *.v in it
proc ::fd::icarus::models {folder} {
    if {![file isdirectory $folder]} {
        ::fd::fail "model folder [::fd::relative $folder] not found"
    }
    set paths [lsort [glob -nocomplain -type f -directory $folder *.v]]
    if {[llength $paths] == 0} {
        ::fd::fail "model folder [::fd::relative $folder] holds no .v file"
    }
    return $paths
}

# Testbench of a mapped netlist driven by a stimulus
#
# netlist is read by fd::design::read_netlist and stimulus by
# fd::stimulus::read. Event N comes at N periods from a fork at time 0, so
# every delay is absolute and no rounding adds up from event to event.
proc ::fd::icarus::testbench {netlist stimulus sdf} {
    variable testbench_module
    variable instance
    variable precision_ns
    if {[regexp {["\\]} $sdf]} {
        ::fd::fail "SDF path '$sdf' holds a quote or a backslash, which the testbench cannot pass to \$sdf_annotate"
    }
    set inputs [::fd::design::ports $netlist input]
    set outputs [::fd::design::ports $netlist output]
    if {[llength $outputs] == 0} {
        ::fd::fail "[dict get $netlist module] has no output to print"
    }

    # Check that every time lies on the 1 ps grid
    set times [lmap event [dict get $stimulus events] {dict get $event time}]
    lappend times [dict get $stimulus end]
    foreach time $times {
        set steps [expr {$time / $precision_ns}]
        if {abs($steps - round($steps)) > 1e-6} {
            ::fd::fail "stimulus time $time ns is not a whole number of ps"
        }
    }

    # Declare the ports and place the design
    set lines [list "`timescale 1ns/1ps" "" "module $testbench_module;"]
    foreach port $inputs {
        lappend lines "    reg $port;"
    }
    foreach port $outputs {
        lappend lines "    wire $port;"
    }
    lappend lines "" "    [dict get $netlist module] $instance ("
    set connections [lmap port [dict keys [dict get $netlist ports]] {format "        .%s(%s)" $port $port}]
    lappend lines [join $connections ",\n"] "    );" ""

    # Annotate, set the start levels, then drive one event a period
    lappend lines "    initial begin" \
        "        \$sdf_annotate(\"$sdf\", $instance);"
    foreach port $inputs {
        lappend lines "        $port = 1'b[dict get $stimulus start $port];"
    }
    lappend lines "    end" "" "    initial fork"
    foreach event [dict get $stimulus events] {
        set level [expr {[dict get $event edge] eq "rise" ? 1 : 0}]
        lappend lines "        #[::fd::num [dict get $event time]] [dict get $event port] = 1'b$level;"
    }
    lappend lines "        #[::fd::num [dict get $stimulus end]] begin" \
        "            \$display(\"end %.4f\", \$realtime);" \
        "            \$finish;" \
        "        end" \
        "    join" ""

    # Print every output change
    foreach port $outputs {
        lappend lines "    always @($port) \$display(\"change %.4f $port %b\", \$realtime, $port);"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# Time unit of a `timescale or SDF TIMESCALE as {MULTIPLIER DIVISOR} to ns
proc ::fd::icarus::unit {text where} {
    if {[catch {::fd::sdf_read::timescale $text $where} scale]} {
        ::fd::fail "$where: time unit '$text' is not 1, 10 or 100 of s, ms, us, ns, ps or fs"
    }
    return $scale
}

# Time unit of every `timescale in a model file, as written
proc ::fd::icarus::model_units {path} {
    set text [::fd::design::strip [::fd::slurp $path]]
    set directives [regexp -all {`timescale\M} $text]
    set units {}
    foreach {match number unit} [regexp -all -inline {`timescale[ \t]+([0-9]+)[ \t]*([A-Za-z]+)[ \t]*/[ \t]*[0-9]+[ \t]*[A-Za-z]+} $text] {
        lappend units $number$unit
    }
    set where [::fd::relative $path]
    if {$directives == 0} {
        ::fd::fail "$where has no `timescale"
    }
    if {[llength $units] != $directives} {
        ::fd::fail "$where has a `timescale that cannot be read"
    }
    foreach text $units {
        unit $text $where
    }
    return $units
}

# Failures of the SDF TIMESCALE against the models' time unit
#
# Icarus reads every SDF value in the model's unit whatever the TIMESCALE
# says, so a differing TIMESCALE would scale no value and pass unseen.
proc ::fd::icarus::timescale_failures {sdf models} {
    set failures {}
    set found {}
    foreach path $models {
        if {[catch {model_units $path} units]} {
            lappend failures $units
            continue
        }
        foreach text $units {
            dict lappend found [unit $text $path] [list $text [::fd::relative $path]]
        }
    }
    if {[dict size $found] > 1} {
        set described {}
        dict for {scale places} $found {
            set files [lsort -unique [lmap place $places {lindex $place 1}]]
            lappend described "[lindex $places 0 0] in [join $files {, }]"
        }
        lappend failures "the models differ in their time unit: [join $described {; }]"
    }
    if {[catch {dict get [::fd::sdf_read::parse $sdf] header TIMESCALE} timescale]} {
        lappend failures "the SDF TIMESCALE cannot be read: $timescale"
    } elseif {[catch {unit $timescale [::fd::relative $sdf]} scale]} {
        lappend failures $scale
    } elseif {[dict size $found] == 1 && ![dict exists $found $scale]} {
        set model_unit [lindex [dict values $found] 0 0 0]
        lappend failures "the SDF TIMESCALE $timescale differs from the models' time unit $model_unit, and Icarus would read every value in $model_unit"
    }
    return $failures
}

# Lines of vvp's output that fail the annotation
#
# Every SDF WARNING and SDF ERROR fails, and so does any other line that
# names an error or a warning, such as vpi_scan's NULL handle that vvp
# prints beside an SDF error. The testbench's own lines are skipped.
proc ::fd::icarus::log_failures {text} {
    variable change_pattern
    variable end_pattern
    set failures {}
    foreach line [split $text \n] {
        if {[regexp $change_pattern $line] || [regexp $end_pattern $line]} {
            continue
        }
        if {[regexp -nocase {\m(errors?|warnings?)\M} $line]} {
            lappend failures [string trim $line]
        }
    }
    return $failures
}

# Annotation check of one run: the vvp log and the TIMESCALE
proc ::fd::icarus::annotation {log sdf models} {
    set failures {}
    if {![file isfile $log]} {
        lappend failures "vvp log [::fd::relative $log] not found"
    } else {
        lappend failures {*}[log_failures [::fd::slurp $log]]
    }
    lappend failures {*}[timescale_failures $sdf $models]
    return $failures
}

# Output edges of vvp's output, and the failures of the run
#
# An output settles from x before the first event. Going to x or z, settling
# first at or after the first event, ending at x or z, or missing the end
# line fails.
proc ::fd::icarus::edges {text outputs first_event} {
    variable change_pattern
    variable end_pattern
    set levels [dict create]
    foreach output $outputs {
        dict set levels $output x
    }
    set settled [dict create]
    set edges {}
    set failures {}
    set ended 0
    foreach line [split $text \n] {
        if {[regexp $end_pattern $line]} {
            set ended 1
            continue
        }
        if {![regexp $change_pattern $line -> time output level]} {
            continue
        }
        if {![dict exists $levels $output] || ![::fd::is_number $time]} {
            lappend failures "cannot read the change line '$line'"
            continue
        }
        set before [dict get $levels $output]
        dict set levels $output $level
        if {$level in {x z}} {
            lappend failures "$output went to $level at $time ns"
        } elseif {$before in {x z}} {
            if {![dict exists $settled $output] && $time >= $first_event} {
                lappend failures "$output settled from $before only at $time ns, after the first event at $first_event ns"
            }
        } else {
            lappend edges [list $output [expr {$level ? "rise" : "fall"}] [expr {double($time)}]]
        }
        if {$level in {0 1}} {
            dict set settled $output 1
        }
    }
    dict for {output level} $levels {
        if {$level in {x z}} {
            lappend failures "$output ends at $level"
        }
    }
    if {!$ended} {
        lappend failures "the simulation did not reach the testbench's end"
    }
    return [list $edges $failures]
}

# Run a program, its output into a log, and return its exit status
proc ::fd::icarus::execute {command log} {
    set executable [auto_execok [lindex $command 0]]
    if {$executable eq ""} {
        ::fd::fail "[lindex $command 0] is not on the PATH"
    }
    if {[catch {exec {*}$executable {*}[lrange $command 1 end] >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        ::fd::fail "[lindex $command 0] did not run: $message"
    }
    return 0
}

# Command as it is recorded, its paths named from the project's root
proc ::fd::icarus::shown {command} {
    return [join [lmap word $command {
        expr {[string match /* $word] ? [::fd::relative $word] : $word}
    }]]
}

# Run one tool of a run and record its command
#
# Returns the exit status, or an empty string when the tool did not run, with
# the reason among the run's failures.
proc ::fd::icarus::step {resultName command log} {
    upvar 1 $resultName result
    dict lappend result commands [shown $command]
    try {
        return [execute $command $log]
    } trap {FORGEDELAY} {message} {
        dict lappend result failures $message
        return ""
    }
}

# One run of a set's SDF on one field
#
# inputs holds sdf, netlist, models (a list of files), stimulus and folder.
# The edges are written only for a run that compiled, ran and annotated
# cleanly, so that no later step reads the edges of a failed run.
proc ::fd::icarus::run {name field inputs} {
    variable compiler
    variable simulator
    variable compile_flags
    variable selections
    variable testbench_module
    variable compiled
    set folder [dict get $inputs folder]
    set sdf [file normalize [dict get $inputs sdf]]
    lassign [dict get $selections $field] flag selection
    set result [dict create set $name field $field selection $selection corner unknown sdf $sdf \
        folder $folder commands {} failures {} edges {} verdict fail]

    # Start from an empty run folder
    file delete -force $folder
    file mkdir $folder
    try {
        set corner [dict get [sdf_corners $sdf] $field]
        dict set result corner $corner
    } trap {FORGEDELAY} {message} {
        dict lappend result failures $message
        return $result
    }
    set netlist_path [file normalize [dict get $inputs netlist]]
    set models [lmap path [dict get $inputs models] {file normalize $path}]
    try {
        set netlist [::fd::design::read_netlist $netlist_path]
        set outputs [::fd::design::ports $netlist output]
        set stimulus [::fd::stimulus::read [dict get $inputs stimulus] [::fd::design::ports $netlist input]]
        set testbench [::fd::write_file [file join $folder tb.v] [testbench $netlist $stimulus $sdf]]
    } trap {FORGEDELAY} {message} {
        dict lappend result failures "the testbench cannot be written: $message"
        return $result
    }

    # Compile with the field's delays
    set program [file join $folder $compiled]
    set command [list $compiler {*}$compile_flags $flag -s $testbench_module -o $program \
        $testbench $netlist_path {*}$models]
    set log [file join $folder iverilog.log]
    set status [step result $command $log]
    if {$status eq ""} {
        return $result
    }
    if {$status != 0} {
        dict lappend result failures "$compiler exited with status $status (log [::fd::relative $log])"
        foreach line [split [::fd::slurp $log] \n] {
            if {[regexp -nocase {error} $line]} {
                dict lappend result failures [string trim $line]
            }
        }
        return $result
    }

    # Simulate, taking the SDF messages into the log
    set command [list $simulator -n $program -sdf-warn]
    set log [file join $folder vvp.log]
    set status [step result $command $log]
    if {$status eq ""} {
        return $result
    }
    if {$status != 0} {
        dict lappend result failures "$simulator exited with status $status (log [::fd::relative $log])"
    }
    dict lappend result failures {*}[annotation $log $sdf $models]

    # Read the output edges
    set first [dict get [lindex [dict get $stimulus events] 0] time]
    lassign [edges [::fd::slurp $log] $outputs $first] edges failures
    dict set result edges $edges
    dict lappend result failures {*}$failures
    if {[llength [dict get $result failures]] == 0} {
        set title "Icarus Verilog output edges of the $name set, $selection field from $corner, SDF [::fd::relative $sdf]"
        ::fd::stimulus::write_edges [file join $folder edges.txt] $title $edges
        dict set result verdict pass
    }
    return $result
}

# Text of the annotation record of every run
proc ::fd::icarus::report {runs} {
    set lines [list "Icarus Verilog runs and their annotation check" ""]
    set result pass
    foreach run $runs {
        lappend lines "run [dict get $run set] [dict get $run field]: [dict get $run selection] field from [dict get $run corner], SDF [::fd::relative [dict get $run sdf]]"
        foreach command [dict get $run commands] {
            lappend lines "  command: $command"
        }
        lappend lines "  edges: [llength [dict get $run edges]]"
        foreach failure [dict get $run failures] {
            lappend lines "  failed: $failure"
        }
        lappend lines "  verdict: [dict get $run verdict]" ""
        if {[dict get $run verdict] ne "pass"} {
            set result fail
        }
    }
    if {[llength $runs] == 0} {
        lappend lines "no run" ""
        set result fail
    }
    lappend lines "result: $result"
    return "[join $lines \n]\n"
}
