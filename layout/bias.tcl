# Bias layout

# Sizes in um. They must equal those of xschem/bias.sch.
set wu 10;     set lu 2;      set nrep 10       ;# mirror unit finger, replicas MN12 and MP9
set wr 0.5;    set ldummy 40                    ;# rppd width, dummy segment length
set level_l {R1 38.64 R2 38.64 R3 37.34 R4 41.10 R5 41.87}
set level_ends {R1 {IBIAS NX} R2 {PY PB} R3 {VCMI NT} R4 {VDA VSS} R5 {NREF VSS}}
set divider_l 48.37                             ;# R6 and R7, four segments each
set cap_w 51.6                                  ;# XC3 and XC4
set wlong_n 0.3; set wlong_p 0.5; set llong 150 ;# EN and ENQ pulls
set lgate 0.5;   set wgp 2;   set wgn 1; set wnand 2; set wpull 1
set wsw 4                                       ;# MP25, MP26
set wdp 10;    set ldp 0.4;   set ndp 4         ;# MP24, per finger
set wdn 10;    set ldn 0.45                     ;# MN31

source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) bias
units microns
snap internal

set unit_pitch [expr {$lu + 1.6}]
set res_pitch 3.5
set row_gap 2
set half_u [expr {$wu / 2.0}]

# Span the extent of a bus band beyond its first track
proc band {tracks} { return [expr {([llength $tracks] - 1) * $::track}] }

# Assign bus tracks, nearest the devices first
# Nets that share a track must not overlap along it, counting the run out to
# their channel, so only local joints or nets of opposite channels share one.
set tracks [dict create]

# Inner joints nearest, each paired with a divider joint, then the level ends
# VDA keeps five tracks and a VSS bus from NREF and the R5 joints, because a
# few femtofarads between them close a loop through the multiplier's
# regulators and its reference inputs on REFCM, which then oscillates.
dict set tracks res {
    {{R3_2 R6_2} R5_2 R5_4 NREF {IBIAS VT} {NX VMID} {PY VB} PB VCMI VSS {R4_2 R7_2} VDA}
    {{R1_1 R6_1} {R2_1 R6_3} {R3_1 R7_1} R5_1 R5_3 R5_5 NT VSS {R4_1 R7_3} R4_3}
}

# Gates and outputs above, VDA nearest and the VDD bus between it and NREF, the cascode joints below
dict set tracks pmos {{VDA PY PB VCMI VDD NREF REFCM} {PS1 PS2 PS3 PS4 VDD}}

# Gates and outputs above, joints below, NS4 and NS6 on one track as their fingers do not interleave
dict set tracks nmos {
    {NX IBIAS PB IB_PRE IB_MUL IB_LPF IB_REF QM QL NT VSS}
    {{NS4 NS6} NS1 NS2 NS3 NS5 NS7 NS8 REFCM VSS}
}

# Logic nets above, held lines below, IBIAS and VCMI paired with right-hand nets
dict set tracks mode_n {{EN OFF ON ENQ OFFQ ONQ} {QN {IBIAS VMID} {VCMI VB} VSS}}
dict set tracks mode_p {{EN OFF ON ENQ OFFQ ONQ} {VDD {PY VT} IB_PRE IB_MUL IB_LPF IB_REF QM QL {IB_MULQ IB_LPFQ}}}

# Gate above, the chain's joints and ends on one track below
dict set tracks long_p {OFF {{ENQ QS1} VDD}}
dict set tracks long_n1 {VDD {{EN ES1 ES2} VSS}}
dict set tracks long_n2 {VDD {{ES3 ES2} VSS}}

