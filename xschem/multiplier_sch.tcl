# Multiplier schematic writer

# Set the device sizes in um, repeated at the top of layout/multiplier.tcl
set sizes {
    wn 5.25   ln 6      ngn 2
    wp 9.3    lp 5.4    ngp 2
    wr 2      lr 52.5   segments 2
    wt 5      lt 0.5    ngt 20    wd 5    ngd 1    tail_end 2
    wi 10     li 1      ngi 1     skew 4
    wm 1      lm 1      mir 4
    wbias 2   lbias 2   ngbias 4  ngtp 1
    cc_w 70   cc_l 70   rz_w 1    rz_l 12
}

# Set the kit figures at 27 C for the notes
# Units are Ohm/sq, um and Ohm um for rppd, fF/um2 and fF/um for cap_cmim, uA/V2 for beta.
set kit {
    rppd_sheet 260   rppd_offset 0.006   rppd_head 35
    cmim_area 1.5    cmim_edge 0.04
    kp_n 51.4        kp_p 11.6
}
set ib_ua 10

# List the square-rooting cells, devices from the outer row end inwards
# Columns are the cell, its core, tail, input device and gate, cell devices
# with gate and drain, the cell's dummies, and the dummies at the ends of the
# input row and the tail row.
set cells {
    A 1 M9  {M1 XP}  {{M3 YP DA} {M5 YP ON} {M4 YN OP}}   {MD3 MD4}  MD1 MD11
    B 1 M10 {M2 XN}  {{M6 YP DB} {M7 YN ON} {M8 YP OP}}   {MD5 MD6}  {}  {}
    C 2 M19 {M11 XN} {{M13 YN DC} {M15 YN ON} {M14 YP OP}} {MD7 MD8}  {}  {}
    D 2 M20 {M12 XP} {{M16 YN DD} {M17 YP ON} {M18 YN OP}} {MD9 MD10} MD2 MD12
}
set core_pitch 3800
set centre_gap 100

# Set the sheet rows, y growing downwards
array set row {
    vdd -1000  top -860  gate_route -800  source -760  cell -680
    op -560  on -500  drain -400  diode -360  mirror -300  zero -330  cap -200
    input -150  vss 0
}

set out [lindex $argv 0]
if {$out eq ""} {
    puts stderr "usage: tclsh multiplier_sch.tcl OUTPUT.sch"
    exit 2
}

proc size {key} { dict get $::sizes $key }
proc kit {key} { dict get $::kit $key }

proc rppd_ohms {w l} {
    expr {[kit rppd_sheet] * $l / ($w + [kit rppd_offset]) + 2.0 * [kit rppd_head] / $w}
}

proc cmim_ff {w l} {
    expr {[kit cmim_area] * $w * $l + [kit cmim_edge] * 2 * ($w + $l)}
}

# Start the sheet records
set body {}
set wires {}
set points {}
set labels 0
set placed 0
set rail_taps {VDD {} VSS {}}
set bus_taps {}
set frame {0 1}

proc emit {line} { lappend ::body $line }

# Map frame x to sheet x
# Each half core is drawn once in the frame of cell A and mirrored for the others.
proc fx {x} {
    lassign $::frame origin mirror
    expr {$origin + $mirror * $x}
}

proc flipped {flip} {
    expr {[lindex $::frame 1] < 0 ? !$flip : $flip}
}

proc point {net x y} { lappend ::points [list $net $x $y] }

proc wire {net args} {
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        set x1 [fx $x1]
        set x2 [fx $x2]
        emit "N $x1 $y1 $x2 $y2 {lab=$net}"
        lappend ::wires [list $net $x1 $y1 $x2 $y2]
        point $net $x1 $y1
        point $net $x2 $y2
    }
}

# Run a wire to a supply rail, keeping its tap
proc to_rail {net x y} {
    wire $net $x $y $x $::row([string tolower $net])
    dict lappend ::rail_taps $net [fx $x]
}

proc label {net x y {flip 1}} {
    incr ::labels
    emit "C {lab_pin.sym} [fx $x] $y 0 [flipped $flip] {name=l$::labels lab=$net}"
    point $net [fx $x] $y
}

