# Multiplier layout

# Sizes in um. They must equal those of the sizes table in xschem/multiplier_sch.tcl.
set wn 5.25;  set ln 6;   set ngn 2
set wp 9.3;   set lp 5.4; set ngp 2
set wr 2;     set lr 52.5; set segments 2
set wt 5;     set lt 0.5; set ngt 20; set wd 5; set ngd 1
set wi 10;    set li 1;   set ngi 1; set skew 4
set wm 1;     set lm 1;   set mir 4
set wbias 2;  set lbias 2; set ngbias 4; set ngtp 1
set cc_w 70;  set cc_l 70; set rz_l 12
set tail_group 4; set tail_end 2  ;# tail fingers in a large and a small group

source [file join [file dirname [info script]] draw.tcl]

# Supply rails, wider than the signal buses, each the outermost track of its row
set rail_w 1.2
set rail_channel 2.0
foreach key {{tail up VDD} {input up VSS} {input down VSS} {load up VSS} {load down VSS}} {
    dict set rails $key $rail_w
}

cellname rename (UNNAMED) multiplier
units microns
snap internal

# Derive row heights and bus bases from the device sizes
set cap_pitch [expr {$cc_w + 6}]
set width [expr {4 * $cap_pitch}]
set half_load [expr {$lr / $segments / 2.0 + 1.5}]
set half_n [expr {$wn / $ngn / 2.0}]
set half_p [expr {$wp / $ngp / 2.0}]
set reg_half [tcl::mathfunc::max [expr {$wi / 2.0}] [expr {$wbias / 2.0}] [expr {$wd / 2.0}] \
    [expr {$wm / 2.0}] [expr {$rz_l / 2.0 + 0.5}]]
set input_up [expr {$half_n + $gap + 1.5}]
set quad_up [expr {$half_p + 1.4}]
set quad_down [expr {$half_p + $gap + 1.5}]
set tail_up [expr {$wt / 2.0 + $gap + 2.0}]
set tail_down [expr {$wt / 2.0 + 1.6}]
set reg_up [expr {$reg_half + 1.6}]
set reg_down [expr {$reg_half + 2.3}]
set row_gap 2

# Place the rows bottom to top
puts "placing the multiplier"
set cap_y [expr {$cc_l / 2.0 + 1}]
set top_y [expr {$cap_y + $cc_l / 2.0 + 3}]
set reg_y [expr {$top_y + 1 + 2 * $track + $reg_down + $row_gap}]
set below_input [tcl::mathfunc::max [expr {$input_up + 4 * $track}] [expr {$half_load + 2 * $track}]]
set above_input [tcl::mathfunc::max [expr {$input_up + 2 * $track}] [expr {$half_load + 2 * $track}]]
set input_y [expr {$reg_y + $reg_up + 8 * $track + $row_gap + $below_input}]
set quad_low_y [expr {$input_y + $above_input + $row_gap + $quad_down + 3 * $track}]
set quad_high_y [expr {$quad_low_y + $quad_up + $track + $row_gap + $quad_down + 3 * $track}]
set tail_y [expr {$quad_high_y + $quad_up + $track + $row_gap + $tail_down + 3 * $track}]

set p_pitch [expr {$lp + 1.6}]
set n_pitch [expr {$ln + 1.6}]
set cell_w [expr {($ngp * 3 + 2) * $p_pitch}]
set quad_gap 8
# Start the core just inside regulator D's slot, so that the channels on its
# left fall in the gap after regulator A and those on its right in the gap
# after regulator B
set core_x0 [expr {$cap_pitch + 2}]
set quad_x0 [expr {$core_x0 + 2}]
set core_x1 [expr {$quad_x0 + 2 * $cell_w + $quad_gap + 2}]
set core_centre [expr {($core_x0 + $core_x1) / 2.0}]

