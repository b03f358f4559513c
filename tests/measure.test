package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts fbmeasure.tcl]
set cases [file join $here cases]
set measure [file join $here .. scripts measure.tcl]

proc near {a b {tol 1e-9}} {
    expr {abs($a - $b) <= $tol * max(abs($a), abs($b), 1e-30)}
}

# Synthetic ngspice tables, written where the test runs
set scratch [file join [temporaryDirectory] fbmeasure_[pid]]
file mkdir $scratch
proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel [join $names "  "]
    foreach row $rows {
        puts $channel [join [lmap v $row {format %.9e $v}] "  "]
    }
    close $channel
}
set outputs {isnk_lna isnk_mix isnk_vco isnk_bb isrc_lna isrc_mix isrc_vco isrc_bb}
set current_names [lmap name $outputs {string cat "i(vm_" $name ")"}]
set node_names [lmap name $outputs {string cat "v(pin_" $name ")"}]

# Reading tables
test read-good {columns by name, in order} -body {
    set table [fb::read_table [file join $cases table_good.dat]]
    list [dict keys $table] [fb::column $table i(vm_isnk_lna)]
} -result {{temp-sweep i(vm_isnk_lna) v(pin_isnk_lna)} {2.50000000e-07 2.40000000e-07 2.60000000e-07}}

test read-missing {a missing file fails} -body {
    fb::read_table [file join $cases no_such.dat]
} -returnCodes error -match glob -result {no data file*}

