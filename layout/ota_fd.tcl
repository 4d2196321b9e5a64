# Preamp amplifier layout

# Sizes in um. They must equal those of xschem/ota_fd.sch.
set wp 10;   set lp 2;    set pair_nf 18   ;# every PMOS finger, input pair groups of 18
set fingers {M5 12 M8 18 M9 18 M10 2 M11 2 M12 1 M13 2 M14 2 M15 2 M16 4 MD1 1 MD2 1 MD3 1 MD4 1 MD5 1 MD6 2 MD7 1}
set wl 9;    set ll 24;   set load_nf 2    ;# M3, M4 and M17 fingers, in groups of two
set w2 10;   set l2 1;    set nf2 4        ;# M6, M7
set wc 2;    set lc 0.5                    ;# MNC1, MNC2
set r1_w 4;  set r1_l 30.5; set r5_l 1.5   ;# rppd R1, R2 and R5, R6
set rs_w 0.5; set rs_l 55                  ;# rhigh R3, R4, two segments each
set c1_w 22; set c3_w 14

source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) ota_fd
units microns
snap internal

# Find the width of a generator transistor along its row
# The PMOS cell carries its own n-well, 0.62 um beyond the diffusion.
proc body {device l nf} {
    set margin [expr {$device eq "sg13_hv_pmos" ? 1.54 : 0.30}]
    return [expr {$nf * ($l + 0.38) + $margin}]
}

# Place a row of transistors centred on x
# Each item is {name device w l nf drain gate source drain_side gate_side source_side},
# or {space WIDTH}. An nf of - takes the finger count of the sizes above. Returns
# the left and right edge of every placed device.
proc place_row {row y spacing items {centre 0}} {
    global fingers
    set total 0
    set count 0
    foreach item $items {
        if {[lindex $item 0] eq "space"} { set total [expr {$total + [lindex $item 1]}]; continue }
        lassign $item name device w l nf
        if {$nf eq "-"} { set nf [dict get $fingers $name] }
        set total [expr {$total + [body $device $l $nf]}]
        incr count
    }
    set total [expr {$total + ($count - 1) * $spacing}]
    set cursor [expr {$centre - $total / 2.0}]
    set edges [dict create]
    foreach item $items {
        if {[lindex $item 0] eq "space"} { set cursor [expr {$cursor + [lindex $item 1]}]; continue }
        lassign $item name device w l nf drain gate source drain_side gate_side source_side
        if {$nf eq "-"} { set nf [dict get $fingers $name] }
        set width [body $device $l $nf]
        place $name $device [expr {$cursor + $width / 2.0}] $y w $w l $l nf $nf m 1
        widen_gates $name $nf $l
        fet $row $name $nf $drain $gate $source $drain_side $gate_side $source_side
        dict set edges $name [list $cursor [expr {$cursor + $width}]]
        set cursor [expr {$cursor + $width + $spacing}]
    }
    return $edges
}

# Find the span of a group of devices in a row
proc group_span {edges first last} {
    return [list [lindex [dict get $edges $first] 0] [lindex [dict get $edges $last] 1]]
}

# Draw a tie strip under or over a group, and the n-well of a PMOS group
proc tie_group {row net side kind span y_tie y_body half} {
    global well_margin
    lassign $span x1 x2
    tie $row $net $side $kind [expr {$x1 - 1.0}] [expr {$x2 + 1.0}] $y_tie
    if {$kind ne "n"} { return }
    if {$y_tie > $y_body} {
        set low [expr {$y_body - $half - 0.62 - $well_margin}]
        set high [expr {$y_tie + 0.22 + $well_margin}]
    } else {
        set low [expr {$y_tie - 0.22 - $well_margin}]
        set high [expr {$y_body + $half + 0.62 + $well_margin}]
    }
    rect nwell [expr {$x1 - 1.0 - $well_margin}] $low [expr {$x2 + 1.0 + $well_margin}] $high
}

