# Wiring capacitance of extracted nets

# Sum each capacitor of an extracted netlist into both of its nets
proc read_caps {path} {
    set file [open $path]
    set caps [dict create]
    while {[gets $file line] >= 0} {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} { continue }
        if {![string is double -strict $value]} { error "unparsed capacitor in $path: $line" }
        set a [string toupper $a]
        set b [string toupper $b]
        dict incr caps "$a $b" 0
        dict set caps "$a $b" [expr {[dict get $caps "$a $b"] + $value}]
    }
    close $file
    return $caps
}

# Total of a net, and its part to a list of other nets
proc net_cap {caps net {others {}}} {
    set total 0.0
    set part 0.0
    dict for {pair value} $caps {
        lassign $pair a b
        if {$a eq $net} { set other $b } elseif {$b eq $net} { set other $a } else { continue }
        set total [expr {$total + $value}]
        if {$other in $others} { set part [expr {$part + $value}] }
    }
    return [list $total $part]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv path
    set nets [lrange $argv 1 end]
    set split [lsearch $nets --]
    if {$split < 0} { set others {} } else { set others [lrange $nets $split+1 end]; set nets [lrange $nets 0 $split-1] }
    set others [string toupper $others]
    puts "reading $path"
    set caps [read_caps $path]
    if {[dict size $caps] == 0} { error "no capacitor in $path" }
    foreach net $nets {
        set name [string toupper $net]
        lassign [net_cap $caps $name $others] total part
        if {$total == 0.0} { error "net $net has no capacitance in $path" }
        puts [format "%s_ff = %.2f, to %s %.2f" $net [expr {$total * 1e15}] [join $others " "] [expr {$part * 1e15}]]
    }
}
