package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts tables.tcl]
source $script
set cases [file join $here cases]
set project [file join $cases tables_project]
set tables::project $project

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

proc top_run {} {
    global runs
    tables::run $runs fantail_bias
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

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc block_lines {text name} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines "generated: $name"]
    set last [lsearch -regexp $lines "end generated: $name"]
    lrange $lines $first $last
}

proc update_doc {text} {
    global runs
    tables::update_text $text $runs doc.md
}

# Numbers
test number-format {three significant figures, integers whole, no exponents} -body {
    lmap value {0.0 34.0 1.42376 0.00776121 9036.3 9.996 -2.5 302.85} {tables::number $value}
} -result {0 34 1.42 0.00776 9036 10.0 -2.50 303}

# Configuration
test toml-project {every configuration of the project reads, each row with a figure and a limit} -body {
    set tables::project [file join $here ..]
    set faults {}
    foreach path [glob [file join $here .. signoff *.toml]] {
        tables::read_toml $path
    }
    foreach path [glob -tails -directory [file join $here .. signoff] *.toml] {
        if {[string match *.limits.toml $path]} {
            continue
        }
        dict for {name row} [tables::config [file rootname $path]] {
            if {![dict exists $row figure] || [catch {tables::limit_text $row}]} {
                lappend faults $name
            }
        }
    }
    set rows [tables::config fantail_bias]
    list $faults [lindex [dict keys $rows] 0] [tables::limit_text [dict get $rows core_current]] \
        [dict get $rows tc_stretch stretch] [dict get $rows accuracy about]
} -cleanup {
    set tables::project $project
} -result {{} function_typ {at least 37 nA, at most 78 nA} true {Worst output error from 250 nA after trim, 1.08 to 1.32 V and 0 to 70 C, excluding mismatch}}

