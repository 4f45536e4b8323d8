# Benchmark split of model loading and analysis

package require forgedelay::util
package require forgedelay::kit
package require forgedelay::deck
package require forgedelay::measure
package require forgedelay::runner
package provide forgedelay::benchmark 1.0

namespace eval ::fd::benchmark {}

# Fill the load-only deck of one corner
proc ::fd::benchmark::load_deck {name} {
    set paths [::fd::kit::paths]
    set corner [::fd::deck::corner $name [::fd::kit::header $name]]
    return [::fd::deck::fill load_only.sp [dict create \
        CORNER $name NGSPICE [::fd::deck::simulator] MODELS [dict get $paths models] \
        PROCESS [dict get $corner process] TEMPERATURE [dict get $corner temperature]]]
}

# Run the load-only deck of each corner on a pool of workers, and return its CPU seconds by corner
#
# ngspice's own rusage gives elapsed time on this OpenMP build, so the CPU
# time is taken from the shell's times, as for every deck of a characterisation.
proc ::fd::benchmark::load_seconds {decks workers folder} {
    set jobs {}
    dict for {corner text} $decks {
        set path [::fd::write_file [file join $folder decks $corner.sp] $text]
        lappend jobs [dict create name $corner deck $path log [file join $folder logs $corner.log]]
    }
    set runs [::fd::runner::run $jobs $workers [file join $folder runs]]

    set seconds {}
    foreach job $jobs {
        set corner [dict get $job name]
        dict set seconds $corner [load_cpu $corner [dict get $runs $corner] [dict get $job log]]
    }
    return $seconds
}

# Take the CPU seconds of one load-only run, failing unless it ran to its end and was timed
proc ::fd::benchmark::load_cpu {corner run log} {
    if {[dict get $run status] ne "ok"} {
        ::fd::fail "benchmark: $corner: the load-only deck failed: [dict get $run message]"
    }
    if {[catch {::fd::measure::parse [::fd::slurp $log] {0 current} $log} message]} {
        ::fd::fail "benchmark: $corner: the load-only deck did not run its operating point: $message"
    }
    set cpu [dict get $run cpu]
    if {![::fd::is_number $cpu] || $cpu <= 0} {
        ::fd::fail "benchmark: $corner: the shell gave no CPU time for the load-only deck ('$cpu', $log)"
    }
    return $cpu
}

# Read the decks run and their ngspice CPU seconds from a corner's characterisation
proc ::fd::benchmark::run_figures {corner result} {
    if {[catch {dict get $result decks_run} decks] || ![string is integer -strict $decks] || $decks < 1} {
        ::fd::fail "benchmark: $corner: the characterisation gives no count of decks run"
    }
    if {[catch {dict get $result usage cpu_seconds} cpu] || ![::fd::is_number $cpu] || $cpu < 0} {
        ::fd::fail "benchmark: $corner: the characterisation gives no CPU time of ngspice"
    }
    return [list $decks $cpu]
}

# Split a corner's ngspice CPU into model loading and analysis
#
# Every deck loads the models once, so loading is the load-only deck's CPU
# times the decks run, and analysis is the rest.
proc ::fd::benchmark::split_cpu {corner result load} {
    lassign [run_figures $corner $result] decks cpu
    if {![::fd::is_number $load] || $load <= 0} {
        ::fd::fail "benchmark: $corner: '$load' is not the CPU seconds of a load-only deck"
    }
    set loading [expr {$load * $decks}]
    set analysis [expr {$cpu - $loading}]
    if {$analysis < 0} {
        ::fd::fail [format "benchmark: %s: the load-only deck's %.2f CPU-s times %d decks is %.1f CPU-s, more than the %.1f CPU-s of ngspice of the whole run, so the load-only figure does not describe this run" \
            $corner $load $decks $loading $cpu]
    }
    return [dict create load $load decks $decks cpu $cpu loading $loading analysis $analysis]
}

# Format one corner's split
proc ::fd::benchmark::corner_line {corner split} {
    set loading [dict get $split loading]
    return [format "%s: model loading %.2f CPU-s a deck, %.1f CPU-s for %d decks (%.1f %% of ngspice), analysis %.1f CPU-s" \
        $corner [dict get $split load] $loading [dict get $split decks] \
        [expr {100.0 * $loading / [dict get $split cpu]}] [dict get $split analysis]]
}

# Sum the split of every corner
proc ::fd::benchmark::total_line {splits} {
    set loading 0.0
    set analysis 0.0
    set cpu 0.0
    foreach split $splits {
        set loading [expr {$loading + [dict get $split loading]}]
        set analysis [expr {$analysis + [dict get $split analysis]}]
        set cpu [expr {$cpu + [dict get $split cpu]}]
    }
    return [format "model loading in all %d corners: %.1f CPU-min (%.1f %% of ngspice), analysis %.1f CPU-min" \
        [llength $splits] [expr {$loading / 60.0}] [expr {100.0 * $loading / $cpu}] [expr {$analysis / 60.0}]]
}

# Line of git's output that gives the reason it failed
proc ::fd::benchmark::git_error {output} {
    set lines [split [string trim $output] \n]
    set fatal [lsearch -inline -glob $lines fatal:*]
    return [expr {$fatal ne "" ? $fatal : [lindex $lines 0]}]
}

# First line of benchmark.txt: the folder of the characterisation in its git tree, the tree's commit and the run's date
#
# The characterisation records no date, so the run is dated by the last of
# its corner files to be written.
proc ::fd::benchmark::header {folder paths read} {
    if {[auto_execok git] eq ""} {
        ::fd::fail "benchmark: git is not on the PATH, so the run in $folder cannot be named by its commit"
    }
    if {![file isdirectory $folder]} {
        ::fd::fail "benchmark: the characterisation folder $folder is missing"
    }

    # Name the folder within its tree and the tree's commit
    if {[catch {exec git -C $folder rev-parse --show-prefix} prefix]} {
        ::fd::fail "benchmark: $folder is not in a git tree, so its run cannot be named by a commit ([git_error $prefix])"
    }
    set prefix [string trimright $prefix /]
    if {$prefix eq ""} {
        set prefix .
    }
    if {[catch {exec git -C $folder rev-parse --short HEAD} commit] || ![regexp {^[0-9a-f]{4,40}$} $commit]} {
        ::fd::fail "benchmark: the git tree of $folder gives no commit ([git_error $commit])"
    }

    # Date the run by its last corner file
    if {[llength $paths] == 0} {
        ::fd::fail "benchmark: no corner file of $folder to date the run by"
    }
    set written 0
    foreach path $paths {
        if {![file isfile $path]} {
            ::fd::fail "benchmark: $path is missing, so the run cannot be dated"
        }
        set written [expr {max($written, [file mtime $path])}]
    }
    return [format "# Generated by forgedelay benchmark from %s of the clone at commit %s, run on %s, read at %s UTC" \
        $prefix $commit [clock format $written -format %Y-%m-%d -gmt 1] [clock format $read -format {%Y-%m-%d %H:%M} -gmt 1]]
}
