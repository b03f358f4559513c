#!/usr/bin/env tclsh
# Figures of one bench from the tables its deck wrote: measure.tcl BENCH [FOLDER]

source [file join [file dirname [info script]] fbmeasure.tcl]

set outputs {isnk_lna isnk_mix isnk_vco isnk_bb isrc_lna isrc_mix isrc_vco isrc_bb}
set sinks {isnk_lna isnk_mix isnk_vco isnk_bb}
set sources {isrc_lna isrc_mix isrc_vco isrc_bb}

# Half of 250 nA: below this the block counts as dead
set live_min 125e-9

# iptat counts as dead below 25 nA
set ptat_min 25e-9

# Columns as the decks write them with wrdata
proc current {name} {return "i(vm_$name)"}
proc node {name} {return "v(pin_$name)"}

proc final_values {table columns} {
    set values {}
    foreach column $columns {
        lappend values [lindex [fb::column $table $column] end]
    }
    return $values
}

proc currents {names} {lmap name $names {current $name}}

proc scale {table} {
    return [fb::column $table [lindex [dict keys $table] 0]]
}

proc report_nodes {table} {
    global sinks sources
    set vdd [lindex [fb::column $table v(vdd)] end]
    set sink_nodes [final_values $table [lmap name $sinks {node $name}]]
    set source_nodes [final_values $table [lmap name $sources {node $name}]]
    foreach name [concat $sinks $sources] v [concat $sink_nodes $source_nodes] {
        fb::figure v_$name $v
    }
    return [fb::outside_window $vdd $sink_nodes $source_nodes]
}

proc bench_function {folder} {
    global outputs sources
    set table [fb::read_table [file join $folder function.dat]]
    set currents [final_values $table [currents $outputs]]
    foreach name $outputs value $currents {
        fb::figure ${name}_na [expr {$value * 1e9}]
    }
    set bad [report_nodes $table]
    if {[llength $bad] == 0} {
        fb::figure error_pct [fb::worst_error_pct $currents]
    } else {
        puts "outside the compliance window: [join $bad {, }]"
    }

    # A dead block draws little, so its power is not reported
    global live_min
    lassign [fb::min_max $currents] smallest
    if {$smallest < $live_min} {
        puts "no own power: an output is below half of 250 nA"
        return
    }
    set vdd [lindex [fb::column $table v(vdd)] end]
    set vdd_current [lindex [fb::column $table -i(vsupply)] end]
    fb::figure own_uw [fb::own_power_uw $vdd $vdd_current [final_values $table [currents $sources]]]
}

# Settling after a supply ramp (or after a dip) ends at ramp_end, and the
# start-up's own current once the block runs
proc bench_startup {folder file ramp_end} {
    global outputs live_min
    set table [fb::read_table [file join $folder $file]]
    set times [fb::column $table time]
    set waves [lmap name $outputs {fb::column $table [current $name]}]
    set finals [final_values $table [currents $outputs]]
    lassign [fb::min_max $finals] smallest
    fb::figure final_na [expr {$smallest * 1e9}]
    set settle [fb::settle_us $times $waves $ramp_end 1.0 $live_min]
    if {$settle ne ""} {
        fb::figure settle_us $settle

        # the start-up's own supply current once the core runs
        fb::figure idle_na [expr {abs([lindex [fb::column $table i(vm_startup)] end]) * 1e9}]
    } else {
        puts "no settling time: an output ends below [expr {$live_min * 1e9}] nA"
    }
}

# The core alone: its itrim copy (50 nA) from a 10 us ramp, live above 27 nA
proc bench_startup_core {folder} {
    set table [fb::read_table [file join $folder startup_core.dat]]
    set times [fb::column $table time]
    set wave [fb::column $table i(vm_itrim)]
    fb::figure final_na [expr {[lindex $wave end] * 1e9}]
    set settle [fb::settle_us $times [list $wave] 10e-6 1.0 27e-9]
    if {$settle ne ""} {
        fb::figure settle_us $settle
    } else {
        puts "no settling time: the core current ends below 27 nA"
    }
}

