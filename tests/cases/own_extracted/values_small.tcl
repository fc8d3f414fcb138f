# stand-in for gomatt inductor-values with oxide shunts far below the spiral's
# drawn capacitance
if {[llength $argv] != 5 || [lindex $argv 0] ne "inductor-values"} {
    puts stderr "usage: values_small.tcl inductor-values W S D NR_R"
    exit 2
}
puts "end_c_ox 1.0e-16"
puts "end_r_sub 900"
puts "end_c_sub 1.0e-17"
