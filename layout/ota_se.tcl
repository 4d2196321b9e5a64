# Lowpass amplifier layout

# Sizes in um. They must equal those of xschem/ota_se.sch, finger by finger.
set wb 5;    set lb 1;   set ngb 2; set ngt 12; set ngo 3
set wi 10;   set li 2;   set ngi 24; set unit 2
set wl 5;    set ll 4;   set ngl 6
set wo 6;    set lo 1;   set ngo6 1
set wc 2;    set lc 0.5
set rw 1;    set rs_l 77.6; set rz_l 80
set cc 72.6
set cell ota_se

source [file join [file dirname [info script]] miller.tcl]