# Name a wired net, so that the netlist keeps its name
proc tag {net x y} {
    incr ::labels
    emit "C {lab_wire.sym} [fx $x] $y 0 [flipped 0] {name=l$::labels sig_type=std_logic lab=$net}"
    point $net [fx $x] $y
}

proc text {x y string {scale 0.25}} {
    emit "T {$string} $x $y 0 0 $scale $scale {}"
}

proc place {symbol name x y flip props pins} {
    incr ::placed
    emit "C {$symbol} [fx $x] $y 0 [flipped $flip] {name=$name $props}"
    set ::at($name) [list [fx $x] $y]
    set side [expr {$flip ? -1 : 1}]
    foreach {dx dy net} $pins {
        point $net [fx [expr {$x + $side * $dx}]] [expr {$y + $dy}]
    }
}

# Place a MOS with its bulk tied to its source
proc mos {type name x y flip drain gate source w l ng} {
    set model sg13_hv_${type}mos
    set dy [expr {$type eq "n" ? -30 : 30}]
    place sg13g2_pr/$model.sym $name $x $y $flip \
        "l=${l}u w=${w}u ng=$ng m=1 model=$model spiceprefix=X" \
        [list 20 $dy $drain -20 0 $gate 20 [expr {-$dy}] $source 20 0 $source]
    set pin [expr {$flip ? $x - 20 : $x + 20}]
    wire $source $pin $y $pin [expr {$y - $dy}]
}

# Give rppd its computed value, which the symbol shows and the netlist leaves out
proc resistor {name x y top bottom w l} {
    set value [format %.3gk [expr {[rppd_ohms $w $l] / 1000}]]
    place sg13g2_pr/rppd.sym $name $x $y 0 \
        "w=${w}e-6 l=${l}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=$value" \
        [list 0 -30 $top 0 30 $bottom]
}

proc capacitor {name x y top bottom w l} {
    place sg13g2_pr/cap_cmim.sym $name $x $y 0 \
        "model=cap_cmim w=${w}e-6 l=${l}e-6 m=1 spiceprefix=X" \
        [list 0 -30 $top 0 30 $bottom]
}