# Place the input row, one dummy at each end
set input_order {dummy M1 M2 M11 M12 M12 M11 M2 M1 dummy}
set input_nets {M1 {DA XP} M2 {DB XN} M11 {DC XN} M12 {DD XP} dummy {VSS VSS}}
set input_x0 [expr {$quad_x0 + 2}]
set index 0
foreach device $input_order {
    set name N$index
    set x [expr {$input_x0 + $index * $n_pitch + $n_pitch / 2.0}]
    place $name sg13_hv_nmos $x $input_y w [expr {$wn / $ngn}] l $ln nf 1 m 1
    lassign [dict get $input_nets $device] drain gate
    if {$device eq "dummy"} { set gate VSS }
    fet input $name 1 $drain $gate VSS down up down
    incr index
}
set input_x1 [expr {$input_x0 + $index * $n_pitch}]
set tie_offset [expr {$half_n + $gap + 0.4}]
tie input VSS down p [expr {$input_x0 - 1}] [expr {$input_x1 + 1}] [expr {$input_y - $tie_offset}]
tie input VSS up p [expr {$input_x0 - 1}] [expr {$input_x1 + 1}] [expr {$input_y + $tie_offset}]

# Place the loads, segments in A B B A order between dummies
set load_order {dummy R1A R2A R2B R1B dummy}
set load_nets {R1A {OP OP1} R1B {VSS OP1} R2A {ON ON1} R2B {VSS ON1} dummy {VSS VSS}}
set load_pitch [expr {$wr + 3}]
set load_x0 [expr {$input_x1 + 6}]
set index 0
foreach device $load_order {
    set name L$index
    set x [expr {$load_x0 + $index * $load_pitch}]
    place $name rppd $x $input_y w $wr l [expr {$lr / $segments}] bar 0 m 1
    lassign [dict get $load_nets $device] top bottom
    term load $top up {*}[label_at $name R1]
    term load $bottom down {*}[label_at $name R2]
    incr index
}

# Place the PMOS cells as a quad, A and C on one diagonal
# The output holds v^2 (bA + bC - bB - bD), so A and C go on a diagonal, where
# neither a row nor a column gradient reaches that sum. With a 1 % beta step
# at tt (make gradient), rows of A, C over B, D moved OP less ON by 0.98 mV at
# V12 = 0, and the rows or columns of this quad by under 1 nV. Each cell holds
# its three devices in A B C C B A order between two dummies.
set cells {
    A {SA {M3 DA YP} {M4 OP YN} {M5 ON YP}}
    B {SB {M6 DB YP} {M7 ON YN} {M8 OP YP}}
    C {SC {M13 DC YN} {M14 OP YP} {M15 ON YN}}
    D {SD {M16 DD YN} {M17 ON YP} {M18 OP YN}}
}
set quad {{high A 0} {high B 1} {low D 0} {low C 1}}
foreach entry $quad {
    lassign $entry level letter column
    set y [set quad_${level}_y]
    set devices [dict get $cells $letter]
    set source [lindex $devices 0]
    set order [list dummy 1 2 3 3 2 1 dummy]
    set x0 [expr {$quad_x0 + $column * ($cell_w + $quad_gap)}]
    set index 0
    foreach slot $order {
        set name P$letter$index
        set x [expr {$x0 + $index * $p_pitch + $p_pitch / 2.0}]
        place $name sg13_hv_pmos $x $y w [expr {$wp / $ngp}] l $lp nf 1 m 1
        if {$slot eq "dummy"} {
            fet $level $name 1 $source $source $source down down down
        } else {
            lassign [lindex $devices $slot] device drain gate
            fet $level $name 1 $drain $gate $source down up down
        }
        incr index
    }
    set tie_y [expr {$y - $half_p - $gap - 0.4}]
    tie $level $source down n [expr {$x0 - 1.2}] [expr {$x0 + $cell_w + 1.2}] $tie_y
    rect nwell [expr {$x0 - 1.2 - $well_margin}] [expr {$tie_y - $well_margin}] \
        [expr {$x0 + $cell_w + 1.2 + $well_margin}] [expr {$y + $half_p + $well_margin + 0.5}]
}

