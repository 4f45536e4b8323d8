# Extracted netlists and junction geometry

package require forgedelay::util
package require forgedelay::netlist
package provide forgedelay::extracted 1.0

namespace eval ::fd::extracted {
    # Bounds of the strip rule against the layout, as rule / layout
    variable limits {total_area 0.25 total_perimeter 0.35 node_factor 1.6}
}

# Read one flat subcircuit of MOS devices, capacitors and resistors
proc ::fd::extracted::read {path cell} {
    set library [::fd::netlist::read_cdl $path]
    if {![dict exists $library $cell]} {
        ::fd::fail "$path: no subcircuit $cell"
    }
    set devices {}
    set elements {}
    foreach device [dict get $library $cell devices] {
        set name [dict get $device name]
        set where "$path:[dict get $device line]: device $name"
        switch -- [string toupper [string index $name 0]] {
            X - M {
                if {[llength [dict get $device nodes]] != 4} {
                    ::fd::fail "$where needs 4 nodes and a model, not '[dict get $device nodes] [dict get $device model]'"
                }
                set parameters {}
                foreach {key value} [dict get $device parameters] {
                    if {![::fd::is_number $value]} {
                        ::fd::fail "$where: parameter $key=$value is not a plain number"
                    }
                    dict set parameters [string tolower $key] $value
                }
                dict set device parameters $parameters
                lappend devices $device
            }
            C - R {
                if {![::fd::is_number [dict get $device model]]} {
                    ::fd::fail "$where: value '[dict get $device model]' is not a plain number"
                }
                lappend elements [join [list $name {*}[dict get $device nodes] [dict get $device model]]]
            }
            default {
                ::fd::fail "$where is neither a MOS device nor a capacitor or resistor"
            }
        }
    }
    if {[llength $devices] == 0} {
        ::fd::fail "$path: subcircuit $cell has no devices"
    }
    return [dict create cell $cell path $path ports [dict get $library $cell ports] devices $devices elements $elements]
}

# Fetch a device parameter that must be there
proc ::fd::extracted::parameter {netlist device key} {
    set parameters [dict get $device parameters]
    if {![dict exists $parameters $key]} {
        ::fd::fail "[dict get $netlist path]:[dict get $device line]: device [dict get $device name] has no $key"
    }
    return [dict get $parameters $key]
}

proc ::fd::extracted::fingers {netlist device} {
    set parameters [dict get $device parameters]
    if {![dict exists $parameters m]} {
        return 1
    }
    set count [dict get $parameters m]
    if {![string is integer -strict $count] || $count < 1} {
        ::fd::fail "[dict get $netlist path]:[dict get $device line]: device [dict get $device name] has m=$count"
    }
    return $count
}

# Drain and source area and perimeter summed on each net, as ngspice sees them
proc ::fd::extracted::junctions {netlist} {
    set sums [dict create]
    foreach device [dict get $netlist devices] {
        set count [fingers $netlist $device]
        lassign [dict get $device nodes] drain gate source bulk
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            set net [string tolower $net]
            if {![dict exists $sums $net]} {
                dict set sums $net {area 0.0 perimeter 0.0}
            }
            dict set sums $net area [expr {[dict get $sums $net area] + $count * [parameter $netlist $device $area]}]
            dict set sums $net perimeter [expr {[dict get $sums $net perimeter] + $count * [parameter $netlist $device $perimeter]}]
        }
    }
    return $sums
}

# Devices in parallel, one entry a group of equal model, length, gate, bulk and channel nets
proc ::fd::extracted::parallel_groups {netlist} {
    set groups [dict create]
    foreach device [dict get $netlist devices] {
        lassign [lmap net [dict get $device nodes] {string tolower $net}] drain gate source bulk
        set length [format %.3f [parameter $netlist $device l]]
        set width [expr {[fingers $netlist $device] * [parameter $netlist $device w]}]
        set key [list [string tolower [dict get $device model]] $length $gate $bulk [lsort [list $drain $source]]]
        if {[dict exists $groups $key]} {
            dict set groups $key width [expr {[dict get $groups $key width] + $width}]
            dict lappend groups $key names [dict get $device name]
        } else {
            dict set groups $key [dict create width $width names [list [dict get $device name]]]
        }
    }
    return $groups
}

