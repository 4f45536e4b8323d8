# Result cache

package require sha256
package require forgedelay::util
package require forgedelay::measure
package provide forgedelay::cache 1.0

namespace eval ::fd::cache {
    variable folder ""
}

proc ::fd::cache::folder {} {
    variable folder
    if {$folder eq ""} {
        return [file join [::fd::root] build cache]
    }
    return $folder
}

# SHA-256 of a deck's text, the cache key
#
# tcllib's sha256 runs in pure Tcl here and takes about 2 s for a 320 kB
# search deck, so an ASCII text, which every deck is, goes through coreutils'
# sha256sum. Both give the same digest of the same bytes.
proc ::fd::cache::key {deck} {
    if {[string is ascii $deck] && [auto_execok sha256sum] ne ""} {
        if {![catch {exec sha256sum << $deck} output] && [regexp {^([0-9a-f]{64})\s} $output -> digest]} {
            return $digest
        }
    }
    return [::sha2::sha256 -hex $deck]
}

proc ::fd::cache::path {key} {
    return [file join [folder] [string range $key 0 1] $key.txt]
}

# Look up a deck's parsed results, or return an empty string on a miss
#
# An entry that exists but does not parse completely is an error rather than a
# miss: entries are written whole through a rename, so a damaged one means
# something else wrote there, and the user must see it.
proc ::fd::cache::lookup {deck expected} {
    set path [path [key $deck]]
    if {![file exists $path]} {
        return ""
    }
    if {[catch {::fd::measure::parse [::fd::slurp $path] $expected "cache entry $path"} results]} {
        ::fd::fail "damaged cache entry: $results; delete $path to run the deck again"
    }
    return $results
}

# Keep only complete, parsed results
proc ::fd::cache::store {deck expected results} {
    ::fd::measure::parse [::fd::measure::format_results $results] $expected "results to cache"
    return [::fd::write_file [path [key $deck]] [::fd::measure::format_results $results]]
}
