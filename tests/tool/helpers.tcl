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

# A fit of near-ideal switches, 1 to 64 fingers: 1 uohm on, no capacitance or conductance,
# and a 1 mohm rppd unit so that resistors are exact to 0.5 mohm. Pairs of
# name and value in args set one figure at every count and frequency.
proc ideal_fit {args} {
    set figures [dict merge {ron 1e-6 c_on 0 c_off_dg 0 c_off_ds 0 c_off_sg 0 g_on 0 g_off_dg 0 g_off_ds 0 g_off_sg 0} $args]
    set table {}
    for {set count 1} {$count <= 64} {incr count} {
        dict set table $count ron [dict get $figures ron]
        dict set table $count c_gate 0.0
        dict set table $count gate_units 1
        foreach name {c_on c_off_dg c_off_ds c_off_sg g_on g_off_dg g_off_ds g_off_sg} {
            dict set table $count $name [dict create 0g5 [dict get $figures $name] 1g5 [dict get $figures $name] 2g5 [dict get $figures $name]]
        }
    }
    dict create switch $table rppd_unit_ohm 0.001 rppd_unit_c_sub_ff {0g5 0 1g5 0 2g5 0} \
        rppd_bias_unit_ohm 1000.0 rppd_bias_unit_c_sub_ff {0g5 0 1g5 0 2g5 0}
}

# Fits of typical and slow_hot alike for tests/cases/two_bit_search.tcl:
# Ron of 80 ohm over the finger count, c_on fF on each finger and 20 ohm
# rppd units. Pairs in args set further keys of the fit.
proc search_fits {c_on args} {
    set fit [dict merge [ideal_fit] [dict create rppd_unit_ohm 20.0] $args]
    for {set count 1} {$count <= 64} {incr count} {
        dict set fit switch $count ron [expr {80.0 / $count}]
        foreach tag {0g5 1g5 2g5} { dict set fit switch $count c_on $tag [expr {$c_on * $count}] }
    }
    dict create typical $fit slow_hot $fit
}

# A stage of exact ideal pad values, with one-finger switches
proc ideal_stage {type loss} {
    set resistors {}
    dict for {name value} [gomatt::pad::values $type $loss 50] {
        dict set resistors $name [list [list [expr {round($value * 1000)}] 1]]
    }
    dict create type $type bit $loss pad_loss $loss ksw 0.25 series_fingers 1 shunt_fingers 1 resistors $resistors offset 0.0 \
        series_gate_units 1 shunt_gate_units 1
}

# The design with every layout factor at 1, no extraction allowance and no vss return
proc unit_design {design} {
    dict set design layout_factor {ron 1.0 c_on 1.0 c_off_dg 1.0 c_off_ds 1.0}
    dict set design extraction_pf 0.0
    dict set design vss_return_ohm 0.0
    dict set design stage_wiring {port_ohm 0.0 port_ff 0.0}
    dict set design pad_wiring {series_chain_ohm 0.0 shunt_arm_ohm 0.0}
    return $design
}