test read-garbled {a non-number fails} -body {
    fb::read_table [file join $cases table_garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test read-ragged {a short row fails} -body {
    fb::read_table [file join $cases table_ragged.dat]
} -returnCodes error -match glob -result {*has 1 fields, not 2}

test read-header-only {a table with no rows fails} -body {
    fb::read_table [file join $cases table_header_only.dat]
} -returnCodes error -match glob -result {*no data rows}

test column-missing {a missing column fails} -body {
    fb::column [fb::read_table [file join $cases table_good.dat]] i(vm_isrc_bb)
} -returnCodes error -result {no column i(vm_isrc_bb)}

# Output error
test error-worst-both-orders {the larger error wins in either order} -body {
    list [near [fb::worst_error_pct {262.5e-9 240e-9}] 5.0] [near [fb::worst_error_pct {240e-9 262.5e-9}] 5.0]
} -result {1 1}

test error-factor-two {twice the nominal is 100%} -body {
    fb::worst_error_pct {500e-9}
} -result 100.0

test error-dead {a dead block reads 100%} -body {
    fb::worst_error_pct {0.0 0.0}
} -result 100.0

# Own power subtracts what the sources deliver
test power-subtraction {1530 nA at the pin less 4 x 250 nA delivered} -body {
    near [fb::own_power_uw 1.2 1530e-9 {250e-9 250e-9 250e-9 250e-9}] 0.636
} -result 1

# Box temperature coefficient
test tc-linear {a 400 ppm/C straight line reads 400} -body {
    set temps {0 10 20 30 40 50 60 70}
    set currents [lmap t $temps {expr {100e-9 * (1 + 400e-6 * ($t - 35))}}]
    near [fb::box_tc_ppm $temps $currents] 400.0 1e-6
} -result 1

test tc-reversed {the sweep order does not matter} -body {
    set temps {70 60 50 40 30 20 10 0}
    set currents [lmap t $temps {expr {100e-9 * (1 - 200e-6 * ($t - 35))}}]
    near [fb::box_tc_ppm $temps $currents] 200.0 1e-6
} -result 1

test tc-no-span {a single temperature fails} -body {
    fb::box_tc_ppm {27 27} {1e-7 1e-7}
} -returnCodes error -result {temperature sweep has no span}

# Line sensitivity and supply rejection
test line-four {4 %/V about 1.2 V} -body {
    set vdds {1.08 1.14 1.2 1.26 1.32}
    set currents [lmap v $vdds {expr {250e-9 * (1 + 0.04 * ($v - 1.2))}}]
    list [near [fb::line_pct_per_v $vdds $currents] 4.0 1e-6] [near [fb::psr $vdds $currents] 0.048 1e-6]
} -result {1 1}

test line-falling {a current that falls with supply reads positive} -body {
    set vdds {1.08 1.2 1.32}
    set currents [lmap v $vdds {expr {250e-9 * (1 - 0.02 * ($v - 1.2))}}]
    near [fb::line_pct_per_v $vdds $currents] 2.0 1e-6
} -result 1

test value-outside {interpolation outside the data fails} -body {
    fb::value_at {1.08 1.32} {1 2} 1.4
} -returnCodes error -match glob -result {*outside the data}

# Compliance and spread
test change-pct {5 nA over a mean of 252.5 nA} -body {
    list [near [fb::change_pct {250e-9 255e-9}] [expr {500.0 / 252.5}]] [near [fb::change_pct {255e-9 250e-9}] [expr {500.0 / 252.5}]]
} -result {1 1}

test spread-known {s / c4 / mean of 1 to 8} -body {
    near [fb::spread_pct {1 2 3 4 5 6 7 8}] [expr {sqrt(6.0) / 0.9650304 / 4.5 * 100}] 1e-6
} -result 1

test spread-one {one value fails} -body {
    fb::spread_pct {1.0}
} -returnCodes error -result {spread needs two values or more}

# Settling
test settle-step {the later of two settling outputs, in either order} -body {
    set times {}
    for {set t 0} {$t <= 100} {incr t} {lappend times [expr {$t * 1e-6}]}
    set early [lmap t $times {expr {$t < 30.5e-6 ? 100e-9 : 250e-9}}]
    set late [lmap t $times {expr {$t < 50.5e-6 ? 100e-9 : 250e-9}}]
    list [near [fb::settle_us $times [list $early $late] 10e-6 1.0 125e-9] 40.0] [near [fb::settle_us $times [list $late $early] 10e-6 1.0 125e-9] 40.0]
} -result {1 1}

test settle-dead {a dead output gives no settling time} -body {
    set times {0 1e-5 2e-5}
    fb::settle_us $times [list {0 1e-12 1e-12}] 1e-5 1.0 125e-9
} -result {}

test settle-length {a waveform of the wrong length fails} -body {
    fb::settle_us {0 1e-5} [list {1e-7}] 0 1.0 125e-9
} -returnCodes error -result {waveform and time base differ in length}

# Loop crossings
test crossings-down {one crossing going down} -body {
    fb::crossings {1.5 1.2 0.9 0.7}
} -result 1

test crossings-up {a lone crossing going up gives no value} -body {
    fb::crossings {0.5 0.8 1.2 1.5}
} -result {}

test crossings-three {three crossings count three} -body {
    fb::crossings {1.5 0.8 1.3 0.7}
} -result 3

test crossings-none {no crossing counts zero} -body {
    fb::crossings {0.5 0.6 0.7}
} -result 0

# Step response of a second-order loop, from 1 to 2 at 10 us (t in us)
proc second_order {zeta {sign 1.0} {end 200.0}} {
    set omega [expr {2 * acos(-1) * 0.1}]
    set times {}
    set wave {}
    for {set k 0} {$k <= 20 * $end} {incr k} {
        set t [expr {$k / 20.0}]
        set x [expr {max(0.0, $t - 10.0) * $omega}]
        if {$zeta < 1} {
            set root [expr {sqrt(1 - $zeta ** 2)}]
            set y [expr {1 - exp(-$zeta * $x) * (cos($root * $x) + $zeta / $root * sin($root * $x))}]
        } else {
            set y [expr {1 - exp(-$x) * (1 + $x)}]
        }
        lappend times [expr {$t * 1e-6}]
        lappend wave [expr {1.0 + $sign * $y}]
    }
    return [list $times $wave]
}

# Peaks at 100 exp(-pi zeta / root) = 44.4% and 44.4% times
# exp(-2 pi zeta / root) = 8.8%, then 1.7%, below the 5% that counts
test step-underdamped {overshoot and rings of zeta 0.25, rising and falling} -body {
    set results {}
    foreach sign {1.0 -1.0} {
        lassign [second_order 0.25 $sign] times wave
        lassign [fb::step_response $times $wave 10e-6] step overshoot rings
        set expected [expr {100 * exp(-acos(-1) * 0.25 / sqrt(1 - 0.0625))}]
        lappend results [near $step $sign 1e-6] [expr {abs($overshoot - $expected) < 0.05}] $rings
    }
    set results
} -result {1 1 2 1 1 2}

test step-ring-threshold {a 1% threshold counts the third peak too} -body {
    lassign [second_order 0.25] times wave
    lindex [fb::step_response $times $wave 10e-6 1.0] 2
} -result 3

test step-damped {a critically damped step neither overshoots nor rings} -body {
    lassign [second_order 1.0] times wave
    lassign [fb::step_response $times $wave 10e-6] step overshoot rings
    list [expr {$overshoot < 1e-6}] $rings
} -result {1 0}

test step-unsettled {a wave still ringing at the end gives no figures} -body {
    lassign [second_order 0.02 1.0 60.0] times wave
    fb::step_response $times $wave 10e-6
} -returnCodes error -match glob -result {the wave is still*}

test step-outside {a step after the end of the run fails} -body {
    lassign [second_order 0.25] times wave
    fb::step_response $times $wave 1e-3
} -returnCodes error -match glob -result {the step at*outside the run}

# Output windows
test window-edges {a low sink and a high source are both caught} -body {
    llength [fb::outside_window 1.08 {0.6 0.3 0.6 0.6} {0.2 0.2 0.8 0.2}]
} -result 2

test window-clean {outputs inside the windows pass} -body {
    fb::outside_window 1.2 {0.6 0.6 0.6 0.6} {0.3 0.3 0.3 0.3}
} -result {}

# Trim search against a known monotonic code
proc fake_output {code} {expr {170e-9 + 2.8e-9 * $code}}
test trim-search {nearest code of a straight line} -body {
    fb::trim_search fake_output 250e-9 6
} -result 29

proc fake_high {code} {expr {300e-9 + 1e-9 * $code}}
test trim-search-floor {a block too strong for any code ends at 0} -body {
    fb::trim_search fake_high 250e-9 6
} -result 0

# Whole bench measurements on synthetic tables
test trim-room-known {code 14 of base 56: 25% high, 49/119 low} -body {
    lassign [fb::trim_room 14 56 63] high low
    list [near $high 25.0] [near $low [expr {4900.0 / 119}]]
} -result {1 1}

test trim-room-ends {code 0 leaves no room high, code 63 none low} -body {
    list [lindex [fb::trim_room 0 56 63] 0] [lindex [fb::trim_room 63 56 63] 1]
} -result {0.0 0.0}

test trim-room-outside {a code past the top fails} -body {
    fb::trim_room 64 56 63
} -returnCodes error -match glob -result {code 64 outside*}

test bench-temperature-dead {a dead sweep prints no temperature coefficient} -body {
    set folder [file join $scratch dead]
    file mkdir $folder
    set rows {}
    foreach t {0 35 70} {lappend rows [concat $t [lrepeat 8 1e-12]]}
    write_table [file join $folder temperature.dat] [concat temp-sweep $current_names] $rows
    exec tclsh $measure temperature $folder
} -match glob -result {no temperature coefficient*}

test bench-temperature-live {a live sweep prints the worst output} -body {
    set folder [file join $scratch live]
    file mkdir $folder
    set rows {}
    foreach t {0 35 70} {
        set row [list $t]
        foreach k {1 2 3 4 5 6 7 8} {lappend row [expr {250e-9 * (1 + $k * 50e-6 * ($t - 35))}]}
        lappend rows $row
    }
    write_table [file join $folder temperature.dat] [concat temp-sweep $current_names] $rows
    exec tclsh $measure temperature $folder
} -match regexp -result {^tc_ppm = 400\.?0*$}

test bench-function {errors, nodes and own power from the last row} -body {
    set folder [file join $scratch function]
    file mkdir $folder
    set currents {250e-9 250e-9 250e-9 240e-9 250e-9 250e-9 255e-9 250e-9}
    set nodes {0.6 0.6 0.6 0.6 0.3 0.3 0.3 0.3}
    write_table [file join $folder function.dat] [concat time -i(vsupply) v(vdd) $current_names $node_names] \
        [list [concat 0 0 0 [lrepeat 16 0]] [concat 3e-4 1.53e-6 1.2 $currents $nodes]]
    set out [exec tclsh $measure function $folder]
    list [regexp -line {^error_pct = 4$} $out] [regexp -line {^own_uw = 0.63} $out]
} -result {1 1}

test bench-function-window {a sink below 0.35 V gives no error figure} -body {
    set folder [file join $scratch window]
    file mkdir $folder
    write_table [file join $folder function.dat] [concat time -i(vsupply) v(vdd) $current_names $node_names] \
        [list [concat 3e-4 1.53e-6 1.2 [lrepeat 8 250e-9] {0.2 0.6 0.6 0.6 0.3 0.3 0.3 0.3}]]
    set out [exec tclsh $measure function $folder]
    list [regexp -line {^error_pct} $out] [regexp {outside the compliance window: sink 0} $out]
} -result {0 1}

test bench-function-dead {a dead block reads 100% and reports no power} -body {
    set folder [file join $scratch function_dead]
    file mkdir $folder
    write_table [file join $folder function.dat] [concat time -i(vsupply) v(vdd) $current_names $node_names] \
        [list [concat 3e-4 2e-9 1.2 [lrepeat 8 1e-12] {0.9 0.9 0.9 0.9 0.1 0.1 0.1 0.1}]]
    set out [exec tclsh $measure function $folder]
    list [regexp -line {^error_pct = 99\.99} $out] [regexp -line {^own_uw} $out]
} -result {1 0}

test bench-startup-core {the core settles 30 us after the 10 us ramp} -body {
    set folder [file join $scratch startup_core]
    file mkdir $folder
    set rows {}
    foreach t {0 10e-6 20e-6 40e-6 60e-6 200e-6} i {0 20e-9 40e-9 56e-9 54.2e-9 54e-9} {
        lappend rows [list $t $i]
    }
    write_table [file join $folder startup_core.dat] {time i(vm_itrim)} $rows
    set out [exec tclsh $measure startup_core $folder]
    list [regexp -line {^settle_us = 30\.?0*$} $out] [regexp -line {^final_na = 54} $out]
} -result {1 1}

test bench-startup-core-dead {a core that ends below 27 nA gives no settling time} -body {
    set folder [file join $scratch startup_core_dead]
    file mkdir $folder
    write_table [file join $folder startup_core.dat] {time i(vm_itrim)} {{0 0} {1e-4 5e-9} {2e-4 5e-9}}
    exec tclsh $measure startup_core $folder
} -match glob -result {*no settling time*}

# Sinks at 250 nA stepping to 255 nA at 300 us, the lna one overshooting once to 257.5 nA
proc tree_step_rows {level} {
    set rows {}
    foreach t {0 100e-6 300e-6 301e-6 302e-6 303e-6 320e-6 340e-6 360e-6} {
        set value [expr {$t <= 300e-6 ? $level : $level * 1.02}]
        set lna [expr {$t == 302e-6 ? $level * 1.03 : $value}]
        lappend rows [list $t [expr {-$lna}] [expr {-$value}] [expr {-$value}] [expr {-$value}]]
    }
    return $rows
}

test bench-tree-step {step, worst overshoot and rings of the four sinks} -body {
    set folder [file join $scratch tree_step]
    file mkdir $folder
    write_table [file join $folder tree_step.dat] [concat time [lrange $current_names 0 3]] [tree_step_rows 250e-9]
    set out [exec tclsh $measure tree_step $folder]
    list [regexp -line {^step_pct = 2\.?0*$} $out] [regexp -line {^overshoot_pct = 50\.?0*$} $out] [regexp -line {^rings = 1$} $out]
} -result {1 1 1}

test bench-tree-step-dead {sinks below half of 250 nA give no step figures} -body {
    set folder [file join $scratch tree_step_dead]
    file mkdir $folder
    write_table [file join $folder tree_step.dat] [concat time [lrange $current_names 0 3]] [tree_step_rows 100e-9]
    exec tclsh $measure tree_step $folder
} -match glob -result {*no step figures}

test bench-enable {leakage before en rises, settling after} -setup {
    set iptat_off 0.5e-9
    set expected 2
} -body {
    set folder [file join $scratch enable]
    file mkdir $folder
    set rows {}
    foreach t {0 280e-6 300e-6 320e-6 350e-6 700e-6} on {0 0 0 200e-9 250.5e-9 250e-9} {
        set off [expr {$t <= 300e-6 ? 1 : 0}]
        set row [list $t [expr {$off ? 40e-9 : 900e-9}]]
        foreach k {1 2 3 4 5 6 7 8} {lappend row [expr {$off ? $k * 0.1e-9 : $on}]}
        if {$off} {lset row 3 -2e-9}
        lappend row [expr {$off ? $iptat_off : 100e-9}]
        lappend rows $row
    }
    write_table [file join $folder enable.dat] [concat time -i(vsupply) $current_names i(vm_iptat)] $rows
    set out [exec tclsh $measure enable $folder]
    list [regexp -line "^off_max_na = $expected\$" $out] [regexp -line {^off_supply_na = 40} $out] \
        [regexp -line {^on_settle_us = 20\.?0*$} $out]
} -result {1 1 1}

test bench-enable-iptat {iptat off with en low counts as an output} -setup {
    set iptat_off -3e-9
    set expected 3
} -body {
    set folder [file join $scratch enable_iptat]
    file mkdir $folder
    set rows {}
    foreach t {0 280e-6 300e-6 320e-6 350e-6 700e-6} on {0 0 0 200e-9 250.5e-9 250e-9} {
        set off [expr {$t <= 300e-6 ? 1 : 0}]
        set row [list $t [expr {$off ? 40e-9 : 900e-9}]]
        foreach k {1 2 3 4 5 6 7 8} {lappend row [expr {$off ? $k * 0.1e-9 : $on}]}
        if {$off} {lset row 3 -2e-9}
        lappend row [expr {$off ? $iptat_off : 100e-9}]
        lappend rows $row
    }
    write_table [file join $folder enable.dat] [concat time -i(vsupply) $current_names i(vm_iptat)] $rows
    regexp -line "^off_max_na = $expected\$" [exec tclsh $measure enable $folder]
} -result 1

test bench-startup-idle {the start-up's supply current from the last row, once the block settles} -body {
    set folder [file join $scratch startup_idle]
    file mkdir $folder
    set rows {}
    foreach t {0 10e-6 40e-6 70e-6 410e-6} i {0 10e-9 240e-9 250.1e-9 250e-9} idle {0 80e-9 30e-9 1e-9 3.5e-9} {
        set row [list $t 1.2]
        foreach k {1 2 3 4 5 6 7 8} {lappend row $i}
        lappend rows [concat $row $idle]
    }
    write_table [file join $folder startup.dat] [concat time v(vdd) $current_names i(vm_startup)] $rows
    set out [exec tclsh $measure startup_fast $folder]
    list [regexp -line {^settle_us = 30\.?0*$} $out] [regexp -line {^idle_na = 3\.50*$} $out]
} -result {1 1}

test bench-startup-idle-missing {a table without the start-up's current fails} -body {
    set folder [file join $scratch startup_no_idle]
    file mkdir $folder
    set rows {}
    foreach t {0 10e-6 40e-6 410e-6} i {0 10e-9 250e-9 250e-9} {
        set row [list $t 1.2]
        foreach k {1 2 3 4 5 6 7 8} {lappend row $i}
        lappend rows $row
    }
    write_table [file join $folder startup.dat] [concat time v(vdd) $current_names] $rows
    exec tclsh $measure startup_fast $folder
} -returnCodes error -match glob -result {*i(vm_startup)*}

test bench-supply-dip {settling is counted from the end of the dip at 240 us} -body {
    set folder [file join $scratch supply_dip]
    file mkdir $folder
    set rows {}
    foreach t {0 10e-6 200e-6 220e-6 240e-6 260e-6 300e-6 450e-6} i {0 250e-9 250e-9 20e-9 60e-9 240e-9 249.9e-9 250e-9} {
        set row [list $t 1.2]
        foreach k {1 2 3 4 5 6 7 8} {lappend row $i}
        lappend rows [concat $row 0.1e-9]
    }
    write_table [file join $folder supply_dip.dat] [concat time v(vdd) $current_names i(vm_startup)] $rows
    set out [exec tclsh $measure supply_dip $folder]
    list [regexp -line {^settle_us = 20\.?0*$} $out] [regexp -line {^final_na = 250} $out]
} -result {1 1}

test bench-supply-dip-dead {a block that stays dead after the dip gives no settling time} -body {
    set folder [file join $scratch supply_dip_dead]
    file mkdir $folder
    set rows {}
    foreach t {0 10e-6 200e-6 240e-6 450e-6} i {0 250e-9 250e-9 0 0.1e-9} {
        set row [list $t 1.2]
        foreach k {1 2 3 4 5 6 7 8} {lappend row $i}
        lappend rows [concat $row 0]
    }
    write_table [file join $folder supply_dip.dat] [concat time v(vdd) $current_names i(vm_startup)] $rows
    exec tclsh $measure supply_dip $folder
} -match glob -result {*no settling time*}

test bench-missing {a missing table fails the bench} -body {
    exec tclsh $measure line [file join $scratch nowhere]
} -returnCodes error -match glob -result {*no data file*}

test bench-loop {the forced sweep must span 5 to 150 nA} -body {
    set folder [file join $scratch loop]
    file mkdir $folder
    set rows {}
    for {set k 1} {$k <= 40} {incr k} {
        set forced [expr {$k * 2e-9}]
        lappend rows [list $k $forced [expr {$forced * 1.2}]]
    }
    write_table [file join $folder loop.dat] {v-sweep forced returned} $rows
    exec tclsh $measure loop $folder
} -returnCodes error -match glob -result {*does not span 5 to 150 nA*}

# Decks run in ngspice
test run-deck {a good deck runs and prints its figure} -body {
    set log [fb::run_deck $scratch good "* good\nv1 a 0 1\nr1 a 0 2\n.control\nop\necho \"current = \$&i(v1)\"\n.endc\n.end"]
    regexp -line {^current = (\S+)} $log -> value
    expr {abs($value + 0.5) < 1e-9}
} -result 1

test run-deck-error {a deck with an unknown device fails} -body {
    fb::run_deck $scratch bad "* bad\nv1 a 0 1\nq1 a 0 nomodel\n.control\nop\n.endc\n.end"
} -returnCodes error -match glob -result {ngspice*}

# Model fitting
test linear-fit {slope and intercept of a known line, either sign} -body {
    list [fb::linear_fit {1 2 3 4} {5 7 9 11}] [fb::linear_fit {1 2 3 4} {11 9 7 5}]
} -result {{2.0 3.0} {-2.0 13.0}}

test linear-fit-short {one point is no line} -body {
    fb::linear_fit {1} {2}
} -returnCodes error -match glob -result {linear fit needs two points*}

test linear-fit-flat {x with no span fails} -body {
    fb::linear_fit {1 1 1} {2 3 4}
} -returnCodes error -result {linear fit: x has no span}

test core-value {the core equation at a known point} -body {
    list [near [fb::core_value 50e-9 1.5 0.005 27 27] 50e-9] \
        [near [fb::core_value 50e-9 1.5 0.005 27 70] [expr {50e-9 * (343.15 / 300.15) ** -1.5 * (1 + 0.005 * 43)}]]
} -result {1 1}

test core-fit {m and a come back from the equation's own currents, either sign of the drift} -body {
    set temps {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70}
    set results {}
    foreach {m a} {1.7 0.006 2.4 0.002} {
        lassign [fb::core_fit $temps [lmap t $temps {fb::core_value 50e-9 $m $a 27 $t}] 27] i0 m_fit a_fit
        lappend results [near $i0 50e-9 1e-6] [near $m_fit $m 1e-4] [near $a_fit $a 1e-4]
    }
    set results
} -result {1 1 1 1 1 1}

test core-fit-short {two points are too few} -body {
    fb::core_fit {0 70} {50e-9 51e-9} 27
} -returnCodes error -match glob -result {core fit needs three points*}

test core-fit-negative {a current that is not positive fails} -body {
    fb::core_fit {0 35 70} {50e-9 -1e-9 51e-9} 27
} -returnCodes error -match glob -result {core fit: current*not positive}

test largest-error {the worst error, in either order} -body {
    list [fb::largest_error_pct {101 196 300} {100 200 300}] [fb::largest_error_pct {300 196 101} {300 200 100}] \
        [fb::largest_error_pct {200} {100}]
} -result {2.0 2.0 100.0}

test largest-error-zero {an error against zero current fails} -body {
    fb::largest_error_pct {1e-9} {0}
} -returnCodes error -result {error against a zero current}

test largest-error-lengths {lists of unequal length fail} -body {
    fb::largest_error_pct {1 2} {1}
} -returnCodes error -result {error needs equal, non-empty lists}

# PTAT reading after a one-point calibration at 27 C
proc kelvin_line {temps offset} {
    lmap t $temps {expr {50e-9 / 300.15 * ($t + 273.15 + $offset)}}
}
set ptat_temps {}
for {set t 0} {$t <= 70} {incr t} {lappend ptat_temps $t}

test ptat-error-proportional {a current proportional to kelvin reads without error} -body {
    lmap value [fb::ptat_error $ptat_temps [kelvin_line $ptat_temps 0.0]] {expr {abs($value) < 1e-9}}
} -result {1 1 1}

# With I = c (T + b) and k = c (300.15 + b) / 300.15 the error is
# b (300.15 - T) / (300.15 + b), T in kelvin: largest at 0 C one way, 70 C the other
test ptat-error-intercept {a known intercept of either sign gives the analytic errors} -body {
    set results {}
    foreach offset {10.0 -10.0} {
        set at_0 [expr {$offset * 27.0 / (300.15 + $offset)}]
        set at_70 [expr {$offset * -43.0 / (300.15 + $offset)}]
        lassign [fb::ptat_error $ptat_temps [kelvin_line $ptat_temps $offset]] largest highest lowest
        lappend results [near $largest [expr {max(abs($at_0), abs($at_70))}] 1e-6] \
            [near $highest [expr {max($at_0, $at_70)}] 1e-6] [near $lowest [expr {min($at_0, $at_70)}] 1e-6]
    }
    set results
} -result {1 1 1 1 1 1}

test ptat-error-interpolated {27 C between the points is interpolated, in either sweep order} -body {
    set temps {0 10 20 30 40 50 60 70}
    set expected [expr {10.0 * 27.0 / 310.15}]
    list [near [lindex [fb::ptat_error $temps [kelvin_line $temps 10.0]] 1] $expected 1e-6] \
        [near [lindex [fb::ptat_error [lreverse $temps] [kelvin_line [lreverse $temps] 10.0]] 1] $expected 1e-6]
} -result {1 1}

test ptat-error-outside {a sweep that misses 27 C fails} -body {
    fb::ptat_error {30 40 50} [kelvin_line {30 40 50} 0.0]
} -returnCodes error -match glob -result {*outside the data}

test ptat-error-dead {a dead calibration current fails} -body {
    fb::ptat_error {0 27 70} {0 0 0}
} -returnCodes error -result {calibration current 0.0 is not positive}

test ptat-error-lengths {more temperatures than currents fail} -body {
    fb::ptat_error {0 27 70} {1e-9 2e-9}
} -returnCodes error -match glob -result {PTAT error needs*}

# 2 %/V reads 300.15 K x 2% x 0.24 V across the sweep when calibrated at
# 1.2 V, and that divided by 1 + 2% x 0.12 V when calibrated at 1.32 V
test ptat-line {the reading's spread over supply, by the calibration point and either slope} -body {
    set vdds {1.08 1.14 1.2 1.26 1.32}
    set rising [lmap v $vdds {expr {50e-9 * (1 + 0.02 * ($v - 1.2))}}]
    set falling [lmap v $vdds {expr {50e-9 * (1 - 0.02 * ($v - 1.2))}}]
    list [near [fb::ptat_line_c $vdds $rising 1.2] [expr {300.15 * 0.02 * 0.24}] 1e-6] \
        [near [fb::ptat_line_c $vdds $rising 1.32] [expr {300.15 * 0.02 * 0.24 / 1.0024}] 1e-6] \
        [near [fb::ptat_line_c $vdds $falling 1.2] [expr {300.15 * 0.02 * 0.24}] 1e-6]
} -result {1 1 1}

test ptat-line-outside {a calibration supply 10 mV outside the sweep fails} -body {
    fb::ptat_line_c {1.08 1.32} {50e-9 51e-9} 1.33
} -returnCodes error -match glob -result {*outside the data}

test ptat-line-end {a calibration supply 1 uV past either end is taken at that end} -body {
    set vdds {1.079998 1.2 1.319998}
    set currents {49e-9 50e-9 51e-9}
    list [near [fb::ptat_line_c $vdds $currents 1.079997] [expr {300.15 * 2.0 / 49.0}] 1e-9] \
        [near [fb::ptat_line_c $vdds $currents 1.319999] [expr {300.15 * 2.0 / 51.0}] 1e-9]
} -result {1 1}

test mode-change {the worst output in either order, measured on the off value} -body {
    list [near [fb::mode_change_pct {250e-9 250e-9 250e-9} {251e-9 250e-9 247.5e-9}] 1.0 1e-6] \
        [near [fb::mode_change_pct {250e-9 250e-9 250e-9} {247.5e-9 250e-9 251e-9}] 1.0 1e-6] \
        [near [fb::mode_change_pct {250e-9} {200e-9}] 20.0 1e-6] \
        [near [fb::mode_change_pct {200e-9} {250e-9}] 25.0 1e-6]
} -result {1 1 1 1}

test mode-change-zero {a zero off current fails} -body {
    fb::mode_change_pct {0 250e-9} {250e-9 250e-9}
} -returnCodes error -result {mode change from a zero current}

test mode-change-lengths {lists of unequal length fail} -body {
    fb::mode_change_pct {250e-9 250e-9} {250e-9}
} -returnCodes error -result {mode change needs equal, non-empty lists}

test difference-pct {the difference in percent of the reference, either side} -body {
    list [near [fb::difference_pct 50.1e-9 50e-9] 0.2 1e-6] [near [fb::difference_pct 49.9e-9 50e-9] 0.2 1e-6]
} -result {1 1}

# PTAT bench tables. iptat reaches 50 nA and the PTAT cell draws 12 nA more
# when on, 1.5 nA when off. The high run leaves 0.1% last at 30 us (20 us
# after the ramp), the rise run at 330 us (30 us after en_ptat). At 290 us the
# off cell reads -0.2 nA at iptat and 1.5 nA at its supply.
set ptat_columns [concat time i(vm_iptat) i(vm_ptat) -i(vsupply) v(vdd) $current_names]
proc ptat_transient {path run args} {
    global ptat_columns
    set options [dict merge {-scale 1.0 -ends {}} $args]
    if {$run eq "high"} {
        set times {0 5e-6 10e-6 20e-6 30e-6 40e-6 100e-6 400e-6}
        set iptat {0 20 40 49 49.9 50.04 50 50}
    } else {
        set times {0 10e-6 100e-6 290e-6 300e-6 301e-6 310e-6 330e-6 350e-6 400e-6 600e-6}
        set iptat {0 -0.2 -0.2 -0.2 -0.2 10 45 49.8 50.03 50 50}
        if {$run eq "low"} {
            set iptat [lrepeat [llength $times] -0.2]
        }
    }
    if {[dict exists $options -iptat]} {
        set iptat [dict get $options -iptat]
    }
    set rows {}
    foreach t $times i $iptat {
        set i [expr {$i * 1e-9 * [dict get $options -scale]}]
        set on [expr {$run eq "high" || ($run eq "rise" && $t > 300e-6)}]
        set own [expr {$on ? $i + 12e-9 : 1.5e-9}]
        set bias [expr {$t == 0 ? [lrepeat 8 0] : [lrepeat 8 250e-9]}]
        lappend rows [concat $t $i $own [expr {$t == 0 ? 0 : 2.1e-6}] [expr {$t == 0 ? 0 : 1.2}] $bias]
    }
    if {[dict get $options -ends] ne ""} {
        lset rows end [concat [lrange [lindex $rows end] 0 4] [dict get $options -ends]]
    }
    write_table $path $ptat_columns $rows
}

# iptat 10 K off proportional over 0 to 70 C, and 2 %/V about 1.2 V at v(vdd),
# which sits 10 mV under the swept source
proc ptat_tables {folder} {
    global current_names
    file mkdir $folder
    ptat_transient [file join $folder ptat_low.dat] low
    ptat_transient [file join $folder ptat_rise.dat] rise -ends {251e-9 250e-9 250e-9 250e-9 250e-9 250e-9 247.5e-9 250e-9}
    ptat_transient [file join $folder ptat_high.dat] high
    set rows {}
    for {set t 0} {$t <= 70} {incr t} {
        lappend rows [concat $t [expr {50e-9 / 300.15 * ($t + 283.15)}] [lrepeat 8 250e-9]]
    }
    write_table [file join $folder ptat_temp.dat] [concat temp-sweep i(vm_iptat) $current_names] $rows
    write_table [file join $folder ptat_dc.dat] {v-sweep i(vm_iptat)} {{1.201 50.02e-9}}
    set rows {}
    foreach v {1.08 1.12 1.16 1.2 1.24 1.28 1.32} {
        set vdd [expr {$v - 0.01}]
        lappend rows [list $v $vdd [expr {50e-9 * (1 + 0.02 * ($vdd - 1.2))}]]
    }
    write_table [file join $folder ptat_line.dat] {v-sweep v(vdd) i(vm_iptat)} $rows
}

proc figures {out} {
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $out] {
        dict set values $name $value
    }
    return $values
}

# Own power 1.2 V x (2.1 uA - 4 x 250 nA - 50 nA), the line spread 300.15 K
# Sinks swept over 14 points, one of them 1% from the others' 250 nA; sources
# over 8 points with one 0.5% off; iptat 100 nA with one point 1.5 nA high
proc compliance_tables {folder {iptat_high 101.5e-9} {iptat_low 100e-9}} {
    global current_names
    file mkdir $folder
    set rows {}
    for {set k 0} {$k < 14} {incr k} {
        set sink [expr {$k == 5 ? 252.5e-9 : 250e-9}]
        lappend rows [list [expr {0.35 + 0.05 * $k}] 250e-9 $sink 250e-9 250e-9]
    }
    write_table [file join $folder sink.dat] [concat v-sweep [lrange $current_names 0 3]] $rows
    set rows {}
    for {set k 0} {$k < 8} {incr k} {
        set source [expr {$k == 7 ? 248.75e-9 : 250e-9}]
        set iptat [expr {$k == 0 ? $iptat_low : ($k == 3 ? $iptat_high : 100e-9)}]
        lappend rows [list [expr {0.1 * $k}] $source 250e-9 250e-9 250e-9 $iptat]
    }
    write_table [file join $folder source.dat] [concat v-sweep [lrange $current_names 4 7] i(vm_iptat)] $rows
}

test bench-compliance {the largest change of each group and of iptat over its sweep} -body {
    set folder [file join $scratch compliance]
    compliance_tables $folder
    set values [figures [exec tclsh $measure compliance $folder]]
    list [near [dict get $values sink_change_pct] [expr {2.5 / (250 + 2.5 / 14) * 100}] 1e-5] \
        [near [dict get $values source_change_pct] [expr {1.25 / (250 - 1.25 / 8) * 100}] 1e-5] \
        [near [dict get $values iptat_change_pct] [expr {1.5 / (100 + 1.5 / 8) * 100}] 1e-5]
} -result {1 1 1}

test bench-compliance-iptat-low {iptat low at one end counts the same as high in the middle} -body {
    set folder [file join $scratch compliance_low]
    compliance_tables $folder 100e-9 98.5e-9
    set values [figures [exec tclsh $measure compliance $folder]]
    near [dict get $values iptat_change_pct] [expr {1.5 / (100 - 1.5 / 8) * 100}] 1e-5
} -result 1

test bench-compliance-iptat-dead {iptat below 25 nA gives no iptat figure} -body {
    set folder [file join $scratch compliance_dead]
    compliance_tables $folder 20e-9 20e-9
    set out [exec tclsh $measure compliance $folder]
    list [dict exists [figures $out] iptat_change_pct] [dict exists [figures $out] source_change_pct] \
        [regexp -line {^no iptat compliance figure: iptat falls below 25 nA} $out]
} -result {0 1 1}

test bench-compliance-missing {a source table without iptat fails the bench} -body {
    set folder [file join $scratch compliance_missing]
    compliance_tables $folder
    set rows {}
    for {set k 0} {$k < 8} {incr k} {lappend rows [list [expr {0.1 * $k}] 250e-9 250e-9 250e-9 250e-9]}
    write_table [file join $folder source.dat] [concat v-sweep [lrange $current_names 4 7]] $rows
    exec tclsh $measure compliance $folder
} -returnCodes error -match glob -result {*i(vm_iptat)*}

# x 2% x 0.24 V, and the errors 10 K x (300.15 K - T) / 310.15 K at 0 and 70 C
test bench-ptat {every PTAT figure from live tables} -body {
    set folder [file join $scratch ptat]
    ptat_tables $folder
    set values [figures [exec tclsh $measure ptat $folder]]
    set expected [dict create iptat_na 50 overhead_na 12 own_ptat_uw 1.26 settle_ramp_us 20 \
        off_na 1.7 settle_en_us 30 mode_pct 1 \
        error_c [expr {430.0 / 310.15}] error_hi_c [expr {270.0 / 310.15}] error_lo_c [expr {-430.0 / 310.15}] \
        line_c [expr {300.15 * 0.02 * 0.24}]]
    set results [list [lsort [dict keys $values]]]
    dict for {name value} $expected {
        if {![dict exists $values $name] || ![near [dict get $values $name] $value 1e-5]} {
            lappend results "$name = [expr {[dict exists $values $name] ? [dict get $values $name] : {none}}], not $value"
        }
    }
    set results
} -result {{error_c error_hi_c error_lo_c iptat_na line_c mode_pct off_na overhead_na own_ptat_uw settle_en_us settle_ramp_us}}

test bench-ptat-dead-iptat {iptat dead in the high run leaves out its figures and the DC ones} -body {
    set folder [file join $scratch ptat_dead_iptat]
    ptat_tables $folder
    ptat_transient [file join $folder ptat_high.dat] high -scale 0.2
    set out [exec tclsh $measure ptat $folder]
    list [lsort [dict keys [figures $out]]] \
        [regexp -line {^no iptat_na, overhead_na, own_ptat_uw, settle_ramp_us: ptat_high.dat i\(vm_iptat\) ends at 10 nA} $out] \
        [regexp -line {^no error_c, error_hi_c, error_lo_c, line_c: ptat_high.dat} $out]
} -result {{mode_pct off_na settle_en_us} 1 1}

test bench-ptat-dead-output {a bias output dead at the end of the rise run leaves out its figures} -body {
    set folder [file join $scratch ptat_dead_output]
    ptat_tables $folder
    ptat_transient [file join $folder ptat_rise.dat] rise -ends {250e-9 250e-9 250e-9 250e-9 250e-9 100e-9 250e-9 250e-9}
    set out [exec tclsh $measure ptat $folder]
    list [lsort [dict keys [figures $out]]] [regexp -line {^no off_na, settle_en_us: ptat_rise.dat i\(vm_isrc_mix\) ends at 100 nA} $out] \
        [regexp -line {^no mode_pct: ptat_rise.dat i\(vm_isrc_mix\)} $out]
} -result {{error_c error_hi_c error_lo_c iptat_na line_c overhead_na own_ptat_uw settle_ramp_us} 1 1}

test bench-ptat-low-on {a low run with iptat on gives no mode change} -body {
    set folder [file join $scratch ptat_low_on]
    ptat_tables $folder
    ptat_transient [file join $folder ptat_low.dat] low -iptat {0 50 50 50 50 50 50 50 50 50 50}
    set out [exec tclsh $measure ptat $folder]
    list [dict exists [figures $out] mode_pct] [regexp -line {^no mode_pct: ptat_low.dat i\(vm_iptat\) is still 50 nA} $out]
} -result {0 1}

test bench-ptat-dead-sweep {an output that falls low at one temperature gives no error figures} -body {
    set folder [file join $scratch ptat_dead_sweep]
    ptat_tables $folder
    set rows {}
    for {set t 0} {$t <= 70} {incr t} {
        lappend rows [concat $t 50e-9 [lrepeat 2 250e-9] [expr {$t == 0 ? 100e-9 : 250e-9}] [lrepeat 5 250e-9]]
    }
    write_table [file join $folder ptat_temp.dat] [concat temp-sweep i(vm_iptat) $current_names] $rows
    set out [exec tclsh $measure ptat $folder]
    list [lmap name {error_c error_hi_c error_lo_c line_c} {dict exists [figures $out] $name}] \
        [regexp -line {^no error_c, error_hi_c, error_lo_c: ptat_temp.dat i\(vm_isnk_vco\) falls to 100 nA} $out]
} -result {{0 0 0 1} 1}

test bench-ptat-dc {an operating point 0.2% from the transient gives no error or line figure} -body {
    set folder [file join $scratch ptat_dc]
    ptat_tables $folder
    write_table [file join $folder ptat_dc.dat] {v-sweep i(vm_iptat)} {{1.201 50.1e-9}}
    set out [exec tclsh $measure ptat $folder]
    list [lmap name {error_c line_c iptat_na} {dict exists [figures $out] $name}] \
        [regexp -line {^no error_c, error_hi_c, error_lo_c, line_c: ptat_dc.dat gives 50.1 nA, 0.2% from the 50 nA} $out]
} -result {{0 0 1} 1}

test bench-ptat-error {the sampled bench gives the error figures alone} -body {
    set folder [file join $scratch ptat_error]
    ptat_tables $folder
    foreach name {ptat_low.dat ptat_rise.dat ptat_line.dat} {file delete [file join $folder $name]}
    set values [figures [exec tclsh $measure ptat_error $folder]]
    list [lsort [dict keys $values]] [near [dict get $values error_c] [expr {430.0 / 310.15}] 1e-5] \
        [near [dict get $values error_lo_c] [expr {-430.0 / 310.15}] 1e-5]
} -result {{error_c error_hi_c error_lo_c} 1 1}

test bench-ptat-error-dc {the sampled bench gives no figure off its transient's operating point} -body {
    set folder [file join $scratch ptat_error_dc]
    ptat_tables $folder
    write_table [file join $folder ptat_dc.dat] {v-sweep i(vm_iptat)} {{1.201 49.9e-9}}
    set out [exec tclsh $measure ptat_error $folder]
    list [dict size [figures $out]] [regexp -line {^no error_c, error_hi_c, error_lo_c: ptat_dc.dat gives 49.9 nA} $out]
} -result {0 1}

test bench-ptat-error-missing {the sampled bench fails without its sweep} -body {
    set folder [file join $scratch ptat_error_missing]
    ptat_tables $folder
    file delete [file join $folder ptat_temp.dat]
    exec tclsh $measure ptat_error $folder
} -returnCodes error -match glob -result {*no data file*ptat_temp.dat*}

test bench-ptat-missing-table {a missing table fails the bench} -body {
    set folder [file join $scratch ptat_missing_table]
    ptat_tables $folder
    file delete [file join $folder ptat_line.dat]
    exec tclsh $measure ptat $folder
} -returnCodes error -match glob -result {*no data file*ptat_line.dat*}

# The high run's supply current is needed only when it is live, and it is
# dead here, so only the upfront read catches the missing column
test bench-ptat-missing-column {a missing column fails the bench, even in a dead run} -body {
    set folder [file join $scratch ptat_missing_column]
    ptat_tables $folder
    set rows {}
    foreach t {0 10e-6 400e-6} {lappend rows [concat $t 0 0 0 [lrepeat 8 0]]}
    write_table [file join $folder ptat_high.dat] [concat time i(vm_iptat) i(vm_ptat) v(vdd) $current_names] $rows
    exec tclsh $measure ptat $folder
} -returnCodes error -match glob -result {*ptat_high.dat has no column -i(vsupply)*}

test bench-ptat-twice {a column named twice fails the bench} -body {
    set folder [file join $scratch ptat_twice]
    ptat_tables $folder
    write_table [file join $folder ptat_line.dat] {v-sweep v(vdd) i(vm_iptat) i(vm_iptat)} {{1.08 1.07 50e-9 50e-9} {1.32 1.31 51e-9 51e-9}}
    exec tclsh $measure ptat $folder
} -returnCodes error -match glob -result {*ptat_line.dat names i(vm_iptat) more than once*}

test bench-ptat-garbled {a garbled line fails the bench} -body {
    set folder [file join $scratch ptat_garbled]
    ptat_tables $folder
    set channel [open [file join $folder ptat_temp.dat] a]
    puts $channel "71  5.1e-08  [lrepeat 7 2.5e-07]  2.5e-0?"
    close $channel
    exec tclsh $measure ptat $folder
} -returnCodes error -match glob -result {*ptat_temp.dat row 72: '2.5e-0?' is not a number*}

test bench-ptat-short-sweep {a temperature sweep that stops short of 70 C fails} -body {
    set folder [file join $scratch ptat_short_sweep]
    ptat_tables $folder
    set rows {}
    for {set t 0} {$t <= 50} {incr t} {lappend rows [concat $t 50e-9 [lrepeat 8 250e-9]]}
    write_table [file join $folder ptat_temp.dat] [concat temp-sweep i(vm_iptat) $current_names] $rows
    exec tclsh $measure ptat $folder
} -returnCodes error -match glob -result {*ptat_temp.dat sweeps 0 to 50 C, not 0 to 70 C*}

test bench-ptat-dc-points {an operating point table of two rows fails} -body {
    set folder [file join $scratch ptat_dc_points]
    ptat_tables $folder
    write_table [file join $folder ptat_dc.dat] {v-sweep i(vm_iptat)} {{1.2 50e-9} {1.3 50e-9}}
    exec tclsh $measure ptat $folder
} -returnCodes error -match glob -result {*ptat_dc.dat holds 2 points, not one*}

test bench-ptat-ends {low and rise runs that end apart fail} -body {
    set folder [file join $scratch ptat_ends]
    ptat_tables $folder
    set channel [open [file join $folder ptat_rise.dat] a]
    puts $channel [join [concat 7e-4 50e-9 62e-9 2.1e-6 1.2 [lrepeat 8 250e-9]] "  "]
    close $channel
    exec tclsh $measure ptat $folder
} -returnCodes error -match glob -result {*ptat_low.dat ends at 0.0006 s and ptat_rise.dat at 0.0007 s*}

file delete -force $scratch
cleanupTests
