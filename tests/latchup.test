package require tcltest
namespace import ::tcltest::*

# scripts/latchup.py on the small layouts of tests/cases/latchup_cases.py,
# whose answers are given there
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts latchup.py]
set scratch [file join [temporaryDirectory] latchup_[pid]]
file mkdir $scratch
exec $env(PYTHON_EXE) [file join $here cases latchup_cases.py] $scratch

# Output and exit status of one run on the named cells (or given paths)
proc lu {args} {
    global env script scratch
    set paths {}
    foreach name $args {
        lappend paths [expr {[file pathtype $name] eq "absolute" ? $name : [file join $scratch $name.gds]}]
    }
    set status 0
    if {[catch {exec $env(PYTHON_EXE) $script {*}$paths} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {return -code error $output}
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# The figure printed for a cell
proc figure {output cell} {
    if {![regexp -line "^$cell\\.lu_b_um = (\\S+)\$" $output -> value]} {return none}
    return $value
}

test latchup-one-end {a 50 um strip with one tie below it is 51 um out, and fails} -body {
    lassign [lu one_end] status output
    list $status [expr {abs([figure $output one_end] - 51.0) <= 0.06}] \
        [regexp {at \(0\.15, 34\.50\), 0\.30 x 31\.00 um} $output]
} -result {1 1 1}

test latchup-both-ends {ties at both ends leave the middle 26 um out} -body {
    lassign [lu both_ends] status output
    list $status [expr {abs([figure $output both_ends] - 26.0) <= 0.06}] \
        [regexp {at \(0\.15, 25\.00\), 0\.30 x 12\.00 um} $output]
} -result {1 1 1}

test latchup-reached {a 15 um strip 1 um from its tie reads 16 um and passes} -body {
    lassign [lu reached] status output
    list $status [expr {abs([figure $output reached] - 16.0) <= 0.06}] [regexp {beyond} $output]
} -result {0 1 0}

test latchup-worst-right {the farther of two strips is the figure, when it is the second} -body {
    lassign [lu worst_right] status output
    list $status [expr {abs([figure $output worst_right] - 18.0) <= 0.06}]
} -result {0 1}

test latchup-worst-left {the farther of two strips is the figure, when it is the first} -body {
    lassign [lu worst_left] status output
    list $status [expr {abs([figure $output worst_left] - 18.0) <= 0.06}]
} -result {0 1}

test latchup-files-fail-first {a cell out of reach before one within it fails the run} -body {
    lassign [lu one_end reached] status output
    list $status [figure $output one_end] [figure $output reached]
} -match regexp -result {1 51\.\d+ 16\.\d+}

test latchup-files-fail-last {a cell out of reach after one within it fails the run} -body {
    lassign [lu reached one_end] status output
    list $status [figure $output reached] [figure $output one_end]
} -match regexp -result {1 16\.\d+ 51\.\d+}

test latchup-nwell {N+Activ in an n-well is not judged} -body {
    lassign [lu in_nwell] status output
    list $status [expr {abs([figure $output in_nwell] - 6.0) <= 0.06}]
} -result {0 1}

test latchup-no-tie {N+Activ with no tie at all fails} -body {
    lassign [lu no_tie] status output
    list $status [figure $output no_tie] [regexp {beyond 20 um} $output]
} -result {1 inf 1}

test latchup-no-nplus {a cell with no N+Activ in the p-well reads 0} -body {
    lu no_nplus
} -result {0 {no_nplus.lu_b_um = 0.00}}

test latchup-no-activ {a cell with nothing on Activ fails} -body {
    lassign [lu no_activ] status output
    list $status [figure $output no_activ] [regexp {has no Activ} $output]
} -result {1 none 1}

test latchup-missing {a missing file fails} -body {
    lassign [lu [file join $scratch absent.gds]] status output
    list $status [regexp {no such file} $output]
} -result {1 1}

test latchup-garbled {a file that is not a layout fails} -body {
    lassign [lu [file join $here cases latchup_garbled.txt]] status output
    list $status [regexp {not a layout} $output]
} -result {1 1}

test latchup-no-arguments {a run with no file fails} -body {
    lindex [lu] 0
} -result 1

file delete -force $scratch
cleanupTests
