# Loop gain by double injection at a cut gate, and its margins

namespace eval fb {}

# A netlist copy with one loop cut at a gate. The MOS of cell whose model,
# gate net and drain/source nets (either order) match has its gate moved to
# GATE_cut, and a 0 V source (vloop_NAME, from the net to the new node) and a
# 0 A source into the new node (iloop_NAME) are added. Fingers drawn as
# parallel devices on the same four nets count as one device, as LVS merges
# them; anything else must match exactly once.
proc fb::cut_gate {text cell model gate diffusion name} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    set first -1
    set last -1
    set count 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set fields [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[string equal -nocase [lindex $fields 0] .subckt] && [lindex $fields 1] eq $cell} {
            incr count
            set first $i
        } elseif {$first >= 0 && $last < 0 && [string match -nocase .ends* [lindex $fields 0]]} {
            set last $i
        }
    }
    if {$count != 1 || $last < 0} {
        error "$count subcircuits $cell in the netlist, not one"
    }

    set new ${gate}_cut
    set matches {}
    set devices {}
    for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
        set fields [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[lsearch -exact $fields $new] >= 0} {
            error "$cell already has a net $new"
        }
        if {![string match -nocase x* [lindex $fields 0]] || [llength $fields] < 6} {
            continue
        }
        lassign $fields device drain g source body type
        if {$type eq $model && $g eq $gate && [lsort [list $drain $source]] eq [lsort $diffusion]} {
            lappend matches $i
            lappend devices $device
            set nets([lsort [list $drain $source]]/$body) 1
        }
    }
    if {[llength $matches] == 0} {
        error "no $model in $cell with its gate on $gate and its drain and source on [join $diffusion { and }]"
    }
    if {[array size nets] != 1} {
        error "[llength $matches] devices in $cell match $model on $gate and [join $diffusion { and }], not one: [join $devices {, }]"
    }

    foreach i $matches {
        set fields [regexp -all -inline {\S+} [lindex $lines $i]]
        lset lines $i [join [lreplace $fields 2 2 $new]]
    }
    set cut [list \
        "* loop $name cut at the gate of [join $devices {, }]" \
        "vloop_$name $gate $new dc 0 ac 0" \
        "iloop_$name 0 $new dc 0 ac 0"]
    set lines [concat [lrange $lines 0 [expr {$last - 1}]] $cut [lrange $lines $last end]]
    return [list [join $lines \n] $devices]
}

# The two AC runs of one loop, as ngspice control lines. path is the cut
# cell's instance (xdut.xtree); the voltage run writes the new gate node, the
# current run the current through the 0 V source.
proc fb::injection_runs {name path gate folder sweep} {
    set vsource @v.$path.vloop_$name
    set isource @i.$path.iloop_$name
    return [join [list \
        "alter ${vsource}\[acmag\]=1" \
        "alter ${isource}\[acmag\]=0" \
        "ac $sweep" \
        "wrdata [file join $folder ${name}_v.dat] v($path.${gate}_cut)" \
        "alter ${vsource}\[acmag\]=0" \
        "alter ${isource}\[acmag\]=1" \
        "ac $sweep" \
        "wrdata [file join $folder ${name}_i.dat] i(v.$path.vloop_$name)" \
        "alter ${isource}\[acmag\]=0"] \n]
}

# AC tables written by wrdata with wr_vecnames and wr_singlescale: the
# frequency, then each vector as a real and an imaginary column under the
# same name. Returns a dict of frequency and each vector as {re im} pairs.
proc fb::read_ac {path} {
    set lines [fb::data_lines $path]
    if {[llength $lines] < 3} {
        error "$path holds fewer than two data rows"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "frequency" || [llength $header] < 3 || [llength $header] % 2 != 1} {
        error "$path has no frequency column followed by pairs of columns"
    }
    set names {}
    foreach {real imaginary} [lrange $header 1 end] {
        if {$real ne $imaginary} {
            error "$path: columns $real and $imaginary are not one complex vector"
        }
        lappend names $real
    }

    set table [dict create frequency {}]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    set previous 0.0
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path row $row has [llength $fields] fields, not [llength $header]"
        }
        foreach value $fields {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path row $row: '$value' is not a number"
            }
        }
        set frequency [lindex $fields 0]
        if {$frequency <= $previous} {
            error "$path row $row: frequency $frequency does not rise"
        }
        set previous $frequency
        dict lappend table frequency $frequency
        foreach name $names {real imaginary} [lrange $fields 1 end] {
            dict lappend table $name [list $real $imaginary]
        }
        incr row
    }
    return $table
}

