source [file join [file dirname [info script]] helpers.tcl]

test planted-fail {a test whose result is wrong} -body { expr {1 + 1} } -result 3

cleanupTests
