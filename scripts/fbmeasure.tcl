# Measurement procedures for the fantail-bias benches

namespace eval fb {
    variable nominal 250e-9
}

# The non-blank lines of a file that ngspice's wrdata wrote
proc fb::data_lines {path} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    return $lines
}

# Tables written by ngspice wrdata with wr_vecnames and wr_singlescale
proc fb::read_table {path} {
    set lines [fb::data_lines $path]
    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path row $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path row $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        incr row
    }
    return $columns
}

proc fb::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    return [dict get $table $name]
}

proc fb::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc fb::min_max {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {$value < $low} {set low $value}
        if {$value > $high} {set high $value}
    }
    return [list $low $high]
}

# Linear interpolation of y at x over a monotonic x
proc fb::value_at {xs ys x} {
    set n [llength $xs]
    if {$n == 0 || $n != [llength $ys]} {
        error "value_at needs equal, non-empty lists"
    }
    for {set i 1} {$i < $n} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {($x - $x0) * ($x - $x1) <= 0 && $x0 != $x1} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "x = $x lies outside the data"
}

# Worst error of any current from the nominal, in percent
proc fb::worst_error_pct {currents {nominal ""}} {
    if {$nominal eq ""} {
        set nominal $fb::nominal
    }
    set worst 0.0
    foreach current $currents {
        set error [expr {abs($current - $nominal) / $nominal * 100.0}]
        if {$error > $worst} {set worst $error}
    }
    return $worst
}

# Own power: the vdd pin's current less what the sources hand out, in uW
proc fb::own_power_uw {vdd vdd_current source_currents} {
    set delivered 0.0
    foreach current $source_currents {
        set delivered [expr {$delivered + $current}]
    }
    return [expr {$vdd * ($vdd_current - $delivered) * 1e6}]
}

# Box temperature coefficient in ppm/C, referred to the mean over the sweep
proc fb::box_tc_ppm {temps currents} {
    lassign [fb::min_max $temps] t_low t_high
    if {$t_high <= $t_low} {
        error "temperature sweep has no span"
    }
    lassign [fb::min_max $currents] i_low i_high
    set i_mean [fb::mean $currents]
    if {$i_mean <= 0} {
        error "mean current is not positive"
    }
    return [expr {($i_high - $i_low) / ($i_mean * ($t_high - $t_low)) * 1e6}]
}

# Line sensitivity in %/V, referred to the current at the nominal supply
proc fb::line_pct_per_v {vdds currents {v_nominal 1.2}} {
    lassign [fb::min_max $vdds] v_low v_high
    if {$v_high <= $v_low} {
        error "supply sweep has no span"
    }
    lassign [fb::min_max $currents] i_low i_high
    set i_nominal [fb::value_at $vdds $currents $v_nominal]
    if {$i_nominal <= 0} {
        error "current at the nominal supply is not positive"
    }
    return [expr {($i_high - $i_low) / $i_nominal / ($v_high - $v_low) * 100.0}]
}

# Supply rejection as fractional current change over fractional supply change
proc fb::psr {vdds currents {v_nominal 1.2}} {
    return [expr {[fb::line_pct_per_v $vdds $currents $v_nominal] / 100.0 * $v_nominal}]
}

# Largest change over a compliance sweep, in percent of the mean
proc fb::change_pct {currents} {
    lassign [fb::min_max $currents] i_low i_high
    set i_mean [fb::mean $currents]
    if {$i_mean <= 0} {
        error "mean current is not positive"
    }
    return [expr {($i_high - $i_low) / $i_mean * 100.0}]
}

# Unbiased spread of a sample about its mean, in percent (s / c4)
proc fb::spread_pct {values} {
    set n [llength $values]
    if {$n < 2} {
        error "spread needs two values or more"
    }
    set m [fb::mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $m) ** 2}]
    }
    set s [expr {sqrt($sum / ($n - 1))}]
    set c4 [expr {sqrt(2.0 / ($n - 1)) * exp([fb::log_gamma [expr {$n / 2.0}]] - [fb::log_gamma [expr {($n - 1) / 2.0}]])}]
    return [expr {$s / $c4 / $m * 100.0}]
}

