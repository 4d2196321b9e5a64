# Project tests

package require tcltest
::tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
::tcltest::configure {*}$argv
::tcltest::runAllTests
