package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts fbmeasure.tcl]
source [file join $here .. scripts loopgain.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1)}]

proc near {a b {tol 1e-9}} {
    expr {abs($a - $b) <= $tol * max(abs($a), abs($b), 1e-30)}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set scratch [file join [temporaryDirectory] loopgain_[pid]]
file mkdir $scratch

# A case deck cut at x1's gate on n, run in ngspice with both injections
proc case_margins {name drain} {
    global cases scratch
    lassign [fb::cut_gate [read_text [file join $cases stability_$name.spice]] loop gm_stage n [list $drain vss] $name] text
    set folder [file join $scratch $name]
    file mkdir $folder
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append text [fb::injection_runs $name xdut n $folder "dec 50 1 1g"]
    append text "\n.endc\n.end\n"
    fb::run_deck $folder $name $text
    fb::margins {*}[fb::loop_gain $name $folder]
}

# A one-pole gain T0 / (1 + jf/fp) over the decades from 1 Hz
proc one_pole {t0 fp decades} {
    set frequencies {}
    set gains {}
    for {set k 0} {$k <= 20 * $decades} {incr k} {
        set f [expr {10 ** ($k / 20.0)}]
        lappend frequencies $f
        lappend gains [fb::complex_div [list $t0 0.0] [list 1.0 [expr {$f / $fp}]]]
    }
    return [list $frequencies $gains]
}

# Known loops. The one-pole loop has G = 0.2 mS at n (its load and the gate's
# own 10 kOhm), so T0 = 1 mS / 0.2 mS = 5, fp = G / (2 pi 1 nF) and
# |T| = 1 at fp sqrt(T0^2 - 1). Tv or Ti alone would read 11 at DC.
test tian-one-pole {DC gain, unity-gain frequency and phase margin of one pole} -body {
    set m [case_margins one_pole n]
    set fp [expr {2e-4 / (2 * $pi * 1e-9)}]
    set fu [expr {$fp * sqrt(24.0)}]
    set pm [expr {180.0 - atan(sqrt(24.0)) * 180 / $pi}]
    list [near [dict get $m dc_db] [expr {20 * log10(5.0)}] 1e-6] [near [dict get $m ugf_hz] $fu 2e-3] \
        [expr {abs([dict get $m pm_deg] - $pm) < 0.1}]
} -result {1 1 1}

# No phase crossover in the sweep: the gain margin is -|T| at 1 GHz, a bound
test tian-one-pole-bound {the gain margin of one pole is the bound at the top of the sweep} -body {
    set m [case_margins one_pole n]
    set fp [expr {2e-4 / (2 * $pi * 1e-9)}]
    set top [expr {-20 * log10(5.0 / hypot(1.0, 1e9 / $fp))}]
    list [near [dict get $m gm_db] $top 1e-4] [dict get $m gm_bound]
} -result {1 1}

# Two poles, p1 = 0.2 mS / (2 pi 1 nF) and p2 = 100 p1, T0 = (2 mS / 0.2 mS)^2
# = 100. With u = (f / p1)^2, |T| = 1 where (1 + u)(1 + u / 1e4) = 1e4, so
# u^2 + 10001 u - 9999e4 = 0.
test tian-two-pole {DC gain, unity-gain frequency and phase margin of two poles} -body {
    set m [case_margins two_pole m]
    set p1 [expr {2e-4 / (2 * $pi * 1e-9)}]
    set u [expr {(-10001.0 + sqrt(10001.0 ** 2 + 4 * 9999e4)) / 2}]
    set x [expr {sqrt($u)}]
    set pm [expr {180.0 - (atan($x) + atan($x / 100)) * 180 / $pi}]
    list [near [dict get $m dc_db] 40.0 1e-6] [near [dict get $m ugf_hz] [expr {$x * $p1}] 2e-3] \
        [expr {abs([dict get $m pm_deg] - $pm) < 0.1}] [dict get $m gm_bound]
} -result {1 1 1 1}

# Three equal poles and T0 = 4: the phase is -180 deg at f = sqrt(3) p, where
# |T| = 4 / 8, so the gain margin is 6.02 dB; |T| = 1 at
# f = p sqrt(4^(2/3) - 1), with 180 - 3 atan(1.2328) = 27.1 deg left
test tian-three-pole {gain margin at the phase crossover and phase margin of three poles} -body {
    set m [case_margins three_pole a]
    set p [expr {2e-4 / (2 * $pi * 1e-9)}]
    set x [expr {sqrt(4.0 ** (2.0 / 3) - 1)}]
    set pm [expr {180.0 - 3 * atan($x) * 180 / $pi}]
    list [near [dict get $m dc_db] [expr {20 * log10(4.0)}] 1e-6] [near [dict get $m ugf_hz] [expr {$x * $p}] 2e-3] \
        [expr {abs([dict get $m pm_deg] - $pm) < 0.1}] [expr {abs([dict get $m gm_db] - 20 * log10(2.0)) < 0.02}] \
        [dict get $m gm_bound]
} -result {1 1 1 1 0}

# Combination against the closed form T = -G / (Yi + Yo)
test tian-combination {Tv = Ti = 11 and T = 5 at DC; a doubled current run moves T} -body {
    set vy {-0.0833333333333 0.0}
    set is {-0.9166666666667 0.0}
    lassign [lindex [fb::tian [list $vy] [list $is]] 0] re im
    lassign [lindex [fb::tian [list $vy] [list [fb::complex_mul $is {2.0 0.0}]]] 0] re2
    list [near $re 5.0 1e-9] [expr {abs($im) < 1e-12}] [expr {abs($re2 - 5.0) > 1.0}]
} -result {1 1 1}

test tian-lengths {runs of unequal length fail} -body {
    fb::tian {{1 0} {1 0}} {{1 0}}
} -returnCodes error -result {the voltage and current runs differ in length}

# Margins on synthetic gains
test margins-below-unity {a loop gain below unity everywhere has no phase margin} -body {
    fb::margins {*}[one_pole 0.5 1e3 8]
} -returnCodes error -match glob -result {*stays below unity*no phase margin}

test margins-above-unity {a sweep that ends above unity fails} -body {
    fb::margins {*}[one_pole 1e6 1e3 3]
} -returnCodes error -match glob -result {*stays above unity*}

test margins-positive-feedback {a loop gain of -5 at DC latches} -body {
    lassign [one_pole 5.0 1e3 8] frequencies gains
    fb::margins $frequencies [lmap gain $gains {fb::complex_mul $gain {-1.0 0.0}}]
} -returnCodes error -match glob -result {1 + T turns -180 deg over the sweep, not 0 deg*unstable}

# A loop that latches when cut, T = 1.35 / (jf/p - 1): the closed-loop pole
# sits at -0.35 p. T starts at -1.35 (phase -180), |T| = 1 at
# f = p sqrt(1.35^2 - 1) with phase -180 + atan(0.907), and a fall of
# 20 log 1.35 = 2.61 dB in gain would put it through -1 at DC.
proc latching {decades} {
    set frequencies {}
    set gains {}
    for {set k 0} {$k <= 20 * $decades} {incr k} {
        set f [expr {10 ** ($k / 20.0)}]
        lappend frequencies $f
        lappend gains [fb::complex_div {1.35 0.0} [list -1.0 [expr {$f / 1e3}]]]
    }
    return [list $frequencies $gains]
}

test margins-latching {a loop with one right-half-plane pole when cut} -body {
    set m [fb::margins {*}[latching 8] 1]
    set x [expr {sqrt(1.35 ** 2 - 1)}]
    list [dict get $m negative] [near [dict get $m ugf_hz] [expr {1e3 * $x}] 2e-3] \
        [expr {abs([dict get $m pm_deg] - atan($x) * 180 / $pi) < 0.1}] \
        [near [dict get $m gm_db] [expr {20 * log10(1.35)}] 1e-4] [dict get $m gm_bound]
} -result {1 1 1 1 0}

test margins-latching-unstable {the same loop taken as a plain one is unstable} -body {
    fb::margins {*}[latching 8] 0
} -returnCodes error -match glob -result {1 + T turns 180 deg over the sweep, not 0 deg*}

test margins-not-dc {a sweep that starts at 45 deg fails} -body {
    fb::margins {*}[one_pole 5.0 1.0 8]
} -returnCodes error -match glob -result {*not real: the sweep does not start at DC}

test margins-rising-top {no crossing and a rising top gives no gain margin} -body {
    lassign [one_pole 5.0 1e3 8] frequencies gains
    set rising [lmap f $frequencies gain $gains {expr {$f > 1e6 ? [list [expr {$f * 1e-12}] 0.0] : $gain}}]
    fb::margins $frequencies $rising
} -returnCodes error -match glob -result {*does not fall over its top decade: no gain margin}

test margins-turning-top {a flat top whose phase still turns gives no gain margin} -body {
    lassign [one_pole 5.0 1e3 8] frequencies gains
    set turning [lmap f $frequencies gain $gains {
        expr {$f > 1e6 ? [list [expr {1e-3 * cos(log10($f))}] [expr {-1e-3 * sin(log10($f))}]] : $gain}
    }]
    fb::margins $frequencies $turning
} -returnCodes error -match glob -result {*does not fall over its top decade: no gain margin}

# A loop that settles on T = +0.001 at the top (a feedforward path) crosses
# the negative real axis nowhere, and the bound is 60 dB
test margins-settled-top {a flat, real, positive top gives the bound there} -body {
    lassign [one_pole 5.0 1e3 8] frequencies gains
    set settled [lmap f $frequencies gain $gains {expr {$f > 1e6 ? {0.001 0.0} : $gain}}]
    set m [fb::margins $frequencies $settled]
    list [near [dict get $m gm_db] 60.0 1e-9] [dict get $m gm_bound]
} -result {1 1}

# The smallest over loops, in both orders
test smallest-both-orders {the smaller margin wins in either order} -body {
    set a [dict create trim {pm_deg 56.0 gm_db 30.0} tree {pm_deg 28.0 gm_db 12.0}]
    set b [dict create tree {pm_deg 28.0 gm_db 12.0} trim {pm_deg 56.0 gm_db 30.0}]
    set c [dict create trim {pm_deg 56.0 gm_db 9.0} tree {pm_deg 61.0 gm_db 12.0}]
    list [fb::smallest $a pm_deg] [fb::smallest $b pm_deg] [fb::smallest $c pm_deg] [fb::smallest $c gm_db]
} -result {{tree 28.0} {tree 28.0} {trim 56.0} {trim 9.0}}

test smallest-none {no loops fail} -body {
    fb::smallest {} pm_deg
} -returnCodes error -result {no loops}

# Reading AC tables
test read-ac-good {frequency and a complex column} -body {
    set table [fb::read_ac [file join $cases stability_good.dat]]
    list [dict keys $table] [lindex [dict get $table v(xdut.n_cut)] 2]
} -result {{frequency v(xdut.n_cut)} {-8.33333356e-02 -4.79965521e-05}}

test read-ac-missing {a missing file fails} -body {
    fb::read_ac [file join $cases stability_none.dat]
} -returnCodes error -match glob -result {no data file*}

test read-ac-garbled {a nan fails} -body {
    fb::read_ac [file join $cases stability_garbled.dat]
} -returnCodes error -match glob -result {*'nan' is not a number}

test read-ac-ragged {a short row fails} -body {
    fb::read_ac [file join $cases stability_ragged.dat]
} -returnCodes error -match glob -result {*has 2 fields, not 3}

test read-ac-unpaired {two different vectors are no complex pair} -body {
    fb::read_ac [file join $cases stability_unpaired.dat]
} -returnCodes error -match glob -result {*are not one complex vector}

test loop-gain-missing {a loop whose current run is missing fails} -body {
    set folder [file join $scratch half]
    file mkdir $folder
    file copy -force [file join $cases stability_good.dat] [file join $folder half_v.dat]
    fb::loop_gain half $folder
} -returnCodes error -match glob -result {no data file*half_i.dat}

# Cutting a gate in a netlist copy
test cut-one {the follower's gate moves to tn_cut, drain and source in either order} -body {
    lassign [fb::cut_gate [read_text [file join $cases stability_cells.spice]] fb_tree sg13_lv_nmos tn {vdd vgnm} tree] text devices
    list $devices [regexp -line {^X0 vgnm tn_cut vdd vss } $text] [regexp -line {^X1 nm vcas tn vss } $text] \
        [regexp -line {^vloop_tree tn tn_cut dc 0 ac 0$} $text] [regexp -line {^iloop_tree 0 tn_cut dc 0 ac 0$} $text] \
        [regexp {iloop_tree[^\n]*\n\.ends fb_tree} $text]
} -result {X0 1 1 1 1 1}

test cut-fingers {two fingers on the same four nets are cut together} -body {
    lassign [fb::cut_gate [read_text [file join $cases stability_cells.spice]] fb_core sg13_lv_pmos vgp {vdd p2} core] text devices
    list $devices [regexp -all -line {^X[02] vdd vgp_cut p2 vdd } $text] [regexp -line {^X1 p2 vcpc vgp } $text]
} -result {{X0 X2} 2 1}

test cut-continued {a device written over two lines is found} -body {
    lassign [fb::cut_gate [read_text [file join $cases stability_cells.spice]] fb_core sg13_lv_pmos vgp {vdd p3} dup] text devices
    list $devices [regexp -line {^XMDUP vdd vgp_cut p3 vdd sg13_lv_pmos} $text]
} -result {XMDUP 1}

test cut-two {two devices that are not parallel fail} -body {
    fb::cut_gate [read_text [file join $cases stability_cells.spice]] fb_core sg13_lv_pmos vgp {vdd p1} core
} -returnCodes error -result {2 devices in fb_core match sg13_lv_pmos on vgp and vdd and p1, not one: X3, X4}

test cut-none {no match fails} -body {
    fb::cut_gate [read_text [file join $cases stability_cells.spice]] fb_tree sg13_lv_pmos tn {vdd vgnm} tree
} -returnCodes error -match glob -result {no sg13_lv_pmos in fb_tree*}

test cut-no-cell {a missing cell fails} -body {
    fb::cut_gate [read_text [file join $cases stability_cells.spice]] fb_trim sg13_lv_nmos itrim {vdd vgt} trim
} -returnCodes error -result {0 subcircuits fb_trim in the netlist, not one}

file delete -force $scratch
cleanupTests
