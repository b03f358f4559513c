package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts fbmeasure.tcl]
set cases [file join $here cases]
set model [file join $here .. model]
set scratch [file join [temporaryDirectory] fbmodel_[pid]]
file mkdir $scratch

# Compiled once; a missing iverilog fails every case below
set compiled [expr {![catch {
    exec iverilog -g2012 -o [file join $scratch tb.vvp] [file join $model fantail_bias.sv] [file join $model fantail_bias_tb.sv] 2>@1
    exec iverilog -g2012 -o [file join $scratch sweep.vvp] [file join $model fantail_bias.sv] [file join $model fantail_bias_sweep.sv] 2>@1
} message]}]
if {!$compiled} {
    puts "iverilog failed: $message"
}

# Runs the testbench on a parameter file; returns {exit-code output}
proc run_tb {params} {
    global scratch cases
    set status [catch {exec vvp -n [file join $scratch tb.vvp] +fantail_bias_params=[file join $cases $params] 2>@1} output]
    return [list [expr {$status ? 1 : 0}] $output]
}

test model-compiles {the model and its benches compile in Icarus} -body {
    set compiled
} -result 1

test model-known {the testbench passes on the known parameters} -body {
    lassign [run_tb model_known.params] status output
    list $status [regexp {fantail_bias_tb: PASS, \d+ checks} $output]
} -result {0 1}

test model-garbled {a number with a tail stops the model} -body {
    lassign [run_tb model_garbled.params] status output
    list $status [regexp {garbled line 'kappa +0.001x'} $output]
} -result {1 1}

test model-word {a word for a number stops the model} -body {
    lassign [run_tb model_word.params] status output
    list $status [regexp {garbled line 'ic0 +fifty'} $output]
} -result {1 1}

test model-missing {a missing entry stops the model} -body {
    lassign [run_tb model_missing.params] status output
    list $status [regexp {no value for 'gain_tc'} $output]
} -result {1 1}

test model-twice {an entry given twice stops the model} -body {
    lassign [run_tb model_twice.params] status output
    list $status [regexp {'base' given twice} $output]
} -result {1 1}

test model-unknown {an unknown entry stops the model} -body {
    lassign [run_tb model_unknown.params] status output
    list $status [regexp {unknown parameter 'offset'} $output]
} -result {1 1}

test model-no-file {a parameter file that is not there stops the model} -body {
    lassign [run_tb no_such.params] status output
    list $status [regexp {cannot open parameter file} $output]
} -result {1 1}

test model-sweep {the bench's sweep writes one row a degree, with the reference point where expected} -body {
    set out [file join $scratch sweep.dat]
    exec vvp -n [file join $scratch sweep.vvp] +fantail_bias_params=[file join $cases model_known.params] +vdd=1.2 +code=0 +out=$out 2>@1
    set table [fb::read_table $out]
    set temps [fb::column $table temp]
    set sinks [fb::column $table isnk_lna]
    set sources [fb::column $table isrc_bb]
    list [llength $temps] [lindex $temps 0] [lindex $temps end] \
        [expr {abs([lindex $sinks 27] / 160e-9 - 1) < 1e-8}] [expr {abs([lindex $sources 27] / 152e-9 - 1) < 1e-8}]
} -result {71 0 70 1 1}

test model-sweep-code {the sweep rejects a code outside 0 to 63} -body {
    catch {exec vvp -n [file join $scratch sweep.vvp] +fantail_bias_params=[file join $cases model_known.params] +vdd=1.2 +code=64 +out=[file join $scratch bad.dat] 2>@1} output
    regexp {code 64 outside 0 to 63} $output
} -result 1

file delete -force $scratch
cleanupTests