# Lanczos log-gamma, good to 1e-10 for the small arguments used here
proc fb::log_gamma {x} {
    set g 7
    set coefficients {0.99999999999980993 676.5203681218851 -1259.1392167224028
        771.32342877765313 -176.61502916214059 12.507343278686905
        -0.13857109526572012 9.9843695780195716e-6 1.5056327351493116e-7}
    if {$x < 0.5} {
        return [expr {log(acos(-1) / abs(sin(acos(-1) * $x))) - [fb::log_gamma [expr {1.0 - $x}]]}]
    }
    set x [expr {$x - 1.0}]
    set a [lindex $coefficients 0]
    set t [expr {$x + $g + 0.5}]
    for {set i 1} {$i < 9} {incr i} {
        set a [expr {$a + [lindex $coefficients $i] / ($x + $i)}]
    }
    return [expr {0.5 * log(2 * acos(-1)) + ($x + 0.5) * log($t) - $t + log($a)}]
}

# Difference of a value from a reference, in percent of the reference
proc fb::difference_pct {value reference} {
    if {$reference == 0} {
        error "difference from a zero reference"
    }
    return [expr {abs(double($value) - $reference) / abs(double($reference)) * 100.0}]
}

# Largest change of the outputs from one mode (off) to another (on), in percent
proc fb::mode_change_pct {off on} {
    if {[llength $off] == 0 || [llength $off] != [llength $on]} {
        error "mode change needs equal, non-empty lists"
    }
    set worst 0.0
    foreach before $off after $on {
        if {$before == 0} {
            error "mode change from a zero current"
        }
        set change [expr {abs(double($after) / $before - 1.0) * 100.0}]
        if {$change > $worst} {set worst $change}
    }
    return $worst
}

# Readings in C of a PTAT current after a one-point calibration, where the
# current i_cal reads temp_cal
proc fb::ptat_readings {currents i_cal temp_cal} {
    if {$i_cal <= 0} {
        error "calibration current $i_cal is not positive"
    }
    set k [expr {$i_cal / ($temp_cal + 273.15)}]
    return [lmap current $currents {expr {$current / $k - 273.15}}]
}

# Reading error over a temperature sweep, calibrated at temp_cal (interpolated):
# {largest magnitude, largest positive, most negative} in C. The calibration
# point reads exactly, so both extremes start from 0.
proc fb::ptat_error {temps currents {temp_cal 27.0}} {
    if {[llength $temps] < 2 || [llength $temps] != [llength $currents]} {
        error "PTAT error needs two points or more, with as many temperatures as currents"
    }
    set i_cal [fb::value_at $temps $currents $temp_cal]
    set highest 0.0
    set lowest 0.0
    foreach temp $temps reading [fb::ptat_readings $currents $i_cal $temp_cal] {
        set error [expr {$reading - $temp}]
        if {$error > $highest} {set highest $error}
        if {$error < $lowest} {set lowest $error}
    }
    return [list [expr {max($highest, -$lowest)}] $highest $lowest]
}

# Spread of the PTAT reading over a supply sweep at temp_cal, calibrated at
# vdd_cal (interpolated), in C. A vdd_cal up to slack past an end of the sweep
# is taken at that end, because a corner at the sweep's end supply lands a few
# nV outside it (its 1 Ohm supply resistor drops another current).
proc fb::ptat_line_c {vdds currents vdd_cal {temp_cal 27.0} {slack 1e-3}} {
    if {[llength $vdds] < 2 || [llength $vdds] != [llength $currents]} {
        error "PTAT line needs two points or more, with as many supplies as currents"
    }
    lassign [fb::min_max $vdds] v_low v_high
    if {$vdd_cal < $v_low && $vdd_cal >= $v_low - $slack} {
        set vdd_cal $v_low
    } elseif {$vdd_cal > $v_high && $vdd_cal <= $v_high + $slack} {
        set vdd_cal $v_high
    }
    set i_cal [fb::value_at $vdds $currents $vdd_cal]
    lassign [fb::min_max [fb::ptat_readings $currents $i_cal $temp_cal]] low high
    return [expr {$high - $low}]
}

# Settling after a ramp: the time after ramp_end from which every value stays
# within tol_pct of its final (last) value. Empty when a final value is below
# the live threshold, so a dead or half-started block gives no figure.
proc fb::settle_us {times waves ramp_end tol_pct live_min} {
    set worst 0.0
    foreach wave $waves {
        if {[llength $wave] != [llength $times]} {
            error "waveform and time base differ in length"
        }
        set final [lindex $wave end]
        if {$final < $live_min} {
            return ""
        }
        set last_out $ramp_end
        foreach t $times value $wave {
            if {abs($value - $final) > $final * $tol_pct / 100.0 && $t > $last_out} {
                set last_out $t
            }
        }
        set settle [expr {($last_out - $ramp_end) * 1e6}]
        if {$settle > $worst} {set worst $settle}
    }
    return $worst
}