# Take both plates of a MIM capacitor out to metal2 pads above or below it
# The top plate leaves on TopMetal1 from the centre, the bottom plate on metal5
# from the edge nearer the cell's outside, so a mirrored pair stays mirrored.
proc cap_plates {row name x y w top bottom side outward} {
    set sign [expr {$side eq "up" ? 1 : -1}]
    set edge [expr {$y + $sign * $w / 2.0}]
    set pad_y [expr {$edge + $sign * 3}]
    rect metal6 [expr {$x - 1.5}] $y [expr {$x + 1.5}] [expr {$pad_y + $sign * 1.5}]
    rect via5 [expr {$x - 1}] [expr {$pad_y - 0.5}] [expr {$x + 1}] [expr {$pad_y + 0.5}]
    rect metal5 [expr {$x - 1.5}] [expr {$pad_y - 1}] [expr {$x + 1.5}] [expr {$pad_y + 1}]
    via {via4 via3 via2} $x $pad_y
    pad {metal4 metal3 metal2} $x $pad_y
    term $row $top $side $x $pad_y
    set plate_x [expr {$x + $outward * ($w / 2.0 - 3)}]
    rect metal5 [expr {$plate_x - 1}] $edge [expr {$plate_x + 1}] [expr {$pad_y + $sign}]
    via {via4 via3 via2} $plate_x $pad_y
    pad {metal4 metal3 metal2} $plate_x $pad_y
    term $row $bottom $side $plate_x $pad_y
}

# Place a vertical resistor and record its two heads
# The metal2 of a 0.5 um rhigh head is under the metal2 minimum area, so each
# head gets a pad.
proc resistor {row name device x y w l top bottom} {
    place $name $device $x $y w $w l $l bar 0 m 1
    foreach {label net side} [list R1 $top up R2 $bottom down] {
        set point [label_at $name $label]
        if {$w < 1} { pad metal2 {*}$point 0.42 }
        term $row $net $side {*}$point
    }
}

# Find the bus band of a row, bottom and top
proc band {row} {
    global rows track bus_w
    lassign [dict get $rows $row] y up down up_tracks down_tracks
    set top [expr {$y + $up + ([llength $up_tracks] - 1) * $track + $bus_w / 2.0}]
    set bottom [expr {$y + $down - ([llength $down_tracks] - 1) * $track - $bus_w / 2.0}]
    return [list $bottom $top]
}

# Set the bus tracks of every row, nearest the devices first
# Each input row takes INP or INN nearest in turn, and X1 or X2, so the two
# sides see the same wiring. X1 and X2 never run on neighbouring tracks, since
# their coupling loads the first stage twice in the differential mode: VSS
# runs between them in the load rows and an empty track in the input rows.
# OP and ON, X1 and X2 share tracks where each runs out to its own side.
set tie_space 1.6
set near 1.4
set far [expr {$tie_space + 1.1}]
set half_p [expr {$wp / 2.0}]
set half_l [expr {$wl / 2.0}]
set half_m [expr {max($wp, $w2) / 2.0}]
set row_gap 2
set track_plan {
    supply {up {IB VDD} down {{OP ON} {} IB NBP TAIL CT}}
    pair_a {up {INP INN TAIL VDD} down {X1 {} X2}}
    pair_b {up {INN INP TAIL VDD} down {X2 {} X1}}
    mid {up {{X1 X2} OFF VCM CMS NB} down {{OP ON} {X1 X2} VSS CT NBP}}
    load_even {up {NB} down {X1 VSS X2}}
    load_odd {up {NB} down {X2 VSS X1}}
    passive {up {{Z1 Z2} {OP ON} {R3M R4M}} down {{X1 X2} {OUTP OUTN} CMS}}
}
proc tracks {kind side} {
    global track_plan
    return [dict get $track_plan $kind $side]
}

