# Result cache tests

package require tcltest 2.5
namespace import tcltest::*
package require sha256
package require forgedelay::cache

# Make a scratch folder for the cache
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set ::fd::cache::folder [file join $scratch cache]

# Return the error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

set deck "cache case deck\nr1 in out 1k\nc1 out 0 1p\n.end\n"
set expected {0 {cell_rise cell_fall} 1 {cell_rise cell_fall}}
set results {0 {cell_rise 6.02994E-11 cell_fall 8.21781E-11} 1 {cell_rise 6.79499E-11 cell_fall 8.87991E-11}}

test cache-1 "the key of 'abc' is its published SHA-256 digest" -body {
    fd::cache::key abc
} -result ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad

test cache-2 "the key of a deck is the tcllib SHA-256 of its text" -body {
    expr {[fd::cache::key $deck] eq [sha2::sha256 -hex $deck]}
} -result 1

test cache-3 "one changed character changes the key" -body {
    set changed [string map {1k 2k} $deck]
    list [string length $changed] [expr {[fd::cache::key $changed] eq [fd::cache::key $deck]}]
} -result [list [string length $deck] 0]

test cache-4 "the cache folder is the one set for the tests" -body {
    fd::cache::folder
} -result [file join $scratch cache]

test cache-5 "a deck never stored is a miss" -body {
    fd::cache::lookup $deck $expected
} -result {}

test cache-6 "stored results are found again" -body {
    set path [fd::cache::store $deck $expected $results]
    list [string match [file join $scratch cache *] $path] [fd::cache::lookup $deck $expected]
} -result [list 1 $results]

test cache-7 "a deck one character away from a stored one is a miss" -body {
    fd::cache::store $deck $expected $results
    fd::cache::lookup [string map {1p 2p} $deck] $expected
} -result {}

test cache-8 "a cache entry cut in half is damaged and named" -body {
    set path [fd::cache::store $deck $expected $results]
    set text [fd::slurp $path]
    fd::write_file $path [string range $text 0 [expr {[string length $text] / 2}]]
    set outcome [failure {fd::cache::lookup $deck $expected}]
    list [lindex $outcome 0] [string match "damaged cache entry: *$path*" [lindex $outcome 1]]
} -result {FORGEDELAY 1}

test cache-9 "results with a missing measure are not stored" -body {
    set other "cache case deck two\n.end\n"
    set incomplete $results
    dict unset incomplete 1 cell_fall
    set outcome [failure {fd::cache::store $other $expected $incomplete}]
    list $outcome [file exists [fd::cache::path [fd::cache::key $other]]]
} -result {{FORGEDELAY {results to cache: .measure cell_fall failed at point 1 (no value printed)}} 0}

test cache-10 "results with an empty value are not stored" -body {
    set other "cache case deck three\n.end\n"
    set incomplete $results
    dict set incomplete 0 cell_rise ""
    set outcome [failure {fd::cache::store $other $expected $incomplete}]
    list $outcome [file exists [fd::cache::path [fd::cache::key $other]]]
} -result {{FORGEDELAY {results to cache: .measure cell_rise failed at point 0}} 0}

# The key of an ASCII deck comes from sha256sum and must equal tcllib's, so
# that a change of route leaves every cache entry in place. A text that is not
# ASCII takes tcllib's route.
test cache-11 "the key equals tcllib's SHA-256 on ASCII and on other text, and the known digest of abc" -body {
    set deck [string repeat "tran 0.0025n 1.2n 0 0.0025n\n" 4000]
    list [expr {[fd::cache::key $deck] eq [sha2::sha256 -hex $deck]}] \
        [expr {[fd::cache::key "caf\u00e9"] eq [sha2::sha256 -hex "caf\u00e9"]}] \
        [fd::cache::key abc]
} -result {1 1 ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad}

file delete -force $scratch
cleanupTests
