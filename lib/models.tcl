# Model files of a deck

package require forgedelay::util
package provide forgedelay::models 1.0

namespace eval ::fd::models {}

# Join a relative path to a folder, folding . and .. without touching the disk
#
# file normalize would follow symbolic links, so a kit copied with links
# would name its files under the linked folder instead of its own. A relative
# folder keeps the .. that it begins with, and no later .. may climb above
# them or above the root, because the folded path would then name another file.
proc ::fd::models::join_path {folder path} {
    set asked [file join $folder $path]
    set parts [file split $asked]

    # Fix the part that no .. may remove
    if {[file pathtype $asked] eq "relative"} {
        set floor 0
        foreach part [file split $folder] {
            if {$part eq ".."} {
                incr floor
            } elseif {$part ne "."} {
                break
            }
        }
        set kept {}
        set top "the start of the relative folder $folder"
    } else {
        set floor 1
        set kept [list [lindex $parts 0]]
        set parts [lrange $parts 1 end]
        set top "the root"
    }

    # Fold the rest
    foreach part $parts {
        switch -- $part {
            . {}
            .. {
                if {[llength $kept] > $floor} {
                    set kept [lrange $kept 0 end-1]
                } elseif {[llength $kept] < $floor} {
                    lappend kept $part
                } else {
                    ::fd::fail "path $asked climbs above $top"
                }
            }
            default { lappend kept $part }
        }
    }
    if {[llength $kept] == 0} {
        return .
    }
    return [file join {*}$kept]
}

# Dot statement lines of a model file, the first word lowered
#
# Only the lines that start with a dot are split out, because the device
# models run to 2 MB.
proc ::fd::models::statements {path} {
    set text [::fd::slurp $path]
    set lines {}
    set number 1
    set counted 0
    foreach span [regexp -all -indices -inline -line {^[ \t]*\.[^\n]*$} $text] {
        lassign $span start end
        set line [string trim [string range $text $start $end]]
        incr number [regexp -all {\n} [string range $text $counted $start]]
        set counted [expr {$start + 1}]
        lappend lines [list $number [string tolower [lindex [split $line] 0]] $line]
    }
    return $lines
}

# Words of a statement, quotes removed
proc ::fd::models::words {text where} {
    if {[catch {set words [regexp -all -inline {"[^"]*"|\S+} $text]}]} {
        ::fd::fail "$where: cannot read '$text'"
    }
    return [lmap word $words {string trim $word \"}]
}

# Sections of a file and the files that its include and library call lines name
proc ::fd::models::read_file {path} {
    set references {}
    set sections {}
    set inside ""
    foreach line [statements $path] {
        lassign $line number first text
        set words [words $text "$path line $number"]
        switch -- $first {
            .lib {
                if {[llength $words] == 2} {
                    if {$inside ne ""} {
                        ::fd::fail "$path line $number: section [lindex $words 1] opens inside section $inside"
                    }
                    set inside [lindex $words 1]
                    lappend sections [string tolower $inside]
                    continue
                }
                if {[llength $words] != 3} {
                    ::fd::fail "$path line $number: a library call names a file and a section"
                }
                lappend references [list [lindex $words 1] [lindex $words 2]]
            }
            .endl {
                if {$inside eq ""} {
                    ::fd::fail "$path line $number: .endl outside a section"
                }
                set inside ""
            }
            .include - .inc {
                if {[llength $words] != 2} {
                    ::fd::fail "$path line $number: an include names one file"
                }
                lappend references [list [lindex $words 1] ""]
            }
        }
    }
    if {$inside ne ""} {
        ::fd::fail "$path: section $inside has no .endl"
    }
    return [list $sections $references]
}

# Every file that `.lib PATH SECTION` opens, PATH first, each once
#
# ngspice reads a library file whole and opens the files that each of its
# sections names, not only those of the section called, so all are taken.
# Relative paths start from the folder of the file that names them.
proc ::fd::models::files {path section} {
    set found {}
    set read {}
    set pending [list [list $path $section {}]]
    while {[llength $pending] > 0} {
        set pending [lassign $pending entry]
        lassign $entry path section stack
        if {![file isfile $path]} {
            set from [expr {[llength $stack] ? " (named by [lindex $stack end])" : ""}]
            ::fd::fail "model file $path is missing$from"
        }
        if {$path in $stack} {
            ::fd::fail "model file $path includes itself"
        }
        if {![dict exists $read $path]} {
            dict set read $path [read_file $path]
        }
        lassign [dict get $read $path] sections references
        if {$section ne "" && [string tolower $section] ni $sections} {
            ::fd::fail "model file $path has no section $section"
        }
        if {$path in $found} {
            continue
        }
        lappend found $path
        set next {}
        foreach reference $references {
            lassign $reference name called
            if {[catch {join_path [file dirname $path] $name} joined]} {
                ::fd::fail "model file $name: $joined (named by $path)"
            }
            lappend next [list $joined $called [concat $stack [list $path]]]
        }
        set pending [concat $next $pending]
    }
    return $found
}
