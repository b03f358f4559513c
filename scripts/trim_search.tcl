#!/usr/bin/env tclsh
# Trim search at 27 C and 1.2 V, then the worst output error over the supply and temperature box

source [file join [file dirname [info script]] fbmeasure.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set outputs {isnk_lna isnk_mix isnk_vco isnk_bb isrc_lna isrc_mix isrc_vco isrc_bb}
set sinks {isnk_lna isnk_mix isnk_vco isnk_bb}
set sources {isrc_lna isrc_mix isrc_vco isrc_bb}
set current_columns [lmap name $outputs {string cat "i(vm_" $name ")"}]
set node_columns [lmap name $outputs {string cat "v(pin_" $name ")"}]
set block [fb::inline_deck tb/block_pins.spice $root][fb::inline_deck tb/loads.spice $root]

proc deck {code control} {
    global env block
    return "* trim search\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$block\n.param ramp=10u code=$code\n.options method=gear reltol=1e-4\n\n.control\n$control\n.endc\n.end\n"
}

proc run_deck {name text} {
    global folder
    fb::run_deck $folder $name $text
}

# Mean of the eight outputs at 27 C and 1.2 V
proc mean_at_code {code} {
    global folder current_columns
    set data [file join $folder code_$code.dat]
    run_deck code_$code [deck $code "set wr_vecnames\nalterparam vdd=1.2\nreset\noption temp=27\nop\nwrdata $data [join $current_columns]"]
    set table [fb::read_table $data]
    set values [lmap column $current_columns {lindex [fb::column $table $column] end}]
    return [fb::mean $values]
}

set code [fb::trim_search mean_at_code 250e-9 6]
fb::figure code $code
lassign [fb::trim_room $code 56 63] room_high room_low
fb::figure room_high_pct $room_high
fb::figure room_low_pct $room_low
fb::figure mean_na_at_code [expr {[mean_at_code $code] * 1e9}]

# The box at that code
set control "set wr_singlescale\nset wr_vecnames"
foreach vdd {1.08 1.2 1.32} {
    append control "\nalterparam vdd=$vdd\nreset\ndc temp 0 70 10\nwrdata [file join $folder box_$vdd.dat] v(vdd) [join $current_columns] [join $node_columns]"
}
run_deck box [deck $code $control]

set worst 0.0
set bad {}
foreach vdd {1.08 1.2 1.32} {
    set table [fb::read_table [file join $folder box_$vdd.dat]]
    foreach column $current_columns {
        set error [fb::worst_error_pct [fb::column $table $column]]
        if {$error > $worst} {set worst $error}
    }
    set supply [fb::column $table v(vdd)]
    set count [llength $supply]
    for {set row 0} {$row < $count} {incr row} {
        set sink_nodes [lmap name $sinks {lindex [fb::column $table "v(pin_$name)"] $row}]
        set source_nodes [lmap name $sources {lindex [fb::column $table "v(pin_$name)"] $row}]
        lappend bad {*}[fb::outside_window [lindex $supply $row] $sink_nodes $source_nodes]
    }
    set sink_low [lindex [fb::min_max [concat {*}[lmap name $sinks {fb::column $table "v(pin_$name)"}]]] 0]
    set source_high [lindex [fb::min_max [concat {*}[lmap name $sources {fb::column $table "v(pin_$name)"}]]] 1]
    fb::figure lowest_sink_node_at_[string map {. p} $vdd] $sink_low
    fb::figure highest_source_node_at_[string map {. p} $vdd] $source_high
}
if {[llength $bad] == 0} {
    fb::figure error_pct $worst
} else {
    puts "outside the compliance window: [lindex $bad 0] and [expr {[llength $bad] - 1}] more"
}