# Colour nets and devices of several netlists together until no class splits
#
# Ports keep their names. Every other net starts alike and is told apart only
# by the devices around it, so the net names of an extraction never matter.
proc ::fd::extracted::colours {graphs} {
    set ids [dict create]
    set net_colours {}
    set device_colours {}
    foreach graph $graphs {
        set colours [dict create]
        foreach net [dict get $graph nets] {
            dict set colours $net [expr {$net in [dict get $graph ports] ? "port $net" : "internal"}]
        }
        lappend net_colours $colours
        lappend device_colours [lmap device [dict get $graph devices] {lrange $device 0 1}]
    }

    set classes -1
    for {set round 0} {$round < 100} {incr round} {
        # Colour each device by its own kind and the colours of its nets
        set signatures {}
        foreach graph $graphs colours $net_colours kinds $device_colours {
            set device_signatures {}
            foreach device [dict get $graph devices] kind $kinds {
                lassign $device model length gate bulk channel
                set ends [lsort [lmap net $channel {dict get $colours $net}]]
                lappend device_signatures [list $kind [dict get $colours $gate] [dict get $colours $bulk] $ends]
            }
            lappend signatures $device_signatures
        }
        set device_colours [renumber $signatures ids device]

        # Colour each net by the devices and terminals that touch it
        set signatures {}
        foreach graph $graphs colours $net_colours kinds $device_colours {
            set touches [dict create]
            foreach device [dict get $graph devices] kind $kinds {
                lassign $device model length gate bulk channel
                dict lappend touches $gate [list gate $kind]
                dict lappend touches $bulk [list bulk $kind]
                foreach net $channel {
                    dict lappend touches $net [list channel $kind]
                }
            }
            set net_signatures {}
            foreach net [dict get $graph nets] {
                set around [expr {[dict exists $touches $net] ? [lsort [dict get $touches $net]] : {}}]
                lappend net_signatures [list [dict get $colours $net] $around]
            }
            lappend signatures $net_signatures
        }
        set numbers [renumber $signatures ids net]
        set net_colours {}
        foreach graph $graphs graph_numbers $numbers {
            set colours [dict create]
            foreach net [dict get $graph nets] number $graph_numbers {
                dict set colours $net $number
            }
            lappend net_colours $colours
        }

        # Stop once no class splits
        set count [llength [lsort -unique [concat {*}$numbers]]]
        if {$count == $classes} {
            return $net_colours
        }
        set classes $count
    }
    ::fd::fail "net colouring did not settle in 100 rounds"
}

proc ::fd::extracted::renumber {signatures idsName prefix} {
    upvar 1 $idsName ids
    set result {}
    foreach list $signatures {
        set numbers {}
        foreach signature $list {
            set key [list $prefix $signature]
            if {![dict exists $ids $key]} {
                dict set ids $key "$prefix[dict size $ids]"
            }
            lappend numbers [dict get $ids $key]
        }
        lappend result $numbers
    }
    return $result
}

