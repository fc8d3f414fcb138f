package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file normalize $here/../../tool]

set scratch [file normalize $here/../../build/tests/tool]
file delete -force $scratch
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar 1 failed failed
    set ::failed [expr {$::failed + $numTests(Failed)}]
}
runAllTests
if {$failed > 0} { exit 1 }
