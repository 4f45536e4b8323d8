# Characterisation

package require forgedelay::util
package require forgedelay::cells
package require forgedelay::kit
package require forgedelay::deck
package require forgedelay::cache
package require forgedelay::measure
package require forgedelay::runner
package require forgedelay::table
package provide forgedelay::characterise 1.0

namespace eval ::fd::char {
    # Cells and corners built so far, the default of `make`
    variable default_corners {tt_025C_1v80}
    variable default_cells {
        sky130_fd_sc_hd__lpflow_inputiso0p_1
        sky130_fd_sc_hd__lpflow_isobufsrc_8
    }

    # Share of the rail within which an output must start and finish each edge
    variable rail_share 0.1

    # Grid refinement: rounds at most, and the share of the bound a probe may use
    variable rounds 4
    variable probe_share 0.5

    # Folder of decks, logs, job lists and run folders (default build/)
    variable work ""
}

proc ::fd::char::work {} {
    variable work
    if {$work eq ""} {
        return [file join [::fd::root] build]
    }
    return $work
}

proc ::fd::char::netlist_path {cell} {
    return [file join [::fd::root] netlists plain $cell.spice]
}

# Index grid of one arc, from the kit's tables of the same pin and related pin
proc ::fd::char::arc_grid {grids cell arc} {
    set pin [dict get $arc pin]
    set related [dict get $arc related]
    set found {}
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        set choices [dict keys $grids [list $pin $related $table *]]
        if {[llength $choices] == 0} {
            ::fd::fail "$cell: the kit has no $table table from $related to $pin to take a grid from"
        }
        # Prefer the unconditional group where the kit has several
        set key [lindex $choices 0]
        foreach choice $choices {
            if {[lindex $choice 3] eq ""} {
                set key $choice
            }
        }
        set grid [dict get $grids $key]
        if {$found eq ""} {
            set found $grid
        } elseif {[dict get $grid index_1] ne [dict get $found index_1] || [dict get $grid index_2] ne [dict get $found index_2]} {
            ::fd::fail "$cell: the kit's $table grid from $related to $pin differs from its cell_rise grid"
        }
    }
    ::fd::table::check_index [dict get $found index_1] "$cell $related to $pin slews"
    ::fd::table::check_index [dict get $found index_2] "$cell $related to $pin loads"
    return [list [dict get $found index_1] [dict get $found index_2]]
}

# Fixed decks and arcs of one cell at one corner
proc ::fd::char::plan_cell {cells cell corner header} {
    set netlist [::fd::slurp [netlist_path $cell]]
    set grids [::fd::kit::grids [dict get $corner name] $cell]
    set arcs {}
    foreach arc [::fd::cells::arcs $cells $cell] {
        lassign [arc_grid $grids $cell $arc] slews loads
        lappend arcs [dict create cell $cell arc $arc netlist $netlist slews $slews loads $loads \
            slew_intervals [intervals $slews] load_intervals [intervals $loads] done 0 worst {}]
    }
    if {[llength $arcs] == 0} {
        ::fd::fail "$cell has no arcs in the cell list, so it cannot be characterised yet"
    }

    # Take pin capacitance at the middle slew of the grid and its smallest load
    set slews [dict get [lindex $arcs 0] slews]
    set loads [dict get [lindex $arcs 0] loads]
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set decks {}
    set deck [::fd::deck::capacitance $cells $cell $corner $header $netlist $slew [lindex $loads 0]]
    dict set deck kind capacitance
    dict set deck cell $cell
    lappend decks $deck

    set deck [::fd::deck::leakage $cells $cell $corner $header $netlist]
    dict set deck kind leakage
    dict set deck cell $cell
    lappend decks $deck
    return [list $decks $arcs]
}

proc ::fd::char::intervals {index} {
    set pairs {}
    for {set position 0} {$position < [llength $index] - 1} {incr position} {
        lappend pairs [list [lindex $index $position] [lindex $index $position+1]]
    }
    return $pairs
}

proc ::fd::char::midpoints {pairs} {
    return [lmap pair $pairs {expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}}]
}