# Held off by en until 300 us, then enabled: leakage while off (iptat too,
# with en_ptat high), settling after
proc bench_enable {folder} {
    global outputs live_min
    set table [fb::read_table [file join $folder enable.dat]]
    set times [fb::column $table time]
    set worst 0.0
    foreach name [concat $outputs iptat] {
        set off [expr {abs([fb::value_at $times [fb::column $table [current $name]] 290e-6])}]
        if {$off > $worst} {set worst $off}
    }
    fb::figure off_max_na [expr {$worst * 1e9}]
    fb::figure off_supply_na [expr {[fb::value_at $times [fb::column $table -i(vsupply)] 290e-6] * 1e9}]

    set after [lsearch -exact -real -bisect $times 300e-6]
    set on_times [lrange $times $after end]
    set waves [lmap name $outputs {lrange [fb::column $table [current $name]] $after end}]
    set finals [lmap wave $waves {lindex $wave end}]
    fb::figure final_na [expr {[lindex [fb::min_max $finals] 0] * 1e9}]
    set settle [fb::settle_us $on_times $waves 300e-6 1.0 $live_min]
    if {$settle ne ""} {
        fb::figure on_settle_us $settle
    } else {
        puts "no settling time after en rises: an output ends below [expr {$live_min * 1e9}] nA"
    }
}

proc all_live {table names} {
    global live_min
    foreach name $names {
        lassign [fb::min_max [fb::column $table [current $name]]] low
        if {$low < $live_min} {
            return 0
        }
    }
    return 1
}

# A sweep table, or an empty one when an output falls below the live threshold
proc live_sweep {folder bench what} {
    global outputs
    set table [fb::read_table [file join $folder $bench.dat]]
    if {![all_live $table $outputs]} {
        puts "no $what: an output falls below half of 250 nA"
        return {}
    }
    return $table
}

proc bench_temperature {folder} {
    global outputs
    set table [live_sweep $folder temperature "temperature coefficient"]
    if {$table eq ""} {return}
    set temps [scale $table]
    set worst 0.0
    foreach name $outputs {
        set tc [fb::box_tc_ppm $temps [fb::column $table [current $name]]]
        if {$tc > $worst} {set worst $tc}
    }
    fb::figure tc_ppm $worst
}

proc bench_line {folder} {
    global outputs
    set table [live_sweep $folder line "line figure"]
    if {$table eq ""} {return}
    set vdds [scale $table]
    set worst_line 0.0
    set worst_psr 0.0
    foreach name $outputs {
        set currents [fb::column $table [current $name]]
        set line [fb::line_pct_per_v $vdds $currents]
        set psr [fb::psr $vdds $currents]
        if {$line > $worst_line} {set worst_line $line}
        if {$psr > $worst_psr} {set worst_psr $psr}
        foreach v {1.08 1.2 1.32} {
            fb::figure ${name}_na_at_[string map {. p} $v] [expr {[fb::value_at $vdds $currents $v] * 1e9}]
        }
    }
    set vgr [fb::column $table v(xdut.vgr)]
    fb::figure vgr_at_1p08 [fb::value_at $vdds $vgr 1.08]
    fb::figure vgr_at_1p32 [fb::value_at $vdds $vgr 1.32]
    fb::figure line_pct_per_v $worst_line
    fb::figure psr $worst_psr
}

# Sinks swept from 0.35 V to 1.0 V and sources (iptat with them) from 0 V to
# vdd - 0.35 V: the largest change of any output over its sweep
proc bench_compliance {folder} {
    global sinks sources live_min
    foreach group {sink source} names [list $sinks $sources] {
        set table [fb::read_table [file join $folder $group.dat]]
        set worst 0.0
        set dead 0
        foreach name $names {
            set currents [fb::column $table [current $name]]
            lassign [fb::min_max $currents] low
            if {$low < $live_min} {set dead 1}
            set change [fb::change_pct $currents]
            if {$change > $worst} {set worst $change}
        }
        if {$dead} {
            puts "no $group compliance figure: an output falls below half of 250 nA"
        } else {
            fb::figure ${group}_change_pct $worst
        }
    }

    # iptat rides the source sweep, with en_ptat high
    global ptat_min
    set currents [fb::column $table [current iptat]]
    lassign [fb::min_max $currents] low
    if {$low < $ptat_min} {
        puts "no iptat compliance figure: iptat falls below [format %g [expr {$ptat_min * 1e9}]] nA"
    } else {
        fb::figure iptat_change_pct [fb::change_pct $currents]
    }
}

