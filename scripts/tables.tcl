#!/usr/bin/env tclsh
# Tables of figures for the datasheet and README from signoff runs: tables.tcl ?-project DIR? RUN_ROOT FILE...

package require csv
package require json

namespace eval tables {
    variable corners {typ_1p20V_27C slow_1p08V_0C fast_1p32V_70C}
    variable typical typ_1p20V_27C
    variable nominal_na 250.0
    variable supply_v 1.2
    variable trim_base 56
    variable cells {fb_core fb_startup fb_cascode_bias fb_trim fb_tree fb_ptat}
    variable cell_runs {fb_core fb_startup fb_trim fb_tree fb_ptat}
    variable project .
    variable runs {}
}

proc tables::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc tables::is_number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# Configuration
#
# Only the flat TOML of our configuration files is read: [table] and
# [[array]] headers, and one-line key = value pairs of strings, numbers,
# booleans, arrays of those and inline tables of scalars. Any other line is an
# error. An array or an inline table is kept as written, because no table
# needs one.
proc tables::read_toml {path} {
    set scalar {"(?:[^"\\]|\\["\\])*"|[+-]?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?|true|false}
    set pair [string map [list SCALAR $scalar] \
        {^([\w-]+)\s*=\s*(SCALAR|\[\s*(?:(?:SCALAR)\s*,\s*)*(?:SCALAR)?\s*\]|\{\s*(?:[\w-]+\s*=\s*(?:SCALAR)\s*,\s*)*[\w-]+\s*=\s*(?:SCALAR)\s*\})\s*(?:#.*)?$}]
    set sections [list [list "" {}]]
    set number 0
    set pending ""
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # An array that opens on its key's line and closes on a later one
        if {$pending ne ""} {
            append pending " " [regsub {\s*#[^"]*$} $line ""]
            if {[string index [string trimright $pending] end] ne "\]"} {
                continue
            }
            set line $pending
            set pending ""
        } elseif {[regexp {^[\w-]+\s*=\s*\[[^\]]*$} $line]} {
            set pending [regsub {\s*#[^"]*$} $line ""]
            set start $number
            continue
        }
        if {[regexp {^(\[\[[\w.-]+\]\]|\[[\w.-]+\])\s*(?:#.*)?$} $line -> header]} {
            lappend sections [list $header {}]
        } elseif {[regexp $pair $line -> key value]} {
            if {[string index $value 0] eq "\""} {
                set value [string map {\\\" \" \\\\ \\} [string range $value 1 end-1]]
            }
            set keys [lindex $sections end 1]
            dict set keys $key $value
            lset sections end 1 $keys
        } else {
            error "$path line $number cannot be read: $line"
        }
    }
    if {$pending ne ""} {
        error "$path line $start cannot be read: $pending"
    }
    return $sections
}

# The [[spec]] tables of a configuration, those of its included file first
proc tables::spec_tables {path} {
    variable project
    set sections [read_toml $path]
    set tables {}
    set top [lindex $sections 0 1]
    if {[dict exists $top include]} {
        set tables [spec_tables [file join $project [dict get $top include]]]
    }
    foreach section $sections {
        lassign $section header keys
        if {$header eq "\[\[spec\]\]"} {
            lappend tables $keys
        }
    }
    return $tables
}

# signoff/NAME.toml: row name -> dict of about, min, max, unit and stretch, in the order of the file
proc tables::config {name} {
    variable project
    set path [file join $project signoff $name.toml]
    set rows [dict create]
    foreach table [spec_tables $path] {
        if {![dict exists $table name]} {
            error "$path has a \[\[spec\]\] row with no name"
        }
        set row [dict merge {about "" min "" max "" unit "" stretch false} $table]
        set row_name [dict get $row name]
        if {[dict exists $rows $row_name]} {
            error "$path has the row $row_name twice"
        }
        if {[dict get $row about] eq ""} {
            dict set row about $row_name
        }
        dict set rows $row_name $row
    }
    return $rows
}

# Run files

# values.csv: row name -> list of {where value}, in the order of the file
proc tables::read_values {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    set header [csv::split [string trimright [lindex $lines 0] \r]]
    set columns {}
    foreach name {row where value} {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path has no column $name"
        }
        dict set columns $name $index
    }
    set rows [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {![csv::iscomplete $line]} {
            error "$path line $number is garbled: unbalanced quotes"
        }
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number is garbled: [llength $fields] fields, not [llength $header]"
        }
        set name [lindex $fields [dict get $columns row]]
        set where [lindex $fields [dict get $columns where]]
        set value [lindex $fields [dict get $columns value]]
        if {$name eq "" || $where eq ""} {
            error "$path line $number is garbled: no row name or place"
        }
        if {![is_number $value]} {
            error "$path line $number is garbled: '$value' is not a number"
        }
        dict lappend rows $name [list $where $value]
    }
    return $rows
}

proc tables::read_report {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not readable JSON: $report"
    }
    foreach key {version name figures inputs} {
        if {![dict exists $report $key]} {
            error "$path has no '$key'"
        }
    }
    return $report
}

# Runs are read once. A row that the configuration names and values.csv
# lacks was not measured by that run, and its tables say so.
proc tables::run {root name} {
    variable runs
    set folder [file join $root $name]
    if {[dict exists $runs $folder]} {
        return [dict get $runs $folder]
    }
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    set report_path [file join $folder report.json]
    set report [read_report $report_path]
    set items [dict create]
    set notes {}
    if {[dict exists $report checks spec]} {
        set spec [dict get $report checks spec]
        foreach item [dict get $spec items] {
            dict set items [dict get $item name] [dict get $item status]
        }
        if {[dict exists $spec notes]} {
            set notes [dict get $spec notes]
        }
    }
    set run [dict create \
        name [dict get $report name] \
        version [dict get $report version] \
        date [clock format [file mtime $report_path] -format "%Y-%m-%d %H:%M" -gmt 1] \
        figures [dict get $report figures] \
        inputs [dict keys [dict get $report inputs]] \
        items $items \
        notes $notes \
        values [read_values [file join $folder spec values.csv]] \
        rows [config $name]]
    dict set runs $folder $run
    return $run
}

proc tables::cite {run} {
    return "signoff run signoff/[dict get $run name].toml, [dict get $run date] UTC, signoff [dict get $run version]"
}

proc tables::cite_all {runs} {
    set phrases [lmap run $runs {string cat "from " [cite $run]}]
    if {[llength $phrases] == 1} {
        return [lindex $phrases 0]
    }
    return "[join [lrange $phrases 0 end-1] {, }] and [lindex $phrases end]"
}

# extracted when every simulated cell's layout is an input of the run
proc tables::source {run} {
    set cells {}
    foreach input [dict get $run inputs] {
        if {[regexp {^build/([^/]+)\.spice$} $input -> cell]} {
            lappend cells $cell
        }
    }
    if {[llength $cells] == 0} {
        error "run [dict get $run name] simulates no build/CELL.spice"
    }
    foreach cell $cells {
        if {"build/layout/$cell.gds" ni [dict get $run inputs]} {
            return schematic
        }
    }
    return extracted
}

proc tables::figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "run [dict get $run name] has no figure $name"
    }
    set value [dict get $figures $name]
    if {![is_number $value]} {
        error "figure $name of run [dict get $run name] is '$value', not a number"
    }
    return $value
}

# A drawn cell's area from the first run that measured it: the whole block's
# run has none, because its configuration is of kind models
proc tables::area {root cell} {
    variable cell_runs
    foreach name [concat fantail_bias $cell_runs] {
        set run [run $root $name]
        if {[dict exists $run figures $cell.area_um2]} {
            return [list [figure $run $cell.area_um2] $run]
        }
    }
    error "no run measured the area of $cell"
}

proc tables::config_row {run name} {
    if {![dict exists $run rows $name]} {
        error "signoff/[dict get $run name].toml has no row $name"
    }
    return [dict get $run rows $name]
}

# met or missed as the run judged the row, from its item or, for a stretch
# row, from its note
proc tables::status {run name} {
    set report "report.json of run [dict get $run name]"
    if {[dict get [config_row $run $name] stretch]} {
        foreach note [dict get $run notes] {
            if {[regexp {^stretch row (\S+), (met|missed): } $note -> row word] && $row eq $name} {
                return "$word (stretch)"
            }
        }
        error "$report has no note on the stretch row $name"
    }
    if {![dict exists $run items $name]} {
        error "$report has no item $name"
    }
    switch -- [dict get $run items $name] {
        pass {return met}
        fail {return missed}
    }
    error "$report gives the item $name the status '[dict get $run items $name]'"
}

# Reduces a row to its kind (corners, samples or single), the corner of a
# single value, and its typical, least and greatest values
proc tables::summary {run name} {
    variable corners
    variable typical
    set row [config_row $run $name]
    set summary [dict create name $name row $row unit [dict get $row unit] measured 0]
    if {![dict exists $run values $name]} {
        return $summary
    }
    set lines [dict get $run values $name]
    dict set summary measured 1
    dict set summary lines $lines
    set kinds {}
    set samples {}
    set by_corner [dict create]
    set corner_samples [dict create]
    foreach line $lines {
        lassign $line where value
        if {$where in $corners} {
            lappend kinds corners
            dict set by_corner $where $value
            set corner $where
        } elseif {[regexp {^(\S+) sample \d+$} $where -> corner] && $corner in $corners} {
            lappend kinds samples
            lappend samples $value
            dict lappend corner_samples $corner $value
        } elseif {[regexp {^(\S+)(?:, .+| [a-z]+=.+)$} $where -> corner] && $corner in $corners && [llength $lines] == 1} {
            lappend kinds single
            dict set by_corner $corner $value
        } else {
            error "row $name of run [dict get $run name]: unknown place '$where'"
        }
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] != 1} {
        error "row $name of run [dict get $run name] mixes places of kinds [join $kinds {, }]"
    }
    set kind [lindex $kinds 0]
    if {$kind eq "samples"} {
        set values $samples
        variable typical
        set typical_samples [expr {[dict exists $corner_samples $typical] ? [dict get $corner_samples $typical] : $samples}]
        dict set summary typ [expr {[tcl::mathop::+ {*}$typical_samples] / double([llength $typical_samples])}]
        dict set summary count [llength $typical_samples]
        dict set summary sample_corners [dict keys $corner_samples]
        dict set summary corner $corner
    } else {
        if {[dict size $by_corner] != [llength $lines]} {
            error "row $name of run [dict get $run name] has a corner twice"
        }
        set values [dict values $by_corner]
        if {[dict size $by_corner] == 1} {
            set kind single
            dict set summary corner $corner
            dict set summary place [lindex $lines 0 0]
        }
        if {[dict exists $by_corner $typical]} {
            dict set summary typ [dict get $by_corner $typical]
        }
        dict set summary by_corner $by_corner
    }
    dict set summary kind $kind
    dict set summary least [tcl::mathfunc::min {*}$values]
    dict set summary greatest [tcl::mathfunc::max {*}$values]
    return $summary
}

# About three significant figures, without exponents, integers as integers
proc tables::number {value} {
    if {$value == 0} {
        return 0
    }
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    set rounded [format %.3g $value]
    set decimals [expr {2 - int(floor(log10(abs($rounded))))}]
    if {$decimals <= 0} {
        return [format %.0f $value]
    }
    return [format %.${decimals}f $value]
}

proc tables::with_unit {text unit} {
    if {$unit eq "" || $text eq ""} {
        return $text
    }
    if {$unit eq "%"} {
        return "$text%"
    }
    return "$text $unit"
}

# The limit as signoff words it, each bound to seven significant figures
proc tables::limit_text {row} {
    set parts {}
    foreach {key bound} {min "at least" max "at most"} {
        set value [dict get $row $key]
        if {$value eq ""} {
            continue
        }
        if {![is_number $value]} {
            error "row [dict get $row name]: $key '$value' is not a number"
        }
        lappend parts "$bound [with_unit [format %.7g $value] [dict get $row unit]]"
    }
    if {[llength $parts] == 0} {
        error "row [dict get $row name] has no min or max"
    }
    return [join $parts ", "]
}

proc tables::corner_text {summary} {
    variable corners
    variable typical
    switch [dict get $summary kind] {
        samples {
            set places [dict get $summary sample_corners]
            if {[llength $places] > 1} {
                return "[dict get $summary count] mismatch samples at each of [join $places {, }], Typ is the mean at $typical"
            }
            return "[dict get $summary count] mismatch samples at [dict get $summary corner], Typ is their mean"
        }
        single {
            if {[dict get $summary place] ne [dict get $summary corner]} {
                return [dict get $summary place]
            }
            return "at [dict get $summary corner] only"
        }
    }
    set present [dict keys [dict get $summary by_corner]]
    if {[lsort $present] eq [lsort $corners]} {
        return "Typ at $typical, Min and Max over the three corners"
    }
    return "at [join $present {, }]"
}

# Electrical characteristics
#
# A cell is a number in the row's own unit, or text. A single value at
# typical goes under Typ. A single value at another corner is a worst case,
# so it goes under Max for a row with only an upper limit, Min for one with
# only a lower limit, and both for a row with two limits.
proc tables::spread_cells {summary {scale 1.0}} {
    if {![dict get $summary measured]} {
        return {"" "not measured" ""}
    }
    set scaled {}
    foreach key {least typ greatest} {
        if {[dict exists $summary $key]} {
            lappend scaled [number [expr {[dict get $summary $key] * $scale}]]
        } else {
            lappend scaled ""
        }
    }
    lassign $scaled least typ greatest
    if {[dict get $summary kind] ne "single"} {
        return [list $least $typ $greatest]
    }
    if {$typ ne ""} {
        return [list "" $typ ""]
    }
    set row [dict get $summary row]
    if {[dict get $row max] eq ""} {
        return [list $least "" ""]
    }
    if {[dict get $row min] eq ""} {
        return [list "" "" $greatest]
    }
    return [list $least "" $greatest]
}

proc tables::conditions {summary text} {
    if {![dict get $summary measured]} {
        return $text
    }
    return "$text, [corner_text $summary]"
}

proc tables::plain_row {run name parameter text {scale 1.0} {unit ""}} {
    set summary [summary $run $name]
    if {$unit eq ""} {
        set unit [dict get $summary unit]
    }
    return [list $parameter [conditions $summary $text] {*}[spread_cells $summary $scale] $unit [source $run]]
}

proc tables::require_unit {summary unit} {
    if {[dict get $summary unit] ne $unit} {
        error "row [dict get $summary name] is in '[dict get $summary unit]', not '$unit'"
    }
}

# Applies a function of the value corner by corner, for rows derived from one row
proc tables::derived_row {run name parameter text unit body} {
    variable typical
    set summary [summary $run $name]
    if {![dict get $summary measured]} {
        return [list $parameter $text "" "not measured" "" $unit [source $run]]
    }
    if {[dict get $summary kind] ne "corners"} {
        error "row $name of run [dict get $run name] is not measured at corners"
    }
    set derived [dict create]
    dict for {corner value} [dict get $summary by_corner] {
        dict set derived $corner [apply [list value $body] $value]
    }
    dict set summary by_corner $derived
    dict set summary least [tcl::mathfunc::min {*}[dict values $derived]]
    dict set summary greatest [tcl::mathfunc::max {*}[dict values $derived]]
    if {[dict exists $derived $typical]} {
        dict set summary typ [dict get $derived $typical]
    }
    return [list $parameter [conditions $summary $text] {*}[spread_cells $summary] $unit [source $run]]
}

proc tables::output_current_row {run} {
    variable nominal_na
    set accuracy [summary $run accuracy]
    set text "trimmed, 1.08 to 1.32 V and 0 to 70 C, bounds from the systematic error"
    if {![dict get $accuracy measured]} {
        return [list "Output current after trim" $text "" "not measured" "" nA [source $run]]
    }
    require_unit $accuracy %
    set worst [dict get $accuracy greatest]
    set low [expr {$nominal_na * (1 - $worst / 100.0)}]
    set high [expr {$nominal_na * (1 + $worst / 100.0)}]
    return [list "Output current after trim" "$text, 250 nA x (1 +/- [number $worst]%)" \
        [number $low] [number $nominal_na] [number $high] nA [source $run]]
}

proc tables::total_accuracy_row {run} {
    set accuracy [summary $run accuracy]
    set mismatch [summary $run mismatch]
    set parameter "Total accuracy"
    set text "systematic error + 3 x branch mismatch sigma, Typ at typ_1p20V_27C, Max from the worst corner"
    if {![dict get $accuracy measured] || ![dict get $mismatch measured]} {
        return [list $parameter $text "" "not measured" "" % [source $run]]
    }
    require_unit $accuracy %
    require_unit $mismatch %
    if {![dict exists $mismatch typ] || ![dict exists $accuracy typ]} {
        error "rows accuracy and mismatch of run [dict get $run name] need a value at typical"
    }
    set sigma [dict get $mismatch typ]
    set typ [expr {[dict get $accuracy typ] + 3.0 * $sigma}]
    set max [expr {[dict get $accuracy greatest] + 3.0 * $sigma}]
    return [list $parameter $text "" [number $typ] [number $max] % [source $run]]
}

proc tables::startup_live_row {run} {
    variable typical
    set fast [summary $run startup_fast_live]
    set slow [summary $run startup_slow_live]
    set parameter "Smallest output after either ramp"
    set text "end of the 10 us and 1 ms ramp runs"
    if {![dict get $fast measured] || ![dict get $slow measured]} {
        return [list $parameter $text "" "not measured" "" nA [source $run]]
    }
    if {[dict get $fast unit] ne [dict get $slow unit]} {
        error "rows startup_fast_live and startup_slow_live have different units"
    }
    if {[dict get $fast kind] ne "corners" || [dict get $slow kind] ne "corners"} {
        error "rows startup_fast_live and startup_slow_live must be measured at corners"
    }
    set fast_corners [dict get $fast by_corner]
    set slow_corners [dict get $slow by_corner]
    if {[lsort [dict keys $fast_corners]] ne [lsort [dict keys $slow_corners]]} {
        error "rows startup_fast_live and startup_slow_live are measured at different corners"
    }
    set smaller [dict create]
    dict for {corner value} $fast_corners {
        dict set smaller $corner [expr {min($value, [dict get $slow_corners $corner])}]
    }
    set summary $fast
    dict set summary by_corner $smaller
    dict set summary least [tcl::mathfunc::min {*}[dict values $smaller]]
    dict set summary greatest [tcl::mathfunc::max {*}[dict values $smaller]]
    if {[dict exists $smaller $typical]} {
        dict set summary typ [dict get $smaller $typical]
    }
    return [list $parameter [conditions $summary "$text, the smaller of the two at each corner"] \
        {*}[spread_cells $summary] [dict get $fast unit] [source $run]]
}

proc tables::model_row {run name parameter text source} {
    lreplace [plain_row $run $name $parameter $text] end end $source
}

proc tables::electrical_rows {root} {
    variable supply_v
    variable trim_base
    variable cells
    set top [run $root fantail_bias]
    set trim [run $root fb_trim]

    set rows {}
    lappend rows [output_current_row $top]
    lappend rows [plain_row $top accuracy "Systematic error after trim" "1.08 to 1.32 V and 0 to 70 C, excluding mismatch"]
    lappend rows [total_accuracy_row $top]
    lappend rows [plain_row $top mismatch "Branch mismatch sigma" "c4-corrected spread of the eight outputs"]

    require_unit [summary $top common_sigma] ""
    lappend rows [plain_row $top common_sigma "Common mismatch removed by trim" \
        "spread of the mean of the eight outputs" 100.0 %]

    lappend rows [plain_row $top function "Error at mid code before trim" "whole block from a ramped supply"]
    lappend rows [plain_row $top tc "Temperature coefficient" "box method over 0 to 70 C"]
    lappend rows [plain_row $top tc_mismatch "Temperature coefficient over mismatch samples" "box method over 0 to 70 C"]
    lappend rows [plain_row $top line "Line sensitivity" "1.08 to 1.32 V"]

    require_unit [summary $top line] %/V
    lappend rows [derived_row $top line "Supply rejection" \
        "fractional current change over fractional supply change, derived as line sensitivity / 100 x 1.2 V" "" \
        "expr {\$value / 100.0 * $supply_v}"]

    lappend rows [plain_row $top sink_compliance "Sink compliance" "change of any sink from 0.35 to 1.0 V"]
    lappend rows [plain_row $top source_compliance "Source compliance" "change of any source from 0 to 0.73 V"]
    lappend rows [plain_row $top startup_fast "Start-up after a 10 us ramp" "until every output stays within 1% of final"]
    lappend rows [plain_row $top startup_slow "Start-up after a 1 ms ramp" "until every output stays within 1% of final"]
    lappend rows [startup_live_row $top]
    lappend rows [plain_row $top enable_restart "Restart after en rises" "until every output stays within 1% of final"]
    lappend rows [plain_row $top enable_off "Output with en low" "largest output, code 63"]
    lappend rows [plain_row $top power "Own power" "vdd pin current less the source outputs, times vdd"]
    lappend rows [plain_row $top core_current "Core current" "on its itrim copy"]
    lappend rows [plain_row $top trim_code "Trim code chosen" "search at 27 C and 1.2 V"]
    lappend rows [plain_row $trim trim_span "Trim half range" "100 (I63 - I0) / (I63 + I0)"]

    require_unit [summary $top trim_code] ""
    lappend rows [derived_row $top trim_code "Trim step at the chosen code" \
        "derived as 100 / ($trim_base + code)" % "expr {100.0 / ($trim_base + \$value)}"]

    lappend rows [model_row $top model "Model agreement" "model output current against the transistors, 0 to 70 C" "model against [source $top]"]
    lappend rows [model_row $top model_tc "Model box drift" "the model's own box drift over 0 to 70 C" model]

    foreach cell $cells {
        lassign [area $root $cell] value run
        lappend rows [list "Area of $cell" "drawn cell, from signoff/[dict get $run name].toml" "" [number $value] "" um^2 extracted]
    }
    return $rows
}

# A cell of punctuation alone, such as a bare %, reads as a section
# underline in reStructuredText, so it is escaped
proc tables::rst_cell {text} {
    if {[regexp {^[[:punct:]]+$} $text]} {
        return "\\$text"
    }
    return $text
}

proc tables::electrical_block {root} {
    set runs [list [run $root fantail_bias] [run $root fb_trim]]
    set lines [list "" "This table was generated by scripts/tables.tcl [cite_all $runs]." ""]
    lappend lines ".. list-table:: Electrical characteristics" \
        "   :header-rows: 1" \
        "   :widths: 22 40 8 8 8 7 12" ""
    foreach row [concat [list {Parameter Conditions Min Typ Max Unit Source}] [electrical_rows $root]] {
        set first 1
        foreach cell $row {
            set bullet [expr {$first ? "   * -" : "     -"}]
            lappend lines [string trimright "$bullet [rst_cell $cell]"]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

# Markdown tables of a run's own rows
proc tables::md_escape {text} {
    string map {| \\|} $text
}

proc tables::typical_text {summary} {
    if {![dict get $summary measured]} {
        return "not measured"
    }
    set unit [dict get $summary unit]
    if {[dict get $summary kind] eq "samples"} {
        return "[with_unit [number [dict get $summary typ]] $unit] (mean of [dict get $summary count] samples)"
    }
    if {[dict exists $summary typ]} {
        return [with_unit [number [dict get $summary typ]] $unit]
    }
    return ""
}

# The worst value is the run's figure spec.ROW, placed at the first line of
# values.csv that holds it
proc tables::worst_text {run summary} {
    if {![dict get $summary measured]} {
        return "not measured"
    }
    if {[dict get $summary kind] eq "single" && [dict exists $summary typ]} {
        return "typical only"
    }
    set name [dict get $summary name]
    set worst [figure $run spec.$name]
    foreach line [dict get $summary lines] {
        lassign $line where value
        if {$value == $worst} {
            return "[with_unit [number $value] [dict get $summary unit]] at $where"
        }
    }
    error "figure spec.$name of run [dict get $run name] is in no line of values.csv"
}

proc tables::md_rows {run {label ""}} {
    set lines {}
    dict for {name row} [dict get $run rows] {
        set summary [summary $run $name]
        set tag $name
        if {$label ne ""} {
            set tag "$name, $label"
        }
        set status "not measured"
        if {[dict get $summary measured]} {
            set status [status $run $name]
        }
        set cells [list "[dict get $row about] ($tag)" [limit_text $row] \
            [typical_text $summary] [worst_text $run $summary] $status]
        lappend lines "| [join [lmap cell $cells {md_escape $cell}] { | }] |"
    }
    return $lines
}

proc tables::md_header {} {
    return [list "| Row | Limit | Typical | Worst over the three corners | Status |" "|---|---|---|---|---|"]
}

proc tables::results_block {root} {
    set top [run $root fantail_bias]
    set lines [list "" "This table was generated by scripts/tables.tcl [cite_all [list $top]]." ""]
    lappend lines {*}[md_header] {*}[md_rows $top] ""
    return $lines
}

proc tables::cells_block {root} {
    variable cell_runs
    variable cells
    set runs [lmap name $cell_runs {run $root $name}]
    set lines [list "" "This table was generated by scripts/tables.tcl [cite_all $runs]." ""]
    lappend lines {*}[md_header]
    foreach run $runs {
        lappend lines {*}[md_rows $run "signoff/[dict get $run name].toml"]
    }
    set areas {}
    set sources {}
    foreach cell $cells {
        lassign [area $root $cell] value run
        lappend areas "[number $value] um^2 ($cell)"
        if {[dict get $run name] ni [lmap source $sources {dict get $source name}]} {
            lappend sources $run
        }
    }
    set measured [join [lmap run $sources {cite $run}] { and }]
    lappend lines "" "The drawn cells take [join [lrange $areas 0 end-1] {, }] and [lindex $areas end], as measured by $measured." ""
    return $lines
}

# Markers and the blocks between them
proc tables::block_format {name} {
    switch -- $name {
        electrical {return rst}
        results - cells {return md}
    }
    error "unknown marker name '$name'"
}

proc tables::parse_marker {line} {
    if {[regexp {^\.\. (end )?generated: (\S+)$} $line -> end name]} {
        return [list [expr {$end ne ""}] $name rst]
    }
    if {[regexp {^<!-- (end )?generated: (\S+) -->$} $line -> end name]} {
        return [list [expr {$end ne ""}] $name md]
    }
    if {[regexp {^(\.\.|<!--).*generated:} $line]} {
        error "malformed marker '$line'"
    }
    return {}
}

proc tables::update_text {text root path} {
    set lines [split $text \n]
    set output {}
    set open ""
    set seen {}
    set number 0
    foreach line $lines {
        incr number
        if {[catch {parse_marker [string trimright $line]} marker]} {
            error "$path line $number: $marker"
        }
        if {$marker eq ""} {
            if {$open eq ""} {
                lappend output $line
            }
            continue
        }
        lassign $marker end name format
        if {[catch {block_format $name} wanted]} {
            error "$path line $number: $wanted"
        }
        if {$format ne $wanted} {
            error "$path line $number: the $name block is $wanted, not $format"
        }
        if {!$end} {
            if {$open ne ""} {
                error "$path line $number: begin marker '$name' inside the open block '$open'"
            }
            if {$name in $seen} {
                error "$path line $number: a second block '$name'"
            }
            lappend output $line
            set open $name
            lappend seen $name
            continue
        }
        if {$open eq ""} {
            error "$path line $number: end marker '$name' with no begin marker"
        }
        if {$open ne $name} {
            error "$path line $number: end marker '$name' inside the open block '$open'"
        }
        lappend output {*}[${name}_block $root] $line
        set open ""
    }
    if {$open ne ""} {
        error "$path: begin marker '$open' has no end marker"
    }
    if {[llength $seen] == 0} {
        error "$path has no generated: markers"
    }
    return [join $output \n]
}

# Every file is rebuilt before any is written, so a failure leaves all of them as they were
proc tables::main {arguments} {
    variable project
    if {[lindex $arguments 0] eq "-project"} {
        set arguments [lassign $arguments -> project]
    }
    if {[llength $arguments] < 2} {
        error "usage: tables.tcl ?-project DIR? RUN_ROOT FILE..."
    }
    set files [lassign $arguments root]
    set updated {}
    foreach path $files {
        dict set updated $path [update_text [read_text $path] $root $path]
    }
    dict for {path text} $updated {
        set channel [open $path.new w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.new $path
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tables::main $argv} message]} {
        puts stderr "tables: $message"
        exit 1
    }
}