# Stack the rows bottom to top, each band a row gap above the one below
# The passive row's half height is set by the 55 um rhigh segments.
set passive_half [expr {$rs_l / 2.0 + 1.72}]
set rows [dict create]
set load_count 6
set order {passive}
for {set index 0} {$index < $load_count} {incr index} { lappend order load$index }
lappend order mid pair_b pair_a supply
set offsets [dict create \
    passive [list [expr {$passive_half + $near}] [expr {$passive_half + $near}] passive] \
    mid [list [expr {$half_m + $near}] [expr {$half_m + $far}] mid] \
    pair_b [list [expr {$half_p + $far}] [expr {$half_p + $near}] pair_b] \
    pair_a [list [expr {$half_p + $far}] [expr {$half_p + $near}] pair_a] \
    supply [list [expr {$half_p + $far}] [expr {$half_p + $near}] supply]]
for {set index 0} {$index < $load_count} {incr index} {
    set kind [expr {$index % 2 ? "load_odd" : "load_even"}]
    dict set offsets load$index [list [expr {$half_l + $near}] [expr {$half_l + $far}] $kind]
}
set level 0
foreach row $order {
    lassign [dict get $offsets $row] up down kind
    set up_tracks [tracks $kind up]
    set down_tracks [tracks $kind down]
    set y [expr {$level + $down + ([llength $down_tracks] - 1) * $track + $bus_w / 2.0}]
    dict set rows $row [list [grid $y] $up -$down $up_tracks $down_tracks]
    set level [expr {[lindex [band $row] 1] + $row_gap}]
}
proc row_y {row} { global rows; return [lindex [dict get $rows $row] 0] }

# Place the supply row in one VDD well
# M8 and M9 sit at the row ends for the mirror, M5 on the axis, and a two-finger
# dummy balances the three bias devices around it.
puts "placing the supply row"
set y [row_y supply]
set edges [place_row supply $y 1.0 [list \
    [list MD5 sg13_hv_pmos $wp $lp - VDD VDD VDD up up up] \
    [list M8 sg13_hv_pmos $wp $lp - OP IB VDD down up up] \
    [list M10 sg13_hv_pmos $wp $lp - IB IB VDD down up up] \
    [list M11 sg13_hv_pmos $wp $lp - NBP IB VDD down up up] \
    [list M5 sg13_hv_pmos $wp $lp - TAIL IB VDD down up up] \
    [list M13 sg13_hv_pmos $wp $lp - CT IB VDD down up up] \
    [list MD6 sg13_hv_pmos $wp $lp - VDD VDD VDD up up up] \
    [list M9 sg13_hv_pmos $wp $lp - ON IB VDD down up up] \
    [list MD7 sg13_hv_pmos $wp $lp - VDD VDD VDD up up up]]]
set supply_span [group_span $edges MD5 MD7]
tie_group supply VDD up n $supply_span [expr {$y + $half_p + $tie_space}] $y $half_p