proc bench_mismatch {folder} {
    global outputs sinks sources live_min
    set table [fb::read_table [file join $folder mismatch.dat]]
    set currents [final_values $table [currents $outputs]]
    lassign [fb::min_max $currents] low
    if {$low < $live_min} {
        puts "no spread: an output is below half of 250 nA"
        return
    }
    set mean [fb::mean $currents]
    fb::figure mean_na [expr {$mean * 1e9}]
    fb::figure spread_pct [fb::spread_pct $currents]
    set sink_mean [fb::mean [final_values $table [currents $sinks]]]
    set source_mean [fb::mean [final_values $table [currents $sources]]]
    fb::figure sink_minus_source_pct [expr {($sink_mean - $source_mean) / $mean * 100.0}]
}

proc bench_loop {folder} {
    set table [fb::read_table [file join $folder loop.dat]]
    set forced [fb::column $table forced]
    set returned [fb::column $table returned]
    set gains {}
    foreach f $forced r $returned {
        if {$f >= 5e-9 && $f <= 150e-9} {
            lappend gains [expr {$r / $f}]
        }
    }
    if {[llength $gains] < 10} {
        error "the sweep reaches fewer than 10 points between 5 and 150 nA"
    }
    lassign [fb::min_max $forced] low high
    if {$low > 5e-9 || $high < 150e-9} {
        error "the sweep does not span 5 to 150 nA"
    }
    set count [fb::crossings $gains]
    if {$count ne ""} {
        fb::figure crossings $count
    } else {
        puts "the only crossing goes up: no stable live point"
    }
}

# Sinks after a 2% step of current into the NMOS master's node at 300 us
proc bench_tree_step {folder} {
    global sinks live_min
    set table [fb::read_table [file join $folder tree_step.dat]]
    set times [fb::column $table time]
    set t_step 300e-6
    set worst_overshoot 0.0
    set most_rings 0
    set steps {}
    foreach name $sinks {
        set wave [lmap value [fb::column $table [current $name]] {expr {abs($value)}}]
        set before [fb::value_at $times $wave $t_step]
        if {$before < $live_min} {
            puts "$name carries [format %.1f [expr {$before * 1e9}]] nA before the step: no step figures"
            return
        }
        lassign [fb::step_response $times $wave $t_step] step overshoot rings
        lappend steps [expr {$step / $before * 100.0}]
        set worst_overshoot [expr {max($worst_overshoot, $overshoot)}]
        set most_rings [expr {max($most_rings, $rings)}]
    }
    lassign [fb::min_max $steps] low high
    fb::figure step_pct $low
    fb::figure overshoot_pct $worst_overshoot
    fb::figure rings $most_rings
}

proc in_na {current} {
    return [format %.4g [expr {$current * 1e9}]]
}

# A table that must hold every one of columns, each once
proc read_columns {folder file columns} {
    set path [file join $folder $file]
    set table [fb::read_table $path]
    set length [llength [scale $table]]
    foreach column $columns {
        if {![dict exists $table $column]} {
            error "$path has no column $column"
        }
        if {[llength [dict get $table $column]] != $length} {
            error "$path names $column more than once"
        }
    }
    return $table
}

# A sweep cut short would leave its worst points out, so it fails
proc require_span {folder file values low high unit} {
    lassign [fb::min_max $values] first last
    set slack [expr {1e-6 * ($high - $low)}]
    if {$first > $low + $slack || $last < $high - $slack} {
        error [format "%s sweeps %g to %g %s, not %g to %g %s" [file join $folder $file] $first $last $unit $low $high $unit]
    }
}

# Columns of a table that show a dead block. Each check holds columns and the
# least current they may carry, judged on the last row (end) or on the lowest
# point (min).
proc weak_columns {file table over args} {
    set weak {}
    foreach check $args {
        lassign $check columns limit
        foreach column $columns {
            set values [fb::column $table $column]
            if {$over eq "end"} {
                set value [lindex $values end]
                set where "ends at"
            } else {
                set value [lindex [fb::min_max $values] 0]
                set where "falls to"
            }
            if {$value < $limit} {
                lappend weak "$file $column $where [in_na $value] nA (under [in_na $limit] nA)"
            }
        }
    }
    return $weak
}