# Response to a step at t_step, measured against the last value: the step
# (final less the value at t_step), the overshoot in percent of the step, and
# the rings, the excursions past the final value that reach ring_pct of the
# step in the step's direction. The last quarter of the run must stay within
# settle_pct of the step, so a wave still moving gives no figures.
proc fb::step_response {times wave t_step {ring_pct 5.0} {settle_pct 2.0}} {
    if {[llength $wave] != [llength $times] || [llength $times] < 3} {
        error "waveform and time base differ in length or hold too few points"
    }
    set t_end [lindex $times end]
    if {$t_step <= [lindex $times 0] || $t_step >= $t_end} {
        error "the step at $t_step s lies outside the run"
    }
    set initial [fb::value_at $times $wave $t_step]
    set final [lindex $wave end]
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "the wave does not move"
    }
    set settled_from [expr {$t_end - ($t_end - $t_step) / 4.0}]
    set overshoot 0.0
    set rings 0
    set excursion 0.0
    foreach t $times value $wave {
        if {$t <= $t_step} {
            continue
        }
        set excess [expr {($value - $final) / $step * 100.0}]
        if {$t >= $settled_from && abs($excess) > $settle_pct} {
            error "the wave is still [format %.1f $excess]% of the step from its last value at $t s"
        }
        if {$excess > $overshoot} {
            set overshoot $excess
        }
        if {$excess > 0} {
            set excursion [expr {max($excursion, $excess)}]
        } else {
            if {$excursion >= $ring_pct} {
                incr rings
            }
            set excursion 0.0
        }
    }
    if {$excursion >= $ring_pct} {
        incr rings
    }
    return [list $step $overshoot $rings]
}

# Crossings of the loop gain with unity. A lone crossing going up gives no value.
proc fb::crossings {gains} {
    set count 0
    set last_direction ""
    set previous [lindex $gains 0]
    foreach gain [lrange $gains 1 end] {
        if {($previous - 1.0) * ($gain - 1.0) < 0 || ($gain == 1.0 && $previous != 1.0)} {
            incr count
            set last_direction [expr {$gain < $previous ? "down" : "up"}]
        }
        set previous $gain
    }
    if {$count == 1 && $last_direction eq "up"} {
        return ""
    }
    return $count
}

# Output windows: sinks from 0.35 V to vdd, sources from 0 to vdd - 0.35 V
proc fb::outside_window {vdd sink_nodes source_nodes} {
    set bad {}
    set i 0
    foreach v $sink_nodes {
        if {$v < 0.35 || $v > $vdd} {lappend bad "sink $i at $v V"}
        incr i
    }
    set i 0
    foreach v $source_nodes {
        if {$v < 0.0 || $v > $vdd - 0.35} {lappend bad "source $i at $v V"}
        incr i
    }
    return $bad
}

proc fb::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Successive approximation of a code whose measured value rises with the code.
# measure is a command prefix called with a code; returns the code whose value
# lies nearest the target.
proc fb::trim_search {measure target bits} {
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[{*}$measure $trial] <= $target} {
            set code $trial
        }
    }
    set below [{*}$measure $code]
    if {$code < (1 << $bits) - 1} {
        set above [{*}$measure [expr {$code + 1}]]
        if {abs($above - $target) < abs($below - $target)} {
            incr code
        }
    }
    return $code
}

# Room the trim leaves around a chosen code, in percent of the output: how far
# a die may sit high (codes down to 0) and low (codes up to the top) and still
# be trimmed back, for an output proportional to base + code
proc fb::trim_room {code base top} {
    if {$code < 0 || $code > $top || $base <= 0} {
        error "code $code outside 0 to $top, or base $base not positive"
    }
    set high [expr {100.0 * $code / $base}]
    set low [expr {100.0 * ($top - $code) / ($base + $top)}]
    return [list $high $low]
}

