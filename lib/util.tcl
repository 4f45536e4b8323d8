# forgedelay common helpers

package provide forgedelay::util 1.0

namespace eval ::fd {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable quiet 0
}

# Raise a forgedelay error
proc ::fd::fail {message} {
    return -code error -errorcode {FORGEDELAY} $message
}

# Print one progress line
proc ::fd::say {message} {
    variable quiet
    if {!$quiet} {
        puts stdout $message
        flush stdout
    }
}

proc ::fd::root {} {
    variable root
    return $root
}

# Name a path from the project's root where it lies inside it
proc ::fd::relative {path} {
    set root [file split [::fd::root]]
    set parts [file split [file normalize $path]]
    if {[lrange $parts 0 [llength $root]-1] eq $root && [llength $parts] > [llength $root]} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return [file normalize $path]
}

# Read a whole file, failing with its name
proc ::fd::slurp {path} {
    if {![file isfile $path]} {
        ::fd::fail "file not found: $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Write a file through a temporary name so that a reader never sees half of it
proc ::fd::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $temporary $path
    return $path
}

# Check that a value is a finite real number
proc ::fd::is_number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # Reject NaN and infinities, which string is double accepts
    if {$value != $value || abs($value) > 1e300} {
        return 0
    }

    # Reject integers with a leading zero, which expr reads as octal
    if {[regexp {^\s*[+-]?0[0-9]+\s*$} $value]} {
        return 0
    }
    return 1
}

# Format a number for Liberty and SDF tables
proc ::fd::num {value} {
    return [format %.10g $value]
}

# Verdict at the end of a check's report, pass or fail, or "" without one
proc ::fd::verdict {path} {
    if {![file isfile $path] || ![regexp {(?n)^result: (pass|fail)\s*\Z} [::fd::slurp $path] -> found]} {
        return ""
    }
    return $found
}
