#!/usr/bin/env tclsh
# Model bench: block simulations at one corner, the model's fit, and the model against the transistors

source [file join [file dirname [info script]] fbmeasure.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set corner_vdd $env(SIGNOFF_VDD)
set corner_temp $env(SIGNOFF_TEMP)
set outputs {isnk_lna isnk_mix isnk_vco isnk_bb isrc_lna isrc_mix isrc_vco isrc_bb}
set current_columns [lmap name $outputs {string cat "i(vm_" $name ")"}]
set temp0 27.0
set vdd0 1.2
set input_units 35
set live_min 125e-9

# MR's overdrive at 27 C on the typical operating point; only kappa / vov0
# shows in the sweeps, so vov0 is held and kappa fitted
set vov0 0.2

proc deck {title body control} {
    global env
    return "* $title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body\n.options method=gear reltol=1e-4\n\n.control\nset wr_singlescale\nset wr_vecnames\n$control\n.endc\n.end\n"
}

proc run_deck {name text} {
    global folder
    fb::run_deck $folder $name $text
}

proc write_file {name text} {
    global folder
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc row_means {table columns} {
    set count [llength [fb::column $table [lindex $columns 0]]]
    set means {}
    for {set row 0} {$row < $count} {incr row} {
        lappend means [fb::mean [lmap column $columns {expr {abs([lindex [fb::column $table $column] $row])}}]]
    }
    return $means
}

set block [fb::inline_deck tb/block_pins.spice $root][fb::inline_deck tb/loads.spice $root]

# Trim code at 27 C and 1.2 V, as the trim search chooses it: a coarse code
# sweep predicts the code, and the codes around it decide
proc code_sweep {name first last step} {
    global block folder current_columns
    run_deck $name [deck "model bench, codes $first to $last" $block \
        "option temp=27\nalter vsupply dc=1.2\ndc vcode $first $last $step\nwrdata [file join $folder $name.dat] [join $current_columns]"]
    set table [fb::read_table [file join $folder $name.dat]]
    return [list [fb::column $table v-sweep] [row_means $table $current_columns] $table]
}

lassign [code_sweep codes_coarse 0 63 21] codes means coarse
lassign [fb::linear_fit $codes $means] slope intercept
if {$slope <= 0} {
    error "the mean output does not rise with the code"
}
set guess [expr {round(($fb::nominal - $intercept) / $slope)}]
set guess [expr {min(62, max(1, $guess))}]
lassign [code_sweep codes_near [expr {$guess - 1}] [expr {$guess + 1}] 1] near_codes near_means near

set code [lindex $near_codes 0]
set best Inf
foreach candidate $near_codes mean $near_means {
    if {abs($mean - $fb::nominal) < $best} {
        set best [expr {abs($mean - $fb::nominal)}]
        set code [expr {round($candidate)}]
    }
}
fb::figure code $code

# The code sweep as one table, for the trim ratio and the datasheet
set rows {}
foreach table [list $coarse $near] {
    set scale [fb::column $table v-sweep]
    for {set row 0} {$row < [llength $scale]} {incr row} {
        lappend rows [concat [expr {round([lindex $scale $row])}] [lmap column $current_columns {lindex [fb::column $table $column] $row}]]
    }
}
set text "v-sweep [join $current_columns]\n"
foreach row [lsort -integer -index 0 -unique $rows] {
    append text [join $row " "] \n
}
write_file codes.dat $text
set codes_table [fb::read_table [file join $folder codes.dat]]
set all_codes [fb::column $codes_table v-sweep]
lassign [fb::linear_fit $all_codes [row_means $codes_table $current_columns]] slope intercept
set base [expr {$intercept / $slope}]

# The block at the corner's supply and chosen code: over temperature, and a
# supply sweep downwards at the corner's temperature to find where it stops
run_deck block [deck "model bench, block at code $code" $block [join [list \
    "alter vcode dc=$code" \
    "dc temp 0 70 5" \
    "wrdata [file join $folder temperature.dat] [join $current_columns]" \
    "option temp=$corner_temp" \
    "dc vsupply 1.32 0.5 -0.02" \
    "wrdata [file join $folder supply.dat] v(supply) [join $current_columns]"] \n]]

# The core with its start-up and real loads, over temperature
run_deck core [deck "model bench, core" [fb::inline_deck tb/core_loads.spice $root] \
    "dc temp 0 70 5\nwrdata [file join $folder core.dat] i(vm_itrim)"]

set temperature [fb::read_table [file join $folder temperature.dat]]
set temps [fb::column $temperature temp-sweep]
set block_means [row_means $temperature $current_columns]
lassign [fb::min_max $block_means] smallest
if {$smallest < $live_min} {
    puts "the block's mean output falls below half of 250 nA: no model figures"
    exit 0
}

# Supply: the line term from the rated range, the stop below it
set supply [fb::read_table [file join $folder supply.dat]]
set supplies [fb::column $supply v(supply)]
set supply_means [row_means $supply $current_columns]
set rated_v {}
set rated_i {}
foreach v $supplies i $supply_means {
    if {$v >= 1.08 - 1e-6 && $v <= 1.32 + 1e-6} {
        lappend rated_v $v
        lappend rated_i $i
    }
}
lassign [fb::linear_fit $rated_v $rated_i] line_slope
set line [expr {$line_slope / [fb::value_at $rated_v $rated_i $vdd0]}]
set at_low [fb::value_at $rated_v $rated_i 1.08]
set vdd_stop [lindex $supplies end]
foreach v $supplies i $supply_means {
    if {$i < 0.95 * $at_low} {
        break
    }
    set vdd_stop $v
}

# Core equation from the core's own current, referred to 1.2 V
set core [fb::read_table [file join $folder core.dat]]
set core_currents [lmap value [fb::column $core i(vm_itrim)] {expr {abs($value)}}]
lassign [fb::core_fit [fb::column $core temp-sweep] $core_currents $temp0] core_at_t0 m a
set supply_factor [expr {1.0 + $line * ($corner_vdd - $vdd0)}]
set ic0 [expr {$core_at_t0 / $supply_factor}]
set kappa [expr {$a * $vov0}]

# Tree gains and the mirrors' own drift, from the block at 0, 35 and 70 C
set fit_temps {0 35 70}
set trimmed [lmap t $temps {expr {[fb::core_value $ic0 $m $a $temp0 $t] * $supply_factor * ($base + $code) / $input_units}}]
foreach {group pattern} {sink *isnk_* source *isrc_*} {
    set columns [lsearch -all -inline $current_columns $pattern]
    set ratios {}
    set ratio_temps {}
    foreach t $temps value [row_means $temperature $columns] reference $trimmed {
        if {[lsearch -exact -real $fit_temps $t] >= 0} {
            lappend ratio_temps $t
            lappend ratios [expr {$value / $reference}]
        }
    }
    if {[llength $ratio_temps] != [llength $fit_temps]} {
        error "the temperature sweep misses a fit point of $fit_temps"
    }
    lassign [fb::linear_fit $ratio_temps $ratios] slope intercept
    set gain($group) [expr {$intercept + $slope * $temp0}]
    set drift($group) [expr {$slope / $gain($group)}]
}
set gain_tc [expr {($drift(sink) + $drift(source)) / 2.0}]

# Parameter file
set parameters [list \
    temp0 $temp0 "C, reference temperature" \
    vdd0 $vdd0 "V, reference supply" \
    ic0 $ic0 "A, core current at temp0 and vdd0" \
    m $m "mobility exponent" \
    kappa $kappa "V/K, rise of MR's overdrive with temperature" \
    vov0 $vov0 "V, MR's overdrive at temp0, held" \
    line $line "1/V, relative change with supply" \
    base $base "trim mirror base, input units" \
    input $input_units "trim mirror input, units" \
    gain_sink $gain(sink) "trim output to one sink" \
    gain_source $gain(source) "trim output to one source" \
    gain_tc $gain_tc "1/K, the mirrors' own drift" \
    vdd_stop $vdd_stop "V, lowest supply within 5% of the output at 1.08 V"]
set text "# fantail_bias model parameters at $env(SIGNOFF_CORNER), written by scripts/model_bench.tcl\n"
foreach {name value about} $parameters {
    append text "# $about\n[format {%-12s %.9g} $name $value]\n"
}
write_file fantail_bias.params $text

puts "fit points: core current at 0 to 70 C in 5 C steps (core with its loads, $corner_vdd V);\
trim codes [join [lmap c $all_codes {expr {round($c)}}] {, }] at 27 C and 1.2 V;\
supply 1.08 to 1.32 V at $corner_temp C; tree gains at [join $fit_temps {, }] C ($corner_vdd V, code $code)"
foreach {name value about} $parameters {
    fb::figure param_$name $value
}

# The model in Icarus over 0 to 70 C at the same code and supply
set binary [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $root model fantail_bias.sv] [file join $root model fantail_bias_sweep.sv] 2>@1} log]} {
    error "iverilog failed: $log"
}
set model_path [file join $folder model.dat]
if {[catch {exec vvp -n $binary +fantail_bias_params=[file join $folder fantail_bias.params] +vdd=$corner_vdd +code=$code +out=$model_path 2>@1} log]} {
    error "the model run failed: $log"
}
if {[regexp -line {^.*(ERROR|FATAL|Error).*$} $log line]} {
    error "the model run reported: $line"
}
set model [fb::read_table $model_path]
set model_temps [fb::column $model temp]

# Error over every temperature of the sweep, fitted or not
set model_values {}
set transistor_values {}
foreach name $outputs column $current_columns {
    foreach t $temps value [fb::column $temperature $column] {
        set index [lsearch -exact -real $model_temps $t]
        if {$index < 0} {
            error "the model table has no row at $t C"
        }
        lappend model_values [lindex [fb::column $model $name] $index]
        lappend transistor_values [expr {abs($value)}]
    }
}
fb::figure error_pct [fb::largest_error_pct $model_values $transistor_values]

# The model's own box drift, worst output
set worst 0.0
foreach name $outputs {
    set tc [fb::box_tc_ppm $model_temps [fb::column $model $name]]
    if {$tc > $worst} {set worst $tc}
}
fb::figure tc_ppm $worst
