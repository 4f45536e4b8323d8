# Characterisation

package require forgedelay::util
package require forgedelay::cells
package require forgedelay::kit
package require forgedelay::deck
package require forgedelay::cache
package require forgedelay::measure
package require forgedelay::runner
package require forgedelay::table
package require forgedelay::constraint
package require forgedelay::constraint_grid
package provide forgedelay::characterise 1.0

namespace eval ::fd::char {
    # Cells and corners built so far, the default of `make`
    variable default_corners {ss_n40C_1v60 tt_025C_1v80 ff_n40C_1v95}

    # SDF corners of the max and min fields, and the corners that could beat them
    variable max_corner ss_n40C_1v60
    variable min_corner ff_n40C_1v95
    variable dominance_corners {ss_100C_1v60 ff_100C_1v95}
    variable default_cells {
        sky130_fd_sc_hd__lpflow_inputiso0p_1
        sky130_fd_sc_hd__lpflow_inputiso1n_1
        sky130_fd_sc_hd__lpflow_isobufsrc_8
        sky130_fd_sc_hd__lpflow_clkbufkapwr_2
        sky130_fd_sc_hd__lpflow_inputisolatch_1
        sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
    }

    # Share of the rail within which an output must start and finish each edge
    variable rail_share 0.1

    # Grid refinement: rounds at most, and the share of the bound a probe may use
    variable rounds 4
    variable probe_share 0.5

    # Folder of decks, logs, job lists and run folders (default build/)
    variable work ""

    # Folder of the cell netlists (default netlists/plain/)
    variable netlists ""
}

proc ::fd::char::work {} {
    variable work
    if {$work eq ""} {
        return [file join [::fd::root] build]
    }
    return $work
}

proc ::fd::char::netlist_folder {} {
    variable netlists
    if {$netlists eq ""} {
        return [file join [::fd::root] netlists plain]
    }
    return $netlists
}

proc ::fd::char::netlist_path {cell} {
    return [file join [netlist_folder] $cell.spice]
}

# Index grid of one arc, from the kit's tables of the same pin and related pin
proc ::fd::char::arc_grid {grids cell arc} {
    set pin [dict get $arc pin]
    set related [dict get $arc related]
    set found {}
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        set choices [dict keys $grids [list $pin $related $table * *]]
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
        set edges [::fd::deck::edges $cell $arc]
        set voltage [::fd::deck::pin_voltage $cells $cell [dict get $arc pin] $header]
        lappend arcs [dict create kind arc cell $cell arc $arc netlist $netlist slews $slews loads $loads \
            slew_intervals [::fd::table::intervals $slews] load_intervals [::fd::table::intervals $loads] \
            edges $edges out_voltage $voltage store {} done 0]
    }
    if {[llength $arcs] == 0} {
        ::fd::fail "$cell has no arcs in the cell list, so it cannot be characterised yet"
    }

    # Search constraints at the smallest load of the first arc
    foreach entry [::fd::constraint::plan $cells $cell $grids $netlist [lindex [dict get [lindex $arcs 0] loads] 0]] {
        lappend arcs [::fd::grid::start $entry]
    }

    # Take pin capacitance at the middle slew of the grid and its smallest load
    set slews [dict get [lindex $arcs 0] slews]
    set loads [dict get [lindex $arcs 0] loads]
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set held [expr {[dict exists $cells $cell bistable] && [dict get $cells $cell bistable]}]
    set deck [::fd::deck::capacitance_leakage $cells $cell $corner $header $netlist $slew [lindex $loads 0] -held $held]
    dict set deck kind capacitance_leakage
    dict set deck cell $cell
    return [list [list $deck] $arcs]
}