# Place the tails in one well, common-centroid, with a dummy at each end
# Each tail has four groups of tail_group fingers (upper case) and two of
# tail_end (lower case). The row reads the same both ways, so the centroid of
# every tail falls at the row's centre.
set half_row {A B C D a b c d D C B A}
set tail_order [concat dummy $half_row [lreverse $half_row] dummy]
set tail_slots {}
set row_w 0
foreach slot $tail_order {
    set nf [expr {[string is upper $slot] && $slot ne "dummy" ? $tail_group : $tail_end}]
    set pitch [expr {2 * [half_span $lt $nf] + 1.2}]
    lappend tail_slots [list $slot $nf $pitch]
    set row_w [expr {$row_w + $pitch}]
}
set tail_x0 [expr {$core_centre - $row_w / 2.0}]
set at $tail_x0
set fingers [dict create A 0 B 0 C 0 D 0]
set index 0
foreach entry $tail_slots {
    lassign $entry slot nf pitch
    set name T$index
    place $name sg13_hv_pmos [expr {$at + $pitch / 2.0}] $tail_y w $wt l $lt nf $nf m 1
    widen_gates $name $nf $lt
    if {$slot eq "dummy"} {
        fet tail $name $nf VDD VDD VDD up up up
    } else {
        set letter [string toupper $slot]
        fet tail $name $nf VDD T$letter S$letter up up down
        dict incr fingers $letter $nf
    }
    set at [expr {$at + $pitch}]
    incr index
}
dict for {letter count} $fingers {
    if {$count != $ngt} { error "tail $letter has $count fingers, not $ngt" }
}
set tail_x1 $at
set tie_y [expr {$tail_y + $wt / 2.0 + $gap + 0.8}]
tie tail VDD up n [expr {$tail_x0 - 1.2}] [expr {$tail_x1 + 1.2}] $tie_y
rect nwell [expr {$tail_x0 - 1.2 - $well_margin}] [expr {$tail_y - $wt / 2.0 - $well_margin - 0.5}] \
    [expr {$tail_x1 + 1.2 + $well_margin}] [expr {$tie_y + $well_margin}]

# Place one transistor of a regulator row at the cursor and move the cursor on
proc next_fet {name device l nf w} {
    global cursor reg_y
    set half [half_span $l $nf]
    set x [expr {$cursor + $half}]
    place $name $device $x $reg_y w $w l $l nf $nf m 1
    set cursor [expr {$x + $half + 2.0}]
    return $x
}

# Close a well or substrate tie under the devices placed since start
proc close_group {net side kind start} {
    global cursor reg_y reg_half well_margin
    set end [expr {$cursor - 2.0}]
    set tie_y [expr {$reg_y - $reg_half - 1.2}]
    tie reg $net $side $kind [expr {$start - 1.0}] [expr {$end + 1.0}] $tie_y
    if {$kind eq "n"} {
        rect nwell [expr {$start - 1.1 - $well_margin}] [expr {$tie_y - $well_margin}] \
            [expr {$end + 1.1 + $well_margin}] [expr {$reg_y + $reg_half + $well_margin}]
    }
    set cursor [expr {$end + 6.0}]
}

