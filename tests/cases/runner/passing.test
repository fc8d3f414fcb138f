source [file join [file dirname [info script]] helpers.tcl]

test planted-pass {a test that passes} -body { expr {1 + 1} } -result 2

cleanupTests
