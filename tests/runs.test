# Run naming and figure reading tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts runs.tcl]

set scratch [makeDirectory runs]

# Leave a run folder with one log
proc run_log {key bench point log text} {
    set folder [file join $::scratch $key spec $bench $point]
    file mkdir $folder
    set handle [open [file join $folder $log] w]
    puts $handle $text
    close $handle
}

test key-known {a key joins bench, corner and settings into a folder name} -body {
    runs::key loop_vrefo fast_hot {cload=10p vdd=3.0}
} -result loop_vrefo_fast_hot_cload_10p_vdd_3.0

test command-known {a command passes each setting and its own folder} -body {
    runs::command signoff/lahar.toml build/x channel tt {rbridge=175 temp=-40}
} -result {signoff sim signoff/lahar.toml channel --corner tt --out build/x/channel_tt_rbridge_175_temp_-40 --at rbridge=175 --at temp=-40}

test figures-each-point {a run with two points gives both figures in folder order} -body {
    run_log linearity_tt linearity vdd_3.0 run.log "nonlinearity_pct = 0.52"
    run_log linearity_tt linearity vdd_3.6 post.log "other = 1\nnonlinearity_pct = 0.31"
    runs::figures $scratch linearity tt {} nonlinearity_pct
} -result {0.52 0.31}

test figure-two-points {one figure wanted from a run with two unrelated points fails} -body {
    runs::figure $scratch linearity tt {} nonlinearity_pct
} -returnCodes error -result {linearity_tt left folders with no common name: vdd_3.0 vdd_3.6}

test figure-own-point {a row's own points beside the run's point leave the run's figure} -body {
    run_log loop_vrefo_tt_cload_2p loop_vrefo tt_cload_2p_ibias_scale_0.95 command.log "pm_deg = 71.9"
    run_log loop_vrefo_tt_cload_2p loop_vrefo tt_cload_2p command.log "pm_deg = 85.0"
    run_log loop_vrefo_tt_cload_2p loop_vrefo tt_cload_2p_ibias_scale_1.05 command.log "pm_deg = 88.1"
    runs::figure $scratch loop_vrefo tt {cload=2p} pm_deg
} -result 85.0

test figures-missing {a folder that printed no such figure fails} -body {
    runs::figures $scratch linearity tt {} pm_deg
} -returnCodes error -match glob -result {linearity_tt printed no pm_deg in *}

test folders-none {a run that left no folder fails} -body {
    runs::folders $scratch noise tt {}
} -returnCodes error -result {noise_tt left no run folder}

test finished-unfinished {a run that printed no row fails} -body {
    runs::finished [dict create a [dict create text "row x met\n"] b [dict create text "ngspice crashed\n"]]
} -returnCodes error -result {b did not finish: ngspice crashed}

test finished-all {runs that printed rows pass} -body {
    runs::finished [dict create a [dict create text "row x met\n"] b [dict create text "Not a sign-off.\n"]]
} -result {}

cleanupTests
