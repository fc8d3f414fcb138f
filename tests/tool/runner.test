source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file dirname [info script]]/../..]

# the runner in a scratch tree with only the planted files beside it
proc run_planted {name files} {
    set tree [makeDirectory runner_$name]
    file mkdir $tree/tests/tool
    file link -symbolic $tree/tool $::root/tool
    foreach file {all.tcl helpers.tcl} { file copy $::root/tests/tool/$file $tree/tests/tool }
    foreach file $files { file copy $::cases/runner/$file $tree/tests/tool }
    set status [catch {exec tclsh $tree/tests/tool/all.tcl 2>@1} output]
    set lines [split [string trim [string map {"child process exited abnormally" ""} $output]] \n]
    list $status [lindex $lines end]
}

test runner-passing {the planted passing file alone passes} -body {
    run_planted pass {passing.test}
} -result {0 {tool: 1 passed, 0 failed}}

test runner-crashing {a file that errors at its top level fails the run} -body {
    run_planted crash {passing.test crashing.test}
} -match glob -result {1 {tool: tcltest reported failing or erroring files; files that did not finish: crashing.test}}

test runner-skipping {a skipped test fails the run} -body {
    run_planted skip {passing.test skipping.test}
} -result {1 {tool: 1 tests skipped}}

test runner-failing {a failed test fails the run} -body {
    run_planted fail {passing.test failing.test}
} -result {1 {tool: tcltest reported failing or erroring files; 1 tests failed}}

test runner-unfinished {a file that stops before cleanupTests fails the run} -body {
    run_planted unfinished {passing.test unfinished.test}
} -result {1 {tool: files that did not finish: unfinished.test}}

cleanupTests