# Derive the distance from each row's centre to its first track
set res_half [expr {max([tcl::mathfunc::max {*}[dict values $level_l]], $ldummy, $divider_l) / 2.0 + 2.0}]
set tie_gap [expr {$half_u + $gap + 0.4}]
set bases [dict create \
    res [list $res_half $res_half] \
    pmos [list [expr {$half_u + 1.4}] [expr {$half_u + $gap + 1.5}]] \
    nmos [list [expr {$half_u + $gap + 1.5}] [expr {$half_u + $gap + 1.5}]] \
    mode_n [list [expr {$half_u + 1.4}] [expr {$half_u + $gap + 1.5}]] \
    mode_p [list [expr {$half_u + 1.4}] [expr {$half_u + $gap + 1.5}]] \
    long_p [list [expr {$wlong_p / 2.0 + 1.4}] [expr {$wlong_p / 2.0 + $gap + 1.5}]] \
    long_n1 [list [expr {$wlong_n / 2.0 + 1.4}] [expr {$wlong_n / 2.0 + $gap + 1.5}]] \
    long_n2 [list [expr {$wlong_n / 2.0 + 1.4}] [expr {$wlong_n / 2.0 + $gap + 1.5}]]]

# Stack the rows bottom to top, each clear of the bus band below it
# The resistors and capacitors lie at the bottom, the mirrors above them, and
# the mode group on top, so that the long pulls set the width of no analog row.
set rows [dict create]
set order {res pmos nmos mode_n mode_p long_p long_n1 long_n2}
set below ""
foreach name $order {
    lassign [dict get $tracks $name] up_tracks down_tracks
    lassign [dict get $bases $name] up down
    if {$below eq ""} {
        set y [expr {$down + [band $down_tracks] + 1}]
    } else {
        lassign [dict get $rows $below] y_below up_below - up_tracks_below
        set y [expr {$y_below + $up_below + [band $up_tracks_below] + $row_gap + $down + [band $down_tracks]}]
    }
    dict set rows $name [list [grid $y] $up -$down $up_tracks $down_tracks]
    set below $name
}
proc row_y {name} { return [lindex [dict get $::rows $name] 0] }

# Place one finger of a unit row and record its terminals
# Joints, rails and REFCM go down, cascode outputs and gates up.
set low_drains {NS1 NS2 NS3 NS4 NS5 NS6 NS7 NS8 PS1 PS2 PS3 PS4 REFCM VSS VDD}
proc unit {row name device x drain gate source} {
    global wu lu low_drains
    place $name $device $x [row_y $row] w $wu l $lu nf 1 m 1
    fet $row $name 1 $drain $gate $source [expr {$drain in $low_drains ? "down" : "up"}] up down
}

# Place the NMOS mirror row, cascodes outside, mirror fingers in the middle
# Each sink's fingers lie symmetric about the centre, with one dummy at each end.
set nmos_fingers {
    dummy {VSS VSS VSS}
    MN1 {NS1 NX VSS}  MN3 {NS2 NX VSS}  MN5 {NS3 NX VSS}  MN7 {NS4 NX VSS}
    MN13 {NS6 NX VSS} MN9 {NS5 NX VSS}  MN15 {NS7 NX VSS} MN17 {NS8 NX VSS} MN11 {REFCM NX VSS}
    MN2 {NX IBIAS NS1} MN4 {IB_PRE IBIAS NS2} MN6 {IB_MUL IBIAS NS3} MN8 {IB_LPF IBIAS NS4}
    MN14 {IB_REF IBIAS NS6} MN10 {PB IBIAS NS5} MN16 {QM IBIAS NS7} MN18 {QL IBIAS NS8}
}
set nmos_order {dummy MN2 MN4 MN6 MN10 MN16 MN8
    MN1 MN3 MN5 MN9 MN15 MN11 MN7 MN13 MN17 MN11 MN15 MN9 MN5 MN3 MN1
    MN14 MN18 MN16 MN10 MN6 MN4 MN2 dummy}
set nmos_x0 2
puts "placing the mirrors"
set index 0
foreach device $nmos_order {
    set x [expr {$nmos_x0 + $index * $unit_pitch + $unit_pitch / 2.0}]
    unit nmos N$index sg13_hv_nmos $x {*}[dict get $nmos_fingers $device]
    incr index
}

# Place the threshold replica MN12 past the mirror's dummy, since it matches no sink
set rep_half [half_span $lu $nrep]
set rep_x [expr {$nmos_x0 + $index * $unit_pitch + 4 + $rep_half}]
place MN12 sg13_hv_nmos $rep_x [row_y nmos] w $wu l $lu nf $nrep m 1
fet nmos MN12 $nrep NT NT VSS up up down
set nmos_x1 [expr {$rep_x + $rep_half}]
foreach side {up down} sign {1 -1} {
    tie nmos VSS $side p [expr {$nmos_x0 - 1}] [expr {$nmos_x1 + 1}] [expr {[row_y nmos] + $sign * $tie_gap}]
}