# Graph of a netlist for colouring, with parallel devices merged
proc ::fd::extracted::graph {netlist} {
    set nets {}
    set devices {}
    dict for {key group} [parallel_groups $netlist] {
        lassign $key model length gate bulk channel
        lappend devices [list $model $length $gate $bulk $channel]
        foreach net [list $gate $bulk {*}$channel] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    set ports [lmap port [dict get $netlist ports] {string tolower $port}]
    return [dict create nets $nets devices $devices ports $ports]
}

# Match every net of a netlist with one net of its extraction
proc ::fd::extracted::match {netlist extraction} {
    set cell [dict get $netlist cell]
    set ports [lmap port [dict get $netlist ports] {string tolower $port}]
    set extracted_ports [lmap port [dict get $extraction ports] {string tolower $port}]
    if {[lsort $ports] ne [lsort $extracted_ports]} {
        ::fd::fail "$cell: the extraction has the ports [dict get $extraction ports], the netlist [dict get $netlist ports]"
    }

    set graphs [list [graph $netlist] [graph $extraction]]
    lassign [colours $graphs] own other
    set classes [dict create]
    dict for {net colour} $own {
        dict lappend classes $colour [list own $net]
    }
    dict for {net colour} $other {
        dict lappend classes $colour [list other $net]
    }

    set matches [dict create]
    dict for {colour members} $classes {
        set mine [lmap member $members {expr {[lindex $member 0] eq "own" ? [lindex $member 1] : [continue]}}]
        set theirs [lmap member $members {expr {[lindex $member 0] eq "other" ? [lindex $member 1] : [continue]}}]
        if {[llength $mine] != [llength $theirs]} {
            set names [expr {[llength $mine] ? [join $mine {, }] : [join $theirs {, }]}]
            ::fd::fail "$cell: the extraction's devices are not connected as the netlist's are (at [expr {[llength $mine] ? "net" : "extracted net"}] $names)"
        }
        if {[llength $mine] > 1} {
            ::fd::fail "$cell: nets [join $mine {, }] cannot be told apart from the devices around them"
        }
        dict set matches [lindex $mine 0] [lindex $theirs 0]
    }
    return $matches
}

# Nets that join only the channels of devices of one polarity, with no gate and no port
proc ::fd::extracted::stack_inner_nets {netlist} {
    set ports [lmap port [dict get $netlist ports] {string tolower $port}]
    set seen [dict create]
    foreach device [dict get $netlist devices] {
        lassign [lmap net [dict get $device nodes] {string tolower $net}] drain gate source bulk
        if {![regexp {(n|p)fet} [string tolower [dict get $device model]] -> polarity]} {
            ::fd::fail "[dict get $netlist path]: device [dict get $device name] is neither an nfet nor a pfet"
        }
        dict lappend seen $gate gate
        dict lappend seen $bulk bulk
        dict lappend seen $drain $polarity
        dict lappend seen $source $polarity
    }
    set inner {}
    dict for {net uses} $seen {
        set kinds [lsort -unique $uses]
        if {$net ni $ports && [llength $uses] >= 2 && [llength $kinds] == 1 && $kinds ni {gate bulk}} {
            lappend inner $net
        }
    }
    return $inner
}

# Compare the strip rule's junctions with the layout's, net by net
#
# Returns the totals, one row a net and the list of bounds that fail. Inner
# nets of series stacks are drawn as short strips with no contact, so they
# are listed with their ratios and left out of the bounds.
proc ::fd::extracted::compare {netlist extraction} {
    variable limits
    set cell [dict get $netlist cell]
    set matches [match $netlist $extraction]
    set own [junctions $netlist]
    set other [junctions $extraction]
    set inner [stack_inner_nets $netlist]
    set spelled [dict create]
    foreach device [dict get $netlist devices] {
        foreach net [dict get $device nodes] {
            dict set spelled [string tolower $net] $net
        }
    }

    set totals {rule_area 0.0 layout_area 0.0 rule_perimeter 0.0 layout_perimeter 0.0}
    set rows {}
    set failures {}
    foreach net [lsort [dict keys $own]] {
        set extracted_net [dict get $matches $net]
        if {![dict exists $other $extracted_net]} {
            ::fd::fail "$cell: net $net has drains or sources in the netlist and none in the extraction ($extracted_net)"
        }
        set row [dict create net [dict get $spelled $net] extracted $extracted_net kind [expr {$net in $inner ? "stack inner" : "contacted"}]]
        foreach quantity {area perimeter} {
            set rule [dict get $own $net $quantity]
            set layout [dict get $other $extracted_net $quantity]
            dict set totals rule_$quantity [expr {[dict get $totals rule_$quantity] + $rule}]
            dict set totals layout_$quantity [expr {[dict get $totals layout_$quantity] + $layout}]
            dict set row rule_$quantity $rule
            dict set row layout_$quantity $layout
            if {$layout <= 0} {
                ::fd::fail "$cell: net $net has no $quantity in the extraction"
            }
            set ratio [expr {$rule / $layout}]
            dict set row ${quantity}_ratio $ratio
            set factor [dict get $limits node_factor]
            if {[dict get $row kind] eq "contacted" && ($ratio > $factor || $ratio < 1.0 / $factor)} {
                lappend failures [format "%s net %s %s ratio %.3f is outside a factor of %g" $cell [dict get $row net] $quantity $ratio $factor]
            }
        }
        lappend rows $row
    }
    set reverse [dict create]
    dict for {net extracted_net} $matches {
        dict set reverse $extracted_net $net
    }
    foreach extracted_net [dict keys $other] {
        if {![dict exists $own [dict get $reverse $extracted_net]]} {
            ::fd::fail "$cell: extracted net $extracted_net has drains or sources, and its net in the netlist has none"
        }
    }

    # Bound the cell's totals
    foreach quantity {area perimeter} {
        set ratio [expr {[dict get $totals rule_$quantity] / [dict get $totals layout_$quantity]}]
        dict set totals ${quantity}_ratio $ratio
        set bound [dict get $limits total_$quantity]
        if {abs($ratio - 1.0) > $bound} {
            lappend failures [format "%s total %s ratio %.3f is more than %g %% from 1" $cell $quantity $ratio [expr {$bound * 100}]]
        }
    }
    return [dict create cell $cell totals $totals nets $rows failures $failures]
}

# Run signoff's C-only extraction of the kit's layouts
proc ::fd::extracted::extract {config cells to out} {
    foreach cell $cells {
        file delete [file join $to $cell.spice]
    }
    set here [pwd]
    cd [::fd::root]
    try {
        set status [catch {exec signoff extract --out $out --to $to $config {*}$cells 2>@1} output]
    } finally {
        cd $here
    }
    if {$status} {
        ::fd::fail "signoff extract $config failed:\n$output"
    }
    set paths {}
    foreach cell $cells {
        set path [file join $to $cell.spice]
        if {![file isfile $path]} {
            ::fd::fail "signoff extract $config wrote no $path:\n$output"
        }
        lappend paths $path
    }
    return $paths
}

# Write an extraction with its parallel fingers merged into one device each
#
# Fingers merge when model, w, l, gate, bulk and the two channel nets agree,
# in either order. The merged device takes m = the finger count and each
# junction's sum over its fingers divided by m, so ngspice sees the same
# total area and perimeter on every net.
proc ::fd::extracted::merge {netlist} {
    set groups [dict create]
    foreach device [dict get $netlist devices] {
        lassign [dict get $device nodes] drain gate source bulk
        if {[fingers $netlist $device] != 1} {
            ::fd::fail "[dict get $netlist path]:[dict get $device line]: device [dict get $device name] already has m; only single fingers are merged"
        }
        set width [parameter $netlist $device w]
        set length [parameter $netlist $device l]
        set key [list [dict get $device model] $width $length $gate $bulk [lsort [list $drain $source]]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name [dict get $device name] drain $drain source $source \
                count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set group [dict get $groups $key]

        # Add each finger's junctions to the terminal that carries the same net
        if {$drain eq [dict get $group drain]} {
            set pairs {ad ad as as pd pd ps ps}
        } else {
            set pairs {ad as as ad pd ps ps pd}
        }
        foreach {own theirs} $pairs {
            dict set group $own [expr {[dict get $group $own] + [parameter $netlist $device $theirs]}]
        }
        dict incr group count
        dict set groups $key $group
    }

    set cell [dict get $netlist cell]
    set lines [list ".subckt $cell [join [dict get $netlist ports]]"]
    dict for {key group} $groups {
        lassign $key model width length gate bulk
        set count [dict get $group count]
        set line [list [dict get $group name] [dict get $group drain] $gate [dict get $group source] $bulk $model m=$count w=$width l=$length]
        foreach junction {ad as pd ps} {
            lappend line $junction=[format %.6g [expr {[dict get $group $junction] / $count}]]
        }
        lappend lines [join $line]
    }
    lappend lines {*}[dict get $netlist elements]
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}