# Prints why figures are left out; true when there is a reason
proc withheld {figures reasons} {
    if {[llength $reasons] == 0} {
        return 0
    }
    puts "no [join $figures {, }]: [join $reasons {; }]"
    return 1
}

# The DC point against the end of the high run: a reason when they lie more
# than 0.1% apart, none otherwise
proc dc_apart {dc high} {
    set iptat [current iptat]
    set i_dc [lindex [fb::column $dc $iptat] 0]
    set i_high [lindex [fb::column $high $iptat] end]
    set apart [fb::difference_pct $i_dc $i_high]
    if {$apart > 0.1} {
        return [list "ptat_dc.dat gives [in_na $i_dc] nA, [format %.3g $apart]% from the [in_na $i_high] nA at the end of ptat_high.dat (over 0.1%)"]
    }
    return {}
}

# The PTAT output: with en_ptat high from the ramp (high), raised at 300 us
# (rise) and held low (low), then its reading over temperature and supply
proc bench_ptat {folder} {
    global outputs sources live_min ptat_min
    set iptat [current iptat]
    set own [current ptat]
    set bias [currents $outputs]

    # Every table and column is read before any figure, so that a broken deck
    # fails even where a dead block would leave its figures out
    set transient [concat time $iptat $own -i(vsupply) v(vdd) $bias]
    set low [read_columns $folder ptat_low.dat $transient]
    set rise [read_columns $folder ptat_rise.dat $transient]
    set high [read_columns $folder ptat_high.dat $transient]
    set temp [read_columns $folder ptat_temp.dat [concat temp-sweep $iptat $bias]]
    set dc [read_columns $folder ptat_dc.dat [list v-sweep $iptat]]
    set line [read_columns $folder ptat_line.dat [list v-sweep v(vdd) $iptat]]
    set points [llength [fb::column $dc $iptat]]
    if {$points != 1} {
        error "[file join $folder ptat_dc.dat] holds $points points, not one"
    }
    require_span $folder ptat_temp.dat [fb::column $temp temp-sweep] 0 70 C
    require_span $folder ptat_line.dat [fb::column $line v-sweep] 1.08 1.32 V
    set end_low [lindex [fb::column $low time] end]
    set end_rise [lindex [fb::column $rise time] end]
    if {abs($end_low - $end_rise) > 1e-9 * abs($end_rise)} {
        error [format "ptat_low.dat ends at %g s and ptat_rise.dat at %g s" $end_low $end_rise]
    }

    # dead blocks
    set bias_check [list $bias $live_min]
    set iptat_check [list [list $iptat] $ptat_min]
    set dead_low [weak_columns ptat_low.dat $low end $bias_check]
    set dead_rise [weak_columns ptat_rise.dat $rise end $bias_check $iptat_check]
    set dead_high [weak_columns ptat_high.dat $high end $bias_check $iptat_check]
    set dead_temp [weak_columns ptat_temp.dat $temp min $bias_check $iptat_check]
    set dead_dc [weak_columns ptat_dc.dat $dc end $iptat_check]
    set dead_line [weak_columns ptat_line.dat $line min $iptat_check]

    # en_ptat high from the ramp
    if {![withheld {iptat_na overhead_na own_ptat_uw settle_ramp_us} $dead_high]} {
        set i_high [lindex [fb::column $high $iptat] end]
        fb::figure iptat_na [expr {$i_high * 1e9}]
        fb::figure overhead_na [expr {([lindex [fb::column $high $own] end] - $i_high) * 1e9}]
        set vdd [lindex [fb::column $high v(vdd)] end]
        set vdd_current [lindex [fb::column $high -i(vsupply)] end]
        set delivered [concat [final_values $high [currents $sources]] $i_high]
        fb::figure own_ptat_uw [fb::own_power_uw $vdd $vdd_current $delivered]
        fb::figure settle_ramp_us [fb::settle_us [fb::column $high time] [list [fb::column $high $iptat]] 10e-6 0.1 $ptat_min]
    }

    # en_ptat raised at 300 us
    if {![withheld {off_na settle_en_us} $dead_rise]} {
        set times [fb::column $rise time]
        set off [expr {abs([fb::value_at $times [fb::column $rise $iptat] 290e-6]) + abs([fb::value_at $times [fb::column $rise $own] 290e-6])}]
        fb::figure off_na [expr {$off * 1e9}]
        fb::figure settle_en_us [fb::settle_us $times [list [fb::column $rise $iptat]] 300e-6 0.1 $ptat_min]
    }

    # Bias outputs with iptat off and on. A low run whose iptat is on would
    # compare the block with itself and read no change.
    set reasons [concat $dead_low $dead_rise]
    set i_off [lindex [fb::column $low $iptat] end]
    if {$i_off >= $ptat_min} {
        lappend reasons "ptat_low.dat $iptat is still [in_na $i_off] nA at the end with en_ptat low"
    }
    if {![withheld mode_pct $reasons]} {
        fb::figure mode_pct [fb::mode_change_pct [final_values $low $bias] [final_values $rise $bias]]
    }

    # The DC sweeps must start from the transient's operating point
    set reasons [concat $dead_high $dead_dc]
    if {[llength $reasons] == 0} {
        lappend reasons {*}[dc_apart $dc $high]
    }
    if {[withheld {error_c error_hi_c error_lo_c line_c} $reasons]} {
        return
    }

    # one-point calibration at 27 C
    if {![withheld {error_c error_hi_c error_lo_c} $dead_temp]} {
        lassign [fb::ptat_error [fb::column $temp temp-sweep] [fb::column $temp $iptat]] largest highest lowest
        fb::figure error_c $largest
        fb::figure error_hi_c $highest
        fb::figure error_lo_c $lowest
    }
    if {![withheld line_c $dead_line]} {
        set vdd_corner [lindex [fb::column $high v(vdd)] end]
        fb::figure line_c [fb::ptat_line_c [fb::column $line v(vdd)] [fb::column $line $iptat] $vdd_corner]
    }
}