# Place the PMOS mirror row, each unit a mirror finger and its cascode
# The units of each branch lie symmetric about the centre, one dummy at each end.
set pmos_units {A {PS1 PY} B {PS2 VCMI} C {PS3 VDA} D {PS4 NREF}}
set pmos_order {D A B D C D A D B C D A B C D C B D A D C D B A D}
set pmos_x0 2
set x [expr {$pmos_x0 + $unit_pitch / 2.0}]
unit pmos P0 sg13_hv_pmos $x VDD VDD VDD
set index 1
foreach letter $pmos_order {
    lassign [dict get $pmos_units $letter] middle output
    unit pmos P$index sg13_hv_pmos [expr {$pmos_x0 + $index * $unit_pitch + $unit_pitch / 2.0}] $middle PY VDD
    incr index
    unit pmos P$index sg13_hv_pmos [expr {$pmos_x0 + $index * $unit_pitch + $unit_pitch / 2.0}] $output PB $middle
    incr index
}
unit pmos P$index sg13_hv_pmos [expr {$pmos_x0 + $index * $unit_pitch + $unit_pitch / 2.0}] VDD VDD VDD
incr index
set pmos_x1 [expr {$pmos_x0 + $index * $unit_pitch}]
set pmos_tie [expr {[row_y pmos] - $tie_gap}]
tie pmos VDD down n [expr {$pmos_x0 - 1.2}] [expr {$pmos_x1 + 1.2}] $pmos_tie
rect nwell [expr {$pmos_x0 - 1.2 - $well_margin}] [expr {$pmos_tie - $well_margin}] \
    [expr {$pmos_x1 + 1.2 + $well_margin}] [expr {[row_y pmos] + $half_u + $well_margin + 0.5}]

# Place the REFCM replica MP9 in its own well on NREF, past the VDD well
set mp9_x [expr {$pmos_x1 + 1.2 + 2 * $well_margin + 4 + 1.2 + $rep_half}]
place MP9 sg13_hv_pmos $mp9_x [row_y pmos] w $wu l $lu nf $nrep m 1
fet pmos MP9 $nrep REFCM REFCM NREF up up up
set mp9_x0 [expr {$mp9_x - $rep_half}]
set mp9_x1 [expr {$mp9_x + $rep_half}]
tie pmos NREF up n [expr {$mp9_x0 - 1.2}] [expr {$mp9_x1 + 1.2}] $pmos_tie
rect nwell [expr {$mp9_x0 - 1.2 - $well_margin}] [expr {$pmos_tie - $well_margin}] \
    [expr {$mp9_x1 + 1.2 + $well_margin}] [expr {[row_y pmos] + $half_u + $well_margin + 0.5}]

# Place a resistor segment, its first net on the top terminal
proc segment {name x l top bottom} {
    global wr
    place $name rppd $x [row_y res] w $wr l $l bar 0 m 1
    foreach label {R1 R2} net [list $top $bottom] side {up down} {
        set point [label_at $name $label]
        pad metal2 {*}$point
        term res $net $side {*}$point
    }
}

# Place the level resistors as segments in a common-centroid order
# Segments of about 20k alternate top and bottom joints, so that each inner
# joint of a resistor lies on one side of the row. Their lengths keep each
# resistor's total, heads included.
puts "placing the resistors"
set level_order {R5 R4 R1 R5 R3 R2 R4 R5 R3 R5 R4 R2 R3 R5 R1 R4 R5}
set res_x0 2
segment RD0 [expr {$res_x0 + $res_pitch / 2.0}] $ldummy VSS VSS
set count [dict create]
set index 1
foreach resistor $level_order {
    dict incr count $resistor
    set k [dict get $count $resistor]
    set segments [llength [lsearch -all $level_order $resistor]]
    lassign [dict get $level_ends $resistor] first last
    set previous [expr {$k == 1 ? $first : "${resistor}_[expr {$k - 1}]"}]
    set next [expr {$k == $segments ? $last : "${resistor}_$k"}]
    if {$k % 2} { set ends [list $previous $next] } else { set ends [list $next $previous] }
    segment ${resistor}S$k [expr {$res_x0 + $index * $res_pitch + $res_pitch / 2.0}] [dict get $level_l $resistor] {*}$ends
    incr index
}
segment RD1 [expr {$res_x0 + $index * $res_pitch + $res_pitch / 2.0}] $ldummy VSS VSS
incr index
set level_x1 [expr {$res_x0 + $index * $res_pitch}]

