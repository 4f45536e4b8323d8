# Benchmark split tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::benchmark

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set recorded [fd::slurp [file join $cases benchmark_tt_025C_1v80.dict]]

# Split of a recorded run

# The case holds the tt_025C_1v80 figures of the benchmark in doc/results.md
# (579.1 CPU-s of ngspice) and the 22 decks of the manifest of that time.
# With a load-only deck of 6.75 CPU-s, loading is 6.75 x 22 = 148.5 CPU-s,
# analysis 579.1 - 148.5 = 430.6 CPU-s, and loading 148.5 / 579.1 = 25.6 %.
test benchmark-1 "the split of a recorded run gives loading as the load-only deck times the decks run" -body {
    set split [fd::benchmark::split_cpu tt_025C_1v80 $recorded 6.75]
    list [dict get $split decks] [format %.2f [dict get $split loading]] [format %.2f [dict get $split analysis]] \
        [fd::benchmark::corner_line tt_025C_1v80 $split]
} -result {22 148.50 430.60 {tt_025C_1v80: model loading 6.75 CPU-s a deck, 148.5 CPU-s for 22 decks (25.6 % of ngspice), analysis 430.6 CPU-s}}

# A second corner of 24 decks and 963.3 CPU-s with a 5.26 CPU-s load gives
# 126.24 CPU-s loading and 837.06 analysis. Both corners together load for
# 274.74 CPU-s (4.6 CPU-min), 17.8 % of 1542.4, and analyse for 1267.66
# CPU-s (21.1 CPU-min), in either order.
test benchmark-2 "the total adds every corner, in either order" -body {
    set slow [dict replace $recorded decks_run 24 usage [dict replace [dict get $recorded usage] cpu_seconds 963.3]]
    set first [fd::benchmark::split_cpu tt_025C_1v80 $recorded 6.75]
    set second [fd::benchmark::split_cpu ss_n40C_1v60 $slow 5.26]
    list [fd::benchmark::total_line [list $first $second]] [fd::benchmark::total_line [list $second $first]]
} -result [lrepeat 2 {model loading in all 2 corners: 4.6 CPU-min (17.8 % of ngspice), analysis 21.1 CPU-min}]

# Analysis share at its limit

