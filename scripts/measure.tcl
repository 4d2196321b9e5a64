# Channel measurements

namespace eval measure {
    namespace export slurp printed stimulus period header_params check_log cpu_times print_cpu read_table trace read_columns cycle_mean cycle_rms cycle_means rises_to settling ripple_pp fit_kxy rejection_db phase_margin crossover least typical_header solve fit_multiplier fit_flicker preamp_response two_sign_gain lowpass_response falls_through flat_span
    variable sources [file normalize [file join [file dirname [info script]] .. benches sources.sp]]

    # DC figures average the last half of the 80 carrier cycles
    variable cycles 40
}

# Read a whole file
proc measure::slurp {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Pick one figure that a deck printed as name = number
proc measure::printed {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
        error "no figure $name in the log"
    }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "figure $name is '$value', not a number"
    }
    return $value
}

# Read a stimulus constant from the bench sources, with SPICE suffixes
proc measure::stimulus {name} {
    variable sources
    foreach line [split [slurp $sources] \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $assignments] {
            if {$key ne $name} {
                continue
            }
            if {![regexp -nocase {^([-+0-9.eE]+)(meg|[kmunp])?$} $value -> number suffix]
                    || ![string is double -strict $number]} {
                error "stimulus $name is '$value', not a number"
            }
            set scale [dict get {"" 1 k 1e3 meg 1e6 m 1e-3 u 1e-6 n 1e-9 p 1e-12} [string tolower $suffix]]
            return [expr {$number * $scale}]
        }
    }
    error "no stimulus $name in $sources"
}

# Carrier period from the reference frequency of the bench sources
proc measure::period {} {
    return [expr {1.0 / [stimulus fref]}]
}

# Fail on an ngspice log that shows an error or an unfinished operating point
#
# ngspice falls back to a pseudo-transient operating point where gmin and
# source stepping fail (the preamp at -40 C). That result is a converged dc
# solution and is accepted, but every fallback must also report success.
proc measure::check_log {text} {
    set started [regexp -all {Transient op started} $text]
    set finished [regexp -all {Transient op finished successfully} $text]
    if {$started != $finished} {
        error "ngspice: $started transient operating points started and $finished finished"
    }
    foreach pattern {
        {^Error}
        {error:}
        {[Tt]imestep too small}
        {aborted}
        {no convergence}
    } {
        if {[regexp -line -- "^.*$pattern.*\$" $text line]} {
            error "ngspice: [string trim $line]"
        }
    }
    if {![regexp {Doing analysis at TEMP} $text]} {
        error "ngspice ran no analysis"
    }
}

# CPU seconds of each transient run, from the rusage lines of a log
proc measure::cpu_times {text count} {
    set times {}
    foreach {line seconds} [regexp -all -inline -line {^Transient analysis time = (\S+)\s*$} $text] {
        if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $seconds]} {
            error "transient time '$seconds' is not a number of seconds"
        }
        lappend times $seconds
    }
    if {[llength $times] != $count} {
        error "the log gives [llength $times] transient times, $count wanted"
    }
    return $times
}

# Pair the time column of a table with one of its value columns
proc measure::trace {rows column} {
    lmap row $rows {list [lindex $row 0] [lindex $row $column]}
}

# Read a record of named columns after its time column, as a dict of traces
proc measure::read_columns {path names} {
    set rows [read_table $path [expr {[llength $names] + 1}]]
    set traces [dict create]
    foreach name $names column [lsearch -all $names *] {
        dict set traces $name [trace $rows [expr {$column + 1}]]
    }
    return $traces
}

# Print the CPU time of each named run from a log's text, and return the times
proc measure::print_cpu {text runs} {
    set times [cpu_times $text [llength $runs]]
    foreach run $runs seconds $times {
        puts [format "cpu_%s_s = %.1f" $run $seconds]
    }
    return $times
}

# Read a whitespace table of numbers, every row with at least the given columns
proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $columns} {
            error "$path line $number: [llength $fields] columns, $columns wanted"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows [lrange $fields 0 [expr {$columns - 1}]]
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two rows"
    }
    return $rows
}