# A deck with every .include of a project file written in place, so that it
# runs from any folder
proc fb::inline_deck {path root} {
    set channel [open [file join $root $path] r]
    set text [read $channel]
    close $channel
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> included] && [file pathtype $included] eq "relative"} {
            append out [fb::inline_deck $included $root] \n
        } else {
            append out $line \n
        }
    }
    return $out
}

# Least-squares line through the points; returns {slope intercept}
proc fb::linear_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "linear fit needs two points or more, with as many x as y"
    }
    set x_mean [fb::mean $xs]
    set y_mean [fb::mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$sxx == 0} {
        error "linear fit: x has no span"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$y_mean - $slope * $x_mean}]]
}

# The core equation in temperature: I = i0 (T/T0)^-m (1 + a (T - T0)), T in
# kelvin, a the relative rise of MR's overdrive per kelvin (kappa / vov0)
proc fb::core_value {i0 m a temp0 temp} {
    set ratio [expr {($temp + 273.15) / ($temp0 + 273.15)}]
    return [expr {$i0 * $ratio ** (-$m) * (1.0 + $a * ($temp - $temp0))}]
}

# Fit of the core equation to currents over temperature; returns {i0 m a}.
# For a given a the logarithm is linear in ln(T/T0), so a is searched (scan,
# then golden section) and i0 and m come from a line.
proc fb::core_fit {temps currents temp0} {
    if {[llength $temps] < 3 || [llength $temps] != [llength $currents]} {
        error "core fit needs three points or more, with as many temperatures as currents"
    }
    foreach current $currents {
        if {$current <= 0} {
            error "core fit: current $current is not positive"
        }
    }
    lassign [fb::min_max $temps] t_low t_high
    if {$t_high <= $t_low} {
        error "core fit: temperatures have no span"
    }
    set xs [lmap t $temps {expr {log(($t + 273.15) / ($temp0 + 273.15))}}]

    # a keeps 1 + a (T - T0) above 5% over the points
    set a_low [expr {$t_high > $temp0 ? -0.95 / ($t_high - $temp0) : -1.0}]
    set a_high [expr {$t_low < $temp0 ? 0.95 / ($temp0 - $t_low) : 1.0}]
    set residual {{a} {
        upvar xs xs temps temps currents currents temp0 temp0
        set ys [lmap t $temps i $currents {expr {log($i) - log(1.0 + $a * ($t - $temp0))}}]
        lassign [fb::linear_fit $xs $ys] slope intercept
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + ($y - $intercept - $slope * $x) ** 2}]
        }
        return [list $sum $slope $intercept]
    }}

    set steps 400
    set best_a $a_low
    set best_sum Inf
    for {set step 0} {$step <= $steps} {incr step} {
        set a [expr {$a_low + ($a_high - $a_low) * $step / $steps}]
        set sum [lindex [apply $residual $a] 0]
        if {$sum < $best_sum} {
            set best_sum $sum
            set best_a $a
        }
    }
    set width [expr {($a_high - $a_low) / $steps}]
    set left [expr {max($a_low, $best_a - $width)}]
    set right [expr {min($a_high, $best_a + $width)}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set round 0} {$round < 60} {incr round} {
        set inner_left [expr {$right - $golden * ($right - $left)}]
        set inner_right [expr {$left + $golden * ($right - $left)}]
        if {[lindex [apply $residual $inner_left] 0] < [lindex [apply $residual $inner_right] 0]} {
            set right $inner_right
        } else {
            set left $inner_left
        }
    }
    set a [expr {($left + $right) / 2.0}]
    lassign [apply $residual $a] sum slope intercept
    return [list [expr {exp($intercept)}] [expr {-$slope}] $a]
}

# Largest error of model values against transistor values, in percent of the latter
proc fb::largest_error_pct {model transistors} {
    if {[llength $model] == 0 || [llength $model] != [llength $transistors]} {
        error "error needs equal, non-empty lists"
    }
    set worst 0.0
    foreach value $model reference $transistors {
        if {$reference == 0} {
            error "error against a zero current"
        }
        set error [expr {abs(double($value) - $reference) / abs(double($reference)) * 100.0}]
        if {$error > $worst} {set worst $error}
    }
    return $worst
}

# Writes a deck into folder and runs it in ngspice; fails on a crash or on any
# error line in its output
proc fb::run_deck {folder name text} {
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        error "ngspice failed on $name: [string range $log end-400 end]"
    }
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        error "ngspice reported on $name: $line"
    }
    return $log
}