# Place the regulators above their capacitors, in the order of the quad's columns
set regulators {A 0 D 1 B 2 C 3}
foreach {letter slot} $regulators {
    set cursor [expr {$slot * $cap_pitch + 4}]
    set drain D$letter
    set gate T$letter

    # Place the bias source MR1 and tail diode MR6 in a VDD well
    set start $cursor
    next_fet R${letter}1 sg13_hv_pmos $lbias $ngtp $wbias
    fet reg R${letter}1 $ngtp CS$letter IB VDD up up up
    next_fet R${letter}6 sg13_hv_pmos $lt $ngd $wd
    fet reg R${letter}6 $ngd $gate $gate VDD up up up
    widen_gates R${letter}6 $ngd $lt
    close_group VDD down n $start

    # Place the sensing pair MR2 and MR3 in their common-source well
    set start $cursor
    next_fet R${letter}2 sg13_hv_pmos $li $ngi $wi
    fet reg R${letter}2 $ngi G$letter $drain CS$letter up up up
    next_fet R${letter}3 sg13_hv_pmos $li $skew $wi
    fet reg R${letter}3 $skew VSS VDA CS$letter down up up
    close_group CS$letter up n $start

    # Place the mirror MR4 and MR5 to the tail gate
    set start $cursor
    next_fet R${letter}4 sg13_hv_nmos $lm 1 $wm
    fet reg R${letter}4 1 G$letter G$letter VSS up up down
    next_fet R${letter}5 sg13_hv_nmos $lm $mir $wm
    fet reg R${letter}5 $mir $gate G$letter VSS up up down
    close_group VSS down p $start

    # Place the zero resistor
    set zero_x [expr {$cursor + 1}]
    place R${letter}Z rppd $zero_x $reg_y w 1 l $rz_l bar 0 m 1
    term reg $drain up {*}[label_at R${letter}Z R1]
    term reg Z$letter down {*}[label_at R${letter}Z R2]

    # Place the capacitor and take its plates out on metal5 and metal6 tabs
    set cap_x [expr {$slot * $cap_pitch + $cap_pitch / 2.0}]
    place C$letter cap_cmim $cap_x $cap_y w $cc_w l $cc_l lmax $cc_l wmax $cc_w m 1
    rect metal6 [expr {$cap_x - 1.5}] [expr {$cap_y}] [expr {$cap_x + 1.5}] [expr {$top_y + 1.5}]
    rect via5 [expr {$cap_x - 1}] [expr {$top_y - 0.5}] [expr {$cap_x + 1}] [expr {$top_y + 0.5}]
    rect metal5 [expr {$cap_x - 1.5}] [expr {$top_y - 1}] [expr {$cap_x + 1.5}] [expr {$top_y + 1}]
    via {via4 via3 via2} $cap_x $top_y
    pad {metal4 metal3 metal2} $cap_x $top_y
    term reg Z$letter down $cap_x $top_y
    set plate_x [expr {$cap_x - $cc_w / 2.0 + 3}]
    rect metal5 [expr {$plate_x - 1}] [expr {$cap_y + $cc_l / 2.0}] [expr {$plate_x + 1}] [expr {$top_y + 1}]
    via {via4 via3 via2} $plate_x $top_y
    pad {metal4 metal3 metal2} $plate_x $top_y
    term reg VSS down $plate_x $top_y
}

# Place the bias diode MB beside regulator C
set cursor [expr {$zero_x + 6}]
set start $cursor
next_fet MB sg13_hv_pmos $lbias $ngbias $wbias
fet reg MB $ngbias IB IB VDD up up up
close_group VDD down n $start

# Assign bus tracks, nearest the devices first
# Nets that share a track must not overlap along it.
set rows [dict create \
    tail [list $tail_y $tail_up -$tail_down {TA TB TC TD VDD} {SA SB SC SD}] \
    high [list $quad_high_y $quad_up -$quad_down {YP YN} {OP {DA DB} ON {SA SB}}] \
    low [list $quad_low_y $quad_up -$quad_down {YP YN} {ON {DD DC} OP {SD SC}}] \
    input [list $input_y $input_up -$input_up {XP XN VSS} {DA DB DC DD VSS}] \
    load [list $input_y $half_load -$half_load {OP ON VSS} {OP1 ON1 VSS}] \
    reg [list $reg_y $reg_up -$reg_down {{CSA CSD CSB CSC} {GA GD GB GC} IB VDA VDD {DA DB} {DD DC} {TA TB} {TD TC}} \
        {VSS VDD {ZA ZD ZB ZC}}]]