# Bounds of the specification on delay and slew tables
proc ::fd::char::limits {{path ""}} {
    variable limits
    if {$path eq "" && [info exists limits]} {
        return $limits
    }
    if {$path eq ""} {
        set path [file join [::fd::root] signoff forgedelay.limits.toml]
    }
    set text [::fd::slurp $path]
    set found {}
    foreach key {arc_error_pct arc_error_ps} {
        if {![regexp -line "^\\s*$key\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![::fd::is_number $value]} {
            ::fd::fail "$path gives no number for $key"
        }
        dict set found $key $value
    }
    set limits $found
    return $found
}

# Decks of one refinement round of an arc: its table and probes of its new intervals
proc ::fd::char::round_decks {cells arc corner header round} {
    set cell [dict get $arc cell]
    set description [dict get $arc arc]
    set base "$cell.[dict get $description related]_[dict get $description pin]"
    set decks {}
    foreach {kind slews loads} [list \
        grid [dict get $arc slews] [dict get $arc loads] \
        slews [midpoints [dict get $arc slew_intervals]] [dict get $arc loads] \
        loads [dict get $arc slews] [midpoints [dict get $arc load_intervals]]] {
        if {[llength $slews] == 0 || [llength $loads] == 0} {
            continue
        }
        set deck [::fd::deck::arc $cells $cell $description $corner $header [dict get $arc netlist] $slews $loads]
        dict set deck name $base.$kind$round
        dict set deck kind $kind
        dict set deck cell $cell
        dict set deck arc $description
        lappend decks $deck
    }
    return $decks
}

# Split each interval whose probe row or column misses a share of the bound
#
# A probe sits halfway along one axis and on the grid of the other, so that
# its error comes from one axis alone. Half the bound is allowed there, which
# leaves the other half for a point off the grid in both axes.
proc ::fd::char::refine {arc tables probes header} {
    variable probe_share
    set limits [limits]
    set split_slews {}
    set split_loads {}
    set worst 0.0
    foreach {kind deck results} $probes {
        set probe_tables [arc_tables $deck $results $header]
        set slews [dict get $deck slews]
        set loads [dict get $deck loads]
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            set table [dict get $tables $name]
            for {set row 0} {$row < [llength $slews]} {incr row} {
                for {set column 0} {$column < [llength $loads]} {incr column} {
                    set simulated [lindex [dict get $probe_tables $name values] $row $column]
                    set interpolated [::fd::table::interpolate [dict get $table index_1] [dict get $table index_2] \
                        [dict get $table values] [lindex $slews $row] [lindex $loads $column]]
                    set bound [expr {max([dict get $limits arc_error_pct] / 100.0 * abs($simulated), [dict get $limits arc_error_ps] / 1000.0)}]
                    set ratio [expr {abs($interpolated - $simulated) / $bound}]
                    set worst [expr {max($worst, $ratio)}]
                    if {$ratio > $probe_share} {
                        if {$kind eq "slews"} {
                            lappend split_slews $row
                        } else {
                            lappend split_loads $column
                        }
                    }
                }
            }
        }
    }

    # Halve the intervals that missed and probe only the halves next round
    set done 1
    foreach {axis positions} [list slews $split_slews loads $split_loads] {
        set key [string range $axis 0 end-1]_intervals
        set halves {}
        set index [dict get $arc $axis]
        foreach position [lsort -unique -integer $positions] {
            lassign [lindex [dict get $arc $key] $position] low high
            set middle [expr {($low + $high) / 2.0}]
            lappend halves [list $low $middle] [list $middle $high]
            lappend index $middle
            set done 0
        }
        dict set arc $axis [lsort -real $index]
        dict set arc $key $halves
    }
    dict set arc worst $worst
    dict set arc done $done
    return $arc
}

# One measured value of a deck, failing on a missing or non-numeric one
proc ::fd::char::value {deck results point name} {
    if {![dict exists $results $point $name]} {
        ::fd::fail "[dict get $deck name] point $point: no $name"
    }
    set value [dict get $results $point $name]
    if {![::fd::is_number $value]} {
        ::fd::fail "[dict get $deck name] point $point: $name is '$value', not a number"
    }
    return $value
}

# Check that the output sits at its rails before, between and after the edges
proc ::fd::char::check_rails {deck results} {
    variable rail_share
    set voltage [dict get $deck out_voltage]
    set first [lindex [dict get $deck edges] 0]
    set start [expr {$first eq "rise" ? 0.0 : $voltage}]
    set middle [expr {$voltage - $start}]
    dict for {point values} $results {
        foreach {name rail} [list start_level $start middle_level $middle end_level $start] {
            set level [value $deck $results $point $name]
            if {abs($level - $rail) > $rail_share * $voltage} {
                ::fd::fail "[dict get $deck name] point $point: $name is $level V, not within [expr {round($rail_share * 100)}]% of $rail V"
            }
        }
    }
}

