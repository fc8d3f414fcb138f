source [file join [file dirname [info script]] helpers.tcl]

test planted-skip {a test under a constraint that never holds} -constraints nokitConstraint -body {
    expr {1}
} -result 1

cleanupTests
