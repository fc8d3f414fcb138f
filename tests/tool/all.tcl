package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file normalize $here/../../tool]

set scratch [file normalize $here/../../build/tests/[file tail $here]]
file delete -force $scratch
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

# totals per file
# tcltest resets its counts after the closing summary, and a file that errors
# at its top level never reaches cleanupTests, so both are caught in the hook.
set passed 0
set failed 0
set skipped 0
set finished {}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed [expr {max($::passed, $numTests(Passed))}]
    set ::failed [expr {max($::failed, $numTests(Failed))}]
    set ::skipped [expr {max($::skipped, $numTests(Skipped))}]
    set file [file tail [info script]]
    if {[string match *.test $file] && $file ni $::finished} { lappend ::finished $file }
}

set errors [runAllTests]

# every test file, or those that -file and -notfile leave
if {[llength $argv]} {
    set files [lmap path [tcltest::GetMatchingFiles] {file tail $path}]
} else {
    set files [lmap path [glob -nocomplain -directory $here *.test] {file tail $path}]
}
set unfinished [lmap file $files {expr {$file in $finished ? [continue] : $file}}]
puts "tool: $passed passed, $failed failed"
set faults {}
if {$errors} { lappend faults "tcltest reported failing or erroring files" }
if {[llength $unfinished]} { lappend faults "files that did not finish: [join $unfinished {, }]" }
if {$skipped > 0} { lappend faults "$skipped tests skipped" }
if {$passed == 0} { lappend faults "no test passed" }
if {$failed > 0} { lappend faults "$failed tests failed" }
if {[llength $faults]} {
    puts "tool: [join $faults {; }]"
    exit 1
}
