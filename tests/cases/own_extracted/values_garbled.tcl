# stand-in for gomatt inductor-values whose output cannot be read
puts "end_c_ox 3.0e-14"
puts "end_r_sub"
puts "end_c_sub 4.0e-15"