test toml-values {strings, numbers, booleans and comments, arrays as written} -body {
    set path [write_file [file join $scratch values.toml] [join {
        {# heading}
        {top = "a \"quoted\" word, a \\ and # no comment"}
        {}
        {[library]}
        {cells = ["fb_core", "fb_trim",]  # two}
        {[[spec]]}
        {min = -1.5e-3}
        {stretch = true}
        {empty = []}
    } \n]]
    tables::read_toml $path
} -result {{{} {top {a "quoted" word, a \ and # no comment}}} {{[library]} {cells {["fb_core", "fb_trim",]}}} {{[[spec]]} {min -1.5e-3 stretch true empty {[]}}}}

test toml-array-lines {an array over several lines reads as one value, in order} -body {
    set path [write_file [file join $scratch lines.toml] [join {
        {[[spec]]}
        {out_of_reach = [  # records}
        {  "one.rst",}
        {  "two.rst",}
        {]}
        {max = 10}
    } \n]]
    tables::read_toml $path
} -result {{{} {}} {{[[spec]]} {out_of_reach {[ "one.rst", "two.rst", ]} max 10}}}

test toml-array-open {an array that never closes fails at its first line} -body {
    set path [write_file [file join $scratch open.toml] "\[\[spec\]\]\nfails = \[\n  \"a\",\n"]
    catch {tables::read_toml $path} message
    set message
} -match glob -result {*open.toml line 2 cannot be read: fails = \[ "a",}

test toml-unreadable {a line that the reader does not know fails} -body {
    set path [file join $scratch bad.toml]
    lmap line {{cells = [} {at = {temp = }} {name = "open} {max = 5 nA} {max = 1_000} {a.b = 1} {[[spec]} {[spec]]} {cells = ["a" "b"]} {stretch = yes}} {
        write_file $path "\[\[spec\]\]\n$line\n"
        catch {tables::read_toml $path} message
        expr {$message eq "$path line 2 cannot be read: $line"}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test config-order {the included rows first, a missing about falls back to the name} -body {
    set rows [tables::config fantail_bias]
    file mkdir [file join $scratch signoff]
    write_file [file join $scratch signoff bare.toml] "\[\[spec\]\]\nname = \"bare\"\nmax = 1\n"
    set tables::project $scratch
    list [lindex [dict keys $rows] 0] [lindex [dict keys $rows] end] [dict size $rows] \
        [dict get [tables::config bare] bare about]
} -cleanup {
    set tables::project $project
} -result {function model_tc 22 bare}

test config-missing {a run whose configuration is missing fails} -body {
    file copy [file join $runs fb_tree] [file join $scratch unconfigured]
    tables::run $scratch unconfigured
} -returnCodes error -match glob -result {no file */signoff/unconfigured.toml}

# Reading the run files
test values-quoted {a quoted place keeps its comma} -body {
    dict get [tables::read_values [file join $runs fantail_bias spec values.csv]] mismatch
} -result {{{typ_1p20V_27C, mean of 3 samples} 0.8}}

test values-missing {a run with no values.csv fails} -body {
    set root [file join $scratch no_values]
    file mkdir $root
    file copy [file join $runs fb_trim] $root
    file delete [file join $root fb_trim spec values.csv]
    tables::run $root fb_trim
} -returnCodes error -match glob -result {no file */fb_trim/spec/values.csv}

test values-garbled {a short line of values.csv fails} -body {
    tables::read_values [file join $cases tables_garbled.csv]
} -returnCodes error -match glob -result {*tables_garbled.csv line 3 is garbled: 4 fields, not 5}

test values-not-number {a value that is no number fails} -body {
    tables::read_values [file join $cases tables_garbled_value.csv]
} -returnCodes error -match glob -result {*tables_garbled_value.csv line 3 is garbled: 'thirty-seven' is not a number}

test place-unknown {a place that is no corner fails} -body {
    set run [dict create name fantail_bias rows [dict create tc {name tc unit ppm/C}] \
        values [dict create tc {{typ_1p20V_85C 100.0}}]]
    tables::summary $run tc
} -returnCodes error -result {row tc of run fantail_bias: unknown place 'typ_1p20V_85C'}

test place-point {a row held at one point of the range reads as that corner, a second line fails} -body {
    set run [dict create name fantail_bias rows [dict create hot {name hot unit us}] \
        values [dict create hot {{{typ_1p20V_27C temp=70 vdd=1.08} 51.9}}]]
    set one [dict get [tables::summary $run hot] typ]
    dict set run values hot {{{typ_1p20V_27C temp=70 vdd=1.08} 51.9} {{slow_1p08V_0C temp=70} 35.0}}
    list $one [catch {tables::summary $run hot}]
} -result {51.9 1}

test samples-typical {the typical figure of a sampled row is the mean of the typical corner's samples} -body {
    set run [dict create name fantail_bias rows [dict create drift {name drift unit ppm/C}] \
        values [dict create drift {{{typ_1p20V_27C sample 1} 100.0} {{typ_1p20V_27C sample 2} 200.0} {{fast_1p32V_70C sample 1} 500.0}}]]
    dict get [tables::summary $run drift] typ
} -result 150.0

test row-not-configured {a row that the configuration lacks fails} -body {
    set run [top_run]
    dict unset run rows accuracy
    tables::plain_row $run accuracy "Systematic error after trim" ""
} -returnCodes error -result {signoff/fantail_bias.toml has no row accuracy}

# Status and worst value
test status-items {met and missed from the items, a stretch row from its note} -body {
    set run [top_run]
    lmap name {accuracy tc_mismatch tc_stretch} {tables::status $run $name}
} -result {met missed {met (stretch)}}

test status-missing {a measured row with no item, or a stretch row with no note, fails} -body {
    set run [top_run]
    dict unset run items accuracy
    dict set run notes {"stretch row tc, met: 1" "stretch row tc_stretchy, met: 1"}
    dict set run items tc error
    lmap name {accuracy tc_stretch tc} {catch {tables::status $run $name} message; set message}
} -result {{report.json of run fantail_bias has no item accuracy} {report.json of run fantail_bias has no note on the stretch row tc_stretch} {report.json of run fantail_bias gives the item tc the status 'error'}}

test worst-place {the worst figure at the first line that holds it} -body {
    set run [top_run]
    lmap name {startup_fast_live startup_slow_live startup_slow tc_mismatch} {
        tables::worst_text $run [tables::summary $run $name]
    }
} -result {{230 nA at slow_1p08V_0C} {228 nA at fast_1p32V_70C} {0 us at typ_1p20V_27C} {600 ppm/C at typ_1p20V_27C sample 3}}

test worst-figure-missing {a worst figure missing by name, or held by no line, fails} -body {
    set missing [top_run]
    dict unset missing figures spec.accuracy
    set moved [top_run]
    dict set moved figures spec.tc 301.0
    list [catch {tables::md_rows $missing} first] $first [catch {tables::md_rows $moved} second] $second
} -result {1 {run fantail_bias has no figure spec.accuracy} 1 {figure spec.tc of run fantail_bias is in no line of values.csv}}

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
test results-rows {every row of the configuration, one that no run measured among them} -body {
    set lines [tables::results_block $runs]
    list [llength [lsearch -all $lines "| *"]] \
        [lsearch -inline $lines "*(loop_phase_margin)*"] \
        [lsearch -inline $lines "*(accuracy)*"] \
        [lsearch -inline $lines "*(tc_stretch)*"] \
        [lsearch -inline $lines "*(trim_code)*"] \
        [lsearch -inline $lines "*(common_sigma)*"] \
        [lsearch -inline $lines "*(tc_mismatch)*"]
} -result [list 23 \
    "| Smallest phase margin, a row that no run has measured yet (loop_phase_margin) | at least 45 deg | not measured | not measured | not measured |" \
    "| Output error after trim (accuracy) | at most 5% | 1.50% | 3.20% at slow_1p08V_0C | met |" \
    "| Temperature coefficient at typical, stretch (tc_stretch) | at most 180 ppm/C | 100 ppm/C | typical only | met (stretch) |" \
    "| Trim code chosen (trim_code) | at least 2, at most 61 | 32 | 36 at slow_1p08V_0C | met |" \
    "| Common sigma over mean (common_sigma) | at most 0.03 | 0.0250 | typical only | met |" \
    "| Temperature coefficient over samples (tc_mismatch) | at most 400 ppm/C | 300 ppm/C (mean of 3 samples) | 600 ppm/C at typ_1p20V_27C sample 3 | missed |"]

test results-sentence {the run named with its date and version} -body {
    lindex [tables::results_block $runs] 1
} -result {This table was generated by scripts/tables.tcl from signoff run signoff/fantail_bias.toml, 2026-01-02 03:04 UTC, signoff 0.0t.}

test cells-rows {the cell runs' own rows and the areas} -body {
    set lines [tables::cells_block $runs]
    list [llength [lsearch -all $lines "| *"]] \
        [lsearch -inline $lines "*(tree_compliance, *"] \
        [lsearch -inline $lines "The drawn cells take *"]
} -result [list 7 \
    "| Tree compliance (tree_compliance, signoff/fb_tree.toml) | at most 2% |  | 0.690% at slow_1p08V_0C | met |" \
    "The drawn cells take 9036 um^2 (fb_core), 303 um^2 (fb_startup), 1147 um^2 (fb_cascode_bias), 14152 um^2 (fb_trim), 11467 um^2 (fb_tree) and 34506 um^2 (fb_ptat), as measured by signoff run signoff/fantail_bias.toml, 2026-01-02 03:04 UTC, signoff 0.0t and signoff run signoff/fb_ptat.toml, 2026-01-02 03:04 UTC, signoff 0.0t."]

# Markers
test marker-missing {a file with no markers fails} -body {
    update_doc "# Block\n\nNo generated table in here.\n"
} -returnCodes error -result {doc.md has no generated: markers}

test marker-unknown {an unknown block name fails} -body {
    update_doc "<!-- generated: results -->\n<!-- end generated: results -->\n<!-- generated: noise -->\n<!-- end generated: noise -->\n"
} -returnCodes error -result {doc.md line 3: unknown marker name 'noise'}

test marker-unpaired {a begin marker with no end fails} -body {
    update_doc ".. generated: electrical\n\nText with no end marker.\n"
} -returnCodes error -result {doc.md: begin marker 'electrical' has no end marker}

test marker-end-alone {an end marker with no begin fails} -body {
    update_doc "Text\n<!-- end generated: cells -->\n"
} -returnCodes error -result {doc.md line 2: end marker 'cells' with no begin marker}

test marker-garbled {a marker out of form fails} -body {
    update_doc "<!-- generated: results-->\n<!-- end generated: results -->\n"
} -returnCodes error -result {doc.md line 1: malformed marker '<!-- generated: results-->'}

test marker-syntax {the electrical table in a Markdown marker fails} -body {
    update_doc "# Block\n\n<!-- generated: electrical -->\n<!-- end generated: electrical -->\n"
} -returnCodes error -result {doc.md line 3: the electrical block is rst, not md}

# Whole files through the command line
test update-files {blocks replaced, text around them kept, a second pass changes nothing} -body {
    set datasheet [copy_case tables_datasheet.rst]
    set readme [copy_case tables_readme.md]
    exec tclsh $script -project $project $runs $datasheet $readme
    set first [list [read_file $datasheet] [read_file $readme]]
    exec tclsh $script -project $project $runs $datasheet $readme
    set second [list [read_file $datasheet] [read_file $readme]]
    lassign $first rst md
    list [expr {$first eq $second}] \
        [regexp {this line is replaced|an old table} "$rst$md"] \
        [regexp {Text after the table stays\.\n$} $rst] \
        [llength [block_lines $rst electrical]] \
        [regexp {\n<!-- end generated: results -->\n\nBetween the blocks\.\n} $md]
} -result {1 0 1 227 1}

test update-model-row {the model drift row in the written datasheet} -body {
    set datasheet [copy_case tables_datasheet.rst]
    exec tclsh $script -project $project $runs $datasheet
    set lines [block_lines [read_file $datasheet] electrical]
    set at [lsearch $lines "   * - Model box drift"]
    lrange $lines $at [expr {$at + 6}]
} -result {{   * - Model box drift} {     - the model's own box drift over 0 to 70 C} {     -} {     - not measured} {     -} {     - ppm/C} {     - model}}

test marker-nothing-written {a failure in one file leaves every file as it was} -body {
    set readme [copy_case tables_readme.md]
    set before [read_file $readme]
    set bad [write_file [file join $scratch no_marker.md] "No generated table in here.\n"]
    catch {exec tclsh $script -project $project $runs $readme $bad} message
    list [expr {[read_file $readme] eq $before}] [string match "*no_marker.md has no generated: markers*" $message]
} -result {1 1}

test run-root-missing {a run root with no runs fails} -body {
    exec tclsh $script -project $project [file join $scratch nowhere] [copy_case tables_readme.md]
} -returnCodes error -match glob -result {*no run folder*fantail_bias*}

file delete -force $scratch
cleanupTests