# The temperature error alone, for the sampled row: a settled ramp with en_ptat
# high, the DC point against it, then the sweep
proc bench_ptat_error {folder} {
    global outputs live_min ptat_min
    set iptat [current iptat]
    set bias [currents $outputs]
    set high [read_columns $folder ptat_high.dat [concat time $iptat $bias]]
    set temp [read_columns $folder ptat_temp.dat [concat temp-sweep $iptat $bias]]
    set dc [read_columns $folder ptat_dc.dat [list v-sweep $iptat]]
    set points [llength [fb::column $dc $iptat]]
    if {$points != 1} {
        error "[file join $folder ptat_dc.dat] holds $points points, not one"
    }
    require_span $folder ptat_temp.dat [fb::column $temp temp-sweep] 0 70 C

    set bias_check [list $bias $live_min]
    set iptat_check [list [list $iptat] $ptat_min]
    set reasons [concat \
        [weak_columns ptat_high.dat $high end $bias_check $iptat_check] \
        [weak_columns ptat_dc.dat $dc end $iptat_check] \
        [weak_columns ptat_temp.dat $temp min $bias_check $iptat_check]]
    if {[llength $reasons] == 0} {
        lappend reasons {*}[dc_apart $dc $high]
    }
    if {[withheld {error_c error_hi_c error_lo_c} $reasons]} {
        return
    }
    lassign [fb::ptat_error [fb::column $temp temp-sweep] [fb::column $temp $iptat]] largest highest lowest
    fb::figure error_c $largest
    fb::figure error_hi_c $highest
    fb::figure error_lo_c $lowest
}

set bench [lindex $argv 0]
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : $env(SIGNOFF_DIR)}]
switch -- $bench {
    function {bench_function $folder}
    startup_fast {bench_startup $folder startup.dat 10e-6}
    startup_slow {bench_startup $folder startup.dat 1e-3}
    startup_core {bench_startup_core $folder}
    enable {bench_enable $folder}
    supply_dip {bench_startup $folder supply_dip.dat 240e-6}
    temperature {bench_temperature $folder}
    line {bench_line $folder}
    compliance {bench_compliance $folder}
    mismatch {bench_mismatch $folder}
    loop {bench_loop $folder}
    tree_step {bench_tree_step $folder}
    ptat {bench_ptat $folder}
    ptat_error {bench_ptat_error $folder}
    default {
        puts stderr "unknown bench '$bench'"
        exit 2
    }
}
