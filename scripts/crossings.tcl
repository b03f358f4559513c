#!/usr/bin/env tclsh
# Each block's shortest bench at the crossings of the corners; writes doc/crossings.rst

set config signoff/crossings/crossings.toml

# bench, corner, --at points, what it shows
set runs {
    {core fast_1p32V_70C vdd=1.08 "fast and hot at 1.08 V"}
    {core slow_1p08V_0C vdd=1.32 "slow and cold at 1.32 V"}
    {core ss_1p08V_0C_bcs {} "ss transistors, bcs passives"}
    {core ff_1p32V_70C_wcs {} "ff transistors, wcs passives"}
    {startup_core fast_1p32V_70C vdd=1.08 "fast and hot at 1.08 V"}
    {startup_core slow_1p08V_0C vdd=1.32 "slow and cold at 1.32 V"}
    {startup_core ss_1p08V_0C_bcs {} "ss transistors, bcs passives (small kick)"}
    {startup_core ff_1p32V_70C_wcs {} "ff transistors, wcs passives"}
    {trim_span fast_1p32V_70C vdd=1.08 "fast and hot at 1.08 V, each leg's drain"}
    {trim_span slow_1p08V_0C vdd=1.32 "slow and cold at 1.32 V"}
    {tree fast_1p32V_70C vdd=1.08 "fast and hot at 1.08 V"}
    {tree slow_1p08V_0C vdd=1.32 "slow and cold at 1.32 V"}
    {enable fast_1p32V_70C vdd=1.08 "en low, then high, fast and hot at 1.08 V"}
    {enable slow_1p08V_0C {} "en low, then high, slow and cold at 1.08 V"}
    {enable typ_1p20V_27C {temp=70 vdd=1.08} "en low, then high, typical, hot at 1.08 V"}
    {enable slow_1p08V_0C temp=70 "en low, then high, slow and hot at 1.08 V"}
    {enable fast_1p32V_70C temp=0 "en low, then high, fast and cold at 1.32 V"}
    {startup_fast typ_1p20V_27C {temp=70 vdd=1.08} "10 us ramp, typical, hot at 1.08 V"}
    {startup_fast slow_1p08V_0C temp=70 "10 us ramp, slow and hot at 1.08 V"}
    {startup_fast fast_1p32V_70C temp=0 "10 us ramp, fast and cold at 1.32 V"}
    {startup_fast fast_1p32V_70C {temp=0 vdd=1.08} "10 us ramp, fast and cold at 1.08 V"}
    {startup_slow typ_1p20V_27C {temp=70 vdd=1.08} "1 ms ramp, typical, hot at 1.08 V"}
    {startup_slow slow_1p08V_0C temp=70 "1 ms ramp, slow and hot at 1.08 V"}
    {startup_slow fast_1p32V_70C {temp=0 vdd=1.08} "1 ms ramp, fast and cold at 1.08 V"}
    {startup_slow fast_1p32V_70C vdd=1.08 "1 ms ramp, fast and hot at 1.08 V"}
    {supply_dip slow_1p08V_0C {} "dip to 0.3 V for 20 us, slow and cold"}
    {supply_dip fast_1p32V_70C {} "dip to 0.3 V for 20 us, fast and hot"}
    {ptat_error ss_1p08V_0C_bcs {} "PTAT error, ss transistors, bcs resistors"}
    {ptat_error ff_1p32V_70C_wcs {} "PTAT error, ff transistors, wcs resistors"}
    {ptat_error typ_1p20V_27C {temp=70 vdd=1.08} "PTAT error, typical at 1.08 V"}
}

# figure, and the limit it is judged against
set limits {
    core.tc_ppm {max 400}
    startup_core.settle_us {max 100}
    startup_core.final_na {min 27}
    trim_span.span_pct {min 35}
    tree.change_pct {max 2}
    enable.off_max_na {max 1}
    enable.on_settle_us {max 100}
    enable.final_na {min 125}
    startup_fast.settle_us {max 100}
    startup_fast.final_na {min 125}
    startup_fast.idle_na {max 5}
    startup_slow.settle_us {max 100}
    ptat_error.error_c {max 1}
    startup_slow.final_na {min 125}
    startup_slow.idle_na {max 5}
    supply_dip.final_na {min 125}
}

# Figures of one run, from the line "BENCH CORNER...: name=value, ..."
proc run_bench {config bench corner at} {
    set command [list signoff sim $config $bench --corner $corner]
    foreach point $at {lappend command --at $point}
    set status [catch {exec {*}$command 2>@1} log]
    set figures {}
    foreach line [split $log \n] {
        if {[regexp "^$bench \[^:\]*: (.*)\$" $line -> list]} {
            foreach item [split $list ,] {
                if {[regexp {^\s*([A-Za-z0-9_]+)=(-?[0-9.eE+-]+)\s*$} $item -> name value]} {
                    dict set figures $name $value
                }
            }
        }
    }
    return [list $status $figures $log]
}

proc verdict {bench figures} {
    global limits
    set judged {}
    set missed 0
    dict for {key bound} $limits {
        lassign [split $key .] owner name
        if {$owner ne $bench} continue
        if {![dict exists $figures $name]} {
            lappend judged "$name missing"
            set missed 1
            continue
        }
        set value [dict get $figures $name]
        lassign $bound kind limit
        set ok [expr {$kind eq "max" ? $value <= $limit : $value >= $limit}]
        if {!$ok} {set missed 1}
        lappend judged "$name [expr {$ok ? {met} : {missed}}]"
    }
    return [list [expr {$missed ? "missed" : "met"}] [join $judged {, }]]
}

set started [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
set rows {}
set any_missed 0
foreach run $runs {
    lassign $run bench corner at what
    puts "== $bench at $corner $at"
    lassign [run_bench $config $bench $corner $at] status figures log
    if {[dict size $figures] == 0} {
        puts [string range $log end-600 end]
        set shown "no figures (the run failed)"
        set result "missed"
        set judged "run failed"
    } else {
        set shown [join [lmap {name value} $figures {format "%s %.4g" $name $value}] ", "]
        lassign [verdict $bench $figures] result judged
    }
    if {$result eq "missed"} {set any_missed 1}
    puts "$result: $shown"
    lappend rows [list $bench "$corner[expr {$at eq {} ? {} : " at $at"}]" $what $shown "$result ($judged)"]
}

set out [open doc/crossings.rst w]
puts $out "Corner crossings\n================\n"
puts $out "The locked corners pair slow transistors with low supply and cold, and fast ones with high supply and hot. These runs cross them, each block's shortest bench once. They are made by ``make crossings`` (scripts/crossings.tcl, which writes this file) with ``signoff sim`` on signoff/crossings/crossings.toml, outside CI. Every figure below comes from that one run, started $started.\n"
puts $out ".. list-table::\n   :header-rows: 1\n\n   * - Bench\n     - Corner\n     - Case\n     - Figures\n     - Result"
foreach row $rows {
    lassign $row bench corner what shown result
    puts $out "   * - $bench\n     - $corner\n     - $what\n     - $shown\n     - $result"
}
close $out
puts "wrote doc/crossings.rst"
exit $any_missed
