package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file normalize $here/../../tool]

set scratch [file normalize $here/../../build/tests/tool]
file delete -force $scratch
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed [expr {max($::passed, $numTests(Passed))}]
    set ::failed [expr {max($::failed, $numTests(Failed))}]
}
runAllTests
puts "tool: $passed passed, $failed failed"
if {$failed > 0 || $passed == 0} { exit 1 }
