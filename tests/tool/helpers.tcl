package require tcltest
package require gomatt
namespace import tcltest::*

set cases [file normalize [file dirname [info script]]/../cases]
set fixtures [file normalize [file dirname [info script]]/../fixtures]

# the error code of an input fault, or the message of anything else
proc input_fault {script} {
    if {![catch {uplevel 1 $script} message options]} { return "no error" }
    if {[dict get $options -errorcode] ne {GOMATT INPUT}} { return "crash: $message" }
    return $message
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