# Complex arithmetic on {re im} pairs
proc fb::complex_add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc fb::complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fb::complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br) * $br + double($bi) * $bi}]
    if {$d == 0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Tian's combination for 1 V and 1 A injected. With the 0 V source from the
# driving net x to the gate node y: Tv = -v(x) / v(y), where v(x) = v(y) + 1;
# Ti = -(current the driver sends into the cut) / (current the gate side
# takes), where the first is the source's current and the second that plus
# the 1 A. T = (Tv Ti - 1) / (Tv + Ti + 2).
proc fb::tian {gate_voltages cut_currents} {
    if {[llength $gate_voltages] == 0 || [llength $gate_voltages] != [llength $cut_currents]} {
        error "the voltage and current runs differ in length"
    }
    set one {1.0 0.0}
    set gains {}
    foreach vy $gate_voltages is $cut_currents {
        set tv [fb::complex_mul {-1.0 0.0} [fb::complex_div [fb::complex_add $vy $one] $vy]]
        set ti [fb::complex_mul {-1.0 0.0} [fb::complex_div $is [fb::complex_add $is $one]]]
        set numerator [fb::complex_add [fb::complex_mul $tv $ti] {-1.0 0.0}]
        set denominator [fb::complex_add [fb::complex_add $tv $ti] {2.0 0.0}]
        lappend gains [fb::complex_div $numerator $denominator]
    }
    return $gains
}

# One loop's gain from the two runs that fb::injection_runs writes;
# returns {frequencies gains}
proc fb::loop_gain {name folder} {
    set voltage [fb::read_ac [file join $folder ${name}_v.dat]]
    set current [fb::read_ac [file join $folder ${name}_i.dat]]
    set frequencies [dict get $voltage frequency]
    if {$frequencies ne [dict get $current frequency]} {
        error "the two runs of loop $name have different frequencies"
    }
    if {[dict size $voltage] != 2 || [dict size $current] != 2} {
        error "the runs of loop $name hold more or fewer than one vector"
    }
    set gains [fb::tian [lindex [dict values $voltage] 1] [lindex [dict values $current] 1]]
    return [list $frequencies $gains]
}

# Margins of a loop gain T over a sweep; returns a dict of dc_db, ugf_hz,
# pm_deg, gm_db and gm_bound (1 where the top of the sweep sets gm_db).
# poles is the number of right-half-plane poles of the loop when cut: 0 for
# a plain loop, 1 where a positive loop latches once the cut device is gone.
#
# The closed loop must be stable before any margin means something: 1 + T
# has to turn anticlockwise by 180 deg for every such pole over the sweep,
# and by nothing else (Nyquist on the half-axis). Then the margins are the
# distances of T from -1.
#
# Phase: unwrapped from the lowest frequency, where T must be real (within
# 5 deg), taken as 0 deg when positive and -180 deg when negative. At every
# crossing of |T| with unity the margin is 180 deg less the phase's distance
# from zero, so a crossing past -180 deg gives a negative margin; pm_deg is
# the smallest and ugf_hz the crossing that sets it. A loop with no crossing
# has no phase margin and fails: |T| below unity everywhere means no working
# loop at that cut, and above unity at the top means the sweep is too narrow.
#
# Gain: |T| in dB from unity wherever T crosses the negative real axis,
# and at DC when T is negative there (the fall in gain that would let the
# positive loop latch); gm_db is the smallest. Where T crosses that axis
# nowhere in the sweep, -|T| at its top is taken. That bounds the margin if
# |T| keeps falling beyond the sweep, or if T has settled on a positive
# real value, which it cannot leave again; so over the last decade |T| must
# have fallen, or stayed within 0.5 dB with the phase within 10 deg of zero.
proc fb::margins {frequencies gains {poles 0}} {
    set n [llength $frequencies]
    if {$n < 2 || $n != [llength $gains]} {
        error "margins need two points or more, with a gain at every frequency"
    }
    set degree [expr {180.0 / acos(-1)}]
    set db {}
    set phase {}
    set log_f {}
    set winding {}
    foreach f $frequencies gain $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "loop gain is zero at $f Hz"
        }
        lappend db [expr {20.0 * log10($magnitude)}]
        lappend log_f [expr {log10($f)}]
        lappend phase [expr {atan2($im, $re) * $degree}]
        lappend winding [expr {atan2($im, $re + 1.0) * $degree}]
    }

    set start [lindex $phase 0]
    if {abs($start) <= 5.0} {
        set negative 0
    } elseif {abs($start) >= 175.0} {
        set negative 1
        if {$start > 0} {
            lset phase 0 [expr {$start - 360.0}]
        }
    } else {
        error "the loop gain at [lindex $frequencies 0] Hz has phase [format %.1f $start] deg, not real: the sweep does not start at DC"
    }
    set phase [fb::unwrap_deg $phase]
    set winding [fb::unwrap_deg $winding]
    set turn [expr {[lindex $winding end] - [lindex $winding 0]}]
    if {abs($turn - 180.0 * $poles) > 45.0} {
        error "1 + T turns [format %.0f $turn] deg over the sweep, not [expr {180 * $poles}] deg for $poles right-half-plane poles when cut: the closed loop is unstable"
    }

    set pm ""
    for {set i 1} {$i < $n} {incr i} {
        set j [expr {$i - 1}]
        set d0 [lindex $db $j]
        set d1 [lindex $db $i]
        if {($d0 > 0 && $d1 <= 0) || ($d0 <= 0 && $d1 > 0)} {
            set t [expr {$d0 / ($d0 - $d1)}]
            set p0 [lindex $phase $j]
            set crossing [expr {$p0 + $t * ([lindex $phase $i] - $p0)}]
            set margin [expr {180.0 - abs($crossing)}]
            if {$pm eq "" || $margin < $pm} {
                set pm $margin
                set ugf [expr {10 ** ([lindex $log_f $j] + $t * ([lindex $log_f $i] - [lindex $log_f $j]))}]
            }
        }
    }
    if {$pm eq ""} {
        if {[lindex $db 0] <= 0} {
            error "|T| stays below unity over the sweep: no phase margin"
        }
        error "|T| stays above unity up to [lindex $frequencies end] Hz: widen the sweep"
    }
    if {[lindex $db end] > 0} {
        error "|T| is above unity at the top of the sweep, [lindex $frequencies end] Hz: widen the sweep"
    }

    set crossings {}
    if {$negative} {
        lappend crossings [expr {abs([lindex $db 0])}]
    }
    for {set i 1} {$i < $n} {incr i} {
        set j [expr {$i - 1}]
        lassign [lindex $gains $j] re0 im0
        lassign [lindex $gains $i] re1 im1
        if {$im0 * $im1 < 0} {
            set t [expr {$im0 / ($im0 - $im1)}]
            if {$re0 + $t * ($re1 - $re0) < 0} {
                set d0 [lindex $db $j]
                lappend crossings [expr {abs($d0 + $t * ([lindex $db $i] - $d0))}]
            }
        }
    }
    set bound 0
    if {[llength $crossings] == 0} {
        set top [lindex $log_f end]
        if {$top - [lindex $log_f 0] < 1.0} {
            error "the sweep spans less than a decade"
        }
        set rise [expr {[lindex $db end] - [fb::value_at $log_f $db [expr {$top - 1.0}]]}]
        set settled [expr {abs($rise) <= 0.5 && abs([lindex $phase end] - 360.0 * round([lindex $phase end] / 360.0)) <= 10.0}]
        if {$rise >= 0 && !$settled} {
            error "T crosses the negative real axis nowhere in the sweep and |T| does not fall over its top decade: no gain margin"
        }
        lappend crossings [expr {-[lindex $db end]}]
        set bound 1
    }
    set gm [lindex [lsort -real $crossings] 0]
    return [dict create dc_db [lindex $db 0] negative $negative ugf_hz $ugf pm_deg $pm gm_db $gm gm_bound $bound]
}

# Phase in degrees made continuous, from its first value
proc fb::unwrap_deg {angles} {
    set out [list [lindex $angles 0]]
    set previous [lindex $angles 0]
    foreach angle [lrange $angles 1 end] {
        while {$angle - $previous > 180.0} {set angle [expr {$angle - 360.0}]}
        while {$angle - $previous < -180.0} {set angle [expr {$angle + 360.0}]}
        lappend out $angle
        set previous $angle
    }
    return $out
}

# The smallest of one figure over every loop; returns {loop value}
proc fb::smallest {loops key} {
    if {[dict size $loops] == 0} {
        error "no loops"
    }
    set worst ""
    dict for {name figures} $loops {
        set value [dict get $figures $key]
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}
