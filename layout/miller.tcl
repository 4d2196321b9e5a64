# Two-stage Miller amplifier layout, for ota_se and the follower

source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) $cell
units microns
snap internal

# Derive row heights and bus bases from the device sizes
set bias_half [expr {$wb / 2.0}]
set pair_half [expr {$wi / 2.0}]
set load_half [expr {[tcl::mathfunc::max $wl $wo $wc] / 2.0}]
set band_half [expr {[tcl::mathfunc::max $rs_l $rz_l] / 2.0 + 1.2}]
set bias_up [expr {$bias_half + $gap + 1.5}]
set bias_down [expr {$bias_half + 1.1}]
set pair_up [expr {$pair_half + $gap + 1.5}]
set pair_down [expr {$pair_half + 1.1}]
set load_up [expr {$load_half + 1.1}]
set load_down [expr {$load_half + $gap + 1.5}]
set band_up [expr {$band_half + 1.6}]
set band_down [expr {$band_half + 1.6}]
set row_gap 2

# Assign bus tracks, nearest the devices first
# The empty slots keep X off the D1 track, because the capacitance of X forms a
# pole with RZ that takes phase margin from the amplifier's loop.
#   bias: IB beside the gates it feeds, VDD beyond the well tie
#   pair: TAIL screens the drain buses from the gate strips above it
#   load: D1 beside the mirror gates, OFF outermost as it serves MNC alone
#   band: X outermost, since only RZ uses it and its bus ends at the next channel
set tracks [dict create \
    bias {{IB VDD} {TAIL OUT}} \
    pair {{INN INP VDD} {TAIL D1 {} X}} \
    load {{D1 {} X OUT OFF} {S3 S4 VSS}} \
    band {{S3 S4 OUT X} {VSS Z}}]

proc reach {row side} {
    global tracks track
    set index [expr {$side eq "up" ? 0 : 1}]
    return [expr {([llength [lindex [dict get $tracks $row] $index]] - 1) * $track}]
}

# Stack the rows bottom to top, capacitor band farthest from the pair
set band_y [expr {$band_down + [reach band down] + 1}]
set load_y [expr {$band_y + $band_up + [reach band up] + $row_gap + $load_down + [reach load down]}]
set pair_y [expr {$load_y + $load_up + [reach load up] + $row_gap + $pair_down + [reach pair down]}]
set bias_y [expr {$pair_y + $pair_up + [reach pair up] + $row_gap + $bias_down + [reach bias down]}]

# List the input row, one dummy at each end
# Units of two fingers share their drain, in A B B A order for a common centroid.
set pair_items [list [list PD0 sg13_hv_pmos $wi $li 1 1.2]]
set pair_order {}
for {set index 0} {$index < 2 * $ngi / $unit} {incr index} {
    set letter [lindex {A B B A} [expr {$index % 4}]]
    lappend pair_order $letter
    lappend pair_items [list P$index sg13_hv_pmos $wi $li $unit 1.2]
}
lappend pair_items [list PD1 sg13_hv_pmos $wi $li 1 1.2]

# List the load row, dummies at the mirror's ends
# MN6 and MNC sit at the right end, next to the channel of X, which both use.
set load_items [list [list ND0 sg13_hv_nmos $wl $ll 1 1.2]]
set load_order {}
for {set index 0} {$index < 2 * $ngl} {incr index} {
    set letter [lindex {A B B A} [expr {$index % 4}]]
    lappend load_order $letter
    lappend load_items [list N$index sg13_hv_nmos $wl $ll 1 1.2]
}
lappend load_items [list ND1 sg13_hv_nmos $wl $ll 1 3.0]
lappend load_items [list MN6 sg13_hv_nmos $wo $lo $ngo6 2.0]
lappend load_items [list MNC sg13_hv_nmos $wc $lc 1 2.0]