# Interpolate a column linearly at time t
proc measure::value_at {rows t} {
    set previous [lindex $rows 0]
    foreach row $rows {
        lassign $row time value
        if {$time >= $t} {
            lassign $previous time0 value0
            if {$time == $time0} {
                return $value
            }
            return [expr {$value0 + ($value - $value0) * ($t - $time0) / ($time - $time0)}]
        }
        set previous $row
    }
    error "time $t lies after the last sample"
}

# Pick the samples of a window, with interpolated end points
proc measure::window {rows start stop} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$start < $first - 1e-15 || $stop > $last * (1 + 1e-9)} {
        error "window $start to $stop is not inside the record ($first to $last)"
    }
    set stop [expr {min($stop, $last)}]
    set inside [list [list $start [value_at $rows $start]]]
    foreach row $rows {
        set time [lindex $row 0]
        if {$time > $start && $time < $stop} {
            lappend inside [lrange $row 0 1]
        }
    }
    lappend inside [list $stop [value_at $rows $stop]]
    return $inside
}

# Average over the last whole carrier cycles before stop
proc measure::cycle_mean {rows period cycles {stop ""}} {
    if {$period <= 0 || $cycles < 1} {
        error "period and cycle count must be positive"
    }
    if {$stop eq ""} {
        set stop [lindex $rows end 0]
    }
    set start [expr {$stop - $cycles * $period}]
    set area 0.0
    set previous ""
    foreach row [window $rows $start $stop] {
        if {$previous ne ""} {
            lassign $previous time0 value0
            lassign $row time value
            set area [expr {$area + 0.5 * ($value + $value0) * ($time - $time0)}]
        }
        set previous $row
    }
    return [expr {$area / ($stop - $start)}]
}

# RMS over the last whole cycles before stop
proc measure::cycle_rms {rows period cycles {stop ""}} {
    set squares [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 1] ** 2}]}]
    return [expr {sqrt([cycle_mean $squares $period $cycles $stop])}]
}

# Mean of each whole cycle from a start time to the end of a record, as rows of cycle end and mean
proc measure::cycle_means {rows period start} {
    set means {}
    set count [expr {int(([lindex $rows end 0] - $start) / $period + 1e-6)}]
    for {set index 1} {$index <= $count} {incr index} {
        set end [expr {$start + $index * $period}]
        lappend means [list $end [cycle_mean $rows $period 1 $end]]
    }
    return $means
}

# First time from a start at which a rising trace reaches a level, between samples
proc measure::rises_to {rows start level} {
    set previous ""
    foreach row $rows {
        lassign $row time value
        if {$time < $start} {
            continue
        }
        if {$value >= $level} {
            if {$previous eq ""} {
                return $time
            }
            lassign $previous time0 value0
            return [expr {$time0 + ($level - $value0) / ($value - $value0) * ($time - $time0)}]
        }
        set previous $row
    }
    error "the trace never reaches $level after $start s"
}

# Time from an edge until every later cycle mean stays within a share of a level
#
# A record whose last cycle is still outside the band has not settled, and fails.
proc measure::settling {rows period edge level share} {
    set means [cycle_means $rows $period $edge]
    if {[llength $means] == 0} {
        error "the record holds no whole cycle after the edge at $edge s"
    }
    set last ""
    foreach pair $means {
        lassign $pair end mean
        if {abs($mean - $level) > $share * abs($level)} {
            set last $end
        }
    }
    if {$last eq [lindex $means end 0]} {
        error "the last cycle after the edge at $edge s is still off by more than [expr {100.0 * $share}] %"
    }
    return [expr {$last eq "" ? 0.0 : $last - $edge}]
}

