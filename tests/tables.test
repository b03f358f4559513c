package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts tables.tcl]
source $script
set cases [file join $here cases]

# The generated sentence carries each report's date, so the copies get a fixed one
set scratch [file join [temporaryDirectory] tables_[pid]]
file delete -force $scratch
file mkdir $scratch
set runs [file join $scratch runs]
file copy [file join $cases tables_runs] $runs
set pinned [clock scan "2026-01-02 03:04" -format "%Y-%m-%d %H:%M" -gmt 1]
foreach report [glob [file join $runs * report.json]] {
    file mtime $report $pinned
}

proc electrical {parameter} {
    global runs
    foreach row [tables::electrical_rows $runs] {
        if {[lindex $row 0] eq $parameter} {
            return $row
        }
    }
    error "no electrical row $parameter"
}

# Min, Typ and Max
proc spread {parameter} {
    lrange [electrical $parameter] 2 4
}

proc copy_case {name} {
    global cases scratch
    set path [file join $scratch $name]
    file copy -force [file join $cases $name] $path
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc block_lines {text name} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines "generated: $name"]
    set last [lsearch -regexp $lines "end generated: $name"]
    lrange $lines $first $last
}

# Numbers
test number-format {three significant figures, integers whole, no exponents} -body {
    lmap value {0.0 34.0 1.42376 0.00776121 9036.3 9.996 -2.5 302.85} {tables::number $value}
} -result {0 34 1.42 0.00776 9036 10.0 -2.50 303}

# Reading the run files
test values-quoted {a quoted place keeps its comma} -body {
    dict get [tables::read_values [file join $runs fantail_bias spec values.csv]] mismatch
} -result {{{typ_1p20V_27C, mean of 3 samples} 0.8 %}}

test values-missing {a run with no values.csv fails} -body {
    tables::run [file join $cases tables_bad] no_values
} -returnCodes error -match glob -result {no file */no_values/spec/values.csv}

test values-garbled {a short line of values.csv fails} -body {
    tables::run [file join $cases tables_bad] garbled
} -returnCodes error -match glob -result {*values.csv line 3 is garbled: 4 fields, not 5}

test values-not-number {a value that is no number fails} -body {
    tables::run [file join $cases tables_bad] garbled_value
} -returnCodes error -match glob -result {*values.csv line 3 is garbled: 'thirty-seven' is not a number}

test table-garbled {a table.md line with a cell missing fails} -body {
    tables::run [file join $cases tables_bad] garbled_table
} -returnCodes error -match glob -result {*table.md line 3 is garbled: 7 cells, not 8}

test table-short {a table.md with a row fewer than values.csv fails} -body {
    tables::run [file join $cases tables_bad] short_table
} -returnCodes error -match glob -result {*table.md has 1 rows, values.csv and report.json name 2}

test table-out-of-step {table.md lines in another order than values.csv fail} -body {
    tables::run [file join $cases tables_bad] out_of_step
} -returnCodes error -match glob -result {*against row trim_span of values.csv: least is 0.0002 in table.md*}

test pairing-not-measured {the not-measured line takes its name from report.json} -body {
    set run [tables::run $runs fantail_bias]
    list [lindex [dict get $run order] 13] [dict get $run rows model lines]
} -result {model {}}

test place-unknown {a place that is no corner fails} -body {
    set run [dict create name fantail_bias rows [dict create tc [dict create unit ppm/C where typ_1p20V_85C \
        lines {{typ_1p20V_85C 100.0 ppm/C}}]]]
    tables::summary $run tc
} -returnCodes error -result {row tc of run fantail_bias: unknown place 'typ_1p20V_85C'}

# Electrical characteristics
test typ-min-max {Typ from typical, Min and Max from other corners, in both orders} -body {
    list [spread "Systematic error after trim"] [spread "Temperature coefficient"]
} -result {{0.500 1.50 3.20} {50 100 300}}

test total-accuracy {systematic error plus exactly three sigma} -body {
    list [spread "Total accuracy"] [tables::number [expr {1.5 + 3 * 0.8}]] [tables::number [expr {3.2 + 3 * 0.8}]]
} -result {{{} 3.90 5.60} 3.90 5.60}

test output-current-bounds {250 nA within the worst systematic error} -body {
    spread "Output current after trim"
} -result {242 250 258}

test samples-spread {mismatch samples give their least, mean and greatest} -body {
    spread "Temperature coefficient over mismatch samples"
} -result {100 300 600}

test typical-only {a row measured at typical fills Typ alone} -body {
    spread "Branch mismatch sigma"
} -result {{} 0.800 {}}

test slow-only {a row with an upper limit measured at slow fills Max alone} -body {
    spread "Sink compliance"
} -result {{} {} 0.700}

test common-percent {sigma/mean shown in percent} -body {
    lrange [electrical "Common mismatch removed by trim"] 2 5
} -result {{} 2.50 {} %}

test supply-rejection {line over 100 times 1.2 at each corner} -body {
    spread "Supply rejection"
} -result {0.0120 0.0240 0.0360}

test trim-step {the highest code gives the smallest step} -body {
    spread "Trim step at the chosen code"
} -result {1.09 1.14 1.25}

test startup-live {the smaller ramp at each corner} -body {
    spread "Smallest output after either ramp"
} -result {228 240 240}