# List the bias row, the diode between the tail and output sources it mirrors to
set bias_items [list \
    [list MPT sg13_hv_pmos $wb $lb $ngt 2.0] \
    [list MPB sg13_hv_pmos $wb $lb $ngb 2.0] \
    [list MPO sg13_hv_pmos $wb $lb $ngo 2.0]]

# Centre every row on the input pair, leaving room on the left for the channels
set pair_width [row_span $pair_items]
set margin 8
set middle [expr {$margin + $pair_width / 2.0}]
set pair_x0 [expr {$middle - $pair_width / 2.0}]
set load_x0 [expr {$middle - [row_span $load_items] / 2.0}]
set bias_x0 [expr {$middle - [row_span $bias_items] / 2.0}]

# Place and wire the input pair
puts "placing $cell"
set pair_x1 [expr {[lay_row $pair_y $pair_x0 $pair_items] - 1.2}]
set pair_nets {A {D1 INN} B {X INP}}
fet pair PD0 1 VDD VDD VDD up up up
fet pair PD1 1 VDD VDD VDD up up up
set index 0
foreach letter $pair_order {
    lassign [dict get $pair_nets $letter] drain gate
    fet pair P$index $unit TAIL $gate $drain down up down
    incr index
}
set tie_y [expr {$pair_y + $pair_half + $gap + 0.4}]
tie pair VDD up n [expr {$pair_x0 - 1}] [expr {$pair_x1 + 1}] $tie_y
rect nwell [expr {$pair_x0 - 1 - $well_margin}] [expr {$pair_y - $pair_half - $well_margin - 0.5}] \
    [expr {$pair_x1 + 1 + $well_margin}] [expr {$tie_y + $well_margin}]

# Place and wire the mirror load
set load_x1 [expr {[lay_row $load_y $load_x0 $load_items] - 2.0}]
set load_nets {A {D1 S3} B {X S4}}
fet load ND0 1 VSS VSS VSS down down down
fet load ND1 1 VSS VSS VSS down down down
set index 0
foreach letter $load_order {
    lassign [dict get $load_nets $letter] drain source
    fet load N$index 1 $drain D1 $source up up down
    incr index
}
fet load MN6 $ngo6 OUT X VSS up up down
fet load MNC 1 X OFF VSS up up down
widen_gates MNC 1 $lc
set tie_y [expr {$load_y - $load_half - $gap - 0.4}]
tie load VSS down p [expr {$load_x0 - 1}] [expr {$load_x1 + 1}] $tie_y

# Place and wire the bias sources
set bias_x1 [expr {[lay_row $bias_y $bias_x0 $bias_items] - 2.0}]
fet bias MPT $ngt TAIL IB VDD down up up
fet bias MPB $ngb IB IB VDD up up up
fet bias MPO $ngo OUT IB VDD down up up
set tie_y [expr {$bias_y + $bias_half + $gap + 0.4}]
tie bias VDD up n [expr {$bias_x0 - 1}] [expr {$bias_x1 + 1}] $tie_y
rect nwell [expr {$bias_x0 - 1 - $well_margin}] [expr {$bias_y - $bias_half - $well_margin - 0.5}] \
    [expr {$bias_x1 + 1 + $well_margin}] [expr {$tie_y + $well_margin}]

# Place the matched resistors between dummies, then the capacitor, then RZ
# RZ sits at the right end, next to the channel of X, to keep the X bus short.
set resistor_pitch 4
set band_width [expr {5 * $resistor_pitch + 6 + $cc + 0.6}]
set band_x0 [expr {$middle - $band_width / 2.0}]
set cap_x [expr {$band_x0 + 4 * $resistor_pitch + 3 + ($cc + 0.6) / 2.0}]
set zero_x [expr {$cap_x + ($cc + 0.6) / 2.0 + 3 + $resistor_pitch / 2.0}]
set resistors [list RD0 $rs_l {VSS VSS} RS3 $rs_l {S3 VSS} RS4 $rs_l {S4 VSS} RD1 $rs_l {VSS VSS}]
set index 0
foreach {name length nets} $resistors {
    set x [expr {$band_x0 + ($index + 0.5) * $resistor_pitch}]
    place $name rppd $x $band_y w $rw l $length bar 0 m 1
    lassign $nets top bottom
    set top_side [expr {$top eq "VSS" ? "down" : "up"}]
    term band $top $top_side {*}[label_at $name R1]
    term band $bottom down {*}[label_at $name R2]
    incr index
}
place RZ rppd $zero_x $band_y w $rw l $rz_l bar 0 m 1
term band X up {*}[label_at RZ R1]
term band Z down {*}[label_at RZ R2]