# Place the input pair as a cross-coupled common centroid in one TAIL well
# A B B A over B A A B, groups of 18 fingers, one dummy at each row end.
# The dummies sit on VDD in wells of their own, 2 um from the TAIL well. Magic
# gives a dummy whose terminals share one node that node's whole metal1 area as
# its source junction, and on TAIL that junction stopped the channel's operating
# point at tt. On VDD it does no harm.
puts "placing the input pair"
set pair_groups {A {M1 X1 INP} B {M2 X2 INN}}
set well_gap 2.0
set dummy_index 1
set y_low [expr {[row_y pair_b] - $half_p - 0.62 - $well_margin}]
set y_high [expr {[row_y pair_a] + $half_p + $tie_space + 0.22 + $well_margin}]
foreach {row pattern} {pair_a {A B B A} pair_b {B A A B}} {
    set y [row_y $row]
    set y_tie [expr {$y + $half_p + $tie_space}]
    set left MD$dummy_index
    set right MD[expr {$dummy_index + 1}]
    set items [list [list $left sg13_hv_pmos $wp $lp - VDD VDD VDD up up up] [list space [expr {$well_gap - 1.0}]]]
    set index 0
    foreach letter $pattern {
        lassign [dict get $pair_groups $letter] device drain gate
        lappend items [list $device$row$index sg13_hv_pmos $wp $lp $pair_nf $drain $gate TAIL down up up]
        incr index
    }
    lappend items [list space [expr {$well_gap - 1.0}]] [list $right sg13_hv_pmos $wp $lp - VDD VDD VDD up up up]
    set edges [place_row $row $y 1.0 $items]
    set names [dict keys $edges]
    lassign [group_span $edges [lindex $names 1] [lindex $names end-1]] x1 x2
    tie $row TAIL up n [expr {$x1 + 1.0}] [expr {$x2 - 1.0}] $y_tie

    # Tie each dummy well on its outer side, clear of the dummy's own terminals
    foreach name [list $left $right] sign {-1 1} {
        lassign [dict get $edges $name] d1 d2
        set outer [expr {$sign < 0 ? $d1 : $d2}]
        set inner [expr {$sign < 0 ? $d2 : $d1}]
        set near_end [expr {$outer + $sign * 0.6}]
        set far_end [expr {$outer + $sign * 2.6}]
        tie $row VDD up n [expr {min($near_end, $far_end)}] [expr {max($near_end, $far_end)}] $y_tie
        rect nwell [expr {$far_end + $sign * (0.07 + $well_margin)}] $y_low $inner $y_high
    }
    incr dummy_index 2
}

# Draw the TAIL well over both rows of groups
rect nwell $x1 $y_low $x2 $y_high

# Place the second stage, clamps and CMFB pair in one row
# M6 and M7 mirror each other beside their clamps, the CMFB well sits on the
# axis, and M12 takes the free end in its own NBP well.
puts "placing the second stage and CMFB"
set y [row_y mid]
set edges [place_row mid $y 1.0 [list \
    [list M6 sg13_hv_nmos $w2 $l2 $nf2 OP X1 VSS down up down] \
    [list MNC1 sg13_hv_nmos $wc $lc 1 X1 OFF VSS down up down] \
    {space 4} \
    [list M14 sg13_hv_pmos $wp $lp - X1 VCM CT down up down] \
    [list M16 sg13_hv_pmos $wp $lp - VSS CMS CT down up down] \
    [list M15 sg13_hv_pmos $wp $lp - X2 VCM CT down up down] \
    {space 4} \
    [list MNC2 sg13_hv_nmos $wc $lc 1 X2 OFF VSS down up down] \
    [list M7 sg13_hv_nmos $w2 $l2 $nf2 ON X2 VSS down up down]]]
set m12_x [expr {[lindex [dict get $edges M6] 0] - 6 - [body sg13_hv_pmos $lp [dict get $fingers M12]] / 2.0}]
dict set edges M12 [dict get [place_row mid $y 1.0 [list [list M12 sg13_hv_pmos $wp $lp - NB NB NBP up up down]] $m12_x] M12]
set y_tie [expr {$y - $half_m - $tie_space}]
tie_group mid NBP down n [group_span $edges M12 M12] $y_tie $y $half_p
tie_group mid VSS down p [group_span $edges M6 MNC1] $y_tie $y $half_m
tie_group mid CT down n [group_span $edges M14 M15] $y_tie $y $half_p
tie_group mid VSS down p [group_span $edges MNC2 M7] $y_tie $y $half_m

# Place the loads interdigitated, two-finger groups, five to a row
# A is M3, B is M4 and N the NB diode M17. The rows keep the A and B centroids
# together in x and within one row in y, and put M17 at the row ends.
puts "placing the loads"
set load_groups {A {M3 X1 down} B {M4 X2 down} N {M17 NB up}}
set load_patterns {{A B A B A} {B A B A B} {N B A B A} {A B A B N} {N A B A B} {B A B A N}}
for {set index 0} {$index < $load_count} {incr index} {
    set row load$index
    set y [row_y $row]
    set items {}
    set slot 0
    foreach letter [lindex $load_patterns $index] {
        lassign [dict get $load_groups $letter] device drain drain_side
        lappend items [list $device$row$slot sg13_hv_nmos $wl $ll $load_nf $drain NB VSS $drain_side up down]
        incr slot
    }
    set edges [place_row $row $y 1.0 $items]
    set names [dict keys $edges]
    tie_group $row VSS down p [group_span $edges [lindex $names 0] [lindex $names end]] \
        [expr {$y - $half_l - $tie_space}] $y $half_l
}