# Place a capacitor in the resistor row, its plates taken up to the row's buses
# The via stacks sit just under the first track and 3 um clear of the plate.
proc capacitor {name x net} {
    global cap_w res_half
    set tab_y [expr {[row_y res] + $res_half - 0.7}]
    set cap_y [expr {$tab_y - 3 - $cap_w / 2.0}]
    place $name cap_cmim $x $cap_y w $cap_w l $cap_w lmax $cap_w wmax $cap_w m 1
    rect metal6 [expr {$x - 1.5}] $cap_y [expr {$x + 1.5}] [expr {$tab_y + 1.5}]
    rect via5 [expr {$x - 1}] [expr {$tab_y - 0.5}] [expr {$x + 1}] [expr {$tab_y + 0.5}]
    rect metal5 [expr {$x - 1.5}] [expr {$tab_y - 1}] [expr {$x + 1.5}] [expr {$tab_y + 1}]
    via {via4 via3 via2} $x $tab_y
    pad {metal4 metal3 metal2} $x $tab_y
    term res $net up $x $tab_y
    set plate_x [expr {$x - $cap_w / 2.0 + 3}]
    rect metal5 [expr {$plate_x - 1}] [expr {$cap_y + $cap_w / 2.0}] [expr {$plate_x + 1}] [expr {$tab_y + 1}]
    via {via4 via3 via2} $plate_x $tab_y
    pad {metal4 metal3 metal2} $plate_x $tab_y
    term res VSS up $plate_x $tab_y
}

# Place the VCMI capacitor beside R3, the level resistor on its node
set c3_x [expr {$level_x1 + 4 + $cap_w / 2.0}]
capacitor XC3 $c3_x VCMI

# Place the divider past it, away from the mirrors, R6 and R7 in A B B A A B B A order
set divider_order {R6 R7 R7 R6 R6 R7 R7 R6}
set divider_ends {R6 {VT VMID} R7 {VMID VB}}
set divider_x0 [expr {$c3_x + $cap_w / 2.0 + 4}]
segment RD2 [expr {$divider_x0 + $res_pitch / 2.0}] $ldummy VSS VSS
set count [dict create]
set index 1
foreach resistor $divider_order {
    dict incr count $resistor
    set k [dict get $count $resistor]
    lassign [dict get $divider_ends $resistor] first last
    set previous [expr {$k == 1 ? $first : "${resistor}_[expr {$k - 1}]"}]
    set next [expr {$k == 4 ? $last : "${resistor}_$k"}]
    if {$k % 2} { set ends [list $previous $next] } else { set ends [list $next $previous] }
    segment ${resistor}S$k [expr {$divider_x0 + $index * $res_pitch + $res_pitch / 2.0}] $divider_l {*}$ends
    incr index
}
segment RD3 [expr {$divider_x0 + $index * $res_pitch + $res_pitch / 2.0}] $ldummy VSS VSS
incr index
set divider_x1 [expr {$divider_x0 + $index * $res_pitch}]

# Place the VMID capacitor at the far end, beside its divider
set c4_x [expr {$divider_x1 + 4 + $cap_w / 2.0}]
capacitor XC4 $c4_x VMID

# Widen the gate pads of a gate under 0.5 um to the metal2 width and area
# widen_gates of draw.tcl paints l - 0.22 um, under the 0.2 um minimum width
# for MP24 and under the 0.144 um2 minimum area for MN31.
proc widen_narrow_gates {name nf l} {
    set centre [lindex [lindex [columns $name $nf] 0] 1]
    set h [expr {max($l / 2.0 - 0.11, 0.1)}]
    set reach [expr {0.16 / (2 * $h) - 0.145}]
    foreach point [gates $name $nf] {
        lassign $point x y
        set below [expr {2 * $centre - $y}]
        rect metal2 [expr {$x - $h}] [expr {$y - 0.145}] [expr {$x + $h}] [expr {$y + $reach}]
        rect metal2 [expr {$x - $h}] [expr {$below - $reach}] [expr {$x + $h}] [expr {$below + 0.145}]
    }
}

