# stand-in for gomatt inductor-values: shunt values that follow the sizes given,
# so a test can tell which sizes were passed
if {[llength $argv] != 5 || [lindex $argv 0] ne "inductor-values"} {
    puts stderr "usage: values_typical.tcl inductor-values W S D NR_R"
    exit 2
}
lassign [lrange $argv 1 end] w s d turns
puts "series_l 7.0e-10"
puts "series_r_dc 1.2"
puts "coupling_c 5.0e-15"
puts [format "end_c_ox %.6e" [expr {$w * 3.0e-15}]]
puts [format "end_r_sub %.6e" [expr {$d * 10.0}]]
puts [format "end_c_sub %.6e" [expr {$s * 2.0e-15}]]