# Peak-to-peak over the same window
proc measure::ripple_pp {rows period cycles {stop ""}} {
    if {$stop eq ""} {
        set stop [lindex $rows end 0]
    }
    set values {}
    foreach row [window $rows [expr {$stop - $cycles * $period}] $stop] {
        lappend values [lindex $row 1]
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Fit v = k*x*y + c by least squares and give the worst deviation as a share of k*xfs*yfs
proc measure::fit_kxy {rows xfs yfs} {
    set count 0
    set sum_p 0.0
    set sum_pp 0.0
    set sum_v 0.0
    set sum_pv 0.0
    foreach row $rows {
        lassign $row x y v
        set p [expr {$x * $y}]
        set sum_p [expr {$sum_p + $p}]
        set sum_pp [expr {$sum_pp + $p * $p}]
        set sum_v [expr {$sum_v + $v}]
        set sum_pv [expr {$sum_pv + $p * $v}]
        incr count
    }
    set determinant [expr {$count * $sum_pp - $sum_p * $sum_p}]
    if {$count < 4 || abs($determinant) < 1e-30} {
        error "the grid does not span x*y"
    }
    set k [expr {($count * $sum_pv - $sum_p * $sum_v) / $determinant}]
    set c [expr {($sum_v - $k * $sum_p) / $count}]
    if {$k == 0} {
        error "the fitted gain is zero"
    }

    set worst 0.0
    foreach row $rows {
        lassign $row x y v
        set worst [expr {max($worst, abs($v - $k * $x * $y - $c))}]
    }
    return [list $k $c [expr {100.0 * $worst / abs($k * $xfs * $yfs)}]]
}

# Solve a square linear system by elimination with partial pivoting
proc measure::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the system is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {double([lindex $matrix $row $column]) / [lindex $matrix $column $column]}]
            set updated {}
            foreach a [lindex $matrix $row] b [lindex $matrix $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset matrix $row $updated
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {double([lindex $matrix $row end]) / [lindex $matrix $row $row]}]
    }
    return $result
}

# Fit v = k*(x + xo)*(y + yo)*(1 + cx*x^2 + cy*y^2) + even-order terms + vo over a DC grid
#
# The least-squares fit is linear in the terms 1, x, y, x*y, x^3*y, x*y^3 and
# the even-order x^2, y^2, x^2*y, x*y^2, and the offsets and cubic factors are
# read from those to first order.
proc measure::fit_multiplier {rows} {
    set count 10
    if {[llength $rows] < $count} {
        error "the grid holds [llength $rows] points, at least $count wanted"
    }
    set normal [lrepeat $count [lrepeat $count 0.0]]
    set right [lrepeat $count 0.0]
    foreach row $rows {
        lassign $row x y v
        set terms [list 1.0 $x $y [expr {$x * $y}] [expr {$x ** 3 * $y}] [expr {$x * $y ** 3}] \
            [expr {$x * $x}] [expr {$y * $y}] [expr {$x * $x * $y}] [expr {$x * $y * $y}]]
        for {set i 0} {$i < $count} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $terms $i] * $v}]
            for {set j 0} {$j < $count} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $terms $i] * [lindex $terms $j]}]
            }
        }
    }
    lassign [solve $normal $right] constant along_x along_y k cubic_x cubic_y xx yy xxy xyy
    if {$k == 0} {
        error "the fitted gain is zero"
    }
    set x_offset [expr {$along_y / $k}]
    set y_offset [expr {$along_x / $k}]
    return [dict create k $k x_offset $x_offset y_offset $y_offset \
        out_offset [expr {$constant - $k * $x_offset * $y_offset}] \
        cubic_x [expr {$cubic_x / $k}] cubic_y [expr {$cubic_y / $k}] \
        xx $xx yy $yy xxy $xxy xyy $xyy]
}