# Place one device of a mode row at the cursor and record its terminals
# Gates and the logic nets go up, sources and the lines that the pulls hold go down.
proc mode_device {row name device w l nf drain gate source} {
    global cursor
    set half [half_span $l $nf]
    set x [expr {$cursor + $half}]
    place $name $device $x [row_y $row] w $w l $l nf $nf m 1
    if {$l < 0.5} { widen_narrow_gates $name $nf $l } else { widen_gates $name $nf $l }
    set logic {EN OFF ON ENQ OFFQ ONQ}
    set drain_side [expr {$drain in $logic ? "up" : "down"}]
    fet $row $name $nf $drain $gate $source $drain_side up down
    set cursor [expr {$x + $half + 2.0}]
}

# Place the mode NMOS: inverters and NAND first, then the pulls and the divider switch
puts "placing the mode group"
set mode_x0 2
set cursor $mode_x0
foreach {name w l nf drain gate source} [subst {
    MN23 $wgn $lgate 1 OFF EN VSS
    MN24 $wgn $lgate 1 ON OFF VSS
    MN25 $wnand $lgate 1 OFFQ ENQ QN
    MN26 $wnand $lgate 1 QN ON VSS
    MN27 $wgn $lgate 1 ONQ OFFQ VSS
    MN28 $wpull $lgate 1 IBIAS OFF VSS
    MN33 $wpull $lgate 1 VCMI OFF VSS
    MN32 $wpull $lgate 1 VMID OFF VSS
    MN31 $wdn $ldn 1 VB ON VSS
}] {
    mode_device mode_n $name sg13_hv_nmos $w $l $nf $drain $gate $source
}
set mode_n_x1 [expr {$cursor - 2.0}]
tie mode_n VSS down p [expr {$mode_x0 - 1}] [expr {$mode_n_x1 + 1}] [expr {[row_y mode_n] - $tie_gap}]

# Place the mode PMOS in one VDD well, in the same order above their NMOS
set cursor $mode_x0
foreach {name w l nf drain gate source} [subst {
    MP12 $wgp $lgate 1 OFF EN VDD
    MP13 $wgp $lgate 1 ON OFF VDD
    MP14 $wnand $lgate 1 OFFQ ENQ VDD
    MP15 $wnand $lgate 1 OFFQ ON VDD
    MP16 $wgp $lgate 1 ONQ OFFQ VDD
    MP17 $wpull $lgate 1 PY ON VDD
    MP18 $wpull $lgate 1 IB_PRE ON VDD
    MP19 $wpull $lgate 1 IB_MUL ON VDD
    MP20 $wpull $lgate 1 IB_LPF ON VDD
    MP21 $wpull $lgate 1 IB_REF ON VDD
    MP22 $wpull $lgate 1 IB_MULQ ONQ VDD
    MP25 $wsw $lgate 1 QM OFFQ IB_MULQ
    MP23 $wpull $lgate 1 IB_LPFQ ONQ VDD
    MP26 $wsw $lgate 1 QL OFFQ IB_LPFQ
    MP24 $wdp $ldp $ndp VT OFF VDD
}] {
    mode_device mode_p $name sg13_hv_pmos $w $l $nf $drain $gate $source
}
set mode_p_x1 [expr {$cursor - 2.0}]
set mode_p_tie [expr {[row_y mode_p] - $tie_gap}]
tie mode_p VDD down n [expr {$mode_x0 - 1.2}] [expr {$mode_p_x1 + 1.2}] $mode_p_tie
rect nwell [expr {$mode_x0 - 1.2 - $well_margin}] [expr {$mode_p_tie - $well_margin}] \
    [expr {$mode_p_x1 + 1.2 + $well_margin}] [expr {[row_y mode_p] + $half_u + $well_margin + 0.5}]