# Turn one arc deck's results into Liberty tables in ns
proc ::fd::char::arc_tables {deck results header} {
    check_rails $deck $results
    set slews [dict get $deck slews]
    set loads [dict get $deck loads]
    set derate [dict get $header slew_derate_from_library]
    set tables {}
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        set rows {}
        set index 0
        foreach slew $slews {
            set row {}
            foreach load $loads {
                set value [expr {[value $deck $results $index $table] * 1e9}]
                if {[string match *transition $table]} {
                    set value [expr {$value / $derate}]
                }
                lappend row $value
                incr index
            }
            lappend rows $row
        }
        dict set tables $table [dict create index_1 $slews index_2 $loads values $rows]
    }
    return $tables
}

# Pin capacitances in pF from the charge drawn over each swing
proc ::fd::char::capacitances {deck results} {
    set capacitances {}
    set index 0
    foreach {pin voltage} [dict get $deck pins] {
        set rise [expr {-[value $deck $results $index charge_rise] / $voltage * 1e12}]
        set fall [expr {[value $deck $results $index charge_fall] / $voltage * 1e12}]
        if {$rise <= 0 || $fall <= 0} {
            ::fd::fail "[dict get $deck name]: pin $pin draws charge of the wrong sign (rise $rise pF, fall $fall pF)"
        }
        dict set capacitances $pin [dict create rise $rise fall $fall]
        incr index
    }
    return $capacitances
}

# Leakage in nW for each input state
proc ::fd::char::leakages {deck results} {
    set leakages {}
    set index 0
    foreach when [dict get $deck states] {
        set value [expr {[value $deck $results $index leakage] * 1e9}]
        if {$value <= 0} {
            ::fd::fail "[dict get $deck name]: leakage in state $when is $value nW, not positive"
        }
        lappend leakages $when $value
        incr index
    }
    return $leakages
}

# Run decks through the cache and the pool, keeping results by deck name
proc ::fd::char::run_decks {name decks workers resultsName left_outName manifestName} {
    upvar 1 $resultsName results $left_outName left_out $manifestName manifest
    set deck_folder [file join [work] decks $name]
    set log_folder [file join [work] logs $name]
    set jobs {}
    set by_name {}
    set cached_count 0
    foreach deck $decks {
        set cell [dict get $deck cell]
        set deck_name [dict get $deck name]
        dict set by_name $deck_name $deck
        set path [file join $deck_folder $deck_name.sp]
        ::fd::write_file $path [dict get $deck text]
        lappend manifest [::fd::cache::key [dict get $deck text]] $name/$deck_name.sp
        if {[catch {::fd::cache::lookup [dict get $deck text] [dict get $deck expected]} cached]} {
            dict set left_out $cell $cached
            continue
        }
        if {$cached ne ""} {
            dict set results $deck_name $cached
            incr cached_count
        } else {
            lappend jobs [dict create name $deck_name deck $path log [file join $log_folder $deck_name.log]]
        }
    }
    ::fd::say "$name: [llength $decks] decks, $cached_count from the cache, [llength $jobs] to run"

    ::fd::runner::job_list [file join [work] jobs $name.txt] $jobs
    set runs [::fd::runner::run $jobs $workers [file join [work] runs]]
    foreach job $jobs {
        set deck [dict get $by_name [dict get $job name]]
        set cell [dict get $deck cell]
        set run [dict get $runs [dict get $job name]]
        if {[dict get $run status] ne "ok"} {
            dict set left_out $cell [dict get $run message]
            continue
        }
        if {[catch {::fd::measure::parse [::fd::slurp [dict get $job log]] [dict get $deck expected] [dict get $job log]} parsed]} {
            dict set left_out $cell $parsed
            continue
        }
        ::fd::cache::store [dict get $deck text] [dict get $deck expected] $parsed
        dict set results [dict get $job name] $parsed
    }
    return [llength $jobs]
}

