# Model file tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::models

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases models]
set work [makeDirectory models]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# Paths below the cases folder
proc names {paths} {
    lmap path $paths {string range $path [string length $::cases/] end}
}

# Write a small library into the scratch folder
proc library {name files} {
    set folder [file join $::work $name]
    foreach {file text} $files {
        fd::write_file [file join $folder $file] $text
    }
    return [file join $folder top.lib]
}

test models-1 "a section's files, each once, in the order ngspice names them" -body {
    names [fd::models::files [file join $cases top.lib] one]
} -result {top.lib parts/a.spice shared.spice other.lib parts/b.spice parts/c.spice}

test models-2 "every section's includes are taken, whichever section is called" -body {
    string equal [fd::models::files [file join $cases top.lib] three] [fd::models::files [file join $cases top.lib] one]
} -result 1

test models-3 "a section is found whatever its case" -body {
    llength [fd::models::files [file join $cases top.lib] THREE]
} -result 6

test models-4 "a section that the library lacks fails" -body {
    failure {fd::models::files [file join $cases top.lib] absent}
} -match glob -result {FORGEDELAY {*top.lib has no section absent}}

test models-5 "a missing include fails and names the file that includes it" -body {
    set top [library missing {top.lib ".lib one\n.include gone.spice\n.endl one\n"}]
    failure {fd::models::files $top one}
} -match glob -result {FORGEDELAY {model file */missing/gone.spice is missing (named by */missing/top.lib)}}

test models-6 "a section without .endl fails" -body {
    set top [library open {top.lib ".lib one\n.include a.spice\n" a.spice "* a\n"}]
    failure {fd::models::files $top one}
} -match glob -result {FORGEDELAY {*top.lib: section one has no .endl}}

test models-7 "a file that includes itself fails" -body {
    set top [library loop {top.lib ".lib one\n.include a.spice\n.endl one\n" a.spice ".include b.spice\n" b.spice ".include a.spice\n"}]
    failure {fd::models::files $top one}
} -match glob -result {FORGEDELAY {model file */loop/a.spice includes itself}}

test models-8 "an include of two files and a library call without a section fail" -body {
    set two [library two {top.lib ".lib one\n.include a.spice b.spice\n.endl one\n"}]
    set call [library call {top.lib ".lib one\n.lib a.spice b c\n.endl one\n"}]
    list [failure {fd::models::files $two one}] [failure {fd::models::files $call one}]
} -match glob -result {{FORGEDELAY {*top.lib line 2: an include names one file}} {FORGEDELAY {*top.lib line 2: a library call names a file and a section}}}

test models-9 "an .endl outside a section and a section inside another fail" -body {
    set outside [library outside {top.lib ".lib one\n.endl one\n.endl\n"}]
    set nested [library nested {top.lib ".lib one\n.lib two\n.endl two\n.endl one\n"}]
    list [failure {fd::models::files $outside one}] [failure {fd::models::files $nested one}]
} -match glob -result {{FORGEDELAY {*top.lib line 3: .endl outside a section}} {FORGEDELAY {*top.lib line 2: section two opens inside section one}}}

test models-10 "a parent folder is folded without following links" -body {
    fd::models::join_path /kit/libs.tech/combined/corners ../../../libs.ref/spice/a.spice
} -result /kit/libs.ref/spice/a.spice

test models-11 "a parent folder that climbs to the root joins, and one more climbs above it and fails naming the path" -body {
    list [fd::models::join_path /kit ../a.spice] [failure {fd::models::join_path /kit ../../a.spice}]
} -result {/a.spice {FORGEDELAY {path /kit/../../a.spice climbs above the root}}}

test models-12 "a relative folder joins up to its start and fails above it, keeping the parent folders that it begins with" -body {
    list [fd::models::join_path kit ../a.spice] [failure {fd::models::join_path kit ../../a.spice}] \
        [failure {fd::models::join_path . ../a.spice}] \
        [fd::models::join_path ../pdk/kit ../../a.spice] [failure {fd::models::join_path ../pdk/kit ../../../a.spice}]
} -result {a.spice {FORGEDELAY {path kit/../../a.spice climbs above the start of the relative folder kit}} {FORGEDELAY {path ./../a.spice climbs above the start of the relative folder .}} ../a.spice {FORGEDELAY {path ../pdk/kit/../../../a.spice climbs above the start of the relative folder ../pdk/kit}}}

test models-13 "a current folder and a parent folder inside the path are folded" -body {
    list [fd::models::join_path /kit .] [fd::models::join_path /kit ./parts/./a.spice] \
        [fd::models::join_path /kit parts/../shared.spice] [fd::models::join_path kit parts/../../a.spice] \
        [fd::models::join_path . parts/a.spice]
} -result {/kit /kit/parts/a.spice /kit/shared.spice a.spice parts/a.spice}

test models-14 "an include that climbs above the root fails and names the file that includes it" -body {
    set top [library climb [list top.lib ".lib one\n.include [string repeat ../ 64]a.spice\n.endl one\n"]]
    failure {fd::models::files $top one}
} -match glob -result {FORGEDELAY {model file ../*../a.spice: path */climb/../*../a.spice climbs above the root (named by */climb/top.lib)}}

cleanupTests
