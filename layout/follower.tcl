# VREFO follower layout

# Sizes in um. They must equal those of xschem/follower.sch, finger by finger.
set wb 5;    set lb 1;   set ngb 2; set ngt 4; set ngo 11
set wi 10;   set li 2;   set ngi 24; set unit 2
set wl 5;    set ll 4;   set ngl 6
set wo 10;   set lo 1;   set ngo6 6
set wc 2;    set lc 0.5
set rw 1;    set rs_l 77.6; set rz_l 40
set cc 60.5
set cell follower

source [file join [file dirname [info script]] miller.tcl]
