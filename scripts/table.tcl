#!/usr/bin/env tclsh
# The figures of a 'signoff sim' run as a table: table.tcl LOG

set channel [open [lindex $argv 0] r]
set text [read $channel]
close $channel
set rows 0
foreach line [split $text \n] {
    if {![regexp {^(\S+) (\S+): (.*)$} $line -> bench corner figures]} {
        continue
    }
    puts [format "%-14s %s" $bench $corner]
    foreach item [split $figures ,] {
        if {[regexp {^\s*(\S+)=(\S+)\s*$} $item -> name value]} {
            puts [format "  %-24s %s" $name $value]
            incr rows
        } else {
            puts "  [string trim $item]"
        }
    }
}
if {$rows == 0} {
    puts stderr "no figures in [lindex $argv 0]"
    exit 1
}