# Bounds of the specification on delay and slew tables
proc ::fd::char::limits {{path ""}} {
    variable limits
    set shipped [expr {$path eq ""}]
    if {$shipped && [info exists limits]} {
        return $limits
    }
    if {$shipped} {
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
    if {$shipped} {
        set limits $found
    }
    return $found
}

proc ::fd::char::point_key {slew load} {
    return [format "%.10g %.10g" $slew $load]
}

# Table grid and probes of one round: halfway along each new interval
proc ::fd::char::round_sets {arc} {
    return [list \
        grid [dict get $arc slews] [dict get $arc loads] \
        slews [::fd::table::midpoints [dict get $arc slew_intervals]] [dict get $arc loads] \
        loads [dict get $arc slews] [::fd::table::midpoints [dict get $arc load_intervals]]]
}

# One deck a round: every point of the round that the arc's store lacks
proc ::fd::char::round_deck {cells arc corner header round} {
    set cell [dict get $arc cell]
    set description [dict get $arc arc]
    set needed {}
    set seen {}
    foreach {kind slews loads} [round_sets $arc] {
        foreach pair [::fd::deck::grid_pairs $slews $loads] {
            set key [point_key {*}$pair]
            if {![dict exists $arc store $key] && ![dict exists $seen $key]} {
                dict set seen $key 1
                lappend needed $pair
            }
        }
    }
    if {[llength $needed] == 0} {
        return ""
    }
    return [points_deck $cells $arc $corner $header $round $needed]
}

# Deck of one arc's round at the given points
proc ::fd::char::points_deck {cells arc corner header round pairs} {
    set cell [dict get $arc cell]
    set description [dict get $arc arc]
    set deck [::fd::deck::arc_points $cells $cell $description $corner $header [dict get $arc netlist] $pairs]
    dict set deck name "$cell.[dict get $description related]_[dict get $description pin].round$round"
    dict set deck kind arc
    dict set deck cell $cell
    return $deck
}

# Name of an arc or constraint table in left-out and pending items
proc ::fd::char::arc_item {arc} {
    if {[dict get $arc kind] eq "constraint"} {
        return "[dict get $arc cell]/[dict get $arc name]"
    }
    set description [dict get $arc arc]
    return "[dict get $arc cell]/[dict get $description related]-[dict get $description pin]"
}

# Points of a round deck, the part of it that earlier rounds chose
proc ::fd::char::deck_points {arc deck} {
    if {[dict get $arc kind] eq "constraint"} {
        return [dict get $deck points]
    }
    return [dict get $deck pairs]
}

# Keep a round deck's results by point
proc ::fd::char::keep {arc deck results} {
    set index 0
    foreach pair [dict get $deck pairs] {
        dict set arc store [point_key {*}$pair] [dict get $results $index]
        incr index
    }
    return $arc
}

# A grid of an arc's stored points, as a deck and results that arc_tables reads
proc ::fd::char::from_store {arc name slews loads} {
    set results {}
    set index 0
    foreach pair [::fd::deck::grid_pairs $slews $loads] {
        set key [point_key {*}$pair]
        if {![dict exists $arc store $key]} {
            ::fd::fail "$name: no result at slew [lindex $pair 0] ns, load [lindex $pair 1] pF"
        }
        dict set results $index [dict get $arc store $key]
        incr index
    }
    set deck [dict create name $name slews $slews loads $loads \
        edges [dict get $arc edges] out_voltage [dict get $arc out_voltage]]
    return [list $deck $results]
}

# Cell and arc as messages name them
proc ::fd::char::arc_title {arc} {
    set description [dict get $arc arc]
    return "[dict get $arc cell] [dict get $description related] to [dict get $description pin]"
}

# Check that an arc's four tables each hold one number a grid point
proc ::fd::char::check_tables {arc tables} {
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        ::fd::table::check_grid "[arc_title $arc] $name" [dict get $tables $name]
    }
}

# Tables and probes of the current round from the store
proc ::fd::char::round_tables {arc header} {
    set base [arc_title $arc]
    set probes {}
    foreach {kind slews loads} [round_sets $arc] {
        if {[llength $slews] == 0 || [llength $loads] == 0} {
            continue
        }
        lassign [from_store $arc "$base $kind" $slews $loads] deck results
        if {$kind eq "grid"} {
            set tables [arc_tables $deck $results $header]
        } else {
            lappend probes $kind $deck $results
        }
    }
    return [list $tables $probes]
}