# Characterise cells at one corner, leaving out any cell whose decks fail
proc ::fd::char::corner {name cell_names {workers 0}} {
    variable rounds
    set started [clock milliseconds]
    if {$workers < 1} {
        set workers [::fd::runner::cores]
    }
    set cells [::fd::cells::load]
    set header [::fd::kit::header $name]
    set corner [::fd::deck::corner $name $header]

    # Plan the fixed decks and the arcs on the kit's grids
    set fixed {}
    set arcs {}
    set left_out {}
    foreach cell $cell_names {
        if {[catch {plan_cell $cells $cell $corner $header} planned]} {
            dict set left_out $cell $planned
            continue
        }
        lassign $planned decks cell_arcs
        lappend fixed {*}$decks
        lappend arcs {*}$cell_arcs
    }

    # Refine each arc's grid round by round, the fixed decks running in the first
    set results {}
    set manifest {}
    set decks_run 0
    set final {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set decks [expr {$round == 1 ? $fixed : {}}]
        set active {}
        foreach arc $arcs {
            if {[dict exists $left_out [dict get $arc cell]]} {
                continue
            }
            set arc_decks [round_decks $cells $arc $corner $header $round]
            lappend decks {*}$arc_decks
            lappend active $arc $arc_decks
        }
        if {[llength $active] == 0} {
            break
        }
        ::fd::say "$name: round $round of grid refinement, [expr {[llength $active] / 2}] arcs"
        incr decks_run [run_decks $name $decks $workers results left_out manifest]

        set arcs {}
        foreach {arc arc_decks} $active {
            set cell [dict get $arc cell]
            if {[dict exists $left_out $cell]} {
                continue
            }
            set probes {}
            set grid ""
            foreach deck $arc_decks {
                if {[dict get $deck kind] eq "grid"} {
                    set grid $deck
                } else {
                    lappend probes [dict get $deck kind] $deck [dict get $results [dict get $deck name]]
                }
            }
            set description [dict get $arc arc]
            if {[catch {
                set tables [arc_tables $grid [dict get $results [dict get $grid name]] $header]
                set refined [refine $arc $tables $probes $header]
            } message]} {
                dict set left_out $cell $message
                continue
            }
            set what "$cell [dict get $description related] to [dict get $description pin]"
            if {[dict get $refined done]} {
                ::fd::say [format "%s: %s holds the bound between points on a %dx%d grid (worst probe %.2f of the bound)" \
                    $name $what [llength [dict get $arc slews]] [llength [dict get $arc loads]] [dict get $refined worst]]
                dict set grid refinement [dict create rounds $round worst_share [dict get $refined worst]]
                lappend final $grid
            } elseif {$round == $rounds} {
                dict set left_out $cell [format "%s misses the bound between grid points after %d rounds (worst probe %.2f of the bound)" \
                    $what $rounds [dict get $refined worst]]
            } else {
                lappend arcs $refined
            }
        }
    }

    # Assemble each cell, leaving out any with a failed deck
    set characterised {}
    foreach cell $cell_names {
        if {[dict exists $left_out $cell]} {
            ::fd::say "$name: $cell left out: [dict get $left_out $cell]"
            continue
        }
        set decks {}
        foreach deck [concat $fixed $final] {
            if {[dict get $deck cell] eq $cell} {
                lappend decks $deck
            }
        }
        if {[catch {assemble $cells $cell $decks $results $header} data]} {
            dict set left_out $cell $data
            ::fd::say "$name: $cell left out: $data"
            continue
        }
        dict set characterised $cell $data
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    ::fd::say [format "%s: %d cells characterised, %d left out, %.1f s" $name [dict size $characterised] [dict size $left_out] $seconds]
    return [dict create corner $corner header $header cells $characterised left_out $left_out \
        manifest $manifest seconds $seconds workers $workers decks_run $decks_run]
}

proc ::fd::char::assemble {cells cell decks results header} {
    set data [dict create area [::fd::kit::area $cell] arcs {} capacitance {} leakage {} max_capacitance {}]
    set limit [dict get $header default_max_transition]
    foreach deck $decks {
        set deck_results [dict get $results [dict get $deck name]]
        switch -- [dict get $deck kind] {
            grid {
                set arc [dict get $deck arc]
                set tables [arc_tables $deck $deck_results $header]
                dict lappend data arcs [dict merge $arc [dict create tables $tables refinement [dict get $deck refinement]]]

                # Keep the least max_capacitance over the arcs that drive the pin
                set pin [dict get $arc pin]
                set transitions [list [dict get $tables rise_transition values] [dict get $tables fall_transition values]]
                set capacitance [::fd::table::max_capacitance [dict get $deck loads] $transitions $limit]
                if {![dict exists $data max_capacitance $pin] || $capacitance < [dict get $data max_capacitance $pin]} {
                    dict set data max_capacitance $pin $capacitance
                }
            }
            capacitance {
                dict set data capacitance [capacitances $deck $deck_results]
            }
            leakage {
                dict set data leakage [leakages $deck $deck_results]
            }
            default {
                ::fd::fail "[dict get $deck name]: deck of unknown kind '[dict get $deck kind]'"
            }
        }
    }
    return $data
}