# Fit a density of white plus flicker, n^2 + f1^2 / f^exponent, to rows of frequency and V/rtHz
#
# For each exponent on a grid the fit is linear in n^2 and f1^2, weighted so
# that each point counts by its relative error, and the exponent with the
# least error wins. A negative white term is dropped and the flicker refitted.
proc measure::fit_flicker {rows} {
    if {[llength $rows] < 3} {
        error "the density holds [llength $rows] points, at least 3 wanted"
    }
    set best ""
    for {set step 20} {$step <= 180} {incr step} {
        set exponent [expr {$step / 100.0}]
        set a11 0.0; set a12 0.0; set a22 0.0; set b1 0.0; set b2 0.0
        foreach row $rows {
            lassign $row frequency density
            if {$frequency <= 0 || $density <= 0} {
                error "density point ($frequency Hz, $density) is not positive"
            }
            set u [expr {1.0 / $density ** 2}]
            set v [expr {$frequency ** -$exponent / $density ** 2}]
            set a11 [expr {$a11 + $u * $u}]
            set a12 [expr {$a12 + $u * $v}]
            set a22 [expr {$a22 + $v * $v}]
            set b1 [expr {$b1 + $u}]
            set b2 [expr {$b2 + $v}]
        }
        lassign [solve [list [list $a11 $a12] [list $a12 $a22]] [list $b1 $b2]] white flicker
        if {$white < 0} {
            set white 0.0
            set flicker [expr {$b2 / $a22}]
        }
        if {$flicker <= 0} {
            continue
        }
        set error 0.0
        foreach row $rows {
            lassign $row frequency density
            set error [expr {$error + (($white + $flicker * $frequency ** -$exponent) / $density ** 2 - 1) ** 2}]
        }
        if {$best eq "" || $error < [lindex $best 0]} {
            set best [list $error $white $flicker $exponent]
        }
    }
    if {$best eq ""} {
        error "no flicker term fits the density"
    }
    lassign $best error white flicker exponent
    return [dict create white [expr {sqrt($white)}] flicker [expr {sqrt($flicker)}] exponent $exponent]
}

# Gain and pole of an inverting first-order stage from its response at one frequency
proc measure::preamp_response {real imaginary frequency} {
    set lag [expr {atan2($imaginary, -$real)}]
    if {$real >= 0 || $lag <= 0} {
        error "the stage is not inverting with a lagging phase at $frequency Hz ($real, $imaginary)"
    }
    return [list [expr {-hypot($real, $imaginary) / cos($lag)}] [expr {$frequency / tan($lag)}]]
}

# Gain from the DC of runs with both signs of an amplitude
proc measure::two_sign_gain {plus minus amplitude} {
    if {$amplitude == 0} {
        error "the runs have no amplitude"
    }
    return [expr {($plus - $minus) / (2.0 * $amplitude)}]
}

# Low-frequency gain and corner of rows of frequency, real and imaginary part
proc measure::lowpass_response {rows} {
    lassign [lindex $rows 0] frequency real imaginary
    set level [expr {hypot($real, $imaginary)}]
    if {$level == 0} {
        error "the transfer is zero at the lowest frequency"
    }
    if {abs($imaginary) > 0.1 * abs($real)} {
        error "the transfer is not real at the lowest frequency, so the corner lies too low"
    }
    set gain [expr {$real < 0 ? -$level : $level}]
    set corner [falls_through $rows [expr {$level / sqrt(2)}]]
    if {$corner ne ""} {
        return [list $gain $corner]
    }
    error "the transfer never falls by 3 dB"
}

# Rejection of the 30 kHz input against the in-phase 10 kHz DC
proc measure::rejection_db {zero inphase at0 at90} {
    set wanted [expr {abs($inphase - $zero)}]
    set unwanted [expr {hypot($at0 - $zero, $at90 - $zero)}]
    if {$wanted == 0} {
        error "the in-phase run gave no DC"
    }
    if {$unwanted == 0} {
        error "the 30 kHz runs gave exactly the zero-input DC"
    }
    return [expr {20.0 * log10($wanted / $unwanted)}]
}