# Draw a cell with its input device, tail and regulator
# The frame of cell A puts the core centre at x 0 and the regulator at the far left.
proc half {letter tail input devices dummies input_dummy tail_dummy} {
    global row
    set source S$letter
    set gate T$letter
    set drain D$letter
    set common CS$letter
    set mirror G$letter
    set zero Z$letter
    set wp [size wp]
    set lp [size lp]
    set ngp [size ngp]

    # Place the cell devices on the source node
    lassign $dummies outer inner
    mos p $outer -920 $row(cell) 0 $source $source $source [expr {$wp / $ngp}] $lp 1
    mos p $inner -120 $row(cell) 0 $source $source $source [expr {$wp / $ngp}] $lp 1
    foreach x {-920 -120} {
        wire $source [expr {$x + 20}] [expr {$row(cell) + 30}] [expr {$x + 20}] $row(cell)
        wire $source [expr {$x + 20}] [expr {$row(cell) - 30}] [expr {$x + 20}] $row(source)
        wire $source [expr {$x - 20}] $row(cell) [expr {$x - 20}] $row(source)
    }
    foreach device $devices x {-720 -520 -320} {
        lassign $device name ygate net
        mos p $name $x $row(cell) 0 $net $ygate $source $wp $lp $ngp
        label $ygate [expr {$x - 20}] $row(cell) 0
        wire $source [expr {$x + 20}] [expr {$row(cell) - 30}] [expr {$x + 20}] $row(source)
        if {$net eq "OP" || $net eq "ON"} {
            wire $net [expr {$x + 20}] [expr {$row(cell) + 30}] [expr {$x + 20}] $row([string tolower $net])
            dict lappend ::bus_taps $net [fx [expr {$x + 20}]]
        }
    }
    wire $source -940 $row(source) -100 $row(source)
    tag $source -620 $row(source)

    # Place the tail
    mos p $tail -520 $row(top) 0 $source $gate VDD [expr {[size wt] * [size ngt]}] [size lt] [size ngt]
    to_rail VDD -500 [expr {$row(top) - 30}]
    wire $source -500 [expr {$row(top) + 30}] -500 $row(source)
    if {$tail_dummy ne ""} {
        mos p $tail_dummy -720 $row(top) 0 VDD VDD VDD [expr {[size wt] * [size tail_end]}] [size lt] [size tail_end]
        to_rail VDD -700 [expr {$row(top) - 30}]
        wire VDD -700 [expr {$row(top) + 30}] -700 $row(top)
        wire VDD -740 $row(top) -740 [expr {$row(top) - 60}] -700 [expr {$row(top) - 60}]
    }

    # Place the input device below the drain node
    lassign $input name xgate
    mos n $name -720 $row(input) 0 $drain $xgate VSS [size wn] [size ln] [size ngn]
    label $xgate -740 $row(input) 0
    to_rail VSS -700 [expr {$row(input) + 30}]
    wire $drain -700 [expr {$row(cell) + 30}] -700 [expr {$row(input) - 30}]
    if {$input_dummy ne ""} {
        mos n $input_dummy -920 $row(input) 0 VSS VSS VSS [expr {[size wn] / [size ngn]}] [size ln] 1
        wire VSS -900 [expr {$row(input) - 30}] -900 $row(input)
        to_rail VSS -900 [expr {$row(input) + 30}]
        wire VSS -940 $row(input) -940 [expr {$row(input) + 90}] -900 [expr {$row(input) + 90}]
    }

    # Place the regulator pair and its current source
    mos p MR${letter}1 -1560 $row(top) 0 $common IB VDD [size wbias] [size lbias] [size ngtp]
    label IB -1580 $row(top) 0
    to_rail VDD -1540 [expr {$row(top) - 30}]
    wire $common -1540 [expr {$row(top) + 30}] -1540 $row(source)
    mos p MR${letter}2 -1400 $row(cell) 1 $mirror $drain $common [size wi] [size li] [size ngi]
    mos p MR${letter}3 -1680 $row(cell) 0 VSS VDA $common \
        [expr {[size wi] * [size skew]}] [size li] [size skew]
    label VDA -1700 $row(cell) 0
    to_rail VSS -1660 [expr {$row(cell) + 30}]
    foreach x {-1660 -1420} {
        wire $common $x [expr {$row(cell) - 30}] $x $row(source)
    }
    wire $common -1660 $row(source) -1420 $row(source)
    tag $common -1460 $row(source)

    # Mirror the regulator current into the tail gate
    mos n MR${letter}4 -1400 $row(mirror) 1 $mirror $mirror VSS [size wm] [size lm] 1
    mos n MR${letter}5 -1200 $row(mirror) 0 $gate $mirror VSS \
        [expr {[size wm] * [size mir]}] [size lm] [size mir]
    foreach x {-1420 -1180} {
        to_rail VSS $x [expr {$row(mirror) + 30}]
    }
    wire $mirror -1420 [expr {$row(cell) + 30}] -1420 [expr {$row(mirror) - 30}]
    wire $mirror -1380 $row(mirror) -1220 $row(mirror)
    wire $mirror -1300 $row(mirror) -1300 $row(diode) -1420 $row(diode)
    tag $mirror -1420 -500
    mos p MR${letter}6 -1200 $row(top) 0 $gate $gate VDD \
        [expr {[size wd] * [size ngd]}] [size lt] [size ngd]
    to_rail VDD -1180 [expr {$row(top) - 30}]
    wire $gate -1180 [expr {$row(top) + 30}] -1180 [expr {$row(mirror) - 30}]
    wire $gate -1220 $row(top) -1220 $row(gate_route) -1180 $row(gate_route) \
        -560 $row(gate_route) -560 $row(top) -540 $row(top)
    tag $gate -900 $row(gate_route)

    # Wire the drain node to the regulator and its compensation
    wire $drain -700 $row(drain) -1360 $row(drain) -1360 $row(cell) -1380 $row(cell)
    tag $drain -880 $row(drain)
    resistor RZ$letter -1020 $row(zero) $drain $zero [size rz_w] [size rz_l]
    wire $drain -1020 $row(drain) -1020 [expr {$row(zero) - 30}]
    capacitor C$letter -1020 $row(cap) $zero VSS [size cc_w] [size cc_l]
    wire $zero -1020 [expr {$row(zero) + 30}] -1020 [expr {$row(cap) - 30}]
    tag $zero -1020 -265
    to_rail VSS -1020 [expr {$row(cap) + 30}]
}