# Share of the delay and slew bound that an interpolation error uses, times in ns
proc ::fd::char::share {simulated interpolated} {
    set limits [limits]
    set bound [expr {max([dict get $limits arc_error_pct] / 100.0 * abs($simulated), [dict get $limits arc_error_ps] / 1000.0)}]
    return [expr {abs($interpolated - $simulated) / $bound}]
}

# Worst share of the bound over every stored point off the final grid
proc ::fd::char::final_worst {arc tables} {
    set grid {}
    foreach pair [::fd::deck::grid_pairs [dict get $arc slews] [dict get $arc loads]] {
        dict set grid [point_key {*}$pair] 1
    }
    check_tables $arc $tables
    set worst [dict create share 0.0 points 0]
    dict for {key values} [dict get $arc store] {
        if {[dict exists $grid $key]} {
            continue
        }
        dict incr worst points
        lassign $key slew load
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            set table [dict get $tables $name]
            set simulated [expr {[dict get $values $name] * 1e9}]
            if {[string match *transition $name]} {
                set simulated [expr {$simulated / [dict get $tables derate]}]
            }
            set interpolated [::fd::table::interpolate [dict get $table index_1] [dict get $table index_2] \
                [dict get $table values] $slew $load]
            set share [share $simulated $interpolated]
            if {$share > [dict get $worst share]} {
                dict set worst share $share
            }
        }
    }
    return $worst
}

# Worst end level of every stored point, as a share of the band that the rail check allows
#
# The end level is read just before the stop, after the shortened settling
# time of the second edge, so this figure shows how close a point came to
# failing its rail check.
proc ::fd::char::end_worst {arc} {
    variable rail_share
    set voltage [dict get $arc out_voltage]
    set rail [expr {[lindex [dict get $arc edges] 0] eq "rise" ? 0.0 : $voltage}]
    set worst [dict create share 0.0 slew "" load ""]
    dict for {key values} [dict get $arc store] {
        set where "slew [lindex $key 0] ns, load [lindex $key 1] pF"
        if {![dict exists $values end_level]} {
            ::fd::fail "[arc_title $arc]: no end level at $where"
        }
        if {![::fd::is_number [dict get $values end_level]]} {
            ::fd::fail "[arc_title $arc]: the end level at $where is '[dict get $values end_level]', not a number"
        }
        set share [expr {abs([dict get $values end_level] - $rail) / ($rail_share * $voltage)}]
        if {$share > [dict get $worst share]} {
            set worst [dict create share $share slew [lindex $key 0] load [lindex $key 1]]
        }
    }
    return $worst
}