# Phase margin from return-ratio rows of frequency, real and imaginary part
proc measure::phase_margin {rows} {
    set pi [expr {acos(-1)}]
    lassign [lindex $rows 0] frequency real imaginary
    set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
    if {$phase < -120 || $phase > 30} {
        error "the return ratio is not positive at the lowest frequency, so the loop is not negative feedback or the sign is swapped"
    }
    if {hypot($real, $imaginary) <= 1} {
        error "the loop gain is below one at the lowest frequency"
    }

    set unwrapped 0.0
    set last_phase [expr {atan2($imaginary, $real)}]
    set previous [list $frequency [expr {hypot($real, $imaginary)}] $last_phase]
    foreach row [lrange $rows 1 end] {
        lassign $row frequency real imaginary
        set phase [expr {atan2($imaginary, $real)}]
        set step [expr {$phase - $last_phase}]
        set step [expr {$step - 2 * $pi * round($step / (2 * $pi))}]
        set unwrapped [expr {[lindex $previous 2] + $step}]
        set last_phase $phase
        set magnitude [expr {hypot($real, $imaginary)}]
        lassign $previous frequency0 magnitude0 phase0
        if {$magnitude0 > 1 && $magnitude <= 1} {
            set fraction [expr {log($magnitude0) / (log($magnitude0) - log($magnitude))}]
            set crossing [expr {$phase0 + $fraction * ($unwrapped - $phase0)}]
            return [expr {180.0 + $crossing * 180.0 / $pi}]
        }
        set previous [list $frequency $magnitude $unwrapped]
    }
    error "the loop gain never falls to one"
}

# Frequency where a transfer's magnitude first falls through a level, or nothing
proc measure::falls_through {rows level} {
    set previous ""
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$previous ne ""} {
            lassign $previous frequency0 magnitude0
            if {$magnitude0 > $level && $magnitude <= $level} {
                set fraction [expr {log($magnitude0 / $level) / log($magnitude0 / $magnitude)}]
                return [expr {exp(log($frequency0) + $fraction * log($frequency / $frequency0))}]
            }
        }
        set previous [list $frequency $magnitude]
    }
    return ""
}

# Frequency where the loop gain falls through one
proc measure::crossover {rows} {
    set unity [falls_through $rows 1.0]
    if {$unity ne ""} {
        return $unity
    }
    error "the loop gain never falls to one"
}

# Span of points about a middle one whose values stay within a tolerance of it
#
# Returns the first and last index of the unbroken run of points, each within
# the relative tolerance of the middle point's value.
proc measure::flat_span {values middle tolerance} {
    if {$middle < 0 || $middle >= [llength $values]} {
        error "middle point $middle lies outside the [llength $values] values"
    }
    set centre [lindex $values $middle]
    if {$centre == 0} {
        error "the middle value is zero"
    }
    set first $middle
    while {$first > 0 && abs([lindex $values $first-1] / $centre - 1) <= $tolerance} {
        incr first -1
    }
    set last $middle
    while {$last < [llength $values] - 1 && abs([lindex $values $last+1] / $centre - 1) <= $tolerance} {
        incr last
    }
    return [list $first $last]
}

# Least of a list of figures
proc measure::least {values} {
    if {[llength $values] == 0} {
        error "no figures to compare"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "'$value' is not a number"
        }
        set result [expr {min($result, $value)}]
    }
    return $result
}

