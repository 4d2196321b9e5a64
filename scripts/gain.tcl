# Conversion gain against typical at the same temperature

source [file join [file dirname [info script]] decks.tcl]

set netlist [file normalize $env(SIGNOFF_NETLIST)]
set folder $env(SIGNOFF_DIR)
set typical_vdd 3.3

# Run one pair of decks in the bench's folder
proc run_gain {name header} {
    global folder netlist
    return [deck::channel_gain $folder $name $header $netlist]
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
