# Model parameters from block runs, and the model against the transistor channel

source [file join [file dirname [info script]] decks.tcl]
source [file join [file dirname [info script]] model.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set header [measure::slurp $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]

# Band of the rest noise that the lowpass noise is fitted over
set fit_band {1 1000}

# Run one block deck of the benches folder at this corner
proc block_run {name} {
    global root folder header netlist
    set text [deck::from_bench [file join $root benches $name.sp] $header $netlist]
    return [deck::write_and_simulate [file join $folder $name.sp] $text]
}

# Preamp gain, pole, output offset and own noise
set log [block_run preamp]
lassign [measure::preamp_response [measure::printed $log preamp_re] [measure::printed $log preamp_im] \
    [measure::stimulus fin]] preamp_gain preamp_pole
set parameters [dict create preamp_gain $preamp_gain preamp_pole_hz $preamp_pole \
    preamp_offset [expr {[measure::printed $log preamp_offset_mv] * 1e-3}] \
    preamp_noise [expr {[measure::printed $log preamp_nv] * 1e-9}]]

# Multiplier grids of both paths, each loaded by its lowpass
block_run grid
set rows [measure::read_table [file join $folder grid.txt] 5]
foreach {block column} {mult 3 multq 4} {
    set fit [measure::fit_multiplier [lmap row $rows {list [lindex $row 1] [lindex $row 2] [lindex $row $column]}]]
    dict for {term value} $fit {
        dict set parameters ${block}_$term $value
    }
}

# Lowpass gain and corner from its inputs, and its input offset at rest
set log [block_run lowpass]
dict set parameters vrefo [measure::printed $log vrefo_v]
foreach {block suffix} {lowpass "" lowpassq _q} {
    lassign [measure::lowpass_response [measure::read_table [file join $folder lowpass${suffix}_ac.txt] 3]] gain pole
    dict set parameters ${block}_gain $gain
    dict set parameters ${block}_pole_hz $pole
    dict set parameters ${block}_offset [expr {1e-3 * ([measure::printed $log rest_out${suffix}_mv] / $gain
        - [measure::printed $log rest_in${suffix}_mv])}]
}

# Lowpass noise, the rest density of OUT less VREFO referred to the lowpass input
block_run noise
lassign $fit_band low high
foreach {block suffix} {lowpass "" lowpassq _q} {
    set gain [dict get $parameters ${block}_gain]
    set pole [dict get $parameters ${block}_pole_hz]
    set density {}
    foreach row [measure::read_table [file join $folder noise_rest$suffix.txt] 2] {
        lassign $row frequency output
        if {$frequency >= $low && $frequency <= $high} {
            lappend density [list $frequency [expr {$output * sqrt(1 + ($frequency / $pole) ** 2) / abs($gain)}]]
        }
    }
    set fit [measure::fit_flicker $density]
    dict set parameters ${block}_noise [dict get $fit white]
    dict set parameters ${block}_flicker [dict get $fit flicker]
    dict set parameters ${block}_flicker_exponent [dict get $fit exponent]
}

# Run the transistors: both signs in phase and in quadrature, zero input, and EN rising with VDD up
set lead [measure::stimulus lead]
set wake_at [measure::stimulus wake_at]
set traces [deck::channel_runs $folder channel $header $netlist [list \
    plus {drive 1} minus {drive -1} quadrature [list phase $lead] quadrature_minus [list phase $lead drive -1] \
    rest {amp 0} wake [list en_level 0 en_rise $wake_at]]]
set dc [deck::traces_dc $traces]

# Bias start from EN rising, for both paths' wake delays
#
# The same mirrors start both paths, so the quadrature path takes the same
# delay after ENQ rises.
set period [measure::period]
set vrefo_on [measure::cycle_mean [dict get $traces wake vrefo] $period $measure::cycles]
set wake_delay [expr {[measure::rises_to [dict get $traces wake vrefo] $wake_at [expr {0.99 * $vrefo_on}]] - $wake_at}]
dict set parameters wake_s $wake_delay
dict set parameters wake_q_s $wake_delay

# Write the model's parameters
set path [file join $folder model.params]
set handle [open $path w]
puts $handle "# model parameters at corner $env(SIGNOFF_CORNER)"
foreach name $model::names {
    puts $handle [format "%s = %.6g" $name [dict get $parameters $name]]
}
close $handle

# Run the model
set image [model::build $folder]
set params [model::read_params $path]
set model_gain [model::channel_gain $image $params $folder]
set model_gain_q [model::channel_gain $image $params $folder {} q]
set model_rest [model::dc $image $params $folder rest [dict merge $model::quiet {amp 0}]]
set model_corner [model::lowpass_corner $image $params $folder]
set model_on [dict get [model::dc $image $params $folder on $model::quiet] i]
set rows [model::run $image $params $folder wake [dict merge $model::quiet [list en_at $wake_at stop [measure::stimulus tstop]]]]
set model_wake [measure::settling [measure::trace $rows 1] $period $wake_at $model_on 0.01]

# Compare the model with the transistors
set amplitude [measure::stimulus amp]
set gain [measure::two_sign_gain [dict get $dc plus i] [dict get $dc minus i] $amplitude]
set gain_q [measure::two_sign_gain [dict get $dc quadrature q] [dict get $dc quadrature_minus q] $amplitude]
if {$gain <= 0 || $gain_q <= 0} {
    error "the transistor channel gave no positive gain (in phase $gain, quadrature $gain_q)"
}
set wake [measure::settling [dict get $traces wake i] $period $wake_at [dict get $dc plus i] 0.01]

puts "model parameters, as written to $path:"
foreach name $model::names {
    puts [format "  %s %.6g" $name [dict get $parameters $name]]
}
puts [format "model_gain_vv = %.4f" $model_gain]
puts [format "gain_vv = %.4f" $gain]
puts [format "gain_error_pct = %.4f" [expr {100.0 * abs($model_gain - $gain) / $gain}]]
puts [format "model_gain_q_vv = %.4f" $model_gain_q]
puts [format "gain_q_vv = %.4f" $gain_q]
puts [format "gain_q_error_pct = %.4f" [expr {100.0 * abs($model_gain_q - $gain_q) / $gain_q}]]
foreach path {i q} {
    puts [format "model_rest_%s_mv = %.4f" $path [expr {[dict get $model_rest $path] * 1e3}]]
    puts [format "rest_%s_mv = %.4f" $path [expr {[dict get $dc rest $path] * 1e3}]]
}
puts [format "model_pole_hz = %.2f" $model_corner]
puts [format "wake_delay_us = %.2f" [expr {$wake_delay * 1e6}]]
puts [format "model_wake_ms = %.3f" [expr {$model_wake * 1e3}]]
puts [format "wake_ms = %.3f" [expr {$wake * 1e3}]]
