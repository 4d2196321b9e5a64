# Lowpass gain and corner

source [file join [file dirname [info script]] measure.tcl]

set path [file join $env(SIGNOFF_DIR) lowpass_ac.txt]
puts "reading $path"
lassign [measure::lowpass_response [measure::read_table $path 3]] gain corner
puts [format "gain_vv = %.4f" $gain]
puts [format "pole_hz = %.2f" $corner]
