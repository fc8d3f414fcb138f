source [file join [file dirname [info script]] helpers.tcl]

test planted-pass-before-exit {passes, then the file stops without cleanupTests} -body { expr {2} } -result 2
return
