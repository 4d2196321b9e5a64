# Conversion gain against typical at the same temperature

source [file join [file dirname [info script]] measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set typical_vdd 3.3
set period [measure::period]
set amplitude [measure::stimulus amp]

# Write and run one deck with both signs of drive, and return its gain
proc run_gain {name header} {
    global root folder env period amplitude
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "gain run $name"
    puts $handle $header
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    foreach level {spice/lahar.spice spice/preamp.spice spice/lowpass.spice benches/rig.sp} {
        puts $handle ".include [file join $root $level]"
    }
    puts $handle [measure::header_params $header]
    puts $handle [string map [list NAME $name] {
vdd vdd 0 {vdd}
.control
set num_threads=1
set wr_singlescale
option interp=0
tran 1u 8m 0 1u
wrdata NAME_plus.txt v(out)-v(vrefo)
alterparam drive=-1
reset
tran 1u 8m 0 1u
wrdata NAME_minus.txt v(out)-v(vrefo)
.endc
.end}]
    close $handle

    puts "running $name"
    file delete -force [file join $folder ${name}_plus.txt] [file join $folder ${name}_minus.txt]
    cd $folder
    if {[catch {exec ngspice -b $deck -o [file join $folder $name.log] 2>@1} message]} {
        error "ngspice failed on $name: $message"
    }
    measure::check_log [measure::slurp [file join $folder $name.log]]

    foreach run {plus minus} {
        set dc($run) [measure::cycle_mean [measure::read_table [file join $folder ${name}_$run.txt] 2] $period $measure::cycles]
    }
    return [expr {($dc(plus) - $dc(minus)) / (2 * $amplitude)}]
}

set header [measure::slurp $env(SIGNOFF_HEADER)]
set mode [expr {[llength $argv] ? [lindex $argv 0] : "corner"}]

switch -- $mode {
    corner {
        set corner_gain [run_gain corner $header]
        set typical_gain [run_gain typical [measure::typical_header $header $typical_vdd]]
        if {$typical_gain <= 0} {
            error "the typical run gave no positive gain"
        }
        puts [format "gain_vv = %.4f" $corner_gain]
        puts [format "gain_typ_vv = %.4f" $typical_gain]
        puts [format "ratio = %.5f" [expr {$corner_gain / $typical_gain}]]
    }
    skew {
        # Skew the two films apart to the kit's res_wcs and res_bcs sheet values, at this supply
        set typical [measure::typical_header $header $typical_vdd]
        set typical_gain [run_gain typical $typical]
        if {$typical_gain <= 0} {
            error "the typical run gave no positive gain"
        }
        set skewed [measure::typical_header $header $env(SIGNOFF_VDD)]
        set rppd_high [run_gain rppd_high "$skewed\n.param rsh_rppd=286.0 rsh_rhigh=1020"]
        set rhigh_high [run_gain rhigh_high "$skewed\n.param rsh_rppd=234.0 rsh_rhigh=1700"]
        puts [format "gain_typ_vv = %.4f" $typical_gain]
        puts [format "ratio_rppd_high = %.5f" [expr {$rppd_high / $typical_gain}]]
        puts [format "ratio_rhigh_high = %.5f" [expr {$rhigh_high / $typical_gain}]]
    }
    default {
        error "unknown mode $mode, corner or skew wanted"
    }
}
