# Lowpass gain and corner of both paths

source [file join [file dirname [info script]] measure.tcl]

foreach {path suffix} {lowpass_ac "" lowpass_q_ac _q} {
    set file [file join $env(SIGNOFF_DIR) $path.txt]
    puts "reading $file"
    lassign [measure::lowpass_response [measure::read_table $file 3]] gain corner
    puts [format "gain%s_vv = %.4f" $suffix $gain]
    puts [format "pole%s_hz = %.2f" $suffix $corner]
}