# Split each interval whose probe row or column misses a share of the bound
#
# A probe sits halfway along one axis and on the grid of the other, so that
# its error comes from one axis alone. Half the bound is allowed there, which
# leaves the other half for a point off the grid in both axes.
proc ::fd::char::refine {arc tables probes header} {
    variable probe_share
    set split_slews {}
    set split_loads {}
    set worst {share 0.0}
    set what [arc_title $arc]
    check_tables $arc $tables
    foreach {kind deck results} $probes {
        set probe_tables [arc_tables $deck $results $header]
        set slews [dict get $deck slews]
        set loads [dict get $deck loads]
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            set table [dict get $tables $name]
            set probe_table [dict get $probe_tables $name]
            ::fd::table::check_grid "$what $name, $kind probes" $probe_table {slew load} 1
            for {set row 0} {$row < [llength $slews]} {incr row} {
                for {set column 0} {$column < [llength $loads]} {incr column} {
                    set simulated [lindex [dict get $probe_table values] $row $column]
                    set interpolated [::fd::table::interpolate [dict get $table index_1] [dict get $table index_2] \
                        [dict get $table values] [lindex $slews $row] [lindex $loads $column]]
                    set ratio [share $simulated $interpolated]
                    if {$ratio > [dict get $worst share]} {
                        set worst [dict create share $ratio table $name slew [lindex $slews $row] \
                            load [lindex $loads $column] simulated $simulated interpolated $interpolated]
                    }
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
    dict for {point values} $results {
        check_point_rails $deck $results $point [lindex [dict get $deck edges] 0] [dict get $deck out_voltage]
    }
}

# Check one point's output levels, given its first output edge and supply
#
# A steady output is high after the first input edge, and its start is not
# checked, because that edge writes the state.
proc ::fd::char::check_point_rails {deck results point first voltage} {
    variable rail_share
    set start [expr {$first eq "rise" ? 0.0 : $voltage}]
    set middle [expr {$voltage - $start}]
    set rails [list start_level $start middle_level $middle end_level $start]
    if {$first eq "steady"} {
        set rails [list middle_level $voltage end_level $voltage]
    }
    foreach {name rail} $rails {
        set level [value $deck $results $point $name]
        if {abs($level - $rail) > $rail_share * $voltage} {
            ::fd::fail "[dict get $deck name] point $point: $name is $level V, not within [expr {round($rail_share * 100)}]% of $rail V"
        }
    }
}

# Check the output rails of every capacitance point
#
# The falling charge is integrated up to the stop, so an output still
# switching there would cut it short without this check.
proc ::fd::char::capacitance_rails {deck results} {
    dict for {point rail} [dict get $deck rails] {
        check_point_rails $deck $results $point [dict get $rail first] [dict get $rail voltage]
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

# Leakage in nW for each input state, its points numbered from first
proc ::fd::char::leakages {deck results {first 0}} {
    set leakages {}
    set index $first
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

# Add a reason to a cell's reasons for being left out
proc ::fd::char::leave_out {left_outName cell reason} {
    upvar 1 $left_outName left_out
    if {[dict exists $left_out $cell]} {
        dict append left_out $cell "; $reason"
    } else {
        dict set left_out $cell $reason
    }
}

# Order of two jobs by the place of their decks in the plan
proc ::fd::char::planned {decks first second} {
    set names [lmap deck $decks {dict get $deck name}]
    return [expr {[lsearch -exact $names [dict get $first name]] - [lsearch -exact $names [dict get $second name]]}]
}

# Order of two jobs by their decks' time steps, most first, then by name
proc ::fd::char::longer {by_name first second} {
    set first_steps [dict get $by_name [dict get $first name] steps]
    set second_steps [dict get $by_name [dict get $second name] steps]
    if {$first_steps != $second_steps} {
        return [expr {$first_steps > $second_steps ? -1 : 1}]
    }
    return [string compare [dict get $first name] [dict get $second name]]
}

# Run decks through the cache and the pool, keeping results by deck name
#
# The optional usage variable gains the CPU seconds of the decks run, and the
# table points and CPU seconds of the arc decks among them. A CPU time that the
# shell did not report is kept as missing, never as zero.
proc ::fd::char::run_decks {name decks workers resultsName left_outName manifestName {usageName ""}} {
    upvar 1 $resultsName results $left_outName left_out $manifestName manifest
    if {$usageName ne ""} {
        upvar 1 $usageName usage
    }
    foreach key {cpu_seconds arc_cpu_seconds arc_points missing_cpu decks_cached} {
        if {![info exists usage] || ![dict exists $usage $key]} {
            dict set usage $key 0
        }
    }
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
            leave_out left_out $cell $cached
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
    dict incr usage decks_cached $cached_count

    # Start the longest decks first, so that no long one waits for short ones at the end of a round
    set jobs [lsort -command [list ::fd::char::longer $by_name] $jobs]

    ::fd::runner::job_list [file join [work] jobs $name.txt] $jobs
    set runs [::fd::runner::run $jobs $workers [file join [work] runs]]

    # Judge the decks in plan order, so that a cell's reasons read the same whatever ran first
    foreach job [lsort -command [list ::fd::char::planned $decks] $jobs] {
        set deck [dict get $by_name [dict get $job name]]
        set cell [dict get $deck cell]
        set run [dict get $runs [dict get $job name]]
        set cpu [dict get $run cpu]
        dict set usage deck_cpu [dict get $job name] $cpu
        if {$cpu eq ""} {
            dict incr usage missing_cpu
        } else {
            dict set usage cpu_seconds [expr {[dict get $usage cpu_seconds] + $cpu}]
            if {[dict get $deck kind] eq "arc"} {
                dict set usage arc_cpu_seconds [expr {[dict get $usage arc_cpu_seconds] + $cpu}]
                dict incr usage arc_points [llength [dict get $deck pairs]]
            }
        }
        if {[dict get $run status] ne "ok"} {
            leave_out left_out $cell [dict get $run message]
            continue
        }
        if {[catch {::fd::measure::parse [::fd::slurp [dict get $job log]] [dict get $deck expected] [dict get $job log]} parsed]} {
            leave_out left_out $cell $parsed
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
    variable probe_share
    variable rail_share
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
    set later {}
    set decks_run 0
    set usage {}
    set final {}
    set rounds_all [expr {max($rounds, $::fd::grid::rounds)}]
    for {set round 1} {$round <= $rounds_all && [llength $arcs] > 0} {incr round} {
        set decks [expr {$round == 1 ? $fixed : {}}]
        set active {}
        foreach arc $arcs {
            if {[dict exists $left_out [dict get $arc cell]]} {
                continue
            }
            if {[dict get $arc kind] eq "constraint"} {
                set arc_decks [::fd::grid::round_decks $cells $arc $corner $header $round $rail_share]
            } else {
                set arc_decks [round_deck $cells $arc $corner $header $round]
                if {$arc_decks ne ""} {
                    set arc_decks [list $arc_decks]
                }
            }
            foreach deck $arc_decks {
                lappend decks $deck
                if {$round > 1} {
                    lappend later [list [dict get $deck name] [arc_item $arc] $round [deck_points $arc $deck]]
                }
            }
            lappend active $arc $arc_decks
        }
        if {[llength $active] == 0} {
            break
        }
        ::fd::say "$name: round $round of grid refinement, [expr {[llength $active] / 2}] arcs"
        incr decks_run [run_decks $name $decks $workers results left_out manifest usage]

        set arcs {}
        foreach {arc arc_decks} $active {
            set cell [dict get $arc cell]
            if {[dict exists $left_out $cell]} {
                continue
            }
            if {[dict get $arc kind] eq "constraint"} {
                set key [arc_item $arc]
                # Add the CPU of the table's decks, counting those that the cache gave
                foreach deck $arc_decks {
                    set deck_name [dict get $deck name]
                    if {[dict exists $usage deck_cpu $deck_name] && [dict get $usage deck_cpu $deck_name] ne ""} {
                        dict set arc cpu [expr {[dict get $arc cpu] + [dict get $usage deck_cpu $deck_name]}]
                    } else {
                        dict incr arc cpu_unknown
                    }
                }
                if {[catch {
                    set refined [::fd::grid::refine [::fd::grid::keep $arc $arc_decks $results $rail_share]]
                } message]} {
                    dict set left_out $key $message
                    ::fd::say "$name: $key left out: $message"
                    continue
                }
                set verdict [::fd::grid::verdict $refined $round]
                if {$verdict eq "done"} {
                    set refined [::fd::grid::finish $refined $round]
                    ::fd::say "$name: [::fd::grid::done_words $refined]"
                    lappend final $refined
                } elseif {$verdict eq "more"} {
                    lappend arcs $refined
                } else {
                    dict set left_out $key $verdict
                    ::fd::say "$name: $key left out: $verdict"
                }
                continue
            }
            set deck [lindex $arc_decks 0]
            set description [dict get $arc arc]
            set what [arc_title $arc]
            if {[catch {
                if {$deck ne ""} {
                    set arc [keep $arc $deck [dict get $results [dict get $deck name]]]
                }
                lassign [round_tables $arc $header] tables probes
                set refined [refine $arc $tables $probes $header]
            } message]} {
                dict set left_out $cell $message
                continue
            }
            set worst [dict get $refined worst]
            if {[dict get $refined done]} {
                dict set tables derate [dict get $header slew_derate_from_library]
                set probed [final_worst $arc $tables]
                dict unset tables derate
                set ending [end_worst $arc]
                ::fd::say [format "%s: %s done on a %dx%d grid after round %d; against it the worst of %d probes uses %.2f of the bound, and the worst end level %.3f of the rail band" \
                    $name $what [llength [dict get $arc slews]] [llength [dict get $arc loads]] $round \
                    [dict get $probed points] [dict get $probed share] [dict get $ending share]]
                lappend final [dict create cell $cell arc $description tables $tables loads [dict get $arc loads] \
                    refinement [dict create rounds $round probes [dict get $probed points] worst_share [dict get $probed share] \
                        end_share [dict get $ending share] end_slew [dict get $ending slew] end_load [dict get $ending load]]]
            } elseif {$round == $rounds} {
                # Leave out the arc alone, with its worst probe
                set key [arc_item $arc]
                dict set left_out $key [format \
                    "%s: after round %d its worst probe uses %.2f of the bound, above the %.2f allowed at a probe (%s at slew %.4g ns, load %.4g pF: %.2f ps simulated, %.2f ps interpolated, %.1f %%)" \
                    $what $rounds [dict get $worst share] $probe_share [dict get $worst table] \
                    [dict get $worst slew] [dict get $worst load] [expr {[dict get $worst simulated] * 1e3}] \
                    [expr {[dict get $worst interpolated] * 1e3}] \
                    [expr {abs([dict get $worst interpolated] - [dict get $worst simulated]) / abs([dict get $worst simulated]) * 100}]]
                ::fd::say "$name: $key left out: [dict get $left_out $key]"
            } else {
                lappend arcs $refined
            }
        }
    }

    # Assemble each cell from its fixed decks and finished arcs
    set characterised {}
    foreach cell $cell_names {
        if {[dict exists $left_out $cell]} {
            ::fd::say "$name: $cell left out: [dict get $left_out $cell]"
            continue
        }
        set decks {}
        foreach deck $fixed {
            if {[dict get $deck cell] eq $cell} {
                lappend decks $deck
            }
        }
        set cell_arcs {}
        foreach arc $final {
            if {[dict get $arc cell] eq $cell} {
                lappend cell_arcs $arc
            }
        }
        if {[llength $cell_arcs] == 0} {
            dict set left_out $cell "every arc of $cell is left out"
            continue
        }
        if {[catch {assemble $cells $cell $decks $results $header $cell_arcs} data]} {
            dict set left_out $cell $data
            ::fd::say "$name: $cell left out: $data"
            continue
        }
        dict set characterised $cell $data
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set cpu [expr {[dict exists $usage cpu_seconds] ? [dict get $usage cpu_seconds] : 0.0}]
    ::fd::say [format "%s: %d cells characterised, %d cells or arcs left out, %.1f s on %d workers, %.1f CPU-s of ngspice" \
        $name [dict size $characterised] [dict size $left_out] $seconds $workers $cpu]
    return [dict create corner $corner header $header cells $characterised left_out $left_out \
        manifest $manifest later [dict create cells $cell_names decks $later] seconds $seconds workers $workers cores [::fd::runner::cores] decks_run $decks_run usage $usage \
        netlists [::fd::relative [netlist_folder]]]
}

# Every deck of a corner's characterisation, made again without simulating
#
# The fixed and first-round decks follow from the plan. A later round's
# points follow from the results of the round before, so they are taken
# from the record that the characterisation kept (later in its result).
# Returns the manifest name and SHA-256 of each deck.
proc ::fd::char::replay {name later} {
    variable rail_share
    foreach key {cells decks} {
        if {![dict exists $later $key]} {
            ::fd::fail "$name: the record of later rounds has no $key"
        }
    }
    set cells [::fd::cells::load]
    set header [::fd::kit::header $name]
    set corner [::fd::deck::corner $name $header]

    # Plan each cell and make its fixed and first-round decks
    set decks {}
    set arcs {}
    foreach cell [dict get $later cells] {
        lassign [plan_cell $cells $cell $corner $header] fixed cell_arcs
        lappend decks {*}$fixed
        foreach arc $cell_arcs {
            dict set arcs [arc_item $arc] $arc
            if {[dict get $arc kind] eq "constraint"} {
                lappend decks {*}[::fd::grid::round_decks $cells $arc $corner $header 1 $rail_share]
            } else {
                set deck [round_deck $cells $arc $corner $header 1]
                if {$deck ne ""} {
                    lappend decks $deck
                }
            }
        }
    }

    # Make each later round's deck at its recorded points
    foreach entry [dict get $later decks] {
        if {[llength $entry] != 4} {
            ::fd::fail "$name: a deck of the record of later rounds is not NAME ITEM ROUND POINTS: '[string range $entry 0 80]'"
        }
        lassign $entry deck_name item round points
        if {![dict exists $arcs $item]} {
            ::fd::fail "$name: the record of later rounds names $item, which the plan of today's cell list lacks"
        }
        if {![string is integer -strict $round] || $round < 2} {
            ::fd::fail "$name: deck $deck_name of the record of later rounds gives round '$round'"
        }
        set arc [dict get $arcs $item]
        if {[dict get $arc kind] eq "constraint"} {
            set deck [::fd::grid::points_deck $cells $arc $corner $header $round $points $rail_share]
        } else {
            set deck [points_deck $cells $arc $corner $header $round $points]
        }
        if {[dict get $deck name] ne $deck_name} {
            ::fd::fail "$name: the record of later rounds names deck $deck_name, but its points make [dict get $deck name]"
        }
        lappend decks $deck
    }
    return [lmap deck $decks {list $name/[dict get $deck name].sp [::fd::cache::key [dict get $deck text]]}]
}

# Row of a check with the largest error, the first of equals, or "" for no rows
proc ::fd::char::worst_row {rows} {
    set worst ""
    foreach row $rows {
        if {$worst eq "" || abs([dict get $row error]) > abs([dict get $worst error])} {
            set worst $row
        }
    }
    return $worst
}

# A check passes when it compared some row, every row passed and nothing failed
proc ::fd::char::check_passed {result} {
    if {[llength [dict get $result failures]] > 0 || [llength [dict get $result rows]] == 0} {
        return 0
    }
    foreach row [dict get $result rows] {
        if {![dict get $row pass]} {
            return 0
        }
    }
    return 1
}

# Cell list, kit header and corner of a check of one corner's written Liberty
proc ::fd::char::check_inputs {corner_name path cell_names} {
    if {![file isfile $path]} {
        ::fd::fail "the Liberty $path is not written; run 'forgedelay all' first"
    }
    if {[llength $cell_names] == 0} {
        ::fd::fail "no cell to check"
    }
    set header [::fd::kit::header $corner_name]
    return [list [::fd::cells::load] $header [::fd::deck::corner $corner_name $header]]
}

proc ::fd::char::assemble {cells cell decks results header arcs} {
    set data [dict create area [::fd::kit::area $cell] arcs {} capacitance {} leakage {} max_capacitance {}]
    set limit [dict get $header default_max_transition]
    set constraints {}
    foreach arc $arcs {
        if {[dict exists $arc kind] && [dict get $arc kind] eq "constraint"} {
            lappend constraints $arc
            continue
        }
        set description [dict get $arc arc]
        set tables [dict get $arc tables]
        check_tables $arc $tables
        dict lappend data arcs [dict merge $description [dict create tables $tables refinement [dict get $arc refinement]]]

        # Keep the least max_capacitance over the arcs that drive the pin
        set pin [dict get $description pin]
        set transitions [list [dict get $tables rise_transition values] [dict get $tables fall_transition values]]
        set capacitance [::fd::table::max_capacitance [dict get $arc loads] $transitions $limit]
        if {![dict exists $data max_capacitance $pin] || $capacitance < [dict get $data max_capacitance $pin]} {
            dict set data max_capacitance $pin $capacitance
        }
    }
    if {[llength $constraints] > 0} {
        dict set data constraints [::fd::constraint::assemble $constraints]
    }
    foreach deck $decks {
        set deck_results [dict get $results [dict get $deck name]]
        switch -- [dict get $deck kind] {
            capacitance_leakage {
                capacitance_rails $deck $deck_results
                dict set data capacitance [capacitances $deck $deck_results]
                dict set data leakage [leakages $deck $deck_results [dict get $deck leakage_first]]
            }
            default {
                ::fd::fail "[dict get $deck name]: deck of unknown kind '[dict get $deck kind]'"
            }
        }
    }
    return $data
}
