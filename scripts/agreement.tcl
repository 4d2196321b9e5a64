# Model conversion gain against the transistor channel

source [file join [file dirname [info script]] decks.tcl]
source [file join [file dirname [info script]] model.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set header [measure::slurp $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]

# Run one block deck of the benches folder at this corner
proc block_run {name} {
    global root folder header netlist
    set text [deck::from_bench [file join $root benches $name.sp] $header $netlist]
    return [deck::write_and_simulate [file join $folder $name.sp] $text]
}

# Preamp gain and pole in place
set log [block_run preamp]
set real [measure::printed $log preamp_re]
set imaginary [measure::printed $log preamp_im]
set lag [expr {atan2($imaginary, -$real)}]
if {$real >= 0 || $lag <= 0} {
    error "the preamp is not inverting with a lagging phase at the carrier ($real, $imaginary)"
}
set preamp_pole [expr {[measure::stimulus fin] / tan($lag)}]
set preamp_gain [expr {-hypot($real, $imaginary) / cos($lag)}]
set preamp_block_noise [measure::printed $log preamp_nv]

# Channel input noise, lumped at the preamp input
# The model's multiplier and lowpass are noiseless, so the preamp carries the whole .noise
# input figure of the channel, not only its own share.
set log [block_run noise]
set preamp_noise [expr {[measure::printed $log input_nv] * 1e-9}]

# Multiplier grid, loaded by the lowpass
block_run linearity
set grid {}
foreach row [measure::read_table [file join $folder linearity_grid.txt] 4] {
    lappend grid [lrange $row 1 3]
}
set multiplier [measure::fit_multiplier $grid]

# Lowpass gain and corner, from its own inputs
set log [block_run lowpass]
lassign [measure::lowpass_response [measure::read_table [file join $folder lowpass_ac.txt] 3]] lowpass_gain lowpass_pole
set vrefo [measure::printed $log vrefo_v]

# Write the model's parameters
set parameters [dict create \
    preamp_gain $preamp_gain preamp_pole_hz $preamp_pole preamp_noise $preamp_noise \
    mult_k [dict get $multiplier k] mult_x_offset [dict get $multiplier x_offset] \
    mult_y_offset [dict get $multiplier y_offset] mult_out_offset [dict get $multiplier out_offset] \
    mult_cubic_x [dict get $multiplier cubic_x] mult_cubic_y [dict get $multiplier cubic_y] \
    lowpass_gain $lowpass_gain lowpass_pole_hz $lowpass_pole vrefo $vrefo]
set path [file join $folder model.params]
set handle [open $path w]
puts $handle "# model parameters at corner $env(SIGNOFF_CORNER)"
dict for {name value} $parameters {
    puts $handle [format "%s = %.6g" $name $value]
}
close $handle

# Run the model and the transistors on the channel stimulus
set model_gain [model::channel_gain [model::build $folder] [model::read_params $path] $folder]
set gain [deck::channel_gain $folder channel $header $netlist]
if {$gain <= 0} {
    error "the transistor channel gave no positive gain"
}

puts [format "preamp_gain_vv = %.4f" $preamp_gain]
puts [format "preamp_pole_khz = %.2f" [expr {$preamp_pole / 1e3}]]
puts [format "preamp_block_noise_nv = %.3f" $preamp_block_noise]
puts [format "preamp_noise_nv = %.3f" [expr {$preamp_noise * 1e9}]]
puts [format "mult_k_per_v = %.5f" [dict get $multiplier k]]
puts [format "mult_x_offset_mv = %.4f" [expr {[dict get $multiplier x_offset] * 1e3}]]
puts [format "mult_y_offset_mv = %.4f" [expr {[dict get $multiplier y_offset] * 1e3}]]
puts [format "mult_out_offset_mv = %.4f" [expr {[dict get $multiplier out_offset] * 1e3}]]
puts [format "mult_cubic_x_per_v2 = %.5f" [dict get $multiplier cubic_x]]
puts [format "mult_cubic_y_per_v2 = %.5f" [dict get $multiplier cubic_y]]
puts [format "lowpass_gain_vv = %.4f" $lowpass_gain]
puts [format "lowpass_pole_hz = %.2f" $lowpass_pole]
puts [format "model_gain_vv = %.4f" $model_gain]
puts [format "gain_vv = %.4f" $gain]
puts [format "gain_error_pct = %.4f" [expr {100.0 * abs($model_gain - $gain) / $gain}]]
