package require Tcl 8.6
package require math::complexnumbers

namespace eval gomatt {
    variable home [file dirname [file normalize [info script]]]
    variable kits {ihp-sg13g2}
}

# Every input fault is raised through here, so callers and tests can tell it from a crash
proc gomatt::fail {message} {
    return -code error -errorcode {GOMATT INPUT} $message
}

proc gomatt::check_kit {kit} {
    variable kits
    if {$kit ni $kits} {
        fail "kit '$kit' is not known (known: [join $kits {, }])"
    }
}

proc gomatt::is_finite {value} {
    expr {[string is double -strict $value] && $value == $value
          && abs($value) < 1e300}
}

# whole text of a file, or an input fault naming what it was
proc gomatt::read_text {path what} {
    if {![file readable $path]} { fail "$what $path cannot be read" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Writes a file whole or not at all
proc gomatt::write_file {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set out [open $partial w]
    puts -nonewline $out $text
    close $out
    file rename -force $partial $path
}

source [file join $gomatt::home pad.tcl]
source [file join $gomatt::home twoport.tcl]
source [file join $gomatt::home device.tcl]
source [file join $gomatt::home design.tcl]
source [file join $gomatt::home stage.tcl]
source [file join $gomatt::home choose.tcl]
source [file join $gomatt::home report.tcl]
source [file join $gomatt::home write.tcl]
source [file join $gomatt::home bench.tcl]
source [file join $gomatt::home liberty.tcl]
source [file join $gomatt::home block.tcl]
source [file join $gomatt::home inductor_model.tcl]
source [file join $gomatt::home inductor.tcl]

package provide gomatt 0.1