# 8 decks and 100.0 CPU-s leave no analysis at 12.5 CPU-s a load
test benchmark-3 "an analysis share just below zero fails, and one at or just above zero passes" -body {
    set result [dict create decks_run 8 usage {cpu_seconds 100.0}]
    set outcomes {}
    foreach load {12.51 12.5 12.49} {
        if {[catch {fd::benchmark::split_cpu tt_025C_1v80 $result $load} split]} {
            lappend outcomes $split
        } else {
            lappend outcomes [format %.2f [dict get $split analysis]]
        }
    }
    set outcomes
} -result {{benchmark: tt_025C_1v80: the load-only deck's 12.51 CPU-s times 8 decks is 100.1 CPU-s, more than the 100.0 CPU-s of ngspice of the whole run, so the load-only figure does not describe this run} 0.00 0.08}

# Missing and garbled inputs

test benchmark-4 "a characterisation without a count of decks run or a CPU time fails, naming the corner" -body {
    set usage [dict get $recorded usage]
    set garbled [list \
        [dict remove $recorded decks_run] [dict replace $recorded decks_run 0] [dict replace $recorded decks_run 22x] \
        [dict replace $recorded usage [dict remove $usage cpu_seconds]] \
        [dict replace $recorded usage [dict replace $usage cpu_seconds 579,1]] \
        [dict replace $recorded usage [dict replace $usage cpu_seconds -1.0]] \
        "seconds 332.9 decks_run"]
    lmap result $garbled {
        catch {fd::benchmark::split_cpu tt_025C_1v80 $result 6.75} message
        set message
    }
} -result [list {*}[lrepeat 3 {benchmark: tt_025C_1v80: the characterisation gives no count of decks run}] \
    {*}[lrepeat 3 {benchmark: tt_025C_1v80: the characterisation gives no CPU time of ngspice}] \
    {benchmark: tt_025C_1v80: the characterisation gives no count of decks run}]

test benchmark-5 "a load figure that is missing, zero or garbled fails" -body {
    lmap load {{} 0 0.0 8,19 nan} {
        catch {fd::benchmark::split_cpu tt_025C_1v80 $recorded $load} message
        set message
    }
} -result [lmap load {{} 0 0.0 8,19 nan} {string cat "benchmark: tt_025C_1v80: '$load' is not the CPU seconds of a load-only deck"}]

# Judging one load-only run

set ran_log [makeFile "Circuit: forgedelay load-only deck at tt_025c_1v80\nfd 0 current = 0.001\nfd end 1\n" load_ran.log]
set short_log [makeFile "Circuit: forgedelay load-only deck at tt_025c_1v80\n" load_short.log]

test benchmark-6 "a load-only run's CPU time is taken just above zero, and a missing, zero or garbled one fails" -body {
    lmap cpu {0.01 8.19 {} 0.0 8,19} {
        catch {fd::benchmark::load_cpu tt_025C_1v80 [dict create status ok cpu $cpu message ""] $ran_log} message
        string map [list $ran_log LOG] $message
    }
} -result {0.01 8.19 {benchmark: tt_025C_1v80: the shell gave no CPU time for the load-only deck ('', LOG)} {benchmark: tt_025C_1v80: the shell gave no CPU time for the load-only deck ('0.0', LOG)} {benchmark: tt_025C_1v80: the shell gave no CPU time for the load-only deck ('8,19', LOG)}}

test benchmark-7 "a failed load-only run, and one whose log stops before its operating point, fail" -body {
    set failed [dict create status failed cpu 7.5 message "ngspice exited with an error (LOG): child process exited abnormally"]
    list [catch {fd::benchmark::load_cpu tt_025C_1v80 $failed $ran_log} message] $message \
        [catch {fd::benchmark::load_cpu tt_025C_1v80 [dict create status ok cpu 7.5 message ""] $short_log} message] \
        [string map [list $short_log LOG] $message]
} -result {1 {benchmark: tt_025C_1v80: the load-only deck failed: ngspice exited with an error (LOG): child process exited abnormally} 1 {benchmark: tt_025C_1v80: the load-only deck did not run its operating point: LOG: no 'fd end' line, so the run did not finish}}

# Load-only deck in ngspice

set scratch [makeDirectory load_only]
set deck [fd::benchmark::load_deck tt_025C_1v80]

test benchmark-8 "the load-only deck loads the corner's models and runs one operating point on one thread" -body {
    set models [dict get [fd::kit::paths] models]
    list [lindex [split $deck \n] 0] \
        [llength [regexp -all -inline -line "^\\.lib \"[string map {. \\.} $models]\" tt\$" $deck]] \
        [regexp -line {^\.temp 25$} $deck] [regexp -line {^\.option gmin=1e-15$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -all -line {^op$} $deck]
} -result {{forgedelay load-only deck at tt_025C_1v80} 1 1 1 1 1}

test benchmark-9 "the load-only deck runs in ngspice at tt_025C_1v80 and gives a positive CPU time" -body {
    set seconds [fd::benchmark::load_seconds [dict create tt_025C_1v80 $deck] 1 [file join $scratch real]]
    set cpu [dict get $seconds tt_025C_1v80]
    puts "load-only deck at tt_025C_1v80: $cpu CPU-s"
    list [dict keys $seconds] [fd::is_number $cpu] [expr {$cpu > 0 && $cpu < 120}]
} -result {tt_025C_1v80 1 1}

test benchmark-10 "a load-only deck whose models file does not exist fails in ngspice, naming the corner" -body {
    set models [dict get [fd::kit::paths] models]
    set broken [string map [list $models [file join [file dirname $models] nokit.lib.spice]] $deck]
    catch {fd::benchmark::load_seconds [dict create tt_025C_1v80 $broken] 1 [file join $scratch broken]} message
    set message
} -match glob -result {benchmark: tt_025C_1v80: the load-only deck failed: ngspice exited with an error (*/logs/tt_025C_1v80.log)*}

# The stand-in ngspice of the runner's tests exits 1 on a deck that names no sleep
proc with_standin {script} {
    global scratch cases
    set bin [file join $scratch standin]
    file mkdir $bin
    file copy -force [file join $cases runner_standin_ngspice.sh] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set kept_path $::env(PATH)
    set ::env(PATH) "$bin:$kept_path"
    unset -nocomplain ::auto_execs(ngspice)
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $kept_path
        unset -nocomplain ::auto_execs(ngspice)
    }
}

test benchmark-11 "a load-only deck whose ngspice exits 1 fails, and one whose ngspice prints no result fails" -body {
    with_standin {
        catch {fd::benchmark::load_seconds [dict create ff_n40C_1v95 $deck] 1 [file join $scratch standin_fails]} failed
        set sleeper "$deck* sleep 0.1\n"
        catch {fd::benchmark::load_seconds [dict create ff_n40C_1v95 $sleeper] 1 [file join $scratch standin_silent]} silent
    }
    list [string match "benchmark: ff_n40C_1v95: the load-only deck failed: ngspice exited with an error*" $failed] \
        [string match "benchmark: ff_n40C_1v95: the load-only deck did not run its operating point: *no 'fd end' line*" $silent]
} -result {1 1}

# Header naming the run

# Run git in a test clone with a fixed identity and no signing
proc git_in {folder args} {
    exec git -C $folder -c init.defaultBranch=main -c user.name=forgedelay -c user.email=forgedelay@localhost \
        -c commit.gpgsign=false {*}$args 2>@1
}

# Write a corner file of a characterisation, last written at the given UTC time
proc corner_file {folder corner written} {
    set path [fd::write_file [file join $folder $corner.dict] $::recorded]
    file mtime $path [clock scan $written -format {%Y-%m-%d %H:%M:%S} -gmt 1]
    return $path
}

set clone [makeDirectory clone]
git_in $clone init -q
git_in $clone commit -q --allow-empty -m "Start the test clone"
set clone_commit [git_in $clone rev-parse --short HEAD]
set clone_char [file join $clone build char]
set late [corner_file $clone_char tt_025C_1v80 "2026-12-20 00:00:00"]
set early [corner_file $clone_char ss_n40C_1v60 "2026-12-19 23:59:59"]
set read [clock scan "2026-12-20 18:34" -format {%Y-%m-%d %H:%M} -gmt 1]

test benchmark-12 "an absolute folder is named within its clone, with the clone's commit and the date of the last corner file in either order" -body {
    puts "test clone at commit $clone_commit"
    list [file pathtype $clone_char] \
        [string map [list $clone_commit COMMIT] [fd::benchmark::header $clone_char [list $early $late] $read]] \
        [string equal [fd::benchmark::header $clone_char [list $late $early] $read] [fd::benchmark::header $clone_char [list $early $late] $read]] \
        [regexp {^[0-9a-f]{4,40}$} $clone_commit]
} -result {absolute {# Generated by forgedelay benchmark from build/char of the clone at commit COMMIT, run on 2026-12-20, read at 2026-12-20 18:34 UTC} 1 1}

test benchmark-13 "a run whose last corner file was written a second before midnight UTC is dated the day before" -body {
    lindex [split [fd::benchmark::header $clone_char [list $early] $read] ,] 1
} -result { run on 2026-12-19}

test benchmark-14 "a folder outside a git tree, a clone without a commit and a missing folder fail" -body {
    set outside [makeDirectory outside]
    set outside_char [file join $outside char]
    corner_file $outside_char tt_025C_1v80 "2026-12-20 00:00:00"
    set empty [makeDirectory empty_clone]
    git_in $empty init -q
    set empty_char [file join $empty build char]
    set empty_corner [corner_file $empty_char tt_025C_1v80 "2026-12-20 00:00:00"]

    # Stop git's search for a tree at the scratch folder, which lies inside the project's own clone
    set ::env(GIT_CEILING_DIRECTORIES) $outside
    try {
        catch {fd::benchmark::header $outside_char [list [file join $outside_char tt_025C_1v80.dict]] $read} no_tree
    } finally {
        unset ::env(GIT_CEILING_DIRECTORIES)
    }
    catch {fd::benchmark::header $empty_char [list $empty_corner] $read} no_commit
    catch {fd::benchmark::header [file join $clone build nochar] [list $late] $read} no_folder
    list [string map [list $outside OUTSIDE] $no_tree] [string map [list $empty EMPTY] $no_commit] [string map [list $clone CLONE] $no_folder]
} -match glob -result {{benchmark: OUTSIDE/char is not in a git tree, so its run cannot be named by a commit (fatal: not a git repository*)} {benchmark: the git tree of EMPTY/build/char gives no commit (fatal: *)} {benchmark: the characterisation folder CLONE/build/nochar is missing}}

test benchmark-15 "git missing from the PATH fails before any folder is read" -body {
    set bin [makeDirectory no_git]
    set kept_path $::env(PATH)
    set ::env(PATH) $bin
    unset -nocomplain ::auto_execs(git)
    try {
        catch {fd::benchmark::header $clone_char [list $late] $read} message
    } finally {
        set ::env(PATH) $kept_path
        unset -nocomplain ::auto_execs(git)
    }
    string map [list $clone CLONE] $message
} -result {benchmark: git is not on the PATH, so the run in CLONE/build/char cannot be named by its commit}

test benchmark-16 "a missing corner file, and no corner file at all, fail" -body {
    set missing [file join $clone_char ff_n40C_1v95.dict]
    catch {fd::benchmark::header $clone_char [list $late $missing] $read} missing_file
    catch {fd::benchmark::header $clone_char {} $read} no_file
    string map [list $clone CLONE] [list $missing_file $no_file]
} -result {{benchmark: CLONE/build/char/ff_n40C_1v95.dict is missing, so the run cannot be dated} {benchmark: no corner file of CLONE/build/char to date the run by}}

cleanupTests