test source-kinds {a run without every layout is schematic} -body {
    list [lindex [electrical "Systematic error after trim"] end] [lindex [electrical "Trim half range"] end] \
        [spread "Trim half range"]
} -result {extracted schematic {35.5 36 37}}

test not-measured {rows with no value say so} -body {
    list [lrange [electrical "Model agreement"] 2 end] [lrange [electrical "Model box drift"] 2 end]
} -result {{{} {not measured} {} % {model against extracted}} {{} {not measured} {} ppm/C model}}

test areas {one row for each cell, from the block's own report} -body {
    lrange [electrical "Area of fb_trim"] 2 end
} -result {{} 14152 {} um^2 extracted}

test area-missing {a missing area figure fails} -body {
    tables::figure [dict create name fantail_bias figures {}] fb_core.area_um2
} -returnCodes error -result {run fantail_bias has no figure fb_core.area_um2}

# Markdown tables
test results-rows {every table.md line, with the not-measured row spelled out} -body {
    set lines [tables::results_block $runs]
    list [llength [lsearch -all $lines "| *"]] \
        [lsearch -inline $lines "*(model)*"] \
        [lsearch -inline $lines "*(accuracy)*"] \
        [lsearch -inline $lines "*(tc_mismatch)*"]
} -result [list 21 \
    "| Model against transistors (model) | at most 2% | not measured | not measured | not measured |" \
    "| Output error after trim (accuracy) | at most 5% | 1.50% | 3.20% at slow_1p08V_0C | met |" \
    "| Temperature coefficient over samples (tc_mismatch) | at most 400 ppm/C | 300 ppm/C (mean of 3 samples) | 600 ppm/C at typ_1p20V_27C sample 3 | missed |"]

test results-sentence {the run named with its date and version} -body {
    lindex [tables::results_block $runs] 1
} -result {This table was generated by scripts/tables.tcl from signoff run signoff/fantail_bias.toml, 2026-01-02 03:04 UTC, signoff 0.0t.}

test cells-rows {the cell runs' own rows and the areas} -body {
    set lines [tables::cells_block $runs]
    list [llength [lsearch -all $lines "| *"]] \
        [lsearch -inline $lines "*(tree_compliance, *"] \
        [lsearch -inline $lines "The drawn cells take *"]
} -result [list 6 \
    "| Tree compliance (tree_compliance, signoff/fb_tree.toml) | at most 2% |  | 0.690% at slow_1p08V_0C | met |" \
    "The drawn cells take 9036 um^2 (fb_core), 303 um^2 (fb_startup), 1147 um^2 (fb_cascode_bias), 14152 um^2 (fb_trim) and 11467 um^2 (fb_tree), as measured by signoff run signoff/fantail_bias.toml, 2026-01-02 03:04 UTC, signoff 0.0t."]

# Whole files through the command line
test update-files {blocks replaced, text around them kept, a second pass changes nothing} -body {
    set datasheet [copy_case tables_datasheet.rst]
    set readme [copy_case tables_readme.md]
    exec tclsh $script $runs $datasheet $readme
    set first [list [read_file $datasheet] [read_file $readme]]
    exec tclsh $script $runs $datasheet $readme
    set second [list [read_file $datasheet] [read_file $readme]]
    lassign $first rst md
    list [expr {$first eq $second}] \
        [regexp {this line is replaced|an old table} "$rst$md"] \
        [regexp {Text after the table stays\.\n$} $rst] \
        [llength [block_lines $rst electrical]] \
        [regexp {\n<!-- end generated: results -->\n\nBetween the blocks\.\n} $md]
} -result {1 0 1 220 1}

test update-model-row {the model drift row in the written datasheet} -body {
    set datasheet [copy_case tables_datasheet.rst]
    exec tclsh $script $runs $datasheet
    set lines [block_lines [read_file $datasheet] electrical]
    set at [lsearch $lines "   * - Model box drift"]
    lrange $lines $at [expr {$at + 6}]
} -result {{   * - Model box drift} {     - the model's own box drift over 0 to 70 C} {     -} {     - not measured} {     -} {     - ppm/C} {     - model}}

test marker-missing {a file with no markers fails} -body {
    exec tclsh $script $runs [copy_case tables_no_marker.md]
} -returnCodes error -match glob -result {*tables_no_marker.md has no generated: markers*}

test marker-unknown {an unknown block name fails} -body {
    exec tclsh $script $runs [copy_case tables_unknown_marker.md]
} -returnCodes error -match glob -result {*line 6: unknown marker name 'noise'*}

test marker-unpaired {a begin marker with no end fails} -body {
    exec tclsh $script $runs [copy_case tables_unpaired_marker.rst]
} -returnCodes error -match glob -result {*begin marker 'electrical' has no end marker*}

test marker-syntax {the electrical table in a Markdown marker fails} -body {
    exec tclsh $script $runs [copy_case tables_wrong_syntax.md]
} -returnCodes error -match glob -result {*line 3: the electrical block is rst, not md*}

test marker-nothing-written {a failure in one file leaves every file as it was} -body {
    set readme [copy_case tables_readme.md]
    set before [read_file $readme]
    catch {exec tclsh $script $runs $readme [copy_case tables_no_marker.md]}
    expr {[read_file $readme] eq $before}
} -result 1

test run-root-missing {a run root with no runs fails} -body {
    exec tclsh $script [file join $scratch nowhere] [copy_case tables_readme.md]
} -returnCodes error -match glob -result {*no run folder*fantail_bias*}

file delete -force $scratch
cleanupTests
