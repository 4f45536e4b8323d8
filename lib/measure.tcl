# Measurement parser

package require forgedelay::util
package provide forgedelay::measure 1.0

namespace eval ::fd::measure {}

# Read the result lines of a deck's log
#
# Every point prints "fd POINT NAME = VALUE" and the deck ends with
# "fd end COUNT". A missing, failed or unparsable value fails the whole deck,
# because ngspice prints an empty value where a .measure failed.
proc ::fd::measure::parse {text expected {source log}} {
    lassign [result_lines $text $source] results count

    foreach line [split $text \n] {
        screen $line $source
    }

    # Check that the deck ran to its end and gave every value
    if {$count eq ""} {
        ::fd::fail "$source: no 'fd end' line, so the run did not finish"
    }
    if {$count != [dict size $expected]} {
        ::fd::fail "$source: the deck ended after $count points, [dict size $expected] expected"
    }
    dict for {point names} $expected {
        foreach name $names {
            if {![dict exists $results $point $name]} {
                ::fd::fail "$source: .measure $name failed at point $point (no value printed)"
            }
        }
    }
    dict for {point values} $results {
        if {![dict exists $expected $point]} {
            ::fd::fail "$source: result for unexpected point $point"
        }
        foreach name [dict keys $values] {
            if {$name ni [dict get $expected $point]} {
                ::fd::fail "$source: unexpected result $name at point $point"
            }
        }
    }
    return $results
}

# Write results back as result lines, the form that the cache keeps
proc ::fd::measure::format_results {results} {
    set lines {}
    dict for {point values} $results {
        dict for {name value} $values {
            lappend lines "fd $point $name = $value"
        }
    }
    lappend lines "fd end [dict size $results]"
    return [join $lines \n]\n
}

# Refuse a log line in which ngspice warned, because it may have dropped a card
#
# The kit's ss models trip BSIM4's parameter check ("Warning: Eta0 =
# -0.0286127 is negative.") at every analysis, so that form alone passes.
proc ::fd::measure::screen {line source} {
    set line [string trim $line]
    if {[regexp {^Warning: [A-Za-z][A-Za-z0-9_]* = \S+ is negative\.$} $line]} {
        return
    }
    if {[regexp -nocase {^(warning|error|fatal)\M} $line]} {
        ::fd::fail "$source: ngspice reported '$line'"
    }

    # An aborted analysis prints on the end of another line
    if {[regexp -nocase {timestep too small.*|simulation\(s\) aborted} $line message]} {
        ::fd::fail "$source: ngspice aborted an analysis: '$message'"
    }
}

# Read every "fd POINT NAME = VALUE" line and the "fd end COUNT" line
#
# Returns {results count}. An empty value is a failed .measure, which
# fails unless empty is set, and then stays empty.
proc ::fd::measure::result_lines {text source {place "at point"} {empty 0}} {
    set results {}
    set count ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![string match "fd *" $line]} {
            continue
        }
        if {[regexp {^fd end (\d+)$} $line -> count]} {
            continue
        }
        if {![regexp {^fd (\d+) ([A-Za-z_][A-Za-z0-9_]*) =\s*(.*)$} $line -> point name value]} {
            ::fd::fail "$source line $number: unparsed result line '$line'"
        }
        set value [string trim $value]
        if {$value eq ""} {
            if {!$empty} {
                ::fd::fail "$source: .measure $name failed $place $point"
            }
        } elseif {![::fd::is_number $value]} {
            ::fd::fail "$source line $number: $name $place $point is '$value', not a number"
        }
        if {[dict exists $results $point $name]} {
            ::fd::fail "$source line $number: $name $place $point is printed twice"
        }
        dict set results $point $name $value
    }
    return [list $results $count]
}