# Take the parameter lines of a header, to repeat after a deck's own defaults
proc measure::header_params {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Turn a corner's model header into the typical corner's at the same temperature
proc measure::typical_header {text vdd} {
    set sections {
        {cornerMOShv.lib mos_} mos_tt
        {cornerMOSlv.lib mos_} mos_tt
        {cornerRES.lib res_} res_typ
        {cornerCAP.lib cap_} cap_typ
        {cornerHBT.lib hbt_} hbt_typ
        {cornerDIO.lib dio_} dio_tt
    }
    set out {}
    set found 0
    set supply 0
    foreach line [split $text \n] {
        foreach {pattern typical} $sections {
            lassign $pattern file prefix
            if {[regexp "^\\.lib (\\S*$file) ${prefix}\\w*\$" $line -> path]} {
                set mismatch [expr {[string match *_mismatch $line] ? "_mismatch" : ""}]
                set line ".lib $path $typical$mismatch"
                if {$file eq "cornerMOShv.lib"} {
                    incr found
                }
            }
        }
        if {[regexp {^\.param vdd=} $line]} {
            set line ".param vdd=$vdd"
            incr supply
        }
        lappend out $line
    }
    if {$found != 1 || $supply != 1} {
        error "the header has $found hv MOS model lines and $supply supply lines, one of each wanted"
    }
    return [join $out \n]
}

# Amplitude of one harmonic of the carrier over the last whole carrier cycles
proc measure::amplitude {rows frequency period cycles {stop ""}} {
    if {$frequency <= 0} {
        error "harmonic frequency must be positive, use cycle_mean for the DC"
    }
    set turns [expr {$frequency * $period}]
    if {abs($turns - round($turns)) > 1e-9 * $turns} {
        error "$frequency Hz is not a harmonic of the carrier"
    }
    if {$stop eq ""} {
        set stop [lindex $rows end 0]
    }
    set start [expr {$stop - $cycles * $period}]

    # Correlate with cosine and sine by the trapezoid rule
    set omega [expr {2 * acos(-1) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    set previous ""
    foreach row [window $rows $start $stop] {
        lassign $row time value
        set cosine [expr {$value * cos($omega * ($time - $start))}]
        set sine [expr {$value * sin($omega * ($time - $start))}]
        if {$previous ne ""} {
            lassign $previous time0 cosine0 sine0
            set in_phase [expr {$in_phase + 0.5 * ($cosine + $cosine0) * ($time - $time0)}]
            set quadrature [expr {$quadrature + 0.5 * ($sine + $sine0) * ($time - $time0)}]
        }
        set previous [list $time $cosine $sine]
    }
    return [expr {2 * hypot($in_phase, $quadrature) / ($stop - $start)}]
}

# One-sided power density of an evenly sampled record, as rows of frequency and V^2/Hz
#
# Welch's method with Hann windows of a power-of-two length that overlap by
# half. Each segment loses its mean first, so the DC level does not leak into
# the lowest bins.
proc measure::spectrum {rows length} {
    package require math::fourier
    if {$length < 8 || ($length & ($length - 1)) != 0} {
        error "segment length $length is not a power of two of at least 8"
    }
    set count [llength $rows]
    if {$count < $length} {
        error "record of $count samples is shorter than one segment of $length"
    }

    # Check the sampling
    set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    if {$step <= 0} {
        error "record times do not rise"
    }
    set values {}
    set previous ""
    foreach row $rows {
        lassign $row time value
        if {$previous ne "" && abs($time - $previous - $step) > 1e-6 * $step} {
            error "record is not evenly sampled at $time s"
        }
        set previous $time
        lappend values $value
    }

    # Weigh each segment and add up its power
    set pi [expr {acos(-1)}]
    set window {}
    set norm 0.0
    for {set n 0} {$n < $length} {incr n} {
        set weight [expr {0.5 - 0.5 * cos(2 * $pi * $n / $length)}]
        lappend window $weight
        set norm [expr {$norm + $weight * $weight}]
    }
    set half [expr {$length / 2}]
    set power [lrepeat [expr {$half + 1}] 0.0]
    set segments 0
    for {set first 0} {$first + $length <= $count} {incr first $half} {
        set segment [lrange $values $first [expr {$first + $length - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$segment] / $length}]
        set weighted [lmap value $segment weight $window {expr {($value - $mean) * $weight}}]
        set transform [math::fourier::dft $weighted]
        for {set k 0} {$k <= $half} {incr k} {
            lassign [lindex $transform $k] real imaginary
            lset power $k [expr {[lindex $power $k] + $real * $real + $imaginary * $imaginary}]
        }
        incr segments
    }

    # Scale to a one-sided density
    set resolution [expr {1.0 / ($length * $step)}]
    set density {}
    for {set k 0} {$k <= $half} {incr k} {
        set sides [expr {$k == 0 || $k == $half ? 1.0 : 2.0}]
        lappend density [list [expr {$k * $resolution}] \
            [expr {$sides * $step * [lindex $power $k] / ($norm * $segments)}]]
    }
    return $density
}

# Power of the bins from low to high of a density from measure::spectrum
proc measure::band_power {density low high} {
    set resolution [expr {[lindex $density 1 0] - [lindex $density 0 0]}]
    set power 0.0
    set bins 0
    foreach row $density {
        lassign $row frequency value
        if {$frequency >= $low && $frequency <= $high} {
            set power [expr {$power + $value * $resolution}]
            incr bins
        }
    }
    if {$bins == 0} {
        error "no bin lies between $low Hz and $high Hz"
    }
    return $power
}
