# Finger merge tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts reduce.tcl]

# Run the merge on netlist text
proc reduce_text {text} {
    set path [makeFile $text extracted.spice]
    exec tclsh $::script $path
}

proc devices {output} {
    lmap line [split $output \n] {
        if {![string match X* $line]} continue
        set line
    }
}

set fingers {* cell
.subckt cell A B VDD
X0 A B VDD VDD sg13_hv_pmos ad=1p as=2p pd=4u ps=8u w=10u l=2u pre_layout=0
X1 VDD B A VDD sg13_hv_pmos ad=2p as=1p pd=8u ps=4u w=10u l=2u pre_layout=0
X2 A B VDD VDD sg13_hv_pmos ad=1p as=2p pd=4u ps=8u w=10u l=2u pre_layout=0 m=2
X3 A B VDD VDD sg13_hv_pmos ad=1p as=2p pd=4u ps=8u w=5u l=2u pre_layout=0
X4 A VDD VSS rppd l=40u w=0.5u
C0 A B 1.5e-15
.ends cell}

test reduce-1 {swapped and repeated fingers merge into one device} -body {
    set merged [lsearch -inline [devices [reduce_text $fingers]] {X0 *}]
    list [lrange $merged 0 5] [lindex $merged end]
} -result {{X0 A B VDD VDD sg13_hv_pmos} m=4}

test reduce-2 {a finger of another width stays apart} -body {
    llength [lsearch -all -inline [devices [reduce_text $fingers]] {X3 *}]
} -result 1

test reduce-3 {resistors and capacitors pass unchanged} -body {
    set output [reduce_text $fingers]
    list [string match "*X4 A VDD VSS rppd l=40u w=0.5u*" $output] \
        [string match "*C0 A B 1.5e-15*" $output]
} -result {1 1}

test reduce-4 {a continuation line is refused} -body {
    reduce_text "* cell\n.subckt cell A B\nX0 A B A B sg13_hv_nmos\n+ w=1u l=1u\n.ends cell"
} -returnCodes error -match glob -result {*continuation lines are not read*}

cleanupTests
