# Loop gain script tests

package require tcltest
::tcltest::testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases loop]

# Run the loop script on a test description
proc run_loop {description {netlist cells.spice}} {
    set folder [makeDirectory run_[file rootname [file tail $description]]]
    exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $::cases header.spice] \
        SIGNOFF_NETLIST=[file join $::cases $netlist] \
        tclsh [file join $::root scripts loop.tcl] [file join $::cases $description] 2>@1
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name"
    }
    return $value
}

# Complex helpers for the expected return ratio
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc parallel {a b} {
    cdiv [cmul $a $b] [cadd $a $b]
}

# Return ratio of the test amplifier: 1000 times the network from e to n
proc expected_ratio {frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set z_n [parallel {1000 0} [list 0 [expr {-1 / ($omega * 20e-12)}]]]
    set z_feedback [cadd {9000 0} $z_n]
    set z_load [parallel [list 0 [expr {-1 / ($omega * 10e-12)}]] $z_feedback]
    set ratio [cmul [cdiv $z_load [cadd {1000 0} $z_load]] [cdiv $z_n $z_feedback]]
    cmul {1000 0} $ratio
}

proc expected_margin {} {
    set low 1e3
    set high 1e10
    for {set n 0} {$n < 200} {incr n} {
        set middle [expr {sqrt($low * $high)}]
        lassign [expected_ratio $middle] real imaginary
        if {hypot($real, $imaginary) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [expected_ratio $low] real imaginary
    expr {180 + atan2($imaginary, $real) * 180 / acos(-1)}
}

set margin [expected_margin]
puts "expected margin [format %.2f $margin] degrees"

test loop-single {one loop gives the margin of the textbook return ratio} -constraints ngspice -body {
    set output [run_loop loop_test.tcl]
    expr {abs([figure $output pm_deg] - $margin) < 0.5}
} -result 1

test loop-differential {the differential loop of a symmetric pair equals its half circuit} -constraints ngspice -body {
    expr {abs([figure [run_loop loop_pair.tcl] pm_differential_rest] - $margin) < 0.5}
} -result 1

test loop-common {a pair with no common-mode gain has no common-mode loop, which must fail} -constraints ngspice -body {
    run_loop loop_common.tcl
} -returnCodes error -match glob -result {*below one at the lowest frequency*}

test loop-operating-window {an operating point outside its window fails} -constraints ngspice -body {
    run_loop loop_checked.tcl
} -returnCodes error -match glob -result {*operating point is wrong: output = 0*}

test loop-missing-instance {a probe on an instance that is not there fails} -constraints ngspice -body {
    set folder [makeDirectory bad]
    set handle [open [file join $folder bad.tcl] w]
    puts $handle "set deck [file join $cases loop_test.sp]"
    puts $handle {set loops {main {mode single probes {{cells amp xa rmissing out driver}}}}}
    puts $handle {set points {rest {}}}
    close $handle
    run_loop [file join $folder bad.tcl]
} -returnCodes error -match glob -result {*found 0 instances rmissing*}

test loop-follower {a follower split at its own inverting pin gives the textbook margin and leaves its twin closed} -constraints ngspice -body {
    set output [run_loop loop_follower.tcl]
    set probed [::tcltest::viewFile probed_cells.spice [file join [temporaryDirectory] run_loop_follower]]
    list [expr {abs([figure $output pm_deg] - $margin) < 0.5}] \
        [regexp -line {^xb in1 out1__probe out1 opamp$} $probed] \
        [regexp -line {^xc in2 out2 out2 opamp$} $probed] \
        [regexp -line {^rf inn n 9k$} $probed]
} -result {1 1 1 1}

test loop-follower-port {a port that the subckt lacks fails} -constraints ngspice -body {
    set folder [makeDirectory badport]
    set handle [open [file join $folder badport.tcl] w]
    puts $handle "set deck [file join $cases loop_follower.sp]"
    puts $handle {set loops {main {mode single probes {{cells followers xw xb out1 load minus}}}}}
    puts $handle {set points {rest {}}}
    close $handle
    run_loop [file join $folder badport.tcl]
} -returnCodes error -match glob -result {*subckt opamp has no port minus*}

cleanupTests
