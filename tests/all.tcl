package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv
tcltest::runAllTests
