package require tcltest

# The summary line is read back from a log, because runAllTests returns no counts
set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fantail_tcltest_[pid]]
file mkdir $scratch
set log [file join $scratch summary.log]
tcltest::configure -testdir $here -tmpdir $scratch -outfile $log {*}$argv
tcltest::runAllTests
close [tcltest::outputChannel]

set channel [open $log r]
set text [read $channel]
close $channel
file delete -force $scratch
puts -nonewline $text
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "tcltest: no summary line"
    exit 1
}
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