# Place the ports in subckt order
# VDD, VSS and IB sit on their wires, the others connect through labels.
set port_x -2500
set ports [subst {
    iopin VDD $port_x $row(vdd)   iopin VSS $port_x $row(vss)
    ipin XP $port_x -640   ipin XN $port_x -600   ipin YP $port_x -560   ipin YN $port_x -520
    opin OP $port_x -440   opin ON $port_x -400   ipin VDA $port_x -320  iopin IB -2180 -760
}]
set index 0
foreach {kind net x y} $ports {
    emit "C {$kind.sym} $x $y 0 0 {name=p[incr index] lab=$net}"
    point $net $x $y
}

# Place the bias input
mos p MB -2200 $row(top) 0 IB IB VDD [expr {[size wbias] * [size ngbias]}] [size lbias] [size ngbias]
to_rail VDD -2180 [expr {$row(top) - 30}]
wire IB -2180 [expr {$row(top) + 30}] -2180 -760
wire IB -2220 $row(top) -2220 -790 -2180 -790

# Draw the cores, cells A and C left of their centre
foreach {letter core tail input devices dummies input_dummy tail_dummy} $cells {
    set mirror [expr {$letter in {A C} ? 1 : -1}]
    set frame [list [expr {($core - 1) * $core_pitch - $mirror * $centre_gap}] $mirror]
    half $letter $tail $input $devices $dummies $input_dummy $tail_dummy
}
set frame {0 1}

# Draw the output buses of each core
# OP and ON pass between the cores and to the loads as labels.
foreach core {1 2} {
    set left [expr {($core - 1) * $core_pitch - $core_pitch / 2}]
    set right [expr {$left + $core_pitch}]
    foreach net {OP ON} {
        set taps [lmap x [dict get $bus_taps $net] {
            if {$x > $left && $x < $right} { set x } else continue
        }]
        set y $row([string tolower $net])
        set x1 [tcl::mathfunc::min {*}$taps]
        set x2 [tcl::mathfunc::max {*}$taps]
        wire $net $x1 $y $x2 $y
        label $net $x2 $y
    }
}

# Place the loads in two segments between dummy resistors
set load_x 6000
set segment_l [expr {[size lr] / [size segments]}]
foreach net {OP ON} x [list $load_x [expr {$load_x + 200}]] number {1 2} {
    resistor R${number}A $x -460 $net ${net}1 [size wr] $segment_l
    resistor R${number}B $x -330 ${net}1 VSS [size wr] $segment_l
    wire $net $x -490 $x -540
    label $net $x -540
    wire ${net}1 $x -430 $x -360
    tag ${net}1 $x -395
    to_rail VSS $x -300
}
foreach name {RD1 RD2} x [list [expr {$load_x - 200}] [expr {$load_x + 400}]] side {-1 1} {
    resistor $name $x -330 VSS VSS [size wr] $segment_l
    set jog [expr {$x + 60 * $side}]
    wire VSS $x -360 $x -400 $jog -400
    to_rail VSS $jog -400
    to_rail VSS $x -300
}

# Draw the supply rails
foreach net {VDD VSS} {
    set y $row([string tolower $net])
    wire $net $port_x $y [tcl::mathfunc::max {*}[dict get $rail_taps $net]] $y
}

# Compute the device notes
set beta_n [expr {[kit kp_n] * [size wn] / [size ln]}]
set beta_p [expr {[kit kp_p] * [size wp] / [size lp]}]
set load_ohm [expr {[size segments] * [rppd_ohms [size wr] $segment_l]}]
set zero_ohm [rppd_ohms [size rz_w] [size rz_l]]
set cap_ff [cmim_ff [size cc_w] [size cc_l]]
set zero_mhz [expr {1e9 / (2 * acos(-1) * $zero_ohm * $cap_ff)}]