# Place a pair of long pulls end to end, the joint between them
# The contacts of a narrow device are under the metal1 and metal2 minimum
# area, so each gets a tab that points away from the gate.
proc long_pair {row device w names outer joint far gate} {
    global llong mode_x0
    set half [half_span $llong 1]
    set x [expr {$mode_x0 + $half}]
    foreach name $names from [list $outer $joint] to [list $joint $far] {
        place $name $device $x [row_y $row] w $w l $llong nf 1 m 1
        foreach label {D S} net [list $from $to] reach {-0.7 0.7} {
            lassign [label_at $name $label] tx ty
            foreach layer {metal1 metal2} { rect $layer [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + $reach}] [expr {$ty + 0.1}] }
            term $row $net down $tx $ty
        }
        term $row $gate up {*}[label_at $name G]
        set x [expr {$x + 2 * $half + 2.0}]
    }
    return [expr {$x - $half - 2.0}]
}

# Place the ENQ pull-up, MP11 then MP10, so that ENQ ends at the left
set long_x1 [long_pair long_p sg13_hv_pmos $wlong_p {MP11 MP10} ENQ QS1 VDD OFF]
set long_p_tie [expr {[row_y long_p] - $wlong_p / 2.0 - $gap - 0.4}]
tie long_p VDD down n [expr {$mode_x0 - 1.2}] [expr {$long_x1 + 1.2}] $long_p_tie
rect nwell [expr {$mode_x0 - 1.2 - $well_margin}] [expr {$long_p_tie - $well_margin}] \
    [expr {$long_x1 + 1.2 + $well_margin}] [expr {[row_y long_p] + $wlong_p / 2.0 + $well_margin + 0.5}]

# Place the EN pull-down chain, MN19 and MN20 then MN22 and MN21, ES2 at the right
long_pair long_n1 sg13_hv_nmos $wlong_n {MN19 MN20} EN ES1 ES2 VDD
long_pair long_n2 sg13_hv_nmos $wlong_n {MN22 MN21} VSS ES3 ES2 VDD
foreach row {long_n1 long_n2} {
    tie $row VSS down p [expr {$mode_x0 - 1}] [expr {$long_x1 + 1}] [expr {[row_y $row] - $wlong_n / 2.0 - $gap - 0.4}]
}

# Join each terminal to its bus
join_terminals

# Run metal4 channels outside the rows that each one passes
# VMID and the divider ends run right of the analog rows, and ES2 right of the
# long pulls, the only rows it joins. Every other net runs on the left, VDA
# innermost with the supplies between it and NREF.
set left_nets {VDA VSS VDD IBIAS NX PY PB VCMI NREF NT REFCM IB_PRE IB_MUL IB_LPF IB_REF QM QL
    EN ENQ OFF ON OFFQ ONQ}
set analog_edge [tcl::mathfunc::max $nmos_x1 [expr {$mp9_x1 + 2.2}] [expr {$c4_x + $cap_w / 2.0 + 1}] \
    $mode_n_x1 [expr {$mode_p_x1 + 2.2}]]
set channel [dict create]
foreach {nets x step} [list $left_nets -2 -$track {VMID VT VB} [expr {$analog_edge + 3}] $track \
        ES2 [expr {$long_x1 + 3}] $track] {
    foreach net $nets {
        set points [stack_points $net]
        if {[llength $points] < 2} { continue }
        set x [grid $x]
        dict set channel $net $x
        vline metal4 $x [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points] $bus_w
        foreach y $points {
            via {via2 via3} $x $y
            rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
        }
        set x [expr {$x + $step}]
    }
}

# Stop on a net whose buses no channel joins
dict for {key xs} $buses {
    set net [lindex $key 2]
    if {![dict exists $channel $net] && [llength [stack_points $net]] > 1} { error "no channel joins the buses of $net" }
}

# Draw the buses
draw_buses $channel

# Label the ports and write the cell
finish bias {VDD VSS IBIAS IB_PRE IB_MUL IB_LPF IB_REF IB_MULQ IB_LPFQ VCMI VDA REFCM VMID EN ENQ OFF OFFQ ONQ}
quit -noprompt
