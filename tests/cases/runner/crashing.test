source [file join [file dirname [info script]] helpers.tcl]

# errors at the top level, before any test
package require nokit_package

test planted-never-run {never reached} -body { expr {1} } -result 1

cleanupTests