# Break a note into lines at word ends
proc wrap {string columns} {
    set lines {}
    set line {}
    foreach word [split $string] {
        if {$line ne {} && [string length "$line $word"] > $columns} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    join $lines \n
}

# Place each note beside a device of its group, in cell A where the group spans the cells
# Columns are the group, its device, the offset from that device, the line length in characters and the note.
set notes [list \
    "M1, M2, M11, M12" M1 140 -35 28 \
        [format "betan %.0f uA/V2 per core, long L for flicker noise" $beta_n] \
    "M3 to M8, M13 to M18" M3 35 205 32 \
        [format "betap %.0f uA/V2 per core, k %.2f, W*L %.0f um2 for offset" \
            $beta_p [expr {sqrt($beta_n / $beta_p)}] [expr {[size wp] * [size lp]}]] \
    "M9, M10, M19, M20" M9 150 -35 30 "Vov under 0.2 V at the cold peak current" \
    "R1A to R2B" R1A -170 -190 34 \
        [format "%.1f kOhm per load, betap*RL %.2f V at 27 C over both cores keeps OP low at -40 C" \
            [expr {$load_ohm / 1000}] [expr {2 * $beta_p * 1e-6 * $load_ohm}]] \
    "MRA1 to MRD1" MRA1 35 -115 30 \
        [format "%.1f uA, 1:%d with the IB diode" \
            [expr {double($ib_ua) * [size ngtp] / [size ngbias]}] [expr {[size ngbias] / [size ngtp]}]] \
    "MRA2 to MRD2" MRA2 55 25 19 "wide for weak inversion, own well" \
    "MRA3 to MRD3" MRA3 -335 -25 32 \
        [format "%d fingers so the drain node sits near VDA at rest" [size skew]] \
    "MRA4 to MRD4" MRA4 -242 70 23 "short L, small gate load" \
    "MRA5 to MRD5" MRA5 -197 70 25 \
        [format "%d diode fingers, above 1:%d in current because the drain sits on the tail gate" \
            [size mir] [size mir]] \
    "MRA6 to MRD6" MRA6 130 -35 30 [format "1:%d with the tail, low current" [expr {[size ngt] / [size ngd]}]] \
    "RZA to RZD" RZA 130 -55 24 \
        [format "%.1f kOhm, zero near %.0f MHz for phase margin" [expr {$zero_ohm / 1000}] $zero_mhz] \
    "CA to CD" CA 120 -62 20 [format "%.1f pF, dominant pole of the drain node loop" [expr {$cap_ff / 1000}]] \
    "MB" MB 110 -35 26 [format "%d uA drawn out of IB, one finger per pair tail" $ib_ua] \
    "MD1 to MD12, RD1, RD2" MD3 -80 45 22 "row end dummies, off" \
]
foreach {group device dx dy columns note} $notes {
    lassign $at($device) x y
    text [expr {$x + $dx}] [expr {$y + $dy}] [wrap "$group: $note" $columns] 0.3
}

# Place the titles
text $port_x -1300 "Typed out by xschem/multiplier_sch.tcl. Edit the script, not this file." 0.4
text $port_x -1220 "The second core takes both ports inverted and cancels the V12*V34^2 term of mobility reduction." 0.3
foreach title {"first core" "second core"} x [list -200 [expr {$core_pitch - 200}]] {
    text $x -1100 $title 0.4
}
text [expr {$load_x - 200}] -1100 "loads" 0.4
text -2300 -1100 "bias input" 0.4

# Check that no pin, label or wire end touches another net
proc on_wire {x y wire} {
    lassign $wire net x1 y1 x2 y2
    expr {min($x1, $x2) <= $x && $x <= max($x1, $x2) && min($y1, $y2) <= $y && $y <= max($y1, $y2)
          && ($x2 - $x1) * ($y - $y1) == ($y2 - $y1) * ($x - $x1)}
}
set shorts {}
foreach point $points {
    lassign $point net x y
    if {[info exists owner($x,$y)] && $owner($x,$y) ne $net} {
        lappend shorts "$net and $owner($x,$y) at $x $y"
    }
    set owner($x,$y) $net
    foreach wire $wires {
        if {[lindex $wire 0] ne $net && [on_wire $x $y $wire]} {
            lappend shorts "$net and [lindex $wire 0] at $x $y"
        }
    }
}
if {[llength $shorts]} {
    puts stderr "multiplier schematic shorts nets:\n[join [lsort -unique $shorts] \n]"
    exit 1
}

# Write the sheet
set header {v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}}
set file [open $out w]
puts $file $header
puts $file [join $body \n]
close $file
puts "wrote $out: $placed devices, [llength $wires] wires, $labels labels and tags"