# Place the passives mirrored about the axis
# From the axis out: the sense segments, their capacitor, R5, R1 and the Miller
# capacitor, so the CMS node stays on the axis and X1, X2 reach out to R1, R2.
puts "placing the passives"
set y [row_y passive]
set rs_pitch 4.6
set c3_x [expr {$rs_pitch * 1.5 + 3 + $c3_w / 2.0 + 1}]
set r5_x [expr {$c3_x + $c3_w / 2.0 + 7}]
set r1_x [expr {$r5_x + 8}]
set c1_x [expr {$r1_x + 7 + $c1_w / 2.0}]
foreach {sign mid top_r5 bottom_r5 x_net z_net r3 ra rb c3 r5 r1 c1} {
    -1 R3M OP OUTP X1 Z1 OUTP R3A R3B C3 R5 R1 C1
    1 R4M ON OUTN X2 Z2 OUTN R4A R4B C4 R6 R2 C2
} {
    # Segment B ends on CMS beside the axis, segment A on the output
    resistor passive $rb rhigh [expr {$sign * $rs_pitch / 2.0}] $y $rs_w $rs_l $mid CMS
    resistor passive $ra rhigh [expr {$sign * $rs_pitch * 1.5}] $y $rs_w $rs_l $mid $r3
    place $c3 cap_cmim [expr {$sign * $c3_x}] $y w $c3_w l $c3_w lmax $c3_w wmax $c3_w m 1
    cap_plates passive $c3 [expr {$sign * $c3_x}] $y $c3_w $r3 CMS down $sign
    resistor passive $r5 rppd [expr {$sign * $r5_x}] $y $r1_w $r5_l $top_r5 $bottom_r5
    resistor passive $r1 rppd [expr {$sign * $r1_x}] $y $r1_w $r1_l $z_net $x_net
    place $c1 cap_cmim [expr {$sign * $c1_x}] $y w $c1_w l $c1_w lmax $c1_w wmax $c1_w m 1
    cap_plates passive $c1 [expr {$sign * $c1_x}] $y $c1_w $z_net $top_r5 up $sign
}

join_terminals

# Run the metal4 channels outside every row
# All terminals lie between the outermost tie ends, so a channel beyond them
# crosses no metal3. Nets split left and right so the two sides match, and the
# signal nets take the channels nearest the rows for the shortest buses.
set left_nets {X1 OP INP TAIL NB VSS VDD}
set right_nets {X2 ON INN IB CT NBP CMS}
set reach 0
foreach entry $terminals { set reach [expr {max($reach, abs([lindex $entry 3]))}] }
set channel [dict create]
foreach {nets sign} [list $left_nets -1 $right_nets 1] {
    set x [grid [expr {$sign * ($reach + 3)}]]
    foreach net $nets {
        set points [stack_points $net]
        if {[llength $points] < 2} { error "$net needs no channel" }
        dict set channel $net $x
        vline metal4 $x [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points] $bus_w
        foreach y $points {
            via {via2 via3} $x $y
            rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
        }
        set x [grid [expr {$x + $sign * $track}]]
    }
}

# Stop on a net whose buses no channel joins
dict for {key xs} $buses {
    set net [lindex $key 2]
    if {![dict exists $channel $net] && [llength [stack_points $net]] > 1} { error "no channel joins the buses of $net" }
}

# Draw the buses out to their channels
draw_buses $channel

# Label the ports and write the cell
finish ota_fd {VDD VSS INP INN OUTP OUTN VCM IB OFF}
quit -noprompt