# Place the capacitor and take its plates out on metal5 and metal6 tabs
# The top plate (Z) leaves below the capacitor, the bottom plate (OUT) above it.
place CC cap_cmim $cap_x $band_y w $cc l $cc lmax $cc wmax $cc m 1
set low_y [expr {$band_y - $band_half - 0.2}]
set high_y [expr {$band_y + $band_half + 0.2}]
rect metal6 [expr {$cap_x - 1.5}] [expr {$low_y - 1.5}] [expr {$cap_x + 1.5}] $band_y
rect via5 [expr {$cap_x - 1}] [expr {$low_y - 0.5}] [expr {$cap_x + 1}] [expr {$low_y + 0.5}]
rect metal5 [expr {$cap_x - 1.5}] [expr {$low_y - 1}] [expr {$cap_x + 1.5}] [expr {$low_y + 1}]
via {via4 via3 via2} $cap_x $low_y
pad {metal4 metal3 metal2} $cap_x $low_y
term band Z down $cap_x $low_y
set plate_x [expr {$cap_x - $cc / 2.0 + 3}]
rect metal5 [expr {$plate_x - 1}] [expr {$band_y + $cc / 2.0}] [expr {$plate_x + 1}] [expr {$high_y + 1}]
via {via4 via3 via2} $plate_x $high_y
pad {metal4 metal3 metal2} $plate_x $high_y
term band OUT up $plate_x $high_y

# Collect each row's centre, bus bases and tracks
set rows [dict create]
foreach {row y up down} [list bias $bias_y $bias_up $bias_down pair $pair_y $pair_up $pair_down \
        load $load_y $load_up $load_down band $band_y $band_up $band_down] {
    dict set rows $row [list $y $up -$down {*}[dict get $tracks $row]]
}

join_terminals

# Join the rows on metal4 channels outside the rows
# The channels lie beyond every terminal, so no metal3 line crosses their pads.
# D1 and X leave on opposite sides, and OUT beside X only adds to CC.
set left_nets {VDD TAIL D1 S3}
set right_nets {OUT X S4 VSS}
set left_x [expr {[tcl::mathfunc::min $pair_x0 $load_x0 $bias_x0 $band_x0] - 3}]
set right_x [expr {[tcl::mathfunc::max $pair_x1 $load_x1 $bias_x1 [expr {$band_x0 + $band_width}]] + 3}]
set channel [dict create]
foreach {nets start step} [list $left_nets $left_x -1 $right_nets $right_x 1] {
    set index 0
    foreach net $nets {
        set x [grid [expr {$start + $step * $index * $track}]]
        set points [stack_points $net]
        dict set channel $net $x
        vline metal4 $x [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points] $bus_w
        foreach y $points {
            via {via2 via3} $x $y
            pad metal3 $x $y
        }
        incr index
    }
}

# Stop on a net whose buses no channel joins
dict for {key xs} $buses {
    set net [lindex $key 2]
    if {![dict exists $channel $net] && [llength [stack_points $net]] > 1} { error "no channel joins the buses of $net" }
}

# Lengthen the OFF bus past MNC, because one gate alone leaves it under the metal2 minimum area
dict set channel OFF [expr {$load_x1 + 1}]
draw_buses $channel

# Label the ports and write the cell
finish $cell {VDD VSS INP INN OUT IB OFF}
quit -noprompt