join_terminals

# Run metal4 channels beside the core, mirrored about its centre
# Each left net faces its mirror on the right at the same distance, so OP and
# ON, the drains and the sources see alike wiring. OP and ON lie nearest the
# core, where their buses are shortest, and the supplies outermost as rails.
set left_nets {OP YP DA DD SA SD TA TD VSS}
set right_nets {ON YN DB DC SB SC TB TC VDD}
set channel_pitch 1.0
set channel [dict create]
set channel_width [dict create VDD $rail_channel VSS $rail_channel]
foreach nets [list $left_nets $right_nets] side {-1 1} edge [list $core_x0 $core_x1] {
    set index 0
    foreach net $nets {
        set w [expr {[dict exists $channel_width $net] ? [dict get $channel_width $net] : $bus_w}]
        set x [grid [expr {$edge + $side * (1 + $index * $channel_pitch + ($w - $bus_w) / 2.0)}]]
        dict set channel $net $x
        incr index
    }
}

# Stop where a channel's via would land on another net's vertical
dict for {net x} $channel {
    set w [expr {[dict exists $channel_width $net] ? [dict get $channel_width $net] : $bus_w}]
    foreach y [stack_points $net] {
        foreach line $verticals {
            lassign $line vx y1 y2 other
            if {$other ne $net && abs($vx - $x) < $w / 2.0 + 0.6 && $y > $y1 - 0.5 && $y < $y2 + 0.5} {
                error "channel $net at x $x meets a vertical of $other at y $y"
            }
        }
    }
}

# Draw each channel with its vias, an array of cuts where a rail meets it
dict for {net x} $channel {
    set points [stack_points $net]
    if {[llength $points] < 2} { error "channel $net joins fewer than two buses" }
    set w [expr {[dict exists $channel_width $net] ? [dict get $channel_width $net] : $bus_w}]
    vline metal4 $x [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points] $w
    dict for {key xs} $buses {
        lassign $key row side name
        if {$name ne $net} { continue }
        set y [bus_y $row $side $net]
        if {[bus_width $row $side $net] > $bus_w} {
            foreach dx {-0.5 0 0.5} { foreach dy {-0.25 0.25} { via {via2 via3} [expr {$x + $dx}] [expr {$y + $dy}] } }
            rect metal2 [expr {$x - 0.75}] [expr {$y - 0.6}] [expr {$x + 0.75}] [expr {$y + 0.6}]
            rect metal3 [expr {$x - 0.75}] [expr {$y - 0.5}] [expr {$x + 0.75}] [expr {$y + 0.5}]
        } else {
            via {via2 via3} $x $y
            rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
        }
    }
}

# Print the supply current density against the kit's limits
# The kit's tech LEF allows 2 mA/um on Metal2 to Metal4 and 0.4 mA a via cut.
set supply_ma 0.39
puts [format "supply %.2f mA, four tails at full scale and -40 C" $supply_ma]
puts [format "supply rails %.1f um: %.2f mA/um against 2" $rail_w [expr {$supply_ma / $rail_w}]]
puts [format "supply channels %.1f um: %.2f mA/um against 2" $rail_channel [expr {$supply_ma / $rail_channel}]]
puts [format "rail junctions, 6 cuts a via layer: %.3f mA a cut against 0.4" [expr {$supply_ma / 6}]]

# Stop on a net whose buses no channel joins
dict for {key xs} $buses {
    set net [lindex $key 2]
    if {![dict exists $channel $net] && [llength [stack_points $net]] > 1} { error "no channel joins the buses of $net" }
}

# Draw the buses
draw_buses $channel

# Label the ports and write the cell
finish multiplier {VDD VSS XP XN YP YN OP ON VDA IB}
quit -noprompt
